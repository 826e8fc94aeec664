`timescale 1ns/1ps

module ctrl_reset;
    import pincas_pkg::*;

    localparam int OUTPUTS = 21;

    logic clk = 1'b0;
    logic rst_n;
    logic [5:0] cmp;
    logic p1, p1e, latch, rst, p2, p2e, p1_out, p2_out, p2e_out;
    logic [3:1] sel_hi, sel_mid, sel_lo;
    logic [2:0] d;

    pincas_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .p1(p1), .p1e(p1e), .latch(latch), .rst(rst), .p2(p2), .p2e(p2e),
        .sel_hi(sel_hi), .sel_mid(sel_mid), .sel_lo(sel_lo), .d(d),
        .p1_out(p1_out), .p2_out(p2_out), .p2e_out(p2e_out)
    );

    always #3.125 clk = ~clk;

    wire [OUTPUTS-1:0] outputs = {p1, p1e, latch, rst, p2, p2e, sel_hi, sel_mid, sel_lo, d,
                                  p1_out, p2_out, p2e_out};

    // each output bit counts once, however often it is found unknown
    logic [OUTPUTS-1:0] unknown = '0;
    int seed = 7411;

    task automatic look(input string when);
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i]) $display("unknown: output bit %0d is %b %s", i, outputs[i], when);
                unknown[i] = 1'b1;
            end
    endtask

    // the flash's SR latches power up unknown and are set from the first latch pulse on
    always @(posedge latch) #1.0 cmp = 6'($random(seed));

    task automatic run_ticks(input int ticks, input string when);
        repeat (ticks) begin
            @(negedge clk);
            look(when);
        end
    endtask

    initial begin
        int count;

        // power-up: rst_n and cmp unknown, then rst_n pulled low
        rst_n = 1'bx;
        cmp = 6'bx;
        #1.0 rst_n = 1'b0;
        run_ticks(3, "with rst_n low after power-up");

        #1.3 rst_n = 1'b1;
        run_ticks(4 * TICKS, "after release");

        // reset asserted mid-conversion at every tick, off the clock edge, and released again
        for (int t = 0; t < TICKS; t++) begin
            // find tick 0 by the rise of p1; a stuck output is counted, not waited on
            for (int k = 0; k < 3 * TICKS; k++) begin
                logic was;
                was = p1;
                @(posedge clk);
                #0.1 if (was === 1'b0 && p1 === 1'b1) break;
            end
            repeat (t) @(posedge clk);
            #(0.7 + 0.3 * (t % 5)) rst_n = 1'b0;
            #0.2 look($sformatf("just after reset at tick %0d", t));
            run_ticks(2, $sformatf("in reset from tick %0d", t));
            #1.1 rst_n = 1'b1;
            run_ticks(2 * TICKS, $sformatf("after reset at tick %0d", t));
        end

        count = 0;
        for (int i = 0; i < OUTPUTS; i++) count += int'(unknown[i]);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

    initial begin
        #(2.0 * 60 * TICKS * 6.25);
        $fatal(1, "ctrl_reset timed out");
    end

endmodule
