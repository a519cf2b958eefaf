"""The checks can fail: damaged copies built in build/damage/ from the sources."""
import pytest

import damage
from nudgeflops import flow, spec

CELL = "nudge_sc__clkinv_1"


@pytest.fixture(scope="module", autouse=True)
def undamaged_cells_built():
    """The damaged copies are compared with the undamaged cells, built first (as the suite does)."""
    flow.build_all([CELL, flow.TAP])


def test_li1_spacing_below_rule_fails_both_drc_tools():
    cell = spec.load(CELL)
    bad = damage.spacing_cut(cell.layout(), "locali")
    r = damage.tapped_drc(bad)
    assert any("(li.3)" in why for why in r["magic"]), r["magic"]
    assert r["klayout"].get("li.3", 0) > 0, r["klayout"]


def test_undamaged_cell_passes_the_same_drc_path():
    """The damaged-copy path itself reports nothing on a good cell (so the failure above is
    the damage, not the harness)."""
    cell = spec.load(CELL)
    good = damage._renamed(cell.layout(), "copy")
    r = damage.tapped_drc(good)
    assert r["magic"] == {} and r["klayout"] == {}


def test_missing_contact_fails_lvs():
    cell = spec.load(CELL)
    bad = damage.contact_removed(cell.layout(), "polycont")
    r = damage.lvs_against_source(bad, cell)
    assert not r.match, r.summary


def test_undamaged_copy_passes_lvs():
    cell = spec.load(CELL)
    r = damage.lvs_against_source(damage._renamed(cell.layout(), "copy"), cell)
    assert r.match, r.summary


def test_tap_without_ntap_contacts_fails_its_dc_test():
    from nudgeflops import spice
    cell = spec.load("nudge_sc__tap_1")
    bad = damage.contact_removed(cell.layout(), "nsubdiffcont", every=True)
    net, ext = damage.extract_pex(bad)
    r = spice.tap_dc(net, ext, bad.name, spice.CORNERS["tt"], cell.spec["test"], damage.run_folder(bad.name) / "sim")
    assert r["vpb_drop_mv"] > cell.spec["test"]["max_drop_mv"], r
    assert r["vnb_rise_mv"] <= cell.spec["test"]["max_drop_mv"], r   # the p-tap is untouched
