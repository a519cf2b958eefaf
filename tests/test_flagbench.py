"""The flag test's verdict and edge search (nudgeflops/flagbench.py, issue 42) on made-up
sweeps: no simulator. Each rule of the verdict just past its limit fails and just inside passes,
for each side of the window, each direction and each kind of wrong value (the other level, or
no logic level); an edge that lies between two grid points is located and judged.

A "sweeper" here is a function of the arrival (FakeSweeper): the flop's ERR and Q at the strobe
as the test would read them from ngspice, with edges placed where a case needs them.
"""
import pytest

from nudgeflops import flagbench
from nudgeflops.spice import SimError

VDD = 1.8
WINDOW, GUARD, CAPTURE, RES = (100.0, 1000.0), 50.0, 80.0, 5.0
START, END = WINDOW
FLAG = {"sweep_ps": [-400, 1400], "resolution_ps": RES,
        "corners": {"tt": {"window_ps": list(WINDOW), "guard_ps": GUARD, "capture_ps": CAPTURE, "step_ps": 50}}}


def _row(direction, a, err, q):
    """One arrival as the sweeper returns it: levels (1, 0, None) and the volts behind them."""
    new = 1 if direction == "rise" else 0
    volts = lambda lv: VDD * (0.5 if lv is None else lv)
    return {"arrival_ps": a, "direction": direction, "new": new, "err": err, "q": q,
            "err_v": volts(err), "q_v": volts(q)}


class FakeSweeper:
    """A flop as a function of the arrival, per direction: ERR high for arrivals in [on, off], no
    logic level for ``mid_on`` ps before ``on`` and ``mid_off`` ps after ``off``, low elsewhere;
    Q the new value up to ``cap``, no logic level for ``q_mid`` ps after it, the old value later.
    ``faulty``: the direction that takes ``fault`` (other values of these); the other one is the
    good flop. Counts its turns."""
    cell = "fake"
    GOOD = {"on": START, "off": END, "mid_on": 0.0, "mid_off": 0.0, "cap": CAPTURE, "q_mid": 0.0}

    def __init__(self, faulty=None, **fault):
        self.shape = {d: dict(self.GOOD, **(fault if d == faulty or faulty == "both" else {}))
                      for d in ("rise", "fall")}
        self.turns = 0

    def at(self, d, a):
        s = self.shape[d]
        if s["on"] <= a <= s["off"]:
            err = 1
        elif s["on"] - s["mid_on"] <= a < s["on"] or s["off"] < a <= s["off"] + s["mid_off"]:
            err = None
        else:
            err = 0
        new = 1 if d == "rise" else 0
        q = new if a <= s["cap"] else (None if a <= s["cap"] + s["q_mid"] else 1 - new)
        return _row(d, a, err, q)

    def run(self, points):
        self.turns += 1
        return [self.at(d, a) for d, a in points]


def _judge(rows):
    return flagbench.judge(rows, WINDOW, GUARD, CAPTURE, RES)


def _test(faulty=None, **fault):
    return flagbench.judged_sweep(FakeSweeper(faulty, **fault), FLAG, "tt")


def test_a_flop_that_meets_the_window_passes():
    v = _test()
    assert v["pass"] and v["n_wrong"] == 0, v["wrong"]
    assert v["inside"] >= 8 and v["outside"] >= 8


# --- each rule at its own limit, each side, each direction, each wrong value ----------------------
# (a rule holds at its limit itself: the limits are among the arrivals the test simulates)
IN_LO, IN_HI, OUT_LO, OUT_HI = START + GUARD, END - GUARD, START - GUARD, END + GUARD
Q_LO, Q_HI = CAPTURE - GUARD, CAPTURE + GUARD

