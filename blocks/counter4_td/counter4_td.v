// counter4_td: the counter of counter4 (synchronous 4-bit up counter, synchronous reset and
// enable) with nudge_sc__dfftd_1 (transition-detector monitor flop) as its four state flops,
// instantiated by name; their ERR outputs are ORed into FLAG. The next-state logic is left to
// yosys (sky130_fd_sc_hd). Every output is a port, so no flop or gate is removed as unobserved.
module counter4_td (
    input  wire       clk,
    input  wire       rst,    // synchronous, active high
    input  wire       en,
    output wire [3:0] q,
    output wire       FLAG
);
    wire [3:0] err;
    wire [3:0] d = rst ? 4'd0 : (en ? q + 4'd1 : q);

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g_bit
            nudge_sc__dfftd_1 state (.D(d[i]), .CLK(clk), .Q(q[i]), .ERR(err[i]));
        end
    endgenerate

    assign FLAG = |err;
endmodule
