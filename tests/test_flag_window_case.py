"""Issue 42's case (tests/fixtures/c-flag-window, a copy of shared/cases/c-flag-window): two decks
on the C extractions of nudge_sc__dffsl_1 (tt) and nudge_sc__dffcn_1 (ss) at 097ec05, D arrivals
10 ps apart around the windows those cells stated then. Each deck is run as the case says
(`sed "s|PDK_ROOT|$PDK_ROOT|" sweep.sp > run.sp && ngspice -b run.sp`, in a copy under build/),
its arrivals, strobe and measures read back from the deck and the log this run wrote, and:

- judged (flagbench.judge) against the windows stated at 097ec05
  (tests/cases/flag_window/windows_097ec05.yaml): the faults the issue names are found;
- the library's own flag test (flagbench.run_test: grid, limits, edges located to 5 ps) on the
  case's extraction against those windows fails for the same direction and edge;
- judged against the windows spec.yaml states now: the dffsl_1 extraction (the sizing the loop
  chose before the flag test located edges) still breaks its window; the dffcn_1 extraction
  (the cell as it is, layout unchanged) meets the window stated now at every arrival of the deck.
"""
import os
import re
import shutil
from pathlib import Path

import pytest
import yaml

from nudgeflops import flagbench, flow, spec, spice

ROOT = Path(__file__).resolve().parent
CASE = ROOT / "fixtures" / "c-flag-window"
OLD = yaml.safe_load((ROOT / "cases" / "flag_window" / "windows_097ec05.yaml").read_text())
DECKS = {"dffsl_1_tt": ("nudge_sc__dffsl_1", "tt"), "dffcn_1_ss": ("nudge_sc__dffcn_1", "ss")}


def _pwl(text: str) -> list[tuple[float, float]]:
    nums = [float(x) for x in text.split()]
    if len(nums) % 2:
        raise ValueError(f"odd PWL: {text}")
    return list(zip(nums[::2], nums[1::2]))


def read_deck(deck: str) -> dict:
    """The deck's corner, VDD, cell, CLK rising edges (50 % points, s), each D copy's direction and
    arrival (ps from the second rising edge) and the strobe of every measure. Anything it cannot
    read raises: a deck that is not understood is never judged."""
    lib = re.search(r"(?m)^\.lib\s+\S+\s+(\w+)\s*$", deck)
    vdd = re.search(r"(?m)^VDD\s+VPWR\s+0\s+([-+0-9.eE]+)\s*$", deck)
    clk = re.search(r"(?m)^VCLK\s+CLK\s+0\s+PWL\(([^)]*)\)", deck)
    if not (lib and vdd and clk):
        raise ValueError("deck: no .lib corner, VDD or VCLK PWL line")
    vdd = float(vdd.group(1))
    pts = _pwl(clk.group(1))
    rising = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 == 0 and v1 == vdd]
    if len(rising) < 2:
        raise ValueError("deck: fewer than two rising CLK edges")
    edge = rising[1]
    copies = {}
    for name, body in re.findall(r"(?m)^VD(\d+_[01])\s+D\1\s+0\s+PWL\(([^)]*)\)", deck):
        p = _pwl(body)
        if len(p) != 3 or p[0][1] != p[1][1] or p[2][1] == p[1][1]:
            raise ValueError(f"deck: D{name} is not one ramp: {body}")
        copies[name] = {"direction": "rise" if p[2][1] > p[1][1] else "fall",
                        "arrival_ps": round(((p[1][0] + p[2][0]) / 2 - edge) * 1e12, 3)}
    strobes = {m: float(t) for m, t in re.findall(r"(?m)^\.meas\s+tran\s+([eq]\d+_[01])\s+FIND\s+v\(\w+\)\s+AT=(\S+)", deck)}
    cells = set(re.findall(r"(?m)^X\S+\s.*\s(\S+)\s*$", deck))
    if not copies or len(cells) != 1:
        raise ValueError("deck: no D copies, or not one cell")
    for name in copies:
        if f"e{name}" not in strobes or f"q{name}" not in strobes:
            raise ValueError(f"deck: no Q or ERR measure of copy {name}")
    at = {round((t - edge) * 1e12, 3) for t in strobes.values()}
    if len(at) != 1:
        raise ValueError(f"deck: measures at several strobes {sorted(at)}")
    return {"corner": lib.group(1), "vdd": vdd, "cell": cells.pop(), "copies": copies, "strobe_ps": at.pop()}


def run_case(folder: str) -> tuple[dict, list[dict]]:
    """Run one deck of the case in build/cases/c-flag-window/<folder>/ (emptied first) and read the
    log that run wrote: the rows flagbench.judge takes (levels at the corner's VDD)."""
    work = flow.BUILD / "cases" / "c-flag-window" / folder
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(CASE / folder, work)
    deck = (work / "sweep.sp").read_text().replace("PDK_ROOT", os.environ["PDK_ROOT"])
    info = read_deck(deck)
    log = spice.run(deck, work, "run")      # writes run.sp and run.log there, as the case's command
    m = spice.measures(log)
    rows = []
    for name, c in info["copies"].items():
        if f"e{name}" not in m or f"q{name}" not in m:
            raise AssertionError(f"{folder}: ngspice printed no e{name} / q{name}; see {work}")
        new = 1 if c["direction"] == "rise" else 0
        rows.append({**c, "new": new, "err_v": m[f"e{name}"], "q_v": m[f"q{name}"],
                     "err": flagbench.level(m[f"e{name}"], info["vdd"]), "q": flagbench.level(m[f"q{name}"], info["vdd"])})
    return info, rows


