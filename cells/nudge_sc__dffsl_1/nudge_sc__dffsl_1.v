// nudge_sc__dffsl_1: rising-edge D flip-flop with a shadow latch and a mismatch flag.
// Q <= D at the rising edge; the shadow follows D while CLK is high and holds it while CLK is
// low; ERR = Q ^ shadow, valid while CLK is low. A D change after the rising edge and before
// the falling edge (a late arrival) leaves Q at the old value and raises ERR.
`timescale 1ns / 1ps
`celldefine
module nudge_sc__dffsl_1 (D, CLK, Q, ERR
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
    reg q, shadow;
    reg notifier;
    always @(posedge CLK) q <= D;
    always @(CLK or D) if (CLK) shadow <= D;   // transparent while CLK is high
    always @(notifier) q <= 1'bx;
    buf (Q, q);
    xor (ERR, q, shadow);
    // specify: lib/nudge_sc.v, from the tt Liberty (views.specify_lines)
endmodule
`endcelldefine
