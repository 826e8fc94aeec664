// pincas_ctrl: stage controller of the Pincas front 2.5-bit MCS stage.
//
// One conversion is 16 clk ticks; tick n is the time after the rising edge on which the tick
// counter takes the value n. Every output leaves a flip-flop with nothing between its Q and the
// port, so no output can glitch: each output register loads the value it must hold in the next
// tick, decoded from the counter's next value (cnt_nx).
//
//   p1e   ticks 0-5   top plates to VCM; its fall at edge 6 is the sampling instant
//   p1    ticks 0-6   bottom plates track the input
//   latch tick 6      comparator strobe, rises on the edge where p1e falls, from its own flop
//   d     edge 7      ones-count of cmp[5:0] (0..6), held one conversion
//   p2    ticks 8-14  amplify; sel_* registered at edge 8 from d, all low outside p2
//   p2e   ticks 8-13  next stage's top plates; falls at edge 14
//   rst   not p2      OTA outputs shorted in ticks 15, 0-7
//   p1_out = p2, p2e_out = p2e, p2_out = p1 (the next stage tracks while this one amplifies)
//
// Reset (rst_n low, asynchronous): counter 0, p1 p1e latch p2 p2e sel_* p1_out p2_out p2e_out
// low, rst high, d = 3. That is the idle state of tick 15: every MDAC switch open except the OTA
// output short, the comparators not strobed, and d = 3 (k = 0) is the code that connects no
// reference. rst_n is asserted asynchronously and released through two synchroniser flops, so
// no register sees its reset released near a clock edge; the first rising edge after the
// synchroniser has released starts the first conversion at tick 0 (the third edge after rst_n
// rises).
//
// MCS switch table, segment j = 1..3 for capacitors C2, C3, C4, k = d - 3:
//   d   6   5   4   3   2   1   0
//   C2  hi  mid mid mid mid mid lo
//   C3  hi  hi  mid mid mid lo  lo
//   C4  hi  hi  hi  mid lo  lo  lo
// so C4 is hi for d >= 4, C3 for d >= 5, C2 for d >= 6; C4 is lo for d <= 2, C3 for d <= 1,
// C2 for d = 0; mid otherwise. Exactly one of hi/mid/lo per segment is high during p2.

module pincas_ctrl (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous reset, active low
    input  logic [5:0] cmp,       // comparator SR-latch outputs, thermometer, cmp[i] = above threshold i
    output logic       p1,
    output logic       p1e,
    output logic       latch,
    output logic       rst,
    output logic       p2,
    output logic       p2e,
    output logic [3:1] sel_hi,    // segment j to VRP (j = 1, 2, 3 is C2, C3, C4)
    output logic [3:1] sel_mid,   // segment j to VCM
    output logic [3:1] sel_lo,    // segment j to VRN
    output logic [2:0] d,         // stage code 0..6, k = d - 3
    output logic       p1_out,    // next stage's P1 (copy of p2)
    output logic       p2_out,    // next stage's P2 (copy of p1)
    output logic       p2e_out    // next stage's P2E (copy of p2e)
);

    // Reset synchroniser: asynchronous assertion reaches every register at once, release is
    // retimed so that it meets recovery time at every flop.
    logic sync1, rstn_i;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rstn_i, sync1} <= 2'b00;
        else        {rstn_i, sync1} <= {sync1, 1'b1};

    // Tick counter. 'run' is low for the first edge after release, on which the counter stays at 0
    // so that edge starts tick 0 of the first conversion; from then on it counts 0..15 and wraps.
    logic [3:0] cnt, cnt_nx;
    logic       run;
    assign cnt_nx = run ? cnt + 4'd1 : 4'd0;

    always_ff @(posedge clk or negedge rstn_i)
        if (!rstn_i) begin
            cnt <= 4'd0;
            run <= 1'b0;
        end else begin
            cnt <= cnt_nx;
            run <= 1'b1;
        end

    // Phase windows of the next tick. Comparisons on the 4-bit count; synthesis reduces them.
    logic p1e_nx, p1_nx, latch_nx, p2_nx, p2e_nx, dload;
    assign p1e_nx   = (cnt_nx <= 4'd5);
    assign p1_nx    = (cnt_nx <= 4'd6);
    assign latch_nx = (cnt_nx == 4'd6);
    assign dload    = (cnt_nx == 4'd7);   // comparators strobed in tick 6 have resolved by edge 7
    assign p2_nx    = (cnt_nx >= 4'd8) && (cnt_nx <= 4'd14);
    assign p2e_nx   = (cnt_nx >= 4'd8) && (cnt_nx <= 4'd13);

    // Bubble-tolerant decode: the code is the number of comparators above threshold, so a single
    // bubble in the thermometer moves the code by at most one step, inside the redundancy.
    logic [2:0] ones;
    always_comb begin
        ones = 3'd0;
        for (int i = 0; i < 6; i++) ones = ones + {2'b00, cmp[i]};
    end

    // Switch table of the next tick, from the registered code (d = 7 cannot occur; it maps as 6).
    logic [3:1] hi_nx, lo_nx, mid_nx;
    assign hi_nx  = {p2_nx && (d >= 3'd4), p2_nx && (d >= 3'd5), p2_nx && (d >= 3'd6)};
    assign lo_nx  = {p2_nx && (d <= 3'd2), p2_nx && (d <= 3'd1), p2_nx && (d == 3'd0)};
    assign mid_nx = {3{p2_nx}} & ~hi_nx & ~lo_nx;

    // Output registers. The copies for the next stage (p1_out, p2_out, p2e_out) are flops of
    // their own, so each port has its own driver and no buffer sits between a register and a port
    // (synthesis keeps them from being merged).
    always_ff @(posedge clk or negedge rstn_i)
        if (!rstn_i) begin
            p1e <= 1'b0;  p1 <= 1'b0;  latch <= 1'b0;
            p2  <= 1'b0;  p2e <= 1'b0; rst <= 1'b1;
            sel_hi <= 3'b000;  sel_mid <= 3'b000;  sel_lo <= 3'b000;
            d <= 3'd3;
            p1_out <= 1'b0;  p2_out <= 1'b0;  p2e_out <= 1'b0;
        end else begin
            p1e <= p1e_nx;  p1 <= p1_nx;  latch <= latch_nx;
            p2  <= p2_nx;   p2e <= p2e_nx; rst <= !p2_nx;
            sel_hi <= hi_nx;  sel_mid <= mid_nx;  sel_lo <= lo_nx;
            if (dload) d <= ones;
            p1_out <= p2_nx;  p2_out <= p1_nx;  p2e_out <= p2e_nx;
        end

endmodule
