"""Library views assembled from the cells: the schematic/symbol drawings, lib/nudge_sc.lef and
lib/nudge_sc.v. `make` regenerates them; the tests compare the committed files byte for byte."""
from __future__ import annotations

import re
from pathlib import Path

from . import spec, xschem

LIB = spec.ROOT / "lib"
LIB_NAME = "nudge_sc"


def pin_list(cell: spec.Cell) -> list[tuple[str, str]]:
    dirs = {"input": "input", "output": "output", "power": "inout", "ground": "inout"}
    return [(p, dirs[d]) for p, d in cell.pins.items()]


def schematic_texts(cell: spec.Cell, widths: dict[str, float] | None = None) -> tuple[str, str]:
    """The drawing of the circuit with its sizing applied (sizing.yaml, or ``widths``)."""
    devices = cell.devices(widths)
    pins = pin_list(cell)
    return xschem.schematic_text(cell.name, devices, pins), xschem.symbol_text(pins)


def write_schematics(cell: spec.Cell) -> list[Path]:
    sch, sym = schematic_texts(cell)
    cell.schematic.parent.mkdir(parents=True, exist_ok=True)
    cell.schematic.write_text(sch)
    cell.symbol.write_text(sym)
    return [cell.schematic, cell.symbol]


def lef_text(cell_lefs: dict[str, Path]) -> str:
    """One LEF of the library: a header, then each cell's MACRO as Magic wrote it."""
    out = ["VERSION 5.7 ;", "NOWIREEXTENSIONATPIN ON ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;',
           "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", ""]
    for name in sorted(cell_lefs):
        text = cell_lefs[name].read_text()
        m = re.search(rf"^MACRO {re.escape(name)}\b.*?^END {re.escape(name)}\s*$", text, re.S | re.M)
        if not m:
            raise RuntimeError(f"{cell_lefs[name]} holds no MACRO {name}")
        out += [m.group(0).rstrip(), ""]
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def pins_on_layer(text: str, cell: str, pins: list[str], layer: str = "li1") -> str:
    """A cell LEF whose signal pins carry only ``layer``: Magic's `lef write` puts every shape
    connected to a pin's label into its PORT, so a net the router joined through met1 (dff_1's
    CLK: two li1 islands and a met1 bridge) would offer met1 as pin access. Such shapes of a
    pin's net move to OBS, where the router keeps off them; the pin is its li1 (every li1 island
    of the net is joined inside the cell)."""
    m = re.search(rf"(?ms)^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}$", text)
    if not m:
        raise RuntimeError(f"LEF holds no MACRO {cell}")
    body = m.group(0)
    moved: list[str] = []
    for pin in pins:
        pm = re.search(rf"(?ms)^  PIN {re.escape(pin)}\n.*?^  END {re.escape(pin)}$", body)
        if not pm:
            raise RuntimeError(f"{cell}: LEF has no PIN {pin}")
        pin_text = pm.group(0)
        groups = re.split(r"(?m)^(?=      LAYER )", pin_text)
        keep, other = [groups[0]], []
        for g in groups[1:]:
            lines = g.splitlines(keepends=True)
            rects = [ln for ln in lines[1:] if ln.strip().startswith("RECT")]
            rest = [ln for ln in lines[1:] if not ln.strip().startswith("RECT")]
            if lines[0].split()[1] == layer:
                keep.append(g)
            else:
                other.append(lines[0] + "".join(rects))
                keep.append("".join(rest))   # the PORT's END and what follows stay
        if other:
            moved += other
            body = body.replace(pin_text, "".join(keep))
    if not moved:
        return text
    if re.search(r"(?m)^  OBS$", body):
        body = re.sub(r"(?m)^  OBS\n", lambda _m: "  OBS\n" + "".join(moved), body, count=1)
    else:
        body = re.sub(rf"(?m)^END {re.escape(cell)}$", lambda _m: "  OBS\n" + "".join(moved) + f"  END\nEND {cell}", body)
    return text.replace(m.group(0), body)


