// nudge_sc__dff_1: rising-edge D flip-flop, Q <= D at the rising edge of CLK
`timescale 1ns / 1ps
`celldefine
module nudge_sc__dff_1 (D, CLK, Q
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D, CLK;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    reg q;
    reg notifier;
    always @(posedge CLK) q <= D;
    always @(notifier) q <= 1'bx;   // a setup or hold violation leaves Q unknown
    buf (Q, q);
    // specify: lib/nudge_sc.v, from the tt Liberty (views.specify_lines)
endmodule
`endcelldefine
