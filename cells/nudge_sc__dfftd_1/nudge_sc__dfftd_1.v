// nudge_sc__dfftd_1: rising-edge D flip-flop with a transition detector.
// Q <= D at the rising edge. While CLK is high ERR = D XOR (the value D had at the rising edge):
// a D transition after the edge raises it, and it stays high while D keeps the new value. While
// CLK is low ERR is low. (The cell's master closes a little after the edge: a change that soon
// is still captured and not flagged; spec.yaml gives the window per corner, and $setuphold marks
// the changes too close to the edge to call.)
`timescale 1ns / 1ps
`celldefine
module nudge_sc__dfftd_1 (D, CLK, Q, ERR
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q, ERR;
    input D, CLK;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    reg q, held;
    reg notifier;
    always @(posedge CLK) begin
        q <= D;
        held <= D;
    end
    always @(notifier) q <= 1'bx;
    buf (Q, q);
    assign ERR = (CLK === 1'b1) ? (D ^ held) : 1'b0;
    // specify: lib/nudge_sc.v, from the tt Liberty (views.specify_lines)
endmodule
`endcelldefine
