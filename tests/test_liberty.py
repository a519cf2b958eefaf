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

import damage   # tests/damage.py: liberty_halved
from nudgeflops import liberty, spec, spice

INVERTERS = ["nudge_sc__clkinv_1", "nudge_sc__clkinv_2", "nudge_sc__clkinv_4"]
FLOPS = ["nudge_sc__dff_1", "nudge_sc__dffsl_1", "nudge_sc__dfftd_1", "nudge_sc__dffcn_1"]
CORNERS = ["tt", "ss"]
STA_TCL = Path(__file__).with_name("liberty_sta.tcl")


def off_grid(cell_name: str) -> tuple[float, float]:
    return liberty.off_grid(cell_name)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", INVERTERS + FLOPS)
def test_resim_off_grid(lib_files, cell, corner):
    """One arc a cell (the inverter's A->Y, a flop's CLK->Q) simulated between table indices
    lies within 10 % of the tables' bilinear interpolation."""
    slew, load = off_grid(cell)
    r = liberty.resim_check(lib_files[corner], cell, corner, slew, load)
    arc = r["arcs"]["CLK->Q" if cell in FLOPS else "A->Y"]
    for q in ("cell_rise", "cell_fall"):
        assert abs(arc[q]["rel_err"]) <= 0.10, (q, arc[q])
    assert r["passed"], r


@pytest.mark.parametrize("cell", ["nudge_sc__clkinv_1", "nudge_sc__dff_1"])
def test_resim_catches_halved_table(lib_files, tmp_path, cell):
    corner = "tt"
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(damage.liberty_halved(lib_files[corner].read_text(), cell))
    slew, load = off_grid(cell)
    r = liberty.resim_check(damaged, cell, corner, slew, load)
    arc = r["arcs"]["CLK->Q" if cell in FLOPS else "A->Y"]
    assert not r["passed"]
    assert not arc["cell_rise"]["passed"]
    assert arc["cell_fall"]["passed"]   # only the damaged table is off


def test_interpolation_exact_on_grid(lib_files):
    lib = liberty.parse_liberty(lib_files["tt"].read_text())
    table = liberty.read_table(lib, "nudge_sc__clkinv_2", "Y", "A", "cell_fall")
    i1, i2, vals = table
    for i in (0, 3, 6):
        for j in (0, 4, 6):
            assert liberty.interpolate(table, i1[i], i2[j]) == pytest.approx(vals[i][j], rel=1e-9)


def test_opensta_reads_library(lib_files, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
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
        for arc in (liberty.arcs(cell) if cell.kind != "flop" else []):
            assert f"{arc.in_pin} -> {arc.out_pin}" in body, (cell.name, body)
            assert "^ -> v" in body and "v -> ^" in body, (cell.name, body)
        if cell.kind == "flop":
            for arc in liberty.liberty_arcs(cell):
                assert re.search(arc["sta"], body), (cell.name, arc, body)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_current(libs, corner):
    path = liberty.lib_path(corner)
    assert path.is_file(), f"{path} missing: run python -m nudgeflops.liberty"
    assert path.read_text() == libs[corner], f"{path} differs from what write_liberty gives: regenerate it"


def test_engine_agrees_with_kit_liberty():
    """Our engine on the kit's dfxtp_1 (extracted our way) against the kit's own Liberty: clock-to-Q
    at every table point and the CLK capacitance within 15 % at tt; the committed report is current."""
    r = liberty.engine_vs_kit("tt")
    assert r["passed"], [row for row in r["rows"] if abs(row[-1]) > liberty.ENGINE_TOL] + r["caps"]
    assert liberty.ENGINE_VS_KIT.read_text() == liberty.engine_vs_kit_markdown(r)


def test_verilog_specify_matches_liberty_arcs(libs):
    """Every timing arc of the Liberty is a path or check in the cell's specify block, and back."""
    lib = liberty.parse_liberty(libs["tt"])
    text = (liberty.spec.ROOT / "lib" / "nudge_sc.v").read_text()
    for cell in spec.all_cells():
        if not liberty.supported(cell):
            continue
        module = re.search(rf"(?s)module {cell.name} \(.*?endmodule", text).group(0)
        found = re.search(r"(?s)specify(.*?)endspecify", module)
        block = found.group(1) if found else ""
        in_verilog = set(liberty.specify_arcs(block))
        in_liberty = set(liberty.arcs_of(lib, cell.name))
        assert in_verilog == in_liberty, (cell.name, sorted(in_verilog), sorted(in_liberty))


def test_corners_named_like_the_kit():
    assert liberty.corner_lib_name(spice.CORNERS["tt"]) == "tt_025C_1v80"
    assert liberty.corner_lib_name(spice.CORNERS["ss"]) == "ss_100C_1v60"
