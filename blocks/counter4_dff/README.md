# counter4_dff

The plain counter (no FLAG) on four nudge_sc__dff_1, the library's baseline flop.

`python -m nudgeflops block counter4_dff` (or `make blocks`) places and routes it with ORFS (sky130hd) into build/blocks/counter4_dff/ and signs it off (blocks/README.md); `make test` does the same, cached by the hash of every input.

Files: `counter4_dff.v` (the design), `config.mk` (ORFS; includes ../nudge_sc.mk), `spec.yaml` (the sign-off spec), `constraint.sdc` (written from spec.yaml by `python -m nudgeflops sdc`).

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
| cell area (flops, logic, clock buffers) | 247.74 um2, of it flops 100.10 um2 |
| cells by kind | 271 nudge_sc fill/decap, 4 nudge_sc flop, 40 nudge_sc tap, 106 nudge_sc tap (as 1-site filler), 3 sky130_fd_sc_hd clock buffer, 19 sky130_fd_sc_hd logic |
| cells that work | 4 x nudge_sc__dff_1, 1 x sky130_fd_sc_hd__a21bo_2, 1 x sky130_fd_sc_hd__a21oi_1, 2 x sky130_fd_sc_hd__and2b_1, 6 x sky130_fd_sc_hd__buf_2, 3 x sky130_fd_sc_hd__clkbuf_4, 1 x sky130_fd_sc_hd__mux2_2, 1 x sky130_fd_sc_hd__mux2_4, 1 x sky130_fd_sc_hd__nand3_1, 1 x sky130_fd_sc_hd__nand3b_1, 1 x sky130_fd_sc_hd__nand4_1, 3 x sky130_fd_sc_hd__nor2_1, 1 x sky130_fd_sc_hd__xnor2_1 |
| routed wirelength | 500 um (met1 189, met2 216, met3 66, met4 27) |
| detailed route: violations after each iteration | 6, 0 |
| Magic DRC / KLayout DRC / LVS | 0 / 0 / unique match |
| setup slack tt / ss | 6.872 ns / 5.989 ns |
| hold slack tt / ss | 0.466 ns / 0.859 ns |
| power at tt (report_power): clock tree / flops / total | 19.88 / 21.01 / 44.77 uW |
| FLAG | no FLAG (no flagging flop) |

Runtime of each step (s), NUM_CORES=2, one block at a time on 2 cores:

| synth | floorplan | place | cts | route | finish | export | pins | magic_drc | klayout_drc | extract | lvs | sta | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5.9 | 9.0 | 11.8 | 11.1 | 14.8 | 15.6 | 0.3 | 0.0 | 2.7 | 7.3 | 18.4 | 1.8 | 1.9 | 100.9 |

<!-- end of results -->
