# counter4

Synchronous 4-bit up counter (synchronous reset, enable) on four nudge_sc__dffsl_1 (shadow-latch flops), their ERR outputs ORed into FLAG.

`python -m nudgeflops block counter4` (or `make blocks`) places and routes it with ORFS (sky130hd) into build/blocks/counter4/ and signs it off (blocks/README.md); `make test` does the same, cached by the hash of every input.

Files: `counter4.v` (the design), `config.mk` (ORFS; includes ../nudge_sc.mk), `spec.yaml` (the sign-off spec), `constraint.sdc` (written from spec.yaml by `python -m nudgeflops sdc`).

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
| cell area (flops, logic, clock buffers) | 335.32 um2, of it flops 175.17 um2 |
| cells by kind | 257 nudge_sc fill/decap, 4 nudge_sc flop, 40 nudge_sc tap, 124 nudge_sc tap (as 1-site filler), 3 sky130_fd_sc_hd clock buffer, 21 sky130_fd_sc_hd logic |
| cells that work | 4 x nudge_sc__dffsl_1, 1 x sky130_fd_sc_hd__a21bo_2, 1 x sky130_fd_sc_hd__a21oi_1, 2 x sky130_fd_sc_hd__and2b_1, 7 x sky130_fd_sc_hd__buf_2, 3 x sky130_fd_sc_hd__clkbuf_4, 1 x sky130_fd_sc_hd__mux2_2, 1 x sky130_fd_sc_hd__mux2_4, 1 x sky130_fd_sc_hd__nand3_1, 1 x sky130_fd_sc_hd__nand3b_1, 1 x sky130_fd_sc_hd__nand4_1, 3 x sky130_fd_sc_hd__nor2_1, 1 x sky130_fd_sc_hd__or4_1, 1 x sky130_fd_sc_hd__xnor2_1 |
| routed wirelength | 491 um (met1 213, met2 224, met3 40, met4 12) |
| detailed route: violations after each iteration | 0 |
| Magic DRC / KLayout DRC / LVS | 0 / 0 / unique match |
| setup slack tt / ss | 4.374 ns / 2.595 ns |
| hold slack tt / ss | 0.615 ns / 1.125 ns |
| power at tt (report_power): clock tree / flops / total | 19.00 / 29.74 / 52.74 uW |
| FLAG | not measured yet: the flag proof in the routed counter is issue 22 (reports/unmet.md) |

Runtime of each step (s), NUM_CORES=2, one block at a time on 2 cores:

| synth | floorplan | place | cts | route | finish | export | pins | magic_drc | klayout_drc | extract | lvs | sta | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 8.4 | 9.9 | 12.6 | 13.6 | 16.7 | 14.7 | 0.3 | 0.2 | 2.6 | 7.9 | 14.6 | 1.4 | 1.7 | 104.8 |

<!-- end of results -->
