// nudge_sc__clkinv_2: clock inverter, Y = !A
`timescale 1ns / 1ps
`celldefine
module nudge_sc__clkinv_2 (A, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    not (Y, A);
    // specify: lib/nudge_sc.v, from the tt Liberty (views.specify_lines)
endmodule
`endcelldefine
