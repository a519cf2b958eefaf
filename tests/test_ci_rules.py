"""The rules CI lives by (issue 12): shared files written whole by parallel workers, a hung or
crashed tool is an error and never a verdict, nothing is skipped, one list of unmet figures, a
wrong kit name is one clear line."""
import json
import multiprocessing
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import damage
from nudgeflops import files, flow, spec, tech

ROOT = spec.ROOT
CASES = Path(__file__).parent / "cases"
STAGES_PER_WORKER = 40


# --- atomic shared writes ---------------------------------------------------------------------
def _record_many(build: str, worker: int) -> None:
    flow.BUILD = Path(build)   # this worker's view of build/ (a fresh process under spawn)
    for k in range(STAGES_PER_WORKER):
        flow.record_time("nudge_sc__race_1", f"w{worker}_s{k:02d}", 1.0 + worker + k / 100)


def test_eight_processes_recording_times_for_one_cell_keep_every_stage(tmp_path):
    """8 processes add stages to build/timing/<cell>.json at once: the file is valid JSON and
    holds all 8 x 40 stages (read-modify-write under a lock, replaced atomically)."""
    ctx = multiprocessing.get_context("spawn")
    procs = [ctx.Process(target=_record_many, args=(str(tmp_path), w)) for w in range(8)]
    for p in procs:
        p.start()
    for p in procs:
        p.join(120)
        assert p.exitcode == 0
    data = json.loads((tmp_path / "timing" / "nudge_sc__race_1.json").read_text())
    assert len(data) == 8 * STAGES_PER_WORKER
    assert data["w7_s39"] == round(1.0 + 7 + 0.39, 2)
    assert not list((tmp_path / "timing").glob("*.tmp")), "a temporary file was left behind"


def _write_many(path: str, worker: int) -> None:
    text = json.dumps({"worker": worker, "rows": list(range(5000))})
    for _ in range(50):
        files.write_atomic(Path(path), text)


def test_atomic_writes_never_show_half_a_file(tmp_path):
    """Four writers replace one file while this process reads it: every read is a whole file."""
    path = tmp_path / "shared.json"
    files.write_atomic(path, json.dumps({"worker": -1, "rows": []}))
    ctx = multiprocessing.get_context("spawn")
    procs = [ctx.Process(target=_write_many, args=(str(path), w)) for w in range(4)]
    for p in procs:
        p.start()
    reads = 0
    while any(p.is_alive() for p in procs) or reads < 10:
        json.loads(path.read_text())   # raises on a torn file
        reads += 1
    for p in procs:
        p.join(120)
        assert p.exitcode == 0


# --- a hung or crashed simulator is an error of the suite, never a catch ------------------------
TAP_CASE = ("nudge_sc__tap_1", "contact", "nsubdiffcont")   # caught by the tap's DC test in ngspice


@pytest.fixture(scope="module")
def tap_built():
    flow.build_all([flow.TAP])


@pytest.mark.parametrize("fake, error", [("crash", "SimError"), ("hang", "ToolHung")])
def test_broken_simulator_in_a_damage_case_is_an_error_not_a_catch(tap_built, monkeypatch, fake, error):
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice' / fake}:{os.environ['PATH']}")
    monkeypatch.setenv("NUDGE_HUNG_TOOL_S", "3")
    assert tech.require_tool("ngspice").startswith(str(CASES))
    row = damage.guarded_case(*TAP_CASE)
    assert row["checks"] == {}, row                 # no verdict was drawn
    assert row["error"].startswith(error), row
    v = damage.verdict([row])
    assert v["errors"] == [row]                      # the suite fails on it
    assert "ERROR" in damage.write_report([row], damage.run_folder("broken_sim_report") / "damage.md").read_text()


def test_same_damage_with_the_real_simulator_is_caught(damage_rows):
    """Just inside: the same case with ngspice as installed (the damage suite's row) is caught
    by its DC test."""
    row = damage.row_of(damage_rows, *TAP_CASE)
    assert row.get("error") is None and row["checks"] == {"DC test": True}, row


def test_hung_tool_guard_stops_the_run_with_a_clear_message(tmp_path, monkeypatch):
    monkeypatch.setenv("NUDGE_HUNG_TOOL_S", "1")
    with pytest.raises(tech.ToolHung, match=r"sleep did not finish within its 1 s guard"):
        tech.run_tool(["sleep", "30"], 600)
    assert tech.run_tool(["true"], 600).returncode == 0   # inside the guard: a normal run


