// counter4_kit: the plain counter (synchronous 4-bit up counter, synchronous reset and enable) on
// the kit's sky130_fd_sc_hd__dfxtp_1, with the kit's tap and fill: the reference for the same
// counter on our flops (counter4, counter4_td, counter4_dff): same next-state logic, die and flow.
// The kit's flop has no ERR, so there is no FLAG.
module counter4_kit (
    input  wire       clk,
    input  wire       rst,    // synchronous, active high
    input  wire       en,
    output wire [3:0] q
);
    wire [3:0] d = rst ? 4'd0 : (en ? q + 4'd1 : q);

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g_bit
            sky130_fd_sc_hd__dfxtp_1 state (.D(d[i]), .CLK(clk), .Q(q[i]));
        end
    endgenerate
endmodule
