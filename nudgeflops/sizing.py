"""One evaluation of a candidate sizing of a flop, from its layout: what the sizing loop calls.

    evaluate(cell, widths) -> {"status": "ok" | "rejected" | "error", "figures": {...}, ...}

1. generate: the .mag written from code with the candidate's widths (snapped to the 5 nm grid).
   The cell is routed once, at its starting sizing (cells/<cell>/sizing_start.yaml, the
   envelope), and a candidate is drawn inside that routing (nudgeflops/stick.py): no candidate
   is routed. Its bounds (``bounds``) are each type's least W and the envelope; devices that
   share a diffusion too short to step (``ties``) keep one W.
2. DRC: Magic's full DRC of tap | cell | tap. Any error rejects the candidate, its messages kept.
3. pin access: Magic's LEF of the candidate through the pin-access check of the library
   (nudgeflops/pinaccess.py: OpenROAD's access points, each checked on the LEF); a signal pin
   with fewer than MIN_ACCESS in R0 or MX rejects the candidate. The check is cached by the LEF's
   content, and a candidate inside the envelope changes no li1 or met1: the envelope's result.
4. extraction: Magic, with every parasitic capacitance (the library's extraction).
5. simulation: nudgeflops/sizebench.py, one ngspice run: clock-to-Q rise and fall, CLK pin
   capacitance rise and fall, energy per cycle with D idle and toggling (the quantities and
   conventions of reports/compare_dfxtp_1.md) and the setup check at the cell's stated bound
   (spec.yaml ``sizing: setup_bound_ps``), one pass/fail copy per D direction.
6. flag (the flagging flops): the flag test at every corner the cell's spec.yaml states a
   window for (tt and ss), nudgeflops/flagbench.py's grid of D arrivals, each limit of its rules
   and each edge of ERR and Q located to the spec's resolution, judged against that corner's
   window, guard and capture point (checks.flag_sweep, as `make check` runs it): the stated
   windows must hold between the grid's points too. Both corners, because a sizing judged at tt alone moved
   dffsl_1's ss window past its stated end (falling D flagged up to 1600 ps after the edge
   against 1370 + 155 ps of guard), which `make check` then failed.
7. area: the cell's sites x 0.46 um x 2.72 um.

What the loop does with the figures (bounds, objective) is nudgeflops/sizeloop.py's.

A candidate the rules reject (a layout that cannot be drawn, DRC, pin access) is "rejected"; a
tool that fails on it (Magic cannot extract, ngspice does not converge, crashes or hangs) is an
"error" that names the message and the log: neither raises, so a loop goes on. Both carry the
stage. A result is kept in build/sizing/<cell>/cache/<key>.json by the hash of the candidate's
layout (and of the code and conditions that judged it): a repeated candidate costs its drawing
only. Errors are not kept: a rerun tries again. Each candidate runs in a folder of its own,
build/sizing/<cell>/runs/<key>/, emptied first.
"""
from __future__ import annotations

import hashlib
import json
import random
import re
import shutil
import time
from pathlib import Path

from . import checks, files, flow, magic, pinaccess, sizebench, spec, spice, stick, tech, views
from .cellgen import RecipeError
from .layout import parent_mag

STAGES = ("generate", "drc", "pins", "extract", "simulate", "flag")
BUILD = flow.BUILD / "sizing"
_CODE = Path(__file__).parent
CODE_VERSION = hashlib.sha256(b"".join((_CODE / f).read_bytes() for f in (
    "sizing.py", "sizebench.py", "magic.py", "pinaccess.py", "or_access_points.py", "views.py",
    "spice.py", "flagbench.py", "checks.py"))).hexdigest()


def _cell(name: str) -> spec.Cell:
    cell = spec.load(name)
    if not cell.sized:
        raise spec.SpecError(f"{name} has no {cell.sizing_start_file.name}: only the flops are sized")
    if "sizing" not in cell.spec:
        raise spec.SpecError(f"{cell.folder / 'spec.yaml'}: no sizing section (setup_bound_ps)")
    return cell


def start(name: str) -> dict[str, float]:
    """The starting sizing (um): cells/<cell>/sizing_start.yaml."""
    return _cell(name).sizing(start=True)


def bounds(name: str) -> dict[str, tuple[float, float]]:
    """Each device's W range (um): its type's least W up to its starting W (the envelope the
    cell is routed at; above it a candidate is drawn all the same and DRC judges it)."""
    cell = _cell(name)
    kinds = {d["name"]: d["kind"] for d in cell.devices()}
    return {dev: (spec.w_min_um(kinds[dev]), w) for dev, w in cell.sizing(start=True).items()}


