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
LOAD_MARK = "NUDGE_LOAD"
# What Magic prints (its .mag and GDS readers) when a cell it was asked to load, or one of its
# subcells, is missing or was read only in part. Magic goes on in each case: a missing cell
# becomes a new empty one, a line it cannot parse is skipped, a layer it does not know is
# dropped. Any of them in a run is an error of the run, never a result about the cell. (None of
# them is in any of the 2078 logs of a full build and test run at 501d783.)
READ_FAULTS = re.compile(r"couldn't be read|contained format error|Creating new cell|Unrecognized layer"
                         r"|Unknown layer|Skipping bad|was truncated|Bad coordinate|can't read|assuming \d+"
                         r"|rror while reading|[Uu]nexpected (?:end|EOF)")
# the bounding box Magic gives a cell with nothing in it (select top cell; box values)
EMPTY_BOX = "0 0 1 1"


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


def load_tcl(cell: str, before: str = "") -> str:
    """Tcl that loads ``cell`` (after ``before``, e.g. a `gds read`), selects it and prints its
    bounding box and number of instances: check_load() reads them."""
    return f"""{before}load {cell}
box 0 0 0 0
select top cell
puts "{LOAD_MARK}|box|[box values]|[llength [cellname list childinst]]"
"""


def check_load(log: str, cell: str, where: Path) -> None:
    """MagicError unless the run read every cell whole and ``cell`` holds something: Magic loads
    a missing cell as a new empty one and runs on, so that its DRC is clean and its GDS, LEF and
    netlist empty, which no check may take for the cell. The whole output is searched (Magic
    writes these messages to stderr, the marks to stdout, so their order is not kept; and a
    subcell may be read after the load, when it is first expanded)."""
    faults = [ln.strip() for ln in log.splitlines() if READ_FAULTS.search(ln)]
    if faults:
        raise MagicError(f"Magic could not read {cell} whole ({faults[0]}); see {where}")
    box = [ln for ln in log.splitlines() if ln.startswith(f"{LOAD_MARK}|box|")]
    if not box:
        raise MagicError(f"Magic printed no bounding box of {cell}; see {where}")
    _, _, bbox, instances = box[0].split("|")
    if bbox == EMPTY_BOX and instances == "0":
        raise MagicError(f"{cell} is empty in Magic (no shapes, no instances): it did not load; see {where}")


# --- the .mag files a run reads, checked line by line before Magic sees them -----------------
# Magic skips some lines it cannot parse without a word (a `rect` with three numbers is dropped
# silently: the cell then loads without that shape), so every line of every .mag a run reads
# must be one of the forms Magic writes (its .mag writer, DBio.c), with the count of numbers
# each form has, fields split by any white space as Magic's sscanf reads them. A line of another
# form is an error of the run.
_INT = r"-?\d+"
_MAG_LINE = re.compile("|".join([
    r"magic", r"tech \S+", rf"magscale \d+ \d+", rf"timestamp {_INT}", r"<< [\w.-]+ >>",
    rf"rect {_INT} {_INT} {_INT} {_INT}", rf"box {_INT} {_INT} {_INT} {_INT}",
    rf"checkpaint {_INT} {_INT} {_INT} {_INT}",
    rf"transform {_INT} {_INT} {_INT} {_INT} {_INT} {_INT}", rf"array {_INT} {_INT} {_INT} {_INT} {_INT} {_INT}",
    r"use \S+ \S+( \S+)?", r"string \S+( .*)?", rf"port {_INT}( \S+)*",
    rf"rlabel \S+ (s )?{_INT} {_INT} {_INT} {_INT} {_INT} \S+",
    rf"flabel \S+ (s )?{_INT} {_INT} {_INT} {_INT} {_INT} \S+ {_INT} {_INT} {_INT} {_INT} \S+",
]))


def mag_files(cell: str, search: list[Path]) -> list[Path]:
    """The .mag of ``cell`` (first on the search path, as Magic takes it) and of every cell it
    uses, each checked line by line; MagicError on a file not found or a line of no known form."""
    found: dict[str, Path] = {}
    todo: list[tuple[str, list[Path]]] = [(cell, [])]
    while todo:
        name, hints = todo.pop()
        if name in found:
            continue
        path = next((d / f"{name}.mag" for d in hints + list(search) if (d / f"{name}.mag").is_file()), None)
        if path is None:
            raise MagicError(f"no {name}.mag on the search path ({', '.join(str(d) for d in search)})")
        found[name] = path
        lines = path.read_text().splitlines()
        if not lines or lines[0] != "magic":
            raise MagicError(f"{path}: not a Magic cell file (its first line is not 'magic')")
        for number, line in enumerate(lines, 1):
            line = " ".join(line.split())   # Magic reads its fields with sscanf: any white space
            if not _MAG_LINE.fullmatch(line):
                raise MagicError(f"{path}:{number}: a line of no form Magic writes: {line!r}")
            if line.startswith("use "):
                words = line.split()
                # a `use` may name where its cell was: a folder (or file), absolute or relative to
                # this file's folder; Magic looks there first, then on its search path
                hints = []
                if len(words) > 3:
                    for h in (Path(words[3]), path.parent / words[3]):
                        hints += [h, h.parent]
                todo.append((words[1], hints))
    return list(found.values())


