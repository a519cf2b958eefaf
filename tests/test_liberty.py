"""Liberty characterization (nudgeflops/liberty.py): re-simulation at off-grid points against the
tables read back, a damaged table caught, OpenSTA reads the library, committed lib/*.lib current.

The first run characterizes every cell (a few minutes on 4 cores); the results of each deck are
cached in build/char/cache, so later runs only re-simulate the off-grid points (also cached)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nudgeflops import liberty, spec, spice

INVERTERS = ["nudge_sc__clkinv_1", "nudge_sc__clkinv_2", "nudge_sc__clkinv_4"]
CORNERS = ["tt", "ss"]
STA_TCL = Path(__file__).with_name("liberty_sta.tcl")


def off_grid(cell_name: str) -> tuple[float, float]:
    """A slew and a load between table indices (in the middle of the tables, geometrically)."""
    cell = spec.load(cell_name)
    loads = liberty.loads(cell)
    slew = round((liberty.SLEWS[3] * liberty.SLEWS[4]) ** 0.5, 4)
    load = round((loads[3] * loads[4]) ** 0.5, 5)
    assert slew not in liberty.SLEWS and load not in loads
    return slew, load


@pytest.fixture(scope="session")
def libs():
    """The tt and ss Liberty texts, regenerated (cached decks make this quick after the first run)."""
    return {c: liberty.write_liberty(c) for c in CORNERS}


@pytest.fixture(scope="session")
def lib_files(libs, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    paths = {}
    for c, text in libs.items():
        paths[c] = folder / liberty.lib_path(c).name
        paths[c].write_text(text)
    return paths


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", INVERTERS)
def test_resim_off_grid(lib_files, cell, corner):
    slew, load = off_grid(cell)
    r = liberty.resim_check(lib_files[corner], cell, corner, slew, load)
    arc = r["arcs"]["A->Y"]
    for q in ("cell_rise", "cell_fall"):
        assert abs(arc[q]["rel_err"]) <= 0.10, (q, arc[q])
    assert r["passed"], r


def test_resim_catches_halved_table(lib_files, tmp_path):
    cell, corner = "nudge_sc__clkinv_1", "tt"
    text = lib_files[corner].read_text()
    start = text.index(f'cell ("{cell}")')
    m = re.compile(r'cell_rise \("del_1_7_7"\) \{.*?values\((.*?)\);', re.S).search(text, start)
    halved = re.sub(r"-?\d+\.\d+", lambda v: f"{float(v.group()) / 2:.10f}", m.group(1))
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(text[:m.start(1)] + halved + text[m.end(1):])
    slew, load = off_grid(cell)
    r = liberty.resim_check(damaged, cell, corner, slew, load)
    assert not r["passed"]
    assert not r["arcs"]["A->Y"]["cell_rise"]["passed"]
    assert r["arcs"]["A->Y"]["cell_fall"]["passed"]   # only the damaged table is off


def test_interpolation_exact_on_grid(lib_files):
    lib = liberty.parse_liberty(lib_files["tt"].read_text())
    table = liberty.read_table(lib, "nudge_sc__clkinv_2", "Y", "A", "cell_fall")
    i1, i2, vals = table
    for i in (0, 3, 6):
        for j in (0, 4, 6):
            assert liberty.interpolate(table, i1[i], i2[j]) == pytest.approx(vals[i][j], rel=1e-9)


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA (sta) not on PATH")
def test_opensta_reads_library(lib_files, tmp_path):
    kit_lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" \
        / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    ours = lib_files["tt"]
    env = dict(os.environ, KIT_LIB=str(kit_lib), OUR_LIB=str(ours))
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_TCL)], env=env, cwd=tmp_path,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert "DONE" in out, out
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I) and ours.name in ln]
    assert not bad, bad
    sections = {}
    for chunk in out.split("CELL ")[1:]:
        name = chunk.split()[0]
        sections[name] = chunk
    for cell in spec.all_cells():
        if not liberty.supported(cell):
            continue
        assert cell.name in sections, f"{cell.name} not listed by OpenSTA"
        body = sections[cell.name]
        for pin in cell.pins:
            assert re.search(rf"(?m)^ {pin} ", body), (cell.name, pin, body)
        for arc in liberty.arcs(cell):
            assert f"{arc.in_pin} -> {arc.out_pin}" in body, (cell.name, body)
            assert "^ -> v" in body and "v -> ^" in body, (cell.name, body)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_current(libs, corner):
    path = liberty.lib_path(corner)
    assert path.is_file(), f"{path} missing: run python -m nudgeflops.liberty"
    assert path.read_text() == libs[corner], f"{path} differs from what write_liberty gives: regenerate it"


def test_corners_named_like_the_kit():
    assert liberty.corner_lib_name(spice.CORNERS["tt"]) == "tt_025C_1v80"
    assert liberty.corner_lib_name(spice.CORNERS["ss"]) == "ss_100C_1v60"