CASES = [
    # (name, fault that just breaks the rule at its limit, fault that just keeps it, words of the wrong)
    ("ERR low at the window's start plus the guard", {"on": IN_LO + 1}, {"on": IN_LO}, "ERR low"),
    ("ERR no level at the window's start plus the guard", {"on": IN_LO + 1, "mid_on": 10}, {"on": IN_LO, "mid_on": 10}, "ERR no logic level"),
    ("ERR low at the window's end less the guard", {"off": IN_HI - 1}, {"off": IN_HI}, "ERR low"),
    ("ERR no level at the window's end less the guard", {"off": IN_HI - 1, "mid_off": 10}, {"off": IN_HI, "mid_off": 10}, "ERR no logic level"),
    ("ERR high at the window's start less the guard", {"on": OUT_LO}, {"on": OUT_LO + 1}, "ERR high"),
    ("ERR no level at the window's start less the guard", {"on": OUT_LO + 10, "mid_on": 10}, {"on": OUT_LO + 10, "mid_on": 9}, "ERR no logic level"),
    ("ERR high at the window's end plus the guard", {"off": OUT_HI}, {"off": OUT_HI - 1}, "ERR high"),
    ("ERR no level at the window's end plus the guard", {"off": OUT_HI - 10, "mid_off": 10}, {"off": OUT_HI - 10, "mid_off": 9}, "ERR no logic level"),
    ("Q old at the capture point less the guard", {"cap": Q_LO - 1}, {"cap": Q_LO}, "missed a value"),
    ("Q no level at the capture point less the guard", {"cap": Q_LO - 1, "q_mid": 10}, {"cap": Q_LO, "q_mid": 10}, "missed a value"),
    ("Q new at the capture point plus the guard", {"cap": Q_HI}, {"cap": Q_HI - 1}, "took a value"),
    ("Q no level at the capture point plus the guard", {"cap": Q_HI - 10, "q_mid": 10}, {"cap": Q_HI - 10, "q_mid": 9}, "took a value"),
]


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("name, past, inside, words", CASES, ids=[c[0] for c in CASES])
def test_each_rule_fails_just_past_its_limit_and_passes_just_inside(direction, name, past, inside, words):
    """One direction breaks the rule by 1 ps (or its value there is no logic level), the other
    direction is the good flop: the test fails and names that direction alone. The same fault
    1 ps short of the limit passes (no grid point lies within 1 ps of these: the limits are
    simulated, and each edge is located to the resolution)."""
    v = _test(direction, **past)
    assert not v["pass"], (name, v)
    assert any(words in w for w in v["wrong"]), (name, v["wrong"])
    assert all(w.startswith(direction) for w in v["wrong"]), v["wrong"]
    ok = _test(direction, **inside)
    assert ok["pass"] and ok["n_wrong"] == 0, (name, ok["wrong"])


# --- edges: located to the resolution, inside a guard band -----------------------------------------
def _rows(points, shape=None):
    f = FakeSweeper(**(shape or {}))
    return f.run([(d, a) for d in ("rise", "fall") for a in points])


GRID_AND_LIMITS = sorted(set(flagbench.arrivals(FLAG, "tt")) | set(flagbench.limits(FLAG["corners"]["tt"])))


def test_an_edge_wider_than_the_resolution_fails_and_one_at_it_passes():
    """The grid and the limits alone leave ERR's end between 1000 and 1050 ps (it ends at 1003):
    not located, a fail. With the arrivals 1000 and 1005 (5 ps, the resolution) it passes."""
    shape = {"faulty": "both", "off": END + 3}
    v = _judge(_rows(GRID_AND_LIMITS, shape))
    assert not v["pass"] and any("not located to 5 ps" in w for w in v["wrong"]), v["wrong"]
    v = _judge(_rows(sorted(set(GRID_AND_LIMITS) | {START - 5, END + 5, CAPTURE, CAPTURE + 5}), shape))
    assert v["pass"], v["wrong"]
    v = _judge(_rows(sorted(set(GRID_AND_LIMITS) | {START - 5, END + 5.5, CAPTURE, CAPTURE + 5}), shape))
    assert not v["pass"] and any("not located to 5 ps" in w for w in v["wrong"]), v["wrong"]


def test_an_edge_that_straddles_a_guard_limit_fails_and_one_inside_passes():
    """Without the limit itself among the arrivals (a bare grid), an edge located to the
    resolution across the limit is undecided: a fail. The same width inside the band passes."""
    pts = [a for a in GRID_AND_LIMITS if a != OUT_HI] + [START - 5, CAPTURE, CAPTURE + 5]
    shape = {"faulty": "both", "off": OUT_HI - 2}
    v = _judge(_rows(sorted(set(pts) | {OUT_HI - 2, OUT_HI + 2}), shape))
    assert not v["pass"] and any("edge outside the guard band" in w for w in v["wrong"]), v["wrong"]
    shape = {"faulty": "both", "off": OUT_HI - 4}
    v = _judge(_rows(sorted(set(pts) | {OUT_HI - 4, OUT_HI}), shape))
    assert v["pass"], v["wrong"]


