"""Issue 47: every delay and timing-check limit in lib/nudge_sc.v's specify blocks is the tt
Liberty's value of that arc at the point README.md states (its table "Specify point"), and
Icarus Verilog with -gspecify, no SDF, shows those delays.

Nothing of the writer (nudgeflops/views.py: specify_lines) is used here. The Verilog is read by a
parser of this file's own; any line of a specify block it cannot take apart is a problem. The
Liberty is read by tests/libtext.py (the tests' own reader), and each table is looked up at the
README's point (an index of the table, else the bilinear interpolation).

Planted faults: copies of lib/nudge_sc.v, each starting with a line that says it is deliberate
test damage: every number moved just past the comparison's limit (and just inside it, which must
pass), every number doubled, each path's rise and fall exchanged, each $setuphold's setup and
hold exchanged, each pair of $setuphold lines with D's edges exchanged, each $width pair with
CLK's edges exchanged (where the two values differ), each line removed, a line doubled, a number
garbled, a whole block removed, and lib/nudge_sc.v as committed at 097ec05 (every number 0.0).
The case of the issue (tests/fixtures/c-verilog-delays, a copy of ../shared/cases/c-verilog-delays)
is run as its README says and its two lines compared with the Liberty.
"""
import re
import subprocess
from pathlib import Path

import pytest

from libtext import at, groups, table
from nudgeflops import spec

ROOT = spec.ROOT
LIB_V = ROOT / "lib" / "nudge_sc.v"
LIB_TT = ROOT / "lib" / "nudge_sc__tt_025C_1v80.lib"
CASE = Path(__file__).parent / "fixtures" / "c-verilog-delays"
BEFORE = "097ec05"     # the issue's commit: every specify number 0.0
DAMAGE = "// deliberate test damage (tests/test_verilog_delays.py): "
# The Verilog writes the Liberty's own decimals: a number that differs from the Liberty's by more
# than this (ns) is a problem. The planted copies move a number by 2x and 0.5x of it.
LIMIT_NS = 1e-9
PRECISION_NS = 0.001   # `timescale 1ns / 1ps: the simulator rounds every delay to 1 ps

NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


# --- the README's point ---------------------------------------------------------------------------
def readme_points(text: str | None = None) -> dict[str, dict[str, float]]:
    """README.md's table "Specify point": cell -> {slew_ns, load_pf, constraint_slew_ns}."""
    text = (ROOT / "README.md").read_text() if text is None else text
    m = re.search(r"(?m)^\| cell \| delay: input slew \(ns\) \| delay: load \(pF\) \| "
                  r"setup, hold, \$width: CLK and D slew \(ns\) \|\n\|[-| ]+\|\n((?:\|.*\|\n)+)", text)
    assert m, "README.md has no table 'Specify point' (cell | delay: input slew (ns) | ...)"
    points = {}
    for row in m.group(1).splitlines():
        cells = [c.strip().strip("`") for c in row.strip("|").split("|")]
        assert len(cells) == 4, row
        points[cells[0]] = {"slew_ns": float(cells[1]), "load_pf": float(cells[2]),
                            "constraint_slew_ns": None if cells[3] == "-" else float(cells[3])}
    return points


# --- the Liberty: every arc's numbers at the point ------------------------------------------------
def _attr(text: str, span: tuple[int, int], name: str) -> str | None:
    """A simple attribute directly in span (not inside a sub-group): the text of its value."""
    found = []
    body = text[span[0]:span[1]]
    first = body.index("{")
    for m in re.finditer(rf'(?<![\w]){name}\s*:\s*"?([^";]*)"?\s*;', body):
        depth = body[first + 1:m.start()].count("{") - body[first + 1:m.start()].count("}")
        if depth == 0:
            found.append(m.group(1).strip())
    if len(found) > 1:
        raise LookupError(f"{len(found)} attributes {name}")
    return found[0] if found else None


