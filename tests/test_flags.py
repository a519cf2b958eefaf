"""The flagging flops (issue 3): the detection window each states, its flag test on the
extraction with parasitics at tt and ss, the 200-cycle vector test against the Verilog model,
and the inner-node cuts that must make the flag test and LVS fail."""
import re

import pytest

import damage
from nudgeflops import spec

FLAGGING = [c.name for c in spec.all_cells() if "flag" in c.spec]


def test_the_three_flagging_flops_are_in_the_library():
    assert set(FLAGGING) == {"nudge_sc__dffsl_1", "nudge_sc__dfftd_1", "nudge_sc__dffcn_1"}


@pytest.mark.parametrize("cell", FLAGGING)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_window_statement(cell, corner):
    """Window, period, high time and guard band stated; guard <= 15 % and step <= 10 % of the
    window; the shadow-latch and transition-detector windows at least 100 ps wide at tt."""
    flag = spec.load(cell).spec["flag"]
    c = flag["corners"][corner]
    start, end = c["window_ps"]
    width = end - start
    assert flag["period_ps"] > 0 and 0 < flag["high_ps"] < flag["period_ps"]
    assert c["guard_ps"] <= 0.15 * width
    assert c["step_ps"] <= 0.10 * width
    if corner == "tt" and cell in ("nudge_sc__dffsl_1", "nudge_sc__dfftd_1"):
        assert width >= 100
    assert flag["valid"] and flag["clears"]
    lo, hi = flag["sweep_ps"]
    assert lo < start - c["guard_ps"] and hi > end + c["guard_ps"]


@pytest.mark.parametrize("cell", FLAGGING)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flag_sweep(results, cell, corner):
    """ERR high for every arrival inside the window less the guard band, low for every arrival
    outside it beyond the guard band, both directions, at least 8 arrivals inside and 8 outside;
    Q the value the function says."""
    r = results[cell]["flag"][corner]
    assert r["inside"] >= 8 and r["outside"] >= 8, r
    assert r["n_wrong"] == 0, r["wrong"]
    assert r["pass"]


@pytest.mark.parametrize("cell", FLAGGING)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flag_vectors_agree_with_model(results, cell, corner):
    r = results[cell]["sim"]["corners"][corner]
    assert results[cell]["sim"]["kind"] == "flag_vectors"
    assert r["cycles"] >= 200 and r["inside"] > 50, r
    assert r["mismatches"] == 0, r.get("first_detail")


@pytest.mark.parametrize("cell", FLAGGING)
def test_model_has_specify_and_setuphold(cell):
    """The library's module (lib/nudge_sc.v, where the specify block is written from the Liberty)."""
    text = (spec.ROOT / "lib" / "nudge_sc.v").read_text()
    module = re.search(rf"(?s)module {cell} \(.*?endmodule", text).group(0)
    block = re.search(r"(?s)specify(.*?)endspecify", module)
    assert block, f"{cell}: no specify block"
    assert "$setuphold(posedge CLK, posedge D" in block.group(1)
    assert "$setuphold(posedge CLK, negedge D" in block.group(1)
    assert re.search(r"\(posedge CLK => \(Q", block.group(1))
    assert "ERR" in block.group(1)


@pytest.mark.parametrize("cell", FLAGGING)
def test_inner_node_cut_fails_lvs_and_flag_test(damage_rows, cell):
    """A copy (build/damage, never committed) with the stated inner node cut: LVS and the flag
    test (tt) must both fail (the damage suite's row for that cut)."""
    node = spec.load(cell).spec["flag"]["cut_node"]
    row = damage.row_of(damage_rows, cell, "inner_cut", node)
    assert row["checks"].get("LVS") is True, row
    assert row["checks"].get("flag test") is True, row
