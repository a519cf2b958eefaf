# Not yet met

The one list of every figure or requirement of the mission that the library does not meet yet.
No test is skipped or xfailed (tests/conftest.py fails a run that has one): a gap lives here, a
row each, until the work that owns it lands and removes the row. `.ci/run` prints this list at its
end. No release is cut while it holds a row.

| what | target | measured | owner |
|---|---|---|---|
| a block on the canary flop signs off | blocks/counter4_cn: dffcn_1 (now at most 59 sites, so it fits between two sky130hd taps) with FLAG, 0 route violations, DRC 0, LVS unique, STA at tt and ss, in `make test` | no counter on canary flops alone; one dffcn_1 is placed, routed and signed off in counter4_mix (issue 48), its ERR ORed into FLAG | issue 20 |
| every flop sized by the loop | each flop's sizing.yaml chosen by `python -m nudgeflops size` (CLK pin capacitance below its start, within its spec.yaml bounds, the flag test passing) | nudge_sc__dff_1 and nudge_sc__dffsl_1 sized (README, "The sizing loop, part 2"); nudge_sc__dfftd_1 and nudge_sc__dffcn_1 still at their sizing_start.yaml (dfftd_1 carries counter4_td, whose ss setup slack is 0.059 ns; dffcn_1's layout is issue 20's) | README (The sizing loop, part 2) |
| a sizing that changes a cell's width | area as a lever of the loop: a candidate's lanes placed and routed again (once per lane plan, cached) where its widths need more or less room | one plan per cell: every candidate is drawn inside the routing of its starting sizing and keeps its starting sites; a device above its starting W is drawn as asked and DRC judges it | README (The sizing loop, part 1) |
| parasitic R in the benches | extraction with R and C (extresist) for characterization and the compare report | C only for every bench (README, "How each check is done" 4) | README (How each check is done) |
| the flag test sees every arrival | ERR right at every D arrival, not only at the arrivals the test simulates | the spec's grid (50 ps; dffcn_1 tt 40 ps), every limit of the rules and every edge of ERR and Q located to 5 ps (issue 42); an island of ERR (or a gap in it) narrower than the grid step between two arrivals of the same level is not seen: tests/test_flagbench.py keeps such a case (20 ps of ERR high at 1210-1230 ps, which the test passes) | README (How each check is done 11) |
| no silent failure of a flagging flop | for every D arrival (2 ps steps at boundaries), Q right at the strobe or ERR high, at tt and ss, D and CLK slews and loads at the Liberty extremes | not checked; counterexamples seen: dfftd_1 ss falling D at -72 ps, dffcn_1 ss rising D at +140 ps, dffcn_1 tt 300 ps D slew at -130..-60 ps | issue 17 |
| every Liberty entry checked by an independent bench, over its table | each entry within its tolerance of an independent bench at tt and ss, at its table's corners as well as inside it | every entry type of every cell at tt and ss at one or two points (tests/test_liberty_entries.py and tests/test_d_history.py, decks of their own: issue 45), hold at (1.5, 1.5) ns at tt only; the Q transitions at the smallest table point (0.01 ns, 0.5 fF) read 15-63 % high (flopchar's 100 ps step cap; issue 18) and no check simulates that point; dffcn_1's Q rise power at 0.5 fF, tt, is 8 % over the bench (tolerance 10 %): the same step cap (the bench gives 26.6 fJ with a 97 ps cap, 25.5 fJ with 19.4 ps, the Liberty 27.5 fJ). Mended by issue 45: the ERR arcs' transitions (the larger, not the slower event's), min_pulse_width for D falling as well as rising, dff_1's Q falling power window, the CLK-low leakage states of the flagging flops | issue 18 |
| every gate fails just past its limit | a case one step past each gate's limit (5 nm under a rule, 11 % high and low, ...) fails, one just inside passes | the blocks' sign-off gates have theirs (blocks/README.md: DRC 5 nm under m1.2 in both tools, LVS, spec 1 ps, slack 1 ps, limits, SPEF, router); the cells' LVS since issue 46 (tests/test_lvs_ports.py: every device's W and L 1.1 % off fails and 0.9 % off passes, both senses, both sides; every pair of ports exchanged in either .subckt line fails); the cells' other checks: gross damage only (a spacing 50 nm under the rule, a delay halved) | issue 19 |
| the blocks' figures checked by an independent bench | setup and hold slack and clock power of the routed counters (blocks/README.md) re-derived by a simulation of the extracted block that shares no code with OpenSTA, within 10 % | OpenSTA's figures only (the gates of their sign-off are checked one step past each limit) | issue 22 |
| the flag proof in the routed counter | FLAG low for a relaxed clock, high in the predicted cycles for a squeezed one, gate level with SDF and transistor level on the extraction | not built | issue 22 |
| the flag costs no timing | each flagging flop's clk-to-Q within 10 % of dff_1's, setup within 25 ps, at tt and ss | tt clk-to-Q rise/fall (reports/compare_dfxtp_1.md, `python -m nudgeflops compare` on db07f6b): dffsl_1 579/503 ps, dffcn_1 490/369 ps against dff_1 405/330 ps; dffcn_1 setup fall 806 ps against dff_1 50 ps | issue 23 |
| ss Liberty from the kit's reference models | ss figures from libs.tech/ngspice's models, which the kit's Liberty agrees with | combined/sky130.lib.spice at ss: dfxtp_1 clk-to-Q 8-18 % faster than the kit's Liberty, so our ss figures are optimistic by about that much | README (Liberty) |
| phase 2: temperature and voltage corners | the flops' Liberty, flag windows and checks swept over temperature (-40 .. 100 C) and supply (1.60 .. 1.95 V), ff among them | tt (1.80 V, 25 C) and ss (1.60 V, 100 C) only | README (Phase 2) |
| phase 2: more drives and cells | the flops at a stronger drive (_2, _4), a clock buffer of ours for CTS, and the cells the mission names later | every flop at _1 only; no clock buffer of ours, so CTS puts the kit's clkbuf_4 in every block (3 per counter; TritonCTS builds with buffers only, we have inverters) | README (Phase 2) |
| one D history in the compare report and the sizing loop | flopbench.py (reports/compare_dfxtp_1.md, the cells' compare rows) and sizebench.py (the loop's clock-to-Q bound and setup check) measure clock-to-Q, setup and hold in both D histories (D changed while CLK was low, or high after the edge before), each against a reference in the same history, and report the worse, as the Liberty does since issue 44 | both change D at or near a falling edge, and their setup and hold references change D in the edge before's high phase while the swept copies change it while CLK is low: for dffsl_1 the reference is a flagged late arrival and the copies are not. dffsl_1 tt, 0.1 ns slews (10-90), 5 fF, tests/test_d_history.py's constraint deck: hold for rising D 120-140 ps in the low history (+13 % at 120 ps, +6 % at 140 ps) where the report states 98 ps; setup for falling D 20-40 ps in the high history (+46 % at 20 ps, +7 % at 40 ps) where it states 21 ps. The report's clock-to-Q (579 / 503 ps) is near the high history's (its D changes at the falling edge, and the shadow still takes it). Mending them changes the figures the sizing loop chose dffsl_1 and dff_1 by | README (Liberty) |
| CI within 60 minutes on 2 cores, shown with margin | `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, an otherwise idle machine, well under 60 min | 693 tests on e2d38eb (issue 58), the machine otherwise idle: 2898 s (48.3 min), 693 passed, 702 s under the limit; 60ac7a9 (the same tests as 032298a) in the session before: 3487 s, 113 s under it, so the margin between runs here is not steady; 673 tests on 032298a (issue 57: the characterization beside the tests, the independent benches on the cut models), the machine otherwise idle: 3395 s (56.6 min), 673 passed, 205 s under the limit, a thin margin on this machine (a run over 3600 s now fails: `.ci/within_limit`); the characterization and the other tests share the two cores at full use for its first 47 minutes, so a faster run needs less simulation, not more overlap (README, Timing); 645 tests on 5908abf (issue 56), the machine otherwise idle: 4827 s (80.5 min, over the limit), 645 passed, the Liberty characterization 1315 s of it; the landing CI of 70fdfa7 on its machine: 5398 s (90.0 min, over the limit), 626 passed and 1 failed (a closed pipe to a silent ngspice, mended since; README, Timing); 629 tests on a0e96ae (that mend), the machine otherwise idle: 7554 s (125.9 min, over the limit), 629 passed, the Liberty characterization 3333 s of it; 627 tests on eea8830, the machine otherwise idle: 6562 s (109.4 min, over the limit), 627 passed, on a machine where loading the kit's whole model library took 9.4 s of CPU a run (2.4 s in FACTS.md) and the Liberty characterization 2079 s (1105 s on the machine before); eea8830 cuts the model library to the cells' devices (README, Liberty); 612 tests on the machine before, idle: 3890 s (64.8 min, over the limit) and 3398 s (56.6 min), the same tests, on commits of the session cut off at its hand-in (not in this history; issues 47 and 48; README, Timing); 581 tests: 2574 s on 0d11d77 (issue 46); 540 tests: 2779 s (46.3 min) on 1c5c891 on the machine issue 45 ran on (README, Timing); the landing CI of 04cc8e2 reported 3651 s (60.9 min, over the limit) on its machine; 456 tests on the machine before, two cores, nothing else running: 4465 s (74.4 min, over the limit) on 717034a, after issue 44 characterized the flops in both D histories (the Liberty 1872 s of it, 1063 s before); 426 tests: 3709 s (61.8 min, over the limit) on 77a31bd, 3287 s (54.8 min) on bf91eff, the same tests; the landing CI reported 1933 s on 501d783 on its own machine (README, Timing) | README (Timing) |
| faults live in tests, not in the package | every planted fault a patch that a test applies to a copy; no damage generator, fault switch or damage command in nudgeflops/ | the damage generators, liberty.halved, blockdamage, pinaccess.with_obstructions and cut_to, sizing.evaluate's `edit=` hook, `python -m nudgeflops damage` and the router's debug switches (NUDGE_ROUTE_DEBUG, NUDGE_ROUTE_TRACE, NUDGE_FILL_DEBUG) are gone from the package (tests/damage.py, tests/blockdamage.py, tests/pin_cuts.py); checks.simulate's `subckt=` (the name of the netlist's .subckt) and `prefix_cycles=` (an early stop of the same stimulus) plant no fault but are used only by the damage suite (and prefix_cycles by one garbled-input test) | issue 32 |
| a setup or hold inside a push-out region narrower than a coarse step of the search | each Liberty constraint the last D-to-CLK time at which clock-to-Q is pushed out by 10 % or Q is wrong, wherever it lies | `flopchar.last_failure` steps 200 ps where clock-to-Q is within 2 % of relaxed: a region narrower than a coarse step with no stretch of 2 % or more beside it can lie between two coarse points unseen (tests/test_constraint_search.py shows one on a made-up curve; none seen in the 25 ps scans of dffcn_1 at tt with CLK 0.01 and 1.5 ns, and dffsl_1 at tt with CLK 0.01 ns, every copy). flopbench.py (reports/compare_dfxtp_1.md, the cells' compare rows, the sizing loop's reference) still sweeps every 100 ps over -400..700 ps in its first round and can step over such a region too | issue 56 |
