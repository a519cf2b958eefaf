// nudge_sc__tap_1: well tap (no logic)
`timescale 1ns / 1ps
`celldefine
module nudge_sc__tap_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    // specify: lib/nudge_sc.v, from the tt Liberty (views.specify_lines)
endmodule
`endcelldefine
