# Cells not yet in the library

`nudge_sc__dffsl_1` is drawn by the lane generator, Magic-DRC and KLayout clean between taps,
LVS-matched, and its extracted netlist agrees with its Verilog model at tt and ss on 64 random
vectors (measured 2026-12-16). It is kept out of `cells/` because its lane plan is 41 sites
(18.9 um) wide: a copy of it beside itself leaves diffusion more than 15 um from any tap
(Magic LU.2/LU.3 in the abutment array), and P&R rows with taps every 13-14 um could not hold
it. It enters the library when a denser plan (shared split gates, fewer breaks) brings it
under about 26 sites.

Flag sweep of the extracted (C) dffsl_1, measured 2026-12-16 with nudgeflops/flagbench.py
(2.5 ns clock, 1.25 ns high, 100 ps slews, 5 fF on Q and ERR, Q and ERR read 2.3 ns after the
edge under test; D arrivals from -400 to +1600 ps in 50 ps steps, both directions):

| corner | D rising: ERR high for arrivals | D falling: ERR high for arrivals | Q |
|---|---|---|---|
| tt | +100 .. +1200 ps | 0 .. +1400 ps | new value up to +50 / -50 ps, old value after; as the function says |
| ss | +150 .. +1150 ps | 0 .. +1450 ps | new value up to +100 / -50 ps, old value after |

So the window common to both directions is about [+100, +1200] ps at tt and [+150, +1150] ps at
ss for a 1.25 ns high time: the main flop's capture point sits after the edge (its clock buffer
delays the master's closing; the same shows as a positive hold in dff_1), and the shadow closes
after the falling edge.
