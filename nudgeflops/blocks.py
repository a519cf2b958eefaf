"""Blocks placed and routed with OpenROAD-flow-scripts (platform sky130hd) in our cells, and
their sign-off on the routed, merged GDS.

A block is a folder blocks/<block>/ with config.mk (ORFS design config), its Verilog and SDC.
``run(block)`` works in build/blocks/<block>/ (ORFS writes results/, logs/, reports/ and
objects/ there) and then signs the result off with the kit's own tools:

1. ORFS: ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs config.mk> NUM_CORES=N <step>`` for
   synth, floorplan, place, cts, route, finish, each timed; routing violations from the
   detailed router's report.
2. OpenROAD on 6_final.odb: ``write_verilog -include_pwr_gnd`` (the LVS reference: 6_final.v
   has no power pins), die and core area, instances by master.
3. The signoff GDS: 6_final.gds with every block pin shape (li1..met5 pin purpose, 16) copied onto
   its drawing layer (20): DEF-to-GDS puts block pins on the pin layer only.
4. Magic: full DRC (``drc style drc(full)``, euclidean) of a flattened copy of the top cell,
   counted from ``drc listall why``; and the LVS netlist (``extract all; ext2spice lvs``).
5. The kit's KLayout deck with feol, beol and offgrid on.
6. netgen LVS of Magic's extraction against the routed netlist, our cells read from their xschem
   netlists (as in each cell's own LVS) and the kit's cells from sky130_fd_sc_hd.spice, with the
   kit's set-up and our additions (nudgeflops/lvs.py).
7. STA at tt and ss (nudgeflops/sta.py): OpenRCX's SPEF with each corner's RC rules, OpenSTA with
   the corner's Liberty; setup and hold slack, limits, power.
8. What the flow used, read back (6_final.sdc, the SDC OpenSTA wrote, the Liberty and RC files the
   tools name in their logs), against blocks/<block>/spec.yaml (nudgeflops/blockspec.py).

A block passes with 0 routing violations, 0 Magic and 0 KLayout errors, a unique LVS match, both
corners passing STA and no difference from its spec. Results go to
build/blocks/<block>/results.json, keyed by the hash of every input (``run_cached``); nothing here
writes outside build/.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blockspec, files, klayout_drc, lvs, magic, routed, spec, sta, tech

ROOT = spec.ROOT
BLOCKS = ROOT / "blocks"
BUILD = ROOT / "build" / "blocks"
PLATFORM = "sky130hd"
ORFS_STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
# GDS layer numbers of the routing layers: (pin purpose, drawing purpose)
PIN_TO_DRAWING = {"li1": ((67, 16), (67, 20)), "met1": ((68, 16), (68, 20)), "met2": ((69, 16), (69, 20)),
                  "met3": ((70, 16), (70, 20)), "met4": ((71, 16), (71, 20)), "met5": ((72, 16), (72, 20))}


class BlockError(RuntimeError):
    pass


def names() -> list[str]:
    return sorted(p.name for p in BLOCKS.iterdir() if (p / "config.mk").is_file()) if BLOCKS.is_dir() else []


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise tech.SetupError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder (e.g. /opt/orfs/flow)")
    return Path(home)


def _log(msg: str) -> None:
    print(msg, flush=True)


def _sh(cmd: list[str], cwd: Path, log: Path, timeout_s: int = 3600) -> subprocess.CompletedProcess:
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as fh:
        proc = tech.run_tool(cmd, timeout_s, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT, text=True,
                             stdin=subprocess.DEVNULL)
    return proc


# --- 1. ORFS --------------------------------------------------------------------------------
def orfs(block: str, work: Path, cores: int, config: Path | None = None) -> dict:
    """ORFS's steps on the block's config.mk (or ``config``: a copy of the block folder elsewhere)."""
    config = (config or BLOCKS / block / "config.mk").resolve()
    missing = [p for p in _additional_gds(config) if not p.is_file()]
    if missing:
        raise BlockError(f"{block}: cell GDS missing ({missing[0]}): run `make lib` first")
    # ORFS's make skips a step whose outputs look newer than its inputs: every run starts from an
    # empty folder, so that only what this run wrote is read
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / kind, ignore_errors=True)
    times = {}
    for step in ORFS_STEPS:
        t0 = time.perf_counter()
        log = work / "driver" / f"orfs_{step}.log"
        proc = _sh(["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={config}",
                    f"NUM_CORES={cores}", step], work, log)
        times[step] = round(time.perf_counter() - t0, 1)
        _log(f"  {block}: orfs {step}: {times[step]} s" + ("" if proc.returncode == 0 else f" FAILED, see {log}"))
        if proc.returncode != 0:
            raise BlockError(f"{block}: ORFS step {step} failed (exit {proc.returncode}); see {log}")
    return times


def _additional_gds(config: Path) -> list[Path]:
    """ADDITIONAL_GDS as make expands it (the config derives it from its own location)."""
    out = subprocess.run(["make", "-s", "-f", "-", "print"], input=f"include {config}\nprint:\n\t@echo $(ADDITIONAL_GDS)\n",
                         capture_output=True, text=True, cwd=config.parent)
    return [Path(p) for p in out.stdout.split()]


def orfs_substeps(work: Path, block: str) -> dict[str, float]:
    """Seconds of each ORFS sub-step (1_2_yosys, 5_2_route, ...) from its log."""
    out = {}
    for log in sorted(result_dir(work, block, "logs").glob("*.log")):
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", log.read_text())
        if m:
            h, mi, se = m[-1]
            out[log.stem] = round(int(h or 0) * 3600 + int(mi) * 60 + float(se), 1)
    return out


def result_dir(work: Path, block: str, kind: str = "results") -> Path:
    return work / kind / PLATFORM / block / "base"


def route_violations(work: Path, block: str) -> dict:
    """Violations left by the detailed router (its last iteration, and its DRC report), and the
    routed wirelength per layer. A missing log, or one without a violation count or wirelength,
    is an error (the router did not finish), never 0 violations."""
    log = result_dir(work, block, "logs") / "5_2_route.log"
    if not log.is_file():
        raise BlockError(f"{block}: no detailed-route log {log}")
    return read_route_log(log.read_text(), result_dir(work, block, "reports") / "5_route_drc.rpt", block)


def read_route_log(text: str, rpt: Path, block: str = "block") -> dict:
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    layers = {m[0]: int(m[1]) for m in re.findall(r"Total wire length on LAYER (\S+) = (\d+) um", text)}
    total = re.findall(r"Total wire length = (\d+) um", text)
    if not counts or not total:
        raise BlockError(f"{block}: the detailed router's log has no violation count or wirelength (did it finish?)")
    if not rpt.is_file():   # the router writes it on every run, empty when clean
        raise BlockError(f"{block}: no detailed-route DRC report {rpt}")
    items = len(re.findall(r"^\s*violation type:", rpt.read_text(), re.M))
    return {"final_iteration": int(counts[-1]), "report_items": items,
            "by_iteration": [int(c) for c in counts], "wirelength_um": int(total[-1]),
            "wirelength_by_layer_um": layers}


def route_clean(violations: dict) -> bool:
    return violations["final_iteration"] == 0 and violations["report_items"] == 0


# --- 2. OpenROAD on the final database ------------------------------------------------------
EXPORT_TCL = """read_db {odb}
write_verilog -include_pwr_gnd {verilog}
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDefUnits]
puts "NUDGE|die|[expr double([$die xMin])/$dbu] [expr double([$die yMin])/$dbu] [expr double([$die xMax])/$dbu] [expr double([$die yMax])/$dbu]"
puts "NUDGE|core|[expr double([$core xMin])/$dbu] [expr double([$core yMin])/$dbu] [expr double([$core xMax])/$dbu] [expr double([$core yMax])/$dbu]"
foreach bterm [$block getBTerms] {{
    puts "NUDGE|port|[$bterm getName]|[$bterm getIoType]|[$bterm getSigType]"
}}
foreach inst [$block getInsts] {{
    set m [$inst getMaster]
    puts "NUDGE|inst|[$m getName]|[$m getType]|[expr double([$m getWidth]) * [$m getHeight] / $dbu / $dbu]|[$inst getName]"
}}
"""


def export(work: Path, block: str, out: Path) -> dict:
    odb = result_dir(work, block) / "6_final.odb"
    out.mkdir(parents=True, exist_ok=True)
    verilog = out / f"{block}.pwr.v"
    verilog.unlink(missing_ok=True)   # only what this run writes is read
    tcl = out / "export.tcl"
    tcl.write_text(EXPORT_TCL.format(odb=odb, verilog=verilog))
    log = out / "export.log"
    proc = _sh([tech.require_tool("openroad"), "-no_init", "-exit", str(tcl)], out, log, 600)
    if proc.returncode != 0 or not verilog.is_file():
        raise BlockError(f"{block}: openroad export failed; see {log}")
    die = core = None
    masters: Counter = Counter()
    kinds: Counter = Counter()
    mtype, marea = {}, {}
    ports: dict[str, list[str]] = {"inputs": [], "outputs": []}
    for line in log.read_text().splitlines():
        if not line.startswith("NUDGE|"):
            continue
        parts = line.split("|")
        if parts[1] == "port":
            if parts[4] == "SIGNAL":
                ports["inputs" if parts[3] == "INPUT" else "outputs"].append(parts[2])
        elif parts[1] == "die":
            die = [float(v) for v in parts[2].split()]
        elif parts[1] == "core":
            core = [float(v) for v in parts[2].split()]
        else:
            masters[parts[2]] += 1
            mtype[parts[2]], marea[parts[2]] = parts[3], float(parts[4])
            kind = _kind(parts[2], parts[3])
            if kind.endswith(" tap") and parts[5].startswith("FILLER"):
                kind += " (as 1-site filler)"   # FILL_CELLS lists the tap as the one-site filler
            kinds[kind] += 1
    return {"verilog": verilog, "die_um": die, "core_um": core,
            "die_area_um2": round((die[2] - die[0]) * (die[3] - die[1]), 2),
            "core_area_um2": round((core[2] - core[0]) * (core[3] - core[1]), 2),
            "cell_area_um2": {k: round(sum(marea[m] * n for m, n in masters.items() if _kind(m, mtype[m]) == k), 2)
                              for k in sorted({_kind(m, mtype[m]) for m in masters})},
            "masters": dict(sorted(masters.items())), "kinds": dict(sorted(kinds.items())),
            "ports": {k: sorted(v) for k, v in ports.items()}}


def _kind(master: str, mtype: str) -> str:
    lib = "nudge_sc" if master.startswith("nudge_sc__") else "sky130_fd_sc_hd" if master.startswith("sky130_fd_sc_hd__") else "other"
    short = master.split("__", 1)[-1]
    if mtype == "CORE_WELLTAP" or short.startswith(("tap", "tapvpwrvgnd")):
        what = "tap"
    elif mtype == "CORE_SPACER" or short.startswith(("fill", "decap")):
        what = "fill/decap"
    elif short.startswith(("conb", "tie")):
        what = "tie"
    elif short.startswith(("df", "sdf", "edf", "dl")):
        what = "flop"
    elif short.startswith(("clkbuf", "clkinv")):
        what = "clock buffer"
    else:
        what = "logic"
    return f"{lib} {what}"


# --- 3. the signoff GDS ---------------------------------------------------------------------
def signoff_gds(src: Path, dst: Path, top: str) -> dict:
    """Copy of ``src`` with every pin-purpose shape of the routing layers in the top cell (the
    block's pins) also on the drawing layer, which is what that metal is; the cells inside are
    left as they are. Returns {layer: shapes copied}."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(src))
    cell = layout.cell(top)
    if cell is None:
        raise BlockError(f"{src} has no cell {top}")
    copied = {}
    for name, ((pl, pd), (dl, dd)) in PIN_TO_DRAWING.items():
        pin = layout.find_layer(pl, pd)
        if pin is None:
            continue
        drawing = layout.layer(dl, dd)
        n = 0
        for shape in cell.shapes(pin).each():
            if not shape.is_text():
                cell.shapes(drawing).insert(shape)
                n += 1
        if n:
            copied[name] = n
    dst.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(dst))
    return copied


