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


# --- CI's time gate (issue 57: CI ends within 60 minutes on two cores, issue 1) ---------------------
def _gate(*args):
    return subprocess.run(["bash", str(ROOT / ".ci" / "within_limit"), *map(str, args)], capture_output=True,
                          text=True, timeout=60, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("start_s, end_s, limit_s, rc", [
    (1766000000, 1766003600, 3600, 0),    # at the limit: passes
    (1766000000, 1766003599, 3600, 0),    # a second inside
    (1766000000, 1766003601, 3600, 1),    # a second past: fails
    (1766000000, 1766000000, 0, 0),
    (1766000000, 1766000001, 0, 1),
])
def test_the_time_gate_passes_up_to_its_limit_and_fails_a_second_past_it(start_s, end_s, limit_s, rc):
    proc = _gate(start_s, end_s, limit_s)
    assert proc.returncode == rc, (proc.stdout, proc.stderr)
    if rc:
        assert f"FAILED: CI took {end_s - start_s} s, over its limit of {limit_s} s" in proc.stdout


@pytest.mark.parametrize("args", [
    (), ("1766000000",), ("1766000000", "1766000001"), ("1766000000", "1766000001", "3600", "1"),
    ("", "1766000001", "3600"), ("1766000000", "", "3600"), ("1766000000", "1766000001", ""),
    ("1766000000", "17660000O1", "3600"), ("1766000000", "1766000001.5", "3600"),
    ("1766000000", "1766000001", "-3600"), ("1766000000", "1766000001", "60m"),
    ("1766000001", "1766000000", "3600"),   # an end before the start
])
def test_the_time_gate_fails_on_a_time_it_cannot_read(args):
    """A missing or garbled time, or an end before the start, is exit 2: never a pass."""
    proc = _gate(*args)
    assert proc.returncode == 2, (args, proc.stdout, proc.stderr)
    assert "within its limit" not in proc.stdout


def test_ci_gates_its_own_wall_clock_at_the_limit_of_issue_1():
    """.ci/run starts its clock before it installs anything and its last command is the gate, with
    the limit README states (60 minutes)."""
    text = (ROOT / ".ci" / "run").read_text()
    readme = (ROOT / "README.md").read_text()
    minutes = re.search(r"the limit is (\d+) minutes", readme)
    assert minutes, "README no longer states CI's limit"
    limit = re.search(r"(?m)^CI_LIMIT_S=(\d+)$", text)
    assert limit and int(limit.group(1)) == 60 * int(minutes.group(1)) == 3600
    commands = [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
    assert commands[-1] == 'bash .ci/within_limit "$start" "$(date +%s)" "$CI_LIMIT_S"'
    at = lambda pattern: re.search(pattern, text).start()   # noqa: E731 (a command line, not a comment)
    assert at(r"(?m)^start=\$\(date \+%s\)$") < at(r"(?m)^\s*\$sudo apt-get update") < at(r"(?m)^make test$")


def _ci_copy(tmp_path: Path, limit_s: int | None) -> subprocess.CompletedProcess:
    """Runs a copy of .ci/run in a tree of its own whose `make test` only waits 2 s; limit_s
    replaces its limit (a deliberate test patch of the copy)."""
    tree = tmp_path / "tree"
    (tree / ".ci").mkdir(parents=True)
    (tree / "reports").mkdir()
    text = (ROOT / ".ci" / "run").read_text()
    if limit_s is not None:
        text = ("# DELIBERATE TEST BUG (tests/test_ci_rules.py): the limit of this copy is "
                f"{limit_s} s\n" + re.sub(r"(?m)^CI_LIMIT_S=\d+$", f"CI_LIMIT_S={limit_s}", text))
    (tree / ".ci" / "run").write_text(text)
    (tree / ".ci" / "within_limit").write_text((ROOT / ".ci" / "within_limit").read_text())
    (tree / "reports" / "unmet.md").write_text("# Not yet met (a copy for the gate's test)\n")
    (tree / "Makefile").write_text("test:\n\tsleep 2\n")
    git = ["git", "-c", "user.name=ci-gate", "-c", "user.email=ci-gate@localhost", "-c", "init.defaultBranch=main"]
    for args in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "copy"]):
        subprocess.run(git + args, cwd=tree, check=True, capture_output=True, timeout=60)
    return subprocess.run(["bash", ".ci/run"], cwd=tree, capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL)


def test_a_ci_run_past_its_limit_fails_and_one_inside_it_passes(tmp_path):
    """The same copy of .ci/run (its `make test` waits 2 s): with a limit of 1 s it fails on the
    gate (and still prints the unmet list), with the real limit it passes."""
    over = _ci_copy(tmp_path / "over", 1)
    assert over.returncode == 1, (over.stdout, over.stderr)
    assert "over its limit of 1 s" in over.stdout and "Not yet met" in over.stdout
    inside = _ci_copy(tmp_path / "inside", None)
    assert inside.returncode == 0, (inside.stdout, inside.stderr)
    assert "within its limit of 3600 s" in inside.stdout


