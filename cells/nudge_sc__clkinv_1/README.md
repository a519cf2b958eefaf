# nudge_sc__clkinv_1

clock inverter, 1 finger of nfet 0.45 um / pfet 0.9 um

## Results

<!-- results:begin (written by `make`) -->

| figure | value |
|---|---|
| size | 3 sites, 1.38 x 2.72 um = 3.754 um2 |
| devices | MN0 nfet W 0.45 / L 0.15, MP0 pfet W 0.9 / L 0.15 |
| Magic DRC full, between taps / abutment array | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | 0 / 0 |
| netgen LVS | Circuits match uniquely. |
| verdict | PASS |

Extracted with C (ext2spice cthresh 0, no R); ngspice 45, combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py); tt = 1.80 V 25 C, ss = 1.60 V 100 C.

| test | limit | tt | ss |
|---|---|---|---|
| vectors vs Verilog model (64 random, 5 fF, 100 ps slew, strobe 1500 ps) | mismatches 0 | 0 | 0 |

<!-- results:end -->
