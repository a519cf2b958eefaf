"""Magic 8.3 in batch: DRC, GDS, LEF and extraction (LVS netlist, and with parasitics).

Each call writes its Tcl script beside the results so a designer can rerun it by hand:
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc run.tcl
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from . import files, tech

DRC_MARK = "NUDGE_DRC"


class MagicError(RuntimeError):
    pass


def run(script: str, workdir: Path, name: str, timeout_s: int = 600) -> str:
    """Run a Tcl script in Magic with the kit's rc file; return what Magic printed."""
    magic = tech.require_tool("magic")
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script.rstrip() + "\nquit -noprompt\n")
    proc = tech.run_tool([magic, "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), tcl.name], timeout_s,
                         cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise MagicError(f"magic failed on {tcl} (exit {proc.returncode}); see {workdir / (name + '.log')}")
    return log


def _paths(search: list[Path]) -> str:
    return "\n".join(f"addpath {p.resolve()}" for p in search)


def drc(cell: str, workdir: Path, search: list[Path]) -> dict[str, int]:
    """Full DRC (style drc(full), euclidean) of the whole cell, hierarchy included:
    {rule message: number of error boxes}."""
    script = f"""{_paths(search)}
load {cell}
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
foreach {{why boxes}} [drc listall why] {{
    puts "{DRC_MARK}|[llength $boxes]|$why"
}}
puts "{DRC_MARK}|done"
"""
    log = run(script, workdir, f"drc_{cell}")
    if f"{DRC_MARK}|done" not in log:
        raise MagicError(f"DRC of {cell} did not finish; see {workdir}/drc_{cell}.log")
    errors: dict[str, int] = {}
    for line in log.splitlines():
        if line.startswith(DRC_MARK + "|") and line != f"{DRC_MARK}|done":
            _, count, why = line.split("|", 2)
            errors[why] = errors.get(why, 0) + int(count)
    return errors


def write_gds(cell: str, workdir: Path, search: list[Path], gds: Path) -> Path:
    script = f"""{_paths(search)}
load {cell}
gds library {cell}
gds write {gds.resolve()}
"""
    run(script, workdir, f"gds_{cell}")
    if not gds.is_file():
        raise MagicError(f"Magic wrote no GDS for {cell}")
    return gds


def write_lef(cell: str, workdir: Path, search: list[Path], lef: Path) -> Path:
    script = f"""{_paths(search)}
load {cell}
lef write {lef.resolve()}
"""
    run(script, workdir, f"lef_{cell}")
    if not lef.is_file():
        raise MagicError(f"Magic wrote no LEF for {cell}")
    return lef


def extract(cell: str, workdir: Path, search: list[Path], out: Path, parasitics: bool,
            flatten: bool = False) -> Path:
    """LVS netlist (parasitics False) or the netlist with every extracted capacitance
    (cthresh 0, set after ``ext2spice lvs``, which resets the thresholds). R is not extracted.
    Extraction files go to workdir; the netlist to ``out``."""
    ext_dir = workdir / ("pex" if parasitics else "lvs")
    ext_dir.mkdir(parents=True, exist_ok=True)
    raw = ext_dir / f"{cell}.magic.spice"
    opts = "ext2spice cthresh 0\next2spice rthresh 0" if parasitics else ""
    top = cell
    flat = ""
    if flatten:   # extresist and flat R+C want one level; the flat copy is never saved
        top = f"{cell}_flat"
        flat = f"flatten {top}\nload {top}\n"
    script = f"""{_paths(search)}
load {cell}
{flat}extract path {ext_dir.resolve()}
extract all
ext2spice lvs
{opts}
ext2spice -p {ext_dir.resolve()} -o {raw.resolve()}
"""
    run(script, workdir, f"ext_{'pex' if parasitics else 'lvs'}_{cell}")
    if not raw.is_file():
        raise MagicError(f"Magic extracted no netlist for {cell}")
    # Magic's own file stays beside the netlist; readers only ever see the finished one
    files.write_atomic(out, canonical_caps(raw.read_text()))
    return out


_CAP = re.compile(r"^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def canonical_caps(text: str) -> str:
    """The parasitic capacitors of each .subckt sorted by their nodes and numbered anew.

    Magic writes them in an order that changes from one run to the next (the same layout gave
    the same capacitors in another order in two checkouts), and ngspice's results depend on the
    order of the elements in the last digits: the flops' internal power moved by up to 1 %
    between two runs on identical layouts, so the regenerated Liberty was never bit-equal."""
    out, caps = [], []

    def flush() -> None:
        caps.sort()
        out.extend(f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(caps))
        caps.clear()

    for line in text.splitlines():
        m = _CAP.match(line)
        if m:
            caps.append(m.groups())
            continue
        if line.lower().startswith(".ends"):
            flush()
        out.append(line)
    flush()
    return "\n".join(out) + "\n"


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.M | re.I)


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port order of a .subckt, read from its line (it depends on how the cell was read)."""
    for name, ports in _SUBCKT.findall(netlist.read_text()):
        if name == cell:
            return ports.split()
    raise MagicError(f"{netlist} has no .subckt {cell}")
