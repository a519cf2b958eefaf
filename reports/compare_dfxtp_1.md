# The library's flops beside sky130_fd_sc_hd__dfxtp_1

Written by `make` (`python -m nudgeflops compare`). Every cell, dfxtp_1 included, is extracted by the same Magic flow with C (ext2spice cthresh 0, no R) and measured by the same benches (nudgeflops/flopbench.py) with ngspice 45 and combined/sky130.lib.spice: CLK slew 100 ps (10-90%), Q load 5 fF. Clock-to-Q: 50% CLK to 50% Q. Setup and hold: the D-to-CLK time at which clock-to-Q grows by 10%. CLK cap: charge drawn from the CLK source over its ramp / VDD, D held. Energy: from VPWR per cycle at a 2 ns period, averaged over 8 cycles, D held or toggling every cycle (the 5 fF load's charge included). Leakage: VPWR current x VDD at .op with gmin 1e-15, CLK low.

### tt (1.80 V, 25 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dff_1 | 27.53 (22) | 22 | 376 / 340 | -25 / 50 | 80 / -8 | 1.57 / 1.46 | 45.5 / 85.3 | 0.0156 / 0.0131 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 332 / 334 | 69 / 119 | -31 / -43 | 1.80 / 1.64 | 41.6 / 88.5 | 0.0165 / 0.0139 |

### ss (1.60 V, 100 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dff_1 | 27.53 (22) | 22 | 608 / 555 | -33 / 82 | 124 / -8 | 1.47 / 1.40 | 36.3 / 68.6 | 0.0311 / 0.0244 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 534 / 548 | 137 / 211 | -32 / -55 | 1.67 / 1.58 | 33.1 / 69.8 | 0.0264 / 0.0292 |