def test_an_edge_of_q_outside_its_band_fails():
    """Q's edge bracketed to the resolution across the capture point plus the guard (an arrival
    list without that limit): undecided, a fail on the edge alone."""
    pts = [a for a in GRID_AND_LIMITS if a != Q_HI] + [START - 5, END + 5, CAPTURE, CAPTURE + 5, Q_HI - 4, Q_HI + 1]
    v = _judge(_rows(sorted(set(pts)), {"faulty": "rise", "cap": Q_HI - 3}))
    assert not v["pass"] and v["wrong"] == ["rise: Q high at 126 ps, low at 131 ps: edge outside the guard band"], v["wrong"]


@pytest.mark.parametrize("count, ok", [(7, False), (8, True)])
@pytest.mark.parametrize("side", ["inside", "outside"])
def test_at_least_eight_arrivals_inside_and_outside(count, ok, side):
    n_in, n_out = (count, 8) if side == "inside" else (8, count)
    inside = [IN_LO + k * (IN_HI - IN_LO) / (n_in - 1) for k in range(n_in)]
    outside = [OUT_HI + k * 10 for k in range(n_out)]
    rows = _rows(sorted(set(inside) | set(outside)))
    v = flagbench.judge(rows, WINDOW, GUARD, CAPTURE, 1000)
    assert (v["inside"], v["outside"]) == (n_in, n_out)
    assert v["n_wrong"] == 0 and v["pass"] is ok, v


def test_flagged_range_is_the_least_and_greatest_flagged_arrival_in_either_order():
    rows = _rows([OUT_LO, 300.0, 500.0, 700.0, OUT_HI], {"faulty": "fall", "on": 400, "off": 600})
    for order in (rows, list(reversed(rows))):
        v = _judge(order)
        assert v["flagged_ps"] == {"rise": [300.0, 700.0], "fall": [500.0, 500.0]}


@pytest.mark.parametrize("volts, lv", [(0.2 * VDD, 0), (0.2 * VDD + 1e-4, None), (0.8 * VDD - 1e-4, None),
                                       (0.8 * VDD, 1), (0.0, 0), (VDD, 1)])
def test_logic_levels_at_20_and_80_percent(volts, lv):
    assert flagbench.level(volts, VDD) == lv


# --- the edge search on a flop whose edges lie between the grid's points ---------------------------
@pytest.mark.parametrize("off, ok", [(OUT_HI - 1, True), (OUT_HI + 1, False)])
def test_an_edge_between_grid_points_is_found_each_side_of_the_guard_limit(off, ok):
    """ERR's end 1 ps short of the window's end plus the guard passes, 1 ps past it fails,
    though no grid point (50 ps apart) lies between them; the edge is located to 5 ps."""
    v = _test("fall", off=off)
    assert v["pass"] is ok, v["wrong"]
    ends = [b for a, b, la, lb in v["err_edges"]["fall"] if la == 1]
    assert all(b - a <= RES for a, b, *_ in v["err_edges"]["fall"]), v["err_edges"]
    assert off < ends[-1] <= off + RES


def test_no_logic_level_after_the_end_counts_as_part_of_the_edge():
    """ERR high to 990 ps, then 70 ps at no logic level: low from 1061 ps, past the window's end
    plus the guard (1050): fails, naming a value that is no logic level; 59 ps passes."""
    v = _test("both", off=990, mid_off=70)
    assert not v["pass"] and any("no logic level" in w and "outside" in w for w in v["wrong"]), v["wrong"]
    v = _test("both", off=990, mid_off=59)
    assert v["pass"], v["wrong"]


def test_the_edge_search_is_bounded_by_a_count_and_fails_when_it_is_not_enough():
    s = FakeSweeper("both", on=START + 3, off=END - 7)
    pts = flagbench.arrivals(FLAG, "tt")
    rows = s.run([(d, a) for d in ("rise", "fall") for a in pts])
    with pytest.raises(SimError, match="not located"):
        flagbench.locate(s, rows, RES, 1)
    done = flagbench.locate(s, rows, RES, flagbench.rounds_for(pts, RES))
    assert not flagbench.brackets(done, RES)


