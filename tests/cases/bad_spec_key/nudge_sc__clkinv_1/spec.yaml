cell: nudge_sc__clkinv_1
kind: logic
colour: blue
description: clock inverter, 1 finger of nfet 0.45 um / pfet 0.9 um
function: "Y = !A"
pins:
  A: input
  Y: output
  VPWR: power
  VGND: ground
  VPB: power
  VNB: ground
circuit:
  MN0: nfet Y A VGND VNB 0.45
  MP0: pfet Y A VPWR VPB 0.9
test:
  kind: vectors      # extracted netlist (C) in ngspice against the Verilog model in iverilog
  vectors: 64        # random A values, one per period, seeded
  seed: 1
  period_ps: 2000
  strobe_ps: 1500    # Y is sampled this long after each A change
  slew_ps: 100
  load_ff: 5
