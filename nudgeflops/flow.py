"""The per-cell pipeline: generate .mag -> GDS, LEF -> extraction (LVS, and with C) -> xschem
netlist -> netgen LVS; and the placements every cell is checked in (between two taps, and the
abutment array). Each stage is cached by the hash of its inputs, so an unchanged cell is not
rebuilt, and timed into build/timing/.
"""
from __future__ import annotations

import hashlib
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import files
from . import layout as lay_mod
from . import magic, spec, tech, xschem

ROOT = spec.ROOT
BUILD = ROOT / "build"
MAG = BUILD / "mag"          # every generated .mag, the search path of Magic
TAP = "nudge_sc__tap_1"
TAP_RUN = tech.um(26.0)   # longest run of cells between two taps in the abutment array
# The code that writes the scripts is part of every key: a changed driver reruns its stages.
_CODE = Path(__file__).parent
STAGE_VERSION = hashlib.sha256(b"".join((_CODE / f).read_bytes() for f in
                                        ("flow.py", "magic.py", "layout.py", "xschem.py", "lvs.py",
                                         "klayout_drc.py", "spice.py", "verilog.py"))).hexdigest()


def cell_dir(name: str) -> Path:
    return BUILD / "cells" / name


def _hash(*parts) -> str:
    h = hashlib.sha256(STAGE_VERSION.encode())
    for p in parts:
        if isinstance(p, Path):
            h.update(p.read_bytes())
        else:
            h.update(str(p).encode())
        h.update(b"\0")
    return h.hexdigest()[:20]


def cached(stage: str, name: str, key: str, outputs: list[Path], fn) -> float:
    """Run fn() unless the stage ran on the same inputs and left its outputs; seconds spent."""
    stamp = BUILD / "cache" / stage / f"{name}.key"
    if stamp.is_file() and stamp.read_text() == key and all(o.exists() for o in outputs):
        return 0.0
    t0 = time.perf_counter()
    fn()
    files.write_atomic(stamp, key)
    return time.perf_counter() - t0


def record_time(name: str, stage: str, seconds: float) -> None:
    """Add one stage's seconds to build/timing/<name>.json. Workers of a pool record times for
    the same cell at once: the file is updated under a lock and replaced atomically, so every
    stage is kept and a reader never sees half a file."""
    if seconds <= 0:
        return
    files.update_json(BUILD / "timing" / f"{name}.json", {stage: round(seconds, 2)})


def generate(cell: spec.Cell, folder: Path = MAG) -> Path:
    layout = cell.layout()
    if cell.spec.get("lef_class"):
        layout.properties["LEFclass"] = cell.spec["lef_class"]
    return layout.write(folder)


def cell_paths(name: str) -> dict[str, Path]:
    """Where build_cell puts each view of a cell."""
    d = cell_dir(name)
    return {"mag": MAG / f"{name}.mag", "gds": d / f"{name}.gds", "lef": d / f"{name}.lef",
            "lvs_spice": d / f"{name}.lvs.spice", "pex_spice": d / f"{name}.pex.spice",
            "sch_spice": d / "xschem" / f"{name}.spice"}


def built(name: str) -> dict[str, Path]:
    """The views of a cell that the parent built before its workers started: a worker reads
    them and never builds a cell itself (two workers building one cell at once would write the
    same folder)."""
    out = cell_paths(name)
    missing = [str(p) for p in out.values() if not p.is_file()]
    if missing:
        raise RuntimeError(f"{name} is not built ({', '.join(missing)}): build it before the pool starts")
    return out


def build_cell(name: str) -> dict[str, Path]:
    """Every view of one cell; returns the paths. One process builds a cell at a time: the
    stages write into build/cells/<name>/ (its run folder)."""
    cell = spec.load(name)
    d = cell_dir(name)
    d.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    mag = generate(cell)
    record_time(name, "generate", time.perf_counter() - t0)
    out = cell_paths(name)
    assert out["mag"] == mag, (out["mag"], mag)
    key = _hash(mag)
    record_time(name, "gds", cached("gds", name, key, [out["gds"]],
                lambda: magic.write_gds(name, d / "magic", [MAG], out["gds"])))
    def lef() -> None:
        from . import views
        magic.write_lef(name, d / "magic", [MAG], out["lef"])
        signal = [p for p, _ in cell.signal_pins]
        if signal:   # signal pins on li1 only (Magic's LEF gives a pin every layer of its net)
            files.write_atomic(out["lef"], views.pins_on_layer(out["lef"].read_text(), name, signal))

    record_time(name, "lef", cached("lef", name, key + _hash(Path(__file__).parent / "views.py"), [out["lef"]], lef))
    record_time(name, "extract", cached("extract", name, key, [out["lvs_spice"], out["pex_spice"]],
                lambda: (magic.extract(name, d / "magic", [MAG], out["lvs_spice"], parasitics=False),
                         magic.extract(name, d / "magic", [MAG], out["pex_spice"], parasitics=True))))
    record_time(name, "xschem", cached("xschem", name, _hash(cell.schematic), [out["sch_spice"]],
                lambda: xschem.netlist(cell.schematic, d / "xschem")))
    return out


def start_paths(name: str) -> dict[str, Path]:
    d = cell_dir(name) / "start"
    return {"mag": d / "mag" / f"{name}.mag", "pex_spice": d / f"{name}.pex.spice"}


def build_start(name: str) -> dict[str, Path]:
    """A sized flop drawn at its starting sizing (sizing_start.yaml) inside the same routing, and
    extracted with C as build_cell extracts the cell: the compare report's reference for a cell
    whose sizing.yaml the loop changed. Its own run folder, build/cells/<name>/start/."""
    cell = spec.load(name)
    out = start_paths(name)
    out["mag"].parent.mkdir(parents=True, exist_ok=True)
    cell.layout(cell.sizing(start=True)).write(out["mag"].parent)
    record_time(name, "extract_start", cached(
        "extract_start", name, _hash(out["mag"]), [out["pex_spice"]],
        lambda: magic.extract(name, out["pex_spice"].parent / "magic", [out["mag"].parent], out["pex_spice"],
                              parasitics=True)))
    return out


