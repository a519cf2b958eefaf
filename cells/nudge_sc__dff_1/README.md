# nudge_sc__dff_1

Baseline master-slave D flip-flop, rising edge: CLK buffered locally (ckb = !CLK, ck = !ckb, so CLK drives one inverter), transmission-gate master and slave with clocked transmission-gate feedback, Q driven by its own inverter from the slave. 22 transistors.

## Results

<!-- results:begin (written by `make`) -->

| figure | value |
|---|---|
| size | 20 sites, 9.20 x 2.72 um = 25.024 um2 |
| devices | MN1 nfet W 0.36 / L 0.15, MP1 pfet W 0.42 / L 0.15, MN2 nfet W 0.375 / L 0.15, MP2 pfet W 0.505 / L 0.15, MN3 nfet W 0.385 / L 0.15, MP3 pfet W 0.54 / L 0.15, MN4 nfet W 0.38 / L 0.15, MP4 pfet W 0.535 / L 0.15, MN5 nfet W 0.42 / L 0.15, MP5 pfet W 0.53 / L 0.15, MN6 nfet W 0.42 / L 0.15, MP6 pfet W 0.53 / L 0.15, MN7 nfet W 0.41 / L 0.15, MP7 pfet W 0.5 / L 0.15, MN8 nfet W 0.36 / L 0.15, MP8 pfet W 0.58 / L 0.15, MN9 nfet W 0.38 / L 0.15, MP9 pfet W 0.45 / L 0.15, MN10 nfet W 0.38 / L 0.15, MP10 pfet W 0.45 / L 0.15, MN11 nfet W 0.41 / L 0.15, MP11 pfet W 0.565 / L 0.15 |
| Magic DRC full, between taps / abutment array | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | 0 / 0 |
| netgen LVS | Circuits match uniquely. |
| verdict | PASS |

Extracted with C (ext2spice cthresh 0, no R); ngspice 45, combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py); tt = 1.80 V 25 C, ss = 1.60 V 100 C.

| test | limit | tt | ss |
|---|---|---|---|
| vectors vs Verilog model (64 random D, 5 fF, 100 ps slew, strobe 1000 ps) | mismatches 0 | 0 | 0 |

<!-- results:end -->

## Beside sky130_fd_sc_hd__dfxtp_1

<!-- compare:begin (written by `make`) -->

Beside the kit's dfxtp_1 (and the cell at its starting sizing, where the sizing loop moved it), same extraction and benches (conditions in reports/compare_dfxtp_1.md):

### tt (1.80 V, 25 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dff_1 | 25.02 (20) | 22 | 405 / 330 | -49 / 50 | 91 / -13 | 1.63 / 1.48 | 47.8 / 83.4 | 0.0178 / 0.0161 |
| nudge_sc__dff_1 (start) | 25.02 (20) | 22 | 396 / 327 | -49 / 43 | 92 / -11 | 1.84 / 1.69 | 50.3 / 87.9 | 0.0156 / 0.0131 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 333 / 335 | 68 / 119 | -33 / -44 | 1.80 / 1.64 | 41.5 / 88.3 | 0.0165 / 0.0139 |

### ss (1.60 V, 100 C)

| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps | hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |
|---|---|---|---|---|---|---|---|---|
| nudge_sc__dff_1 | 25.02 (20) | 22 | 701 / 592 | -92 / 66 | 170 / -12 | 1.45 / 1.39 | 38.1 / 66.6 | 0.0287 / 0.0229 |
| nudge_sc__dff_1 (start) | 25.02 (20) | 22 | 638 / 532 | -69 / 64 | 149 / -11 | 1.71 / 1.63 | 40.4 / 70.6 | 0.0286 / 0.0217 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 (16) | 24 | 534 / 548 | 136 / 214 | -70 / -58 | 1.66 / 1.57 | 33.1 / 69.7 | 0.0264 / 0.0292 |

<!-- compare:end -->

## Sizing

`sizing.yaml` is the sizing loop's choice: `python -m nudgeflops size nudge_sc__dff_1 --trials 200
--seed 1` on 1f4f08b, trial 40 of 200 (every trial in reports/sizing/nudge_sc__dff_1.csv, plotted in
reports/sizing/nudge_sc__dff_1.png). It starts from `sizing_start.yaml` (every nfet 0.42 um, every
pfet 0.6 um: the widths the cell is routed at) and holds clock-to-Q at tt within 435 ps and the
setup check at 75 ps (spec.yaml `sizing:`). In the compare rows above (flopbench.py, `python -m nudgeflops compare` on 9de75e7), at tt: CLK
pin capacitance 1.84 / 1.69 -> 1.63 / 1.48 fF (rise / fall), below dfxtp_1's 1.80 / 1.64 fF;
energy per clock with D idle 50.3 -> 47.8 fJ; clock-to-Q 396 / 327 -> 405 / 330 ps. At ss, which
the loop does not bound: clock-to-Q 638 / 532 -> 701 / 592 ps, hold for rising D 149 -> 170 ps.

## Pins for a router

CLK has a pin lane between the two inverters' VGND/VPWR columns (a 0.23 um li1 strip, joined to its gate in li1 over the channel), so no clock node runs beside it; D and Q are their own contact columns, drawn straight across the channel. Each pin is reached on the met1 tracks at 0.51, 0.85 and 1.19 um, with its li1 0.23-0.29 um wide there and no met1 of the cell within the via pads' spacing (nudgeflops/stick.py); reports/pin_access.md has what OpenROAD's pin access finds on every pin, R0 and MX.

| | before (pins unreachable) | after |
|---|---|---|
| size | 19 sites (8.74 um, 23.77 um2) | 20 sites (9.20 um, 25.02 um2) |

Before, OpenROAD found no access point on CLK (two li1 islands under a met1 bridge that the LEF makes OBS) and a block with dff_1 stopped in global routing (DRT-0073). The site more pays for the pin lane. CLK pin capacitance went down (tt rise 2.12 -> 1.84 fF): CLK no longer runs in met1.