def _name(text: str, span: tuple[int, int]) -> str:
    return re.match(r'\w+\s*\(\s*"?([^")]*)"?\s*\)', text[span[0]:span[1]]).group(1)


def _has(text: str, span: tuple[int, int], table_name: str) -> bool:
    return bool(groups(text, span, table_name))


def expected(lib_text: str, cell: str, point: dict) -> dict[tuple, dict]:
    """key -> {"values": [...], "arrow": ...} of every arc of the cell in the Liberty text.
    Keys: ("path", edge or "", related, pin); ("setuphold", related, D edge, pin);
    ("width", edge, pin)."""
    cells = groups(lib_text, (0, len(lib_text)), "cell", cell)
    if len(cells) != 1:
        raise LookupError(f"{len(cells)} cell groups {cell}")
    found, constraint = {}, {}
    for pspan in groups(lib_text, cells[0], "pin"):
        pin = _name(lib_text, pspan)
        for tspan in groups(lib_text, pspan, "timing"):
            kind = _attr(lib_text, tspan, "timing_type") or "combinational"
            rel = _attr(lib_text, tspan, "related_pin")
            if kind in ("combinational", "rising_edge", "falling_edge"):
                where = (point["slew_ns"], point["load_pf"])
                vals = [at(table(lib_text, tspan, q), where) for q in ("cell_rise", "cell_fall")
                        if _has(lib_text, tspan, q)]
                edge = {"combinational": "", "rising_edge": "posedge", "falling_edge": "negedge"}[kind]
                sense = _attr(lib_text, tspan, "timing_sense") or "non_unate"
                found[("path", edge, rel, pin)] = {
                    "values": vals, "arrow": {"negative_unate": "-=>", "positive_unate": "+=>"}.get(sense, "=>"),
                    "tables": [q for q in ("cell_rise", "cell_fall") if _has(lib_text, tspan, q)]}
            elif kind in ("setup_rising", "hold_rising"):
                where = (point["constraint_slew_ns"], point["constraint_slew_ns"])
                for q, d_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    constraint.setdefault(("setuphold", rel, d_edge, pin), {})[kind.split("_")[0]] = \
                        at(table(lib_text, tspan, q), where)
            elif kind == "min_pulse_width":
                where = (point["constraint_slew_ns"],)
                for q, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    found[("width", edge, pin)] = {"values": [at(table(lib_text, tspan, q), where)]}
            else:
                raise LookupError(f"{cell}: timing_type {kind} has no Verilog check here")
    for key, c in constraint.items():
        found[key] = {"values": [c.get("setup"), c.get("hold")]}
    return found


# --- the Verilog: every specify item, read here ---------------------------------------------------
PATH = re.compile(rf"^\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*([-+]?=>)\s*(?:\(\s*(\w+)\s*[-+]?\s*:\s*(\w+)\s*\)|(\w+))\s*\)"
                  rf"\s*=\s*\(\s*({NUM}(?:\s*,\s*{NUM})*)\s*\)\s*;$")
SETUPHOLD = re.compile(rf"^\$setuphold\s*\(\s*(posedge)\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,\s*({NUM})\s*,"
                       rf"\s*({NUM})\s*,\s*notifier\s*\)\s*;$")
WIDTH = re.compile(rf"^\$width\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*({NUM})\s*,\s*0\s*,\s*notifier\s*\)\s*;$")


def modules(text: str) -> dict[str, str]:
    found = {}
    for m in re.finditer(r"(?ms)^module\s+(\w+)\s*\(.*?^endmodule\b", text):
        if m.group(1) in found:
            raise LookupError(f"module {m.group(1)} twice")
        found[m.group(1)] = m.group(0)
    return found


