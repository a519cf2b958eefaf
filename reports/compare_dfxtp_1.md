# The library's flops beside sky130_fd_sc_hd__dfxtp_1

Written by `make` (`python -m nudgeflops compare`). Every cell, dfxtp_1 included, is extracted by the same Magic flow with C (ext2spice cthresh 0, no R) and measured by the same benches (nudgeflops/flopbench.py) with ngspice 45 and combined/sky130.lib.spice: CLK slew 100 ps (10-90%), Q load 5 fF. Clock-to-Q: 50% CLK to 50% Q. Setup and hold: the D-to-CLK time at which clock-to-Q grows by 10%. CLK cap: charge drawn from the CLK source over its ramp / VDD, D held. Energy: from VPWR per cycle at a 2 ns period, averaged over 8 cycles, D held or toggling every cycle (the 5 fF load's charge included). Leakage: VPWR current x VDD at .op with gmin 1e-15, CLK low.

### tt (1.80 V, 25 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dff_1 | 23.77 (19) | 22 | 387 / 340 | -40 / 43 | 87 / -8 | 2.12 / 1.94 | 46.9 / 85.5 | 0.0156 / 0.0131 |
| nudge_sc__dffcn_1 | 80.08 (64) | 52 | 541 / 383 | -41 / 777 | 151 / -23 | 1.55 / 1.47 | 84.7 / 237.7 | 0.0451 / 0.0375 |
| nudge_sc__dffsl_1 | 51.30 (41) | 36 | 611 / 566 | -85 / 15 | 108 / 0 | 1.57 / 1.48 | 72.5 / 176.1 | 0.0286 / 0.021 |
| nudge_sc__dfftd_1 | 38.79 (31) | 30 | 402 / 331 | -6 / 127 | 85 / -23 | 1.61 / 1.49 | 49.9 / 126.4 | 0.0209 / 0.0208 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 333 / 335 | 68 / 119 | -33 / -44 | 1.80 / 1.64 | 41.5 / 88.3 | 0.0165 / 0.0139 |

### ss (1.60 V, 100 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dff_1 | 23.77 (19) | 22 | 624 / 554 | -56 / 64 | 136 / -8 | 1.97 / 1.87 | 37.7 / 68.7 | 0.0285 / 0.0217 |
| nudge_sc__dffcn_1 | 80.08 (64) | 52 | 881 / 619 | -46 / 196 | 264 / -31 | 1.47 / 1.42 | 66.8 / 183.3 | 0.0864 / 0.0787 |
| nudge_sc__dffsl_1 | 51.30 (41) | 36 | 915 / 926 | -122 / 23 | 176 / -5 | 1.48 / 1.43 | 57.6 / 129.2 | 0.0608 / 0.0501 |
| nudge_sc__dfftd_1 | 38.79 (31) | 30 | 650 / 541 | 3 / 195 | 134 / -32 | 1.50 / 1.43 | 40.0 / 102.2 | 0.0455 / 0.0346 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 534 / 548 | 136 / 214 | -70 / -58 | 1.66 / 1.57 | 33.1 / 69.7 | 0.0264 / 0.0292 |
