"""The cell LVS (nudgeflops.lvs.run, as `make test` runs it) must fail a device's W or L just past
the kit set-up's tolerance and two ports exchanged in a .subckt line, and pass what lies just
inside the tolerance.

- The case tests/fixtures/c-lvs-ports (a copy of ../shared/cases/c-lvs-ports: nudge_sc__dff_1's
  netlists at 097ec05 and damaged copies of them): every file is run, each with the verdict its
  README's table gives.
- Every cell with devices, from its own current netlists (both sides, as `make` builds them):
  every device's W times 1 +- 1.1 tol and L times 1 +- 1.1 tol must fail, times 1 +- 0.9 tol pass
  (tol read from the kit's set-up); every pair of ports exchanged in the .subckt line must fail.
  Each damaged copy is written in the test's own folder; its first line says it is deliberate
  test damage.
- The port order each view carries: the layout's numbering (.mag) and the Verilog module.
"""
from __future__ import annotations

import itertools
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from nudgeflops import flow, layout, lvs, magic, spec, tech, views

CASE = Path(__file__).parent / "fixtures" / "c-lvs-ports"
CASE_CELL = "nudge_sc__dff_1"
DEVICE_CELLS = [c.name for c in spec.all_cells() if c.has_devices]
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


@pytest.fixture(scope="module")
def built():
    return flow.build_all()


def kit_tolerance() -> dict[str, float]:
    """The W and L tolerance the kit's netgen set-up gives each MOS device class the library
    uses; they must be one value each (the damage below is scaled from it)."""
    text = Path(tech.netgen_setup()).read_text()
    found: dict[str, set[float]] = {"w": set(), "l": set()}
    for block in re.split(r"\nset devices \{\}", text):
        if not any(re.search(rf"lappend devices {d}\s", block) for d in MOS):
            continue
        for key, value in re.findall(r"tolerance\s+\{([wl])\s+([0-9.]+)\}", block) + \
                re.findall(r"tolerance\s+\{[wl]\s+[0-9.]+\}\s+\{([wl])\s+([0-9.]+)\}", block):
            found[key].add(float(value))
    assert all(len(v) == 1 for v in found.values()), f"kit set-up MOS tolerances not one each: {found}"
    return {k: v.pop() for k, v in found.items()}


def test_kit_tolerance_is_read():
    assert kit_tolerance() == {"w": 0.01, "l": 0.01}


# --- writing damaged copies ------------------------------------------------------------------------
def damaged(path: Path, what: str, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* deliberate test damage (tests/test_lvs_ports.py): {what}\n{text}")
    return path


def devices(text: str) -> list[tuple[int, dict[str, float]]]:
    """(line index, {w, l}) of each MOS line; a device line without both raises (the copy could
    not be made, which must not pass as no damage)."""
    out = []
    for i, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or not words[0][0] in "Xx" or not any(m in words for m in MOS):
            continue
        props = {k.lower(): float(v) for k, v in (w.split("=", 1) for w in words if "=" in w)
                 if k.lower() in ("w", "l")}
        assert set(props) == {"w", "l"}, f"device line without W and L: {line}"
        out.append((i, props))
    return out


def scaled(text: str, index: int, key: str, factor: float) -> str:
    lines = text.splitlines()
    words = lines[index].split()
    for j, w in enumerate(words):
        k, _, v = w.partition("=")
        if k.lower() == key:
            words[j] = f"{k}={float(v) * factor:.6g}"
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def ports_exchanged(text: str, cell: str, a: int, b: int) -> str:
    """The .subckt line of ``cell`` (continuations joined into it) with ports a and b exchanged;
    the body unchanged."""
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.split()[:2] in ([".subckt", cell], [".SUBCKT", cell]))
    n = 1
    while i + n < len(lines) and lines[i + n].startswith("+"):
        n += 1
    words = " ".join([lines[i]] + [ln[1:] for ln in lines[i + 1:i + n]]).split()
    ports = words[2:]
    ports[a], ports[b] = ports[b], ports[a]
    return "\n".join(lines[:i] + [" ".join(words[:2] + ports)] + lines[i + n:]) + "\n"


