# nudge_sc__tap_1

well tap, n-tap to VPWR and p-tap to VGND, one site; also the one-site filler

## Results

<!-- results:begin (written by `make`) -->

| figure | value |
|---|---|
| size | 1 sites, 0.46 x 2.72 um = 1.251 um2 |
| devices | none |
| Magic DRC full, between taps / abutment array | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | 0 / 0 |
| netgen LVS | no devices: ignored by netgen (ignore class), joins proven by the DC test |
| verdict | PASS |

Extracted with C (ext2spice cthresh 0, no R); ngspice 45, combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py); tt = 1.80 V 25 C, ss = 1.60 V 100 C.

| test | limit | tt | ss |
|---|---|---|---|
| VPB below VPWR (probe 1000 ohm) | <= 1 mV | 0.000 mV | 0.000 mV |
| VNB above VGND | <= 1 mV | 0.000 mV | 0.000 mV |

<!-- results:end -->
