// nudge_sc__dffcn_1: rising-edge D flip-flop with a canary latch.
// Q <= D at the rising edge. A copy of D delayed by DELAY_PS goes into a canary master that
// closes at the rising edge like the main master. While CLK is high ERR = main XOR canary: high
// when D arrived less than DELAY_PS before the edge. While CLK is low both masters follow their
// inputs and ERR = D XOR (D delayed) pulses on each transition. DELAY_PS is the width of the
// cell's window at the corner simulated (spec.yaml).
`timescale 1ns / 1ps
`celldefine
module nudge_sc__dffcn_1 (D, CLK, Q, ERR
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
    parameter real DELAY_PS = 100.0;
    reg q, main_m, canary_m;
    reg notifier;
    wire d_late;
    assign #(DELAY_PS / 1000.0) d_late = D;
    always @(posedge CLK) q <= D;
    always @(CLK or D) if (CLK === 1'b0) main_m = D;          // masters: open while CLK is low
    always @(CLK or d_late) if (CLK === 1'b0) canary_m = d_late;
    always @(notifier) q <= 1'bx;
    buf (Q, q);
    xor (ERR, main_m, canary_m);
    // specify: lib/nudge_sc.v, from the tt Liberty (views.specify_lines)
endmodule
`endcelldefine
