# Damage suite

Damaged copies built from the sources in build/damage/ by `tests/damage.py` (run by tests/test_damage_suite.py); each row names the checks that must catch the damage and whether they did. n/a: the damage has nothing to act on in that cell.

| cell | damage | detail | caught by |
|---|---|---|---|
| nudge_sc__clkinv_1 | spacing | locali | Magic DRC yes, KLayout deck yes |
| nudge_sc__clkinv_1 | spacing | metal1 | n/a (nudge_sc__clkinv_1: no two metal1 shapes side by side) |
| nudge_sc__clkinv_1 | spacing | poly | n/a (nudge_sc__clkinv_1: no two poly shapes side by side) |
| nudge_sc__clkinv_1 | spacing | ndiff | n/a (nudge_sc__clkinv_1: no two ndiff shapes side by side) |
| nudge_sc__clkinv_1 | spacing | pdiff | n/a (nudge_sc__clkinv_1: no two pdiff shapes side by side) |
| nudge_sc__clkinv_1 | contact | polycont | LVS yes |
| nudge_sc__clkinv_1 | swap | A/Y | LVS yes, model/DC test yes |
| nudge_sc__clkinv_1 | lef_pin | A | LEF vs layout yes |
| nudge_sc__clkinv_1 | liberty | cell_rise halved | re-simulated arc yes |
| nudge_sc__clkinv_2 | spacing | locali | Magic DRC yes, KLayout deck yes |
| nudge_sc__clkinv_2 | spacing | metal1 | n/a (nudge_sc__clkinv_2: no two metal1 shapes side by side) |
| nudge_sc__clkinv_2 | spacing | poly | Magic DRC yes, KLayout deck yes |
| nudge_sc__clkinv_2 | spacing | ndiff | n/a (nudge_sc__clkinv_2: no two ndiff shapes side by side) |
| nudge_sc__clkinv_2 | spacing | pdiff | n/a (nudge_sc__clkinv_2: no two pdiff shapes side by side) |
| nudge_sc__clkinv_2 | contact | polycont | LVS yes |
| nudge_sc__clkinv_2 | swap | A/Y | LVS yes, model/DC test yes |
| nudge_sc__clkinv_2 | lef_pin | A | LEF vs layout yes |
| nudge_sc__clkinv_2 | liberty | cell_rise halved | re-simulated arc yes |
| nudge_sc__clkinv_4 | spacing | locali | Magic DRC yes, KLayout deck yes |
| nudge_sc__clkinv_4 | spacing | metal1 | n/a (nudge_sc__clkinv_4: no two metal1 shapes side by side) |
| nudge_sc__clkinv_4 | spacing | poly | Magic DRC yes, KLayout deck yes |
| nudge_sc__clkinv_4 | spacing | ndiff | n/a (nudge_sc__clkinv_4: no two ndiff shapes side by side) |
| nudge_sc__clkinv_4 | spacing | pdiff | n/a (nudge_sc__clkinv_4: no two pdiff shapes side by side) |
| nudge_sc__clkinv_4 | contact | polycont | LVS yes |
| nudge_sc__clkinv_4 | swap | A/Y | LVS yes, model/DC test yes |
| nudge_sc__clkinv_4 | lef_pin | A | LEF vs layout yes |
| nudge_sc__clkinv_4 | liberty | cell_rise halved | re-simulated arc yes |
| nudge_sc__conb_1 | spacing | locali | Magic DRC yes, KLayout deck yes |
| nudge_sc__conb_1 | spacing | metal1 | n/a (nudge_sc__conb_1: no two metal1 shapes side by side) |
| nudge_sc__conb_1 | spacing | poly | Magic DRC yes, KLayout deck yes |
| nudge_sc__conb_1 | spacing | ndiff | Magic DRC yes, KLayout deck yes |
| nudge_sc__conb_1 | spacing | pdiff | Magic DRC yes, KLayout deck yes |
| nudge_sc__conb_1 | contact | polycont | LVS yes |
| nudge_sc__conb_1 | swap | HI/LO | LVS yes, model/DC test yes |
| nudge_sc__conb_1 | lef_pin | HI | LEF vs layout yes |
| nudge_sc__conb_1 | liberty | cell_rise halved | n/a (nudge_sc__conb_1: no timing arc) |
| nudge_sc__dff_1 | spacing | locali | Magic DRC yes, KLayout deck yes |
| nudge_sc__dff_1 | spacing | metal1 | Magic DRC yes, KLayout deck yes |
| nudge_sc__dff_1 | spacing | poly | Magic DRC yes, KLayout deck yes |
| nudge_sc__dff_1 | spacing | ndiff | Magic DRC yes, KLayout deck yes |
| nudge_sc__dff_1 | spacing | pdiff | Magic DRC yes, KLayout deck yes |
| nudge_sc__dff_1 | contact | polycont | LVS yes |
| nudge_sc__dff_1 | swap | D/CLK | LVS yes, model/DC test yes |
| nudge_sc__dff_1 | inner_cut | m1 | LVS yes, model test yes |
| nudge_sc__dff_1 | lef_pin | D | LEF vs layout yes |
| nudge_sc__dff_1 | liberty | cell_rise halved | re-simulated arc yes |
| nudge_sc__dffcn_1 | spacing | locali | Magic DRC yes, KLayout deck yes |
| nudge_sc__dffcn_1 | spacing | metal1 | Magic DRC yes, KLayout deck yes |
| nudge_sc__dffcn_1 | spacing | poly | Magic DRC yes, KLayout deck yes |
| nudge_sc__dffcn_1 | spacing | ndiff | Magic DRC yes, KLayout deck yes |
| nudge_sc__dffcn_1 | spacing | pdiff | Magic DRC yes, KLayout deck yes |
| nudge_sc__dffcn_1 | contact | polycont | LVS yes |
| nudge_sc__dffcn_1 | swap | D/CLK | LVS yes, model/DC test yes |
| nudge_sc__dffcn_1 | inner_cut | c1 | LVS yes, flag test yes |
| nudge_sc__dffcn_1 | lef_pin | D | LEF vs layout yes |
| nudge_sc__dffcn_1 | liberty | cell_rise halved | re-simulated arc yes |
| nudge_sc__dffsl_1 | spacing | locali | Magic DRC yes, KLayout deck yes |
| nudge_sc__dffsl_1 | spacing | metal1 | Magic DRC yes, KLayout deck yes |
| nudge_sc__dffsl_1 | spacing | poly | Magic DRC yes, KLayout deck yes |
| nudge_sc__dffsl_1 | spacing | ndiff | Magic DRC yes, KLayout deck yes |
| nudge_sc__dffsl_1 | spacing | pdiff | Magic DRC yes, KLayout deck yes |
| nudge_sc__dffsl_1 | contact | polycont | LVS yes |
| nudge_sc__dffsl_1 | swap | D/CLK | LVS yes, model/DC test yes |
| nudge_sc__dffsl_1 | inner_cut | h1 | LVS yes, flag test yes |
| nudge_sc__dffsl_1 | lef_pin | D | LEF vs layout yes |
| nudge_sc__dffsl_1 | liberty | cell_rise halved | re-simulated arc yes |
| nudge_sc__dfftd_1 | spacing | locali | Magic DRC yes, KLayout deck yes |
| nudge_sc__dfftd_1 | spacing | metal1 | Magic DRC yes, KLayout deck yes |
| nudge_sc__dfftd_1 | spacing | poly | Magic DRC yes, KLayout deck yes |
| nudge_sc__dfftd_1 | spacing | ndiff | Magic DRC yes, KLayout deck yes |
| nudge_sc__dfftd_1 | spacing | pdiff | Magic DRC yes, KLayout deck yes |
| nudge_sc__dfftd_1 | contact | polycont | LVS yes |
| nudge_sc__dfftd_1 | swap | D/CLK | LVS yes, model/DC test yes |
| nudge_sc__dfftd_1 | inner_cut | mx | LVS yes, flag test yes |
| nudge_sc__dfftd_1 | lef_pin | D | LEF vs layout yes |
| nudge_sc__dfftd_1 | liberty | cell_rise halved | re-simulated arc yes |
| nudge_sc__fill_4 | spacing | locali | Magic DRC yes, KLayout deck yes |
| nudge_sc__fill_4 | spacing | metal1 | n/a (nudge_sc__fill_4: no two metal1 shapes side by side) |
| nudge_sc__fill_4 | spacing | poly | n/a (nudge_sc__fill_4: no two poly shapes side by side) |
| nudge_sc__fill_4 | spacing | ndiff | n/a (nudge_sc__fill_4: no two ndiff shapes side by side) |
| nudge_sc__fill_4 | spacing | pdiff | n/a (nudge_sc__fill_4: no two pdiff shapes side by side) |
| nudge_sc__fill_4 | contact | polycont | LVS yes |
| nudge_sc__fill_4 | lef_pin | VPWR | LEF vs layout yes |
| nudge_sc__fill_4 | liberty | cell_rise halved | n/a (nudge_sc__fill_4: no timing arc) |
| nudge_sc__fill_8 | spacing | locali | Magic DRC yes, KLayout deck yes |
| nudge_sc__fill_8 | spacing | metal1 | n/a (nudge_sc__fill_8: no two metal1 shapes side by side) |
| nudge_sc__fill_8 | spacing | poly | n/a (nudge_sc__fill_8: no two poly shapes side by side) |
| nudge_sc__fill_8 | spacing | ndiff | n/a (nudge_sc__fill_8: no two ndiff shapes side by side) |
| nudge_sc__fill_8 | spacing | pdiff | n/a (nudge_sc__fill_8: no two pdiff shapes side by side) |
| nudge_sc__fill_8 | contact | polycont | LVS yes |
| nudge_sc__fill_8 | lef_pin | VPWR | LEF vs layout yes |
| nudge_sc__fill_8 | liberty | cell_rise halved | n/a (nudge_sc__fill_8: no timing arc) |
| nudge_sc__tap_1 | spacing | locali | n/a (nudge_sc__tap_1: no two locali shapes side by side) |
| nudge_sc__tap_1 | spacing | metal1 | n/a (nudge_sc__tap_1: no two metal1 shapes side by side) |
| nudge_sc__tap_1 | spacing | poly | n/a (nudge_sc__tap_1: no two poly shapes side by side) |
| nudge_sc__tap_1 | spacing | ndiff | n/a (nudge_sc__tap_1: no two ndiff shapes side by side) |
| nudge_sc__tap_1 | spacing | pdiff | n/a (nudge_sc__tap_1: no two pdiff shapes side by side) |
| nudge_sc__tap_1 | contact | nsubdiffcont | DC test yes |
| nudge_sc__tap_1 | lef_pin | VPWR | LEF vs layout yes |
| nudge_sc__tap_1 | liberty | cell_rise halved | n/a (nudge_sc__tap_1: no timing arc) |