class ViewError(RuntimeError):
    """A view that does not follow its cell's declared interface."""


def verilog_ports(text: str, module: str) -> list[str]:
    """The port list of ``module``'s header as a compile with USE_POWER_PINS defined sees it (the
    `ifdef/`endif lines dropped, what they hold kept). No header, or one this reader cannot take
    apart, raises ViewError."""
    m = re.search(rf"^\s*module\s+{re.escape(module)}\s*\((.*?)\)\s*;", text, re.S | re.M)
    if not m:
        raise ViewError(f"no module header of {module}")
    body = "\n".join(ln for ln in m.group(1).splitlines()
                     if ln.strip() not in ("`ifdef USE_POWER_PINS", "`endif"))
    if "`" in body or "//" in body or "/*" in body:
        raise ViewError(f"{module}: header holds directives or comments this reader does not take apart")
    ports = [p.strip() for p in body.replace("\n", " ").split(",") if p.strip()]
    bad = [p for p in ports if not re.fullmatch(r"[A-Za-z_]\w*", p)]
    if bad:
        raise ViewError(f"{module}: header ports {bad} are not plain names")
    return ports


def verilog_order_problem(cell: spec.Cell, text: str) -> str | None:
    """The Verilog module's ports must be the declared order (spec.yaml `pins`): a positional
    instance connects by it, as a SPICE one does by the .subckt line."""
    got = verilog_ports(text, cell.name)
    return None if got == list(cell.pins) else \
        f"{cell.verilog}: module ports {', '.join(got)}; declared order {', '.join(cell.pins)}"


# --- the specify blocks: the Liberty's numbers --------------------------------------------------
# Each delay and timing-check limit in lib/nudge_sc.v is a number of the tt Liberty, taken at
# the middle point of its table, an index of the table, so no value is interpolated: a delay at
# input slew 0.1224745 ns (the middle index_1 of every delay table, and the slew of the
# Liberty's pin capacitances) and the middle index_2 of the cell's own load table; setup, hold
# and the minimum pulse widths at 0.5 ns of CLK slew and of D slew (the middle of the 3-point
# constraint tables). Single values (no min:typ:max triple): the library has no fast corner to
# give a min, and ss stays in its Liberty for STA. README.md ("Liberty") states the same.
SPECIFY_CORNER = "tt"
DELAY_SLEW_NS = 0.1224745
CONSTRAINT_SLEW_NS = 0.5
SPECIFY_MARK = "// specify: lib/nudge_sc.v, from the tt Liberty (views.specify_lines)"
_SENSE = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def _number(v: float) -> str:
    """The Liberty's number as written there (10 decimals), its trailing zeros dropped."""
    text = f"{v:.10f}".rstrip("0")
    text = text + "0" if text.endswith(".") else text
    return "0.0" if float(text) == 0 else text


def _middle(cell: str, tg, quantity: str, first_ns: float, what: str) -> float | None:
    """A table of a timing group at (first_ns, the middle of index_2) or, for a constraint,
    (first_ns, first_ns); None if the group has no such table. A table whose point is not one
    of its indices is a ViewError: the README's stated point would no longer hold."""
    from .liberty import _floats as _lib_floats   # the Liberty reader's own list of numbers
    found = tg.find(quantity)
    if not found:
        return None
    if len(found) != 1:
        raise ViewError(f"{cell} {what}: {len(found)} {quantity} tables")
    t = found[0]
    i1 = _lib_floats(t.attrs["index_1"][0])
    rows = [_lib_floats(r) for r in t.attrs["values"]]
    if first_ns not in i1:
        raise ViewError(f"{cell} {what} {quantity}: {first_ns} ns is not an index of {i1}")
    i = i1.index(first_ns)
    if "index_2" not in t.attrs:
        if len(rows) != 1 or len(rows[0]) != len(i1):
            raise ViewError(f"{cell} {what} {quantity}: {len(rows)} rows for {len(i1)} indices")
        return rows[0][i]
    i2 = _lib_floats(t.attrs["index_2"][0])
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise ViewError(f"{cell} {what} {quantity}: values are not {len(i1)}x{len(i2)}")
    if quantity.endswith("_constraint"):
        if first_ns not in i2:
            raise ViewError(f"{cell} {what} {quantity}: {first_ns} ns is not an index of {i2}")
        j = i2.index(first_ns)
    else:
        if len(i2) % 2 == 0:
            raise ViewError(f"{cell} {what} {quantity}: {len(i2)} loads have no middle one")
        j = len(i2) // 2
    return rows[i][j]


