"""Pin access: can OpenROAD's detailed router reach every signal pin of every cell on the
sky130hd tracks?

1. A test placement per orientation (``placement_def``; R0: rows N, MX: rows FS). Each cell
   checked has a row of its own: 17 instances, each between two kit inv_1, the k-th at a site
   index that puts it at the k-th x offset modulo the met1 x pitch (17 sites of 0.46 um are 23
   met1 x pitches of 0.34 um, so 17 instances take every offset there is). Every signal pin of
   every instance is on a net of its own (pin access skips a pin without a net). The kit cells
   of REFERENCE get rows of their own, measured the same way.
2. OpenROAD (``deck``, a Tcl script one can rerun by hand): the platform's technology LEF, the
   kit's cell LEF, ours; the platform's make_tracks.tcl; ``set_routing_layers -signal
   met1-met5``; ``pin_access``. The access points are read from the database by
   or_access_points.py. A pin with no access point at all stops pin_access (DRT-0073, "No access
   point for ..."): it counts 0 and the run is repeated without that pin's nets.
3. Every access point is then checked on the LEF by geometry of our own, which shares nothing
   with OpenROAD's checks (``reachable``):
   - the mcon (L1M1_PR's cut, with li1 of its own size) lies on the pin's li1 and keeps the li1
     spacing from every other li1 shape;
   - L1M1_PR's met1 pad keeps the met1 spacing from every OBS and every other pin's met1;
   - a met1 path leaves the pin along the track: a minimum-width met1 wire from that pad to a
     met2 track (the access point's own x when it is on one, else the nearest on either side
     inside the cell) and M1M2_PR there, its met1 pad included, keep the same spacing. That via1
     is where the router goes up; a pad with no such path sits in a closed met1 pocket (the
     counter on dffsl_1 kept 9 route violations at such pins).
   A signal pin passes with at least MIN_ACCESS checked access points in R0 and in MX.

The platform's numbers (via pads, met1 width and spacing, tracks) are read from its technology
LEF and make_tracks.tcl. Units inside: nm (integers), LEF's DATABASE MICRONS 1000.
"""
from __future__ import annotations

import functools
import hashlib
import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import files, lefread, spec, tech
from .route import dist, overlaps   # rectangle geometry, any unit

ROOT = spec.ROOT
BUILD = ROOT / "build" / "pin_access"
REPORT = ROOT / "reports" / "pin_access.md"
MIN_ACCESS = 3                       # checked access points a signal pin needs in each orientation
OFFSETS = 17                         # x offsets of a site modulo the met1 x pitch (0.46 vs 0.34 um)
NEIGHBOUR = "sky130_fd_sc_hd__inv_1"
REFERENCE = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
ORIENTATIONS = {"R0": "N", "MX": "FS"}   # our name -> DEF orientation of the rows
GUARD_S = 600                        # a hung OpenROAD is stopped (pin access takes seconds)

Rect = tuple[int, int, int, int]


class PinAccessError(RuntimeError):
    """OpenROAD crashed or wrote nothing: no verdict is drawn from such a run."""


# --- the platform ------------------------------------------------------------------------------
def platform_dir() -> Path:
    from .blocks import flow_home
    return flow_home() / "platforms" / "sky130hd"


def tech_lef() -> Path:
    return platform_dir() / "lef" / "sky130_fd_sc_hd.tlef"


def kit_lef() -> Path:
    return platform_dir() / "lef" / "sky130_fd_sc_hd_merged.lef"


def tracks_tcl() -> Path:
    return platform_dir() / "make_tracks.tcl"


def _nm(value_um: str | float) -> int:
    return round(float(value_um) * 1000)


@dataclass(frozen=True)
class Platform:
    mcon: Rect              # L1M1_PR's cut about the access point
    l1m1_met1: Rect         # L1M1_PR's met1 pad
    m1m2_met1: Rect         # M1M2_PR's met1 pad
    m1_width: int
    m1_space: int
    li_space: int
    met1_y: tuple[int, int]   # (offset, pitch) of the horizontal met1 tracks
    met2_x: tuple[int, int]   # (offset, pitch) of the vertical met2 tracks


