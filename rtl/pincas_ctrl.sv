module pincas_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] cmp,
    output logic       p1,
    output logic       p1e,
    output logic       latch,
    output logic       rst,
    output logic       p2,
    output logic       p2e,
    output logic [3:1] sel_hi,
    output logic [3:1] sel_mid,
    output logic [3:1] sel_lo,
    output logic [2:0] d,
    output logic       p1_out,
    output logic       p2_out,
    output logic       p2e_out
);

    // reset synchroniser
    logic sync1, rstn_i;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rstn_i, sync1} <= 2'b00;
        else        {rstn_i, sync1} <= {sync1, 1'b1};

    // tick counter, held at 0 for the first edge after release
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

    // phases of the next tick
    logic p1e_nx, p1_nx, latch_nx, p2_nx, p2e_nx, dload;
    assign p1e_nx   = (cnt_nx <= 4'd5);
    assign p1_nx    = (cnt_nx <= 4'd6);
    assign latch_nx = (cnt_nx == 4'd7);
    assign dload    = (cnt_nx == 4'd8);
    assign p2_nx    = (cnt_nx >= 4'd8) && (cnt_nx <= 4'd14);
    assign p2e_nx   = (cnt_nx >= 4'd8) && (cnt_nx <= 4'd13);

    // ones count of the thermometer code
    logic [2:0] ones;
    always_comb begin
        ones = 3'd0;
        for (int i = 0; i < 6; i++) ones = ones + {2'b00, cmp[i]};
    end

    // decoded from the code d takes on the same edge, so sel and d change together at edge 8;
    // a count of 7 cannot occur and maps as 6
    logic [2:0] code_nx;
    assign code_nx = dload ? ones : d;

    logic [3:1] hi_nx, lo_nx, mid_nx;
    assign hi_nx  = {p2_nx && (code_nx >= 3'd4), p2_nx && (code_nx >= 3'd5), p2_nx && (code_nx >= 3'd6)};
    assign lo_nx  = {p2_nx && (code_nx <= 3'd2), p2_nx && (code_nx <= 3'd1), p2_nx && (code_nx == 3'd0)};
    assign mid_nx = {3{p2_nx}} & ~hi_nx & ~lo_nx;

    // output registers, one flop a port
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
            d <= code_nx;
            p1_out <= p2_nx;  p2_out <= p1_nx;  p2e_out <= p2e_nx;
        end

endmodule