def specify_lines(cell_name: str, lib, module_text: str) -> list[str]:
    """The specify block of one cell from its Liberty group (liberty.parse_liberty's): a path
    per delay arc, (cell_rise, cell_fall), or the one delay an arc has (an ERR clearing edge
    only falls); $setuphold per D edge; $width per CLK pulse. A timing type without a Verilog
    counterpart here is a ViewError."""
    found = lib.find("cell", cell_name)
    if len(found) != 1:
        raise ViewError(f"{len(found)} cells {cell_name} in the {SPECIFY_CORNER} Liberty")
    cg = found[0]
    ffs = cg.find("ff")
    data_pin = ffs[0].attrs.get("next_state", "").strip('"') if ffs else ""
    state = ffs[0].args[0] if ffs else None
    paths, checks, constraints = [], [], {}
    for pg in cg.find("pin"):
        pin = pg.args[0]
        for tg in pg.find("timing"):
            kind = tg.attrs.get("timing_type", "combinational")
            rel = tg.attrs["related_pin"].strip('"')
            what = f"{rel}->{pin} {kind}"
            if kind in ("combinational", "rising_edge", "falling_edge"):
                rise = _middle(cell_name, tg, "cell_rise", DELAY_SLEW_NS, what)
                fall = _middle(cell_name, tg, "cell_fall", DELAY_SLEW_NS, what)
                if rise is None and fall is None:
                    raise ViewError(f"{cell_name} {what}: no delay table")
                if rise is not None and fall is not None:
                    delay, note = f"({_number(rise)}, {_number(fall)})", "cell_rise, cell_fall"
                else:
                    only = "cell_rise" if fall is None else "cell_fall"
                    delay = f"({_number(rise if fall is None else fall)})"
                    note = f"{only} (the arc has no other: {pin} only {'rises' if fall is None else 'falls'} on it)"
                if kind == "combinational":
                    arrow = _SENSE.get(tg.attrs.get("timing_sense", "non_unate"))
                    if arrow is None:
                        raise ViewError(f"{cell_name} {what}: timing_sense {tg.attrs['timing_sense']}")
                    head = f"({rel} {arrow} {pin})"
                else:
                    if not data_pin:
                        raise ViewError(f"{cell_name} {what}: an edge arc in a cell with no ff next_state")
                    edge = "posedge" if kind == "rising_edge" else "negedge"
                    sign = "+" if pg.attrs.get("function", "").strip('"') == state else ""
                    head = f"({edge} {rel} => ({pin} {sign}: {data_pin}))"
                paths.append(f"        {head} = {delay};   // {note}")
            elif kind in ("setup_rising", "hold_rising"):
                for q in ("rise_constraint", "fall_constraint"):
                    v = _middle(cell_name, tg, q, CONSTRAINT_SLEW_NS, what)
                    if v is None:
                        raise ViewError(f"{cell_name} {what}: no {q}")
                    constraints[(rel, pin, q, kind.split("_")[0])] = v
            elif kind == "min_pulse_width":
                for edge, q, side in (("posedge", "rise_constraint", "high"), ("negedge", "fall_constraint", "low")):
                    v = _middle(cell_name, tg, q, CONSTRAINT_SLEW_NS, what)
                    if v is None:
                        raise ViewError(f"{cell_name} {what}: no {q}")
                    checks.append(f"        $width({edge} {pin}, {_number(v)}, 0, notifier);   "
                                  f"// min_pulse_width {q}: {side} pulse")
            else:
                raise ViewError(f"{cell_name} {what}: timing_type {kind} has no Verilog counterpart here")
    setuphold = []
    for rel, pin in sorted({(k[0], k[1]) for k in constraints}):
        for q, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
            if (rel, pin, q, "setup") not in constraints or (rel, pin, q, "hold") not in constraints:
                raise ViewError(f"{cell_name} {rel}->{pin}: setup_rising and hold_rising must both be there")
            setuphold.append(f"        $setuphold(posedge {rel}, {edge} {pin}, "
                             f"{_number(constraints[(rel, pin, q, 'setup')])}, "
                             f"{_number(constraints[(rel, pin, q, 'hold')])}, notifier);   "
                             f"// setup, hold: {q} ({pin} {'rising' if edge == 'posedge' else 'falling'})")
    checks = setuphold + checks
    if checks and not re.search(r"(?m)^\s*reg\b[^;]*\bnotifier\b", module_text):
        raise ViewError(f"{cell_name}: timing checks need `reg notifier;` in the module")
    body = paths + checks or ["        // no timing arcs in the Liberty"]
    return ["    specify"] + body + ["    endspecify"]


