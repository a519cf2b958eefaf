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


def verilog_text(cells: list[spec.Cell]) -> str:
    out = [f"// {LIB_NAME}: Verilog models of the library, one module a cell (cells/<cell>/<cell>.v).",
           "// Generated by `make`; edit the cell's own file.", ""]
    for cell in sorted(cells, key=lambda c: c.name):
        text = cell.verilog.read_text()
        problem = verilog_order_problem(cell, text)
        if problem:
            raise ViewError(problem)
        out.append(text.rstrip())
        out.append("")
    return "\n".join(out)


def write_if_changed(path: Path, text: str) -> bool:
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_file() and path.read_text() == text:
        return False
    path.write_text(text)
    return True
