"""The flag sweep of a flagging flop (D, CLK -> Q, ERR) on its extracted netlist: a D transition
(both directions) arrives at a swept time relative to the 50% point of a rising CLK edge; Q and
ERR are read at a strobe time in the same cycle. One flop copy per arrival, all in one deck.

Each copy first captures the old value at an earlier edge (the power-up state is unknown), then
D moves to the new value at the edge under test plus the arrival time.
"""
from __future__ import annotations

import math
from pathlib import Path

from . import flopbench, magic
from .spice import Corner, SimError, header, measures

T0_PS = 1000.0   # first rising edge (captures the old value); the edge under test follows a period later


# the cap on ngspice's internal step (see spice.VECTOR_STEP_PS): 50 ps (was 5 ps) took a deck
# of 24 dffsl_1 copies from 105 s to 63 s with every Q and ERR within 4 uV at the strobe
SWEEP_STEP_PS = 50

CHUNK = 24   # flop copies per deck: the decks of one sweep run side by side, one per core


def sweep(netlist: Path, cell: str, corner: Corner, workdir: Path, arrivals_ps: list[float],
          period_ps: float, high_ps: float, strobe_ps: float, slew_ps: float = 100,
          load_ff: float = 5) -> list[dict]:
    """[{arrival_ps, direction, new, q, err}] with q and err as logic values at the strobe; the
    copies are split into decks of CHUNK run in parallel."""
    jobs = [(direction, arrivals_ps[i:i + CHUNK]) for direction in ("rise", "fall")
            for i in range(0, len(arrivals_ps), CHUNK)]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=min(flopbench.WORKERS, len(jobs))) as pool:
        parts = list(pool.map(lambda j: _sweep_deck(netlist, cell, corner, workdir, j[1], period_ps, high_ps,
                                                    strobe_ps, slew_ps, load_ff, j[0], f"{j[0]}{j[1][0]:g}"),
                              jobs))
    return [r for part in parts for r in part]


def _sweep_deck(netlist: Path, cell: str, corner: Corner, workdir: Path, arrivals_ps: list[float],
                period_ps: float, high_ps: float, strobe_ps: float, slew_ps: float, load_ff: float,
                only: str, tag: str) -> list[dict]:
    ports = magic.subckt_ports(netlist, cell)
    ramp = slew_ps / 0.8
    t_edge = T0_PS + period_ps
    lines = [header(corner, netlist, f"{cell} flag sweep"), "Vdd vpwr 0 {vdd}\n",
             f"Vclk clk 0 PULSE(0 {{vdd}} {T0_PS - ramp / 2:g}p {ramp:g}p {ramp:g}p "
             f"{high_ps - ramp:g}p {period_ps:g}p)\n"]
    meas, copies = [], []
    for direction, (v0, v1) in (("rise", (0, 1)), ("fall", (1, 0))):
        if direction != only:
            continue
        for k, a in enumerate(arrivals_ps):
            name = f"{direction[0]}{k}"
            t = t_edge + a
            lines.append(f"Vd{name} d{name} 0 PWL(0 '{v0}*vdd' {t - ramp / 2:g}p '{v0}*vdd' "
                         f"{t + ramp / 2:g}p '{v1}*vdd')\n")
            nets = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "D": f"d{name}",
                    "CLK": "clk", "Q": f"q{name}", "ERR": f"e{name}"}
            missing = [p for p in ports if p not in nets]
            if missing:
                raise SimError(f"{cell}: no net for port(s) {missing}")
            lines.append(f"X{name} {' '.join(nets[p] for p in ports)} {cell}\n")
            lines.append(f"Cq{name} q{name} 0 {load_ff}f\nCe{name} e{name} 0 {load_ff}f\n")
            meas.append(f".meas tran q_{name} FIND v(q{name}) AT={t_edge + strobe_ps:g}p\n")
            meas.append(f".meas tran e_{name} FIND v(e{name}) AT={t_edge + strobe_ps:g}p\n")
            copies.append((name, direction, a, v1))
    deck = "".join(lines + [f".tran {SWEEP_STEP_PS:g}p {t_edge + strobe_ps + 100:g}p\n"] + meas + [".end\n"])
    m = measures(flopbench.run(deck, workdir, f"flag_sweep_{corner.name}_{tag}"))
    out = []
    for name, direction, a, v1 in copies:
        out.append({"arrival_ps": a, "direction": direction, "new": v1,
                    "q": int(m[f"q_{name}"] > corner.vdd / 2), "err": int(m[f"e_{name}"] > corner.vdd / 2)})
    return out


