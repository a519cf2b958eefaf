"""The sizing loop, part 2 (nudgeflops/sizeloop.py): the search over a flop's widths.

- judge(): each bound one step past its limit fails and at its limit passes, for each term on
  its own (clock-to-Q rise and fall, setup rise and fall, area, the flag test); the worse
  clock-to-Q and the best trial with unequal inputs in both orders; missing or garbled figures
  are errors, never a pass.
- The loop on nudge_sc__dff_1 with a small trial count: interrupted (SIGINT to its process
  group, as Ctrl-C in a terminal) once a trial has finished, resumed by the same command from
  the cache, and run again with every candidate evaluated afresh: the same sizing.yaml and the
  same history.
- A trial whose extraction or simulation fails is written with its reason and the loop goes on.
- The committed sizings of nudge_sc__dff_1 and nudge_sc__dffsl_1: their CLK pin capacitance
  below their starting sizing's, both measured by evaluate() in this run, within the bounds,
  and their committed history and compare rows agreeing with this run's figures.
"""
import math
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from nudgeflops import compare, flow, sizeloop, sizing, spec

CASES = Path(__file__).parent / "cases"
REPORT = spec.ROOT / "reports" / "compare_dfxtp_1.md"
SIZED = ["nudge_sc__dff_1", "nudge_sc__dffsl_1"]   # the cells the loop has chosen a sizing for


# --- judge(): one step past each bound fails, at the bound passes ---------------------------------------
LIM = {"setup_bound_ps": 50.0, "clk_to_q_bound_ps": 600.0, "area_bound_um2": 43.792, "energy_weight": 0.25,
       "flagging": True, "flag_corners": ["ss", "tt"]}


def _res(rise=500.0, fall=450.0, setup_rise=True, setup_fall=True, area=43.792, flag=True,
         cap=(1.7, 1.6), energy=60.0, status="ok") -> dict:
    return {"status": status, "stage": None if status == "ok" else "simulate", "reason": "" if status == "ok" else "x",
            "key": "k", "figures": {"clk_to_q_rise_ps": rise, "clk_to_q_fall_ps": fall, "clk_cap_rise_ff": cap[0],
                                    "clk_cap_fall_ff": cap[1], "energy_idle_fj": energy, "energy_toggle_fj": 2 * energy,
                                    "area_um2": area, "setup": {"rise": {"pass": setup_rise}, "fall": {"pass": setup_fall}}},
            "flag": {"pass": flag, "n_wrong": 0 if flag else 3, "wrong": [] if flag else ["ss rise 100 ps: ERR low inside the window"],
                     "corners": {"tt": {"pass": True}, "ss": {"pass": flag}}}}


REF = _res()


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clk_to_q_one_ps_past_its_bound_fails_and_at_it_passes_for_each_edge(edge):
    """The edge under test is the slower one (the other 100 ps faster), so a bound that read the
    faster edge, or the mean, would pass the 1 ps case."""
    other = "fall" if edge == "rise" else "rise"
    for value, ok in ((600.0, True), (601.0, False)):
        v = sizeloop.judge(_res(**{edge: value, other: value - 100}), LIM, REF)
        assert v["feasible"] is ok, v
        assert (v["violations"]["clk_to_q"] > 0) is not ok
        if not ok:
            assert "clk-to-Q 601.0 ps > 600 ps" in v["reason"] and list(k for k, x in v["violations"].items() if x > 0) == ["clk_to_q"]


def test_the_worse_clk_to_q_is_the_larger_in_either_order():
    assert sizeloop.worst_clk_to_q_ps(_res(rise=500, fall=450)) == 500
    assert sizeloop.worst_clk_to_q_ps(_res(rise=450, fall=500)) == 500


@pytest.mark.parametrize("term", ["setup_rise", "setup_fall"])
def test_a_setup_failing_for_one_d_direction_alone_fails(term):
    v = sizeloop.judge(_res(**{term: False}), LIM, REF)
    assert not v["feasible"] and [k for k, x in v["violations"].items() if x > 0] == [term]
    assert ("rising" if term == "setup_rise" else "falling") in v["reason"]
    assert sizeloop.judge(_res(), LIM, REF)["feasible"]


