"""The flag sweep of a flagging flop (D, CLK -> Q, ERR) on its extracted netlist: a D transition
(both directions) arrives at a swept time relative to the 50% point of a rising CLK edge; Q and
ERR are read at a strobe time in the same cycle. A few flop copies in one interactive ngspice,
each transient a new arrival for each.

Each copy first captures the old value at an earlier edge (the power-up state is unknown), then
D moves to the new value at the edge under test plus the arrival time.

The flag test (``run_test``) does not stop at a grid: beside the spec's grid it simulates every limit
of its rules (the window's ends less and beyond the guard band, the capture point either side of
it) and then locates every edge of ERR and of Q by bisection to the spec's ``resolution_ps``; each
edge must lie inside its guard band. A 50 ps grid alone passed a dffsl_1 whose falling D was still
flagged 25 ps past the guard band, and a dffcn_1 that did not flag rising D for the first 40 ps
inside it (issue 42). What it cannot see: an island of ERR (or a gap in it) narrower than the grid
step that starts and ends between two neighbouring arrivals of the same level.
"""
from __future__ import annotations

import math
from pathlib import Path

from . import magic, spec, spice
from .spice import Corner, SimError, header, level

T0_PS = 1000.0   # first rising edge (captures the old value); the edge under test follows a period later


# the cap on ngspice's internal step (see spice.VECTOR_STEP_PS): 50 ps (was 5 ps) took a deck
# of 24 dffsl_1 copies from 105 s to 63 s with every Q and ERR within 4 uV at the strobe; at an
# edge, falling D at tt on shared/cases/c-flag-window's dffsl_1 from 1440 to 1490 ps in 5 ps
# steps, caps of 50, 20, 10 and 5 ps gave the same levels (flagged to 1485, quiet at 1490)
SWEEP_STEP_PS = 50

COPIES = 8   # flop copies in the session's circuit; each transient moves their D to the next arrivals
# (a deck of 24 dffsl_1 copies spent 35 s of its 50 s loading: ngspice's set-up grows with the
# square of the instances; eight copies load in a few seconds and run the sweep in turns)


# ERR and Q are read at the strobe as logic levels (spice.level: low at or below 20 % of VDD,
# high at or above 80 %); a rule that asks for a level counts a value between as wrong.