def liberty_for_specify():
    from . import liberty
    path = liberty.lib_path(SPECIFY_CORNER)
    if not path.is_file():
        raise ViewError(f"{path} missing: the Verilog's specify numbers come from it (make liberty)")
    return liberty.parse_liberty(path.read_text())


def with_specify(cell: spec.Cell, text: str, lib) -> str:
    """The cell's model with its marker line replaced by the specify block. The cell's own file
    holds no specify block: every number in it is the Liberty's."""
    if re.search(r"(?m)^\s*specify\b", text):
        raise ViewError(f"{cell.verilog}: holds a specify block; its numbers come from the Liberty "
                        f"(put the line `{SPECIFY_MARK}` in its place)")
    marks = [ln for ln in text.splitlines() if ln.strip() == SPECIFY_MARK]
    if len(marks) != 1:
        raise ViewError(f"{cell.verilog}: {len(marks)} lines `{SPECIFY_MARK}` (one is needed)")
    return text.replace(marks[0], "\n".join(specify_lines(cell.name, lib, text)))


def verilog_text(cells: list[spec.Cell], lib=None) -> str:
    """lib/nudge_sc.v: every cell's model with its specify block from ``lib`` (a parsed Liberty;
    the committed tt one if None)."""
    lib = lib if lib is not None else liberty_for_specify()
    out = [f"// {LIB_NAME}: Verilog models of the library, one module a cell (cells/<cell>/<cell>.v).",
           "// Generated by `make`; edit the cell's own file. The specify blocks are the tt Liberty's",
           f"// ({LIB_NAME}__tt_025C_1v80.lib) numbers at the middle point of each table: delays at",
           f"// {DELAY_SLEW_NS} ns input slew and the middle load of the cell's table; setup, hold and",
           f"// pulse widths at {CONSTRAINT_SLEW_NS} ns of CLK and D slew (README.md, Liberty).", ""]
    for cell in sorted(cells, key=lambda c: c.name):
        text = cell.verilog.read_text()
        problem = verilog_order_problem(cell, text)
        if problem:
            raise ViewError(problem)
        out.append(with_specify(cell, text, lib).rstrip())
        out.append("")
    return "\n".join(out)


def write_if_changed(path: Path, text: str) -> bool:
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_file() and path.read_text() == text:
        return False
    path.write_text(text)
    return True