def ties(name: str) -> list[list[str]]:
    """Groups of devices that must keep one W in the routed plan (stick.ties)."""
    cell = _cell(name)
    envelope = cell.envelope()
    plan = [stick.Lane(**d) for d in cell.layout(cell.sizing(start=True)).meta["plan"]]
    return stick.ties(plan, stick.assign_widths(plan, envelope, 0, 0, name))


def snap(w_um: float) -> float:
    return round(round(w_um / spec.GRID_UM) * spec.GRID_UM, 3)


def _result(name: str, widths: dict[str, float], **kw) -> dict:
    out = {"cell": name, "widths_um": widths, "status": "ok", "stage": None, "reason": "", "log": "",
           "key": "", "seconds": {}, "cached": False}
    out.update(kw)
    return out


def pin_lef(cell: spec.Cell, lef_text: str) -> str:
    """What the pin check reads of a candidate's LEF (Magic's): signal pins on li1 only, as the
    library's LEF (views.pins_on_layer), and no antenna areas: pin access reads the geometry
    only, and every width changes those areas, so the check's cache (by the LEF's content) holds
    for every candidate whose li1 and met1 are the envelope's."""
    text = views.pins_on_layer(lef_text, cell.name, [p for p, _ in cell.signal_pins])
    return re.sub(r"(?m)^[ \t]*ANTENNA\w+[^;\n]*;[ \t]*\n", "", text)


def _tapped(name: str, lay, tap, folder: Path) -> str:
    """tap | candidate | tap written into folder (every .mag Magic reads comes from there)."""
    tap.write(folder)
    lay.write(folder)
    return parent_mag(f"tapped__{name}", [(flow.TAP, 0, 0, False, tap.width), (name, tap.width, 0, False, lay.width),
                                          (flow.TAP, tap.width + lay.width, 0, False, tap.width)], folder).stem


