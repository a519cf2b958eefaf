"""The flip-flop benches proven on the kit's sky130_fd_sc_hd__dfxtp_1 at tt, against the kit's
Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib, 0.1 ns slews and 5 fF)."""
import pytest

CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def figures():
    from nudgeflops import flopbench
    from nudgeflops.spice import CORNERS
    netlist = flopbench.kit_cell_netlist(CELL)
    return flopbench.all_figures(netlist, CELL, CORNERS["tt"],
                                 flopbench.BUILD / "kit" / CELL / "test_tt")


def near(value, ref, rel=0.15):
    return abs(value - ref) <= rel * ref


def test_extraction_cached():
    from nudgeflops import flopbench
    first = flopbench.kit_cell_netlist(CELL)
    stamp = first.stat().st_mtime_ns
    assert flopbench.kit_cell_netlist(CELL) == first
    assert first.stat().st_mtime_ns == stamp
    text = first.read_text()
    assert text.count("\nC") > 50, "the netlist should carry the parasitic capacitances"


def test_clk_to_q(figures):
    assert near(figures["clk_to_q"]["rise_ps"], 335), figures["clk_to_q"]
    assert near(figures["clk_to_q"]["fall_ps"], 321), figures["clk_to_q"]


def test_clk_cap(figures):
    assert near(figures["clk_cap"]["rise_ff"], 1.88), figures["clk_cap"]
    assert near(figures["clk_cap"]["fall_ff"], 1.71), figures["clk_cap"]


def test_setup_hold(figures):
    for name, value in figures["setup_hold"].items():
        assert -300 < value < 500, (name, value)
    # a flop needs D before the edge longer than it needs it after
    sh = figures["setup_hold"]
    assert sh["setup_rise_ps"] + sh["hold_fall_ps"] > 0
    assert sh["setup_fall_ps"] + sh["hold_rise_ps"] > 0


def test_energy(figures):
    e = figures["energy"]
    assert 0 < e["d_idle_fj"] < e["d_toggle_fj"], e


def test_leakage(figures):
    for state in ("q0_nw", "q1_nw"):
        assert 0 < figures["leakage"][state] < 100, figures["leakage"]