@functools.lru_cache(maxsize=None)
def platform() -> Platform:
    tlef = tech_lef().read_text()

    def via_rect(via: str, layer: str) -> Rect:
        body = re.search(rf"(?ms)^VIA {via} DEFAULT\n(.*?)^END {via}", tlef)
        if not body:
            raise tech.SetupError(f"{tech_lef()} has no VIA {via} DEFAULT")
        m = re.search(rf"LAYER {layer} ;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", body.group(1))
        return tuple(_nm(v) for v in m.groups())

    def width_space(name: str) -> tuple[int, int]:
        """(minimum width, minimum spacing) of a routing layer."""
        body = re.search(rf"(?ms)^LAYER {name}\n(.*?)^END {name}", tlef).group(1)
        return (_nm(re.search(r"^\s*WIDTH ([\d.]+) ;", body, re.M).group(1)),
                _nm(re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH 0\s+WIDTH 0 ([\d.]+)", body).group(1)))

    width, space = width_space("met1")
    tracks = {}
    for layer, xo, xp, yo, yp in re.findall(r"make_tracks (\S+) -x_offset ([\d.]+) -x_pitch ([\d.]+) "
                                            r"-y_offset ([\d.]+) -y_pitch ([\d.]+)", tracks_tcl().read_text()):
        tracks[layer] = (_nm(xo), _nm(xp), _nm(yo), _nm(yp))
    return Platform(mcon=via_rect("L1M1_PR", "mcon"), l1m1_met1=via_rect("L1M1_PR", "met1"),
                    m1m2_met1=via_rect("M1M2_PR", "met1"), m1_width=width, m1_space=space,
                    li_space=width_space("li1")[1],
                    met1_y=(tracks["met1"][2], tracks["met1"][3]), met2_x=(tracks["met2"][0], tracks["met2"][1]))


# --- LEF ---------------------------------------------------------------------------------------
Macro = lefread.Macro


def macros(lef_text: str, names: list[str] | None = None) -> dict[str, Macro]:
    """The macros of LEF text (lefread: KLayout's LEF reader), in nm."""
    return lefread.read(lef_text, names)


# --- 1. the test placement -------------------------------------------------------------------------
def placement_def(cells: list[Macro], neighbour: Macro, orient: str, drop: set[tuple[str, str]]) -> str:
    """DEF text of the test placement of one orientation; ``drop``: (master, pin) left without
    nets."""
    site = tech.to_um(tech.row().site_w)
    site_nm, h = _nm(site), cells[0].height
    rows, comps = [], []
    nw = round(neighbour.width / site_nm)
    for r, mac in enumerate(cells):
        w = round(mac.width / site_nm)
        step = nw + w
        gap = nw if step % OFFSETS == 0 else 0      # keep every x offset modulo 17 sites distinct
        x, y = 0, r * h
        for k in range(OFFSETS):
            comps.append((f"n{r}_{k}", neighbour.name, x, y))
            x += nw
            comps.append((f"u{r}_{k}", mac.name, x, y))
            x += w
            if gap:
                comps.append((f"g{r}_{k}", neighbour.name, x, y))
                x += nw
        comps.append((f"n{r}_end", neighbour.name, x, y))
        x += nw
        rows.append((r, y, x))
    by_name = {m.name: m for m in cells} | {neighbour.name: neighbour}
    nets = []
    for inst, master, _x, _y in comps:
        for pin in by_name[master].signal_pins:
            if (master, pin) not in drop:
                nets.append(f"- {inst}_{pin} ( {inst} {pin} ) ;")
    die_w = max(r[2] for r in rows) * site_nm
    out = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
           "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {die_w} {len(cells) * h} ) ;"]
    for r, y, n in rows:
        out.append(f"ROW ROW_{r} unithd 0 {y} {orient} DO {n} BY 1 STEP {site_nm} 0 ;")
    out.append(f"COMPONENTS {len(comps)} ;")
    for inst, master, x, y in comps:
        out.append(f"- {inst} {master} + PLACED ( {x * site_nm} {y} ) {orient} ;")
    out += ["END COMPONENTS", f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""]
    return "\n".join(out)


def deck(def_path: Path, our_lef: Path) -> str:
    return "\n".join([
        "# Pin access of a test placement (nudgeflops/pinaccess.py). By hand: openroad -exit deck.tcl",
        "set_thread_count 1",
        f"read_lef {tech_lef()}",
        f"read_lef {kit_lef()}",
        f"read_lef {our_lef}",
        f"read_def {def_path}",
        f"source {tracks_tcl()}",
        "set_routing_layers -signal met1-met5",
        "pin_access",
        ""])


# --- 2. OpenROAD ---------------------------------------------------------------------------------
NO_ACCESS = re.compile(r"DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)")


def openroad_points(lef_text: str, cells: list[str], orient: str, work: Path) -> dict[str, dict[str, list]]:
    """OpenROAD's access points of each (cell, signal pin) in one orientation, in the master's
    own frame (nm): {cell: {pin: [[x, y, layer], ...]}}; a pin with none maps to []."""
    tech.require_tool("openroad")
    work.mkdir(parents=True, exist_ok=True)
    our_lef = work / "cells.lef"
    files.write_atomic(our_lef, lef_text)
    ours = macros(lef_text)
    kit = macros(kit_lef().read_text(), REFERENCE + [NEIGHBOUR])
    missing = [c for c in cells if c not in ours and c not in kit]
    if missing:
        raise PinAccessError(f"no LEF macro for {', '.join(missing)}")
    placed = [ours.get(c) or kit[c] for c in cells]
    drop: set[tuple[str, str]] = set()
    script = Path(__file__).with_name("or_access_points.py")
    for attempt in range(1 + sum(len(m.signal_pins) for m in placed)):
        def_text = placement_def(placed, kit[NEIGHBOUR], ORIENTATIONS[orient], drop)
        files.write_atomic(work / "placement.def", def_text)
        files.write_atomic(work / "deck.tcl", deck(work / "placement.def", our_lef))
        out = work / "access_points.json"
        out.unlink(missing_ok=True)           # read only what this run writes
        log = work / f"openroad.{attempt}.log"
        with log.open("w") as fh:
            proc = tech.run_tool(["openroad", "-python", "-no_splash", str(script), str(work / "deck.tcl"), str(out)],
                                 GUARD_S, cwd=work, stdout=fh, stderr=subprocess.STDOUT, text=True,
                                 stdin=subprocess.DEVNULL)
        text = log.read_text()
        none = {(m, p) for _inst, p, m in NO_ACCESS.findall(text)}
        if none - drop:
            # pin_access stopped at the first pin with no access point: count it 0, go again
            drop |= none
            continue
        if proc.returncode != 0 or not out.is_file():
            raise PinAccessError(f"OpenROAD pin access failed (exit {proc.returncode}, "
                                 f"{'no' if not out.is_file() else 'an'} output); see {log}")
        raw = json.loads(out.read_text())
        result: dict[str, dict[str, list]] = {}
        for mac in placed:
            result[mac.name] = {}
            for pin in mac.signal_pins:
                pts = raw.get(f"{mac.name}/{pin}", []) if (mac.name, pin) not in drop else []
                if orient == "MX":       # oriented frame -> the master's own (y mirrored)
                    pts = [[x, mac.height - y, layer] for x, y, layer in pts]
                result[mac.name][pin] = sorted(pts)
        return result
    raise PinAccessError(f"pin access kept stopping on pins without access (dropped: {sorted(drop)})")


# --- 3. our own check of every access point ----------------------------------------------------------
def _shift(r: Rect, x: int, y: int) -> Rect:
    return (r[0] + x, r[1] + y, r[2] + x, r[3] + y)


def reachable(mac: Macro, pin: str, x: int, y: int, plat: Platform | None = None) -> str:
    """'' when the access point (x, y) of ``pin`` (master frame, nm) passes our check, else why not."""
    plat = plat or platform()
    # the via brings its own li1 (L1M1_PR: li1 = the cut): it must touch the pin's li1 and keep the
    # li1 spacing from every other li1 shape
    cut = _shift(plat.mcon, x, y)
    if not any(overlaps(cut, r) for r in mac.pins[pin].get("li1", [])):
        return "mcon not on the pin's li1"
    other_li = mac.obs.get("li1", []) + [r for p, layers in mac.pins.items() if p != pin for r in layers.get("li1", [])]
    if any(dist(cut, r) < plat.li_space for r in other_li):
        return "mcon's li1 too near another li1 shape"
    blocks = [r for r in mac.obs.get("met1", [])] + \
             [r for p, layers in mac.pins.items() if p != pin for r in layers.get("met1", [])]

    def clear(shapes: list[Rect]) -> bool:
        return all(dist(s, b) >= plat.m1_space for s in shapes for b in blocks)

    pad = _shift(plat.l1m1_met1, x, y)
    if not clear([pad]):
        return "mcon's met1 pad too near a met1 obstruction"
    off, pitch = plat.met2_x
    k = (x - off) // pitch
    candidates = sorted({t for t in (off + k * pitch, off + (k + 1) * pitch) if 0 < t < mac.width},
                        key=lambda t: (abs(t - x), t))
    half = plat.m1_width // 2
    for t in candidates:
        wire = (min(x, t), y - half, max(x, t), y + half)
        if clear([pad, wire, _shift(plat.m1m2_met1, t, y)]):
            return ""
    return "no met1 path from the pad to a via1 on a met2 track"


# --- the library check --------------------------------------------------------------------------------
def checked_cells() -> list[str]:
    return [c.name for c in spec.all_cells() if c.signal_pins]


def _key(lef_text: str, cells: list[str]) -> str:
    h = hashlib.sha256(lef_text.encode())
    for p in (tech_lef(), kit_lef(), tracks_tcl(), Path(__file__), Path(__file__).with_name("or_access_points.py")):
        h.update(p.read_bytes())
    h.update(repr((cells, MIN_ACCESS, OFFSETS, REFERENCE, NEIGHBOUR)).encode())
    return h.hexdigest()[:20]


def census(mac: Macro, pin: str, plat: Platform | None = None) -> dict[str, float]:
    """Our own count of the met1 tracks a pin offers, from the LEF alone (OpenROAD keeps only
    as many access points as it needs, so its list is no census): {track y (um): the widest
    li1 landing (um) on that track where an mcon fits wholly on the pin's li1 and some point of
    it passes ``reachable``}, the points tried every 5 nm along the landing."""
    import klayout.db as kdb
    plat = plat or platform()
    cut = plat.mcon
    pin_li = kdb.Region()
    for r in mac.pins[pin].get("li1", []):
        pin_li.insert(kdb.Box(*r))
    pin_li.merge()
    off, pitch = plat.met1_y
    out: dict[str, float] = {}
    for y in range(off, mac.height, pitch):
        band = pin_li & kdb.Region(kdb.Box(-10 ** 7, y + cut[1], 10 ** 7, y + cut[3]))
        for poly in band.each():
            box = poly.bbox()
            if box.height() < cut[3] - cut[1] or box.width() < cut[2] - cut[0]:
                continue
            xs = range(box.left - cut[0], box.right - cut[2] + 1, 5)
            if any(reachable(mac, pin, x, y, plat) == "" for x in xs):
                k = f"{y / 1000:.2f}"
                out[k] = max(out.get(k, 0.0), box.width() / 1000)
    return out


def run(lef_text: str | None = None, cells: list[str] | None = None, tag: str = "library",
        reference: bool = True, progress=print, cache: bool = True, work: Path | None = None) -> dict:
    """The check on a library LEF (default: lib/nudge_sc.lef) for ``cells`` (default: every cell
    with signal pins), and the kit's REFERENCE cells beside them unless ``reference`` is False;
    cached by content in build/pin_access/cache (``cache`` False: run whatever is there); ``work``:
    the run folder (default build/pin_access/<tag>). Returns {"cells": {cell: {pin: {orient:
    {"openroad": n, "reached": n, "tracks_um": [...], "points_nm": [...], "why": {...}}}}},
    "census": {cell: {pin: census()}}, "reference": [...], "pass": bool, "failing": [...]};
    "points_nm" lists the access points that passed our check (the master's frame)."""
    from concurrent.futures import ThreadPoolExecutor
    lef_text = lef_text if lef_text is not None else (ROOT / "lib" / "nudge_sc.lef").read_text()
    cells = list(cells or checked_cells())
    everything = cells + [c for c in REFERENCE if c not in cells and reference]
    key = _key(lef_text, everything)
    cached = BUILD / "cache" / f"{tag}-{key}.json"
    if cache and cached.is_file():
        return json.loads(cached.read_text())
    ours = macros(lef_text)
    kit = macros(kit_lef().read_text(), REFERENCE)
    plat = platform()
    out: dict = {"cells": {}, "census": {}, "reference": [c for c in everything if c not in ours]}

    def one(orient: str) -> dict:
        folder = (work or BUILD / tag) / orient          # the run folder of this orientation
        if folder.exists():
            shutil.rmtree(folder)
        return openroad_points(lef_text, everything, orient, folder)

    # the two orientations are two OpenROAD runs of one thread each, side by side
    with ThreadPoolExecutor(max_workers=min(len(ORIENTATIONS), tech.cores())) as pool:
        found = dict(zip(ORIENTATIONS, pool.map(one, ORIENTATIONS)))
    for orient, points in found.items():
        for name, pins in points.items():
            mac = ours.get(name) or kit[name]
            for pin, pts in pins.items():
                why: dict[str, int] = {}
                good = []
                for x, y, layer in pts:
                    reason = reachable(mac, pin, x, y, plat) if layer == "li1" else f"on {layer}"
                    if reason:
                        why[reason] = why.get(reason, 0) + 1
                    else:
                        good.append((x, y))
                if orient == "R0":
                    out["census"].setdefault(name, {})[pin] = census(mac, pin, plat)
                out["cells"].setdefault(name, {}).setdefault(pin, {})[orient] = {
                    "openroad": len(pts), "reached": len(good), "tracks_um": sorted({y / 1000 for _x, y in good}),
                    "points_nm": sorted(good), "why": why}
        progress(f"  pin access {orient}: {len(points)} cells, "
                 f"{sum(len(v) for p in points.values() for v in p.values())} access points")
    failing = [f"{c}/{p} {o}: {v['reached']} access points" for c in cells for p, by in out["cells"][c].items()
               for o, v in by.items() if v["reached"] < MIN_ACCESS]
    out["failing"] = failing
    out["pass"] = not failing
    files.write_atomic(cached, json.dumps(out, indent=1, sort_keys=True))
    return out


def offered_um(tracks: dict[str, float]) -> float:
    """The li1 width (um) a pin offers on at least MIN_ACCESS tracks of its census (0 when it
    offers fewer)."""
    widths = sorted(tracks.values(), reverse=True)
    return widths[MIN_ACCESS - 1] if len(widths) >= MIN_ACCESS else 0.0


def report_text(result: dict) -> str:
    lines = ["# Pin access on sky130hd tracks",
             "",
             "Written by `make` (`python -m nudgeflops pins`, nudgeflops/pinaccess.py). Each cell in a test placement of",
             f"{OFFSETS} instances (every x offset modulo the met1 x pitch) between kit inv_1 cells, rows R0 and MX,",
             "the platform's technology LEF and make_tracks.tcl; OpenROAD `pin_access` gives the access points,",
             "and each is then checked on the LEF: the mcon on the pin's li1, L1M1_PR's met1 pad and a met1 path",
             "along the track to M1M2_PR on a met2 track, all at the met1 spacing from every obstruction.",
             f"A signal pin passes with at least {MIN_ACCESS} checked access points in R0 and in MX.",
             "",
             "OpenROAD keeps only as many access points as it needs, so the tracks a pin offers are counted",
             "by our own census of the LEF: the met1 tracks on which an mcon fits wholly on the pin's li1 at",
             "a point that passes the same check, and the li1 width there (a via slides along it); the",
             f"width column gives the least of the {MIN_ACCESS} widest.",
             "",
             "| cell | pin | OpenROAD access points R0 / MX | checked R0 / MX | met1 tracks offered (um, census) | li1 width there (um) | verdict |",
             "|---|---|---|---|---|---|---|"]
    for name in sorted(result["cells"], key=lambda n: (n in result["reference"], n)):
        for pin, by in sorted(result["cells"][name].items()):
            r0, mx = by["R0"], by["MX"]
            ref = name in result["reference"]
            ok = r0["reached"] >= MIN_ACCESS and mx["reached"] >= MIN_ACCESS
            verdict = ("kit, for reference" if ref else "pass" if ok else "FAIL")
            offer = result["census"][name][pin]
            tracks = ", ".join(sorted(offer)) or "none"
            li1 = f"{offered_um(offer):.2f}" if len(offer) >= MIN_ACCESS else f"(on {len(offer)})"
            lines.append(f"| {name} | {pin} | {r0['openroad']} / {mx['openroad']} | {r0['reached']} / {mx['reached']} "
                         f"| {tracks} | {li1} | {verdict} |")
    lines.append("")
    return "\n".join(lines)


def write_report(result: dict | None = None) -> Path:
    files.write_if_changed(REPORT, report_text(result or run()))
    return REPORT