class Sweeper:
    """One interactive ngspice (spice.Session) that holds COPIES flops; ``run(points)`` gives each
    copy its own (direction, arrival) in turns of COPIES transients, until every point is done.
    A session serves every round of a test (the grid, then each round of edge location), so the
    models and the circuit are loaded once."""

    def __init__(self, netlist: Path, cell: str, corner: Corner, workdir: Path, period_ps: float,
                 high_ps: float, strobe_ps: float, slew_ps: float = 100, load_ff: float = 5):
        self.cell, self.corner, self.workdir = cell, corner, workdir
        self.strobe_ps = strobe_ps
        ports = magic.subckt_ports(netlist, cell)
        self.ramp = slew_ps / 0.8
        self.t_edge = T0_PS + period_ps
        self.stop = self.t_edge + strobe_ps + 100
        lines = [header(corner, netlist, f"{cell} flag sweep: {COPIES} copies, D moved by alter between runs"),
                 spice.RSHUNT, "Vdd vpwr 0 {vdd}\n",
                 f"Vclk clk 0 PULSE(0 {{vdd}} {T0_PS - self.ramp / 2:g}p {self.ramp:g}p {self.ramp:g}p "
                 f"{high_ps - self.ramp:g}p {period_ps:g}p)\n"]
        for k in range(COPIES):
            nets = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "D": f"d{k}",
                    "CLK": "clk", "Q": f"q{k}", "ERR": f"e{k}"}
            missing = [p for p in ports if p not in nets]
            if missing:
                raise SimError(f"{cell}: no net for port(s) {missing}")
            lines += [f"Vd{k} d{k} 0 PWL(0 0 1n 0)\n", f"X{k} {' '.join(nets[p] for p in ports)} {cell}\n",
                      f"Cq{k} q{k} 0 {load_ff}f\nCe{k} e{k} 0 {load_ff}f\n"]
        lines.append(".end\n")
        self.session = spice.Session("".join(lines), workdir, f"flag_sweep_{corner.name}")

    def __enter__(self) -> "Sweeper":
        return self

    def __exit__(self, *exc) -> None:
        self.session.close()

    def run(self, points: list[tuple[str, float]]) -> list[dict]:
        """[{arrival_ps, direction, new, q, err, q_v, err_v}]: q and err the levels at the strobe
        (``level``: 1, 0 or None), q_v and err_v the volts."""
        vdd, out = self.corner.vdd, []
        for first in range(0, len(points), COPIES):
            turn = points[first:first + COPIES]
            alters = []
            for k in range(COPIES):
                direction, a = turn[min(k, len(turn) - 1)]    # a short last turn repeats its last point
                v0, v1 = (0, 1) if direction == "rise" else (1, 0)
                t = self.t_edge + a
                pwl = [(0.0, v0 * vdd), (t - self.ramp / 2, v0 * vdd), (t + self.ramp / 2, v1 * vdd),
                       (self.stop, v1 * vdd)]
                alters.append(f"alter @vd{k}[pwl] = {spice.pwl_vector(pwl)}")
            self.session.cmd("\n".join(alters))
            self.session.tran(SWEEP_STEP_PS, self.stop)
            m = self.session.meas([f"tran {w}_{k} FIND v({w}{k}) AT={(self.t_edge + self.strobe_ps) * 1e-12:.6g}"
                                   for k in range(len(turn)) for w in ("q", "e")])
            for k, (direction, a) in enumerate(turn):
                if f"q_{k}" not in m or f"e_{k}" not in m:
                    raise SimError(f"{self.cell}: the flag sweep read no Q/ERR for {direction} {a:g} ps; "
                                   f"see {self.workdir}")
                out.append({"arrival_ps": a, "direction": direction, "new": 1 if direction == "rise" else 0,
                            "q_v": m[f"q_{k}"], "err_v": m[f"e_{k}"],
                            "q": level(m[f"q_{k}"], vdd), "err": level(m[f"e_{k}"], vdd)})
        return out


def sweep(netlist: Path, cell: str, corner: Corner, workdir: Path, arrivals_ps: list[float],
          period_ps: float, high_ps: float, strobe_ps: float, slew_ps: float = 100,
          load_ff: float = 5) -> list[dict]:
    """Both directions at every arrival of ``arrivals_ps`` (Sweeper.run)."""
    with Sweeper(netlist, cell, corner, workdir, period_ps, high_ps, strobe_ps, slew_ps, load_ff) as s:
        return s.run([(direction, a) for direction in ("rise", "fall") for a in arrivals_ps])


def _state(r: dict) -> tuple:
    return (r["err"], r["q"])


def brackets(results: list[dict], resolution_ps: float) -> list[tuple[str, float, float]]:
    """(direction, a, b): each pair of neighbouring arrivals of one direction, more than
    ``resolution_ps`` apart, whose ERR or Q levels differ: an edge not yet located."""
    out = []
    for d in ("rise", "fall"):
        rows = sorted((r for r in results if r["direction"] == d), key=lambda r: r["arrival_ps"])
        for r0, r1 in zip(rows, rows[1:]):
            if _state(r0) != _state(r1) and r1["arrival_ps"] - r0["arrival_ps"] > resolution_ps:
                out.append((d, r0["arrival_ps"], r1["arrival_ps"]))
    return out