def run_on(cell: str, search: list[Path], body: str, workdir: Path, name: str,
           outputs: tuple[Path, ...] = ()) -> str:
    """Magic on one cell: every .mag it reads checked (mag_files), the outputs of an earlier run
    removed, the cell loaded (load_tcl) before the Tcl ``body``, the load checked (check_load);
    what Magic printed."""
    mag_files(cell, search)
    for out in outputs:   # only what this run writes is read
        out.unlink(missing_ok=True)
    log = run(f"{_paths(search)}\n{load_tcl(cell)}{body}", workdir, name)
    check_load(log, cell, workdir / f"{name}.log")
    return log


# The style every Magic DRC of the library runs: drc(full) (issue 1: "Magic DRC (full style)";
# README, How each check is done 1). The kit's sky130A.tech states nwell.4 (every nwell holds a
# metal-connected N+ tap) and the latch-up rules LU.2 and LU.3 under `variants (full)` only, and
# Magic 8.3 starts in drc(fast); a style line left out, misspelt (Magic prints that the style is
# unknown, keeps the one it had and goes on) or naming another style checks fewer rules and
# still prints a clean count. So the script prints the style Magic holds before `drc check` and
# after `drc catchup`, and drc_counts refuses any run whose two lines are not this style.
DRC_STYLE = "drc(full)"
# full DRC of the selected cell, hierarchy included, each rule's error boxes printed (drc_counts)
DRC_TCL = f"""drc euclidean on
drc style {DRC_STYLE}
puts "{DRC_MARK}|style|[drc list style]"
drc check
drc catchup
puts "{DRC_MARK}|style|[drc list style]"
foreach {{why boxes}} [drc listall why] {{
    puts "{DRC_MARK}|[llength $boxes]|$why"
}}
puts "{DRC_MARK}|done"
"""
_DRC_COUNT = re.compile(rf"{DRC_MARK}\|(\d+)\|(.+)")


def drc_counts(log: str, cell: str, where: Path) -> dict[str, int]:
    """{rule message: error boxes} that DRC_TCL printed. MagicError when the run did not finish,
    when Magic held another style than DRC_STYLE before the check or after it (or either line is
    missing), or on a line of DRC_TCL's that does not parse."""
    marks = [ln for ln in log.splitlines() if ln.startswith(DRC_MARK + "|")]
    if f"{DRC_MARK}|done" not in marks:
        raise MagicError(f"DRC of {cell} did not finish; see {where}")
    styles: list[str] = []
    errors: dict[str, int] = {}
    for line in marks:
        if line == f"{DRC_MARK}|done":
            continue
        if line.startswith(f"{DRC_MARK}|style|"):
            styles.append(line.split("|", 2)[2])
            continue
        m = _DRC_COUNT.fullmatch(line)
        if not m:
            raise MagicError(f"DRC of {cell}: a line that does not parse: {line!r}; see {where}")
        errors[m.group(2)] = errors.get(m.group(2), 0) + int(m.group(1))
    if styles != [DRC_STYLE, DRC_STYLE]:
        raise MagicError(f"DRC of {cell} ran in style {styles or 'unknown (none printed)'}, "
                         f"not {DRC_STYLE} before and after the check; see {where}")
    return errors


def drc(cell: str, workdir: Path, search: list[Path]) -> dict[str, int]:
    """Full DRC (style DRC_STYLE, euclidean) of the whole cell, hierarchy included:
    {rule message: number of error boxes}."""
    log = run_on(cell, search, DRC_TCL, workdir, f"drc_{cell}")
    return drc_counts(log, cell, workdir / f"drc_{cell}.log")


def write_gds(cell: str, workdir: Path, search: list[Path], gds: Path) -> Path:
    run_on(cell, search, f"gds library {cell}\ngds write {gds.resolve()}\n", workdir, f"gds_{cell}", (gds,))
    if not gds.is_file():
        raise MagicError(f"Magic wrote no GDS for {cell}")
    return gds


def write_lef(cell: str, workdir: Path, search: list[Path], lef: Path) -> Path:
    run_on(cell, search, f"lef write {lef.resolve()}\n", workdir, f"lef_{cell}", (lef,))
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
    flat = ""
    if flatten:   # extresist and flat R+C want one level; the flat copy is never saved
        flat = f"flatten {cell}_flat\nload {cell}_flat\n"
    body = f"""{flat}extract path {ext_dir.resolve()}
extract all
ext2spice lvs
{opts}
ext2spice -p {ext_dir.resolve()} -o {raw.resolve()}
"""
    run_on(cell, search, body, workdir, f"ext_{'pex' if parasitics else 'lvs'}_{cell}", (raw,))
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


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port order of ``cell``'s .subckt line in ``netlist`` (it depends on how the cell was read),
    continuation lines ('+') joined. A netlist with no such line or more than one, or a line with
    a parameter (name=value) among its ports, raises MagicError: the order is never guessed."""
    if not netlist.is_file():
        raise MagicError(f"{netlist}: no such netlist")
    lines = netlist.read_text(errors="replace").splitlines()
    found: list[list[str]] = []
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        ports = words[2:]
        for more in lines[i + 1:]:
            if not more.startswith("+"):
                break
            ports += more[1:].split()
        found.append(ports)
    if len(found) != 1:
        raise MagicError(f"{netlist}: {len(found)} .subckt lines of {cell} (one is needed)")
    bad = [p for p in found[0] if "=" in p]
    if bad:
        raise MagicError(f"{netlist}: .subckt {cell} holds parameters {bad} where ports are read")
    return found[0]
