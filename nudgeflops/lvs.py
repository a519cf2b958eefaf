"""netgen LVS of a Magic extraction against the xschem netlist, with the kit's set-up."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import tech


class LvsError(RuntimeError):
    """netgen gave no verdict (it did not run, or stopped before comparing): never a mismatch."""


@dataclass
class LvsResult:
    match: bool
    summary: str
    report: Path


def run(layout_spice: Path, layout_cell: str, schematic_spice: Path, schematic_cell: str,
        report: Path, setup: Path | None = None) -> LvsResult:
    netgen = tech.require_tool("netgen")
    setup = setup or setup_file(report.parent)
    report = report.resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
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
    return LvsResult(ok, final, report)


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


def setup_file(folder: Path) -> Path:
    path = folder / "nudge_sc_setup.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(SETUP.format(kit=tech.netgen_setup()))
    return path
