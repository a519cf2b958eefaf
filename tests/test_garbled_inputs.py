"""A gate fed a missing, stale or garbled input is an error or a failure naming that input, never a
pass (issue 43). The five rows of tests/fixtures/c-garbled (a copy of ../shared/cases/c-garbled), on
the case's own inputs and on the library's current files; then every gate with its input removed or
garbled, and every tool that exits 0 and writes nothing beside an earlier run's output
(tests/cases/fake_silent): the run is an error, never a verdict read from the older file.
"""
import fcntl
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

import damage   # tests/damage.py
from nudgeflops import (blocks, blockspec, checks, flagbench, flow, klayout_drc, lefcheck, lefread,
                        lvs, magic, pinaccess, spec, spice, tech, xschem)

CASE = Path(__file__).parent / "fixtures" / "c-garbled"
SILENT = Path(__file__).parent / "cases" / "fake_silent"
MISSING = "nudge_sc__nonesuch_1"
CELLS = [c.name for c in spec.all_cells()]
DEVICE_CELLS = [c.name for c in spec.all_cells() if c.has_devices]


@pytest.fixture(scope="module")
def built():
    return flow.build_all()


def silence(monkeypatch, *tools: str) -> None:
    """PATH with tests/cases/fake_silent/<tool> first for each tool: it exits 0 and writes nothing."""
    monkeypatch.setenv("PATH", ":".join([str(SILENT / t) for t in tools] + [os.environ["PATH"]]))
    for t in tools:
        assert tech.require_tool(t).startswith(str(SILENT / t))


# --- row 1: Magic DRC of a cell that does not load ---------------------------------------------
def test_magic_drc_of_a_missing_cell_is_an_error(built, tmp_path):
    with pytest.raises(magic.MagicError, match=f"no {MISSING}.mag on the search path"):
        magic.drc(MISSING, tmp_path, flow.search_path())
    for writer in (magic.write_gds, magic.write_lef):
        with pytest.raises(magic.MagicError, match=MISSING):
            writer(MISSING, tmp_path, flow.search_path(), tmp_path / "out")
    with pytest.raises(magic.MagicError, match=MISSING):
        magic.extract(MISSING, tmp_path, flow.search_path(), tmp_path / "out.spice", parasitics=False)


def test_magic_itself_is_read_for_a_cell_that_did_not_load(tmp_path):
    """Past the file check, what Magic prints is read too: its own load of a missing cell (a new
    empty cell) is an error of the run, as the case saw it."""
    log = magic.run(magic.load_tcl(MISSING), tmp_path, "load_missing")
    with pytest.raises(magic.MagicError, match="could not read"):
        magic.check_load(log, MISSING, tmp_path)
    with pytest.raises(magic.MagicError, match="empty"):   # the empty cell alone is an error too
        magic.check_load("\n".join(ln for ln in log.splitlines() if not magic.READ_FAULTS.search(ln)),
                         MISSING, tmp_path)


def _garbled_mags(cell: str, folder: Path) -> dict[str, Path]:
    """Copies of the cell's current .mag, one fault each, each in a folder of its own."""
    text = (flow.MAG / f"{cell}.mag").read_text()
    first_rect = next(ln for ln in text.splitlines() if ln.startswith("rect "))
    first_layer = next(ln for ln in text.splitlines() if ln.startswith("<< ") and ln != "<< end >>")
    faults = {
        "rect_three_numbers": text.replace(first_rect, first_rect.rsplit(" ", 1)[0], 1),
        "rect_with_a_letter": text.replace(first_rect, first_rect[:-1] + "x", 1),
        "layer_unknown": text.replace(first_layer, "<< nokit_layer >>", 1),
        "header_only": "\n".join(text.splitlines()[:4]) + "\n",
        "not_magic": text.replace("magic\n", "", 1),
    }
    out = {}
    for name, garbled in faults.items():
        d = folder / name
        d.mkdir(parents=True)
        (d / f"{cell}.mag").write_text(garbled)
        out[name] = d
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_magic_drc_of_a_garbled_mag_is_an_error(built, tmp_path, cell):
    for fault, folder in _garbled_mags(cell, tmp_path).items():
        with pytest.raises(magic.MagicError, match=cell):
            magic.drc(cell, folder, [folder])
    # a subcell of the cell's tapped placement missing from the search path
    placement = flow.placement_tapped(cell)
    alone = tmp_path / "placement_alone"
    alone.mkdir()
    shutil.copy(placement, alone)
    with pytest.raises(magic.MagicError, match=r"no nudge_sc__\w+\.mag on the search path"):
        magic.drc(placement.stem, alone, [alone])


