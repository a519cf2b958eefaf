# nudge_sc__conb_1

tie cell, HI from a pfet whose gate is held low by a diode-connected nfet, LO from an nfet whose gate is held high by a diode-connected pfet (no gate on a rail, one stable state)

## Results

<!-- results:begin (written by `make`) -->

| figure | value |
|---|---|
| size | 5 sites, 2.30 x 2.72 um = 6.256 um2 |
| devices | MN0 nfet W 0.42 / L 0.15, MP0 pfet W 0.42 / L 0.15, MP1 pfet W 0.42 / L 0.15, MN1 nfet W 0.42 / L 0.15 |
| Magic DRC full, between taps / abutment array | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | 0 / 0 |
| netgen LVS | Circuits match uniquely. |
| verdict | PASS |

Extracted with C (ext2spice cthresh 0, no R); ngspice 45, combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py); tt = 1.80 V 25 C, ss = 1.60 V 100 C.

| test | limit | tt | ss |
|---|---|---|---|
| HI / VPWR with 1 uA drawn | >= 0.95 | 0.9923 (1.786 V) | 0.9853 (1.576 V) |
| LO / VPWR with 1 uA pushed in | <= 0.05 | 0.0016 (2.9 mV) | 0.0033 (5.3 mV) |

<!-- results:end -->