def evaluate(name: str, widths: dict[str, float], corner: str = "tt", cache: bool = True,
             through: str | None = None) -> dict:
    """The figures of one candidate (see the module's docstring). ``widths``: every device's W
    (um). ``through``: stop after that stage (its verdict and what came before). ``cache``
    False: evaluated afresh and not kept."""
    cell = _cell(name)
    if corner not in spice.CORNERS:
        raise spec.SpecError(f"unknown corner {corner!r}; choose from {sorted(spice.CORNERS)}")
    if through is not None and through not in STAGES:
        raise spec.SpecError(f"through must be one of {STAGES}, not {through!r}")
    devices = {d["name"]: d for d in cell.devices()}
    unknown = sorted(set(widths) - set(devices))
    if unknown:
        raise spec.SpecError(f"{name}: no device {', '.join(unknown)} in the circuit")
    missing = sorted(set(devices) - set(widths))
    if missing:
        raise spec.SpecError(f"{name}: a candidate gives every device's W; missing {', '.join(missing)}")
    bad = [d for d, w in widths.items() if isinstance(w, bool) or not isinstance(w, (int, float))]
    if bad:
        raise spec.SpecError(f"{name}: W of {', '.join(sorted(bad))} is not a number (um)")
    snapped = {d: snap(float(w)) for d, w in widths.items()}
    seconds: dict[str, float] = {}
    # 1. generate
    t0 = time.perf_counter()
    low = [f"{d} {snapped[d]} um < {spec.w_min_um(devices[d]['kind'])} um" for d in snapped
           if snapped[d] < spec.w_min_um(devices[d]["kind"]) - 1e-9]
    low += [f"{d} {spec.not_drawable(devices[d]['kind'], snapped[d])}" for d in snapped
            if spec.not_drawable(devices[d]["kind"], snapped[d])]
    if low:
        return _result(name, snapped, status="rejected", stage="generate",
                       reason=f"W not drawable: {', '.join(low)}", seconds={"generate": time.perf_counter() - t0})
    try:
        lay = cell.layout(snapped)
    except (RecipeError, ValueError) as exc:   # a geometry the generator cannot draw
        return _result(name, snapped, status="rejected", stage="generate", reason=str(exc),
                       seconds={"generate": time.perf_counter() - t0})
    tap = spec.load(flow.TAP).layout()
    bound = float(cell.spec["sizing"]["setup_bound_ps"])
    h = hashlib.sha256(lay.mag_text().encode())
    h.update(repr((CODE_VERSION, corner, bound, through, str(tech.spice_models()), tap.mag_text(),
                   json.dumps(cell.spec.get("flag"), sort_keys=True))).encode())
    key = h.hexdigest()[:20]
    kept = BUILD / name / "cache" / f"{key}.json"
    if cache and kept.is_file():
        res = json.loads(kept.read_text())
        res["cached"] = True
        res["seconds"] = {"generate": time.perf_counter() - t0}
        return res
    run = BUILD / name / "runs" / key
    if run.exists():
        shutil.rmtree(run)
    mags = run / "mag"
    mags.mkdir(parents=True)
    top = _tapped(name, lay, tap, mags)
    seconds["generate"] = time.perf_counter() - t0
    res = _result(name, snapped, key=key, seconds=seconds, sites=lay.sites,
                  area_um2=round(tech.to_um(lay.width) * tech.to_um(lay.height), 4), run=str(run),
                  mag=str(mags / f"{name}.mag"))

    def done() -> dict:
        res["seconds"] = {k: round(v, 3) for k, v in seconds.items()}
        if res["status"] != "error" and cache:   # a tool's failure is no verdict: never kept
            files.write_atomic(kept, json.dumps(res, indent=1, sort_keys=True))
        return res

    def failed(stage: str, exc: Exception, log: Path) -> dict:
        res.update(status="error", stage=stage, reason=f"{type(exc).__name__}: {exc}", log=str(log))
        return done()

    if through == "generate":
        return done()

    # 2. DRC of tap | cell | tap
    t0 = time.perf_counter()
    try:
        errors = magic.drc(top, run / "drc", [mags])
    except (magic.MagicError, tech.ToolHung) as exc:
        seconds["drc"] = time.perf_counter() - t0
        return failed("drc", exc, run / "drc")
    seconds["drc"] = time.perf_counter() - t0
    res["drc"] = errors
    if errors:
        res.update(status="rejected", stage="drc", log=str(run / "drc" / f"drc_{top}.log"),
                   reason="DRC: " + "; ".join(f"{n} x {why}" for why, n in sorted(errors.items())))
        return done()
    if through == "drc":
        return done()
    # 3. pin access on the candidate's LEF
    t0 = time.perf_counter()
    try:
        lef = magic.write_lef(name, run / "lef", [mags], run / f"{name}.lef")
        lef_text = pin_lef(cell, lef.read_text())
        access = pinaccess.run(lef_text, [name], tag=f"sizing-{name}", reference=False,
                               progress=lambda *_: None, work=run / "pins")
    except (magic.MagicError, pinaccess.PinAccessError, tech.ToolHung) as exc:
        seconds["pins"] = time.perf_counter() - t0
        return failed("pins", exc, run / "pins")
    seconds["pins"] = time.perf_counter() - t0
    res["pins"] = {pin: {o: v["reached"] for o, v in by.items()} for pin, by in access["cells"][name].items()}
    short = [f"{pin} {o} {n}" for pin, by in res["pins"].items() for o, n in sorted(by.items())
             if n < pinaccess.MIN_ACCESS]
    if short:
        res.update(status="rejected", stage="pins", log=str(run / "pins"),
                   reason=f"pin access below {pinaccess.MIN_ACCESS}: {', '.join(short)}")
        return done()
    if through == "pins":
        return done()
    # 4. extraction with C
    t0 = time.perf_counter()
    netlist = run / f"{name}.pex.spice"
    try:
        magic.extract(name, run / "extract", [mags], netlist, parasitics=True)
        magic.subckt_ports(netlist, name)
    except (magic.MagicError, tech.ToolHung, ValueError, OSError) as exc:
        seconds["extract"] = time.perf_counter() - t0
        return failed("extract", exc, run / "extract" / f"ext_pex_{name}.log")
    seconds["extract"] = time.perf_counter() - t0
    if through == "extract":
        return done()
    # 5. one ngspice run
    t0 = time.perf_counter()
    c = spice.CORNERS[corner]
    try:
        figures = sizebench.run(netlist, name, bound, run / "sim", tech.spice_models(), corner=c.lib,
                                vdd=c.vdd, temp_c=c.temp_c)
    except (spice.SimError, tech.ToolHung) as exc:
        seconds["simulate"] = time.perf_counter() - t0
        return failed("simulate", exc, run / "sim" / "sizebench.log")
    seconds["simulate"] = time.perf_counter() - t0
    figures["area_um2"] = res["area_um2"]
    res["figures"] = figures
    res["setup_pass"] = all(v["pass"] for v in figures["setup"].values())
    if through == "simulate" or "flag" not in cell.spec:
        return done()
    # 6. the flag test at every corner the spec states a window for
    t0 = time.perf_counter()
    verdicts = {}
    try:
        for c in cell.spec["flag"]["corners"]:
            verdicts[c] = checks.flag_sweep(cell, netlist, name, c, run / "flag" / c)
    except (spice.SimError, tech.ToolHung) as exc:
        seconds["flag"] = time.perf_counter() - t0
        return failed("flag", exc, run / "flag")
    seconds["flag"] = time.perf_counter() - t0
    res["flag"] = flag_summary(verdicts)
    return done()