def specify_items(module: str) -> tuple[dict[tuple, dict], list[str]]:
    """key -> {"values", "arrow"} of one module's specify block, and the problems in reading it
    (no block, two blocks, a line not taken apart, an item twice)."""
    blocks = re.findall(r"(?ms)^\s*specify\s*$(.*?)^\s*endspecify\s*$", module)
    if len(blocks) != 1:
        return {}, [f"{len(blocks)} specify blocks"]
    items, bad = {}, []
    for raw in blocks[0].splitlines():
        line = re.sub(r"//.*", "", raw).strip()
        if not line:
            continue
        if m := PATH.match(line):
            edge, rel, arrow, out1, _data, out2, nums = m.groups()
            key, item = ("path", edge or "", rel, out1 or out2), \
                {"values": [float(x) for x in nums.split(",")], "arrow": arrow}
        elif m := SETUPHOLD.match(line):
            key, item = ("setuphold", m.group(2), m.group(3), m.group(4)), \
                {"values": [float(m.group(5)), float(m.group(6))]}
        elif m := WIDTH.match(line):
            key, item = ("width", m.group(1), m.group(2)), {"values": [float(m.group(3))]}
        else:
            bad.append(f"a line not taken apart: {raw.strip()!r}")
            continue
        if key in items:
            bad.append(f"{key} twice")
        items[key] = item
    return items, bad


def problems(v_text: str, lib_text: str, points: dict | None = None) -> list[str]:
    """Every difference between the Verilog's specify blocks and the Liberty at the README's
    point, each naming the cell, the arc and the number."""
    points = points or readme_points()
    mods = modules(v_text)
    cells = [_name(lib_text, s) for s in groups(lib_text, (0, len(lib_text)), "cell")]
    out = []
    for cell, span in zip(cells, groups(lib_text, (0, len(lib_text)), "cell")):
        if cell not in mods:
            out.append(f"{cell}: no module")
            continue
        got, bad = specify_items(mods[cell])
        out += [f"{cell}: {b}" for b in bad]
        if cell in points:
            want = expected(lib_text, cell, points[cell])
        else:
            want = {}
            if groups(lib_text, span, "timing"):
                out.append(f"{cell}: timing arcs but no row in README's table 'Specify point'")
        for key in sorted(set(want) - set(got)):
            out.append(f"{cell} {key}: in the Liberty, not in the Verilog")
        for key in sorted(set(got) - set(want)):
            out.append(f"{cell} {key}: in the Verilog, not in the Liberty")
        for key in sorted(set(want) & set(got)):
            w, g = want[key], got[key]
            names = {"path": w.get("tables"), "setuphold": ["setup", "hold"], "width": ["limit"]}[key[0]]
            if key[0] == "path" and g["arrow"] != w["arrow"]:
                out.append(f"{cell} {key}: polarity {g['arrow']}, the Liberty's timing_sense gives {w['arrow']}")
            if len(g["values"]) != len(w["values"]):
                out.append(f"{cell} {key}: {len(g['values'])} numbers for the Liberty's {names}")
                continue
            for name, gv, wv in zip(names, g["values"], w["values"]):
                if wv is None or abs(gv - wv) > LIMIT_NS:
                    out.append(f"{cell} {key} {name}: Verilog {gv!r}, Liberty {wv!r}")
    return out


@pytest.fixture(scope="module")
def texts():
    return LIB_V.read_text(), LIB_TT.read_text()


def test_specify_numbers_are_the_liberty_at_the_readme_point(texts):
    v, lib = texts
    assert problems(v, lib) == []


def test_every_cell_with_arcs_has_a_point_and_numbers(texts):
    """Every cell of the Liberty with a timing arc has a README row and a non-empty specify block;
    every delay is positive (a 0.0 is what the issue saw)."""
    v, lib = texts
    points, mods = readme_points(), modules(v)
    with_arcs = [_name(lib, s) for s in groups(lib, (0, len(lib)), "cell")
                 if groups(lib, s, "timing")]
    assert len(with_arcs) == 7, with_arcs    # 3 inverters, 4 flops
    for cell in with_arcs:
        assert cell in points, cell
        got, bad = specify_items(mods[cell])
        assert not bad and got, (cell, bad)
        for key, item in got.items():
            if key[0] == "path":
                assert all(x > 0 for x in item["values"]), (cell, key, item)


