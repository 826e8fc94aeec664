module mcs_stage;
    import pincas_pkg::*;

    // references and the level-0 bottom-plate voltage
    real vrp = 1.3;
    real vrn = 0.5;
    real vcm = 0.9;
    real vy = 0.9;

    // units 1..4 of each side, unit 1 the feedback one; drawn size for the mismatch
    real cp_nom[1:4];
    real cn_nom[1:4];
    real w_unit = 8.5;
    real l_unit = 8.5;
    real cp[1:4];
    real cn[1:4];

    // summing-node parasitics
    real cpar_p = 0.0;
    real cpar_n = 0.0;

    // ota: gain at zero and at v_swing differential, loop time constant, slew
    real a0 = 1.0e12;
    real a_swing = 1.0e12;
    real v_swing = 0.76;
    real tau = 0.0;
    int gain_passes = 2;
    real slew = 0.0;
    real t_amp = 37.5e-9;

    // output offset of the core, and noise (rms, differential)
    real offset = 0.0;
    real noise_in = 0.0;
    real noise_out = 0.0;
    integer noise_seed = 11;

    // flash trip errors (differential, volts) and its strobe delay after the sample
    real trip[0:5];
    real skew = 0.0;

    function automatic void defaults();
        for (int j = 1; j <= 4; j++) begin
            cp_nom[j] = 150e-15;
            cn_nom[j] = 150e-15;
        end
        for (int i = 0; i < COMPARATORS; i++) trip[i] = 0.0;
        reset_caps();
    endfunction

    function automatic void reset_caps();
        for (int j = 1; j <= 4; j++) begin
            cp[j] = cp_nom[j];
            cn[j] = cn_nom[j];
        end
    endfunction

    // sigma(dC/C) of the kit's MIM, with its 0.15 um edge allowance
    function automatic real cap_sigma();
        return 4.7e-3 / $sqrt((w_unit + 0.15) * (l_unit + 0.15));
    endfunction

    // fixed-seed normal draws, one stream for the capacitors and one for the noise
    integer cap_seed = 1;

    function automatic real cap_gauss();
        return $dist_normal(cap_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real noise_gauss();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic void draw_caps();
        real s;
        s = cap_sigma();
        for (int j = 1; j <= 4; j++) begin
            cp[j] = cp_nom[j] * (1.0 + s * cap_gauss());
            cn[j] = cn_nom[j] * (1.0 + s * cap_gauss());
        end
    endfunction

    function automatic real bottom(input int lv, input bit nside);
        if (lv == 0) return vy;
        if ((lv > 0) != nside) return vrp;
        return vrn;
    endfunction

    function automatic int flash(input real vin);
        int d;
        d = 0;
        for (int i = 0; i < COMPARATORS; i++)
            if (vin > threshold(i) * (vrp - vrn) + trip[i]) d++;
        return d;
    endfunction

    // 1/A at a differential output v: the small-signal gain falls from a0 to a_swing at v_swing
    function automatic real inv_gain(input real v);
        real k;
        k = (1.0 / a_swing - 1.0 / a0) / (3.0 * v_swing * v_swing);
        return 1.0 / a0 + k * v * v;
    endfunction

    // charge on each top plate kept from the sample, output CM held at vcm by the CMFB, the OTA's
    // input difference set by its gain, the summing nodes' CM left free
    //   p: sp vxp - c1p vop - sum cjp vbjp = csp (vcm - vinp) + cpar_p vcm
    //   n: sn vxn - c1n von - sum cjn vbjn = csn (vcm - vinn) + cpar_n vcm
    //   vxp - vxn = -(vop - von) / A,  vop + von = 2 vcm
    function automatic real settled(input real vin, input int code);
        real csp, csn, sp, sn, rp, rn, g, vop, vod;
        csp = cp[1] + cp[2] + cp[3] + cp[4];
        csn = cn[1] + cn[2] + cn[3] + cn[4];
        sp = csp + cpar_p;
        sn = csn + cpar_n;
        rp = csp * (vcm - (vcm + vin / 2.0)) + cpar_p * vcm;
        rn = csn * (vcm - (vcm - vin / 2.0)) + cpar_n * vcm;
        for (int j = 2; j <= 4; j++) begin
            rp += cp[j] * bottom(level(code, j - 1), 1'b0);
            rn += cn[j] * bottom(level(code, j - 1), 1'b1);
        end

        // vxp from p, von from the CM, vxn from the gain: n leaves one equation in vop
        vod = 0.0;
        for (int it = 0; it < gain_passes; it++) begin
            g = inv_gain(vod);
            vop = (rn - sn * rp / sp + 2.0 * sn * g * vcm + 2.0 * cn[1] * vcm)
                / (sn * cp[1] / sp + 2.0 * sn * g + cn[1]);
            vod = 2.0 * (vop - vcm);
        end
        return vod;
    endfunction

    // single pole with slew, from the reset (zero) to the settled value over t_amp
    function automatic real settle(input real vf);
        real lin, t_slew;
        if (tau <= 0.0) return vf;
        lin = (slew > 0.0) ? slew * tau : 1.0e9;
        if ($abs(vf) <= lin) return vf * (1.0 - $exp(-t_amp / tau));
        t_slew = ($abs(vf) - lin) / slew;
        if (t_slew >= t_amp) return (vf > 0.0 ? 1.0 : -1.0) * slew * t_amp;
        return vf - (vf > 0.0 ? 1.0 : -1.0) * lin * $exp(-(t_amp - t_slew) / tau);
    endfunction

    function automatic real residue(input real vin, input int code);
        return settle(settled(vin, code)) + offset;
    endfunction

    // one conversion with noise: sampled input, and the residue's own
    function automatic real residue_noisy(input real vin, input int code);
        return residue(vin + noise_in * noise_gauss(), code) + noise_out * noise_gauss();
    endfunction

endmodule