def locate(sweeper: Sweeper, results: list[dict], resolution_ps: float, max_rounds: int) -> list[dict]:
    """Bisect every edge of ERR and of Q (``brackets``) until the arrivals either side of it are
    at most ``resolution_ps`` apart: each round simulates the midpoints of every open bracket in
    one turn of the sweeper. The rounds are a count (``max_rounds``, from the widest gap); an edge
    still open after them is an error, never a verdict."""
    results = list(results)
    for _ in range(max_rounds):
        todo = brackets(results, resolution_ps)
        if not todo:
            return results
        results += sweeper.run([(d, round((a + b) / 2, 3)) for d, a, b in todo])
    if brackets(results, resolution_ps):
        raise SimError(f"{sweeper.cell}: flag edges not located to {resolution_ps:g} ps in {max_rounds} rounds")
    return results


def rounds_for(arrivals_ps: list[float], resolution_ps: float) -> int:
    """Bisection rounds that bring the widest gap between neighbouring arrivals down to the
    resolution (each round halves every open bracket), plus one."""
    a = sorted(set(arrivals_ps))
    widest = max((y - x for x, y in zip(a, a[1:])), default=0.0)
    return (math.ceil(math.log2(widest / resolution_ps)) if widest > resolution_ps else 0) + 1


def limits(c: dict) -> list[float]:
    """The arrivals where a rule of the verdict starts or ends (spec.flag_limits). Each is
    simulated, so a rule is judged at its own limit and not only at the grid point before it."""
    return spec.flag_limits(c)


def run_test(netlist: Path, cell: str, corner: Corner, workdir: Path, flag: dict) -> dict:
    """The flag test at one corner on an extracted netlist: ``judged_sweep`` in one ngspice
    session (Sweeper)."""
    with Sweeper(netlist, cell, corner, workdir, flag["period_ps"], flag["high_ps"], flag["strobe_ps"],
                 flag["slew_ps"], flag["load_ff"]) as s:
        return judged_sweep(s, flag, corner.name)


def judged_sweep(sweeper, flag: dict, corner: str) -> dict:
    """The spec's grid over its sweep range and every limit of the rules (``limits``), run on
    ``sweeper`` (anything with ``run(points)`` and ``cell``), then each edge of ERR and of Q
    located to the spec's ``resolution_ps`` (``locate``); the verdict is ``judge``'s on all of it,
    with every arrival simulated in ``results``."""
    c = flag["corners"][corner]
    lo, hi = flag["sweep_ps"]
    outside = [x for x in limits(c) if not lo <= x <= hi]
    if outside:   # a rule whose limit is not simulated would go unjudged there: no verdict
        raise SimError(f"{sweeper.cell} {corner}: the limits {outside} of the flag test's rules lie outside "
                       f"its sweep range {lo} .. {hi} ps")
    first = sorted(set(arrivals(flag, corner)) | {round(x, 3) for x in limits(c)})
    resolution = flag["resolution_ps"]
    results = sweeper.run([(d, a) for d in ("rise", "fall") for a in first])
    results = locate(sweeper, results, resolution, rounds_for(first, resolution))
    verdict = judge(results, tuple(c["window_ps"]), c["guard_ps"], c["capture_ps"], resolution)
    verdict["results"] = sorted(results, key=lambda r: (r["direction"], r["arrival_ps"]))
    return verdict


def edges(results: list[dict], key: str) -> dict[str, list[list]]:
    """Per direction, [a, b, level at a, level at b] for each pair of neighbouring arrivals whose
    ``key`` level (err or q) differs: where the edge lies, to the distance between a and b."""
    out = {}
    for d in ("rise", "fall"):
        rows = sorted((r for r in results if r["direction"] == d), key=lambda r: r["arrival_ps"])
        out[d] = [[r0["arrival_ps"], r1["arrival_ps"], r0[key], r1[key]]
                  for r0, r1 in zip(rows, rows[1:]) if r0[key] != r1[key]]
    return out


def _lv(v) -> str:
    return "no logic level" if v is None else ("high" if v else "low")


