// nudge_sc__dfftd_1: rising-edge D flip-flop with a transition detector.
// Q <= D at the rising edge. ERR rises when D changes while CLK is high (or less than
// WINDOW_LEAD_PS before the rising edge: the detector's pulse still lasts at the edge), stays high
// until CLK falls and is low while CLK is low. WINDOW_LEAD_PS is the start of the cell's
// detection window at the corner simulated (spec.yaml); the flag's own delay is in the specify
// block (from the Liberty view in a timed simulation).
`timescale 1ns / 1ps
`celldefine
module nudge_sc__dfftd_1 (Q, ERR, D, CLK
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
    parameter real WINDOW_LEAD_PS = 0.0;
    reg q, err;
    reg notifier;
    realtime t_d;
    initial begin
        t_d = -1.0e6;
        err = 1'b0;
    end
    always @(D) begin
        t_d = $realtime;
        if (CLK === 1'b1) err = 1'b1;          // a transition inside the window
    end
    always @(posedge CLK) begin
        q <= D;
        if (($realtime - t_d) * 1000.0 < WINDOW_LEAD_PS) err = 1'b1;
    end
    always @(negedge CLK) err = 1'b0;           // E is precharged while CLK is low
    always @(notifier) q <= 1'bx;
    buf (Q, q);
    buf (ERR, err);
    specify
        (posedge CLK => (Q +: D)) = (0.0, 0.0);
        (D => ERR) = (0.0, 0.0);
        (negedge CLK => (ERR +: 1'b0)) = (0.0, 0.0);
        $setuphold(posedge CLK, D, 0.0, 0.0, notifier);
    endspecify
endmodule
`endcelldefine
