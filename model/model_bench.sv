module model_bench;
    import pincas_pkg::*;

    mcs_stage st();

    string mode;
    string dir;
    real fs = 10e6;

    function automatic real arg(input string name, input real v);
        real x;
        if ($value$plusargs({name, "=%f"}, x)) return x;
        return v;
    endfunction

    function automatic integer iarg(input string name, input integer v);
        integer x;
        if ($value$plusargs({name, "=%d"}, x)) return x;
        return v;
    endfunction

    task automatic read_args();
        st.defaults();
        st.vrp = arg("vrp", st.vrp);
        st.vrn = arg("vrn", st.vrn);
        st.vcm = arg("vcm", st.vcm);
        st.vy = st.vcm;
        st.vy = arg("vy", st.vy);
        for (int j = 1; j <= 4; j++) begin
            st.cp_nom[j] = arg($sformatf("cp%0d", j), st.cp_nom[j]);
            st.cn_nom[j] = arg($sformatf("cn%0d", j), st.cn_nom[j]);
        end
        st.w_unit = arg("w_unit", st.w_unit);
        st.l_unit = arg("l_unit", st.l_unit);
        st.cpar_p = arg("cpar_p", st.cpar_p);
        st.cpar_n = arg("cpar_n", st.cpar_n);
        st.a0 = arg("a0", st.a0);
        st.a_swing = arg("a_swing", st.a_swing);
        st.v_swing = arg("v_swing", st.v_swing);
        st.tau = arg("tau", st.tau);
        st.slew = arg("slew", st.slew);
        st.offset = arg("offset", st.offset);
        st.noise_in = arg("noise_in", st.noise_in);
        st.noise_out = arg("noise_out", st.noise_out);
        for (int i = 0; i < COMPARATORS; i++) st.trip[i] = arg($sformatf("trip%0d", i), st.trip[i]);
        st.skew = arg("skew", st.skew);
        fs = arg("fs", fs);
        st.t_amp = arg("t_amp", 6.0 / (16.0 * fs));
        st.reset_caps();
    endtask

    // ideal 8-bit back end on the residue, and the 10-bit output with correction
    function automatic int backend(input real r);
        real vref;
        int b;
        vref = st.vrp - st.vrn;
        b = $floor((r + vref) / (2.0 * vref) * 256.0);
        if (b < 0) b = 0;
        if (b > 255) b = 255;
        return b;
    endfunction

    function automatic int convert(input real vin_mdac, input real vin_flash, input bit noisy);
        int d, out;
        real r;
        d = st.flash(vin_flash);
        r = noisy ? st.residue_noisy(vin_mdac, d) : st.residue(vin_mdac, d);
        out = 128 * d + backend(r);
        if (out > 1023) out = 1023;
        return out;
    endfunction

    // V_drop - Vref at boundary b, static
    function automatic real drop_err(input int b);
        real vref, vin;
        vref = st.vrp - st.vrn;
        vin = threshold(b) * vref;
        return st.settled(vin, b) - st.settled(vin, b + 1) - vref;
    endfunction

    // +1% on C2p at V_Y = V_CM and at V_rp, ideal OTA, no C_p
    task automatic known_answer();
        real base[0:5];
        string name[0:1];
        real vys[0:1];
        st.a0 = 1.0e15;
        st.a_swing = 1.0e15;
        st.cpar_p = 0.0;
        st.cpar_n = 0.0;
        st.tau = 0.0;
        st.offset = 0.0;
        for (int j = 1; j <= 4; j++) begin
            st.cp_nom[j] = 150e-15;
            st.cn_nom[j] = 150e-15;
        end
        name[0] = "vcm";
        name[1] = "vrp";
        vys[0] = st.vcm;
        vys[1] = st.vrp;
        for (int y = 0; y < 2; y++) begin
            st.vy = vys[y];
            st.reset_caps();
            for (int b = 0; b < 6; b++) base[b] = drop_err(b);
            st.cp[2] = 1.01 * st.cp[2];
            for (int b = 0; b < 6; b++)
                $display("kat_%s_b%0d_mv = %.4f", name[y], b, 1e3 * (drop_err(b) - base[b]));
        end
    endtask

    // V_drop errors of every draw, both signal grounds on the same capacitors
    task automatic ratio_study(input integer draws);
        integer fv, fr;
        real vy_design;
        vy_design = st.vy;
        fv = $fopen({dir, "/vdrop_vcm.txt"}, "w");
        fr = $fopen({dir, "/vdrop_vrp.txt"}, "w");
        // the gain's fall with swing is common to both grounds and no part of the spread
        st.gain_passes = 1;
        st.cap_seed = 1;
        for (int n = 0; n < draws; n++) begin
            st.draw_caps();
            st.vy = st.vcm;
            for (int b = 0; b < 6; b++) $fwrite(fv, "%.6e ", drop_err(b));
            $fwrite(fv, "\n");
            st.vy = st.vrp;
            for (int b = 0; b < 6; b++) $fwrite(fr, "%.6e ", drop_err(b));
            $fwrite(fr, "\n");
        end
        $fclose(fv);
        $fclose(fr);
        st.vy = vy_design;
        st.gain_passes = 2;
        st.reset_caps();
    endtask

    // residue across the full scale, for the datasheet
    task automatic transfer(input string file, input integer n);
        integer f, d;
        real v, vref;
        vref = st.vrp - st.vrn;
        f = $fopen({dir, "/", file}, "w");
        for (int k = 0; k <= n; k++) begin
            v = vref * (2.0 * k / n - 1.0);
            d = st.flash(v);
            $fwrite(f, "%.6f %0d %.6f\n", v, d, st.residue(v, d));
        end
        $fclose(f);
    endtask

    // codes of a fine ramp, 2 LSB past each end
    task automatic ramp(input string file, input integer per_lsb);
        integer f, n;
        real lsb, v0, v;
        lsb = 2.0 * (st.vrp - st.vrn) / 1024.0;
        v0 = -(st.vrp - st.vrn) - 2.0 * lsb;
        n = (1024 + 4) * per_lsb;
        f = $fopen({dir, "/", file}, "w");
        for (int k = 0; k < n; k++) begin
            v = v0 + (k + 0.5) * lsb / per_lsb;
            $fwrite(f, "%0d\n", convert(v, v, 1'b0));
        end
        $fclose(f);
    endtask

    // near-Nyquist full-scale sine, flash strobed skew after the sample. The end codes hold the
    // worst residue at any skew, so the conversions whose code the skew changed are also taken
    // alone, against the flash deciding on the sample itself.
    task automatic sine(input integer n, input real fs, input real fin, input real amp);
        real worst, worst_changed, t, vs, vf, r, vref;
        integer outside, changed, d;
        vref = st.vrp - st.vrn;
        worst = 0.0;
        worst_changed = 0.0;
        outside = 0;
        changed = 0;
        for (int k = 0; k < n; k++) begin
            t = k / fs;
            vs = amp * $sin(2.0 * 3.141592653589793 * fin * t);
            vf = amp * $sin(2.0 * 3.141592653589793 * fin * (t + st.skew));
            d = st.flash(vf);
            r = st.residue(vs, d);
            if ($abs(r) > worst) worst = $abs(r);
            if ($abs(r) > vref) outside++;
            if (d != st.flash(vs)) begin
                changed++;
                if ($abs(r) > worst_changed) worst_changed = $abs(r);
            end
        end
        $display("sine_fin_mhz = %.4f", fin / 1e6);
        $display("sine_skew_ns = %.3f", st.skew * 1e9);
        $display("sine_worst_residue_v = %.4f", worst);
        $display("sine_outside = %0d", outside);
        $display("sine_changed = %0d", changed);
        $display("sine_changed_worst_v = %.4f", worst_changed);
        $display("sine_changed_margin_v = %.4f", vref - worst_changed);
    endtask

    // coherent sine with noise, codes written for the fit
    task automatic sndr_record(input integer n, input real fs, input real fin, input real amp);
        integer f;
        real t, v;
        f = $fopen({dir, "/codes.txt"}, "w");
        for (int k = 0; k < n; k++) begin
            t = k / fs;
            v = amp * $sin(2.0 * 3.141592653589793 * fin * t);
            $fwrite(f, "%0d\n", convert(v, v, 1'b1));
        end
        $fclose(f);
    endtask

    initial begin
        integer draws, ramps, per_lsb, n;
        real fin, amp, vref;
        if (!$value$plusargs("mode=%s", mode)) mode = "known";
        if (!$value$plusargs("dir=%s", dir)) dir = ".";
        read_args();
        vref = st.vrp - st.vrn;
        if (mode == "known") known_answer();
        else if (mode == "budget") begin
            draws = 10000;
            ramps = 0;
            per_lsb = 64;
            draws = iarg("draws", draws);
            ramps = iarg("ramps", ramps);
            per_lsb = iarg("per_lsb", per_lsb);
            if (draws > 0) ratio_study(draws);
            ramp("ramp_layout.txt", per_lsb);
            transfer("transfer.txt", 1600);
            st.cap_seed = 7;
            for (int m = 0; m < ramps; m++) begin
                st.draw_caps();
                ramp($sformatf("ramp_draw%0d.txt", m), per_lsb);
            end
        end
        else if (mode == "agree") begin
            real vins[0:6];
            vins = '{-0.79, -0.44, -0.24, 0.04, 0.24, 0.44, 0.79};
            for (int i = 0; i < 7; i++) begin
                int d;
                d = 0;
                for (int c = 0; c < COMPARATORS; c++) if (vins[i] > threshold(c) * vref) d++;
                $display("model_res%0d_v = %.6f", i, st.residue(vins[i], d));
            end
            $display("model_zero_v = %.6f", st.residue(0.0, 3));
        end
        else if (mode == "sine") begin
            n = 4096;
            fin = fs * 2039.0 / 4096.0;
            amp = 0.995 * vref;
            fin = arg("fin", fin);
            n = iarg("n", n);
            sine(n, fs, fin, amp);
        end
        else if (mode == "sndr") begin
            n = 4096;
            fin = fs * 409.0 / 4096.0;
            amp = 0.98 * vref;
            n = iarg("n", n);
            sndr_record(n, fs, fin, amp);
            $display("sndr_cycles = 409");
            $display("sndr_points = %0d", n);
        end
        else begin
            $display("model_bench: unknown mode %s", mode);
            $fatal(1);
        end

        $finish(0);
    end

endmodule