def judge(results: list[dict], window_ps: tuple[float, float], guard_ps: float, capture_ps: float) -> dict:
    """The flag test's verdict on a sweep: ERR high for every arrival inside the window less the
    guard band, low for every arrival outside it beyond the guard band; Q the new value for
    arrivals before the capture point less the guard band, the old value after it."""
    start, end = window_ps
    inside = sorted({r["arrival_ps"] for r in results if start + guard_ps <= r["arrival_ps"] <= end - guard_ps})
    outside = sorted({r["arrival_ps"] for r in results if r["arrival_ps"] < start - guard_ps or r["arrival_ps"] > end + guard_ps})
    wrong = []
    for r in results:
        a, tag = r["arrival_ps"], f"{r['direction']} {r['arrival_ps']:g} ps"
        if a in inside and not r["err"]:
            wrong.append(f"{tag}: ERR low inside the window")
        if a in outside and r["err"]:
            wrong.append(f"{tag}: ERR high outside the window")
        if a < capture_ps - guard_ps and r["q"] != r["new"]:
            wrong.append(f"{tag}: Q missed a value that arrived in time")
        if a > capture_ps + guard_ps and r["q"] != 1 - r["new"]:
            wrong.append(f"{tag}: Q took a value that arrived late")
    flagged = {d: [r["arrival_ps"] for r in results if r["err"] and r["direction"] == d] for d in ("rise", "fall")}
    return {"inside": len(inside), "outside": len(outside), "wrong": wrong[:12], "n_wrong": len(wrong),
            "flagged_ps": {d: ([min(v), max(v)] if v else None) for d, v in flagged.items()},
            "pass": not wrong and len(inside) >= 8 and len(outside) >= 8}


def arrivals(flag: dict, corner: str) -> list[float]:
    """The swept arrival times of a corner: the spec's range at the corner's step."""
    lo, hi = flag["sweep_ps"]
    step = flag["corners"][corner]["step_ps"]
    n = int(round((hi - lo) / step))
    return [round(lo + k * step, 3) for k in range(n + 1)]


# --- measuring a window: the design-time tool behind the numbers in spec.yaml ---------------
def _edges_of(results: list[dict], direction: str) -> dict:
    rows = sorted((r for r in results if r["direction"] == direction), key=lambda r: r["arrival_ps"])
    flagged = [r["arrival_ps"] for r in rows if r["err"]]
    new = [r["arrival_ps"] for r in rows if r["q"] == r["new"]]
    return {"err": (min(flagged), max(flagged)) if flagged else None, "last_new": max(new) if new else None}


def measure_window(netlist: Path, cell: str, corner: Corner, workdir: Path, flag: dict,
                   coarse_ps: float = 25.0, fine_ps: float = 5.0) -> dict:
    """Where ERR rises and falls, per direction, and where Q stops taking D: a coarse sweep over
    the flag's sweep range, then fine sweeps around each edge it found."""
    lo, hi = flag["sweep_ps"]
    coarse = [lo + k * coarse_ps for k in range(int((hi - lo) / coarse_ps) + 1)]
    args = (flag["period_ps"], flag["high_ps"], flag["strobe_ps"], flag["slew_ps"], flag["load_ff"])
    first = sweep(netlist, cell, corner, workdir / "coarse", coarse, *args)
    edges = {d: _edges_of(first, d) for d in ("rise", "fall")}
    spots = set()
    for e in edges.values():
        if e["err"]:
            spots |= {e["err"][0], e["err"][1] + coarse_ps}
        if e["last_new"] is not None:
            spots.add(e["last_new"] + coarse_ps)
    fine = sorted({round(s - coarse_ps + k * fine_ps, 3) for s in spots for k in range(int(coarse_ps / fine_ps) + 1)})
    both = first + sweep(netlist, cell, corner, workdir / "fine", fine, *args)
    return {d: _edges_of(both, d) for d in ("rise", "fall")}


def propose(edges: dict, margin_ps: float = 5.0, step_ps: float = 50.0) -> dict:
    """A window, guard band and capture point that the measured edges satisfy with margin_ps (the
    fine sweep's resolution) to spare: the window's ends halfway between the two directions' ends, the guard covering half
    their difference plus the margin, the capture point halfway between the directions' last
    captured arrivals."""
    r, f = edges["rise"], edges["fall"]
    if not r["err"] or not f["err"]:
        raise ValueError("ERR never rose for one direction: there is no window to state")
    starts, ends = (r["err"][0], f["err"][0]), (r["err"][1], f["err"][1])
    caps = (r["last_new"], f["last_new"])
    start, end = sum(starts) / 2, sum(ends) / 2
    cap = sum(caps) / 2
    guard = math.ceil(max(abs(starts[0] - starts[1]), abs(ends[0] - ends[1]), abs(caps[0] - caps[1])) / 2 + margin_ps)
    width = end - start
    step = min(step_ps, 0.10 * width)
    return {"window_ps": [round(start), round(end)], "guard_ps": round(guard), "capture_ps": round(cap),
            "step_ps": round(step), "guard_fraction": round(guard / width, 3) if width > 0 else None}
