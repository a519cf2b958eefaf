# nudge-flops

An open SKY130 (sky130A) standard-cell library of error-detecting and timing-monitor flip-flops,
generated from Python and signed off with the kit's own tools: Magic 8.3 (layout, DRC,
extraction, LEF), the kit's KLayout deck, netgen LVS against xschem schematics, and ngspice 45
on the extracted netlists. Cells abut `sky130_fd_sc_hd` (same site, rails, wells and implant
bands) so they can be placed in its rows.

## Two commands

```
make          # creates .venv from requirements.txt, builds every cell and view (each flop at its
              # cells/<cell>/sizing.yaml), runs the checks, writes lib/nudge_sc.lef, lib/nudge_sc.v,
              # the Liberty files, the results tables in cells/*/README.md and reports/ (pin
              # access, the flops beside dfxtp_1)
make test     # every check (pytest): DRC, LVS, simulation, pin access, XOR against the kit,
              # damaged copies, committed views equal to regenerated ones, bad-input errors,
              # every Liberty entry against benches of the tests' own, the Verilog models'
              # specify numbers against the Liberty (and as Icarus Verilog runs them),
              # the five blocks placed, routed and signed off (DRC, LVS, STA at tt and ss):
              # four counters, and counter4_mix, which holds every cell of the library,
              # the sizing loop's evaluation of a candidate (each gate one step past its limit)
              # and the loop itself (interrupted, resumed, repeated; the committed sizings measured)
```

`make test` starts the Liberty characterization (`python -m nudgeflops.liberty
--characterize-only`: every cell built, then every bench of both corners into build/char/cache,
no file of lib/ written) in the background under the tests (`chrt --idle 0`: it gets a core only
when the tests leave one idle), with simulator slots of its own, and runs pytest beside it. The characterization is the longest stage, and the tests before it use one of
the two cores for much of their time (ORFS, Magic, netgen and many single simulations run one
process at a time): on those idle cores it costs little wall time. pytest runs the files whose
tests ask for the regenerated Liberty last (tests/conftest.py); the first of them waits for the
background run (`liberty.characterize` holds a lock in build/char, as `flow.build_all` does in
build/cells) and then reads its caches. The numbers do not depend on this: each bench is one
single-threaded ngspice on its own deck, cached by its content. A failed characterization fails
`make test` whatever pytest says (its log: build/char/background.log).

`make size CELL=<flop> [TRIALS=200] [SEED=1]` runs the sizing loop (below) and writes the chosen
`cells/<flop>/sizing.yaml`, which `make` then builds.