# --- planted faults --------------------------------------------------------------------------------
def _specify_spans(v_text: str) -> list[tuple[str, int, int]]:
    return [(m.group(1), m.start(2), m.end(2)) for m in
            re.finditer(r"(?ms)^module\s+(\w+)\b.*?^\s*specify\s*$(.*?)^\s*endspecify\s*$", v_text)]


def _numbers_in_specify(v_text: str) -> list[tuple[str, int, int, str]]:
    """(cell, start, end, line) of every number in a specify item (not in a comment, not the
    $width threshold 0)."""
    out = []
    for cell, a, b in _specify_spans(v_text):
        pos = a
        for line in v_text[a:b].splitlines(keepends=True):
            code = re.sub(r"//.*", "", line)
            for m in re.finditer(NUM, code):
                before = code[:m.start()]
                if re.search(r"\w$", before) or (code.lstrip().startswith("$width") and before.count(",") == 2):
                    continue
                out.append((cell, pos + m.start(), pos + m.end(), line.strip()))
            pos += len(line)
    return out


def _copy(v_text: str, what: str, a: int, b: int, new: str) -> str:
    return DAMAGE + what + "\n" + v_text[:a] + new + v_text[b:]


def test_every_number_moved_past_the_limit_is_named_and_inside_it_is_not(texts):
    v, lib = texts
    nums = _numbers_in_specify(v)
    assert len(nums) >= 7 + 4 * 6, len(nums)
    missed, wrongly = [], []
    for cell, a, b, line in nums:
        x = float(v[a:b])
        for factor, named in ((2.0, True), (-2.0, True), (0.5, False), (-0.5, False)):
            copy = _copy(v, f"{cell}: {line} moved by {factor} x the limit", a, b, f"{x + factor * LIMIT_NS:.13f}")
            bad = [p for p in problems(copy, lib) if p.startswith(cell)]
            if named and not bad:
                missed.append((cell, line, factor))
            if not named and bad:
                wrongly.append((cell, line, factor, bad))
    assert missed == [] and wrongly == []


def test_every_number_doubled_is_named(texts):
    v, lib = texts
    missed = []
    for cell, a, b, line in _numbers_in_specify(v):
        x = float(v[a:b])
        copy = _copy(v, f"{cell}: {line} doubled", a, b, repr(2 * x))
        if x != 0 and not [p for p in problems(copy, lib) if p.startswith(cell)]:
            missed.append((cell, line))
    assert missed == []


def _lines(v_text: str, pattern: str) -> list[tuple[str, int, int]]:
    out = []
    for cell, a, b in _specify_spans(v_text):
        for m in re.finditer(pattern, v_text[a:b], re.M):
            out.append((cell, a + m.start(), a + m.end()))
    return out


def test_rise_and_fall_exchanged_are_named(texts):
    v, lib = texts
    cases = 0
    for cell, a, b in _lines(v, rf"= \(({NUM}), ({NUM})\);"):
        r, f = re.match(rf"= \(({NUM}), ({NUM})\);", v[a:b]).groups()
        if float(r) == float(f):
            continue
        cases += 1
        copy = _copy(v, f"{cell}: rise and fall exchanged", a, b, f"= ({f}, {r});")
        assert [p for p in problems(copy, lib) if p.startswith(cell)], (cell, v[a:b])
    assert cases >= 3 + 4 + 2   # the inverters, every CLK->Q, the D->ERR pairs


def test_setup_and_hold_exchanged_are_named(texts):
    v, lib = texts
    found = _lines(v, rf"\$setuphold\(.*?, ({NUM}), ({NUM}), notifier\);")
    assert len(found) == 8, found
    for cell, a, b in found:
        s, h = re.search(rf", ({NUM}), ({NUM}), notifier", v[a:b]).groups()
        new = v[a:b].replace(f", {s}, {h}, notifier", f", {h}, {s}, notifier")
        copy = _copy(v, f"{cell}: setup and hold exchanged", a, b, new)
        assert [p for p in problems(copy, lib) if p.startswith(cell) and ("setup" in p or "hold" in p)], (cell, v[a:b])


