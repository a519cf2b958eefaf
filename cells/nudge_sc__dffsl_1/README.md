# nudge_sc__dffsl_1

D flip-flop with a shadow latch and a mismatch flag (Razor style). The main flop (as nudge_sc__dff_1) samples D at the rising edge of CLK; the shadow latch follows D while CLK is high and closes at the falling edge; ERR = Q XOR shadow. ERR is valid while CLK is low, from the falling edge (plus the latch and XOR delay) to the next rising edge; it clears when the next rising edge captures D again and the shadow reopens. Data must not change while CLK is high except as a late arrival (the Razor short-path rule). 36 transistors; CLK drives one inverter.

## Results

<!-- results:begin (written by `make`) -->

| figure | value |
|---|---|
| size | 35 sites, 16.10 x 2.72 um = 43.792 um2 |
| devices | MN1 nfet W 0.385 / L 0.15, MP1 pfet W 0.565 / L 0.15, MN2 nfet W 0.42 / L 0.15, MP2 pfet W 0.53 / L 0.15, MN3 nfet W 0.41 / L 0.15, MP3 pfet W 0.565 / L 0.15, MN4 nfet W 0.41 / L 0.15, MP4 pfet W 0.565 / L 0.15, MN5 nfet W 0.405 / L 0.15, MP5 pfet W 0.57 / L 0.15, MN6 nfet W 0.405 / L 0.15, MP6 pfet W 0.57 / L 0.15, MN7 nfet W 0.41 / L 0.15, MP7 pfet W 0.595 / L 0.15, MN8 nfet W 0.4 / L 0.15, MP8 pfet W 0.595 / L 0.15, MN9 nfet W 0.42 / L 0.15, MP9 pfet W 0.545 / L 0.15, MN10 nfet W 0.4 / L 0.15, MP10 pfet W 0.56 / L 0.15, MN11 nfet W 0.395 / L 0.15, MP11 pfet W 0.53 / L 0.15, MN12 nfet W 0.42 / L 0.15, MP12 pfet W 0.56 / L 0.15, MN13 nfet W 0.41 / L 0.15, MP13 pfet W 0.515 / L 0.15, MN14 nfet W 0.41 / L 0.15, MP14 pfet W 0.46 / L 0.15, MN15 nfet W 0.41 / L 0.15, MP15 pfet W 0.46 / L 0.15, MN16 nfet W 0.42 / L 0.15, MP16 pfet W 0.595 / L 0.15, MN17 nfet W 0.4 / L 0.15, MP17 pfet W 0.585 / L 0.15, MN19 nfet W 0.395 / L 0.15, MP19 pfet W 0.565 / L 0.15 |
| Magic DRC full, between taps / abutment array | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | 0 / 0 |
| netgen LVS | Circuits match uniquely. |
| verdict | PASS |

Extracted with C (ext2spice cthresh 0, no R); ngspice 45, combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py); tt = 1.80 V 25 C, ss = 1.60 V 100 C.

| test | limit | tt | ss |
|---|---|---|---|
| 201 cycles of random D, early or inside the window, vs the Verilog model (Q and ERR at the strobe, 2300 ps) | mismatches 0 | 0 (104 inside, 104 flagged) | 0 (104 inside, 104 flagged) |

Flag test (nudgeflops/flagbench.py): a D transition of each direction at every arrival of the corner's grid from -400 to 1800 ps after the rising CLK edge and at each limit of the rules (window start and end less and beyond the guard, capture point either side of it), then every edge of ERR and Q located by bisection to 5 ps; period 2500 ps, high 1250 ps, 100 ps slews, 5 fF on Q and ERR, both read 2300 ps after the edge (low <= 20 %, high >= 80 % of VDD). ERR valid: ERR is valid while CLK is low: from the falling edge (once the shadow has closed and the XOR settled) to the next rising edge. While CLK is high the shadow follows D and ERR shows Q XOR D; ERR clears after the next rising edge when the main flop takes the value the shadow holds (or D has changed again).

| corner | window stated (ps) | guard (ps) | step (ps) | ERR high for rising D / falling D (ps) | arrivals simulated, inside / outside | wrong | verdict |
|---|---|---|---|---|---|---|---|
| tt | 31 .. 1342 | 98 | 50 | 81.25 .. 1256.25 / -18.75 .. 1435 | 113, 24 / 17 | 0 | PASS |
| ss | 45 .. 1367 | 160 | 50 | 131.25 .. 1207 / -31.25 .. 1490.62 | 117, 22 / 14 | 0 | PASS |

<!-- results:end -->

## Beside sky130_fd_sc_hd__dfxtp_1

<!-- compare:begin (written by `make`) -->

Beside the kit's dfxtp_1 (and the cell at its starting sizing, where the sizing loop moved it), same extraction and benches (conditions in reports/compare_dfxtp_1.md):

