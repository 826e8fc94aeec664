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
    logic rst_first_n, rst_sync_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_first_n} <= 2'b00;
        else        {rst_sync_n, rst_first_n} <= {rst_first_n, 1'b1};

    // tick counter, held at 0 for the first edge after release
    logic [3:0] count, count_next;
    logic       run;
    assign count_next = run ? count + 4'd1 : 4'd0;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            count <= 4'd0;
            run <= 1'b0;
        end else begin
            count <= count_next;
            run <= 1'b1;
        end

    // phases of the next tick
    logic p1e_next, p1_next, latch_next, p2_next, p2e_next, code_load;
    assign p1e_next   = (count_next <= 4'd5);
    assign p1_next    = (count_next <= 4'd6);
    assign latch_next = (count_next == 4'd7);
    assign code_load  = (count_next == 4'd8);
    assign p2_next    = (count_next >= 4'd8) && (count_next <= 4'd14);
    assign p2e_next   = (count_next >= 4'd8) && (count_next <= 4'd13);

    // ones count of the thermometer code
    logic [2:0] ones;
    always_comb begin
        ones = 3'd0;
        for (int i = 0; i < 6; i++) ones = ones + {2'b00, cmp[i]};
    end

    // decoded from the code that d takes on the same edge, so sel and d change together at
    // edge 8. A count of 7 cannot occur and maps as 6.
    logic [2:0] code_next;
    assign code_next = code_load ? ones : d;

    logic [3:1] sel_hi_next, sel_lo_next, sel_mid_next;
    assign sel_hi_next  = {p2_next && (code_next >= 3'd4), p2_next && (code_next >= 3'd5), p2_next && (code_next >= 3'd6)};
    assign sel_lo_next  = {p2_next && (code_next <= 3'd2), p2_next && (code_next <= 3'd1), p2_next && (code_next == 3'd0)};
    assign sel_mid_next = {3{p2_next}} & ~sel_hi_next & ~sel_lo_next;

    // output registers, one flop a port
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            p1e <= 1'b0;  p1 <= 1'b0;  latch <= 1'b0;
            p2  <= 1'b0;  p2e <= 1'b0; rst <= 1'b1;
            sel_hi <= 3'b000;  sel_mid <= 3'b000;  sel_lo <= 3'b000;
            d <= 3'd3;
            p1_out <= 1'b0;  p2_out <= 1'b0;  p2e_out <= 1'b0;
        end else begin
            p1e <= p1e_next;  p1 <= p1_next;  latch <= latch_next;
            p2  <= p2_next;   p2e <= p2e_next; rst <= !p2_next;
            sel_hi <= sel_hi_next;  sel_mid <= sel_mid_next;  sel_lo <= sel_lo_next;
            d <= code_next;
            p1_out <= p2_next;  p2_out <= p1_next;  p2e_out <= p2e_next;
        end

endmodule
