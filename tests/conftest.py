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
def cells():
    from nudgeflops import spec
    return spec.all_cells()


def pytest_report_header(config):
    tools = ", ".join(f"{t}={'yes' if shutil.which(t) else 'MISSING'}"
                      for t in ("magic", "netgen", "ngspice", "klayout", "xschem", "iverilog"))
    return f"PDK_ROOT={os.environ.get('PDK_ROOT')}; {tools}"
