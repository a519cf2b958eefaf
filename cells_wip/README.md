# Cells not yet in the library

`nudge_sc__dffsl_1` is drawn by the lane generator, Magic-DRC and KLayout clean between taps,
LVS-matched, and its extracted netlist agrees with its Verilog model at tt and ss on 64 random
vectors (measured 2026-12-16). It is kept out of `cells/` because its lane plan is 41 sites
(18.9 um) wide: a copy of it beside itself leaves diffusion more than 15 um from any tap
(Magic LU.2/LU.3 in the abutment array), and P&R rows with taps every 13-14 um could not hold
it. It enters the library when a denser plan (shared split gates, fewer breaks) brings it
under about 26 sites.
