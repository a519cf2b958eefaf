# nudge_sc__dffcn_1

See spec.yaml for the circuit, the flag's window and when ERR is valid.

## Results

<!-- results:begin (written by `make`) -->

| figure | value |
|---|---|
| size | 52 sites, 23.92 x 2.72 um = 65.062 um2 |
| devices | MN1 nfet W 0.42 / L 0.15, MP1 pfet W 0.6 / L 0.15, MN2 nfet W 0.42 / L 0.15, MP2 pfet W 0.6 / L 0.15, MN3 nfet W 0.42 / L 0.15, MP3 pfet W 0.6 / L 0.15, MN4 nfet W 0.42 / L 0.15, MP4 pfet W 0.6 / L 0.15, MN5 nfet W 0.42 / L 0.15, MP5 pfet W 0.6 / L 0.15, MN6 nfet W 0.42 / L 0.15, MP6 pfet W 0.6 / L 0.15, MN7 nfet W 0.42 / L 0.15, MP7 pfet W 0.6 / L 0.15, MN8 nfet W 0.42 / L 0.15, MP8 pfet W 0.6 / L 0.15, MN9 nfet W 0.42 / L 0.15, MP9 pfet W 0.6 / L 0.15, MN10 nfet W 0.42 / L 0.15, MP10 pfet W 0.6 / L 0.15, MN11 nfet W 0.42 / L 0.15, MP11 pfet W 0.6 / L 0.15, MN12 nfet W 0.36 / L 0.15, MP12 pfet W 0.42 / L 0.15, MN13 nfet W 0.36 / L 0.15, MP13 pfet W 0.42 / L 0.15, MN14 nfet W 0.36 / L 0.15, MP14 pfet W 0.42 / L 0.15, MN15 nfet W 0.36 / L 0.15, MP15 pfet W 0.42 / L 0.15, MN24 nfet W 0.36 / L 0.15, MP24 pfet W 0.42 / L 0.15, MN25 nfet W 0.36 / L 0.15, MP25 pfet W 0.42 / L 0.15, MN26 nfet W 0.36 / L 0.15, MP26 pfet W 0.42 / L 0.15, MN27 nfet W 0.36 / L 0.15, MP27 pfet W 0.42 / L 0.15, MN16 nfet W 0.42 / L 0.15, MP16 pfet W 0.6 / L 0.15, MN17 nfet W 0.42 / L 0.15, MP17 pfet W 0.6 / L 0.15, MN18 nfet W 0.42 / L 0.15, MP18 pfet W 0.6 / L 0.15, MN19 nfet W 0.42 / L 0.15, MP19 pfet W 0.6 / L 0.15, MN20 nfet W 0.42 / L 0.15, MP20 pfet W 0.6 / L 0.15, MN21 nfet W 0.42 / L 0.15, MP21 pfet W 0.6 / L 0.15, MN22 nfet W 0.42 / L 0.15, MP22 pfet W 0.6 / L 0.15 |
| Magic DRC full, between taps / abutment array | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | 0 / 0 |
| netgen LVS | Circuits match uniquely. |
| verdict | PASS |

Extracted with C (ext2spice cthresh 0, no R); ngspice 45, combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py); tt = 1.80 V 25 C, ss = 1.60 V 100 C.

| test | limit | tt | ss |
|---|---|---|---|
| 201 cycles of random D, early or inside the window, vs the Verilog model (Q and ERR at the strobe, 1400 ps) | mismatches 0 | 0 (99 inside, 99 flagged) | 0 (99 inside, 99 flagged) |

Flag test (nudgeflops/flagbench.py): a D transition of each direction at every arrival of the corner's grid from -1450 to 400 ps after the rising CLK edge and at each limit of the rules (window start and end less and beyond the guard, capture point either side of it), then every edge of ERR and Q located by bisection to 5 ps; period 3000 ps, high 1500 ps, 100 ps slews, 5 fF on Q and ERR, both read 1400 ps after the edge (low <= 20 %, high >= 80 % of VDD). ERR valid: ERR is valid while CLK is high: from the canary master's and the main master's closing at the rising edge (plus the XOR) to the falling edge. While CLK is low both masters follow their inputs and ERR pulses at each D transition for as long as the delay line takes.

| corner | window stated (ps) | guard (ps) | step (ps) | ERR high for rising D / falling D (ps) | arrivals simulated, inside / outside | wrong | verdict |
|---|---|---|---|---|---|---|---|
| tt | -452 .. 17 | 48 | 40 | -410 .. 56.25 / -490 .. -23.125 | 112, 11 / 35 | 0 | PASS |
| ss | -866 .. 22 | 68 | 50 | -803.125 .. 75 / -917 .. -40.25 | 99, 17 / 20 | 0 | PASS |

<!-- results:end -->

## Beside sky130_fd_sc_hd__dfxtp_1

<!-- compare:begin (written by `make`) -->

Beside the kit's dfxtp_1 (and the cell at its starting sizing, where the sizing loop moved it), same extraction and benches (conditions in reports/compare_dfxtp_1.md):

### tt (1.80 V, 25 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dffcn_1 | 65.06 (52) | 52 | 490 / 369 | -20 / 806 | 109 / -14 | 1.78 / 1.68 | 69.5 / 215.2 | 0.0451 / 0.0375 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 333 / 335 | 68 / 119 | -33 / -44 | 1.80 / 1.64 | 41.5 / 88.3 | 0.0165 / 0.0139 |

### ss (1.60 V, 100 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dffcn_1 | 65.06 (52) | 52 | 783 / 792 | -15 / 153 | 184 / -18 | 1.69 / 1.63 | 55.1 / 173.1 | 0.0754 / 0.0685 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 534 / 548 | 136 / 214 | -70 / -58 | 1.66 / 1.57 | 33.1 / 69.7 | 0.0264 / 0.0292 |

<!-- compare:end -->

## Pins for a router

The lane order changed so that the pins sit at the cell's ends: ERR and D's pin lane (its li1 joined to the delay's first gate under a1 in poly) at the left, then the delay, the canary master, the XOR, the main master and slave, the clock buffer with CLK's pin lane (between two rail columns) and Q at the right end. Each pin is reached on the met1 tracks at 0.51, 0.85 and 1.19 um, with its li1 0.23-0.29 um wide there and no met1 of the cell within the via pads' spacing (nudgeflops/stick.py); reports/pin_access.md has what OpenROAD's pin access finds on every pin, R0 and MX.

| | before (pins unreachable) | after |
|---|---|---|
| size | 64 sites (29.44 um, 80.08 um2) | 52 sites (23.92 um, 65.06 um2) |

Before, ERR had no access point and D one; the cell was wider than the 27.14 um (59 sites) a sky130hd row leaves between two taps. It now fits there: blocks/counter4_mix places, routes and signs off one (issue 48); a counter on canary flops alone is issue 20. CLK pin capacitance rose (tt rise 1.55 -> 1.78 fF), the cost of a reachable CLK pin.