# --- 4. Magic -------------------------------------------------------------------------------
def magic_drc(gds: Path, top: str, workdir: Path) -> dict[str, int]:
    """Full DRC of the whole block, flattened so that every error is counted once wherever it
    lies in the hierarchy: {rule: error boxes}."""
    load = magic.load_tcl(top, before=f"gds read {gds.resolve()}\n")
    script = f"{load}flatten {top}_flat\nload {top}_flat\nselect top cell\n{magic.DRC_TCL}"
    log = magic.run(script, workdir, f"drc_{top}", timeout_s=3600)
    magic.check_load(log, top, workdir / f"drc_{top}.log")
    return magic.drc_counts(log, top, workdir / f"drc_{top}.log")


def magic_extract(gds: Path, top: str, workdir: Path, out: Path) -> Path:
    ext_dir = workdir / "ext"
    ext_dir.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)   # only what this run writes is read
    load = magic.load_tcl(top, before=f"gds read {gds.resolve()}\n")
    script = f"""{load}extract path {ext_dir.resolve()}
extract all
ext2spice lvs
ext2spice -p {ext_dir.resolve()} -o {out.resolve()}
"""
    magic.check_load(magic.run(script, workdir, f"ext_{top}", timeout_s=3600), top, workdir / f"ext_{top}.log")
    if not out.is_file():
        raise magic.MagicError(f"Magic extracted no netlist for {top}")
    return out