@pytest.mark.parametrize("check", ["setuphold", "width"])
def test_edges_exchanged_are_named(texts, check):
    """D's (or CLK's) posedge and negedge lines exchanged: named where their numbers differ."""
    v, lib = texts
    named = 0
    for cell, a, b in _specify_spans(v):
        block = v[a:b]
        one, other = ("posedge D,", "negedge D,") if check == "setuphold" else ("$width(posedge CLK", "$width(negedge CLK")
        lines = [ln for ln in block.splitlines() if one in ln or other in ln]
        if not lines:
            continue
        assert len(lines) == 2, (cell, lines)
        nums = [[float(x) for x in re.findall(NUM, re.sub(r"//.*", "", ln).split(",", 1)[1])] for ln in lines]
        swapped = block.replace(one, "\0").replace(other, one).replace("\0", other)
        copy = _copy(v, f"{cell}: {check} edges exchanged", a, b, swapped)
        bad = [p for p in problems(copy, lib) if p.startswith(cell)]
        if nums[0] != nums[1]:
            named += 1
            assert bad, (cell, check)
        else:
            assert bad == [], (cell, check, bad)   # equal numbers: the copy is the same library
    assert named == (4 if check == "setuphold" else 0), (check, named)


def test_each_line_removed_or_doubled_is_named(texts):
    v, lib = texts
    items = _lines(v, r"^\s*[($].*;.*\n")
    assert len(items) >= 3 + 4 * 5 + 3 * 2, len(items)
    for cell, a, b in items:
        assert [p for p in problems(_copy(v, f"{cell}: a line removed", a, b, ""), lib) if p.startswith(cell)], v[a:b]
    cell, a, b = items[0]
    assert [p for p in problems(_copy(v, f"{cell}: a line doubled", a, b, v[a:b] * 2), lib) if "twice" in p]


def test_a_garbled_or_missing_block_is_named(texts):
    v, lib = texts
    cell, a, b, line = _numbers_in_specify(v)[0]
    copy = _copy(v, f"{cell}: a number garbled", a, b, v[a:b].replace(".", ".x", 1))
    assert any("not taken apart" in p for p in problems(copy, lib)), problems(copy, lib)
    for cell, a, b in _specify_spans(v):
        start = v.rindex("    specify", 0, a)
        end = v.index("endspecify", b) + len("endspecify\n")
        copy = _copy(v, f"{cell}: the specify block removed", start, end, "")
        bad = [p for p in problems(copy, lib) if p.startswith(cell)]
        assert any("0 specify blocks" in p for p in bad), (cell, bad)


