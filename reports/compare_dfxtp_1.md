# The library's flops beside sky130_fd_sc_hd__dfxtp_1

Written by `make` (`python -m nudgeflops compare`). Every cell, dfxtp_1 included, is extracted by the same Magic flow with C (ext2spice cthresh 0, no R) and measured by the same benches (nudgeflops/flopbench.py) with ngspice 45 and combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py): CLK slew 100 ps (10-90%), Q load 5 fF. Clock-to-Q: 50% CLK to 50% Q. Setup and hold: the D-to-CLK time at which clock-to-Q grows by 10%. CLK cap: charge drawn from the CLK source over its ramp / VDD, D held. Energy: from VPWR per cycle at a 2 ns period, averaged over 8 cycles, D held or toggling every cycle (the 5 fF load's charge included). Leakage: VPWR current x VDD at .op with gmin 1e-15, CLK low. A row "<cell> (start)": the flop at its sizing_start.yaml, before the sizing loop chose its sizing.yaml (cells/<cell>/sizing.yaml, reports/sizing/<cell>.csv); same routing, same sites.

### tt (1.80 V, 25 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dff_1 | 25.02 (20) | 22 | 405 / 330 | -49 / 50 | 91 / -13 | 1.63 / 1.48 | 47.8 / 83.4 | 0.0178 / 0.0161 |
| nudge_sc__dff_1 (start) | 25.02 (20) | 22 | 396 / 327 | -49 / 43 | 92 / -11 | 1.84 / 1.69 | 50.3 / 87.9 | 0.0156 / 0.0131 |
| nudge_sc__dffcn_1 | 65.06 (52) | 52 | 490 / 369 | -20 / 806 | 109 / -14 | 1.78 / 1.68 | 69.5 / 215.2 | 0.0451 / 0.0375 |
| nudge_sc__dffsl_1 | 43.79 (35) | 36 | 579 / 503 | -77 / 21 | 98 / -14 | 1.68 / 1.57 | 66.6 / 160.8 | 0.0301 / 0.0223 |
| nudge_sc__dffsl_1 (start) | 43.79 (35) | 36 | 570 / 526 | -78 / 20 | 102 / -12 | 1.73 / 1.63 | 67.6 / 165.0 | 0.0286 / 0.0209 |
| nudge_sc__dfftd_1 | 33.78 (27) | 30 | 391 / 363 | -1 / 112 | 83 / -17 | 1.79 / 1.67 | 47.9 / 121.5 | 0.0209 / 0.0208 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 333 / 335 | 68 / 119 | -33 / -44 | 1.80 / 1.64 | 41.5 / 88.3 | 0.0165 / 0.0139 |

### ss (1.60 V, 100 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dff_1 | 25.02 (20) | 22 | 701 / 592 | -92 / 66 | 170 / -12 | 1.45 / 1.39 | 38.1 / 66.6 | 0.0287 / 0.0229 |
| nudge_sc__dff_1 (start) | 25.02 (20) | 22 | 638 / 532 | -69 / 64 | 149 / -11 | 1.71 / 1.63 | 40.4 / 70.6 | 0.0286 / 0.0217 |
| nudge_sc__dffcn_1 | 65.06 (52) | 52 | 783 / 792 | -15 / 153 | 184 / -18 | 1.69 / 1.63 | 55.1 / 173.1 | 0.0754 / 0.0685 |
| nudge_sc__dffsl_1 | 43.79 (35) | 36 | 899 / 901 | -119 / 34 | 184 / -16 | 1.55 / 1.49 | 52.6 / 113.9 | 0.0531 / 0.0434 |
| nudge_sc__dffsl_1 (start) | 43.79 (35) | 36 | 818 / 858 | -113 / 33 | 166 / -17 | 1.64 / 1.57 | 53.7 / 119.9 | 0.0522 / 0.0423 |
| nudge_sc__dfftd_1 | 33.78 (27) | 30 | 630 / 595 | 10 / 179 | 130 / -24 | 1.68 / 1.61 | 38.3 / 97.8 | 0.0401 / 0.0294 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 534 / 548 | 136 / 214 | -70 / -58 | 1.66 / 1.57 | 33.1 / 69.7 | 0.0264 / 0.0292 |