def judge(results: list[dict], window_ps: tuple[float, float], guard_ps: float, capture_ps: float,
          resolution_ps: float) -> dict:
    """The flag test's verdict on every arrival simulated: ERR high for each arrival inside the
    window less the guard band (its limits included), low for each arrival at or beyond the
    guard band outside it; Q the new value for arrivals at or before the capture point less the
    guard band, the old value at or after it plus the guard band; a value that is no logic level
    (``level``) is wrong wherever a rule asks for one. Every edge of ERR must be located to
    ``resolution_ps`` and lie within a guard band (the window's start or end plus and less the
    guard), every edge of Q within the capture point's."""
    start, end = window_ps
    lo_in, hi_in, lo_out, hi_out = start + guard_ps, end - guard_ps, start - guard_ps, end + guard_ps
    inside = sorted({r["arrival_ps"] for r in results if lo_in <= r["arrival_ps"] <= hi_in})
    outside = sorted({r["arrival_ps"] for r in results if r["arrival_ps"] <= lo_out or r["arrival_ps"] >= hi_out})
    wrong = []
    for r in sorted(results, key=lambda r: (r["direction"], r["arrival_ps"])):
        a, tag = r["arrival_ps"], f"{r['direction']} {r['arrival_ps']:g} ps"
        err_v = f" ({r['err_v']:.2f} V)" if "err_v" in r else ""
        q_v = f" ({r['q_v']:.2f} V)" if "q_v" in r else ""
        if lo_in <= a <= hi_in and r["err"] != 1:
            wrong.append(f"{tag}: ERR {_lv(r['err'])}{err_v} inside the window")
        if (a <= lo_out or a >= hi_out) and r["err"] != 0:
            wrong.append(f"{tag}: ERR {_lv(r['err'])}{err_v} outside the window")
        if a <= capture_ps - guard_ps and r["q"] != r["new"]:
            wrong.append(f"{tag}: Q {_lv(r['q'])}{q_v}, missed a value that arrived in time")
        if a >= capture_ps + guard_ps and r["q"] != 1 - r["new"]:
            wrong.append(f"{tag}: Q {_lv(r['q'])}{q_v}, took a value that arrived late")
    bands = [(lo_out, lo_in), (hi_in, hi_out)]
    err_edges, q_edges = edges(results, "err"), edges(results, "q")
    for kind, found, allowed in (("ERR", err_edges, bands),
                                 ("Q", q_edges, [(capture_ps - guard_ps, capture_ps + guard_ps)])):
        for d, pairs in found.items():
            for a, b, la, lb in pairs:
                tag = f"{d}: {kind} {_lv(la)} at {a:g} ps, {_lv(lb)} at {b:g} ps"
                if b - a > resolution_ps:
                    wrong.append(f"{tag}: edge not located to {resolution_ps:g} ps")
                elif not any(x <= a and b <= y for x, y in allowed):
                    wrong.append(f"{tag}: edge outside the guard band")
    flagged = {d: [r["arrival_ps"] for r in results if r["err"] == 1 and r["direction"] == d] for d in ("rise", "fall")}
    return {"inside": len(inside), "outside": len(outside), "wrong": wrong[:12], "n_wrong": len(wrong),
            "resolution_ps": resolution_ps, "points": len(results),
            "flagged_ps": {d: ([min(v), max(v)] if v else None) for d, v in flagged.items()},
            "err_edges": err_edges, "q_edges": q_edges,
            "pass": not wrong and len(inside) >= 8 and len(outside) >= 8}


def arrivals(flag: dict, corner: str) -> list[float]:
    """The swept arrival times of a corner: the spec's range at the corner's step."""
    lo, hi = flag["sweep_ps"]
    step = flag["corners"][corner]["step_ps"]
    n = int(round((hi - lo) / step))
    return [round(lo + k * step, 3) for k in range(n + 1)]


