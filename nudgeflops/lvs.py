"""netgen LVS of a Magic extraction against the xschem netlist, with the kit's set-up, and the
check of each side's port order against the cell's declared order.

netgen matches ports by name, so it calls two netlists equal whatever order their .subckt lines
list the ports in. A SPICE instance of the cell (a block's netlist, a testbench) connects by
position, so an exchange of two ports in the .subckt line changes what every such instance
connects to: the cell's LVS also compares each .subckt line with the order the cell declares
(spec.yaml `pins`; the layout's numbering is layout.port_numbering of it).
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import files, magic, tech
from .layout import port_numbering


class LvsError(RuntimeError):
    """No verdict (netgen did not run or stopped before comparing, or a .subckt line could not
    be read): never a mismatch, never a match."""


@dataclass
class LvsResult:
    match: bool
    summary: str
    report: Path
    port_problems: list[str] = field(default_factory=list)


def port_order_problems(layout_spice: Path, layout_cell: str, schematic_spice: Path,
                        schematic_cell: str, declared_ports: list[str]) -> list[str]:
    """Each side whose .subckt line (magic.subckt_ports) is not in its order: the schematic's is
    the declared order itself, the layout's is port_numbering(declared). A line that cannot be
    read is LvsError."""
    problems = []
    for side, path, cell, want in (("layout", layout_spice, layout_cell, port_numbering(declared_ports)),
                                   ("schematic", schematic_spice, schematic_cell, list(declared_ports))):
        try:
            got = magic.subckt_ports(path, cell)
        except magic.MagicError as exc:
            raise LvsError(str(exc)) from None
        if got != want:
            problems.append(f"{side} .subckt {cell} lists ports {' '.join(got)}; the declared order "
                            f"gives {' '.join(want)}")
    return problems


def run(layout_spice: Path, layout_cell: str, schematic_spice: Path, schematic_cell: str,
        report: Path, *, declared_ports: list[str], setup: Path | None = None) -> LvsResult:
    """Cell LVS: netgen's comparison (a unique match, equal pin lists, no property error, each
    device compared alone: see PER_DEVICE) and each side's port order."""
    netgen = tech.require_tool("netgen")
    report = report.resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    # a set-up of this run's own beside its report: runs that share a folder never read one
    # another's half-written file
    setup = setup or setup_file(report.parent, per_device=True, name=f"{report.stem}.setup.tcl")
    # netgen that stops before writing leaves an older report where this one goes: only what
    # this run writes is read
    for stale in (report, report.with_suffix(".log")):
        stale.unlink(missing_ok=True)
    cmd = [netgen, "-batch", "lvs", f"{layout_spice.resolve()} {layout_cell}",
           f"{schematic_spice.resolve()} {schematic_cell}", str(setup), str(report)]
    proc = tech.run_tool(cmd, 600, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                         cwd=report.parent)
    log = proc.stdout + proc.stderr
    report.with_suffix(".log").write_text(log)
    text = report.read_text() if report.is_file() else ""
    finals = re.findall(r"Final result:\s*(.*)", text)
    if proc.returncode != 0 or not finals:
        raise LvsError(f"netgen gave no verdict on {layout_cell} (exit {proc.returncode}); see {report.with_suffix('.log')}")
    final = finals[-1].strip()
    # a unique match of devices and nets, equal pin lists, and no property (W, L) errors
    ok = "Circuits match uniquely" in final and "Cell pin lists are equivalent" in text \
        and "do not match" not in final and "Property errors were found" not in text
    if "Property errors were found" in text:
        final += " Property errors were found."
    ports = port_order_problems(layout_spice, layout_cell, schematic_spice, schematic_cell, declared_ports)
    with report.open("a") as f:   # the report says what decided the verdict
        f.write("\nPort order (nudgeflops.lvs): " + ("; ".join(ports) if ports else "both sides as declared") + "\n")
    if ports:
        final += " Port order differs: " + "; ".join(ports) + "."
    return LvsResult(ok and not ports, final, report, ports)


SETUP = """# nudge_sc additions to the kit's netgen set-up, sourced after it.
source {kit}
# Physical-only cells of our own: the tap has no devices (its VPWR-VPB and VGND-VNB joins are
# proven by its DC test), so netgen compares blocks as if it were not there, as the kit's set-up
# does for sky130_fd_sc_*__tapvpwrvgnd_*. The fill cells carry decap devices and are compared.
foreach cell $cells1 {{
    if {{[regexp {{^nudge_sc__tap_[0-9]+$}} $cell]}} {{ ignore class "-circuit1 $cell" }}
    if {{[regexp {{^nudge_sc__fill_[0-9]+$}} $cell]}} {{ property "-circuit1 $cell" parallel enable }}
}}
foreach cell $cells2 {{
    if {{[regexp {{^nudge_sc__tap_[0-9]+$}} $cell]}} {{ ignore class "-circuit2 $cell" }}
    if {{[regexp {{^nudge_sc__fill_[0-9]+$}} $cell]}} {{ property "-circuit2 $cell" parallel enable }}
}}
"""

# Cell LVS only. The kit's set-up merges parallel devices and compares the summed W, so in a cell
# of parallel fingers (clkinv_4: four nfets of 0.45 um) one finger 1.1 % wide is 0.3 % of the sum
# and passes, and two fingers 10 % off in opposite senses pass together. Our schematics draw every
# finger as a device and the generators draw each one, so a cell is compared device by device,
# each with the kit's own tolerance (w 0.01, l 0.01). Blocks keep the kit's merging: the kit's
# cells in them are compared as the kit compares them.
PER_DEVICE = """# Cell LVS: every device compared alone (no parallel merging), each with the kit's tolerance.
foreach dev $cells1 {{
    if {{![regexp {{^nudge_sc__}} $dev]}} {{ property "-circuit1 $dev" parallel disable }}
}}
foreach dev $cells2 {{
    if {{![regexp {{^nudge_sc__}} $dev]}} {{ property "-circuit2 $dev" parallel disable }}
}}
"""


def setup_file(folder: Path, per_device: bool = False, name: str | None = None) -> Path:
    """The set-up: the kit's, our physical-only cells, and for a cell's own LVS (per_device)
    every device compared alone. Written whole (atomically)."""
    path = folder / (name or ("nudge_sc_cell_setup.tcl" if per_device else "nudge_sc_setup.tcl"))
    files.write_atomic(path, SETUP.format(kit=tech.netgen_setup()) + (PER_DEVICE.format() if per_device else ""))
    return path