def test_the_verilog_of_the_issue_fails(texts):
    """lib/nudge_sc.v as committed at 097ec05: every cell with arcs is named."""
    _v, lib = texts
    p = subprocess.run(["git", "show", f"{BEFORE}:lib/nudge_sc.v"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    bad = problems(DAMAGE + "lib/nudge_sc.v of 097ec05\n" + p.stdout, lib)
    for cell in readme_points():
        assert any(b.startswith(cell) for b in bad), (cell, bad)


def test_a_garbled_liberty_or_readme_is_an_error(texts):
    v, lib = texts
    cut = lib[: lib.index('cell ("nudge_sc__dff_1")') + 200]
    with pytest.raises(LookupError):
        problems(v, cut)
    with pytest.raises(AssertionError):
        readme_points("# a README without the table\n")
    readme = (ROOT / "README.md").read_text()
    row = re.search(r"(?m)^\| `?nudge_sc__dff_1`? \| 0\.1224745 \|.*$", readme).group(0)
    with pytest.raises(ValueError):
        readme_points(readme.replace(row, row.replace("0.", "O.", 1)))


# --- Icarus Verilog, -gspecify, no SDF: the delays as a simulation sees them -----------------------
SCENARIOS = {
    # cell: [(label, stimulus before the measured change, the change, the output, its new value,
    #         the Liberty arc key, the table index: 0 cell_rise, 1 cell_fall (or the single one))]
    "inverter": [("A rise -> Y fall", "a = 0; #5;", "a = 1;", "y", "0", ("path", "", "A", "Y"), 1),
                 ("A fall -> Y rise", "a = 1; #5;", "a = 0;", "y", "1", ("path", "", "A", "Y"), 0)],
    "flop": [("CLK rise -> Q rise", "d = 1; #5;", "clk = 1;", "q", "1", ("path", "posedge", "CLK", "Q"), 0),
             ("CLK rise -> Q fall", "clk = 0; #5 d = 0; #5;", "clk = 1;", "q", "0", ("path", "posedge", "CLK", "Q"), 1)],
}
ERR_SCENARIOS = {
    "nudge_sc__dffsl_1": [  # while CLK is high ERR = Q ^ D; the next rising edge clears it
        ("D rise -> ERR rise", "clk = 0; d = 0; #5 clk = 1; #5;", "d = 1;", "e", "1", ("path", "", "D", "ERR"), 0),
        ("D fall -> ERR fall", "#5;", "d = 0;", "e", "0", ("path", "", "D", "ERR"), 1),
        ("CLK rise -> ERR fall", "d = 1; #5 clk = 0; #5;", "clk = 1;", "e", "0", ("path", "posedge", "CLK", "ERR"), 0)],
    "nudge_sc__dfftd_1": [  # while CLK is high ERR = D ^ captured; the falling edge clears it
        ("D rise -> ERR rise", "clk = 0; d = 0; #5 clk = 1; #5;", "d = 1;", "e", "1", ("path", "", "D", "ERR"), 0),
        ("D fall -> ERR fall", "#5;", "d = 0;", "e", "0", ("path", "", "D", "ERR"), 1),
        ("CLK fall -> ERR fall", "d = 1; #5;", "clk = 0;", "e", "0", ("path", "negedge", "CLK", "ERR"), 0)],
    "nudge_sc__dffcn_1": [  # D 50 ps before the rising edge (inside the window): a flagged capture
        ("D rise -> ERR rise", "clk = 0; d = 0; #5 clk = 1; #5 clk = 0; #4.95;", "d = 1; t0 = $realtime; #0.05 clk = 1;", "e", "1",
         ("path", "", "D", "ERR"), 0),
        ("CLK fall -> ERR fall", "#5;", "clk = 0;", "e", "0", ("path", "negedge", "CLK", "ERR"), 0)],
}


def scenarios(cell: str) -> list[tuple]:
    if "clkinv" in cell:
        return SCENARIOS["inverter"]
    if cell.startswith("nudge_sc__dff"):
        return SCENARIOS["flop"] + ERR_SCENARIOS.get(cell, [])
    return []


def tb_text(cell: str) -> str:
    inv = "clkinv" in cell
    ports = ".A(a), .Y(y)" if inv else ".D(d), .CLK(clk), .Q(q)" + (", .ERR(e)" if "ERR" in modules(LIB_V.read_text())[cell].split(")")[0] else "")
    lines = []
    for label, before, change, out, value, _key, _i in scenarios(cell):
        mark = "" if "t0 = $realtime;" in change else " t0 = $realtime;"   # t0: at the cause
        lines.append(f"        {before} {change}{mark} wait ({out} === 1'b{value}); "
                     f'$display("DELAY {label}: %0.4f", $realtime - t0);')
    return f"""// a bench of tests/test_verilog_delays.py: each line one delay of {cell}
`timescale 1ns / 1ps
module tb;
    reg a = 0, d = 0, clk = 0;
    wire y, q, e;
    realtime t0;
    {cell} dut ({ports});
    initial begin
{chr(10).join(lines)}
        #5 $finish;
    end
endmodule
"""


def run_iverilog(models: list[Path], tb: str, folder: Path) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.v").write_text(tb)
    out = folder / "tb.vvp"
    out.unlink(missing_ok=True)
    c = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(out)] + [str(m) for m in models] + [str(folder / "tb.v")],
                       capture_output=True, text=True, timeout=300)
    assert c.returncode == 0, c.stderr
    r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    return r.stdout


