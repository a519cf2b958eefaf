// counter4_mix: the counter of counter4 (synchronous reset, enable) with one flop of each kind of
// the library, so that a placed, routed and signed-off block holds every row cell:
//   bit 0 nudge_sc__dff_1 (plain), bit 1 nudge_sc__dffsl_1 (shadow latch), bit 2
//   nudge_sc__dfftd_1 (transition detector), bit 3 nudge_sc__dffcn_1 (canary); their three ERR
//   outputs ORed into FLAG;
//   QN[2:0] = the inverse of q[2:0] through nudge_sc__clkinv_1, _2 and _4 (each inverter then
//   sits in a routed path that STA times);
//   ID = 2'b10, a constant the flow ties with nudge_sc__conb_1 (TIEHI/TIELO in blocks/nudge_sc.mk);
//   the flow adds nudge_sc__tap_1 and the fills nudge_sc__fill_8/_4.
// Every output is a port, so no flop or gate is removed as unobserved. The next-state logic is
// left to yosys (sky130_fd_sc_hd). spec.yaml's require_cells makes the sign-off fail when any
// cell of the library has no instance in the routed netlist.
module counter4_mix (
    input  wire       clk,
    input  wire       rst,    // synchronous, active high
    input  wire       en,
    output wire [3:0] q,
    output wire [2:0] QN,
    output wire [1:0] ID,
    output wire       FLAG
);
    wire [3:0] d = rst ? 4'd0 : (en ? q + 4'd1 : q);
    wire [2:0] err;

    nudge_sc__dff_1   bit0 (.D(d[0]), .CLK(clk), .Q(q[0]));
    nudge_sc__dffsl_1 bit1 (.D(d[1]), .CLK(clk), .Q(q[1]), .ERR(err[0]));
    nudge_sc__dfftd_1 bit2 (.D(d[2]), .CLK(clk), .Q(q[2]), .ERR(err[1]));
    nudge_sc__dffcn_1 bit3 (.D(d[3]), .CLK(clk), .Q(q[3]), .ERR(err[2]));

    nudge_sc__clkinv_1 inv0 (.A(q[0]), .Y(QN[0]));
    nudge_sc__clkinv_2 inv1 (.A(q[1]), .Y(QN[1]));
    nudge_sc__clkinv_4 inv2 (.A(q[2]), .Y(QN[2]));

    assign ID = 2'b10;
    assign FLAG = |err;
endmodule