def run_all(jobs: list[tuple[str, Path, Path, str, list[str], Path]]) -> list[lvs.LvsResult]:
    """lvs.run on each (cell, layout, schematic, label, declared, folder), a few at once."""
    def one(job):
        cell, lay, sch, label, declared, folder = job
        return lvs.run(lay, cell, sch, cell, folder / f"{label}.out", declared_ports=declared)
    with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
        return list(pool.map(one, jobs))


# --- the case -----------------------------------------------------------------------------------------
def case_verdicts() -> dict[str, bool]:
    """{file: expected match} from the README's table; every damaged or control file of the
    folder must have a row (the layout netlist is the other side of every run)."""
    rows = re.findall(r"^\|\s*([^|]+?)\s*\|\s*(match|mismatch)\s*\|\s*$", (CASE / "README.md").read_text(), re.M)
    verdicts = {}
    for names, verdict in rows:
        for name in names.split(","):
            name = re.sub(r"\(.*?\)", "", name).strip()
            name = name if name.endswith(".spice") else name + ".spice"
            verdicts[name] = verdict == "match"
    files = {p.name for p in CASE.glob("*.spice")} - {f"layout.{CASE_CELL}.spice"}
    assert files == set(verdicts), f"README rows {sorted(verdicts)} vs files {sorted(files)}"
    return verdicts


def test_case_every_file_as_its_readme_says(tmp_path):
    verdicts = case_verdicts()
    assert list(verdicts.values()).count(False) == 5 and list(verdicts.values()).count(True) == 4
    declared = list(spec.load(CASE_CELL).pins)
    lay, sch = CASE / f"layout.{CASE_CELL}.spice", CASE / f"schematic.{CASE_CELL}.spice"
    jobs = []
    for name in sorted(verdicts):
        f = CASE / name
        # a file made from the layout netlist takes the layout's place
        pair = (f, sch) if name.startswith("fail.layout_") or name.startswith("pass.layout_") else (lay, f)
        jobs.append((CASE_CELL, *pair, Path(name).stem, declared, tmp_path))
    wrong = [(j[3], r.summary) for j, r in zip(jobs, run_all(jobs)) if r.match != verdicts[j[3] + ".spice"]]
    assert not wrong, wrong


def test_case_reasons(tmp_path):
    """The W/L copies fail on a property error, the port copies on the port order of their side."""
    declared = list(spec.load(CASE_CELL).pins)
    lay, sch = CASE / f"layout.{CASE_CELL}.spice", CASE / f"schematic.{CASE_CELL}.spice"
    r = lvs.run(lay, CASE_CELL, CASE / "fail.MP3_W_x1.011.spice", CASE_CELL, tmp_path / "w.out", declared_ports=declared)
    assert "Property errors were found" in r.summary and not r.port_problems
    r = lvs.run(lay, CASE_CELL, CASE / "fail.ports_D_CLK_swapped.spice", CASE_CELL, tmp_path / "s.out",
                declared_ports=declared)
    assert [p.split()[0] for p in r.port_problems] == ["schematic"]
    r = lvs.run(CASE / "fail.layout_ports_D_CLK_swapped.spice", CASE_CELL, sch, CASE_CELL, tmp_path / "l.out",
                declared_ports=declared)
    assert [p.split()[0] for p in r.port_problems] == ["layout"]
    assert "Port order" in r.report.read_text()


