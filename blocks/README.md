# Blocks placed, routed and signed off with our cells

The mission's proof: the course's 4-bit counter (synchronous reset and enable) rebuilt on our
flops, placed, routed and signed off in every `make test`, beside the same counter on the kit's
flop.

| block | state flops | FLAG | tap, fill, tie |
|---|---|---|---|
| [counter4](counter4/README.md) | 4 x `nudge_sc__dffsl_1` (shadow latch) | ERR ORed | ours |
| [counter4_td](counter4_td/README.md) | 4 x `nudge_sc__dfftd_1` (transition detector) | ERR ORed | ours |
| [counter4_dff](counter4_dff/README.md) | 4 x `nudge_sc__dff_1` (baseline) | none | ours |
| [counter4_mix](counter4_mix/README.md) | one each: `nudge_sc__dff_1`, `_dffsl_1`, `_dfftd_1`, `_dffcn_1`; q[2:0] inverted onto QN by `clkinv_1`, `_2`, `_4`; a constant ID tied by `conb_1` | 3 ERR ORed | ours: every cell of the library (require_cells) |
| [counter4_kit](counter4_kit/README.md) | 4 x `sky130_fd_sc_hd__dfxtp_1` | none | the kit's: the reference |

Each folder holds the Verilog, `config.mk` (ORFS), `spec.yaml` (the sign-off spec: clock period,
input and output delays, input transition and output load, derates, limits, corner-RC pairs,
power activity), `constraint.sdc` (written from the spec by `python -m nudgeflops sdc`) and a
README with its results (`python -m nudgeflops block-report`).
counter4_mix holds every cell of the library: its spec.yaml says `require_cells: library`, and
its sign-off counts the instances of each master in the routed netlist (`write_verilog
-include_pwr_gnd` of 6_final.odb, read by `nudgeflops/routed.py`); a cell with none fails the
block. A counter on canary flops alone (with the flag proof) is issue 20 (reports/unmet.md).

## The flow (`nudgeflops/blocks.py`, `sta.py`, `blockspec.py`)

`make blocks` (or `python -m nudgeflops block [BLOCK...]`) runs each block in
`build/blocks/<block>/`, two cores a block (NUM_CORES=2; as many blocks at once as the cores this
process may use allow), cached by the hash of every input (block folder, `nudge_sc.mk`, our LEF,
Liberty, cell GDS and netlists, the kit's Liberty and RC rules, the flow's code, ORFS's Makefile
and platform config). `make test` runs the same (tests/test_blocks.py).

1. ORFS `synth floorplan place cts route finish` from an empty folder, each step timed; the
   detailed router's violations after each iteration and in `5_route_drc.rpt`, its wirelength.
2. OpenROAD on `6_final.odb`: `write_verilog -include_pwr_gnd` (the LVS reference; 6_final.v has
   no power pins and no physical cells), die and core area, ports, instances by master.
3. `6_final.gds` with the block's pin shapes (pin purpose 16 of li1..met5 in the top cell)
   copied onto the drawing layer (20): DEF-to-GDS puts block pins on the pin layer only.
4. Magic 8.3: full DRC (`drc style drc(full)`, euclidean) of a flattened copy, every box of
   `drc listall why` counted; hierarchical LVS extraction (`extract all; ext2spice lvs`).
5. The kit's KLayout deck `sky130A_mr.drc` with `-rd feol=1 -rd beol=1 -rd offgrid=1`.
6. netgen: Magic's extraction against the routed netlist, our cells from their xschem netlists
   (build/cells/<cell>/xschem/), the kit's from `sky130_fd_sc_hd.spice`, the kit's set-up plus
   ours (`nudgeflops/lvs.py`: our tap ignored, our fills merged in parallel).
7. STA per corner of the spec: OpenRCX (`extract_parasitics -ext_model_file`) with the corner's
   rules from the kit (`libs.tech/openlane/rules.openrcx.sky130A.{nom,max}.calibre`; tt with nom,
   ss with max) into a SPEF; OpenSTA with the corner's Liberty (the kit's and ours), the routed
   netlist, `6_final.sdc`, the SPEF, clock propagated: worst setup and hold slack, max slew,
   capacitance and fanout violators, parasitic annotation, `report_power`. The decks stay in
   `build/blocks/<block>/signoff/sta/` to rerun by hand.
8. What the flow used, read back: `6_final.sdc` and the SDC OpenSTA writes from its state at each
   corner (`write_sdc`), the Liberty files OpenSTA lists after linking, the RC rules file OpenRCX
   says it read (RCX-0435); every difference from `spec.yaml` fails the block.

A block passes only with 0 router violations, 0 Magic and 0 KLayout errors, a unique LVS match,
setup and hold slack >= 0 at tt and ss with no limit violated and every net annotated, and no
difference from its spec. Nothing is waived.