def test_area_one_step_past_its_bound_fails_and_at_it_passes():
    assert sizeloop.judge(_res(area=43.792), LIM, REF)["feasible"]
    v = sizeloop.judge(_res(area=43.7921), LIM, REF)
    assert not v["feasible"] and [k for k, x in v["violations"].items() if x > 0] == ["area"]


def test_the_flag_test_failing_alone_fails_a_flagging_flop_and_is_no_term_of_a_plain_one():
    v = sizeloop.judge(_res(flag=False), LIM, REF)
    assert not v["feasible"] and [k for k, x in v["violations"].items() if x > 0] == ["flag"]
    assert "flag test: 3 wrong (ss rise 100 ps: ERR low inside the window)" in v["reason"]
    plain = {**LIM, "flagging": False, "flag_corners": []}
    assert "flag" not in sizeloop.judge(_res(flag=False), plain, REF)["violations"]


def _corner(ok: bool, n: int = 0) -> dict:
    return {"pass": ok, "n_wrong": n, "wrong": [f"fall {1550 + 50 * k} ps: ERR high outside the window" for k in range(n)],
            "inside": 22, "outside": 14, "flagged_ps": {"rise": [100, 1250], "fall": [0, 1600]}}


@pytest.mark.parametrize("tt, ss", [(True, False), (False, True)])
def test_the_flag_stage_fails_when_one_corner_alone_fails(tt, ss):
    """evaluate()'s flag stage over tt and ss (sizing.flag_summary): one corner failing and the
    other passing fails the stage, named with the corner; both passing passes."""
    s = sizing.flag_summary({"tt": _corner(tt, 0 if tt else 2), "ss": _corner(ss, 0 if ss else 2)})
    bad = "tt" if not tt else "ss"
    assert s["pass"] is False and s["n_wrong"] == 2 and all(w.startswith(f"{bad} fall") for w in s["wrong"])
    assert sizing.flag_summary({"tt": _corner(True), "ss": _corner(True)})["pass"] is True
    with pytest.raises(ValueError):
        sizing.flag_summary({})


def test_a_flag_test_that_misses_a_corner_of_the_spec_is_an_error():
    r = _res()
    del r["flag"]["corners"]["ss"]
    with pytest.raises(sizeloop.LoopError, match=r"covers \['tt'\], the spec states \['ss', 'tt'\]"):
        sizeloop.judge(r, LIM, REF)


def test_the_sizing_judged_at_tt_alone_fails_the_flag_test_at_both_corners():
    """The loop's choice when it judged tt only, on the 50 ps grid read at VDD/2 that the flag test
    was before issue 42 (tests/cases/sizing/): that test passed it at tt and failed it at ss. With
    the limits simulated and the edges located, its falling D is flagged past the window's end
    plus the guard at both corners; every other bound is met, so the flag term alone makes it
    infeasible."""
    import yaml
    name = "nudge_sc__dffsl_1"
    widths = yaml.safe_load((CASES / "sizing" / f"{name}_judged_at_tt_only.yaml").read_text())["widths_um"]
    res = sizing.evaluate(name, widths)
    assert res["status"] == "ok", res
    corners = res["flag"]["corners"]
    stated = spec.load(name).spec["flag"]["corners"]
    for c in ("tt", "ss"):
        assert corners[c]["pass"] is False, corners
        assert corners[c]["flagged_ps"]["fall"][1] > stated[c]["window_ps"][1] + stated[c]["guard_ps"], corners[c]
    start = sizing.evaluate(name, sizing.start(name))
    v = sizeloop.judge(res, sizeloop.limits(name), start)
    assert not v["feasible"] and [k for k, x in v["violations"].items() if x > 0] == ["flag"], v
    assert "tt fall" in v["reason"]


