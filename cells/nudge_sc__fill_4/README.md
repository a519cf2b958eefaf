# nudge_sc__fill_4

filler of 4 sites carrying decoupling capacitance (gate of an nfet and a pfet, L 1.0 um)

## Results

<!-- results:begin (written by `make`) -->

| figure | value |
|---|---|
| size | 4 sites, 1.84 x 2.72 um = 5.005 um2 |
| devices | MN0 nfet W 0.5 / L 1, MP0 pfet W 0.55 / L 1 |
| Magic DRC full, between taps / abutment array | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | 0 / 0 |
| netgen LVS | Circuits match uniquely. |
| verdict | PASS |

Extracted with C (ext2spice cthresh 0, no R); ngspice 45, combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py); tt = 1.80 V 25 C, ss = 1.60 V 100 C.

| test | limit | tt | ss |
|---|---|---|---|
| VPWR-VGND capacitance (1 MHz) | >= 8.0 fF at tt | 9.80 fF | 9.65 fF |
| leakage VPWR to VGND (.op) | <= 1.0 nA | 2.73e-08 nA | 3.3e-08 nA |

<!-- results:end -->
