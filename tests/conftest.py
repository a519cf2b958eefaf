"""Shared fixtures: the checks of every cell run once per session (cached by content in build/)."""
import os
import shutil

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def results():
    from nudgeflops import checks
    return checks.check_all()


@pytest.fixture(scope="session")
def damage_rows():
    """The damage suite, run once a session (every case side by side); the tests that judge a
    case read its row here instead of building and simulating the same damaged copy again."""
    import damage   # tests/damage.py: the suite's planted faults
    return damage.run_suite()


@pytest.fixture(scope="session")
def block_runs():
    """Every block placed, routed and signed off once a session (cached by the hash of its
    inputs in build/blocks/), several at once on the cores this run may use."""
    from nudgeflops import blocks, flow
    flow.build_all()   # the cells' GDS and netlists the blocks read
    return blocks.run_all()


@pytest.fixture(scope="session")
def libs():
    """The tt and ss Liberty texts, regenerated (cached decks make this quick after the first run)."""
    from nudgeflops import liberty
    return liberty.liberty_texts(["tt", "ss"])


@pytest.fixture(scope="session")
def lib_files(libs, tmp_path_factory):
    """The regenerated Liberty texts as files (tests/test_liberty.py, tests/test_d_history.py)."""
    from nudgeflops import liberty
    folder = tmp_path_factory.mktemp("lib")
    paths = {}
    for c, text in libs.items():
        paths[c] = folder / liberty.lib_path(c).name
        paths[c].write_text(text)
    return paths


@pytest.fixture(scope="session")
def cells():
    from nudgeflops import spec
    return spec.all_cells()


# The files whose tests ask for the regenerated Liberty run last, in their own order: `make test`
# characterizes the library beside the tests that come first (Makefile), on the cores they leave
# idle, and the first of these waits for it. A whole file moves, so that its module fixtures are
# set up once.
LIBERTY_FIXTURES = ("libs", "lib_files")


def pytest_collection_modifyitems(session, config, items):
    late = {item.module.__name__ for item in items
            if any(f in getattr(item, "fixturenames", ()) for f in LIBERTY_FIXTURES)}
    items[:] = ([i for i in items if i.module.__name__ not in late]
                + [i for i in items if i.module.__name__ in late])


def pytest_report_header(config):
    tools = ", ".join(f"{t}={'yes' if shutil.which(t) else 'MISSING'}"
                      for t in ("magic", "netgen", "ngspice", "klayout", "xschem", "iverilog"))
    return f"PDK_ROOT={os.environ.get('PDK_ROOT')}; {tools}"


# --- wall time per test file (README's timing table: python -m nudgeflops timing) -------------
# A session fixture's work (every cell built and checked, the Liberty characterized) counts to the
# file of the first test that asks for it.
_STAGE_SECONDS: dict[str, float] = {}
_SESSION_START = [0.0]


def pytest_sessionstart(session):
    import time
    _SESSION_START[0] = time.time()


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _STAGE_SECONDS[stage] = _STAGE_SECONDS.get(stage, 0.0) + report.duration


# --- nothing is skipped: a gap lives in reports/unmet.md, never in a skipped or xfailed test -------
GAPS = ("skipped", "xfailed", "xpassed")


def gaps_of(stats: dict) -> dict[str, int]:
    """Tests pytest counted as skipped, xfailed or xpassed (its terminal reporter's stats)."""
    return {k: len(stats[k]) for k in GAPS if stats.get(k)}


def _stats(config) -> dict:
    reporter = config.pluginmanager.get_plugin("terminalreporter")
    return reporter.stats if reporter else {}


def pytest_sessionfinish(session, exitstatus):
    import json
    import time
    from nudgeflops import files, flow
    if gaps_of(_stats(session.config)):   # the run fails, whatever else passed
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
    if not _STAGE_SECONDS or os.environ.get("NUDGE_NO_TIMING"):
        return
    data = {k: round(v, 1) for k, v in sorted(_STAGE_SECONDS.items())}
    data["(whole session)"] = round(time.time() - _SESSION_START[0], 1)
    files.write_atomic(flow.BUILD / "timing" / "pytest_files.json", json.dumps(data, indent=1))


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    gaps = gaps_of(terminalreporter.stats)
    if gaps:
        terminalreporter.write_line(
            "FAILED: tests were " + ", ".join(f"{k} ({n})" for k, n in gaps.items()) +
            ": no test may be skipped or xfailed; a figure not yet met goes in reports/unmet.md", red=True)