Shared settings (`blocks/nudge_sc.mk`): the library's LEF, Liberty (tt) and GDS; our tap
(`TAP_CELL_NAME`, and the one-site filler), fills `nudge_sc__fill_8/_4` and tie `nudge_sc__conb_1`
(the kit's tap, fill, decap and conb are `DONT_USE`; ORFS inserts no decaps on this platform); the
kit's own GDS for its cells (the platform's copy of buf_16 fails Magic's licon.8a); the port
buffers `sky130_fd_sc_hd__buf_2` (left to itself `buffer_ports` takes `clkdlybuf4s50_1`, a delay
cell that made counter4_td's FLAG miss the ss budget by 0.45 ns); the detailed router stops after
20 iterations at most. counter4_kit sets `NUDGE_LIBRARY = kit`: our library is not read, the
platform's tap, fill and tie are used.

Clock tree: TritonCTS builds with buffers only (`clock_tree_synthesis -buf_list`), and our library
has clock inverters only, so CTS puts the kit's `clkbuf_4` in every block alike (3 per counter);
in counter4_mix it also adds one `nudge_sc__clkinv_1` as a dummy load (`clkload0`, its output
unconnected) to balance the tree. A clock buffer of ours is a phase-2 cell (reports/unmet.md,
"more drives and cells").

Ties: a constant in a block's Verilog becomes `nudge_sc__conb_1` through the flow
(`TIEHI_CELL_AND_PORT`/`TIELO_CELL_AND_PORT`, yosys's hilomap, one cell a constant, one of its two
outputs used). OpenSTA lists a driver pin with no net (the unused conb output, the dummy load's
output) among its unannotated drivers; there is no net there to annotate. sta.py lists such a pin
apart, a pin the routed netlist writes with no net (`nudgeflops/routed.py`), and every other
unannotated driver still fails the corner (the gate's cases below).

## Gates, each with its case one step past the limit (tests/test_blocks.py)

| gate | fails | passes |
|---|---|---|
| DRC (Magic and KLayout) | a met1 rectangle 0.135 um from a routed wire (m1.2 is 0.14): both report met1 spacing | the same rectangle at 0.140 um: both clean |
| LVS | the reference netlist with two flops' D nets swapped | the routed netlist |
| spec | an SDC whose period is 1 ps over or under the spec's; one input or output delay, load, derate or limit off; a port without its delay; tt and ss RC/Liberty swapped | the run's SDCs and logs |
| setup / hold slack | a clock uncertainty 1 ps more than the slack (tt and ss) | 1 ps less |
| limits | max transition or capacitance 0.0001 under the block's largest, max fanout one under | one step over / at it |
| parasitics | a SPEF with one net's section removed; in counter4_mix, the tie net's (conb_1's used output) | the full SPEF (conb_1's unused output and the dummy load's, no net, listed apart) |
| cells (require_cells) | counter4_mix's routed netlist without the instances of one cell, each of the 11 in turn; the block through ORFS with clkinv_2's instance replaced by `assign QN[1] = ~q[1]` in its Verilog: clkinv_2 named | the routed netlist; one instance of a placed pair left |
| router | 1 violation after the last iteration, or an item in its report; a log without its end is an error | 0 |

## Results

<!-- results: python -m nudgeflops block-report -->

| block | flop | cell area um2 (flops, logic, clock) | flop area um2 | wirelength um | route iterations | setup slack tt / ss ns | hold slack tt / ss ns | clock tree uW | flops uW | total uW |
|---|---|---|---|---|---|---|---|---|---|---|
| counter4 | nudge_sc__dffsl_1 | 335.32 (+46 %) | 175.17 (+119 %) | 491 (+7 %) | 0 | 4.374 / 2.595 | 0.615 / 1.125 | 19 (-3 %) | 29.74 (+67 %) | 52.74 (+29 %) |
| counter4_td | nudge_sc__dfftd_1 | 295.28 (+28 %) | 135.13 (+69 %) | 498 (+9 %) | 3, 0 | 1.495 / 0.059 | 0.536 / 0.945 | 19.76 (+1 %) | 24.23 (+36 %) | 52.8 (+29 %) |
| counter4_dff | nudge_sc__dff_1 | 247.74 (+8 %) | 100.1 (+25 %) | 500 (+9 %) | 6, 0 | 6.872 / 5.989 | 0.466 / 0.859 | 19.88 (+2 %) | 21.01 (+18 %) | 44.77 (+9 %) |
| counter4_mix | nudge_sc__dff_1, nudge_sc__dffcn_1, nudge_sc__dffsl_1, nudge_sc__dfftd_1 | 361.6 (+57 %) | 167.66 (+109 %) | 639 (+40 %) | 10, 1, 0 | 1.483 / 0.192 | 0.498 / 0.862 | 21.13 (+8 %) | 26.66 (+50 %) | 56.44 (+38 %) |
| counter4_kit | sky130_fd_sc_hd__dfxtp_1 | 230.22 | 80.08 | 458 | 12, 0 | 7.120 / 6.335 | 0.526 / 1.036 | 19.57 | 17.82 | 41.04 |

Percentages against counter4_kit. Power at tt from OpenSTA's `report_power` on the routed netlist and SPEF: inputs at activity 0.1 (`set_power_activity -input -activity 0.1`), the clock at 100 MHz toggling twice a period; 'clock tree' is its Clock group (CTS's buffers and the clock net they drive), 'flops' its Sequential group (the flops' internal power, their CLK pins' included).

<!-- end of results -->

## nudge_sc__dffcn_1 in a block

sky130hd's `tapcell -distance 14` (snapped to 13.8 um, 30 sites) puts a tap every 27.6 um in
each row, alternate rows offset by 13.8 um: the longest free run between two taps of a row is
27.14 um (59 sites). dffcn_1 was 64 sites (29.44 um) and had nowhere to go; with its pins at the
cell's ends it is now 52 sites (23.92 um) and fits that run. counter4_mix places, routes and signs
it off in every `make test` (issue 48); a counter on it alone is issue 20 (counter4_cn).

Before the pins were made for a router (issue 13), counter4 kept 9 violations after 20 iterations
(8 met1 spacings at the four ERR pins of dffsl_1, whose via pad landed 0.135 um from a met1
obstruction, one a short to the flop's node h2), Magic found 50 met1.2 boxes and KLayout 6 m1.2
edge pairs there, and LVS saw err[2] joined to h2; a block with dff_1 or dfftd_1 stopped in
global routing (DRT-0073: no access point for dff_1/CLK, dfftd_1/D). reports/pin_access.md has
the access points every pin has now.