def test_the_mag_line_check_passes_every_current_and_kit_mag(built):
    """Just inside: every .mag the library reads has lines of the forms Magic writes."""
    for mag in sorted(flow.MAG.glob("*.mag")):
        magic.mag_files(mag.stem, flow.search_path())
    for placement in (flow.placement_tapped(CELLS[0]), flow.placement_array(CELLS[0])):
        magic.mag_files(placement.stem, flow.search_path())


# --- row 2: the KLayout deck on a GDS without the cell's shapes ---------------------------------
def test_klayout_deck_on_the_gds_magic_writes_for_a_missing_cell_is_an_error(tmp_path):
    gds = tmp_path / f"{MISSING}.gds"
    magic.run(f"load {MISSING}\ngds write {gds}\n", tmp_path, "gds_missing")   # as the case made it
    assert gds.is_file()
    with pytest.raises(klayout_drc.KlayoutDrcError, match="holds no shapes"):
        klayout_drc.run(gds, MISSING, tmp_path / "r.lyrdb")


@pytest.mark.parametrize("cell", CELLS)
def test_klayout_deck_on_a_garbled_gds_is_an_error(built, tmp_path, cell):
    gds = flow.cell_paths(cell)["gds"]
    with pytest.raises(klayout_drc.KlayoutDrcError, match=f"has no cell {MISSING}"):
        klayout_drc.run(gds, MISSING, tmp_path / "other_top.lyrdb")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[: len(gds.read_bytes()) // 2])
    with pytest.raises(klayout_drc.KlayoutDrcError, match="does not read"):
        klayout_drc.run(cut, cell, tmp_path / "cut.lyrdb")
    with pytest.raises(klayout_drc.KlayoutDrcError, match="no GDS"):
        klayout_drc.run(tmp_path / "none.gds", cell, tmp_path / "none.lyrdb")


def test_klayout_report_of_another_cell_or_without_a_group_is_an_error(results, tmp_path):
    """The report of a clean cell (the tapped placement of clkinv_1, written by the cells' checks:
    the session's `results`, so that the report is there whichever file runs first) read as it
    is, for another top cell, and with each group's rules taken out (copies in tmp_path)."""
    top = flow.placement_tapped("nudge_sc__clkinv_1").stem
    report = tmp_path / f"{top}.lyrdb"
    shutil.copy(flow.cell_dir("nudge_sc__clkinv_1") / "drc" / f"{top}.lyrdb", report)
    text = report.read_text()
    assert klayout_drc.count_items(report, top) == {}
    with pytest.raises(klayout_drc.KlayoutDrcError, match="top cell"):
        klayout_drc.count_items(report, "nudge_sc__clkinv_2")
    for group, rule in klayout_drc.GROUP_RULES.items():
        cut = report.with_name(f"no_{group}.lyrdb")
        cut.write_text(text.replace(f"<name>{rule}</name>", "<name>removed</name>"))
        with pytest.raises(klayout_drc.KlayoutDrcError, match=group):
            klayout_drc.count_items(cut, top)
    garbled = report.with_name("garbled.lyrdb")
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(klayout_drc.KlayoutDrcError, match="does not parse"):
        klayout_drc.count_items(garbled, top)


# --- row 3: LVS that wrote nothing, beside an earlier run's report ------------------------------
@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_lvs_reads_only_its_own_report(built, tmp_path, cell, monkeypatch):
    paths = flow.cell_paths(cell)
    report = tmp_path / "lvs.out"
    declared = list(spec.load(cell).pins)
    first = lvs.run(paths["lvs_spice"], cell, paths["sch_spice"], cell, report, declared_ports=declared)
    assert first.match and "Circuits match uniquely" in report.read_text()   # the control
    silence(monkeypatch, "netgen")
    with pytest.raises(lvs.LvsError, match=cell):
        lvs.run(paths["lvs_spice"], cell, paths["sch_spice"], cell, report, declared_ports=declared)


@pytest.mark.parametrize("side", ["layout", "schematic"])
def test_lvs_of_a_removed_or_garbled_netlist_never_matches(built, tmp_path, side):
    cell = "nudge_sc__dff_1"
    paths = flow.cell_paths(cell)
    good = {"layout": paths["lvs_spice"], "schematic": paths["sch_spice"]}
    text = good[side].read_text()
    devices = [ln for ln in text.splitlines() if re.match(r"X\w+ ", ln)]
    variants = {"missing": None, "empty": "", "no_devices": "\n".join(ln for ln in text.splitlines() if ln not in devices),
                "other_cell": text.replace(cell, "nudge_sc__nonesuch_1"),
                "device_cut": text.replace(devices[0], " ".join(devices[0].split()[:3]))}
    for name, garbled in variants.items():
        f = tmp_path / f"{name}.spice"
        if garbled is not None:
            f.write_text(garbled)
        netlists = {**good, side: f}
        try:
            r = lvs.run(netlists["layout"], cell, netlists["schematic"], cell, tmp_path / f"{name}.out",
                        declared_ports=list(spec.load(cell).pins))
        except lvs.LvsError:
            continue
        assert not r.match, (name, r.summary)


# --- row 4: a LEF pin moved, written with other white space ------------------------------------
def test_case_lef_pin_a_moved_double_spaced_is_reported(built):
    lef = CASE / "nudge_sc.pinA_moved_1um_double_spaced.lef"
    assert "RECT  1.395  1.915  1.565  2.245 ;" in lef.read_text()
    problems = lefcheck.check(flow.cell_paths("nudge_sc__clkinv_1")["gds"], lef, "nudge_sc__clkinv_1")
    assert problems == ["nudge_sc__clkinv_1 pin A: li1 RECT 1.395 1.915 1.565 2.245 is not on A's li1"]


SPACINGS = {"two_spaces": "  ", "tab": "\t", "new_lines": "\n        "}


def _moved(text: str, cell: str, pin: str, sep: str) -> str:
    """The library LEF with ``pin``'s first li1/met1 RECT of ``cell`` moved 1 um right, its numbers
    written with ``sep`` between them."""
    macro = re.search(rf"(?ms)^MACRO {cell}\s.*?^END {cell}\s", text)
    body = macro.group(0)
    pin_body = re.search(rf"(?ms)PIN {pin}\s.*?END {pin}\s", body).group(0)
    m = re.search(r"LAYER\s+(?:li1|met1)\s*;\s*(RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;)", pin_body)
    x1, y1, x2, y2 = map(float, m.groups()[1:])
    rect = "RECT" + sep + sep.join(f"{v:.3f}" for v in (x1 + 1, y1, x2 + 1, y2)) + sep + ";"
    new_pin = pin_body[:m.start(1)] + rect + pin_body[m.end(1):]
    return text.replace(body, body.replace(pin_body, new_pin))


@pytest.mark.parametrize("cell", [c.name for c in spec.all_cells() if c.signal_pins])
def test_lef_pin_moved_is_reported_whatever_the_white_space(built, tmp_path, cell):
    lib = (Path(spec.ROOT) / "lib" / "nudge_sc.lef").read_text()
    gds = flow.cell_paths(cell)["gds"]
    for pin, _ in spec.load(cell).signal_pins:
        for name, sep in SPACINGS.items():
            lef = tmp_path / f"{pin}_{name}.lef"
            lef.write_text(_moved(lib, cell, pin, sep))
            problems = lefcheck.check(gds, lef, cell)
            assert len(problems) == 1 and f"pin {pin}:" in problems[0] and "is not on" in problems[0], (pin, name, problems)


def test_a_garbled_lef_is_an_error_and_a_missing_pin_a_problem(built, tmp_path):
    cell = "nudge_sc__dff_1"
    lib = (Path(spec.ROOT) / "lib" / "nudge_sc.lef").read_text()
    gds = flow.cell_paths(cell)["gds"]
    rect = re.search(rf"(?ms)^MACRO {cell}\s.*?PIN D\s.*?(RECT [-\d. ]+;)", lib).group(1)
    garbled = {"three_numbers": lib.replace(rect, rect.rsplit(" ", 2)[0] + " ;", 1),
               "a_letter": lib.replace(rect, rect.replace(".", "o", 1), 1),
               "no_semicolon": lib.replace(rect, rect[:-1], 1),
               "cut": lib[: lib.index(f"MACRO {cell}") + 400],
               "no_macro": re.sub(rf"(?ms)^MACRO {cell}\s.*?^END {cell}\s", "", lib)}
    for name, text in garbled.items():
        lef = tmp_path / f"{name}.lef"
        lef.write_text(text)
        with pytest.raises(lefcheck.LefError):
            lefcheck.check(gds, lef, cell)
    without_d = tmp_path / "without_d.lef"
    without_d.write_text(re.sub(rf"(?ms)(^MACRO {cell}\s.*?)  PIN D\s.*?END D\n", r"\1", lib, count=1))
    assert lefcheck.check(gds, without_d, cell) == [f"{cell} pin D: no li1/met1 RECT in without_d.lef"]


def test_pin_access_reads_the_lef_whatever_the_white_space(tmp_path):
    """The pin-access check's geometry (pinaccess.macros) reads a LEF rewritten with two spaces
    between every token as the LEF itself, obstructions included; a RECT it cannot parse is an
    error before OpenROAD runs."""
    lib = (Path(spec.ROOT) / "lib" / "nudge_sc.lef").read_text()
    spaced = re.sub(r"(?m)^(\s*)(RECT|LAYER)\s+", r"\1\2  ", lib).replace(" ;", "  ;")
    assert spaced != lib
    assert pinaccess.macros(spaced) == pinaccess.macros(lib)
    assert any(m.obs for m in pinaccess.macros(lib).values())
    rect = re.search(r"RECT [-\d. ]+;", lib).group(0)
    with pytest.raises(lefread.LefError):
        pinaccess.run(lef_text=lib.replace(rect, rect.rsplit(" ", 2)[0] + " ;", 1), cells=["nudge_sc__dff_1"],
                      tag="garbled", reference=False, cache=False, work=tmp_path)


# --- row 5: an SDC with commands the spec does not state --------------------------------------
EXTRA = {"set_false_path": "set_false_path -from [all_inputs]",
         "set_multicycle_path": "set_multicycle_path 5 -setup -to [all_outputs]",
         "set_clock_uncertainty": "set_clock_uncertainty 9.0 [all_clocks]",
         "set_disable_timing": "set_disable_timing [get_cells *]",
         "set_case_analysis": "set_case_analysis 0 [get_ports rst]"}


def test_case_sdc_with_five_exceptions_gives_five_differences():
    data = blockspec.load("counter4")
    diffs = blockspec.compare(data, blockspec.read_sdc((CASE / "counter4.with_exceptions.sdc").read_text()))
    assert len(diffs) == 5, diffs
    for cmd, d in zip(EXTRA, diffs):
        assert cmd in d, (cmd, d)


@pytest.mark.parametrize("block", blocks.names())
def test_each_sdc_command_outside_the_spec_is_a_difference(block):
    data = blockspec.load(block)
    sdc = blockspec.sdc_path(block).read_text()
    assert blockspec.compare(data, blockspec.read_sdc(sdc)) == []   # the control: as written
    for cmd, line in EXTRA.items():
        diffs = blockspec.compare(data, blockspec.read_sdc(sdc + line + "\n"))
        assert len(diffs) == 1 and cmd in diffs[0], (cmd, diffs)
    # an option outside the spec's form, on a command the spec states
    for line in ("set_input_delay 2.0000 -clock core_clock -clock_fall [get_ports en]",
                 "create_clock -name core_clock -period 10.0000 -waveform {0 2} [get_ports clk]",
                 "set_max_fanout 10 [get_ports en]"):
        diffs = blockspec.compare(data, blockspec.read_sdc(sdc + line + "\n"))
        assert any("not in the spec" in d and line in d for d in diffs), (line, diffs)
    # a command split over lines reads as one
    split = sdc.replace("set_timing_derate -late", "set_timing_derate \\\n    -late") if "set_timing_derate -late" in sdc else sdc
    assert blockspec.compare(data, blockspec.read_sdc(split)) == []


@pytest.mark.parametrize("line", ["set_falsepath -from [all_inputs]", "set_max_fanout 1O [current_design]",
                                  "set_load 0.0050 [all_outputs", "create_clock -period 10.0 [get_ports clk]",
                                  "set_input_delay -clock core_clock [get_ports en]", "puts hello"])
def test_an_sdc_line_the_reader_cannot_take_is_an_error(line):
    sdc = blockspec.sdc_path("counter4").read_text()
    with pytest.raises(blockspec.SdcError):
        blockspec.read_sdc(sdc + line + "\n")


# --- simulation verdicts on a removed or garbled netlist ---------------------------------------
KIND_CELLS = sorted({c.spec["test"]["kind"]: c.name for c in spec.all_cells()}.items())


@pytest.mark.parametrize("kind, cell", KIND_CELLS, ids=[k for k, _ in KIND_CELLS])
def test_simulation_of_a_removed_or_garbled_netlist_is_an_error(built, tmp_path, kind, cell):
    c = spec.load(cell)
    text = flow.cell_paths(cell)["pex_spice"].read_text()
    devices = [ln for ln in text.splitlines() if re.match(r"X\w+ ", ln)]
    variants = {"missing": None, "empty": "", "no_ends": text.replace(".ends", "")}
    if devices:   # the tap has none
        variants["device_cut"] = text.replace(devices[0], " ".join(devices[0].split()[:2]))
    for name, garbled in variants.items():
        f = tmp_path / f"{name}.spice"
        if garbled is not None:
            f.write_text(garbled)
        paths = {"pex_spice": f, "ext": flow.cell_dir(cell) / "magic" / "pex" / f"{cell}.ext"}
        with pytest.raises((spice.SimError, magic.MagicError, FileNotFoundError, KeyError)):
            checks.simulate(c, paths, corners=("tt",), work=tmp_path / name, prefix_cycles=4)


def test_flag_test_of_a_removed_netlist_is_an_error(built, tmp_path):
    cell = spec.load("nudge_sc__dffsl_1")
    text = flow.cell_paths(cell.name)["pex_spice"].read_text()
    for name, garbled in {"missing": None, "empty": "", "no_ends": text.replace(".ends", "")}.items():
        f = tmp_path / f"{name}.spice"
        if garbled is not None:
            f.write_text(garbled)
        with pytest.raises((spice.SimError, magic.MagicError, FileNotFoundError)):
            flagbench.run_test(f, cell.name, spice.CORNERS["tt"], tmp_path / name, cell.spec["flag"])


# --- a tool that exits 0 and writes nothing, beside an earlier run's output ------------------
def test_silent_magic_is_an_error_beside_earlier_outputs(built, tmp_path, monkeypatch):
    cell = "nudge_sc__clkinv_1"
    outs = {"gds": tmp_path / "c.gds", "lef": tmp_path / "c.lef", "spice": tmp_path / "c.spice"}
    magic.write_gds(cell, tmp_path, [flow.MAG], outs["gds"])
    magic.write_lef(cell, tmp_path, [flow.MAG], outs["lef"])
    magic.extract(cell, tmp_path, [flow.MAG], outs["spice"], parasitics=True)
    assert magic.drc(cell, tmp_path, [flow.MAG]) is not None
    silence(monkeypatch, "magic")
    calls = {"drc": lambda: magic.drc(cell, tmp_path, [flow.MAG]),
             "gds": lambda: magic.write_gds(cell, tmp_path, [flow.MAG], outs["gds"]),
             "lef": lambda: magic.write_lef(cell, tmp_path, [flow.MAG], outs["lef"]),
             "extract": lambda: magic.extract(cell, tmp_path, [flow.MAG], outs["spice"], parasitics=True)}
    for name, call in calls.items():
        with pytest.raises(magic.MagicError):
            call()


def test_silent_klayout_is_an_error_beside_an_earlier_report(built, tmp_path, monkeypatch):
    gds = flow.cell_paths("nudge_sc__clkinv_1")["gds"]
    report = tmp_path / "r.lyrdb"
    klayout_drc.run(gds, "nudge_sc__clkinv_1", report)
    assert report.is_file()
    silence(monkeypatch, "klayout")
    with pytest.raises(klayout_drc.KlayoutDrcError):
        klayout_drc.run(gds, "nudge_sc__clkinv_1", report)


def test_silent_xschem_is_an_error_beside_an_earlier_netlist(built, tmp_path, monkeypatch):
    sch = spec.load("nudge_sc__clkinv_1").schematic
    out = xschem.netlist(sch, tmp_path)
    assert out.is_file()
    silence(monkeypatch, "xschem")
    with pytest.raises(RuntimeError, match="xschem could not netlist"):
        xschem.netlist(sch, tmp_path)


def test_silent_ngspice_is_an_error_beside_an_earlier_run(built, tmp_path, monkeypatch):
    c = spec.load("nudge_sc__clkinv_1")
    paths = flow.cell_paths(c.name)
    assert checks.simulate(c, paths, corners=("tt",), work=tmp_path)["pass"]   # the control
    silence(monkeypatch, "ngspice")
    with pytest.raises(spice.SimError, match="no circuit"):
        checks.simulate(c, paths, corners=("tt",), work=tmp_path)
    conb = spec.load("nudge_sc__conb_1")
    with pytest.raises(spice.SimError):
        checks.simulate(conb, flow.cell_paths(conb.name), corners=("tt",), work=tmp_path / "tie")
    with pytest.raises(spice.SimError):
        flagbench.run_test(flow.cell_paths("nudge_sc__dffsl_1")["pex_spice"], "nudge_sc__dffsl_1",
                           spice.CORNERS["tt"], tmp_path / "flag", spec.load("nudge_sc__dffsl_1").spec["flag"])


EARLY_EXIT = Path(__file__).parent / "cases" / "fake_early_exit"


@pytest.mark.parametrize("fake", ["closed_stdin", "reads_one_byte"])
def test_a_simulator_that_ends_before_reading_is_an_error_in_either_order(built, tmp_path, monkeypatch, fake):
    """A simulator that ends early shows either as a closed pipe when the session writes to it or
    as the end of its output, by timing alone; the CI of 70fdfa7 met the first with the silent
    ngspice as a BrokenPipeError. Each fake fixes one order, so both run on every machine."""
    monkeypatch.setenv("PATH", f"{EARLY_EXIT / fake}:{os.environ['PATH']}")
    assert tech.require_tool("ngspice").startswith(str(EARLY_EXIT / fake))
    if fake == "closed_stdin":
        # the order is fixed here, not left to timing: each simulator start returns only once
        # the fake has closed its input, so the session's first write meets a closed pipe
        mark = tmp_path / "closed"
        monkeypatch.setenv("NUDGE_FAKE_CLOSED", str(mark))
        popen = subprocess.Popen

        def popen_then_wait(*a, **k):
            mark.unlink(missing_ok=True)
            proc = popen(*a, **k)
            for _ in range(500):
                if mark.exists():
                    return proc
                time.sleep(0.01)
            raise AssertionError("the fake simulator never closed its input")

        monkeypatch.setattr(spice.subprocess, "Popen", popen_then_wait)
    # one simulator slot of the test's own, so that a slot the failed session kept shows below
    monkeypatch.setattr(spice, "SLOTS", 1)
    monkeypatch.setattr(spice, "LOCKS", tmp_path / "locks")
    with pytest.raises(spice.SimError, match="ngspice ended"):
        spice.Session("* empty\n.end\n", tmp_path / "session", "early")
    with pytest.raises(spice.SimError, match="ngspice ended"):
        flagbench.run_test(flow.cell_paths("nudge_sc__dffsl_1")["pex_spice"], "nudge_sc__dffsl_1",
                           spice.CORNERS["tt"], tmp_path / "flag", spec.load("nudge_sc__dffsl_1").spec["flag"])
    # the failed sessions gave their slot back: the lock file is free (a kept one would make the
    # next simulator of this process wait for ever)
    with open(tmp_path / "locks" / "spice_0.lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        fcntl.flock(f, fcntl.LOCK_UN)


def test_silent_tools_in_block_sign_off_are_errors_beside_earlier_outputs(tmp_path, monkeypatch):
    """Each sign-off step of a block with its tool silent and its output of an earlier run in place."""
    so = tmp_path / "signoff"
    (so / "netgen").mkdir(parents=True)
    (so / "counter4.pwr.v").write_text("module counter4 (); endmodule\n")
    report = so / "netgen" / "counter4.lvs.txt"
    report.write_text("Final result: Circuits match uniquely.\nCell pin lists are equivalent.\n")
    ext = so / "counter4.ext.spice"
    ext.write_text(".subckt counter4\n.ends\n")
    gds = so / "counter4.gds"
    shutil.copy(flow.cell_paths("nudge_sc__clkinv_1")["gds"], gds)
    silence(monkeypatch, "openroad", "magic", "netgen")
    with pytest.raises(blocks.BlockError, match="export failed"):
        blocks.export(tmp_path, "counter4", so)
    with pytest.raises(magic.MagicError):
        blocks.magic_drc(gds, "nudge_sc__clkinv_1", so / "magic")
    with pytest.raises(magic.MagicError):
        blocks.magic_extract(gds, "nudge_sc__clkinv_1", so / "magic", ext)
    with pytest.raises(lvs.LvsError):
        blocks.netgen_lvs(ext, "counter4", so / "counter4.pwr.v", [], report)


def test_silent_simulator_in_a_damage_case_is_an_error_row(built, monkeypatch):
    silence(monkeypatch, "ngspice")
    row = damage.guarded_case("nudge_sc__tap_1", "contact", "nsubdiffcont")
    assert row["checks"] == {} and row["error"].startswith("SimError"), row
    assert damage.verdict([row])["errors"] == [row]


# --- the Liberty reader, which the re-simulation check and the STA of the blocks' spec read ---
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_a_cut_or_garbled_liberty_is_an_error(corner):
    from nudgeflops import liberty
    text = liberty.lib_path(corner).read_text()
    lib = liberty.parse_liberty(text)   # the control
    assert {g.args[0] for g in lib.groups if g.kind == "cell"} == set(CELLS)
    cell_at = [m.start() for m in re.finditer(r"(?m)^\s*cell\s*\(", text)]
    cuts = {"at_a_cell": text[: cell_at[len(cell_at) // 2]],          # whole groups, the last ones missing
            "in_a_statement": text[: len(text) // 2],
            "a_brace_lost": text.replace("}", "", 1),
            "an_attribute_garbled": text.replace(" : ", " ", 1)}
    for name, cut in cuts.items():
        with pytest.raises((liberty.CharError, IndexError)):
            liberty.parse_liberty(cut)