# --- every cell, from its own netlists -----------------------------------------------------------------
@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_damaged_copies_of_every_cell(built, tmp_path, cell):
    paths = flow.cell_paths(cell)
    declared = list(spec.load(cell).pins)
    sides = {"layout": paths["lvs_spice"], "schematic": paths["sch_spice"]}
    texts = {side: p.read_text() for side, p in sides.items()}
    # the two sides draw the same devices (as multisets of W and L): a factor on one side's
    # value is then that factor against the device it is compared with
    sizes = {side: sorted((round(d["w"], 6), round(d["l"], 6)) for _, d in devices(t)) for side, t in texts.items()}
    assert sizes["layout"] == sizes["schematic"], sizes
    tol = kit_tolerance()
    jobs, expect = [(cell, sides["layout"], sides["schematic"], "control", declared, tmp_path)], [True]
    for side, text in texts.items():
        for n, (index, _) in enumerate(devices(text)):
            for key in ("w", "l"):
                for sense, sign in (("wide", 1), ("narrow", -1)):
                    for where, k, verdict in (("past", 1.1, False), ("inside", 0.9, True)):
                        factor = 1 + sign * k * tol[key]
                        label = f"{side}_dev{n}_{key}_{sense}_{where}"
                        f = damaged(tmp_path / side / f"{label}.spice",
                                    f"device {n} ({text.splitlines()[index].split()[0]}) {key.upper()} x{factor:g}",
                                    scaled(text, index, key, factor))
                        jobs.append((cell, *((f, sides["schematic"]) if side == "layout" else (sides["layout"], f)),
                                     label, declared, tmp_path))
                        expect.append(verdict)
        n_ports = len(magic.subckt_ports(sides[side], cell))
        for a, b in itertools.combinations(range(n_ports), 2):
            label = f"{side}_ports_{a}_{b}"
            f = damaged(tmp_path / side / f"{label}.spice", f"ports {a} and {b} exchanged in the .subckt line",
                        ports_exchanged(text, cell, a, b))
            jobs.append((cell, *((f, sides["schematic"]) if side == "layout" else (sides["layout"], f)),
                         label, declared, tmp_path))
            expect.append(False)
    results = run_all(jobs)
    wrong = [(j[3], r.summary) for j, r, e in zip(jobs, results, expect) if r.match != e]
    assert not wrong, wrong
    # the port copies are caught by the port order of the side that was damaged
    for j, r in zip(jobs, results):
        if "_ports_" in j[3]:
            assert [p.split()[0] for p in r.port_problems] == [j[3].split("_")[0]], (j[3], r.port_problems)
    assert expect.count(False) >= 2 * 3   # at least one device's W and L and one port pair a side


# --- the .subckt reader (magic.subckt_ports; the LVS turns its error into LvsError) ----------------
def test_subckt_reader(tmp_path):
    f = tmp_path / "n.spice"
    f.write_text("* x\n.SUBCKT c A\n+ B  C\nX1 A B C m W=1 L=1\n.ends\n")
    assert magic.subckt_ports(f, "c") == ["A", "B", "C"]
    for name, text, match in (("none", "* nothing\n", "0 .subckt"),
                              ("twice", ".subckt c A B\n.ends\n.subckt c A B\n.ends\n", "2 .subckt"),
                              ("params", ".subckt c A B w=1\n.ends\n", "parameters")):
        g = tmp_path / f"{name}.spice"
        g.write_text(text)
        with pytest.raises(magic.MagicError, match=match):
            magic.subckt_ports(g, "c")
        with pytest.raises(lvs.LvsError, match=match):
            lvs.port_order_problems(g, "c", g, "c", ["A", "B"])
    with pytest.raises(magic.MagicError, match="no such"):
        magic.subckt_ports(tmp_path / "missing.spice", "c")