def test_a_sizing_that_fails_the_flag_test_at_ss_alone_is_infeasible_for_that_alone():
    """A trial of the loop (tests/cases/sizing/) whose flag test passes at tt and fails at ss
    (rising D at ss not flagged before the window's end less its guard): the flag stage fails on
    one corner, and the flag term alone makes it infeasible."""
    import yaml
    name = "nudge_sc__dffsl_1"
    widths = yaml.safe_load((CASES / "sizing" / f"{name}_fails_at_ss_only.yaml").read_text())["widths_um"]
    res = sizing.evaluate(name, widths)
    assert res["status"] == "ok", res
    corners = res["flag"]["corners"]
    assert corners["tt"]["pass"] is True and corners["ss"]["pass"] is False, corners
    stated = spec.load(name).spec["flag"]["corners"]["ss"]
    assert corners["ss"]["flagged_ps"]["rise"][1] < stated["window_ps"][1] - stated["guard_ps"], corners["ss"]
    start = sizing.evaluate(name, sizing.start(name))
    v = sizeloop.judge(res, sizeloop.limits(name), start)
    assert not v["feasible"] and [k for k, x in v["violations"].items() if x > 0] == ["flag"], v
    assert "ss rise" in v["reason"] and "tt " not in v["reason"]


def test_missing_or_garbled_figures_are_errors_never_a_pass():
    lose_flag = _res()
    del lose_flag["flag"]
    with pytest.raises(sizeloop.LoopError, match="without its flag test"):
        sizeloop.judge(lose_flag, LIM, REF)
    for key in ("clk_to_q_fall_ps", "clk_cap_rise_ff", "energy_idle_fj", "area_um2"):
        r = _res()
        del r["figures"][key]
        with pytest.raises(sizeloop.LoopError, match=f"no {key}"):
            sizeloop.judge(r, LIM, REF)
        r["figures"][key] = float("nan")
        with pytest.raises(sizeloop.LoopError, match="not a number"):
            sizeloop.judge(r, LIM, REF)
    r = _res()
    del r["figures"]["setup"]["fall"]
    with pytest.raises(sizeloop.LoopError, match="no setup verdict"):
        sizeloop.judge(r, LIM, REF)
    # a tool's failure is no verdict: infeasible, with its reason, and no objective
    v = sizeloop.judge(_res(status="error"), LIM, REF)
    assert v["feasible"] is False and v["objective"] is None and v["reason"].startswith("error at simulate")


def test_the_objective_is_clk_capacitance_and_energy_over_the_starts():
    v = sizeloop.judge(_res(cap=(1.5, 1.3), energy=45.0), LIM, REF)
    assert v["objective"] == pytest.approx((1.4 / 1.65) + 0.25 * (45.0 / 60.0))
    assert sizeloop.judge(REF, LIM, REF)["objective"] == pytest.approx(1.25)
    # rise and fall enter alike: swapped, the same objective
    assert sizeloop.judge(_res(cap=(1.3, 1.5), energy=45.0), LIM, REF)["objective"] == pytest.approx(v["objective"])


def _trial(n, objective, feasible=True):
    return {"trial": n, "verdict": {"feasible": feasible, "objective": objective}}


def test_the_best_trial_is_the_least_feasible_objective_in_either_order():
    a, b = _trial(1, 1.10), _trial(2, 1.05)
    assert sizeloop.best([a, b])["trial"] == 2 and sizeloop.best([b, a])["trial"] == 2
    lower_but_over = _trial(3, 0.90, feasible=False)
    assert sizeloop.best([a, lower_but_over, b])["trial"] == 2
    assert sizeloop.best([b, _trial(4, 1.05)])["trial"] == 2   # a tie: the earlier trial
    assert sizeloop.best([_trial(4, 1.05), b])["trial"] == 2
    with pytest.raises(sizeloop.LoopError, match="no trial meets the bounds"):
        sizeloop.best([lower_but_over, {"trial": 5, "verdict": {"feasible": False, "objective": None}}])


