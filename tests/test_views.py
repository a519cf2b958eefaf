"""Committed views equal what `make` writes, and the LEF keeps the row template."""
import re
import subprocess
import sys

import pytest

from nudgeflops import spec, tech, views, xschem

ROOT = spec.ROOT


def test_lib_files_equal_regenerated():
    proc = subprocess.run([sys.executable, "-m", "nudgeflops", "lib-check"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr


@pytest.mark.parametrize("cell", spec.all_cells(), ids=lambda c: c.name)
def test_schematics_equal_redrawn(cell):
    sch, sym = views.schematic_texts(cell)
    assert cell.schematic.read_text() == sch, f"{cell.schematic} is stale: run `make schematics`"
    assert cell.symbol.read_text() == sym


def _macros():
    text = (views.LIB / "nudge_sc.lef").read_text()
    return dict(re.findall(r"(?ms)^MACRO (\S+)\n(.*?)^END \1", text))


def test_lef_row_template():
    row = tech.row()
    macros = _macros()
    assert set(macros) == {c.name for c in spec.all_cells()}
    for name, body in macros.items():
        w, h = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body).groups())
        assert h == pytest.approx(tech.to_um(row.height)), name
        assert (w / tech.to_um(row.site_w)) == pytest.approx(round(w / tech.to_um(row.site_w))), name
        assert "SITE unithd ;" in body, name
        for pin, use in (("VPWR", "POWER"), ("VGND", "GROUND")):
            pin_body = re.search(rf"(?ms)PIN {pin}\n(.*?)END {pin}", body).group(1)
            assert f"USE {use} ;" in pin_body
            rail = re.search(r"LAYER met1 ;\s*RECT ([-\d. ]+);", pin_body).group(1).split()
            y0, y1 = float(rail[1]), float(rail[3])
            assert y1 - y0 == pytest.approx(0.48)
            assert (y0 + y1) / 2 == pytest.approx(0.0 if pin == "VGND" else 2.72)


def test_lef_classes_and_signal_pins_on_li1():
    macros = _macros()
    for cell in spec.all_cells():
        body = macros[cell.name]
        expected = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(cell.kind, "CORE")
        assert re.search(rf"CLASS {expected} ;", body), cell.name
        for pin, _ in cell.signal_pins:
            pin_body = re.search(rf"(?ms)PIN {pin}\n(.*?)END {pin}", body).group(1)
            layers = set(re.findall(r"LAYER (\S+) ;", pin_body))
            assert layers == {"li1"}, (cell.name, pin, layers)


def test_devices_are_the_kits_and_nfet_width_rule():
    for cell in spec.all_cells():
        for dev in cell.devices():
            assert dev["W"] >= (0.36 if dev["kind"] == "nfet" else 0.42), (cell.name, dev)
    # Magic's sky130A.tech names a standard-cell nfet narrower than 0.42 um
    # sky130_fd_pr__special_nfet_01v8 (its `device msubcircuit ... scnfet ... w<0.42` line), and so
    # do the kit's own netlists of sky130_fd_sc_hd (dfxtp_1's 0.36 um nfets, for one): that name is
    # allowed for exactly those devices, 0.36 <= W < 0.42, and nothing else is
    for path in (ROOT / "build" / "cells").glob("*/*.lvs.spice"):
        text = path.read_text()
        models = set(re.findall(r"(sky130_fd_pr__\w+)", text))
        assert models <= {tech.NFET, tech.PFET, tech.NFET_NARROW}, (path, models)
        for line in text.splitlines():
            if tech.NFET_NARROW in line:
                w_um = float(re.search(r"\bw=([\d.]+)", line).group(1))
                assert 0.36 <= w_um < xschem.SPECIAL_NFET_BELOW_UM, (path, line)


def test_verilog_models_compile_with_specify(tmp_path):
    from nudgeflops import verilog
    lib_v = (views.LIB / "nudge_sc.v").read_text()
    for cell in spec.all_cells():
        assert views.SPECIFY_MARK in cell.verilog.read_text(), cell.name
        module = re.search(rf"(?s)module {cell.name} \(.*?endmodule", lib_v).group(0)
        assert re.search(r"(?m)^\s*specify$", module) and "endspecify" in module, cell.name
    verilog.compile_check([views.LIB / "nudge_sc.v"], tmp_path)


def test_specify_writer_refuses_what_it_cannot_follow():
    """A cell file with a specify block of its own, or without (or with two) marker lines; a
    Liberty whose table lost the stated point; an arc type with no Verilog check here."""
    cell = spec.load("nudge_sc__dff_1")
    text = cell.verilog.read_text()
    lib = views.liberty_for_specify()
    assert "specify" in "\n".join(views.specify_lines(cell.name, lib, text))
    for bad in (text.replace(views.SPECIFY_MARK, "specify\n    endspecify"),
                text.replace(views.SPECIFY_MARK, ""),
                text.replace(views.SPECIFY_MARK, views.SPECIFY_MARK + "\n    " + views.SPECIFY_MARK)):
        with pytest.raises(views.ViewError):
            views.with_specify(cell, bad, lib)
    from nudgeflops import liberty
    lib_text = liberty.lib_path("tt").read_text()
    moved = liberty.parse_liberty(lib_text.replace("0.1224745000", "0.1224746000"))
    with pytest.raises(views.ViewError, match="not an index"):
        views.specify_lines(cell.name, moved, text)
    moved = liberty.parse_liberty(lib_text.replace('"0.0100000000, 0.5000000000, 1.5000000000"',
                                                   '"0.0100000000, 0.5100000000, 1.5000000000"'))
    with pytest.raises(views.ViewError, match="not an index"):
        views.specify_lines(cell.name, moved, text)
    other = liberty.parse_liberty(lib_text.replace('timing_type : "hold_rising"', 'timing_type : "recovery_rising"'))
    with pytest.raises(views.ViewError, match="no Verilog counterpart"):
        views.specify_lines(cell.name, other, text)
    no_hold = liberty.parse_liberty(lib_text.replace('timing_type : "hold_rising"', 'timing_type : "setup_rising"'))
    with pytest.raises(views.ViewError):
        views.specify_lines(cell.name, no_hold, text)
    with pytest.raises(views.ViewError, match="notifier"):
        views.specify_lines(cell.name, lib, text.replace("reg notifier;", ""))


@pytest.mark.parametrize("cell", spec.all_cells(), ids=lambda c: c.name)
def test_lef_pins_lie_on_their_layout_shapes(cell):
    from nudgeflops import flow, lefcheck
    paths = flow.build_cell(cell.name)
    assert lefcheck.check(paths["gds"], paths["lef"], cell.name) == []