@pytest.mark.parametrize("cell", sorted(readme_points()))
def test_simulated_delays_are_the_liberty(texts, cell, tmp_path):
    """Icarus Verilog -gspecify on lib/nudge_sc.v, no SDF: each output change comes the Liberty's
    delay after its cause (to the 1 ps the timescale keeps)."""
    v, lib = texts
    want = expected(lib, cell, readme_points()[cell])
    scen = scenarios(cell)
    paths = {k for k in want if k[0] == "path"}
    assert {s[5] for s in scen} == paths, (cell, sorted(paths))   # every path has its change here
    out = run_iverilog([LIB_V], tb_text(cell), tmp_path)
    got = dict(re.findall(rf"(?m)^DELAY (.*?): ({NUM})$", out))
    assert len(got) == len(scen), out
    for label, *_rest, key, i in scen:
        lib_ns = want[key]["values"][i]
        assert abs(float(got[label]) - lib_ns) <= PRECISION_NS / 2 + 1e-9, (cell, label, got[label], lib_ns)


def test_every_cell_with_a_readme_row_has_scenarios():
    assert all(scenarios(c) for c in readme_points())


# --- the case of the issue -----------------------------------------------------------------------
def case_lines(models: list[Path], folder: Path) -> dict[str, float]:
    """The case as its README runs it: `iverilog -g2012 -gspecify -o tb lib/nudge_sc.v tb.v && vvp tb`."""
    out = run_iverilog(models, (CASE / "tb.v").read_text(), folder)
    got = {m.group(1): float(m.group(2)) for m in
           re.finditer(rf"(?m)^(clkinv_1 A rise -> Y fall|dff_1 CLK rise -> Q rise) after ({NUM}) ns$", out)}
    assert len(got) == 2, out
    return got


def case_problems(got: dict[str, float], lib: str) -> list[str]:
    pts = readme_points()
    inv = expected(lib, "nudge_sc__clkinv_1", pts["nudge_sc__clkinv_1"])[("path", "", "A", "Y")]["values"][1]
    ff = expected(lib, "nudge_sc__dff_1", pts["nudge_sc__dff_1"])[("path", "posedge", "CLK", "Q")]["values"][0]
    out = []
    for label, lib_ns in (("clkinv_1 A rise -> Y fall", inv), ("dff_1 CLK rise -> Q rise", ff)):
        if abs(got[label] - round(lib_ns, 3)) > 1e-9:
            out.append(f"{label}: {got[label]:.3f} ns, the Liberty's {lib_ns} ns (printed {lib_ns:.3f})")
    return out


def test_case_prints_the_liberty_delays(texts, tmp_path):
    _v, lib = texts
    got = case_lines([LIB_V], tmp_path)
    assert case_problems(got, lib) == [], got
    assert all(x > 0 for x in got.values())


def test_case_on_the_verilog_of_the_issue_fails(texts, tmp_path):
    _v, lib = texts
    p = subprocess.run(["git", "show", f"{BEFORE}:lib/nudge_sc.v"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    old = tmp_path / "nudge_sc.v"
    old.write_text(DAMAGE + "lib/nudge_sc.v of 097ec05\n" + p.stdout)
    got = case_lines([old], tmp_path / "run")
    assert got == {"clkinv_1 A rise -> Y fall": 0.0, "dff_1 CLK rise -> Q rise": 0.0}
    assert len(case_problems(got, lib)) == 2
