# Blocks placed and routed with our cells

`make blocks` (or `python -m nudgeflops -j 4 block [BLOCK...]`) runs OpenROAD-flow-scripts
(`$FLOW_HOME`, platform sky130hd) on each `blocks/<block>/config.mk` in
`build/blocks/<block>/` and signs the routed block off (`nudgeflops/blocks.py`):

1. ORFS `synth floorplan place cts route finish`, each step timed; violations left by the
   detailed router (`5_route_drc.rpt`).
2. OpenROAD on `6_final.odb`: `write_verilog -include_pwr_gnd` (the LVS reference; 6_final.v has
   no power pins and no physical cells), die and core area, instances by master.
3. `6_final.gds` with the block's pin shapes (pin purpose 16 of li1..met5 in the top cell)
   copied onto the drawing layer (20): DEF-to-GDS puts block pins on the pin layer only.
4. Magic 8.3: full DRC (`drc style drc(full)`, euclidean) of a flattened copy, every box of
   `drc listall why` counted; hierarchical LVS extraction (`extract all; ext2spice lvs`).
5. The kit's KLayout deck `sky130A_mr.drc` with `-rd feol=1 -rd beol=1 -rd offgrid=1`.
6. netgen: Magic's extraction against the routed netlist, our cells from their xschem netlists
   (build/cells/<cell>/xschem/), the kit's from `sky130_fd_sc_hd.spice`, the kit's set-up plus
   ours (`nudgeflops/lvs.py`: our tap ignored, our fills merged in parallel).

Results: `build/blocks/<block>/results.json`; scripts and logs of each sign-off step in
`build/blocks/<block>/signoff/`. `--signoff-only` repeats steps 2-6 on the existing ORFS result.
Nothing is waived: a block passes only with 0 router violations, 0 Magic and 0 KLayout errors
and a unique LVS match.

## counter4

Synchronous 4-bit counter (synchronous reset, enable), its four state flops
`nudge_sc__dffsl_1`, their ERR outputs ORed into `FLAG`. Die 80 x 80 um, core
(10.12, 10.88)-(69.92, 59.84), 18 rows; clock `clk` 10 ns. Our tap (`TAP_CELL_NAME`, and the
one-site filler), our fills `nudge_sc__fill_8/_4`, our tie `nudge_sc__conb_1` for constants (the
synthesised netlist has none); the kit's tap, fill, decap and conb cells are `DONT_USE`, and
ORFS inserts no decaps on this platform.

**Status: does not sign off yet**, because of the cell `nudge_sc__dffsl_1`, not the flow:

- Its ERR pin (li1, x 9.475-9.645 um) can only be reached with met1 in the gap between two
  met1 obstructions at y 1.605 and 2.155 um (0.55 um). A met1-to-met2 via pad (M1M2_PR,
  0.26 um tall) with 0.14 um spacing on both sides needs 0.54 um there, centred at 1.88 um;
  the sky130hd met1 track is at 1.87 um (tracks 0.17 + k*0.34), so the router's via pad ends at
  1.74 um, 0.135 um from the obstruction (met1.2: 0.14). Every dffsl_1 instance gets this.
- ORFS route: 9 violations after 20 iterations (8 met1 spacing, 4 of them "short" boxes at one
  instance, where the ERR route touches the cell's internal node h2); an earlier run on 2 cores
  with ORFS's default of 64 iterations still had 4 (all ERR pins) at iteration 46, when it was
  stopped: the iterations do not remove them. Magic: 50 met1.2 boxes, KLayout: 6 m1.2 edge pairs, all at the four
  ERR pins; nothing else anywhere in the block (taps, fills, our flops beside kit cells).
- LVS: every one of the 16 cell types matches uniquely (dffsl_1 with 36 devices; 38 fill_4 and
  212 fill_8 merged in parallel; taps ignored); the top level differs only by that short
  (err[2] joined to the internal node h2 of one flop).

OpenROAD's own pin access (a test placement of every cell, `pin_access`) finds **no access
point** at all for `nudge_sc__dff_1/CLK`, `nudge_sc__dfftd_1/D` and `nudge_sc__dffcn_1/ERR`:
a block with dff_1 stops in global routing (DRT-0073). The fix belongs in the stick router
(`nudgeflops/route.py`): each pin's access spot on a sky130hd met1 track, with room for the
via1 pad as well as the mcon pad; and a library check that runs OpenROAD `pin_access` on every
cell, so the tests catch it.

Times (4 cores, beside another job): ORFS 257 s (synth 6, floorplan 10, place 20, cts 14,
route 192 of which detailed route 179, finish 15); export 0.3 s, pin copy 0.3 s, Magic DRC
3.5 s, KLayout 9 s, Magic extraction 22 s, netgen 0.9 s.

## nudge_sc__dffcn_1 in a block

The cell is 29.44 um (64 sites). sky130hd's `tapcell -distance 14` (snapped to 13.8 um, 30
sites) puts a tap every 27.6 um in each row, alternate rows offset by 13.8 um (in counter4: taps
at x = 23.92, 51.52 in one row, 37.72, 65.32 in the next; the first and last rows get both): the
longest free run between two taps of a row is 27.14 um, so the placer has nowhere to put dffcn_1.
What would be needed, none of it a waiver:

- A block-level `TAPCELL_TCL` (the platform sets it with `?=`) calling `tapcell
  -tapcell_master nudge_sc__tap_1 -distance D` with 2 D - 0.46 >= 29.44 after snapping to sites,
  i.e. D = 15.18 um (33 sites, taps 30.36 um apart, 29.9 um free), and then the block's Magic
  DRC (LU.2/LU.3: every diffusion within 15 um of a tap) deciding whether the kit cells and
  ours in such runs are still tapped, counting the
  taps of the neighbouring row that shares the well. The library's abutment array checks runs of
  at most 26 um, so this is not yet shown for any cell.
- Or a denser dffcn_1 (the README's next step: stacked delay devices or jumpers), at most
  27.14 um (59 sites) wide, which fits the platform's tap plan as it is.
- And in either case its ERR pin must become reachable (no access point today, above).
