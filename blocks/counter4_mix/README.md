# counter4_mix

The counter of counter4 with one flop of each kind (dff_1, dffsl_1, dfftd_1, dffcn_1), the three ERR outputs ORed into FLAG, q[2:0] inverted by clkinv_1, _2 and _4 onto QN, and a constant ID tied by conb_1: every row cell of the library in one routed block.

`python -m nudgeflops block counter4_mix` (or `make blocks`) places and routes it with ORFS (sky130hd) into build/blocks/counter4_mix/ and signs it off (blocks/README.md); `make test` does the same, cached by the hash of every input.

Files: `counter4_mix.v` (the design), `config.mk` (ORFS; includes ../nudge_sc.mk), `spec.yaml` (the sign-off spec), `constraint.sdc` (written from spec.yaml by `python -m nudgeflops sdc`).

## Sign-off spec (spec.yaml)

| what | value |
|---|---|
| clock | `clk`, 10.0 ns, propagated at sign-off |
| input delay | 2.0 ns on every input but the clock (max and min) |
| output delay | 2.0 ns on every output (max and min) |
| input transition / output load | 0.1 ns / 0.005 pF |
| derates (set_timing_derate) | early 0.95, late 1.05 (cell and net delays) |
| limits | max transition 1.5 ns, max capacitance 0.2 pF, max fanout 10 |
| sign-off tt | sky130_fd_sc_hd__tt_025C_1v80, nudge_sc__tt_025C_1v80; RC `rules.openrcx.sky130A.nom.calibre` |
| sign-off ss | sky130_fd_sc_hd__ss_100C_1v60, nudge_sc__ss_100C_1v60; RC `rules.openrcx.sky130A.max.calibre` |
| power activity | inputs 0.1 (set_power_activity -input); the clock toggles twice a period |

## Results

<!-- results: python -m nudgeflops block-report -->

| figure | value |
|---|---|
| die / core area | 6400.0 um2 / 2927.81 um2 |
| cell area (flops, logic, clock buffers) | 361.60 um2, of it flops 167.66 um2 |
| cells by kind | 4 nudge_sc clock buffer, 255 nudge_sc fill/decap, 4 nudge_sc flop, 40 nudge_sc tap, 129 nudge_sc tap (as 1-site filler), 2 nudge_sc tie, 3 sky130_fd_sc_hd clock buffer, 24 sky130_fd_sc_hd logic |
| cells that work | 2 x nudge_sc__clkinv_1, 1 x nudge_sc__clkinv_2, 1 x nudge_sc__clkinv_4, 2 x nudge_sc__conb_1, 1 x nudge_sc__dff_1, 1 x nudge_sc__dffcn_1, 1 x nudge_sc__dffsl_1, 1 x nudge_sc__dfftd_1, 1 x sky130_fd_sc_hd__a21bo_2, 1 x sky130_fd_sc_hd__a21oi_1, 2 x sky130_fd_sc_hd__and2b_1, 10 x sky130_fd_sc_hd__buf_2, 3 x sky130_fd_sc_hd__clkbuf_4, 1 x sky130_fd_sc_hd__mux2_2, 1 x sky130_fd_sc_hd__mux2_4, 1 x sky130_fd_sc_hd__nand3_1, 1 x sky130_fd_sc_hd__nand3b_1, 1 x sky130_fd_sc_hd__nand4_1, 3 x sky130_fd_sc_hd__nor2_1, 1 x sky130_fd_sc_hd__or3_1, 1 x sky130_fd_sc_hd__xnor2_1 |
| routed wirelength | 639 um (met1 328, met2 239, met3 71) |
| detailed route: violations after each iteration | 10, 1, 0 |
| Magic DRC / KLayout DRC / LVS | 0 / 0 / unique match |
| setup slack tt / ss | 1.483 ns / 0.192 ns |
| hold slack tt / ss | 0.498 ns / 0.862 ns |
| power at tt (report_power): clock tree / flops / total | 21.13 / 26.66 / 56.44 uW |
| FLAG | not measured yet: the flag proof in the routed counter is issue 22 (reports/unmet.md) |
| cells of the library in the routed netlist (require_cells) | 2 x nudge_sc__clkinv_1, 1 x nudge_sc__clkinv_2, 1 x nudge_sc__clkinv_4, 2 x nudge_sc__conb_1, 1 x nudge_sc__dff_1, 1 x nudge_sc__dffcn_1, 1 x nudge_sc__dffsl_1, 1 x nudge_sc__dfftd_1, 42 x nudge_sc__fill_4, 213 x nudge_sc__fill_8, 169 x nudge_sc__tap_1; missing: none |

Runtime of each step (s), NUM_CORES=2, one block at a time on 2 cores:

| synth | floorplan | place | cts | route | finish | export | pins | magic_drc | klayout_drc | extract | lvs | sta | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 7.1 | 10.6 | 13.2 | 12.6 | 22.0 | 13.8 | 0.3 | 0.0 | 3.0 | 7.3 | 18.3 | 1.9 | 1.8 | 112.2 |

<!-- end of results -->