# --- 6. netgen ------------------------------------------------------------------------------
def netgen_lvs(layout_spice: Path, top: str, verilog: Path, cell_spices: list[Path], report: Path) -> lvs.LvsResult:
    """The routed netlist (Verilog) against Magic's extraction, every cell read first."""
    kit_spice = tech.kit("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    setup = lvs.setup_file(report.parent)
    reads = "\n".join(f"readnet spice {p.resolve()} $sch" for p in cell_spices)
    tcl = report.parent / "lvs.tcl"
    tcl.write_text(f"""set lay [readnet spice {layout_spice.resolve()}]
set sch [readnet spice {kit_spice}]
{reads}
readnet verilog {verilog.resolve()} $sch
lvs "$lay {top}" "$sch {top}" {setup} {report.resolve()}
""")
    netgen = tech.require_tool("netgen")
    for stale in (report, report.with_suffix(".log")):   # only what this run writes is read
        stale.unlink(missing_ok=True)
    proc = tech.run_tool([netgen, "-batch", "source", str(tcl)], 1800, cwd=report.parent, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    report.with_suffix(".log").write_text(proc.stdout + proc.stderr)
    text = report.read_text() if report.is_file() else ""
    finals = re.findall(r"Final result:\s*(.*)", text)
    if proc.returncode != 0 or not finals:   # no verdict is an error, never a mismatch or a match
        raise lvs.LvsError(f"netgen gave no verdict on {top} (exit {proc.returncode}); see {report.with_suffix('.log')}")
    final = finals[-1].strip()
    # the top-level comparison is the last one in the report
    top_part = text[text.rfind(f"Circuit 1 cell {top}") if f"Circuit 1 cell {top}" in text else 0:] if text else ""
    ok = "Circuits match uniquely" in final and "do not match" not in final \
        and "Property errors were found" not in text and "Cell pin lists are equivalent" in top_part
    if "Property errors were found" in text:
        final += " Property errors were found."
    return lvs.LvsResult(ok, final, report)


# --- the whole run --------------------------------------------------------------------------
def run(block: str, cores: int | None = None, skip_flow: bool = False, key: str | None = None) -> dict:
    """Place and route ``block`` with ORFS into build/blocks/<block>/ and sign it off; returns
    paths and results, also written to build/blocks/<block>/results.json with ``key`` (the hash of
    the inputs, see run_cached; none after a sign-off of an earlier flow run)."""
    if block not in names():
        raise spec.SpecError(f"no block {block!r}; known: {', '.join(names()) or 'none'}")
    data = blockspec.load(block)
    cores = cores or tech.cores()
    work = BUILD / block
    work.mkdir(parents=True, exist_ok=True)
    (work / "results.json").unlink(missing_ok=True)   # no verdict of an earlier run survives this one
    res: dict = {"block": block, "cores": cores, "seconds": {}}
    t_all = time.perf_counter()
    _log(f"{block}: ORFS ({PLATFORM}, NUM_CORES={cores}) in {work}")
    if not skip_flow:
        res["seconds"]["orfs"] = orfs(block, work, cores)
    res["orfs_substeps_s"] = orfs_substeps(work, block)
    res["route_violations"] = route_violations(work, block)
    _log(f"  {block}: routing violations after each iteration {res['route_violations']['by_iteration']}, "
         f"{res['route_violations']['report_items']} in the report; wirelength {res['route_violations']['wirelength_um']} um")
    so = work / "signoff"
    shutil.rmtree(so, ignore_errors=True)   # every sign-off output below is this run's

    def timed(name, fn):
        t0 = time.perf_counter()
        value = fn()
        res["seconds"][name] = round(time.perf_counter() - t0, 1)
        return value

    ex = timed("export", lambda: export(work, block, so))
    res.update({k: ex[k] for k in ("die_um", "core_um", "die_area_um2", "core_area_um2", "cell_area_um2",
                                   "kinds", "masters", "ports")})
    _log(f"  {block}: die {ex['die_um']} um ({ex['die_area_um2']} um2), core {ex['core_um']}; cells: {ex['kinds']}")
    res["instances"], res["cells_missing"] = cell_count(ex["verilog"], block, blockspec.required_cells(data))
    if blockspec.required_cells(data):
        _log(f"  {block}: cells of the library with no instance in the routed netlist: {res['cells_missing'] or 'none'}")
    final_gds = result_dir(work, block) / "6_final.gds"
    gds = so / f"{block}.gds"
    res["pins_copied"] = timed("pins", lambda: signoff_gds(final_gds, gds, block))
    drc = timed("magic_drc", lambda: magic_drc(gds, block, so / "magic"))
    res["magic_drc"] = {"total": sum(drc.values()), "rules": drc}
    _log(f"  {block}: Magic DRC {res['magic_drc']['total']} ({res['seconds']['magic_drc']} s) {drc or ''}")
    kl = timed("klayout_drc", lambda: klayout_drc.run(gds, block, so / "klayout" / f"{block}.lyrdb", threads=cores))
    res["klayout_drc"] = {"total": sum(kl.values()), "rules": dict(kl)}
    _log(f"  {block}: KLayout DRC {res['klayout_drc']['total']} ({res['seconds']['klayout_drc']} s) {dict(kl) or ''}")
    ext = timed("extract", lambda: magic_extract(gds, block, so / "magic", so / f"{block}.ext.spice"))
    result = timed("lvs", lambda: netgen_lvs(ext, block, ex["verilog"], cell_spices(), so / "netgen" / f"{block}.lvs.txt"))
    res["lvs"] = {"match": result.match, "summary": result.summary, "report": str(result.report)}
    _log(f"  {block}: LVS {'match' if result.match else 'MISMATCH'}: {result.summary} ({res['seconds']['lvs']} s)")
    final = result_dir(work, block)
    res["sta"] = timed("sta", lambda: sta.run_all(block, data, final / "6_final.v", final / "6_final.sdc",
                                                  final / "6_final.odb", so / "sta"))
    for corner, r in res["sta"].items():
        _log(f"  {block}: STA {corner}: setup slack {r['setup_slack_ns']:.3f} ns, hold slack {r['hold_slack_ns']:.3f} ns, "
             f"{r['limit_violations']} limit violations, {r['unannotated_drivers']} unannotated drivers")
    res["spec_diffs"] = spec_diffs(block, data, res)
    for d in res["spec_diffs"]:
        _log(f"  {block}: differs from spec.yaml: {d}")
    res["paths"] = {"work": str(work), "final_gds": str(final_gds), "signoff_gds": str(gds),
                    "odb": str(final / "6_final.odb"), "pwr_verilog": str(ex["verilog"]),
                    "verilog": str(final / "6_final.v"), "final_sdc": str(final / "6_final.sdc"),
                    "extraction": str(ext)}
    res["seconds"]["total"] = round(time.perf_counter() - t_all, 1)
    res["pass"] = (route_clean(res["route_violations"]) and res["magic_drc"]["total"] == 0
                   and res["klayout_drc"]["total"] == 0 and result.match
                   and all(r["pass"] for r in res["sta"].values()) and not res["spec_diffs"]
                   and not res["cells_missing"])
    res["key"] = key
    files.write_atomic(work / "results.json", json.dumps(res, indent=1))
    _log(f"{block}: {'PASS' if res['pass'] else 'FAIL'} in {res['seconds']['total']} s; {work / 'results.json'}")
    return res


def cell_count(verilog: Path, block: str, required: list[str]) -> tuple[dict[str, int], list[str]]:
    """Instances of each master in the routed netlist (write_verilog -include_pwr_gnd of
    6_final.odb: the physical cells included), and the required cells that have none."""
    counts = routed.masters(routed.read(verilog.read_text(), block))
    return dict(sorted(counts.items())), [c for c in required if counts[c] == 0]


def cell_spices() -> list[Path]:
    """Our cells' xschem netlists, the LVS reference of every cell of ours in a block."""
    return [ROOT / "build" / "cells" / c.name / "xschem" / f"{c.name}.spice" for c in spec.all_cells()]


def spec_diffs(block: str, data: dict, res: dict) -> list[str]:
    """What the flow used against the spec: the SDC ORFS ended with, the SDC OpenSTA wrote at each
    corner (clock propagated), and each corner's Liberty and RC files as the tools name them."""
    final_sdc = result_dir(BUILD / block, block) / "6_final.sdc"
    diffs = [f"6_final.sdc: {d}" for d in blockspec.compare(data, blockspec.read_sdc(final_sdc.read_text()),
                                                             res["ports"])]
    for corner, r in res["sta"].items():
        used = blockspec.read_sdc(Path(r["used_sdc"]).read_text())
        diffs += [f"STA {corner} SDC: {d}" for d in blockspec.compare(data, used, res["ports"], require_propagated=True)]
    diffs += blockspec.compare_corners(data, {c: {"liberty": r["liberty"], "rc": r["rc"]} for c, r in res["sta"].items()})
    return diffs


# --- cached by content, several blocks at once ------------------------------------------------
def input_key(block: str) -> str:
    """Hash of everything a block's run reads: its folder, the shared settings, the library views
    and cell netlists, the code of the flow and sign-off, the kit files and the ORFS platform it
    names. The same key means the same run (every tool is run single-seeded and deterministic)."""
    h = hashlib.sha256()
    code = Path(__file__).parent
    # the block's folder but its README (written from the results)
    paths = sorted(p for p in (BLOCKS / block).iterdir() if p.name != "README.md") + [BLOCKS / "nudge_sc.mk"]
    paths += [code / f for f in ("blocks.py", "blockspec.py", "sta.py", "klayout_drc.py", "lvs.py", "magic.py",
                                 "routed.py")]
    paths += sorted((ROOT / "lib").glob("nudge_sc*")) + _additional_gds((BLOCKS / block / "config.mk").resolve())
    paths += cell_spices()
    data = blockspec.load(block)
    for pair in data["signoff"].values():
        paths += [blockspec.rc_file(pair)] + blockspec.liberty_files(pair)
    for p in paths:
        if p.is_file():
            h.update(p.name.encode() + b"\0" + p.read_bytes() + b"\0")
    h.update(str(flow_home().resolve()).encode())
    for name in ("Makefile", "platforms/sky130hd/config.mk"):
        h.update((flow_home() / name).read_bytes())
    return h.hexdigest()[:20]


def run_cached(block: str, cores: int | None = None) -> dict:
    """``run`` unless build/blocks/<block>/results.json holds the result of the same inputs."""
    path = BUILD / block / "results.json"
    key = input_key(block)
    if path.is_file():
        old = json.loads(path.read_text())
        if old.get("key") == key:
            _log(f"{block}: unchanged since its last run ({'PASS' if old['pass'] else 'FAIL'}), {path}")
            return old
    return run(block, cores, key=key)


def plan(n_blocks: int, cores: int) -> tuple[int, int]:
    """(blocks at once, NUM_CORES each): two cores a block, so that every run, here or on a 2-core
    CI machine, routes with the same thread count."""
    at_once = max(1, min(n_blocks, cores // 2))
    return at_once, max(1, cores // at_once)


def run_all(todo: list[str] | None = None, cores: int | None = None) -> dict[str, dict]:
    """Every block (or ``todo``), several at once; {block: results}. A block whose tool failed
    raises after the others finished."""
    todo = todo or names()
    unknown = [b for b in todo if b not in names()]
    if unknown:
        raise spec.SpecError(f"no block {', '.join(unknown)}; known: {', '.join(names()) or 'none'}")
    flow_home()
    for b in todo:          # a wrong spec is one error before any flow starts
        blockspec.load(b)
    cores = cores or tech.cores()
    at_once, each = plan(len(todo), cores)
    _log(f"blocks: {', '.join(todo)}: {at_once} at once, NUM_CORES={each} each")
    with ThreadPoolExecutor(at_once) as pool:
        futures = {b: pool.submit(run_cached, b, each) for b in todo}
    return {b: f.result() for b, f in futures.items()}
