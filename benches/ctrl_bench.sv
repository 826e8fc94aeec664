`timescale 1ns/1ps

module ctrl_bench;
    import pincas_pkg::*;

    localparam int DIRECTED = 7 * (1 + COMPARATORS);
    localparam int CONVERSIONS = DIRECTED + 500;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [5:0] cmp = '0;
    logic p1, p1e, latch, rst, p2, p2e, p1_out, p2_out, p2e_out;
    logic [3:1] sel_hi, sel_mid, sel_lo;
    logic [2:0] d;

    pincas_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .p1(p1), .p1e(p1e), .latch(latch), .rst(rst), .p2(p2), .p2e(p2e),
        .sel_hi(sel_hi), .sel_mid(sel_mid), .sel_lo(sel_lo), .d(d),
        .p1_out(p1_out), .p2_out(p2_out), .p2e_out(p2e_out)
    );

    // 160 MHz, the 10 MS/s clock
    always #3.125 clk = ~clk;

    int failures = 0;
    int seed = 20261;

    task automatic fail(input string what, input int conversion, input int tick);
        if (failures < 20) $display("mismatch: %s in conversion %0d tick %0d", what, conversion, tick);
        failures++;
    endtask

    task automatic check_bit(input string what, input logic got, input logic want,
                             input int conversion, input int tick);
        if (got !== want) fail(what, conversion, tick);
    endtask

    // directed codes first: each thermometer code clean, then with a bubble at every position
    function automatic logic [5:0] pattern_of(input int n);
        logic [5:0] thermometer;
        if (n >= DIRECTED) return 6'($random(seed));
        thermometer = 6'((1 << (n / 7)) - 1);
        if (n % 7 == 0) return thermometer;
        return thermometer ^ (6'd1 << (n % 7 - 1));
    endfunction

    task automatic check_tick(input int conversion, input int tick, input logic [5:0] current,
                              input logic [5:0] previous);
        phases_t want;
        int code;
        want = phases_at(tick);

        check_bit("p1e", p1e, want.p1e, conversion, tick);
        check_bit("p1", p1, want.p1, conversion, tick);
        check_bit("latch", latch, want.latch, conversion, tick);
        check_bit("rst", rst, want.rst, conversion, tick);
        check_bit("p2", p2, want.p2, conversion, tick);
        check_bit("p2e", p2e, want.p2e, conversion, tick);
        check_bit("p1_out", p1_out, want.p2, conversion, tick);
        check_bit("p2_out", p2_out, want.p1, conversion, tick);
        check_bit("p2e_out", p2e_out, want.p2e, conversion, tick);

        // non-overlap, from the outputs alone
        if (p1 && p2) fail("p1 and p2 together", conversion, tick);
        if (p1e && !p1) fail("p1e outside p1", conversion, tick);
        if (p2e && !p2) fail("p2e outside p2", conversion, tick);
        if (latch && (p1 || p2)) fail("latch outside the gap", conversion, tick);
        if (rst !== !p2) fail("rst not the complement of p2", conversion, tick);

        // d from edge 8 of this conversion to edge 8 of the next; the first conversion's early
        // ticks carry the reset code, which the model leaves open
        if (tick >= 8) code = code_of(current);
        else if (conversion > 0) code = code_of(previous);
        else code = -1;
        if (code >= 0 && d !== 3'(code)) fail($sformatf("d %0d for code %0d", d, code), conversion, tick);

        code = code_of(current);
        for (int j = 1; j <= SEGMENTS; j++) begin
            check_bit($sformatf("sel_hi[%0d]", j), sel_hi[j], want.p2 && level(code, j) == 1, conversion, tick);
            check_bit($sformatf("sel_mid[%0d]", j), sel_mid[j], want.p2 && level(code, j) == 0, conversion, tick);
            check_bit($sformatf("sel_lo[%0d]", j), sel_lo[j], want.p2 && level(code, j) == -1, conversion, tick);
        end
    endtask

    initial begin
        logic [5:0] current, previous;

        // tick 0 starts on the third edge after release: two in the synchroniser, one to start
        repeat (3) @(posedge clk);
        #1.3 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #0.5 if (p1 !== 1'b0) fail("started before the synchroniser", 0, -1);
        @(posedge clk);

        // cmp is driven mid-tick and scrambled outside tick 7, so d and sel must take it at edge 8 alone
        current = '0;
        for (int c = 0; c < CONVERSIONS; c++) begin
            previous = current;
            current = pattern_of(c);
            for (int t = 0; t < TICKS; t++) begin
                @(negedge clk);
                check_tick(c, t, current, previous);
                cmp = (t == 7) ? current : 6'($random(seed));
                @(posedge clk);
            end
        end

        $display("conversions = %0d", CONVERSIONS);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(2.0 * TICKS * 6.25 * (CONVERSIONS + 4));
        $fatal(1, "ctrl_bench timed out");
    end

endmodule
