# nudge_sc__dfftd_1

See spec.yaml for the circuit, the flag's window and when ERR is valid.

## Results

## Results

<!-- results:begin (written by `make`) -->

| figure | value |
|---|---|
| size | 27 sites, 12.42 x 2.72 um = 33.782 um2 |
| devices | MN1 nfet W 0.42 / L 0.15, MP1 pfet W 0.6 / L 0.15, MN2 nfet W 0.42 / L 0.15, MP2 pfet W 0.6 / L 0.15, MN3 nfet W 0.42 / L 0.15, MP3 pfet W 0.6 / L 0.15, MN4 nfet W 0.42 / L 0.15, MP4 pfet W 0.6 / L 0.15, MN5 nfet W 0.42 / L 0.15, MP5 pfet W 0.6 / L 0.15, MN6 nfet W 0.42 / L 0.15, MP6 pfet W 0.6 / L 0.15, MN7 nfet W 0.42 / L 0.15, MP7 pfet W 0.6 / L 0.15, MN8 nfet W 0.42 / L 0.15, MP8 pfet W 0.6 / L 0.15, MN9 nfet W 0.42 / L 0.15, MP9 pfet W 0.6 / L 0.15, MN10 nfet W 0.42 / L 0.15, MP10 pfet W 0.6 / L 0.15, MN11 nfet W 0.42 / L 0.15, MP11 pfet W 0.6 / L 0.15, MN12 nfet W 0.42 / L 0.15, MP12 pfet W 0.6 / L 0.15, MN13 nfet W 0.42 / L 0.15, MP13 pfet W 0.6 / L 0.15, MN14 nfet W 0.42 / L 0.15, MP14 pfet W 0.6 / L 0.15, MN15 nfet W 0.42 / L 0.15, MP15 pfet W 0.6 / L 0.15 |
| Magic DRC full, between taps / abutment array | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | 0 / 0 |
| netgen LVS | Circuits match uniquely. |
| verdict | PASS |

Extracted with C (ext2spice cthresh 0, no R); ngspice 45, combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py); tt = 1.80 V 25 C, ss = 1.60 V 100 C.

| test | limit | tt | ss |
|---|---|---|---|
| 201 cycles of random D, early or inside the window, vs the Verilog model (Q and ERR at the strobe, 1200 ps) | mismatches 0 | 0 (101 inside, 101 flagged) | 0 (101 inside, 101 flagged) |

Flag test (nudgeflops/flagbench.py): a D transition of each direction at every arrival of the corner's grid from -400 to 1400 ps after the rising CLK edge and at each limit of the rules (window start and end less and beyond the guard, capture point either side of it), then every edge of ERR and Q located by bisection to 5 ps; period 2500 ps, high 1250 ps, 100 ps slews, 5 fF on Q and ERR, both read 1200 ps after the edge (low <= 20 %, high >= 80 % of VDD). ERR valid: ERR is valid while CLK is high, from the detector's delay after a transition to the falling edge; it is low while CLK is low (the master follows D again), but for a short glitch at each D transition while the master's node catches up.

| corner | window stated (ps) | guard (ps) | step (ps) | ERR high for rising D / falling D (ps) | arrivals simulated, inside / outside | wrong | verdict |
|---|---|---|---|---|---|---|---|
| tt | -9 .. 1019 | 87 | 50 | 25 .. 936.5 / -40.625 .. 984.375 | 104, 19 / 15 | 0 | PASS |
| ss | -14 .. 920 | 135 | 50 | 37.5 .. 788.75 / -59.375 .. 881.25 | 111, 15 / 16 | 0 | PASS |

<!-- results:end -->

## Beside sky130_fd_sc_hd__dfxtp_1

<!-- compare:begin (written by `make`) -->

Beside the kit's dfxtp_1 (and the cell at its starting sizing, where the sizing loop moved it), same extraction and benches (conditions in reports/compare_dfxtp_1.md):

### tt (1.80 V, 25 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dfftd_1 | 33.78 (27) | 30 | 391 / 363 | -1 / 112 | 83 / -17 | 1.79 / 1.67 | 47.9 / 121.5 | 0.0209 / 0.0208 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 333 / 335 | 68 / 119 | -33 / -44 | 1.80 / 1.64 | 41.5 / 88.3 | 0.0165 / 0.0139 |

### ss (1.60 V, 100 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dfftd_1 | 33.78 (27) | 30 | 630 / 595 | 10 / 179 | 130 / -24 | 1.68 / 1.61 | 38.3 / 97.8 | 0.0401 / 0.0294 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 534 / 548 | 136 / 214 | -70 / -58 | 1.66 / 1.57 | 33.1 / 69.7 | 0.0264 / 0.0292 |

<!-- compare:end -->

## Pins for a router

The lane order changed so that the pins sit where little passes over them: ERR at the left end, D's column between the detector and the master, the clock buffer with CLK's pin lane (between two rail columns) and Q at the right end. Each pin is reached on the met1 tracks at 0.51, 0.85 and 1.19 um, with its li1 0.23-0.29 um wide there and no met1 of the cell within the via pads' spacing (nudgeflops/stick.py); reports/pin_access.md has what OpenROAD's pin access finds on every pin, R0 and MX.

| | before (pins unreachable) | after |
|---|---|---|
| size | 31 sites (14.26 um, 38.79 um2) | 27 sites (12.42 um, 33.78 um2) |

Before, OpenROAD found no access point on D (DRT-0073). CLK pin capacitance rose (tt rise 1.61 -> 1.79 fF), the cost of a reachable CLK pin.