# --- `make test`: the characterization beside the tests (issue 57) -------------------------------
FAKE_PY = """#!/usr/bin/env bash
# a stand-in for the venv's python: the characterization exits CHAR_RC, pytest PYTEST_RC
case "$*" in
  *"nudgeflops.liberty --characterize-only"*) sleep 1; echo "characterized (stand-in)"; exit $CHAR_RC ;;
  *"-m pytest"*) echo "pytest (stand-in)"; exit $PYTEST_RC ;;
  *) echo "unexpected: $*" >&2; exit 9 ;;
esac
"""


def _make_test(tmp_path: Path, char_rc: int, pytest_rc: int) -> subprocess.CompletedProcess:
    """`make test` of a copy of the Makefile whose python is a stand-in (PY=...)."""
    tree = tmp_path / f"c{char_rc}_p{pytest_rc}"
    (tree / ".venv").mkdir(parents=True)
    (tree / "Makefile").write_text((ROOT / "Makefile").read_text())
    (tree / "requirements.txt").write_text("")
    os.utime(tree / "requirements.txt", (1, 1))
    (tree / ".venv" / "stamp").write_text("")
    fake = tree / "fakepy"
    fake.write_text(FAKE_PY)
    fake.chmod(0o755)
    return subprocess.run(["make", "--no-print-directory", "test", f"PY={fake}"], cwd=tree, capture_output=True,
                          text=True, timeout=120, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, CHAR_RC=str(char_rc), PYTEST_RC=str(pytest_rc)))


@pytest.mark.parametrize("char_rc, pytest_rc", [(0, 0), (1, 0), (0, 1), (1, 1)])
def test_make_test_fails_when_the_characterization_beside_it_fails(tmp_path, char_rc, pytest_rc):
    """The characterization `make test` starts beside pytest is waited for: either failing fails the
    run, and the run passes only when both pass."""
    proc = _make_test(tmp_path, char_rc, pytest_rc)
    assert (proc.returncode == 0) == (char_rc == 0 and pytest_rc == 0), (proc.stdout, proc.stderr)
    assert ("FAILED: the Liberty characterization" in proc.stdout) == bool(char_rc)
    assert "pytest (stand-in)" in proc.stdout


def _in_turn(what: str, build: str, out: str, tag: int) -> None:
    """A process's characterization or cell build (``what``), its work replaced by 1.5 s of waiting
    (a fresh process under spawn)."""
    import time
    from nudgeflops import flow, liberty

    def work(*_args):
        t0 = time.time()
        time.sleep(1.5)
        Path(out, f"{tag}.json").write_text(json.dumps([t0, time.time()]))
        return {}
    if what == "characterize":
        liberty.CHAR = Path(build) / "char"
        liberty._characterize = work
        liberty.characterize(["tt"])
    else:
        flow.BUILD = Path(build)
        flow._build_all = work
        flow.build_all(["nudge_sc__tap_1"])


@pytest.mark.parametrize("what", ["characterize", "build_all"])
def test_two_characterizations_or_builds_of_one_checkout_take_turns(tmp_path, what):
    """The characterization beside the tests (and the cell build before it) and a test's own one never
    run at the same time: the second waits for the first, and then reads what it cached."""
    ctx = multiprocessing.get_context("spawn")
    procs = [ctx.Process(target=_in_turn, args=(what, str(tmp_path / "build"), str(tmp_path), k)) for k in range(2)]
    for p in procs:
        p.start()
    for p in procs:
        p.join(120)
        assert p.exitcode == 0
    (a0, a1), (b0, b1) = sorted(json.loads((tmp_path / f"{k}.json").read_text()) for k in range(2))
    assert a1 <= b0, f"the two {what} runs overlapped"


def test_the_tests_that_need_the_liberty_run_last():
    """Every file with a test that asks for the regenerated Liberty comes after every file without
    one (conftest.py orders them): the characterization beside the tests has the others' idle cores."""
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "tests", "-p", "no:cacheprovider"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300, env=dict(os.environ, NUDGE_NO_TIMING="1"))
    assert proc.returncode == 0, proc.stdout[-2000:]
    order = []
    for line in proc.stdout.splitlines():
        if "::" in line and line.split("::")[0] not in order:
            order.append(line.split("::")[0])
    late = ["tests/test_constraint_search.py", "tests/test_d_history.py", "tests/test_liberty.py",
            "tests/test_liberty_entries.py"]
    assert order[-len(late):] == late and len(order) > len(late), order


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