def test_the_test_simulates_the_limits_of_each_rule():
    s = FakeSweeper()
    v = flagbench.judged_sweep(s, FLAG, "tt")
    seen = {r["arrival_ps"] for r in v["results"]}
    assert set(flagbench.limits(FLAG["corners"]["tt"])) <= seen


def test_propose_covers_the_stretch_without_a_logic_level():
    """A window proposed from measured edges holds on the flop it was measured on (with the
    margin to spare), its end covering ERR's stretch at no logic level."""
    s = FakeSweeper()
    s.shape = {"rise": dict(FakeSweeper.GOOD, on=120, off=900, cap=90),
               "fall": dict(FakeSweeper.GOOD, on=80, off=960, mid_off=60, cap=70)}
    flag = {**FLAG, "sweep_ps": [-400, 1400]}
    rows = s.run([(d, a) for d in ("rise", "fall") for a in range(-400, 1401, 25)])
    rows = flagbench.locate(s, rows, RES, 8)
    edges = {d: flagbench._edges_of(rows, d) for d in ("rise", "fall")}
    p = flagbench.propose(edges, margin_ps=RES)
    lo, hi = p["window_ps"]
    assert lo - p["guard_ps"] <= 80 - RES and lo + p["guard_ps"] >= 120 + RES
    assert hi - p["guard_ps"] <= 900 and hi + p["guard_ps"] >= 960 + 60 + RES
    c = {"window_ps": p["window_ps"], "guard_ps": p["guard_ps"], "capture_ps": p["capture_ps"], "step_ps": 50}
    v = flagbench.judged_sweep(s, {**flag, "corners": {"tt": c}}, "tt")
    assert v["pass"], v["wrong"]


def test_an_island_of_err_between_two_grid_points_is_a_listed_miss():
    """ERR high for falling D from 1210 to 1230 ps (outside the window beyond the guard, between
    the grid's 1200 and 1250, both low) on a flop that is right everywhere else: no arrival the
    test simulates lands on it, so it passes. A miss of the test, kept as a case
    and listed in reports/unmet.md (the row "the flag test sees every arrival")."""
    class Island(FakeSweeper):
        def at(self, d, a):
            r = super().at(d, a)
            if d == "fall" and 1210 <= a <= 1230:
                r.update(err=1, err_v=VDD)
            return r
    v = flagbench.judged_sweep(Island(), FLAG, "tt")
    if v["pass"]:
        from pathlib import Path
        unmet = (Path(__file__).resolve().parent.parent / "reports" / "unmet.md").read_text()
        assert "| the flag test sees every arrival |" in unmet
    else:
        assert any("fall 12" in w for w in v["wrong"]), v["wrong"]


@pytest.mark.parametrize("sweep, ok", [([Q_LO, OUT_HI], True), ([Q_LO + 1, OUT_HI], False),
                                       ([Q_LO, OUT_HI - 1], False)])
def test_a_limit_outside_the_sweep_range_is_no_verdict_and_no_spec(sweep, ok):
    """A rule whose limit lies outside the sweep range cannot be judged there: the test refuses to
    run (never a pass), and spec.yaml's check refuses such a flag section; the range that holds
    every limit, ends included, is accepted."""
    from pathlib import Path
    from nudgeflops import spec
    flag = {**FLAG, "sweep_ps": sweep,
            "corners": {"tt": {**FLAG["corners"]["tt"], "step_ps": 10}}}
    full = {"valid": "v", "clears": "c", "period_ps": 2500, "high_ps": 1250, "strobe_ps": 1200,
            "slew_ps": 100, "load_ff": 5, **flag}
    if ok:
        assert flagbench.judged_sweep(FakeSweeper(), flag, "tt")["n_wrong"] == 0
        spec.check_flag(Path("spec.yaml"), full)
    else:
        with pytest.raises(SimError, match="outside its sweep range"):
            flagbench.judged_sweep(FakeSweeper(), flag, "tt")
        with pytest.raises(spec.SpecError, match="must hold the window's ends"):
            spec.check_flag(Path("spec.yaml"), full)