def test_the_search_space_keeps_ties_and_drawable_widths_up_to_the_start():
    name = "nudge_sc__dffsl_1"
    space = sizing.choices(name)
    start = sizing.start(name)
    covered = [d for _p, devs, _g in space for d in devs]
    assert sorted(covered) == sorted(start) and len(covered) == len(set(covered))
    for group in sizing.ties(name):
        assert any(devs == group for _p, devs, _g in space)
    for _p, devs, grid in space:
        assert grid == sorted(grid) and grid[-1] == min(start[d] for d in devs)
        assert 0.415 not in grid and all(w >= 0.36 for w in grid)


@pytest.mark.parametrize("old, new, message", [
    ("  clk_to_q_bound_ps: 435\n", "", "expected the keys"),
    ("  clk_to_q_bound_ps: 435\n", "  clk_to_q_bound_ps: fast\n", "clk_to_q_bound_ps must be a number"),
    ("  clk_to_q_bound_ps: 435\n", "  clk_to_q_bound_ps: 0\n", "clk_to_q_bound_ps must be above 0"),
    ("  area_bound_um2: 25.024\n", "  area_bound_um2: -1\n", "area_bound_um2 must be above 0"),
    ("  energy_weight: 0.25\n", "  energy_weight: -0.25\n", "energy_weight must be at least 0"),
    ("  energy_weight: 0.25\n", "  energy_weight: 0.25\n  speed_bound_ps: 3\n", "expected the keys"),
])
def test_a_bad_sizing_section_is_one_clear_error(tmp_path, old, new, message):
    name = "nudge_sc__dff_1"
    shutil.copytree(spec.CELLS / name, tmp_path / name)
    path = tmp_path / name / "spec.yaml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(spec.SpecError, match=message):
        spec.load(name, cells_dir=tmp_path)
    path.write_text(text)   # as committed: loads
    assert spec.load(name, cells_dir=tmp_path).spec["sizing"]["clk_to_q_bound_ps"] == 435


def test_a_history_file_that_is_cut_or_garbled_is_an_error(tmp_path):
    good = tmp_path / "h.csv"
    good.write_text("trial,status,stage,feasible,x\n0,ok,,yes,1\n")
    assert sizeloop.read_history(good) == [{"trial": "0", "status": "ok", "stage": "", "feasible": "yes", "x": "1"}]
    (tmp_path / "short.csv").write_text("trial,status,stage,feasible,x\n0,ok,,yes\n")
    with pytest.raises(sizeloop.LoopError, match="line 2 has 4 fields"):
        sizeloop.read_history(tmp_path / "short.csv")
    (tmp_path / "nohead.csv").write_text("0,ok,,yes,1\n")
    with pytest.raises(sizeloop.LoopError, match="no header"):
        sizeloop.read_history(tmp_path / "nohead.csv")
    with pytest.raises(sizeloop.LoopError, match="missing"):
        sizeloop.read_history(tmp_path / "none.csv")


# --- the loop: interrupted, resumed, and the same again from scratch -----------------------------------
LOOP_CELL, LOOP_TRIALS, LOOP_SEED = "nudge_sc__dff_1", 10, 7   # a batch of 8 (the start + 7 random), then 2 of TPE