# --- measuring a window: the design-time tool behind the numbers in spec.yaml ---------------
def _edges_of(results: list[dict], direction: str) -> dict:
    """One direction's measured edges: ``err`` the first and last arrival with ERR high, ``on``
    the last arrival with ERR low before it first rises and the first with ERR high, ``off`` the
    last with ERR high and the first with ERR low after it (between them ERR is no logic level
    or changing), ``last_new`` the last arrival whose new value Q took and ``capture`` that and
    the first arrival after it whose old value Q kept."""
    rows = sorted((r for r in results if r["direction"] == direction), key=lambda r: r["arrival_ps"])
    flagged = [r["arrival_ps"] for r in rows if r["err"] == 1]
    new = [r["arrival_ps"] for r in rows if r["q"] == r["new"]]
    out = {"err": (min(flagged), max(flagged)) if flagged else None, "last_new": max(new) if new else None,
           "on": None, "off": None, "capture": None}
    if flagged:
        before = [r["arrival_ps"] for r in rows if r["err"] == 0 and r["arrival_ps"] < flagged[0]]
        after = [r["arrival_ps"] for r in rows if r["err"] == 0 and r["arrival_ps"] > flagged[-1]]
        out["on"] = (max(before) if before else None, flagged[0])
        out["off"] = (flagged[-1], min(after) if after else None)
    if new:
        old = [r["arrival_ps"] for r in rows if r["q"] == 1 - r["new"] and r["arrival_ps"] > new[-1]]
        out["capture"] = (new[-1], min(old) if old else None)
    return out


def measure_window(netlist: Path, cell: str, corner: Corner, workdir: Path, flag: dict,
                   coarse_ps: float = 25.0, fine_ps: float = 5.0) -> dict:
    """Where ERR rises and falls, per direction, and where Q stops taking D: a coarse sweep over
    the flag's sweep range, then every edge of ERR and Q located to ``fine_ps`` (``locate``, the
    flag test's own edge search)."""
    lo, hi = flag["sweep_ps"]
    coarse = [round(lo + k * coarse_ps, 3) for k in range(int((hi - lo) / coarse_ps) + 1)]
    with Sweeper(netlist, cell, corner, workdir, flag["period_ps"], flag["high_ps"], flag["strobe_ps"],
                 flag["slew_ps"], flag["load_ff"]) as s:
        results = s.run([(d, a) for d in ("rise", "fall") for a in coarse])
        results = locate(s, results, fine_ps, rounds_for(coarse, fine_ps))
    return {d: _edges_of(results, d) for d in ("rise", "fall")}


def propose(edges: dict, margin_ps: float = 5.0, step_ps: float = 50.0) -> dict:
    """A window, guard band and capture point that the measured edges satisfy with ``margin_ps``
    to spare. Each end of the window, and the capture point, is the middle of the band where
    either direction changes (from the last arrival at the old level to the first at the new,
    ``_edges_of``: a stretch where ERR or Q is no logic level at the strobe lies inside it); the
    guard band covers the widest of the three bands from its middle, plus the margin."""
    r, f = edges["rise"], edges["fall"]
    bands = []
    for key in ("on", "off", "capture"):
        pair = (r[key], f[key])
        if None in pair or any(None in p for p in pair):
            raise ValueError(f"an edge ({key}) with no arrival on one side in the sweep: there is no window to state")
        bands.append((min(p[0] for p in pair), max(p[1] for p in pair)))
    mids = [round((lo + hi) / 2) for lo, hi in bands]
    guard = math.ceil(max(max(m - lo, hi - m) for m, (lo, hi) in zip(mids, bands)) + margin_ps)
    start, end, cap = mids
    width = end - start
    step = min(step_ps, 0.10 * width)
    return {"window_ps": [start, end], "guard_ps": guard, "capture_ps": cap, "step_ps": math.floor(step),
            "guard_fraction": round(guard / width, 3) if width > 0 else None}
