// counter4_dff: the plain counter (synchronous 4-bit up counter, synchronous reset and enable)
// on nudge_sc__dff_1, the library's baseline master-slave flop, instantiated by name; no FLAG.
// The next-state logic is left to yosys (sky130_fd_sc_hd).
module counter4_dff (
    input  wire       clk,
    input  wire       rst,    // synchronous, active high
    input  wire       en,
    output wire [3:0] q
);
    wire [3:0] d = rst ? 4'd0 : (en ? q + 4'd1 : q);

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g_bit
            nudge_sc__dff_1 state (.D(d[i]), .CLK(clk), .Q(q[i]));
        end
    endgenerate
endmodule