def test_ctrl_c_loses_no_finished_trial_and_the_rerun_resumes_and_repeats(tmp_path, monkeypatch):
    """The loop's evaluations are kept in a cache folder of this test's own (sizing.BUILD set for
    the run, in the command's process and so in its workers), empty at the start: what the rerun
    reads back is what the interrupted run finished."""
    name = LOOP_CELL
    build = tmp_path / "sizing"
    cache = build / name / "cache"
    args = ["-j", "2", "size", name, "--trials", str(LOOP_TRIALS), "--seed", str(LOOP_SEED),
            "--out", str(tmp_path / "a"), "--report-dir", str(tmp_path / "a")]
    run = (f"import sys; from pathlib import Path; from nudgeflops import cli, sizing; "
           f"sizing.BUILD = Path({str(build)!r}); sys.exit(cli.main({args!r}))")
    proc = subprocess.Popen([sys.executable, "-c", run], cwd=spec.ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, start_new_session=True)
    polls = 0
    while not list(cache.glob("*.json")) and proc.poll() is None and polls < 3000:   # at most 10 min
        time.sleep(0.2)
        polls += 1
    assert proc.poll() is None and list(cache.glob("*.json")), "no trial finished before the loop ended"
    # a worker keeps its trial's file before it hands the result back; a Ctrl-C in between (a few
    # ms) finds no trial finished by the loop's account, and the history below would be empty by
    # timing alone. Two seconds later the first trial is finished in both, and the batch's other
    # evaluations (tens of seconds each) are still running when the Ctrl-C comes.
    time.sleep(2)
    assert proc.poll() is None, "the loop ended before the Ctrl-C"
    os.killpg(proc.pid, signal.SIGINT)     # Ctrl-C in a terminal: the whole foreground group
    text, _ = proc.communicate(timeout=600)
    assert proc.returncode == 130, text
    assert "interrupted:" in text and "the same command resumes" in text, text
    assert not (tmp_path / "a" / "sizing.yaml").exists()
    rows = sizeloop.read_history(tmp_path / "a" / f"{name}.csv")
    assert rows and all(r["status"] in ("ok", "rejected") for r in rows), rows
    finished = {int(r["trial"]) for r in rows}

    kept = {p.name for p in cache.glob("*.json")}
    assert len(kept) >= len(finished)

    # the same command again: the finished trials come from the cache, the rest are evaluated
    monkeypatch.setattr(sizing, "BUILD", build)
    lines = []
    resumed = sizeloop.size(name, LOOP_TRIALS, LOOP_SEED, out=tmp_path / "b", report_dir=tmp_path / "b", jobs=2,
                            progress=lines.append)
    cached = {rec["trial"] for rec in resumed["trials"] if rec["result"]["cached"]}
    assert finished <= cached, (finished, cached, lines)
    assert any(f"trial {t:3d}/{LOOP_TRIALS - 1} (cached)" in ln for t in finished for ln in lines)
    assert len(resumed["trials"]) == LOOP_TRIALS and [r["trial"] for r in resumed["trials"]] == list(range(LOOP_TRIALS))
    for r in rows:   # what the interrupted run wrote of a trial is what the resumed run has
        rec = resumed["trials"][int(r["trial"])]
        assert [r[k] for k in sizeloop.FIGURES] == [f"{rec['result']['figures'][k]:.4f}" for k in sizeloop.FIGURES]
        # its objective needs the start's figures: written once trial 0 had finished too
        assert r["objective"] in ("", f"{rec['verdict']['objective']:.5f}"), r

    # from scratch (nothing read from the cache, nothing kept): the same sizing and history
    fresh = sizeloop.size(name, LOOP_TRIALS, LOOP_SEED, out=tmp_path / "c", report_dir=tmp_path / "c", jobs=2,
                          cache=False, progress=lambda s: None)
    assert {p.name for p in cache.glob("*.json")} == {f"{rec['result']['key']}.json" for rec in resumed["trials"]
                                                      if rec["result"]["status"] != "error"}
    assert not any(rec["result"]["cached"] for rec in fresh["trials"])
    assert (tmp_path / "c" / "sizing.yaml").read_text() == (tmp_path / "b" / "sizing.yaml").read_text()
    assert (tmp_path / "c" / f"{name}.csv").read_text() == (tmp_path / "b" / f"{name}.csv").read_text()
    # the seed matters: another draws other candidates
    other = sizeloop.size(name, 2, LOOP_SEED + 1, out=tmp_path / "d", report_dir=tmp_path / "d", jobs=2,
                          progress=lambda s: None)
    assert other["trials"][1]["widths_um"] != fresh["trials"][1]["widths_um"]
    # what it chose is the least objective that meets the bounds, and the start (trial 0) meets them
    assert fresh["trials"][0]["widths_um"] == sizing.start(name) and fresh["trials"][0]["verdict"]["feasible"]
    objectives = [r["verdict"]["objective"] for r in fresh["trials"] if r["verdict"]["feasible"]]
    assert fresh["best"]["verdict"]["objective"] == min(objectives)
    text = (tmp_path / "c" / "sizing.yaml").read_text()
    assert f"--trials {LOOP_TRIALS} --seed {LOOP_SEED}" in text
    assert spec.check_widths("sizing.yaml", {d["name"]: d for d in spec.load(name).devices()},
                             fresh["best"]["widths_um"], complete=True) == fresh["best"]["widths_um"]
    assert (tmp_path / "c" / f"{name}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# --- a trial whose tools fail is written with its reason; the loop goes on -----------------------------
@pytest.mark.parametrize("tool, fake, stage, message", [
    ("ngspice", "fake_ngspice/fails_at", "simulate", "SimError: ngspice failed"),
    ("magic", "fake_magic/extract_fails_at", "extract", "MagicError: magic failed"),
])
def test_a_trial_whose_tool_fails_is_logged_and_the_loop_goes_on(tmp_path, monkeypatch, tool, fake, stage, message):
    """One worker, every candidate evaluated afresh: each trial runs one extraction with C and one
    ngspice deck (dff_1 has no flag test), so the second run of the tool is trial 1's."""
    name = LOOP_CELL
    (tmp_path / "count").mkdir()
    monkeypatch.setenv("PATH", f"{CASES / fake}:{os.environ['PATH']}")
    monkeypatch.setenv("NUDGE_FAKE_COUNT", str(tmp_path / "count"))
    monkeypatch.setenv("NUDGE_FAKE_FAIL_AT", "2")
    assert shutil.which(tool).startswith(str(CASES))
    lines = []
    res = sizeloop.size(name, 3, 5, out=tmp_path, report_dir=tmp_path, jobs=1, cache=False, progress=lines.append)
    status = [(r["trial"], r["result"]["status"], r["result"]["stage"]) for r in res["trials"]]
    assert status == [(0, "ok", None), (1, "error", stage), (2, "ok", None)], status
    failed = res["trials"][1]
    assert message in failed["result"]["reason"] and Path(failed["result"]["log"]).exists()
    assert failed["verdict"]["objective"] is None and not failed["verdict"]["feasible"]
    assert any(f"trial   1/2: error at {stage}" in ln for ln in lines), lines
    rows = sizeloop.read_history(tmp_path / f"{name}.csv")
    assert [r["status"] for r in rows] == ["ok", "error", "ok"]
    assert rows[1]["stage"] == stage and message in rows[1]["reason"] and rows[1]["objective"] == ""
    assert res["best"]["trial"] in (0, 2) and (tmp_path / "sizing.yaml").is_file()


def test_a_start_that_does_not_evaluate_stops_the_loop_with_one_line(tmp_path, monkeypatch):
    (tmp_path / "count").mkdir()
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice/fails_at'}:{os.environ['PATH']}")
    monkeypatch.setenv("NUDGE_FAKE_COUNT", str(tmp_path / "count"))
    monkeypatch.setenv("NUDGE_FAKE_FAIL_AT", "1")
    with pytest.raises(sizeloop.LoopError, match="the starting sizing did not evaluate"):
        sizeloop.size(LOOP_CELL, 1, 5, out=tmp_path, report_dir=tmp_path, jobs=1, cache=False, progress=lambda s: None)
    assert not (tmp_path / "sizing.yaml").exists()


def test_bad_loop_input_is_one_line_and_exit_2(tmp_path):
    for args, message in ((["size", "nudge_sc__clkinv_1"], "only the flops are sized"),
                          (["size", "nudge_sc__nokit_9"], "no cell"),
                          (["size", LOOP_CELL, "--trials", "0"], "--trials must be at least 1")):
        proc = subprocess.run([sys.executable, "-m", "nudgeflops", *args, "--out", str(tmp_path),
                               "--report-dir", str(tmp_path)], cwd=spec.ROOT, capture_output=True, text=True)
        assert proc.returncode == 2, (args, proc.stdout, proc.stderr)
        assert message in proc.stderr and len(proc.stderr.strip().splitlines()) == 1, proc.stderr


# --- the committed sizings --------------------------------------------------------------------------
@pytest.fixture(scope="module")
def measured():
    """evaluate() of each sized cell's start and of its committed sizing.yaml, in this run."""
    flow.build_all()
    out = {}
    for name in SIZED:
        cell = spec.load(name)
        out[name] = {"start": sizing.evaluate(name, cell.sizing(start=True)), "sized": sizing.evaluate(name, cell.sizing())}
    return out


@pytest.mark.parametrize("cell", SIZED)
def test_the_committed_sizing_cuts_clk_capacitance_below_the_start_within_the_bounds(measured, cell):
    """Both measured here (the start rebuilt from sizing_start.yaml, not read from a file). The
    sized cell's other checks are every cell's: DRC with both tools in both placements, LVS,
    vectors and the flag sweep at tt and ss (tests/test_cells.py), pin access
    (tests/test_pin_access.py), Liberty re-simulation (tests/test_liberty.py): they run on the
    cell `make` builds, which is this sizing."""
    start, sized = measured[cell]["start"], measured[cell]["sized"]
    assert start["status"] == "ok" and sized["status"] == "ok", (start, sized)
    assert spec.load(cell).sizing() != spec.load(cell).sizing(start=True)
    for edge in ("rise", "fall"):
        assert sized["figures"][f"clk_cap_{edge}_ff"] < start["figures"][f"clk_cap_{edge}_ff"], edge
    lim = sizeloop.limits(cell)
    v, v0 = sizeloop.judge(sized, lim, start), sizeloop.judge(start, lim, start)
    assert v["feasible"], v["reason"]
    assert v0["feasible"] and v["objective"] < v0["objective"]
    if lim["flagging"]:
        assert sized["flag"]["pass"] and sized["flag"]["n_wrong"] == 0


@pytest.mark.parametrize("cell", SIZED)
def test_the_committed_history_and_compare_rows_agree_with_this_run(measured, cell):
    """reports/sizing/<cell>.csv's chosen trial is sizing.yaml, with the figures evaluate() gives
    it here (to the CSV's rounding, 0.1 %); trial 0 is the start, likewise. The compare report
    (flopbench.py, an independent bench) has the sized cell's row and its start's within 2 %."""
    rows = sizeloop.read_history(sizeloop.REPORTS / f"{cell}.csv")
    cellspec = spec.load(cell)
    header = cellspec.sizing_file.read_text().splitlines()[:3]
    chosen = int(header[2].split("trial ", 1)[1].split(",", 1)[0])
    for row, widths, res in ((rows[chosen], cellspec.sizing(), measured[cell]["sized"]),
                             (rows[0], cellspec.sizing(start=True), measured[cell]["start"])):
        assert {d: float(row[f"W_{d}_um"]) for d in widths} == widths
        assert row["status"] == "ok" and row["feasible"] == "yes"
        for key in sizeloop.FIGURES:
            assert float(row[key]) == pytest.approx(res["figures"][key], rel=1e-3), (cell, row["trial"], key)
    objectives = [float(r["objective"]) for r in rows if r["feasible"] == "yes"]
    assert float(rows[chosen]["objective"]) == min(objectives)
    assert (sizeloop.REPORTS / f"{cell}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    text = REPORT.read_text().split("### tt ", 1)[1].split("###", 1)[0]
    for label, res in ((cell, measured[cell]["sized"]), (cell + compare.START, measured[cell]["start"])):
        line = next(ln for ln in text.splitlines() if ln.startswith(f"| {label} |"))
        cols = [c.strip() for c in line.strip("|").split("|")]
        cq, cap = [float(x) for x in cols[3].split("/")], [float(x) for x in cols[6].split("/")]
        f = res["figures"]
        assert cq == pytest.approx([f["clk_to_q_rise_ps"], f["clk_to_q_fall_ps"]], rel=0.02), (label, cq)
        assert cap == pytest.approx([f["clk_cap_rise_ff"], f["clk_cap_fall_ff"]], rel=0.02), (label, cap)
    assert not math.isclose(float(rows[chosen]["clk_cap_rise_ff"]), float(rows[0]["clk_cap_rise_ff"]))