def _route(name: str) -> float:
    """A worker's share of generate_all: route one cell (the result lands in the router's cache,
    a file per cell and recipe, written atomically); seconds spent."""
    t0 = time.perf_counter()
    spec.load(name).layout()
    return time.perf_counter() - t0


def generate_all(jobs: int | None = None) -> None:
    """Every cell's .mag, written once by the parent before any pool starts (the placements
    of every worker read all of them). The routed cells (minutes each from an empty cache) are
    routed side by side first, each in a worker of its own."""
    cells = spec.all_cells()
    routed = [c.name for c in cells if c.recipe["generator"] == "stick"]
    if len(routed) > 1:
        with ProcessPoolExecutor(max_workers=min(len(routed), jobs or tech.cores())) as pool:
            for name, secs in zip(routed, pool.map(_route, routed)):
                if secs > 1.0:   # routed, not read from the router's cache (milliseconds)
                    record_time(name, "route", secs)
    for cell in cells:
        generate(cell)


def build_all(names: list[str] | None = None, jobs: int | None = None) -> dict[str, dict[str, Path]]:
    """Every cell's .mag generated, then each cell's views built, a cell a worker. Two processes
    building in one build/ take turns (a lock in build/cells): the second finds the first's
    views cached instead of writing the same run folders beside it (`make test` builds the cells
    for its background characterization while the tests start)."""
    with files.locked(BUILD / "cells" / "build_all"):
        return _build_all(names, jobs)


def _build_all(names: list[str] | None, jobs: int | None) -> dict[str, dict[str, Path]]:
    names = names or [c.name for c in spec.all_cells()]
    generate_all(jobs)
    results = {}
    with ProcessPoolExecutor(max_workers=jobs or tech.cores()) as pool:
        for name, paths in zip(names, pool.map(build_cell, names)):
            results[name] = paths
            print(f"  built {name}", flush=True)
    return results


# --- placements ---------------------------------------------------------------------------
# Kit cells placed in every abutment array too: ours must abut sky130_fd_sc_hd in a row.
KIT_NEIGHBOURS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"]


def kit_mag() -> Path:
    return tech.kit("libs.ref", "sky130_fd_sc_hd", "mag")


def search_path() -> list[Path]:
    return [MAG, BUILD / "placements", kit_mag()]


def widths() -> dict[str, int]:
    w = {c.name: c.layout().width for c in spec.all_cells()}
    for kit_cell in KIT_NEIGHBOURS:
        text = (kit_mag() / f"{kit_cell}.mag").read_text()
        w[kit_cell] = int(re.search(r"FIXED_BBOX 0 0 (\d+) \d+", text).group(1))
    return w


def placement_tapped(name: str) -> Path:
    """tap | cell | tap on one row."""
    w = widths()
    tw = w[TAP]
    return lay_mod.parent_mag(f"tapped__{name}", [(TAP, 0, 0, False, tw), (name, tw, 0, False, w[name]),
                                                  (TAP, tw + w[name], 0, False, tw)], BUILD / "placements")


def placement_array(name: str) -> Path:
    """Four rows. The middle two hold the abutments: tap, the cell, a copy of itself, then the
    cell between every other library cell in turn, a tap whenever a run would pass TAP_RUN. They
    share their VGND rail (the lower one flipped onto it) and the upper one is shifted by the
    cell's width, so that each cell also sits over other neighbours than beside it. The outer
    rows are what the rows beyond hold in a block: fill with a tap every NEIGHBOUR_TAP_PITCH_UM,
    sharing the nwell with the row next to it (a block taps a well from both rows that share
    it; LU.3 counts any n-tap of the well, and a run of two wide cells has no tap of its own
    within 15 um of its middle)."""
    w = widths()
    others = [n for n in sorted(w) if n != name]
    order, run_w = [TAP], 0

    def add(group: list[str]) -> None:
        nonlocal run_w
        width = sum(w[g] for g in group)
        if run_w and run_w + width > TAP_RUN:   # LU.2/LU.3: every diffusion within 15 um of a tap
            order.append(TAP)
            run_w = 0
        order.extend(group)
        run_w += width

    add([name, name])
    for other in others:
        add([other, name])
    order.append(TAP)
    h = tech.row().height
    site = tech.row().site_w
    shift = [FILL] * (w[name] // w[FILL]) + [TAP] * ((w[name] % w[FILL]) // site)
    placements = []
    for y, flip, row_order in ((0, True, order), (h, False, shift + order)):
        x = 0
        for child in row_order:
            placements.append((child, x, y, flip, w[child]))
            x += w[child]
    total = max(p[1] + p[4] for p in placements)
    for y, flip in ((-h, False), (2 * h, True)):
        x = 0
        while x < total:
            for child in [TAP] + [FILL] * NEIGHBOUR_FILLS:
                placements.append((child, x, y, flip, w[child]))
                x += w[child]
        placements.append((TAP, x, y, flip, w[TAP]))
    return lay_mod.parent_mag(f"array__{name}", placements, BUILD / "placements")


FILL = "nudge_sc__fill_8"
# The neighbouring rows' taps: ORFS places sky130hd taps with `tapcell -distance 14`; the outer rows
# here hold one every 11.5 um (a tap and three fill_8), no further apart than that.
NEIGHBOUR_FILLS = 3
NEIGHBOUR_TAP_PITCH_UM = 11.5
