// nudge_sc__conb_1: constant outputs HI = 1, LO = 0
`timescale 1ns / 1ps
`celldefine
module nudge_sc__conb_1 (HI, LO
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output HI, LO;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    assign HI = 1'b1;
    assign LO = 1'b0;
    // specify: lib/nudge_sc.v, from the tt Liberty (views.specify_lines)
endmodule
`endcelldefine