`.ci/run` (what CI runs on a fresh clone) installs everything it uses itself: the Debian
packages it calls (`make`, `git`, `python3-venv`, `time`, `util-linux` for `chrt`, with `apt-get install -y` when one is missing),
then the venv from the pinned requirements.txt (pip with no cache), runs `make test`, fails if the
tests left the tree changed (`git status`) or if the whole run, from before the installs to its
end, took longer than its limit of 3600 s (`.ci/within_limit`, issue 57; tests/test_ci_rules.py
runs the gate at its limit and a second past it, on garbled times, and on a copy of `.ci/run`),
and ends by printing `reports/unmet.md`. It needs
nothing from HOME: it passes with an empty one (xschem gets a HOME of its own in each run folder).
The machine needs what `../shared/FACTS.md` lists: magic, netgen, ngspice, klayout, xschem,
iverilog, OpenSTA (`sta`) and OpenROAD (`openroad`, for pin access, the blocks and OpenRCX) on
PATH, OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`; its sky130hd platform for
pin access and the blocks), and the kit in `$PDK_ROOT` (default `/opt/pdk`) named by
`$PDK` (default `sky130A`, the only kit the library is drawn for: another name is one line on
stderr and exit code 2). Everything generated goes to `build/` (git-ignored, as are `*.spef`,
`*.def`, `*.log`): GDS, extractions, decks, logs, waveforms.

**One list of what is not met.** `reports/unmet.md` holds every figure or requirement of the
mission the library does not meet yet, a row each (what, target, measured, the issue or README
section that owns it). No test is skipped or xfailed: `tests/conftest.py` fails a pytest run that
has one, so the list is the only place a gap may live. No release while it holds a row.

**Parallel runs.** Every parallel job writes only under its own run folder: a cell's stages under
`build/cells/<cell>/` (its DRC in `drc/`, its flag sweep per corner, ...), each damaged copy under
`build/damage/<damaged cell>/`, each flop bench under `build/char/<corner>/<cell>/<bench>/` (the
compare bench: `build/compare/<cell>/<corner>/<bench>/`), each characterization deck in a folder of
its own. What workers share is written whole (`nudgeflops/files.py`: a temporary file in the same
folder, then a rename): the timing tables (`build/timing/<cell>.json`, updated under a lock, so
two workers adding a stage at once both keep theirs), every cache entry, the extracted netlists,
the generated .mag files. A parent writes every .mag (routing the stick cells side by side first)
and builds every cell before a pool starts; workers never build a cell. Pools are as large as the
cores the process may use (`taskset` included), not the machine's. Limits are counts
(iterations, points, bisection rounds); a time-out is only a guard against a hung tool
(`tech.run_tool`, `NUDGE_HUNG_TOOL_S` overrides it): past it the tool is killed and the run fails
with a `ToolHung` message that no check ever reads as a verdict. A tool that exits 0 and writes
nothing fails the same way: every output a check reads (report, GDS, LEF, netlist, data file) is
removed before its tool runs ("How each check is done" 12).

## Layout of the repository

| folder | what |
|---|---|
| `nudgeflops/` | the package: `tech` (rules and tracks read from the kit), `layout` (.mag primitives and the row template), `cellgen` (generators of the simple cells), `stick` and `route` (the flops' stick generator and its router), `magic` (batch driver), `klayout_drc`, `xschem`, `lvs` (netgen), `kitmodels` (the kit's model library cut to the cells' devices), `spice` (benches), `flopbench` (clk-to-Q, setup/hold, CLK cap, energy, leakage), `flagbench` (the flag test: sweep, edge search and verdict; the window measurement), `compare` (beside dfxtp_1), `liberty` (characterization of the simple cells, Liberty writing and reading, the re-simulation check), `flopchar` (the flops' timing, setup/hold, pulse-width and leakage benches in interactive ngspice sessions), `lefread` (LEF macros read with KLayout's LEF reader), `lefcheck`, `pinaccess` (OpenROAD's pin access on sky130hd tracks, with `or_access_points`, run inside OpenROAD), `verilog` (iverilog), `kitxor`, `flow` (per-cell pipeline, cache), `checks`, `views`, `report`, `blocks` (ORFS and the blocks' sign-off), `blockspec` (a block's spec.yaml, the SDC written from it, the flow's constraints read back), `sta` (OpenRCX and OpenSTA per corner), `blockreport` (the blocks' READMEs), `sizebench` (the sizing loop's one-deck bench), `sizing` (evaluate(): one candidate sizing from its layout), `sizeloop` (the sizing loop: the search, its bounds and objective, history and plot), `cli` |
| `cells/<cell>/` | `spec.yaml` (pins, function, circuit, test and limits, a flop's sizing bounds), `layout.yaml` (generator and parameters), `sizing.yaml` and `sizing_start.yaml` (a flop's widths: the sizing built, written by the sizing loop, and the sizing it was drawn and routed with), `schematic/<cell>.sch/.sym`, `<cell>.v` (the logic; lib/nudge_sc.v adds a specify block from the tt Liberty), `README.md` (results) |
| `lib/` | `nudge_sc.lef`, `nudge_sc.v`, `nudge_sc__tt_025C_1v80.lib`, `nudge_sc__ss_100C_1v60.lib` (regenerated by `make`, compared byte for byte in the tests) |
| `reports/` | `unmet.md` (the one list of what is not met yet), `pin_access.md` (OpenROAD's access points per pin, ours beside the kit's), `compare_dfxtp_1.md` (flops beside the kit's dfxtp_1), `engine_vs_kit.md` (the characterization engine on dfxtp_1 against the kit's Liberty), `damage.md` (the damage suite, as `make damage-report` writes it; the tests compare it with their run), `sizing/<cell>.csv` and `.png` (every trial of the sizing loop that chose the cell's sizing.yaml) |
| `tests/` | pytest; `tests/indep.py` the independent benches' common parts (ngspice -b on a deck a test writes, its .meas read back); `tests/libtext.py` the tests' own Liberty reader (text spans, tables, a table's value at a point); the planted faults, each applied to a copy and none in the package: `tests/damage.py` (the damage suite's copies of cells, and a Liberty with a cell_rise table halved; `make damage-report` writes reports/damage.md), `tests/blockdamage.py` (the blocks' just-past-limit copies), `tests/pin_cuts.py` (a LEF cut down to a number of access points); `tests/cases/` holds bad inputs the project wrote, `tests/fixtures/` the cases of issues (copies of ../shared/cases/c-*) |
| `blocks/<block>/` | the counters (counter4_mix: every cell of the library in one block): Verilog, config.mk (ORFS), spec.yaml (the sign-off spec), constraint.sdc (written from it), README.md (results); `make blocks` and `make test` place, route and sign them off into build/blocks/ (blocks/README.md) |

Command line: `python -m nudgeflops {build,check,xor,report,schematics,lib-check,timing,compare,damage,pins,compact,window,block,sdc,block-report} [CELL...]`, `python -m nudgeflops evaluate CELL`, `python -m nudgeflops size CELL`, `python -m nudgeflops bench-size [CELL]` (`python -m nudgeflops -h` says what each does).

## The row template (nudgeflops/tech.py, nudgeflops/layout.py)

- Site `unithd` 0.46 x 2.72 um, read from the kit's technology LEF; cell widths are whole sites.
- VPWR/VGND: met1 0.48 um centred on the top and bottom edges, over li1 rails with one mcon per site.
- nwell from y = 1.305 um to 0.19 um past the top and sides (the hd convention, so wells merge);
  pwell below, labelled VNB; nwell labelled VPB. No taps inside logic cells.
- Implant and threshold bands over the full cell width, as sky130_fd_sc_hd lays them (NSDM
  -0.19..1.015 um, PSDM 1.355..2.91 um, HVTP 1.25..2.72 um; the tap's own p+/n+ pattern), written
  as Magic mask hints. Without them abutting cells leave implant slivers and corner contacts that
  the KLayout deck reports (nsdm.1/2, psdm.1/2, hvtp.1/2); Magic's DRC does not see those.
- areaid.standardc (81/4) over the whole cell (Magic's STDCELL mask hint; Magic also derives it
  from the devices).
- Devices `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`, L 0.15 um in logic; the
  decap fill uses long-L devices as the kit's own decap cells do. nfet W >= 0.36 um.
- Poly contacts keep their NPC 0.27 um off the cell edge, because kit cells (dfxtp_1) bring NPC
  right up to theirs.
- Design rules: widths and spacings are parsed from the messages of the KLayout deck, enclosures
  and overhangs from the DRC section of Magic's sky130A.tech (by rule name).

## Cells of the first release

| cell | what | sites |
|---|---|---|
| `nudge_sc__clkinv_1/_2/_4` | clock inverter, 1/2/4 fingers of nfet 0.45 / pfet 0.90 um | 3 / 4 / 6 |
| `nudge_sc__conb_1` | tie, HI and LO; no gate on a rail, one stable state (diode-held gates) | 5 |
| `nudge_sc__tap_1` | well tap (n-tap to VPWR, p-tap to VGND), CLASS CORE WELLTAP | 1 |
| `nudge_sc__fill_4`, `_8` | filler with decap between the rails, CLASS CORE SPACER | 4 / 8 |
| `nudge_sc__dff_1` | baseline master-slave D flip-flop (22 T, CLK drives one inverter) | 20 |
| `nudge_sc__dffsl_1` | D flip-flop with a shadow latch and a mismatch flag ERR (Razor style, 36 T) | 35 |
| `nudge_sc__dfftd_1` | D flip-flop with a transition detector on D after the edge (30 T) | 27 |
| `nudge_sc__dffcn_1` | canary flop: a copy of D delayed by eight inverters into a canary master (52 T) | 52 |

The kit's `dfxtp_1` is 16 sites. Each flagging flop's spec.yaml states its detection window per
corner (measured with `python -m nudgeflops window CELL`, each edge located to 5 ps), the clock it
assumes, the guard band, when ERR is valid and when it clears; its README has the flag test per corner and its figures
beside dfxtp_1 (reports/compare_dfxtp_1.md holds them all).

**Width and the tap pitch.** ORFS sky130hd places a tap every 27.6 um in a row (tapcell -distance
14), which leaves 27.14 um (59 sites) between two. `dffcn_1` was 64 sites; with its pins at its
ends and the room of each lane found by `python -m nudgeflops compact` it is 52 sites (23.92 um)
and fits. Each flop's README gives its size before and after its pins were made for a router.

Each cell's README has its table: area, devices, DRC and LVS status, test figures at tt and ss.

**Filling a row.** A fill cell with nothing but rails would equal the kit's fill in the XOR check,
so ours carry decap (9.8 fF in fill_4, 25.9 fF in fill_8 at tt, see their READMEs) and there is no
fill_1/fill_2. The one-site filler is the tap: with `nudge_sc__tap_1` every width of one site or
more can be filled. The P&R flow is told so by listing it among the fillers:
`FILL_CELLS = nudge_sc__fill_8 nudge_sc__fill_4 nudge_sc__tap_1` (and `TAP_CELL_NAME =
nudge_sc__tap_1`).

## Cells with internal nets: the stick generator and its router

`nudgeflops/stick.py` draws a cell from a stick diagram in its layout.yaml: a row of vertical
lanes, each a diffusion contact lane (`c N P`), a gate over both diffusions (`g G`), a split gate
(`g A B`: A over the n diffusion, B over the p), a gate over one diffusion (`gn G`, `gp G`), a
break (`x`), or a pin lane (`p N`: no diffusion, a 0.23 um li1 strip of port N between two
contact lanes or at the cell's edge), placed at the least pitch the rules allow (plus the room
`+um` a lane asks for, found once by `python -m nudgeflops compact CELL`); every gate's W comes
from the sizing in use (a flop's sizing.yaml, else the circuit in spec.yaml), so layout and
schematic carry the same sizes. A contact column
whose n and p are one net is drawn straight across the channel in li1. `nudgeflops/route.py`
then routes poly, li1 and met1 on a grid (negotiated congestion, PathFinder style): poly
contacts, li1, mcon and met1 are placed by the router, met1 on the platform's horizontal tracks
(y = 0.17 + k * 0.34 um, read from the kit's tracks.info), gaps narrower than the spacing inside
one net are closed, holes and islands below the minimum area are filled or grown. The routed
layout is cached by the hash of the recipe and the generator's code.

**Pins for a router.** Each port is one vertical li1 shape, its pin lane's strip (a port on
gates only, CLK, has one) or its own contact column, and P&R reaches it on three met1 tracks (the
recipe's `access:` may name them per port; 0.51, 0.85 and 1.19 um otherwise). On each of them
the li1 is 0.29 um wide where the neighbours leave room (a tab; never under 0.23 um), so a via
slides along it, and a keep-out that every net of the cell obeys, the port's own included (its
met1 is OBS in the LEF), holds L1M1_PR's met1 pad anywhere on that li1, a met1 wire along the
track to the nearest met2 track and M1M2_PR's pad there: the router lands on the pin and leaves
it upwards or along the track. After routing the generator checks each access on what was
drawn. A pin takes three tracks where it is, so the lane orders put the pins at the cells' ends,
where at most two or three nets pass over them (the old orders had five nets over dffsl_1's ERR).
reports/pin_access.md holds what OpenROAD makes of them (below, check 9).

## The sizing loop, part 1: one evaluation of a candidate (nudgeflops/sizing.py)

**Where W lives.** A flop's spec.yaml states its circuit without widths; every device's W is in
`cells/<cell>/sizing.yaml`, the sizing `make` builds (schematic, layout, LVS, extraction,
Liberty, reports all take W from it), and `cells/<cell>/sizing_start.yaml` holds the sizing the
cell was drawn with before any loop: where the loop starts, and the envelope the cell is routed
at. Both are checked on load (one clear error naming the file): every device once, numbers on
the 5 nm grid, nfet >= 0.36 um (below 0.42 um the kit's `special_nfet_01v8`, as Magic extracts
it), pfet >= 0.42 um, and no nfet of 0.415 um: Magic's extraction names a 0.415 um nfet
`sky130_fd_pr__nfet_01v8`, whose models start at 0.42 um, and ngspice then finds no model for it
(seen here on the first benchmark: 5 of 8 random candidates failed so). spec.yaml's `sizing:
setup_bound_ps` is the setup the loop holds every candidate to.

**No candidate is routed.** The stick generator routes a cell once, at its starting sizing (a
second or a few, cached), and draws a candidate's widths inside that routing: the same lanes,
poly, li1, met1, pins and labels; each device's diffusion, channel and contacts at its own W,
its gate poly reaching as far as the envelope's did and each contact column's li1 covering the
envelope's column, so every routed shape still lands on what it was routed to (`stick._resized`,
20-40 ms). A contact keeps its envelope position where the narrower diffusion still holds it, so
an nfet shrunk from 0.42 um changes no li1 (a pfet shrunk from 0.6 um moves its contact and the
li1 above it). The sizing in use equal to the start, `make` builds the very layout the cell had
before (byte for byte, a test). Bounds (`sizing.bounds`): each type's least W up to the starting
W; a wider device is drawn as asked and DRC judges it. Two gates that share a contact column with
less room than a diffusion step needs (poly.7) keep one W (`sizing.ties`: the inverter pairs of
each latch, 4 groups in dffsl_1, 12 in dffcn_1); one grid step apart, DRC rejects them (a test).
The cell's width is the envelope's: every candidate of a cell has its starting sites (a row of
reports/unmet.md).

**evaluate(cell, widths).** Stages, each in the candidate's run folder
`build/sizing/<cell>/runs/<key>/` (emptied first):
1. generate: the .mag from code (widths snapped to the 5 nm grid; below a minimum or 0.415 um:
   rejected here, with the reason);
2. DRC: Magic's full DRC of tap | cell | tap; any error rejects the candidate, every message
   and the log kept;
3. pin access: Magic's LEF through the library's pin-access check (OpenROAD's access points in
   R0 and MX, each checked on the LEF, nudgeflops/pinaccess.py), cached by the LEF's geometry
   (antenna areas left out); a signal pin under 3 rejects the candidate;
4. extraction with every parasitic C (the library's extraction);
5. one ngspice run of `nudgeflops/sizebench.py`: clock-to-Q rise and fall, CLK pin capacitance
   rise and fall, energy per cycle with D idle and toggling, and the setup check at the stated
   bound, a pass/fail copy per D direction against a relaxed copy (clock-to-Q within 10 %);
6. flag (dffsl_1, dfftd_1, dffcn_1): the flag test at tt and at ss, the same test and verdict
   as `make check` (`checks.flag_sweep`, "How each check is done" 11: ERR high inside the window
   spec.yaml states for the corner less its guard, low outside it beyond the guard, Q right either
   side of the capture point, at the grid, at each limit and at each edge located to 5 ps); it
   passes when both corners pass;
7. area: sites x 0.46 um x 2.72 um.

It returns `status` "ok" (the figures), "rejected" (the stage and why: the rules refuse the
candidate) or "error" (a tool failed on it: Magic could not extract, ngspice did not converge,
crashed or hung; the message and the log path): it never raises on a candidate, so a loop goes
on. Results are kept in `build/sizing/<cell>/cache/` by the hash of the candidate's layout and of
the code and conditions that judged it (a repeated candidate costs its drawing, about 20 ms);
errors are never kept. `python -m nudgeflops evaluate CELL [--widths FILE] [--through STAGE]`
prints one evaluation as JSON.

**The bench is independent of the report's.** sizebench.py puts every circuit in one deck (the
models load once: 7 s on one core against 20 s for the five runs of flopbench.py) and shares no
deck or measuring code with flopbench.py, which writes reports/compare_dfxtp_1.md. A test holds
evaluate() on each flop's starting sizing to the committed report within 2 % for clock-to-Q,
CLK capacitance and energy (measured over the four flops: at most 0.22 % apart for clock-to-Q,
0.35 % for CLK capacitance, which the report rounds to 0.01 fF, and 0.42 % for energy), and its
setup copy passes 5 ps above the report's setup and fails 5 ps below, rise and fall (dffsl_1;
since the loop, the sized dffsl_1 and its own report row). That check found the report's setup
coarse where a flop fails to capture abruptly (before its clock-to-Q has grown by 10 %):
flopbench's two rounds left the answer on the passing copy, up to 6.5 ps high (the sized
dffsl_1's falling D: 23.1 ps reported; `sizebench.run` on its extraction at a bound of 8, 10, ...,
18 ps, on f949ae3, captured at 18 ps and not at 16 ps). Such a
boundary now gets a third round (0.5 ps): the report's setup and hold moved by up to 6 ps
(`python -m nudgeflops compare` on 9de75e7 against f949ae3; at tt: the sized dffsl_1's setup for falling D 23 -> 18 ps; the hold for falling D of dff_1,
dffsl_1 and dffcn_1, starts included, -8 -> -11 to -14 ps); dfftd_1's and dfxtp_1's boundaries
were interpolated already and did not move. The CLK charge needs ngspice's step capped at 10 ps (20 ps read the fall 1.5 %
low).

**Each gate one step past its limit** (tests/test_sizing.py): MP2 of dffsl_1 widened above the
envelope, the largest DRC-clean W found by bisection on the 5 nm grid with Magic itself, one step
more rejected by a spacing rule; ERR's LEF cut to 3 access points passes, to 2 is rejected (no
width inside the envelope moves li1 or met1 near a pin, so the cut is made on the LEF with
`tests/pin_cuts.py`, as the pin-access tests do, and handed to the pin check by the test in place of `sizing.pin_lef`); MN1 at 0.355 um rejected, 0.36 um drawn; a Magic
that cannot extract and an ngspice that does not converge (tests/cases/fake_*) give an error
naming the stage and log, and the same candidate with the tools as installed is then evaluated
afresh.

**`make bench-size`** (a benchmark, not a test): 8 seeded random candidates of dffsl_1 (drawn
inside the bounds, ties kept) evaluated from scratch on one core (`taskset -c 0`):

| candidate | generate | drc | pins | extract | simulate | total s | result |
|---|---|---|---|---|---|---|---|
| 1 | 0.03 | 0.71 | 4.85 | 0.29 | 7.08 | 12.97 | ok |
| 2 | 0.03 | 0.69 | 4.59 | 0.33 | 7.06 | 12.72 | ok |
| 3 | 0.04 | 0.70 | 4.76 | 0.29 | 7.05 | 12.84 | ok |
| 4 | 0.03 | 0.72 | 4.58 | 0.28 | 7.68 | 13.31 | ok |
| 5 | 0.04 | 0.89 | 4.88 | 0.31 | 7.04 | 13.17 | ok |
| 6 | 0.03 | 0.81 | 5.22 | 0.31 | 7.51 | 13.90 | ok |
| 7 | 0.03 | 0.76 | 4.71 | 0.32 | 7.26 | 13.10 | ok |
| 8 | 0.03 | 0.79 | 4.63 | 0.33 | 7.54 | 13.33 | ok |
| mean | 0.03 | 0.76 | 4.78 | 0.31 | 7.28 | 13.17 | |

4.6 evaluations per minute

Under the 20 s goal. The benchmark empties the cell's pin-check cache first; each of these 8
candidates shrinks a pfet, which moves a contact and its li1, so each LEF is new and OpenROAD
runs (two runs of about 2.1 s: pin access 1 s, starting and reading LEFs the rest; a kit LEF cut
to the one neighbour cell saved nothing). A LEF checked before costs 0.3 s (Magic's LEF): the
same 8 again gave 9.0 s an evaluation, 6.6 a minute. The one ngspice run is most of the rest.

The bench above predates stage 6: a dffsl_1 evaluation with its flag test measured 24.4 s on an
otherwise idle core (flag 10.7 s of it), `python -m nudgeflops evaluate nudge_sc__dffsl_1` on 2e7762d.

## The sizing loop, part 2: the search (nudgeflops/sizeloop.py)

`python -m nudgeflops size CELL [--trials N] [--seed S]` (`make size CELL=...`, default 200 trials,
seed 1) searches a flop's widths and writes the sizing it chooses as `cells/<cell>/sizing.yaml`,
the history of every trial as `reports/sizing/<cell>.csv` and a plot of it as
`reports/sizing/<cell>.png`.

**What it minimises and what bounds it** come from the cell's spec.yaml `sizing:` section:
the objective is the CLK pin capacitance (the mean of rise and fall) over the start's, plus
`energy_weight` (0.25 for every flop) times the energy per clock with D idle over the start's;
a candidate is infeasible when the worse of clock-to-Q rise and fall exceeds
`clk_to_q_bound_ps` (each flop's start plus 10 %: dff_1 435, dffsl_1 625, dfftd_1 430, dffcn_1
540 ps), when the setup check at `setup_bound_ps` fails for either D direction, when its area
exceeds `area_bound_um2` (the cell's sites: it holds for every candidate, since none changes the
cell's width, a row of reports/unmet.md), or, for a flagging flop, when the flag test fails at tt
or at ss (evaluate()'s stage 6: the windows the spec states must hold). Issue 16 asked for the
flag test at tt; judged so, the loop chose a dffsl_1 (trial 89 of `size nudge_sc__dffsl_1
--trials 200 --seed 1` on a60a9a2) whose ss window ended past the stated one (falling D flagged
up to 1600 ps after the edge, against 1370 ps plus 155 ps of guard) and `make check` failed it
at ss; that sizing is kept in tests/cases/sizing/ and a test finds the flag term alone failing
it (with the edges located, issue 42, it fails at tt too: falling D flagged to 1487.5 ps). A
trial of the run below that fails at ss alone is kept beside it, and a test finds the flag stage
failing on that one corner and the flag term alone making it infeasible. The other figures are
judged at tt; the chosen sizing is then checked at tt and ss by `make test`, as every cell is.

**The loop chose again after issue 42.** The dffsl_1 it had chosen (trial 195 on 1f4f08b, CLK cap
1.539 / 1.433 fF) passed the flag test of then, a 50 ps grid read at VDD/2, but flagged falling D
up to 1484 ps at tt and left ERR at no logic level up to 1575 ps at ss, past the window's end
plus the guard at both corners (then 1455 and 1525 ps; now 1440 and 1527 ps). With the flag test that simulates each limit and locates each
edge to 5 ps, and dffsl_1's windows measured again at its starting sizing (spec.yaml comments),
the loop was run again with the same seed and trial count; its choice cuts CLK capacitance by
3-4 % where the old one claimed 11-12 %.

**The search** is Optuna's TPE sampler (optuna 5.1.0, pinned in requirements.txt), seeded, with
the bounds given to it as constraints (`Trial.set_constraint`) so it models where the feasible
candidates lie. Each free choice (`sizing.choices`, which the benchmark's random candidates draw from too) is an integer index into the drawable widths of a device (or of
a group of ties, `sizing.ties`) on the 5 nm grid, from its type's least W up to its start
(0.415 um nfets left out). Trial 0 is the starting sizing (enqueued), the reference of the
objective and the fallback if nothing beats it; the next 7 are the sampler's seeded random
draws, then TPE. Why Optuna: an ask/tell interface, so the loop evaluates candidates in its own
pool and tells the results in a fixed order (the determinism below), integer and constrained
parameters, a seed, and a budget counted in trials. scipy.optimize was the other candidate: its
differential evolution spends a population (by default 15 x the 18-40 free widths) per
generation, more than the whole budget, and its local methods (Nelder-Mead, Powell) take
continuous variables one point at a time, neither the 5 nm grid nor a pool. No hand-written
search: nothing here shows that one would do better.

**Parallel and deterministic.** The sampler proposes 8 trials at a time (`BATCH`, fixed), they
are evaluated side by side in a process pool as large as the cores the process may use (each in
its own run folder, evaluate()'s), and the results are told to the sampler in trial order: the
cores and the order in which workers finish change nothing, so the same seed and trial count give
the same sizing.yaml and the same history (a test runs the loop twice, once with every candidate
evaluated afresh, and compares both files byte for byte). A trial whose tools fail (Magic cannot
extract, ngspice does not converge) is written to the history as an error with its reason and
told to the sampler as failed; the loop goes on (a test, with a Magic and an ngspice that fail
their second run: tests/cases/fake_magic/extract_fails_at, tests/cases/fake_ngspice/fails_at). A
start that does not evaluate stops the loop with one line: there is nothing to measure against.

**Ctrl-C loses no finished trial.** evaluate() keeps each finished evaluation in its cache
(`build/sizing/<cell>/cache/`) as it ends; on Ctrl-C the loop writes the history of every
finished trial, says so and exits with 130, and the same command replays the sampler and reads
the finished trials back (a test interrupts the loop with SIGINT to its process group, as a
terminal does, once a trial has finished, then resumes it). `--no-cache` evaluates every
candidate afresh.

**Progress** on the terminal, a line a trial: its figures, its objective, whether it meets the
bounds (else which bound it misses) and the best trial so far.

**The committed sizings** (`python -m nudgeflops size CELL --trials 200 --seed 1`, dff_1 on 1f4f08b,
dffsl_1 on 313bdc0 (the work tree also held a docstring change of nudgeflops/sizing.py), 8 workers
on this 8-core machine; evaluate()'s figures at tt, the history in reports/sizing/):

| cell | chosen | CLK cap rise / fall fF | clk-to-Q rise / fall ps | energy/clock D idle fJ | trials meeting the bounds | wall time |
|---|---|---|---|---|---|---|
| nudge_sc__dff_1, start | trial 0 | 1.834 / 1.693 | 396 / 327 | 50.5 | | |
| nudge_sc__dff_1, sized | trial 40 | 1.631 / 1.476 (-11.1 / -12.8 %) | 405 / 330 (bound 435) | 47.9 | 200 of 200 | 359 s |
| nudge_sc__dffsl_1, start | trial 0 | 1.728 / 1.629 | 570 / 527 | 67.6 | | |
| nudge_sc__dffsl_1, sized | trial 145 | 1.682 / 1.565 (-2.7 / -3.9 %) | 579 / 503 (bound 625) | 66.7 | 84 of 200 | 3170 s |

dff_1's history came out byte for byte the same from two runs, one on a60a9a2 and one on 1f4f08b
with every candidate evaluated afresh (a changed evaluate() gives new cache keys). CLK
capacitance has a floor near 1.63 / 1.47 fF in dff_1: every device at its least W gives 1.637 /
1.477 fF (and clock-to-Q rise 438 ps, over the bound; `python -m nudgeflops evaluate
nudge_sc__dff_1 --widths FILE --no-cache`, every nfet 0.36 and every pfet 0.42 um, on c6d2473), so what CLK's pin, its li1 and the
smallest clock inverter's gates hold is most of what remains. In dffsl_1 the flag test binds:
116 of the 200 trials fail it (93 at ss alone, 5 at tt alone, 18 at both; 1 of them over the
clock-to-Q bound as well), and no trial fails another bound alone. Rising D at ss leaves ERR low
or at no logic level before the window's end less the guard (1207 ps) in 64 of them, falling D
at ss leaves ERR high or at no logic level past its end plus the guard (1527 ps) in 55, falling D
at tt is flagged past 1440 ps in 23: the shadow latch closes at other times for the two
directions once the clock inverters shrink, and the starting sizing itself meets the ss window
with 5 ps to spare at both ends (the margin `window` leaves). The wall time includes a few
minutes in which other evaluations shared the cores. The figures of both cells beside dfxtp_1
and beside their start, from the independent benches of flopbench.py at tt and ss, are in
reports/compare_dfxtp_1.md (`python -m nudgeflops compare` on db07f6b).

**Not built: a Dask cluster.** Issue 16 asked for the same code to run on a Dask distributed
cluster given a scheduler address. The project writes no server, and it grows by cells, drives,
corners and views rather than by machinery (the mission), so the pool is the cores of one
machine.

## How each check is done

1. **Magic DRC**, `drc style drc(full)`, euclidean, `drc check` on the whole placement, counted from
   `drc listall why`: (a) tap | cell | tap; (b) the abutment array: two rows, the upper flipped
   onto the shared VPWR rail and shifted by one site, the cell beside a copy of itself and beside
   every other library cell and the kit's `inv_1` and `dfxtp_1`, with a tap every 12 um
   (LU.2/LU.3 want a tap within 15 um).
   The style is checked, not assumed (issue 58): Magic 8.3 starts in `drc(fast)`, and a style
   line left out, misspelt (Magic keeps the style it had and goes on) or naming another style
   still gave a clean count, since every placement the library checks is clean in both styles. The
   driver (`magic.DRC_TCL`, shared by the cells' placements, the sizing loop and the blocks) prints
   `drc list style` before `drc check` and after `drc catchup`, and a run whose two lines are not
   both `drc(full)` is an error. `tests/test_drc_full.py` runs the case `tests/fixtures/c-drc-full`
   (a copy of ../shared/cases/c-drc-full: clkinv_1 alone, no tap) through both drivers and must
   get its counts (nwell.4 1, LU.3 2, LU.2 2: rules the kit's sky130A.tech states under
   `variants (full)` only, read from the file); every cell in one row 10 um apart must report
   only full-only rules and one nwell.4 box per cell with an nwell and no N+ tap; copies of the
   script set to `drc(fast)`, `drc(routing)`, a misspelt style, no style line, or the style set
   only after the check (deliberate test bugs) must each be an error in both drivers.
2. **KLayout**: `$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc` with
   `-rd feol=1 -rd beol=1 -rd offgrid=1`, absolute paths, on Magic's GDS of (a) and (b).
3. **LVS**: `netgen -batch lvs` of the Magic extraction (`ext2spice lvs`) against the netlist
   xschem writes in batch from `cells/<cell>/schematic/<cell>.sch` (kit symbols), with the kit's
   `sky130A_setup.tcl` sourced from our own set-up (written to build/). A match needs "Circuits
   match uniquely", equal pin lists, **no property errors** (W and L compared, the kit's tolerance
   `{w 0.01} {l 0.01}`) and **both .subckt lines in the declared port order** (`nudgeflops/lvs.py`).
   Our set-up adds:
   - `ignore class` for `nudge_sc__tap_*` (it has no devices; netgen reports "no elements" for it
     alone, and blocks are compared without it, as the kit's set-up does for its tap), and
   - `property ... parallel enable` for `nudge_sc__fill_*`;
   - for a cell's own LVS only, `property ... parallel disable` on every device class: each device
     is compared alone. The kit's merging compares the summed W of parallel devices, so one of
     clkinv_4's four 0.45 um fingers 1.1 % wide is 0.3 % of the sum and passed (two fingers off in
     opposite senses pass together); our schematics and generators draw every finger as a device.
     Blocks keep the kit's merging (the kit's cells in them are compared as the kit compares them).

   **Port order.** netgen pairs ports by name, so it matched a .subckt line with two ports
   exchanged; every positional instance of the cell (a SPICE netlist of a block, a testbench)
   would then connect them the other way. Each cell declares one order, `pins` in its spec.yaml.
   The schematic's netlist and symbol and the Verilog module (`views.verilog_order_problem`; `make`
   stops on a module that differs) follow it as written. The layout numbers its ports
   (`layout.port_numbering`) in it with the four supplies moved first as VGND VPWR VPB VNB: Magic
   names a net a tap joins to a rail after the lower-numbered port, so the rails must come before
   the bodies; VGND before VPWR is the numbering the layouts have always carried. Every .subckt
   line Magic writes for the cell lists its ports in that order. The LVS compares the layout's
   .subckt line with that order and the schematic's with the declared one; a difference is a
   mismatch, and a .subckt line it cannot find once (or holding parameters) is an error, not a
   verdict. LEF and Liberty pins are named, not positional. The tap has no devices and no LVS;
   its layout netlist lists only VPB and VNB (the tap joins them to the rails), and its numbering
   is checked on its .mag. `tests/test_lvs_ports.py` runs the case `tests/fixtures/c-lvs-ports`
   (every file, with its README's verdict) and, on every cell with devices, copies of its own
   current netlists, both sides: each device's W and L times 1 +- 1.1 % must fail and times
   1 +- 0.9 % pass (the tolerance read from the kit's set-up), and every pair of ports exchanged in
   the .subckt line must fail, named on the side that was damaged.
4. **Simulation**: extraction with C only (`extract all; ext2spice lvs; ext2spice cthresh 0;
   ext2spice rthresh 0`, thresholds set after `ext2spice lvs`, which resets them). **R is not
   extracted** in this release. ngspice 45 with `combined/sky130.lib.spice` at tt (1.80 V, 25 C)
   and ss (1.60 V, 100 C):
   - the vector and flag benches tie every node to ground through 1 TOhm (`.option rshunt`,
     spice.RSHUNT_OHM; 1.8 pA at VDD): a node left floating by an open, as the damage suite makes
     them, then solves and is judged by its wrong values, where ngspice stopped on a singular
     matrix before;
   - flip-flops: 64 seeded random D values, one per 2.5 ns clock, D set 0.8 ns before each rising
     edge, Q (and ERR) sampled 1 ns after it, compared with the Verilog model in iverilog;
   - clock inverters: 64 seeded random vectors (100 ps slew, 5 fF load, one per 2 ns), the output
     sampled 1.5 ns after each change, compared bit by bit with the Verilog model run in iverilog
     on the same vectors;
   - tie: power-up ramp with resistors drawing 1 uA at full swing from HI and into LO; HI >= 0.95
     VPWR and LO <= 0.05 VPWR at the end;
   - tap: VPWR and VGND driven through 1 kOhm, each body pin read on the net Magic extracted it
     on; a body the tap does not join floats at mid-supply through 1 GOhm (tested on a copy
     without the n-tap contacts);
   - fill: rail capacitance from a 1 MHz AC current, leakage from `.op` with gmin 1e-15.
5. **No kit look-alikes** (`nudgeflops/kitxor.py`): diffusion (65/20 + 65/44), poly and met1 of each
   cell XORed against every `sky130_fd_sc_hd` cell in the kit GDS, as drawn and mirrored, aligned
   on the boundary; a kit `inv_1` planted under our name (in build/ only) is caught.
6. **The checks can fail** (`tests/test_damage.py`, `tests/test_damage_suite.py`, table in
   `reports/damage.md`): damaged copies built from the sources in build/damage/ — a li1, met1,
   poly or diffusion shape moved 0.05 um under its spacing rule (Magic and KLayout both report it),
   the only contact of a node removed (LVS fails; for the tap, its DC test), two pins swapped
   (D/CLK, A/Y, HI/LO: LVS and the model or DC test fail), an inner node of the flop cut (LVS and
   the model test fail), a LEF pin moved off its shape (the LEF-against-layout check fails), the
   committed tt Liberty with a cell_rise table halved (the re-simulation check fails). A case is
   caught only for the reason its check names: a tool that is missing, crashes or hangs makes the
   case an ERROR row and fails the suite (`tests/test_ci_rules.py` runs a tap case with a crashing
   and with a hanging ngspice from `tests/cases/fake_ngspice/`). The suite writes
   `build/damage/damage.md`; the committed `reports/damage.md` must equal it
   (`make damage-report` runs the suite and copies it). The faults live in tests/ only.
7. **LEF against layout** (`nudgeflops/lefcheck.py`): every li1/met1 rectangle of every LEF pin lies
   on the layout shapes of that pin's net (grown from its label through mcon) in the cell's GDS,
   and the LEF has li1/met1 geometry for exactly the pins of the cell's spec.yaml but VPB/VNB (a
   pin left out, or one the cell does not have, fails). The LEF is read with KLayout's LEF reader
   (`nudgeflops/lefread.py`, also the pin-access check's): a LEF it cannot parse is an error.
8. **Bad input** (`tests/test_errors.py`, `tests/test_ci_rules.py`): PDK_ROOT unset or wrong, `PDK=nokit`, magic or ngspice missing, a
   spec.yaml or layout.yaml with a wrong key: one line on stderr, exit code 2.
9. **Pin access** (`nudgeflops/pinaccess.py`, `make pins`, `tests/test_pin_access.py`, table in
   `reports/pin_access.md`): every cell with signal pins in a test placement, 17 instances each
   (every x offset of a site modulo the 0.34 um met1 x pitch) between kit inv_1 cells, one
   placement with rows R0 and one with rows MX, beside the kit's dfxtp_1, inv_1 and nand2_1
   placed the same way; OpenROAD with the platform's technology LEF, the kit's LEF, ours and
   make_tracks.tcl runs `pin_access` (a Tcl deck in build/pin_access/, rerunnable by hand;
   `nudgeflops/or_access_points.py` reads the access points out of OpenROAD's database, which
   its Tcl does not offer). A pin with none stops pin_access (DRT-0073): it counts 0 and the run
   is repeated without its nets. Every access point is then checked on our LEF by geometry of
   our own: the via's mcon on the pin's li1 and 0.17 um from every other li1, L1M1_PR's met1 pad
   0.14 um from every OBS and other pin, and a met1 path along the track to M1M2_PR on a met2
   track (the router's way up or on). A signal pin passes with at least 3 such access points in
   R0 and in MX. The check fails just past its limits: a pin cut by met1 obstructions over whole
   tracks to exactly 2 access points fails and to exactly 3 passes; dff_1 as it was before its
   pin lane (CLK 0, tests/cases/pin_access/) fails; an obstruction 5 nm inside the met1 or li1
   spacing fails where one at the spacing passes; an OpenROAD that writes nothing is an error,
   not a verdict. The generator reads its tracks from the kit's tracks.info, the check from the
   platform's make_tracks.tcl: a test holds them equal.
10. **Blocks** (`nudgeflops/blocks.py`, `sta.py`, `blockspec.py`, `tests/test_blocks.py`,
   blocks/README.md): the four counters (on dffsl_1, dfftd_1, dff_1 and the kit's dfxtp_1) and
   counter4_mix (one flop of each kind, the three clock inverters on outputs, a tie: every cell of
   the library) through ORFS `finish` (two cores a block), then Magic full DRC 0, the KLayout deck 0 (block pins copied
   onto the drawing layer), netgen LVS of Magic's extraction against `write_verilog
   -include_pwr_gnd` (unique match), router violations 0, and OpenSTA on the routed netlist with
   OpenRCX's SPEF at tt (kit tt Liberty and ours, nom RC) and ss (ss Liberty, max RC): setup and
   hold slack >= 0, no max slew, capacitance or fanout violation (OpenSTA's check and ours, exact,
   against the spec's limits), every net annotated (a driver pin with no net, a tie cell's unused
   output or the clock tree's dummy load, is listed apart: there is no net to annotate), and, where
   the spec says `require_cells`, an instance of each of those cells in the routed netlist
   (`nudgeflops/routed.py` counts `write_verilog -include_pwr_gnd`). Each block's spec.yaml states its clock,
   I/O delays, derates, limits and corner-RC pairs; `constraint.sdc` is written from it, and what
   the flow used (6_final.sdc, the SDC OpenSTA writes at each corner, the Liberty files OpenSTA
   lists, the RC rules OpenRCX names) must equal it. The SDC reader (`blockspec.read_sdc`) takes
   each command whole (Tcl words, continued lines): a command of SDC 2.1 the spec does not state
   (a false path, a multicycle path, a clock uncertainty, a case analysis, a disabled arc, ...) or
   an option outside the spec's form is a difference; a command that is not SDC, or a line it
   cannot parse, is an error. One step past each gate fails: a met1
   rectangle 0.135 um from a routed wire (both DRC tools; at 0.140 um both are clean), two flops'
   D nets swapped (LVS), a period 1 ps off the spec, a clock uncertainty 1 ps over the setup or
   hold slack, a limit one step under the block's largest value, a SPEF missing a net (a tie
   net's among them), a router violation left, and counter4_mix's routed netlist without the
   instances of any one cell of the library (each of the 11; one instance of a placed pair left
   passes), and the block run through ORFS with clkinv_2's instance replaced by an assign in its
   Verilog (the count names clkinv_2).
11. **The flag test** of each flagging flop (`nudgeflops/flagbench.py`, `checks.flag_sweep`, at tt
   and ss in `make check`, in evaluate()'s stage 6 and in the damage suite): on the C extraction,
   a D transition of each direction at each arrival of the spec's grid (`sweep_ps` at the corner's
   `step_ps`) and at each limit of the rules (the window's start and end less and beyond the
   guard band, the capture point less and plus it), then every edge of ERR and of Q located by
   bisection (rounds counted from the widest gap) until the arrivals either side of it are at
   most `resolution_ps` (5 ps) apart. ERR and Q are read at the strobe as logic levels: low at or
   below 20 % of VDD, high at or above 80 % (the kit Liberty's slew thresholds); a value between
   is no logic level. The verdict: ERR high at every arrival inside the window less the guard (its
   limits included), low at every arrival at or beyond the guard outside it, Q the new value at
   or before the capture point less the guard and the old one at or after it plus the guard; each
   edge of ERR located to the resolution and inside a guard band, each edge of Q inside the
   capture point's; at least 8 arrivals inside and 8 outside. A limit outside the sweep range is refused, by spec.yaml's check and by the test (an error, never a verdict). Until issue 42 the test read a 50 ps
   grid at VDD/2: it passed a sized dffsl_1 whose falling D was flagged 30 ps past the guard at tt
   and a dffcn_1 that missed rising D for the first 40 ps inside the window at ss
   (tests/fixtures/c-flag-window, run by tests/test_flag_window_case.py). The windows were then
   measured again with the test's own reading (`python -m nudgeflops window CELL`, spec.yaml
   comments give each edge) and restated; the guard bands of dffsl_1 at ss (155 -> 160 ps) and
   dfftd_1 (tt 75 -> 87, ss 100 -> 135 ps) grew, because ERR of a late arrival is still rising at
   the strobe (no logic level) over a stretch that a VDD/2 reading counted as flagged. What the
   test cannot see: an island of ERR (or a gap in it) narrower than the grid step that lies
   between two neighbouring arrivals of the same level. tests/test_flagbench.py holds each rule
   one 1 ps past its limit (fails) and 1 ps short (passes), for each side and direction, on
   made-up sweeps.
12. **A missing, stale or garbled input is an error, never a pass** (`tests/test_garbled_inputs.py`
   runs the rows of `tests/fixtures/c-garbled`, a copy of the case of issue 43, on its inputs and
   on the library's current files). Until issue 43, Magic's DRC of a cell with no .mag returned no
   error (Magic loads a missing cell as a new empty one), the KLayout deck passed the empty GDS
   Magic writes for it, LVS read an earlier run's report when netgen wrote none, the LEF check
   passed a pin moved 1 um because its RECT had two spaces between numbers, and the block's SDC
   compare passed five timing exceptions it did not read. Now:
   - Magic (`magic.mag_files`, `magic.check_load`): every line of every .mag a run reads (the cell
     and each cell it uses) is one of the forms Magic writes with its count of numbers (Magic
     drops a `rect` with three numbers without a word); a file not on the search path is an error;
     Magic's own messages of a cell not read or read in part (a new cell created, a format error,
     an unknown layer, a skipped line) anywhere in its output are an error; a cell that is empty
     after loading is an error. The block sign-off's Magic runs (GDS read) take the same checks.
   - The KLayout deck (`klayout_drc.run`): the GDS must read and hold the named top cell with
     shapes in it; the report is removed before the run and must name that top cell and list a
     rule of each group (feol, beol, offgrid) it was asked to run.
   - LVS (cells and blocks): the report and log are removed before netgen runs; no "Final result"
     is an error (the blocks' LVS read it as a mismatch before).
   - ngspice (`spice.run`): the files a deck writes (`wrdata`, `write`) are removed first, and a
     run that printed no "Circuit:" line read nothing; xschem's netlist and iverilog's compiled
     model are removed before they are made again; the kit's dfxtp_1 extraction is reused only for
     the same .mag and extraction code (a key beside it), no longer on file times.
   - The detailed router's DRC report missing is an error (it is written on every run, empty
     when clean), never 0 items; a Liberty text that ends inside a group is an error; the XOR
     against the kit (5) fails on a cell of ours with no diffusion, poly or met1, and on a kit GDS
     that gave no kit cell, where both came out "distinct".
   - The LEF check (7) and the SDC compare (10) read as said there.
   Each gate's test removes or garbles its input and must get an error or a failure: a .mag with
   a rect of three numbers, a letter in a number, an unknown layer, only its header, no `magic`
   line, a subcell missing (every cell); a GDS cut in half, without the named cell, missing (every
   cell), a report of another cell or without a group's rules; LVS with netgen writing nothing
   beside a real report (every cell with devices), a netlist missing, empty, with no devices, of
   another cell, with a device line cut (each side); a LEF pin moved with two spaces, a tab or new
   lines between numbers (every signal pin of every cell), a RECT with three numbers, a letter, no
   `;`, the file cut, the macro or a pin removed; each of the five SDC commands alone on every
   block's SDC, three options outside the spec's form, six lines that are not SDC or do not parse;
   each kind of simulation test (and the flag test) on a netlist missing, empty, without `.ends`,
   with a device line cut; each committed Liberty cut before a cell, cut in a statement, with a
   brace lost or an attribute garbled; and magic, KLayout, netgen, xschem, ngspice and OpenROAD each replaced
   by a program that exits 0 and writes nothing (`tests/cases/fake_silent/`), beside the real
   outputs of an earlier run, in the cells' checks, the blocks' sign-off steps and a damage case;
   and a ngspice that ends before it reads its commands, in both orders the end can show in (its
   input closed when the first command is written, or its output ended after it:
   `tests/cases/fake_early_exit/`), an error of the interactive session and of the flag test.
   The landing CI of 70fdfa7 failed on the first order, met by timing with the silent ngspice:
   the session let the pipe's BrokenPipeError out instead of an error of the run.

Every stage is cached under build/cache by the hash of its inputs and of the code that writes its
scripts; an unchanged cell is not re-run. Cells are built and checked in parallel over the cores.

## Liberty (characterization)

`python -m nudgeflops.liberty` (run by `make`) writes `lib/nudge_sc__tt_025C_1v80.lib` and
`lib/nudge_sc__ss_100C_1v60.lib` from our own ngspice runs on the C-extracted netlists (Magic,
no R), in the kit's units and conventions, and `reports/engine_vs_kit.md`.

Model library per corner: both corners use `libs.tech/combined/sky130.lib.spice` (sections tt
and ss). It loads several times faster than `libs.tech/ngspice/sky130.lib.spice`; at ss it is
8-18 % faster than the kit's own Liberty (which agrees with the ngspice library there), so our ss
figures are optimistic by about that much (../shared/FACTS.md has the dfxtp_1 numbers).

Every bench loads that library as `nudgeflops/kitmodels.py` cuts it (`tech.spice_models()`,
build/models/sky130.lib.spice, written by `make` and rewritten whenever the kit's text differs):
each section keeps its top-level `.param`, `.option` and `.func` statements and, whole, the
`.subckt` of the three devices the cells and the kit's dfxtp_1 are extracted to
(sky130_fd_pr__nfet_01v8, __special_nfet_01v8, __pfet_01v8_hvt); every kept line is the kit's.
Why: ngspice parses every file of a section (every device of the kit) before each run. On this
machine that took 8-10 s of CPU a run against 0.1-0.3 s for the cut (`ngspice -b` of a deck
with `.op` only, one core, the other cores busy); on the build of e9d440c a 9 s deck of a damaged
clkinv_1 (build/damage/.../vec_tt_first16.sp) ran in 0.2 s, a 13 s flop deck of
tests/test_d_history.py in 6 s, each with the same output to the last digit. A device the cut lacks, or a section it lacks, fails the run in ngspice
(nothing falls back to the whole file). tests/test_kitmodels.py checks the cut: the sections are
the corners', each device once, every line the kit's, and decks of the test's own (DC curves of
each device at several widths, a transient of a chain of inverters) print the same numbers on the
cut as on the whole file at tt and ss, while a copy with one threshold parameter 5 mV off does
not; garbled libraries stop the cut. The tests' own benches (tests/indep.py) load the kit's whole
file, so each Liberty entry they check is also a comparison of the cut with the whole library.

How each number is measured (the Liberty files' header says the same):
- Delays 50 %-50 %; transitions 20 %-80 %, unscaled; an input is a linear rail-to-rail ramp of
  slew/0.6 (the kit's "ramp" driver waveform).
- Inverters and tie (nudgeflops/liberty.py): 7x7 tables (the kit's slews x 0.5 fF .. 0.19 pF
  times the drive), one deck per (cell, arc, corner) with one copy per point; internal power =
  supply energy of the edge minus C*V^2/2; pin capacitance = input charge during its ramp / VDD;
  leakage per input state from `.op` with gmin 1e-15.
- Flip-flops (nudgeflops/flopchar.py), three benches per cell and corner, each one ngspice in
  pipe mode (`spice.Session`): the circuit is loaded once and every point is a transient with
  its sources changed by `alter` (a model load costs about 8 s, a transient of a dozen flops
  about 1 s):
  - D histories (`flopchar.HISTORIES`, issue 44): before the edge that captures it, D changed
    while CLK was low, or while CLK was high after the edge before (past that edge's hold). A
    latch open while CLK is high remembers which: dffsl_1's shadow holds the new D at the edge in
    the second history (a flagged late arrival) and the old one in the first, and Q's edge is
    slower after the late arrival (tt, 0.12 ns CLK slew, 8.9 fF: fall 0.47 -> 0.56 ns, rise 0.60
    -> 0.65 ns: tests/test_d_history.py's `clk_to_q_histories` on the layout of c207f24). Clock-to-Q, setup and hold are
    measured in both histories for every flop, and each table holds the larger of the two
    (`flopchar.worst`). Q's internal power is the first history's.
  - timing: one copy per load (Q and ERR carry the same load), a transient per CLK slew: 5x5
    CLK->Q tables (rising_edge; Q rises and falls after a D change in each history), Q's
    internal power (supply energy of the edge minus an idle edge's minus C*V^2/2), CLK's internal
    power (an idle edge), CLK and D capacitance; the ERR arcs (below). An energy is taken over the
    edge's high phase, and no other D change falls in it: before issue 45 dff_1's high-history D
    changed in e3's high phase, and took 1.4 fJ off its Q falling internal power (ss, 0.5 fF:
    11.7 fJ where the edge alone gives 13.1 fJ; tests/test_liberty_entries.py's bench).
  - constraints: 3x3 setup and hold for D rising and falling (CLK slew x D slew, Q loaded with
    5 fF), in each history. The push-out rule: the constraint is the last D-to-CLK time at which
    clock-to-Q is more than 10 % over its relaxed value in the same history (D 3 ns away, or
    unchanged since the high phase) or Q is wrong, wherever that time lies. Each copy (kind,
    history, D slew) is a deck and a job of its own, and at each CLK slew its search
    (`flopchar.last_failure`) walks down from 2.4 ns before the edge (after it, for a hold) to
    -1.2 ns: every 200 ps while clock-to-Q is within 2 % of relaxed, every 25 ps where it is
    more, and where a 200 ps step lands on a time pushed out by 2 % or more (or failing) the
    stretch it stepped over is walked again every 25 ps from its top; the first failing time
    and the passing one 25 ps above it are narrowed by three bisections and a linear
    interpolation in clock-to-Q. Before issue 56 the search stepped 600 ps and, after the first
    CLK slew, looked only 600 ps either side of the answer there: nudge_sc__dffcn_1's falling D
    has a second push-out region above its own setup (the canary's delayed copy switching just
    before the edge kicks the master), 300 ps wide at tt with 0.01/0.5 ns slews, and the old
    search stepped over it: the regenerated tables (`make liberty` on the commit that closes
    issue 56, against 419ecc2's) move dffcn_1's falling-D setup at four of nine points at tt
    (0.345 -> 1.018 ns at CLK 0.01 / D 0.5 ns, 0.577 -> 1.076 at 0.5 / 1.5, -0.083 -> 0.431 at
    1.5 / 0.01, 0.469 -> 0.930 at 1.5 / 1.5) and three at ss (at CLK 1.5 ns: -0.218 -> 0.778,
    0.037 -> 1.024, 0.450 -> 1.417), dffsl_1's hold for falling D at ss, 0.01 / 0.01 ns, from
    0.000 to 0.316 ns (test_d_history's bench: clock-to-Q +10.7 % at 300 ps, +9.5 % at 320 ps,
    low history) and its hold for rising D at tt, 0.01 / 1.5 ns, from 0.907 to 0.947 ns; no other
    entry by more than 30 ps (tests/fixtures/c-dffcn-setup; tests/test_constraint_search.py). What the search can
    still miss: a region narrower than 200 ps with no stretch above or around it where
    clock-to-Q is 2 % or more over relaxed, lying between two 200 ps points (every region the
    25 ps scans of dffcn_1 and dffsl_1 showed has a rising stretch of 150 ps or more above it;
    reports/unmet.md).
    Edge 1's high phase holds the second history's D change (1.5 ns after edge 1, a 0.1 ns edge;
    every hold found must be shorter, or the characterization stops) and its settling; before
    issue 44 the bench changed D 3 ns before edge 2, which with 1.5 ns D ramps fell on edge 1's
    falling edge: the history was neither, and dffsl_1's hold for rising D read 169 ps at 1.5 ns
    slews where the first history's is 656 ps.
  - pulse: min_pulse_width high and low (the narrowest 50 %-50 % CLK pulse after which Q takes D,
    rising and falling, with clock-to-Q within 10 % of a wide pulse's; no pulse is narrower than
    its ramp; before issue 45 D rose only, and dfftd_1's high pulse at 0.01 ns read 165 ps where
    D falling needs 215 ps, its low pulse 242 ps where it needs 305 ps, tt), and leakage in each
    (CLK, D, Q) state: a transient walks the states, then a `.op` per state with gmin 1e-15 and
    every node's settled voltage as its `.nodeset` (a bare `.op` may find a latch's halfway
    solution). A state with CLK low is reached with D changed while CLK was low, as a flop is in
    it in use (a flagging flop's ERR low); one with CLK high and D != Q is a late arrival by its
    nature. Before issue 45 the walk reached dffsl_1's !CLK&D&!Q and !CLK&!D&Q through a flagged
    late arrival, ERR high: 0.0201 nW where the state as in use draws 0.0251 nW (tt;
    tests/test_liberty_entries.py's bench on the layout of c207f24, against the Liberty of 04cc8e2).
- ERR (spec.yaml `liberty:` of each flagging flop states the function and the arcs):
  - dffsl_1: function `(IQ^IS)` with the shadow latch IS (enable CLK); D->ERR combinational
    non-unate (while CLK is high ERR = Q XOR D); CLK->ERR rising_edge, fall only (the next
    rising edge clears it).
  - dfftd_1: function `(CLK&(D^IQ))`; D->ERR non-unate; CLK->ERR falling_edge (clear).
  - dffcn_1: function `(CLK&(IQ^IC))` with the canary master IC (enable !CLK): Liberty has no
    delay line, so in zero-delay logic this is 0; the flag is in the arcs and the window.
    D->ERR rise (measured on a flagged capture: D changes inside the stated window, the rising
    edge holds ERR), CLK->ERR falling_edge (clear). Its ERR tables stop at 0.65 ns of slew: a
    1.5 ns D ramp (2.5 ns rail to rail) is wider than the 469 ps window (tt) and is flagged at no
    arrival.
  - Each ERR table holds, for its ERR edge, the larger delay and the larger transition of the
    events that make it (the two D edges of the non-unate arc, the two clearing edges), each taken
    on its own (`flopchar.worse`). Before issue 45 the transition was the one of the event with
    the larger delay: dffsl_1's clearing fall_transition at tt (0.12 ns, 8.9 fF) read 0.126 ns
    where the larger is 0.162 ns, dfftd_1's 0.081 ns where it is 0.096 ns (the same bench and
    Liberty as above).
- Every bench's result is cached in build/char/cache by the sha256 of netlist, deck, plan and
  bench source: an unchanged cell is not simulated again. Benches run side by side over the
  cores (the simulator slots cap ngspice runs at the core count); progress lines as they end.
  ngspice runs its devices on two OpenMP threads whatever OMP_NUM_THREADS (or `-D
  num_threads=1`) says; two threads a simulator on top of one simulator a core spin-wait against
  each other. Every ngspice of ours gets one thread: a batch deck through a `.spiceinit` written
  beside it (`set num_threads=1`), a session by the same command. A clkinv_4 49-point deck took
  160-190 CPU-s with two threads and 88-93 CPU-s with one, every measure bit-equal.
- **Bit-equal regeneration.** Magic writes a cell's parasitic capacitors in an order that changes
  from run to run (the same .mag gave the same capacitors in another order in two checkouts), and
  ngspice's last digits follow the element order: the flops' internal power moved by up to 1 %
  between regenerations, so `make` never gave the committed Liberty back. `magic.extract` now
  sorts each .subckt's capacitors (`magic.canonical_caps`); three regenerations since are equal.

Checks (tests/test_liberty.py): one arc per cell (A->Y, or CLK->Q in both D histories)
re-simulated at an off-grid slew and load at tt and ss, with the characterization's own benches,
lies within 10 % of the bilinear interpolation; the same check fails
on a copy with cell_rise halved (an inverter and a flop here, every cell in the damage suite);
OpenSTA reads both files beside the kit's with no warning and lists every arc; the committed files
equal a regeneration byte for byte; lib/nudge_sc.v's specify paths and checks are the Liberty
arcs cell by cell (and their numbers the Liberty's: the section below); the engine on the kit's dfxtp_1 is within 15 % of the kit's Liberty
(reports/engine_vs_kit.md). No Liberty package is used: a small reader is in liberty.py.

The D histories (tests/test_d_history.py, issue 44) are checked by decks the test writes itself,
from the Liberty header's conventions alone (no deck or measuring code of flopchar.py or spice.py;
ngspice -b with one thread and its .meas lines): every flop, tt and ss, Q rising and falling with D changed while CLK was low and at
30 % and 70 % of the high phase after the edge before; each CLK->Q table lies within 10 % of the
larger history at an off-grid point, within 5 % (delays) and 10 % (transitions) on a table point,
where this bench and flopchar agreed within 2 % on the delays. At tt, setup and hold in both
histories at (CLK, D slew) (0.5, 0.5) ns (all four kinds) and (1.5, 1.5) ns (hold): past the table
value by a margin (4 % of the two ramps, at least 20 ps), and 400 ps further, every copy of both
histories takes D with clock-to-Q within 10 % of its history's relaxed copy; short of it by the
margin, a copy of one history does not. A copy with dffsl_1's CLK->Q tables from the low history
alone, and one with its hold tables from the high history alone, each fail. The case
(tests/fixtures/c-dffsl-late-clkq, from ../shared/cases) runs as it states itself, on its own
netlist and with today's extraction in its place: the tt Liberty's cell_fall at its point lies within
10 % of the late copy's clock-to-Q. A table's merge of the histories is the larger entry by entry
(`flopchar.worst`, tried on unequal values in both orders, and each Liberty entry against the two
histories the characterization kept). Issue 45 added ss to the setup and hold check, at (0.5, 0.5) ns.

A setup or hold lies wherever its last push-out lies (tests/test_constraint_search.py, issue 56).
The search (`flopchar.last_failure`) on made-up clock-to-Q curves finds a region's upper end at
every 5 ps offset of its 200 ps grid (regions of 310 and 40 ps with a 300 ps tail), and the upper
of two regions, in both orders of depth, at every 20 ps offset; it is an error when its largest time already fails, when nothing fails, or
when a sample cannot be taken; a 40 ps region with no tail is missed at some offsets (the listed
miss in reports/unmet.md). The case (tests/fixtures/c-dffcn-setup, from ../shared/cases) runs as
it states itself and with today's extraction in its place: every D time it shows pushed out by
more than 10 % lies at or below the tt Liberty's falling-D setup at (0.01, 0.5) ns, and a copy
of the Liberty holding 0.345 ns there (419ecc2's) fails, naming D 0.8 ns. At the issue's three
points (tt (0.01, 0.5), tt (1.5, 0.01), ss (1.5, 0.01) ns) test_d_history's bench, in decks of
eight D times, scans every 25 ps from the falling-D setup (plus the margin) up 600 ps, both
histories: every time keeps clock-to-Q within 10 % of relaxed; with 419ecc2's value at one point
(the others regenerated) the scan fails there and only there.

Every entry type of every cell (tests/test_liberty_entries.py, issue 45) is compared, at tt and ss,
with benches the test writes itself from the header's conventions (tests/indep.py runs them; no
deck, measure or reader of liberty.py, flopchar.py or spice.py; the Liberty is read by the test's
own reader of text spans):
- Inverters: delays and transitions on a table point (5 %, 10 %) and off the grid (10 %), internal
  power at two points (10 %), A's rise, fall and mean capacitance (5 %), Y's max_transition (the
  largest slew and load, 10 %), leakage per state and cell_leakage_power (10 %), the function and
  sense (Y's levels). conb_1: HI and LO under 10 MOhm, leakage under the header's floor where the
  Liberty writes 0. tap_1 (no device): no leakage entry. The fills: leakage.
- Flops: CLK's and D's capacitances (5 %), CLK's internal power and Q's at two loads (10 %), Q's
  and ERR's max_transition, the ERR arcs (D->ERR for each ERR edge, the larger of the two D
  edges; the clearing edge, the larger of two events), leakage per (CLK, D, Q) state (a transient
  sets each state, then a `.op` from its node voltages, as the header states) and
  cell_leakage_power; min_pulse_width at CLK slew 0.01 ns, high and low: 10 % (at least 20 ps)
  past the table value Q takes D, rising and falling, within 10 % of a wide pulse's clock-to-Q,
  and the same short of it, it does not for one of them (unless that is narrower than the ramp). CLK->Q, setup and hold: the D-history
  checks above.
- Not simulated: area, against the SIZE Magic writes into the cell's LEF (liberty.py takes the
  layout's width times the row height); the limits that are table indices: each input's
  max_transition and each output's max_capacitance equal their tables' largest index.
Agreement on the cells as built (the layout of c207f24, the Liberty regenerated by issue 45,
tt and ss, the largest difference of each kind): delays 5.0 % (clkinv_4 off the grid, tt; 0.1 %
on a table point), transitions 6.9 % (dffcn_1's clearing edge, ss), capacitances 2.0 %, internal
power 8.0 % (dffcn_1's Q rising at 0.5 fF, tt: flopchar's 100 ps step cap, a row of
reports/unmet.md), max_transition 0.1 %, leakage 0.02 %, area exact.
Planted faults, on copies of the regenerated Liberty: each entry of clkinv_1 and dffsl_1 (tt)
moved just past its tolerance, high and low (by a twentieth of it), is named, and just inside it
is not; every entry halved (each is named); every
rise/fall pair whose two bench values differ by more than the two tolerances exchanged (one of the
two is named; a pair closer than that stays within tolerance when exchanged); each max_transition
written as the smallest transition; each limit written as the smallest index; a table cut, a
number garbled, an entry removed; dff_1's min_pulse_width halved, and high and low exchanged;
dffsl_1's setup for falling D halved. The Liberty as committed before issue 45 (04cc8e2) fails on
dffsl_1's and dfftd_1's clearing fall_transition and dffsl_1's leakage state. The case
(tests/fixtures/c-lib-entries, from ../shared/cases): every flop's CLK capacitance halved is named
for each flop (rise, fall, mean); with setup and hold's rising and falling D exchanged, all four
kinds of every flop are named at (0.5, 0.5) ns, tt.

### The Verilog models' delays and timing-check limits (lib/nudge_sc.v, issue 47)

Each cell's own file (cells/<cell>/<cell>.v) holds its logic and, where the specify block goes,
the line `// specify: lib/nudge_sc.v, from the tt Liberty (views.specify_lines)`. `make` writes
lib/nudge_sc.v with that line replaced by a specify block whose every number is a number of
lib/nudge_sc__tt_025C_1v80.lib (`views.specify_lines`; `python -m nudgeflops.liberty` writes it
again after each Liberty):
- a path per delay arc, `(cell_rise, cell_fall)`, with the timing_sense as its polarity
  (`-=>` negative_unate, `+=>` positive_unate, `=>` non_unate); an arc with one table (ERR's
  clearing edge only falls; dffcn_1's D->ERR is measured rising) has that one delay, which Verilog
  then gives both edges;
- `$setuphold(posedge CLK, posedge D, setup, hold, notifier)` from the rise_constraint of
  setup_rising and hold_rising, and the same with `negedge D` from their fall_constraint;
- `$width(posedge CLK, ...)` from min_pulse_width's rise_constraint (the high pulse), `negedge`
  from its fall_constraint.
Each number is its table's entry at the point below, an index of every table, so no number is
interpolated: delays at the middle slew index (0.1224745 ns, the slew of the Liberty's pin
capacitances) and the middle load index of the cell's own table; setup, hold and pulse widths at
the middle of the 3-point constraint tables (CLK and D slew 0.5 ns). If a table lost its point,
`make` would stop (`ViewError`). Single values, tt only: the library has no fast corner to give a
min of a min:typ:max triple, and ss stays in its Liberty for STA.

Specify point (tests/test_verilog_delays.py reads this table):

| cell | delay: input slew (ns) | delay: load (pF) | setup, hold, $width: CLK and D slew (ns) |
|---|---|---|---|
| `nudge_sc__clkinv_1` | 0.1224745 | 0.009758074 | - |
| `nudge_sc__clkinv_2` | 0.1224745 | 0.0138 | - |
| `nudge_sc__clkinv_4` | 0.1224745 | 0.01951615 | - |
| `nudge_sc__dff_1` | 0.1224745 | 0.008944272 | 0.5 |
| `nudge_sc__dffcn_1` | 0.1224745 | 0.008944272 | 0.5 |
| `nudge_sc__dffsl_1` | 0.1224745 | 0.008944272 | 0.5 |
| `nudge_sc__dfftd_1` | 0.1224745 | 0.008944272 | 0.5 |

The case (tests/fixtures/c-verilog-delays, from ../shared/cases), run as its README says
(`iverilog -g2012 -gspecify -o tb lib/nudge_sc.v tb.v && vvp tb`, no SDF), printed at 097ec05
0.000 ns for both lines; it now prints `clkinv_1 A rise -> Y fall after 0.103 ns` and `dff_1 CLK
rise -> Q rise after 0.473 ns`, the Liberty's cell_fall (0.1034963 ns) and cell_rise (0.473386 ns)
at the point, to the 1 ps the timescale keeps.

Checks (tests/test_verilog_delays.py; no code of views.py: a Verilog reader of the test's own and
the tests' Liberty reader, tests/libtext.py):
- every specify item equals its Liberty arc at the README's point within 1e-9 ns, both ways (an arc
  missing from either side is named), each path's polarity is its timing_sense; a line of a
  specify block the reader cannot take apart is a problem;
- Icarus Verilog 13 with -gspecify, no SDF, on a bench per cell: every path, each output edge
  (the inverters' A->Y, every CLK->Q, dffsl_1's and dfftd_1's D->ERR both edges and their clearing
  edge, dffcn_1's D->ERR on a capture 50 ps inside its window and its clearing edge) comes the
  Liberty's delay after its cause, to 1 ps;
- planted faults on copies of lib/nudge_sc.v (the first line of each says it is deliberate test
  damage): every number moved 2e-9 ns either way is named and 0.5e-9 ns is not; every number
  doubled; each path's rise and fall exchanged; each $setuphold's setup and hold exchanged; D's two
  edges exchanged between the $setuphold lines (named in every flop; CLK's two $width lines are
  equal at 0.5 ns, so exchanging them changes nothing); each line removed, a line doubled, a number
  garbled, a block removed; lib/nudge_sc.v of 097ec05 (every number 0.0) is named for every cell
  with arcs, and the case run on it prints 0.000 and fails.

Not done: Icarus Verilog 13 does not run timing checks (it prints "Timing checks are not
supported" for every `$setuphold` and `$width` and goes on). So a gate-level simulation in Icarus
Verilog (the simulator the project runs; Verilator, also on PATH, was not tried) shows the delays,
but never flags a setup, hold or pulse-width violation, and the notifier never makes Q unknown. The limits are the Liberty's, for a simulator
that runs them; OpenSTA checks setup and hold on the blocks from the Liberty itself.

## Timing

What CI costs, measured on a fresh clone with an empty HOME as CI runs it:
`d=$(mktemp -d) && git clone . $d && cd $d && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`
(two cores; the limit is 60 minutes there). Every figure is a wall time.

Since issue 57 `.ci/run` fails a run that took longer than 3600 s from its start (before the
installs) to its end (`.ci/within_limit`, its last step), so a run over the limit is red. What
issue 57 changed to bring the run under it, with no check dropped:

- **The characterization beside the tests.** `make test` runs it in the background at SCHED_IDLE
  (above, under `make test`); the files whose tests need the Liberty run last. The blocks' ORFS
  and sign-off, pin access's OpenROAD runs and many single simulations keep one of the two cores
  busy, and the characterization takes the other. On 94ad1a5 the characterization took 1302 s
  of a 4633 s run as a stage of its own; on 032298a the first test that needs the Liberty waited
  714 s for it (it ended 2788 s into the run, beside 35 minutes of the other tests).
- **The independent benches load the cut model file** (tests/indep.py): ngspice parsed the kit's
  whole combined/sky130.lib.spice in about 5.5 s of CPU a deck (the transient of an 8-copy deck
  of tests/test_constraint_search.py's scan took 5 s more), and those benches ran about 150 decks
  a run, most of them after the characterization. tests/test_kitmodels.py compares the cut with
  the kit's file on every cell's extraction (new), at tt and ss, as well as on its own device decks.
- **test_d_history's setup and hold decks per (kind, history).** A deck of 32 copies, each D edge
  at its own time, took 20 s on one core (dffsl_1, tt, (0.5, 0.5) ns); its eight decks of four
  copies 5 s on two cores, with the same verdicts and clock-to-Q within 0.5 % of the big deck's.

| whole run, fresh clone, empty HOME | measured |
|---|---|
| `.ci/run` on 2 cores (`taskset -c 0,1`), 693 tests, commit e2d38eb (issue 58: tests/test_drc_full.py, 12.9 s of the run; issue 57's review), the machine otherwise idle | **2898 s (48.3 min), 693 passed, "within its limit of 3600 s"**: the characterization ended about 2363 s into the run (its log: "characterized ss, tt in 2333 s"); 60ac7a9 (032298a with docs) took 3487 s on this machine in the session before, so two runs of nearly the same tests here have differed by about 10 minutes |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 673 tests, commit 032298a (issue 57: the characterization beside the tests at SCHED_IDLE, the benches on the cut models, test_d_history's decks per (kind, history), the time gate), the machine otherwise idle | **3395 s (56.6 min), 673 passed, "within its limit of 3600 s"**: the characterization ended 2788 s into the run (the wait for it 714 s), the stage after it about 600 s |
| `.ci/run` on 2 cores (`taskset -c 2,3`), 671 tests, commit 89470c4 (issue 57's first step: the characterization beside the tests, niced, and the time gate), beside a run of 94ad1a5 on cores 0,1 for all but its last 2 minutes | 3797 s (63.3 min), 671 passed, failed by its own time gate ("over its limit of 3600 s"); not a measure of CI alone |
| pytest of 94ad1a5 with `--durations=0` (its Makefile edited for that, so the tree check failed it), cores 0,1, beside the run above | 4462 s of pytest, 645 passed: the per-test costs issue 57 worked from (the characterization 1417 s, the blocks 645 s, tests/test_liberty_entries.py 522 s, tests/test_d_history.py 358 s) |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 645 tests, commit 5908abf (issue 56: a constraint deck and job per copy, the search that walks down every 200 / 25 ps, tests/test_constraint_search.py), the machine otherwise idle | **4827 s (80.5 min), 645 passed: over the 60-minute limit on this machine** (the Liberty characterization 1315 s of it, the blocks 554 s, the new 25 ps scan 208 s) |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 629 tests, commit a0e96ae (the landing CI's failure mended: tests/cases/fake_early_exit; the sizing loop's Ctrl-C test 2 s after the first kept trial), the machine otherwise idle | **7554 s (125.9 min), 629 passed: over the 60-minute limit on this machine** (the Liberty characterization 3333 s of it) |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 627 tests, commit eea8830 (the model library cut to the cells' devices, tests/test_kitmodels.py), the machine otherwise idle | **6562 s (109.4 min), 627 passed: over the 60-minute limit on this machine** |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 612 tests, commit e9d440c (issues 47 and 48), for its first 45 minutes beside a `make` on the other 6 cores and then beside a local pytest; stopped at 3790 s while still in the Liberty characterization | not a measure of CI: stopped |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 612 tests, commit a6c4416 of the session cut off at its hand-in (not in this history: that session's work came back uncommitted and is e9d440c), the machine otherwise idle | **3890 s (64.8 min), 612 passed: over the 60-minute limit there** |
| the same tests, commit 1454593 of that session (not in this history), the machine otherwise idle | 3398 s (56.6 min), 612 passed |
| the same commit on cores 2,3 (`taskset -c 2,3`), its first 21 minutes beside the run of 8c166cd below | 3842 s (64.0 min), 612 passed: over the limit, and not a measure of CI alone |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 604 tests, commit 8c166cd of that session (not in this history; issue 47: tests/test_verilog_delays.py), beside a local pytest on 6 cores for 17 minutes and the run above for its last 21 | 3535 s (58.9 min), 604 passed |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 581 tests, commit 0d11d77 (the review of issue 46) | 2574 s (42.9 min), 581 passed |
| the same, 581 tests, commit 97afc1d (issue 46: tests/test_lvs_ports.py) | 2834 s (47.2 min), 581 passed |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 540 tests, commit 1c5c891 (issue 45: tests/test_liberty_entries.py, setup and hold at ss, the pulse bench with D falling too), the machine idle but for a 2-minute test run on its other cores | 2779 s (46.3 min), 540 passed |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 456 tests, commit 717034a (issue 44: the flops characterized in both D histories, tests/test_d_history.py), the machine otherwise idle | **4465 s (74.4 min), 456 passed: over the 60-minute limit here** |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 426 tests, commit bf91eff (issue 43's last code change), the machine otherwise idle | 3287 s (54.8 min), 426 passed |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 426 tests, commit 77a31bd (issue 43: tests/test_garbled_inputs.py, 109 s of it on 2 cores), the machine otherwise idle | **3709 s (61.8 min), 426 passed: over the 60-minute limit here** |
| `.ci/run` on 2 cores, 349 tests, commit 931d8a3 (issue 42), its first 54 minutes sharing its two cores and the simulator slots with a left-over run of another clone (so not a measure of what CI costs) | 4490 s (74.8 min), 349 passed |
| the same, 346 tests, commit 3cd31c4 (issue 42: the flag test that locates edges, dffsl_1 sized again), with a second test run on the machine's other 6 cores for its first 28 minutes | 3462 s (57.7 min), 346 passed |
| `.ci/run` on 2 cores (`taskset -c 0,1`), 290 tests, commit c1f0d41 (the review of the sizing loop) | **2117 s (35.3 min)** |
| the same, 290 tests, commit 9de75e7 (the sizing loop in `make test`, the sized dff_1 and dffsl_1; the per-file table below) | 2332 s (38.9 min) |
| the same, 257 tests, commit b8215b2 (the sizing loop's evaluation in `make test`; the per-cell table below) | 1516 s (25.3 min) |
| the same, 229 tests, commit d5bcab7 (the counters' final sign-off) | 1357 s (22.6 min) |
| the same, 227 tests, commit 1c19bb4 (the four counters signed off in `make test`) | 1282 s (21.4 min) |
| the predecessor, commit e1f384b (pins for a router, 202 tests) | 1080 s (18.0 min) |
| its review, 496c89d, 202 tests | 1043 s (17.4 min) |

Issue 56's 5908abf ran green here, idle, in 4827 s, 645 passed: the Liberty characterization took 1315 s of it, against 3333 s for a0e96ae's and 2303 s for 419ecc2's on machines of the same kind (a constraint transient of one copy costs about 0.2 s at tt, one of the 24-copy deck 13 s: the copies that found their boundary no longer wait, simulated, for the others), and tests/test_constraint_search.py's scan 208 s.

The landing CI of 70fdfa7 (issues 47 and 48) failed after 5398 s on its machine, 626 passed and
1 failed: tests/test_garbled_inputs.py's silent ngspice met the session's write as a closed pipe
(above, "Checks"). Its pytest took 5338 s, the Liberty characterization 1486 s of it (2079 s on
the machine of eea8830's run below) and the five blocks 503 s: over the 60-minute limit on that
machine too (a row of reports/unmet.md). The mended a0e96ae ran green here, idle, in 7554 s, 629
passed: the Liberty characterization took 3333 s of it, against 2079 s for the same benches on
eea8830 the day before on a machine of the same kind (flopchar.py, spice.py's batch runs and the
model cut are unchanged between the two); the five blocks 671 s against 575 s.

Issues 47 and 48 ran in a new checkout (build/ empty at the start), in two sessions on two machines. On
the first, the idle run of 1454593 took 3398 s, 3.4 minutes under the limit: the Liberty
characterization 1105 s (the setup of tests/test_d_history.py's first test) and the five blocks
328 s; the ORFS run of counter4_mix's copy with clkinv_2's instance removed 43 s more. a6c4416 ran
the same tests on the same idle machine in 3890 s, every stage slower (the characterization 1175 s,
the sizing loop's Ctrl-C test 161 s against 104 s). 0d11d77 took 2574 s in issue 46's session
and 1848 s in its landing CI (`issues stops`).

The second session's machine is slower: `ngspice -b` of a deck that only loads `.lib
combined/sky130.lib.spice tt` took 9.4 s of CPU there (FACTS.md measured 2.4 s on another
machine), and the Liberty characterization of eea8830's CI took 2079 s on its 2 cores against
1105 s. ngspice parsed the whole model library before every run, 8-10 s of CPU each on that
machine while most decks run in well under a second, so eea8830 loads it cut to the cells' devices
(Liberty, above: the same numbers to the last digit). No clean before-and-after run on one machine was made: e9d440c's run here shared the machine with a `make` on its other cores and was stopped. eea8830's idle run took 6562 s, 627 passed, over the limit on this machine, with every stage about twice as slow as on the machine before: the characterization 2079 s against 1105 s, the five blocks (the setup of test_block_signs_off[counter4]) 575 s against 328 s. What it takes on the landing machine is not known here (a row of reports/unmet.md).

Issue 45 ran on another machine than issue 44's runs (this checkout is new). On it CI took 2779 s on 1c5c891: the Liberty characterization 910 s (the setup of tests/test_d_history.py's first test; 1872 s on 717034a on the machine before), tests/test_liberty_entries.py 305 s (its benches 159 s, the case's setup and hold decks 45 s, the pulse decks 41 s), tests/test_d_history.py's own decks about 190 s with ss added. The pulse bench now simulates four copies a transient instead of two, and dff_1's and dffcn_1's timing benches one more edge. The landing CI of 04cc8e2 (issue 44) reported 3651 s on its machine: how far under 60 minutes a run lands depends on the machine (a row of reports/unmet.md).

Issue 44 made CI longer. The Liberty characterization (the setup of tests/test_d_history.py's first test, which asks for the Liberty first now) took 1872 s on 2 cores on 717034a, against 1063 s before. The constraint bench simulates 24 copies a transient instead of 12, one per D history, and its transient is about 1.3 times as long. dff_1's and dffcn_1's timing benches have two more edges. On 6 cores the benches' summed time went from 3652 s to 4950 s, and the constraints from 2168 s to 3739 s. tests/test_d_history.py's own decks took about 4 minutes on 2 cores (the setup and hold decks 144 s, the clock-to-Q decks 83 s, the rest in its calls). That run took 4465 s, 14 minutes over the limit on this machine. No cut in the benches' cost was made in issue 44 (a row of reports/unmet.md). Issue 42's runs were not timed on an otherwise idle machine: the two below 77a31bd's ran beside other work. 77a31bd's run was the first on an idle machine since, and it took 3709 s; bf91eff's, which runs the same tests, took 3287 s on the same idle machine. So on this machine's two cores CI sits at its 60-minute limit, over it once and 5 minutes under it once, with no margin (a row of reports/unmet.md). The landing CI of 501d783 reported 1933 s; its machine is not this one. Its slowest stages on 2 cores: the Liberty characterization (test_liberty's first test, 1063 s), the four counters (405 s), the cells' checks (254 s), the damage suite (242 s), the sizing loop's tests (198 + 166 + 87 s). Where they spent more than before: the flag test (grid, limits and edge search) in test_cells, test_sizing and test_sizeloop, and tests/test_flag_window_case.py (the case's two decks and the flag test on its extractions, about 3 minutes on 2 cores).

Per pytest stage in the 2332 s and the 1516 s runs (a session fixture's work counts to the first
file that asks for it: test_blocks builds every cell, then places, routes and signs off the four
counters; test_cells checks every cell, test_ci_rules runs the damage suite, test_liberty
characterizes the library; `python -m nudgeflops timing` prints both tables from build/timing).
The files that 9de75e7 did not change took 1.2 to 1.4 times as long as on b8215b2 (test_liberty
770 s against 616 s for the same work): the machine ran slower that day, as the review of
84d57e9 had also seen.

| test file (pytest stage) | seconds, 9de75e7 | seconds, b8215b2 |
|---|---|---|
| tests/test_blocks.py: every cell built (the flops routed side by side), the four counters through ORFS and sign-off one at a time with NUM_CORES=2, the just-past-limit copies | 368.6 | 292.7 |
| tests/test_cells.py: DRC x2 tools x2 placements, LVS, vectors, flag vectors and sweeps at tt and ss | 209.3 | 151.7 |
| tests/test_ci_rules.py: the damage suite (100 cases side by side), a tap case with a crashing and a hanging ngspice | 200.9 | 134.4 |
| tests/test_damage.py | 15.7 | 13.7 |
| tests/test_damage_suite.py, tests/test_flags.py (read the suite's rows) | 0.1 | 0.2 |
| tests/test_errors.py | 3.3 | 2 |
| tests/test_flopbench_kit.py: dfxtp_1 at tt | 42.2 | 36.2 |
| tests/test_liberty.py: every cell at tt and ss from an empty cache, re-simulations, OpenSTA, the engine on dfxtp_1 | 769.5 | 616.3 |
| tests/test_pin_access.py: OpenROAD pin access of the library and the kit's cells (R0 and MX side by side), a pin cut to 3 and to 2 access points, dff_1 before its pin lane | 95.8 | 73.8 |
| tests/test_sizeloop.py: the loop on dff_1 interrupted, resumed and repeated from scratch (10 trials, 2 workers), a Magic and an ngspice that fail one trial (3 trials, 1 worker), the tt-only dffsl_1 sizing, evaluate() of each sized cell and its start | 308.6 | - |
| tests/test_sizing.py: evaluate() on each flop's start (one ngspice run, and the flag test at tt and ss since 9de75e7), the setup check 5 ps either side, MP2 widened by bisection with Magic's DRC, ERR's LEF cut to 3 and 2, the tools that fail | 292.6 | 183.6 |
| tests/test_views.py, test_xor.py, test_kitxor_unit.py | 1.7 | 1.8 |
| the pytest session | 2309.7 | 1507.2 |

Each block's steps on 2 cores (ORFS synth, floorplan, place, cts, route, finish; then Magic DRC,
KLayout DRC, Magic extraction, netgen, OpenRCX and OpenSTA at both corners) are in its README;
Magic's hierarchical extraction (6-11 s) is the slowest sign-off step.

Seconds per stage per cell in the 1516 s run: wall times of stages that run side by side and
queue for the two simulator slots, so a figure includes its wait (`liberty`: the sum over the
cell's characterization decks and benches, tt and ss, each waiting for a slot; `flag`: the flag
sweep, tt+ss; `sim`: the vector or DC test, tt+ss; `route`: the stick router, recorded when it
took over a second):

| cell | drc_array | drc_tapped | extract | flag | gds | generate | lef | liberty | lvs | route | sim | xschem |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nudge_sc__clkinv_1 | 5.57 | 4.6 | 0.63 | 0 | 0.3 | 0 | 0.29 | 140.96 | 0.02 | 0 | 7.81 | 0.07 |
| nudge_sc__clkinv_2 | 5.49 | 5.49 | 0.72 | 0 | 0.46 | 0 | 0.43 | 137.14 | 0.02 | 0 | 7.43 | 0.07 |
| nudge_sc__clkinv_4 | 4.99 | 4.07 | 0.56 | 0 | 0.44 | 0 | 0.35 | 136.38 | 0.02 | 0 | 7.99 | 0.07 |
| nudge_sc__conb_1 | 4.92 | 3.96 | 0.58 | 0 | 0.29 | 0 | 0.29 | 113.23 | 0.02 | 0 | 7.46 | 0.07 |
| nudge_sc__dff_1 | 6.62 | 4.15 | 0.68 | 0 | 0.29 | 0.04 | 0.32 | 119.09 | 0.02 | 0 | 9.28 | 0.07 |
| nudge_sc__dffcn_1 | 7.26 | 4.29 | 0.64 | 28.45 | 0.31 | 0.02 | 0.46 | 486.36 | 0.02 | 7.25 | 17.32 | 0.07 |
| nudge_sc__dffsl_1 | 6.61 | 4.31 | 0.6 | 21.09 | 0.3 | 0.01 | 0.3 | 302.42 | 0.02 | 2.02 | 13.59 | 0.07 |
| nudge_sc__dfftd_1 | 6.24 | 3.98 | 0.67 | 16.72 | 0.33 | 0.01 | 0.33 | 229.78 | 0.02 | 0 | 13.26 | 0.07 |
| nudge_sc__fill_4 | 4.98 | 3.96 | 0.62 | 0 | 0.31 | 0 | 0.32 | 119.13 | 0.02 | 0 | 7.66 | 0.07 |
| nudge_sc__fill_8 | 5.19 | 4.31 | 0.6 | 0 | 0.35 | 0 | 0.33 | 8.85 | 0.02 | 0 | 8.23 | 0.07 |
| nudge_sc__tap_1 | 4.88 | 4.57 | 0.63 | 0 | 0.31 | 0 | 0.31 | 0 | 0 | 0 | 7.79 | 0.07 |

Where the simulator time goes (NUDGE_SPICE_PROFILE, one line per ngspice run: 1650 CPU-s in a
6-core run): the Liberty characterization 1185 s (tt and ss about equal), the dfxtp_1 benches
145 s, the flops' flag sweeps and flag vectors 120 s, the re-simulation checks 35 s, the damage
suite's simulations about 60 s. Magic and KLayout (DRC of 22 placements, 100 damage cases) take
most of the rest.

An earlier, uncommitted note said CI was over its limit on two cores; the committed predecessor
passes in 19.8 min on two otherwise idle cores (above). The simulator slots are shared by every
checkout on the machine (`/tmp/nudgeflops-spice-slots`), so a CI run beside other simulations
waits for theirs: time it on an idle machine, or give it slots of its own (`NUDGE_SPICE_LOCKS`).
Process pools were sized by the machine's cores (`os.cpu_count()`, 8) whatever `taskset`
allowed; they are now sized by `tech.cores()` (the affinity mask), as the simulator slots were.

On this 8-core machine `make` with the flops' routing done takes about 6 min (the Liberty
characterization most of it; `make pins` about 15 s); the flops route in seconds from an empty
cache now that every recipe states each lane's room. `make blocks` places, routes and signs off
the five blocks (the four counters and counter4_mix; three at once on 6 cores, about two minutes
in all; a minute a block on 2 cores) and writes their READMEs.

## Phase 2

Later, as the mission says: the library at temperature and voltage corners (Liberty, flag
windows and every simulated check swept over temperature and supply, ff among them; today tt
and ss only) and more drives and cells (every flop is _1 today). Both are rows of
reports/unmet.md until they are built.

## Versions

Python packages are pinned in requirements.txt (klayout 0.30.12 from PyPI for the XOR check, the
GDS reads and, since issue 43, every LEF the package reads: its LEF reader (`nudgeflops/lefread.py`)
takes LEF's syntax whole and stops on what it cannot parse, where the two regular-expression readers
it replaced passed a RECT written with two spaces by not seeing it;
PyYAML, pytest, numpy for the router, optuna 5.1.0 for the sizing loop's search and matplotlib
3.11.2 for its plot, each with its dependencies). Tools as on the machine: Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, ngspice 45,
xschem, Icarus Verilog 13, OpenROAD 26Q2 with OpenROAD-flow-scripts (pin access, blocks).
