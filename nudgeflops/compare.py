"""Every flop of the library beside sky130_fd_sc_hd__dfxtp_1, measured by the same benches
(nudgeflops/flopbench.py) on netlists extracted by the same Magic flow (with C), at tt and ss.
A flop whose sizing.yaml differs from its sizing_start.yaml (the sizing loop chose it) has a
second row, "<cell> (start)": the same cell drawn at its starting sizing (flow.build_start).
Writes reports/compare_dfxtp_1.md; figures are cached by the hash of netlist and bench code."""
from __future__ import annotations

import hashlib
import re
from pathlib import Path

from . import checks, flopbench, flow, spec
from .spice import CORNERS

KIT = flopbench.KIT_CELL
REPORT = spec.ROOT / "reports" / "compare_dfxtp_1.md"


def _key(netlist: Path, corner: str) -> str:
    h = hashlib.sha256(netlist.read_bytes())
    h.update(Path(flopbench.__file__).read_bytes())
    h.update(corner.encode())
    return h.hexdigest()[:20]


START = " (start)"   # the label of a sized flop's row at its starting sizing


def subckt(label: str) -> str:
    """The .subckt a row's label names (a start row measures the cell itself, drawn at its start)."""
    return label[:-len(START)] if label.endswith(START) else label


def figures(label: str, netlist: Path, corner: str) -> dict:
    """The benches' figures, cached in build/cache/compare/<label>_<corner>.json by netlist and
    bench code (checks.cached_json, as every check's result)."""
    tag = label.replace(START, "_start")

    def measure() -> dict:
        print(f"  measuring {label} at {corner}", flush=True)
        return flopbench.all_figures(netlist, subckt(label), CORNERS[corner], flow.BUILD / "compare" / tag / corner)
    return checks.cached_json("compare", f"{tag}_{corner}", _key(netlist, corner), measure)[0]


def transistors(netlist: Path) -> int:
    return len(re.findall(r"(?m)^X\S+ .* sky130_fd_pr__", netlist.read_text()))


def cells() -> list[tuple[str, Path, float, int]]:
    """(label, netlist with C, width um, sites) of each flop, each sized flop at its start where
    the loop moved it, and the kit's dfxtp_1."""
    out = []
    for cell in spec.all_cells():
        if cell.kind == "flop":
            paths = flow.build_cell(cell.name)
            lay = cell.layout()
            out.append((cell.name, paths["pex_spice"], lay.width * 0.005, lay.sites))
            if cell.sized and cell.sizing() != cell.sizing(start=True):
                out.append((cell.name + START, flow.build_start(cell.name)["pex_spice"], lay.width * 0.005, lay.sites))
    kit_net = flopbench.kit_cell_netlist(KIT)
    w = int(re.search(r"FIXED_BBOX 0 0 (\d+)", (flopbench.kit_mag_dir() / f"{KIT}.mag").read_text()).group(1))
    out.append((KIT, kit_net, w * 0.005, w // 92))
    return out


def table(corner: str, rows: list[tuple[str, Path, float, int]]) -> list[str]:
    c = CORNERS[corner]
    lines = [f"### {corner} ({c.vdd:.2f} V, {c.temp_c:g} C)", "",
             "| cell | area um2 (sites) | transistors | clk-to-Q rise / fall ps | setup rise / fall ps "
             "| hold rise / fall ps | CLK cap rise / fall fF | energy/cycle D idle / toggling fJ | leakage Q=0 / Q=1 nW |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, net, width, sites in rows:
        f = figures(name, net, corner)
        cq, sh, cap, en, lk = f["clk_to_q"], f["setup_hold"], f["clk_cap"], f["energy"], f["leakage"]
        lines.append(f"| {name} | {width * 2.72:.2f} ({sites}) | {transistors(net)} "
                     f"| {cq['rise_ps']:.0f} / {cq['fall_ps']:.0f} "
                     f"| {sh['setup_rise_ps']:.0f} / {sh['setup_fall_ps']:.0f} "
                     f"| {sh['hold_rise_ps']:.0f} / {sh['hold_fall_ps']:.0f} "
                     f"| {cap['rise_ff']:.2f} / {cap['fall_ff']:.2f} "
                     f"| {en['d_idle_fj']:.1f} / {en['d_toggle_fj']:.1f} "
                     f"| {lk['q0_nw']:.3g} / {lk['q1_nw']:.3g} |")
    return lines + [""]


def write_report() -> Path:
    rows = cells()
    # every (cell, corner) measured side by side: ngspice runs are held to the machine's
    # simulator slots (spice.slot), so this only keeps the cores busy
    from concurrent.futures import ThreadPoolExecutor
    jobs = [(name, net, corner) for name, net, _w, _s in rows for corner in ("tt", "ss")]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        list(pool.map(lambda j: figures(*j), jobs))
    lines = ["# The library's flops beside sky130_fd_sc_hd__dfxtp_1", "",
             "Written by `make` (`python -m nudgeflops compare`). Every cell, dfxtp_1 included, is "
             "extracted by the same Magic flow with C (ext2spice cthresh 0, no R) and measured by the "
             "same benches (nudgeflops/flopbench.py) with ngspice 45 and combined/sky130.lib.spice (cut to the cells' devices by nudgeflops/kitmodels.py): "
             "CLK slew 100 ps (10-90%), Q load 5 fF. Clock-to-Q: 50% CLK to 50% Q. Setup and hold: the "
             "D-to-CLK time at which clock-to-Q grows by 10%. CLK cap: charge drawn from the CLK source "
             "over its ramp / VDD, D held. Energy: from VPWR per cycle at a 2 ns period, averaged over "
             "8 cycles, D held or toggling every cycle (the 5 fF load's charge included). Leakage: "
             "VPWR current x VDD at .op with gmin 1e-15, CLK low. A row \"<cell> (start)\": the flop at "
             "its sizing_start.yaml, before the sizing loop chose its sizing.yaml (cells/<cell>/sizing.yaml, "
             "reports/sizing/<cell>.csv); same routing, same sites.", ""]
    for corner in ("tt", "ss"):
        lines += table(corner, rows)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))
    kit_row = [r for r in rows if r[0] == KIT]
    for row in rows:
        if row[0] != KIT and not row[0].endswith(START):
            own = [row] + [r for r in rows if r[0] == row[0] + START] + kit_row
            _write_cell_section(row[0], table("tt", own) + table("ss", own))
    return REPORT


BEGIN, END = "<!-- compare:begin (written by `make`) -->", "<!-- compare:end -->"


def _write_cell_section(name: str, lines: list[str]) -> None:
    """The cell's rows beside dfxtp_1 in its README (benches and conditions: reports/compare_dfxtp_1.md)."""
    readme = spec.load(name).folder / "README.md"
    body = readme.read_text()
    block = "\n".join([BEGIN, "", "Beside the kit's dfxtp_1 (and the cell at its starting sizing, where the "
                        "sizing loop moved it), same extraction and benches (conditions in "
                        "reports/compare_dfxtp_1.md):", ""] + lines + [END])
    if BEGIN in body:
        head, rest = body.split(BEGIN, 1)
        body = head + block + rest.split(END, 1)[1]
    else:
        body = body.rstrip() + "\n\n## Beside sky130_fd_sc_hd__dfxtp_1\n\n" + block + "\n"
    readme.write_text(body)