@pytest.fixture(scope="module")
def case_runs():
    return {folder: run_case(folder) for folder in DECKS}


def _faults(verdict: dict, kind: str) -> set:
    return {(d, float(a)) for d, a in re.findall(rf"^(rise|fall) ([-0-9.]+) ps: {kind}", "\n".join(verdict["wrong"]), re.M)}


def _judge(rows, c, resolution):
    return flagbench.judge(rows, tuple(c["window_ps"]), c["guard_ps"], c["capture_ps"], resolution)


@pytest.mark.parametrize("folder", list(DECKS))
def test_the_decks_are_the_cells_under_their_own_flag_conditions(case_runs, folder):
    info, rows = case_runs[folder]
    cell, corner = DECKS[folder]
    flag = spec.load(cell).spec["flag"]
    assert (info["cell"], info["corner"]) == (cell, corner)
    assert info["vdd"] == spice.CORNERS[corner].vdd and info["strobe_ps"] == flag["strobe_ps"]
    assert len(rows) == 26 if folder == "dffsl_1_tt" else len(rows) == 16


def test_dffsl_1_tt_breaks_the_window_stated_at_097ec05_past_its_guard(case_runs):
    """Falling D flagged at 1460, 1470 and 1480 ps, past 1350 + 105 ps: found, with the edge
    (1480 high, 1490 low) outside the guard band; rising D is quiet throughout."""
    _info, rows = case_runs["dffsl_1_tt"]
    v = _judge(rows, OLD["nudge_sc__dffsl_1"]["tt"], 10)
    assert _faults(v, "ERR high") == {("fall", 1460.0), ("fall", 1470.0), ("fall", 1480.0)}, v["wrong"]
    assert any("fall: ERR high at 1480 ps, low at 1490 ps: edge outside the guard band" == w for w in v["wrong"]), v["wrong"]
    assert not [w for w in v["wrong"] if w.startswith("rise")]


def test_dffcn_1_ss_misses_rising_d_inside_the_window_stated_at_097ec05(case_runs):
    """Rising D at -843 .. -813 ps, inside -948 + 105 ps, not flagged: found."""
    _info, rows = case_runs["dffcn_1_ss"]
    v = _judge(rows, OLD["nudge_sc__dffcn_1"]["ss"], 10)
    assert _faults(v, "ERR low") == {("rise", -843.0), ("rise", -833.0), ("rise", -823.0), ("rise", -813.0)}, v["wrong"]
    assert not [w for w in v["wrong"] if w.startswith("fall")]


@pytest.mark.parametrize("folder, side", [("dffsl_1_tt", "fall"), ("dffcn_1_ss", "rise")])
def test_the_flag_test_finds_the_same_faults_on_the_case_extractions(folder, side):
    """The library's flag test (grid, limits, edges to 5 ps) on the case's own extraction, under
    the windows stated at 097ec05: it fails, for the direction the case names, at the same edge."""
    cell, corner = DECKS[folder]
    flag = dict(spec.load(cell).spec["flag"])
    flag["corners"] = {corner: OLD[cell][corner]}
    work = flow.BUILD / "cases" / "c-flag-window" / f"{folder}_flagtest"
    shutil.rmtree(work, ignore_errors=True)
    net = next((CASE / folder).glob("*.c.spice"))
    v = flagbench.run_test(net, cell, spice.CORNERS[corner], work, flag)
    assert not v["pass"]
    c = OLD[cell][corner]
    limit = c["window_ps"][1] + c["guard_ps"] if side == "fall" else c["window_ps"][0] + c["guard_ps"]
    kind = "ERR high" if side == "fall" else "ERR low"
    assert (side, float(limit)) in _faults(v, kind), v["wrong"]


def test_the_dffsl_1_case_breaks_the_window_stated_now(case_runs):
    """The sizing the loop chose before the flag test located its edges breaks the tt window
    spec.yaml states now as well (the loop was run again: README, the sizing loop part 2)."""
    _info, rows = case_runs["dffsl_1_tt"]
    c = spec.load("nudge_sc__dffsl_1").spec["flag"]["corners"]["tt"]
    v = _judge(rows, c, 10)
    assert _faults(v, "ERR high") and not v["pass"], v["wrong"]


def test_the_dffcn_1_case_meets_the_window_stated_now(case_runs):
    """The dffcn_1 extraction of the case is the cell as it is (its layout did not change): every
    arrival of the deck meets the ss window spec.yaml states now, and each ERR edge in the deck
    lies inside a guard band."""
    _info, rows = case_runs["dffcn_1_ss"]
    c = spec.load("nudge_sc__dffcn_1").spec["flag"]["corners"]["ss"]
    v = _judge(rows, c, 10)
    assert v["n_wrong"] == 0, v["wrong"]


def test_a_deck_without_a_measure_or_with_a_garbled_ramp_is_not_read():
    deck = (CASE / "dffsl_1_tt" / "sweep.sp").read_text()
    read_deck(deck)
    with pytest.raises(ValueError, match="no Q or ERR measure"):
        read_deck(re.sub(r"(?m)^\.meas tran e3_1 .*\n", "", deck))
    with pytest.raises(ValueError, match="not one ramp"):
        read_deck(deck.replace("VD2_0 D2_0 0 PWL(0 0 4.8775e-09 0 5.0025e-09 1.8)", "VD2_0 D2_0 0 PWL(0 0 4.8775e-09 0.9 5.0025e-09 1.8)"))
    with pytest.raises(ValueError, match="several strobes"):
        read_deck(deck.replace(".meas tran e5_0 FIND v(E5_0) AT=5.8e-09", ".meas tran e5_0 FIND v(E5_0) AT=5.9e-09"))
