"""Every cell: DRC in both tools between taps and in the abutment array, LVS, and its stated
simulation test at tt and ss on the extraction with parasitics."""
import pytest

from nudgeflops import spec

CELL_NAMES = [c.name for c in spec.all_cells()]


@pytest.mark.parametrize("cell", CELL_NAMES)
@pytest.mark.parametrize("placement", ["drc_tapped", "drc_array"])
def test_magic_drc_clean(results, cell, placement):
    r = results[cell][placement]
    assert r["magic"] == 0, r["magic_rules"]


@pytest.mark.parametrize("cell", CELL_NAMES)
@pytest.mark.parametrize("placement", ["drc_tapped", "drc_array"])
def test_klayout_drc_clean(results, cell, placement):
    r = results[cell][placement]
    assert r["klayout"] == 0, r["klayout_rules"]


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_lvs(results, cell):
    c = spec.load(cell)
    r = results[cell]["lvs"]
    if c.has_devices:
        assert r["match"] is True, r["summary"]
    else:   # the tap: nothing for netgen to compare; its joins are the DC test's job
        assert c.kind == "tap" and r["match"] is None


@pytest.mark.parametrize("cell", CELL_NAMES)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_simulation(results, cell, corner):
    r = results[cell]["sim"]["corners"][corner]
    assert r["pass"], r


def test_every_kind_is_covered(cells):
    kinds = {c.kind for c in cells}
    assert {"logic", "tie", "tap", "fill"} <= kinds