# --- nothing skipped -------------------------------------------------------------------------------
# The gate (tests/conftest.py) is driven here with the counts pytest's terminal reporter keeps, so
# that no test of the project is ever skipped or xfailed, not even to prove the gate.
class _Reporter:
    def __init__(self, stats: dict):
        self.stats = stats
        self.lines: list[str] = []

    def write_line(self, line: str, **_markup) -> None:
        self.lines.append(line)


def _finish(stats: dict, monkeypatch) -> tuple[int, list[str]]:
    """The gate's two hooks at the end of a session whose reporter counted ``stats``."""
    import types

    import conftest
    monkeypatch.setenv("NUDGE_NO_TIMING", "1")   # this fake session writes no timing table
    reporter = _Reporter(stats)
    config = types.SimpleNamespace(pluginmanager=types.SimpleNamespace(get_plugin=lambda name: reporter))
    session = types.SimpleNamespace(config=config, exitstatus=pytest.ExitCode.OK)
    conftest.pytest_terminal_summary(reporter, session.exitstatus, config)
    conftest.pytest_sessionfinish(session, session.exitstatus)
    return session.exitstatus, reporter.lines


def test_a_skipped_or_xfailed_test_fails_the_run(monkeypatch):
    status, lines = _finish({"passed": ["t1"], "skipped": ["t2"], "xfailed": ["t3"]}, monkeypatch)
    assert status == pytest.ExitCode.TESTS_FAILED
    out = "\n".join(lines)
    assert "no test may be skipped or xfailed" in out
    assert "skipped (1)" in out and "xfailed (1)" in out


def test_an_xpassed_test_fails_the_run(monkeypatch):
    status, lines = _finish({"passed": ["t1"], "xpassed": ["t2"]}, monkeypatch)
    assert status == pytest.ExitCode.TESTS_FAILED and "xpassed (1)" in "\n".join(lines)


def test_a_run_without_gaps_passes_the_gate(monkeypatch):
    status, lines = _finish({"passed": ["t1", "t2"]}, monkeypatch)
    assert status == pytest.ExitCode.OK and not lines
    # and a real pytest run of a clean file, under the same conftest, exits 0
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           str(CASES / "skip_gate" / "case_clean.py")],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, NUDGE_NO_TIMING="1"),
                          stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stdout


# --- one list of unmet figures ----------------------------------------------------------------------
def unmet_rows() -> list[list[str]]:
    text = (ROOT / "reports" / "unmet.md").read_text()
    rows = [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in text.splitlines()
            if ln.startswith("|") and not ln.startswith("|---")]
    return rows[1:]   # the header row


def test_unmet_list_has_a_row_per_gap_with_owner():
    rows = unmet_rows()
    assert rows, "reports/unmet.md holds no row: if every figure is met, say so and drop this test's floor"
    for r in rows:
        assert len(r) == 4 and all(r), r   # what, target, measured, owner
        assert re.search(r"issue \d+|README", r[3]), r


def test_ci_prints_the_unmet_list_at_its_end():
    """.ci/run prints the list on exit, pass or fail (a trap on EXIT, after everything else)."""
    text = (ROOT / ".ci" / "run").read_text()
    body = re.search(r"(?s)print_unmet\(\) \{(.*?)\n\}", text).group(1)
    assert "cat reports/unmet.md" in body
    assert re.search(r"(?m)^trap print_unmet EXIT$", text)


# --- a wrong kit name --------------------------------------------------------------------------------
def _cli(args, **env):
    return subprocess.run([sys.executable, "-m", "nudgeflops", *args], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, **env), stdin=subprocess.DEVNULL)


def test_wrong_kit_name_is_one_line_and_exit_2():
    proc = _cli(["build"], PDK="nokit")
    assert proc.returncode == 2, (proc.stdout, proc.stderr)
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and "holds no nokit kit" in lines[0], proc.stderr


def test_the_kit_name_comes_from_PDK(tmp_path):
    """A PDK_ROOT holding a kit named as $PDK says but not sky130A: refused in one line (the
    library is drawn for sky130A only); the layout writer names the kit from $PDK."""
    fake = tmp_path / "nokit" / "libs.tech" / "magic"
    fake.mkdir(parents=True)
    (fake / "nokit.magicrc").write_text("# not a kit\n")
    proc = _cli(["build"], PDK="nokit", PDK_ROOT=str(tmp_path))
    assert proc.returncode == 2
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and "PDK=nokit" in lines[0] and "sky130A only" in lines[0], proc.stderr
    assert tech.PDK == os.environ.get("PDK", "sky130A")
