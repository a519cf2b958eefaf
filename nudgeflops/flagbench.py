"""The flag sweep of a flagging flop (D, CLK -> Q, ERR) on its extracted netlist: a D transition
(both directions) arrives at a swept time relative to the 50% point of a rising CLK edge; Q and
ERR are read at a strobe time in the same cycle. A few flop copies in one interactive ngspice,
each transient a new arrival for each.

Each copy first captures the old value at an earlier edge (the power-up state is unknown), then
D moves to the new value at the edge under test plus the arrival time.
"""
from __future__ import annotations

import math
from pathlib import Path

from . import magic
from .spice import Corner, SimError, header, measures

T0_PS = 1000.0   # first rising edge (captures the old value); the edge under test follows a period later


# the cap on ngspice's internal step (see spice.VECTOR_STEP_PS): 50 ps (was 5 ps) took a deck
# of 24 dffsl_1 copies from 105 s to 63 s with every Q and ERR within 4 uV at the strobe
SWEEP_STEP_PS = 50

COPIES = 8   # flop copies in the session's circuit; each transient moves their D to the next arrivals
# (a deck of 24 dffsl_1 copies spent 35 s of its 50 s loading: ngspice's set-up grows with the
# square of the instances; eight copies load in a few seconds and run the sweep in turns)


def sweep(netlist: Path, cell: str, corner: Corner, workdir: Path, arrivals_ps: list[float],
          period_ps: float, high_ps: float, strobe_ps: float, slew_ps: float = 100,
          load_ff: float = 5) -> list[dict]:
    """[{arrival_ps, direction, new, q, err}] with q and err as logic values at the strobe. One
    interactive ngspice (spice.Session) holds COPIES flops; each transient gives every copy its
    own arrival (and direction), and the sweep goes on in turns until every arrival is done."""
    from . import spice
    points = [(direction, a) for direction in ("rise", "fall") for a in arrivals_ps]
    ports = magic.subckt_ports(netlist, cell)
    ramp = slew_ps / 0.8
    t_edge = T0_PS + period_ps
    stop = t_edge + strobe_ps + 100
    n = min(COPIES, len(points))
    lines = [header(corner, netlist, f"{cell} flag sweep: {n} copies, D moved by alter between runs"),
             spice.RSHUNT, "Vdd vpwr 0 {vdd}\n",
             f"Vclk clk 0 PULSE(0 {{vdd}} {T0_PS - ramp / 2:g}p {ramp:g}p {ramp:g}p "
             f"{high_ps - ramp:g}p {period_ps:g}p)\n"]
    for k in range(n):
        nets = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "D": f"d{k}",
                "CLK": "clk", "Q": f"q{k}", "ERR": f"e{k}"}
        missing = [p for p in ports if p not in nets]
        if missing:
            raise SimError(f"{cell}: no net for port(s) {missing}")
        lines += [f"Vd{k} d{k} 0 PWL(0 0 1n 0)\n", f"X{k} {' '.join(nets[p] for p in ports)} {cell}\n",
                  f"Cq{k} q{k} 0 {load_ff}f\nCe{k} e{k} 0 {load_ff}f\n"]
    lines.append(".end\n")
    out = []
    with spice.Session("".join(lines), workdir, f"flag_sweep_{corner.name}") as s:
        for first in range(0, len(points), n):
            turn = points[first:first + n]
            alters = []
            for k in range(n):
                direction, a = turn[min(k, len(turn) - 1)]    # a short last turn repeats its last point
                v0, v1 = (0, 1) if direction == "rise" else (1, 0)
                t = t_edge + a
                pwl = [(0.0, v0 * corner.vdd), (t - ramp / 2, v0 * corner.vdd), (t + ramp / 2, v1 * corner.vdd),
                       (stop, v1 * corner.vdd)]
                alters.append(f"alter @vd{k}[pwl] = {spice.pwl_vector(pwl)}")
            s.cmd("\n".join(alters))
            s.tran(SWEEP_STEP_PS, stop)
            m = s.meas([f"tran {w}_{k} FIND v({w}{k}) AT={(t_edge + strobe_ps) * 1e-12:.6g}"
                        for k in range(len(turn)) for w in ("q", "e")])
            for k, (direction, a) in enumerate(turn):
                if f"q_{k}" not in m or f"e_{k}" not in m:
                    raise SimError(f"{cell}: the flag sweep read no Q/ERR for {direction} {a:g} ps; see {workdir}")
                out.append({"arrival_ps": a, "direction": direction, "new": 1 if direction == "rise" else 0,
                            "q": int(m[f"q_{k}"] > corner.vdd / 2), "err": int(m[f"e_{k}"] > corner.vdd / 2)})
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
