# nudge_sc__fill_8

filler of 8 sites carrying decoupling capacitance (gate of an nfet and a pfet, L 2.85 um)

## Results

<!-- results:begin (written by `make`) -->

| figure | value |
|---|---|
| size | 8 sites, 3.68 x 2.72 um = 10.010 um2 |
| devices | MN0 nfet W 0.5 / L 2.85, MP0 pfet W 0.55 / L 2.85 |
| Magic DRC full, between taps / abutment array | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | 0 / 0 |
| netgen LVS | Circuits match uniquely. |
| verdict | PASS |

Extracted with C (ext2spice cthresh 0, no R); ngspice 45, combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py); tt = 1.80 V 25 C, ss = 1.60 V 100 C.

| test | limit | tt | ss |
|---|---|---|---|
| VPWR-VGND capacitance (1 MHz) | >= 22.0 fF at tt | 25.90 fF | 25.49 fF |
| leakage VPWR to VGND (.op) | <= 1.0 nA | 2.65e-08 nA | 3.25e-08 nA |

<!-- results:end -->
