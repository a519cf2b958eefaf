# counter4_td

The counter of counter4 on four nudge_sc__dfftd_1 (transition-detector flops), their ERR outputs ORed into FLAG.

`python -m nudgeflops block counter4_td` (or `make blocks`) places and routes it with ORFS (sky130hd) into build/blocks/counter4_td/ and signs it off (blocks/README.md); `make test` does the same, cached by the hash of every input.

Files: `counter4_td.v` (the design), `config.mk` (ORFS; includes ../nudge_sc.mk), `spec.yaml` (the sign-off spec), `constraint.sdc` (written from spec.yaml by `python -m nudgeflops sdc`).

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
| cell area (flops, logic, clock buffers) | 295.28 um2, of it flops 135.13 um2 |
| cells by kind | 260 nudge_sc fill/decap, 4 nudge_sc flop, 40 nudge_sc tap, 136 nudge_sc tap (as 1-site filler), 3 sky130_fd_sc_hd clock buffer, 21 sky130_fd_sc_hd logic |
| cells that work | 4 x nudge_sc__dfftd_1, 1 x sky130_fd_sc_hd__a21bo_2, 1 x sky130_fd_sc_hd__a21oi_1, 2 x sky130_fd_sc_hd__and2b_1, 7 x sky130_fd_sc_hd__buf_2, 3 x sky130_fd_sc_hd__clkbuf_4, 1 x sky130_fd_sc_hd__mux2_2, 1 x sky130_fd_sc_hd__mux2_4, 1 x sky130_fd_sc_hd__nand3_1, 1 x sky130_fd_sc_hd__nand3b_1, 1 x sky130_fd_sc_hd__nand4_1, 3 x sky130_fd_sc_hd__nor2_1, 1 x sky130_fd_sc_hd__or4_1, 1 x sky130_fd_sc_hd__xnor2_1 |
| routed wirelength | 498 um (met1 250, met2 211, met3 9, met4 27) |
| detailed route: violations after each iteration | 3, 0 |
| Magic DRC / KLayout DRC / LVS | 0 / 0 / unique match |
| setup slack tt / ss | 1.495 ns / 0.059 ns |
| hold slack tt / ss | 0.536 ns / 0.945 ns |
| power at tt (report_power): clock tree / flops / total | 19.76 / 24.23 / 52.80 uW |
| FLAG | not measured yet: the flag proof in the routed counter is issue 22 (reports/unmet.md) |

Runtime of each step (s), NUM_CORES=2, one block at a time on 2 cores:

| synth | floorplan | place | cts | route | finish | export | pins | magic_drc | klayout_drc | extract | lvs | sta | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 7.0 | 10.1 | 12.3 | 12.0 | 17.1 | 14.7 | 0.2 | 0.0 | 2.1 | 7.5 | 18.3 | 1.9 | 2.0 | 105.3 |

<!-- end of results -->