### tt (1.80 V, 25 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dffsl_1 | 43.79 (35) | 36 | 579 / 503 | -77 / 21 | 98 / -14 | 1.68 / 1.57 | 66.6 / 160.8 | 0.0301 / 0.0223 |
| nudge_sc__dffsl_1 (start) | 43.79 (35) | 36 | 570 / 526 | -78 / 20 | 102 / -12 | 1.73 / 1.63 | 67.6 / 165.0 | 0.0286 / 0.0209 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 333 / 335 | 68 / 119 | -33 / -44 | 1.80 / 1.64 | 41.5 / 88.3 | 0.0165 / 0.0139 |

### ss (1.60 V, 100 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dffsl_1 | 43.79 (35) | 36 | 899 / 901 | -119 / 34 | 184 / -16 | 1.55 / 1.49 | 52.6 / 113.9 | 0.0531 / 0.0434 |
| nudge_sc__dffsl_1 (start) | 43.79 (35) | 36 | 818 / 858 | -113 / 33 | 166 / -17 | 1.64 / 1.57 | 53.7 / 119.9 | 0.0522 / 0.0423 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 534 / 548 | 136 / 214 | -70 / -58 | 1.66 / 1.57 | 33.1 / 69.7 | 0.0264 / 0.0292 |

<!-- compare:end -->

## Clock-to-Q after a late arrival

The shadow latch is open while CLK is high, so at a rising edge it holds either the old D (D
changed while CLK was low) or the new one (D changed while CLK was high: a late arrival, flagged).
In the second case Q's edge is slower. tests/test_d_history.py's own bench on the layout of
c207f24, CLK slew 0.12 ns, Q and ERR 8.9 fF: tt fall 465 -> 563 ps, rise 600 -> 654 ps; ss fall
819 -> 1007 ps, rise 1004 -> 1114 ps. The Liberty's CLK->Q, setup and hold tables hold the worse of
the two histories (issue 44; the Liberty header and README.md, "Liberty"). The compare rows above
are flopbench.py's: its D changes at the falling edge, which the shadow still takes, and its setup
and hold references change D while CLK is high; a row of reports/unmet.md says what that leaves.

## Sizing

`sizing.yaml` is the sizing loop's choice: `python -m nudgeflops size nudge_sc__dffsl_1 --trials
200 --seed 1` on 313bdc0, trial 145 of 200 (every trial in reports/sizing/nudge_sc__dffsl_1.csv,
plotted in reports/sizing/nudge_sc__dffsl_1.png). It starts from `sizing_start.yaml` (every nfet
0.42 um, every pfet 0.6 um: the widths the cell is routed at) and holds clock-to-Q at tt within
625 ps, the setup check at 50 ps and the flag test at tt and ss with the windows stated above
(spec.yaml `sizing:` and `flag:`; the windows measured at the starting sizing, each edge located
to 5 ps); 116 of the 200 trials failed the flag test (93 at ss alone). In the compare rows above
(flopbench.py, `python -m nudgeflops compare` on db07f6b), at tt: CLK pin capacitance 1.73 / 1.63
-> 1.68 / 1.57 fF (rise / fall), below dfxtp_1's 1.80 / 1.64 fF; energy per clock with D idle
67.6 -> 66.6 fJ; clock-to-Q 570 / 526 -> 579 / 503 ps. At ss, which the loop does not bound but for
the flag test: clock-to-Q 818 / 858 -> 899 / 901 ps, hold for rising D 166 -> 184 ps.

The loop's earlier choice (trial 195 on 1f4f08b: 1.54 / 1.43 fF) passed the flag test of then, a
50 ps grid read at VDD/2, and broke its windows between the grid's points: falling D flagged up to
1484 ps at tt, ERR at no logic level up to 1575 ps at ss (issue 42; tests/fixtures/c-flag-window).

## Pins for a router

The lane order changed so that the pins sit at the cell's ends (CLK's pin lane between two rail columns and D at the left, Q and ERR at the right): a pin takes three met1 tracks where it is, and five nets used to pass over ERR in the middle of the cell. The shadow latch has a D column of its own. Each pin is reached on the met1 tracks at 0.51, 0.85 and 1.19 um, with its li1 0.23-0.29 um wide there and no met1 of the cell within the via pads' spacing (nudgeflops/stick.py); reports/pin_access.md has what OpenROAD's pin access finds on every pin, R0 and MX.

| | before (pins unreachable) | after |
|---|---|---|
| size | 41 sites (18.86 um, 51.30 um2) | 35 sites (16.10 um, 43.79 um2) |

Before, ERR had 1 access point and counter4 kept 9 route violations at the ERR pins. The new order and the per-lane room found by `python -m nudgeflops compact` make the cell 6 sites narrower. CLK pin capacitance rose (tt rise 1.57 -> 1.73 fF): CLK's strip and its li1 to the gate are what a reachable pin costs (the sizing loop has since brought it to 1.68 fF: see Sizing).