def flag_summary(verdicts: dict[str, dict]) -> dict:
    """The flag stage's verdict from each corner's (flagbench.judge): it passes when every corner
    passes; the wrong arrivals named with their corner."""
    if not verdicts:
        raise ValueError("a flag test without a corner")
    return {"pass": all(v["pass"] is True for v in verdicts.values()),
            "n_wrong": sum(v["n_wrong"] for v in verdicts.values()),
            "wrong": [f"{c} {w}" for c, v in verdicts.items() for w in v["wrong"]][:12],
            "corners": {c: {k: v[k] for k in ("pass", "n_wrong", "inside", "outside", "flagged_ps")}
                        for c, v in verdicts.items()}}


# --- the benchmark (`make bench-size`) ---------------------------------------------------------------
def choices(name: str) -> list[tuple[str, list[str], list[float]]]:
    """(name, devices, widths) per free choice of a candidate: each group of ties (one W) and
    every other device, its widths the drawable 5 nm steps (spec.not_drawable) from its type's
    least W up to its start (``bounds``). The random candidates and the sizing loop
    (nudgeflops/sizeloop.py) draw from these."""
    b = bounds(name)
    kinds = {d["name"]: d["kind"] for d in _cell(name).devices()}
    groups = ties(name)
    tied = {d for g in groups for d in g}
    out = []
    for group in groups + [[d] for d in b if d not in tied]:
        lo, hi = max(b[d][0] for d in group), min(b[d][1] for d in group)
        steps = int(round((hi - lo) / spec.GRID_UM))
        grid = [w for w in (snap(lo + spec.GRID_UM * k) for k in range(steps + 1))
                if not spec.not_drawable(kinds[group[0]], w)]
        out.append(("=".join(group), group, grid))
    return out


def random_candidates(name: str, count: int, seed: int) -> list[dict[str, float]]:
    """``count`` candidates drawn uniformly from ``choices`` (each group of ties at one W), from a
    seeded generator."""
    rng = random.Random(seed)
    space = choices(name)
    order = list(bounds(name))
    out = []
    for _ in range(count):
        cand = {}
        for _name, group, grid in space:
            w = rng.choice(grid)
            cand.update({d: w for d in group})
        out.append({d: cand[d] for d in order})
    return out


def bench(name: str = "nudge_sc__dffsl_1", count: int = 8, seed: int = 1, progress=print) -> dict:
    """Evaluate ``count`` seeded random candidates from scratch: no result kept from before, and
    the pin check's cache of this cell emptied first (within the run it keeps a LEF it has
    checked, as in every evaluation); seconds per stage."""
    for old in (pinaccess.BUILD / "cache").glob(f"sizing-{name}-*.json"):
        old.unlink()
    rows = []
    for k, cand in enumerate(random_candidates(name, count, seed)):
        t0 = time.perf_counter()
        res = evaluate(name, cand, cache=False)
        total = time.perf_counter() - t0
        row = {"candidate": k + 1, "status": res["status"], "stage": res["stage"], "total": total,
               **{s: res["seconds"].get(s, 0.0) for s in STAGES}}
        if res["status"] == "ok":
            f = res["figures"]
            row["summary"] = (f"clk-to-Q {f['clk_to_q_rise_ps']:.0f}/{f['clk_to_q_fall_ps']:.0f} ps, CLK cap "
                              f"{f['clk_cap_rise_ff']:.2f}/{f['clk_cap_fall_ff']:.2f} fF, energy "
                              f"{f['energy_idle_fj']:.1f}/{f['energy_toggle_fj']:.1f} fJ, setup "
                              f"{'pass' if res['setup_pass'] else 'fail'}")
        else:
            row["summary"] = f"{res['status']} at {res['stage']}: {res['reason'][:80]}"
        row["result"] = res["status"] if res["status"] == "ok" else f"{res['status']} at {res['stage']}"
        rows.append(row)
        progress(f"  [{k + 1}/{count}] {total:5.1f} s  {row['summary']}")
    mean = {s: sum(r[s] for r in rows) / len(rows) for s in (*STAGES, "total")}
    return {"cell": name, "count": count, "seed": seed, "cores": tech.cores(), "rows": rows, "mean": mean,
            "per_minute": 60.0 / mean["total"] if mean["total"] else 0.0}


def bench_text(result: dict) -> str:
    head = "| candidate | " + " | ".join(STAGES) + " | total s | result |"
    lines = [f"{result['count']} seeded random candidates of {result['cell']} (seed {result['seed']}) on "
             f"{result['cores']} core(s), seconds per evaluation:", "", head, "|---" * (len(STAGES) + 3) + "|"]
    for r in result["rows"]:
        lines.append(f"| {r['candidate']} | " + " | ".join(f"{r[s]:.2f}" for s in STAGES)
                     + f" | {r['total']:.2f} | {r['result']} |")
    m = result["mean"]
    lines.append("| mean | " + " | ".join(f"{m[s]:.2f}" for s in STAGES) + f" | {m['total']:.2f} | |")
    lines += ["", f"{result['per_minute']:.1f} evaluations per minute"]
    return "\n".join(lines)