def test_continuation_lines_are_read_in_the_lvs(built, tmp_path):
    """The same schematic written with its .subckt line broken over continuation lines matches;
    with two ports exchanged on a continuation line it does not."""
    cell = "nudge_sc__dff_1"
    paths = flow.cell_paths(cell)
    declared = list(spec.load(cell).pins)
    text = paths["sch_spice"].read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith(".subckt"))
    words = line.split()
    broken = " ".join(words[:4]) + "\n+ " + " ".join(words[4:])
    ok = tmp_path / "broken.spice"
    ok.write_text(text.replace(line, broken))
    assert lvs.run(paths["lvs_spice"], cell, ok, cell, tmp_path / "ok.out", declared_ports=declared).match
    swapped = words[:4] + [words[5], words[4]] + words[6:]
    bad = damaged(tmp_path / "bad.spice", "ports 2 and 3 exchanged on a continuation line",
                  text.replace(line, " ".join(swapped[:4]) + "\n+ " + " ".join(swapped[4:])))
    r = lvs.run(paths["lvs_spice"], cell, bad, cell, tmp_path / "bad.out", declared_ports=declared)
    assert not r.match and r.port_problems


def test_a_side_without_the_cell_gives_no_verdict(built, tmp_path):
    cell = "nudge_sc__clkinv_1"
    paths = flow.cell_paths(cell)
    other = tmp_path / "other.spice"
    other.write_text(paths["sch_spice"].read_text().replace(f".subckt {cell} ", ".subckt nudge_sc__nonesuch_1 "))
    with pytest.raises(lvs.LvsError):
        lvs.run(paths["lvs_spice"], cell, other, cell, tmp_path / "x.out", declared_ports=list(spec.load(cell).pins))


# --- the order each view carries -----------------------------------------------------------------------
@pytest.mark.parametrize("cell", [c.name for c in spec.all_cells()])
def test_layout_numbers_ports_in_the_declared_order(cell):
    c = spec.load(cell)
    text = c.layout().mag_text()
    numbers: dict[str, int] = {}
    lines = text.splitlines()
    for label, port in zip(lines, lines[1:]):
        if label.startswith("flabel") and port.startswith("port "):
            numbers.setdefault(label.split()[-1], int(port.split()[1]))
    assert sorted(numbers, key=numbers.get) == layout.port_numbering(list(c.pins))
    assert sorted(numbers.values()) == list(range(1, len(c.pins) + 1))


def test_layout_with_a_port_not_declared_is_refused():
    c = spec.load("nudge_sc__clkinv_1")
    lay = c.layout()
    lay.port_order = [p for p in lay.port_order if p != "A"]
    with pytest.raises(layout.LayoutError, match="declared"):
        lay.mag_text()
    lay.port_order = None
    with pytest.raises(layout.LayoutError, match="no port order"):
        lay.mag_text()


def test_port_numbering_rule():
    assert layout.port_numbering(["D", "CLK", "Q", "VPWR", "VGND", "VPB", "VNB"]) == \
        ["VGND", "VPWR", "VPB", "VNB", "D", "CLK", "Q"]
    assert layout.port_numbering(["A", "VNB", "Y", "VGND"]) == ["VGND", "VNB", "A", "Y"]


@pytest.mark.parametrize("cell", [c.name for c in spec.all_cells()])
def test_verilog_follows_the_declared_order(cell):
    c = spec.load(cell)
    text = c.verilog.read_text()
    assert views.verilog_order_problem(c, text) is None
    ports = views.verilog_ports(text, cell)
    if len(ports) > 1:   # a copy with its first two ports exchanged is named
        header = re.search(rf"module {cell} \((.*?)\);", text, re.S).group(0)
        first, second = ports[0], ports[1]
        swapped = re.sub(rf"\b{first}\b", "@@", header, count=1)
        swapped = re.sub(rf"\b{second}\b", first, swapped, count=1).replace("@@", second)
        assert "module ports" in views.verilog_order_problem(c, text.replace(header, swapped))


def test_verilog_header_garbled_is_an_error():
    c = spec.load("nudge_sc__dff_1")
    text = c.verilog.read_text()
    with pytest.raises(views.ViewError):
        views.verilog_ports(text.replace(f"module {c.name} (", f"module {c.name}_x ("), c.name)
    with pytest.raises(views.ViewError):
        views.verilog_ports(text.replace("(D, CLK, Q", "(D, CLK // , Q"), c.name)
