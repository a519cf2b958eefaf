"""Characterization of the flip-flops for Liberty, on the Magic extraction (C, no R), ngspice 45.

Three benches per (cell, corner), each one interactive ngspice (spice.Session): the circuit is
loaded once and every table point is a transient with its sources changed by ``alter``, so a
setup search costs a transient a step instead of a model load a step (loading the kit's models
takes about 8 s; a transient of twelve dff_1 copies under 1 s).

- D histories (HISTORIES): before the edge that captures it, D changed while CLK was low, or
  while CLK was high after the edge before. A latch open while CLK is high (dffsl_1's shadow)
  holds the new D at the edge in the second and the old one in the first, and Q's edge is slower
  after it; clock-to-Q, setup and hold are measured in both and each table holds the worse
  (``worst``).
- timing: one copy of the cell per output load (Q and ERR carry the same load); one transient
  per CLK slew, the D slew equal to it. It gives CLK->Q (rising_edge) delay and transition
  tables (Q rising and falling in each history), Q's internal power, the CLK and D pin
  capacitances, CLK's internal power, and for the flagging flops the D->ERR (combinational,
  non-unate) and CLK->ERR (the edge that clears ERR) tables. The events of a transient are
  listed in ``timing_events``.
- constraints: a deck and a job per copy (kind, history, D slew): setup and hold for D rising and
  falling. At each CLK slew the copy's search (last_failure) finds the largest D-to-CLK time in
  SCAN_PS at which clock-to-Q is pushed out by more than PUSHOUT over its relaxed value in the
  same history (or Q is wrong), wherever it lies: it walks down by COARSE_STEP_PS where
  clock-to-Q is quiet and by FINE_STEP_PS where it is active (ACTIVE_PUSHOUT or more), and walks
  again by FINE_STEP_PS every coarse stretch that ends on an active or failing time; then
  BISECT_ROUNDS bisections, and the value is interpolated linearly in clock-to-Q between the
  last failing and first passing time (flopbench's rule: the constraint is the last push-out).
  A canary's falling D has two push-out regions, its own setup and, a few hundred ps above it,
  its delayed copy kicking the master (issue 56: a 600 ps scan stepped over the upper one).
- pulse: the narrowest high and low CLK pulse (50 %-50 %) after which Q still takes D, rising
  and falling (PULSE_COPIES), with clock-to-Q within PUSHOUT of a wide pulse's, by bisection (a
  pulse cannot be narrower than its ramp: there the table gives the ramp); and leakage in every
  (CLK, D, Q) state: a transient walks the states (LEAK_WALK), each held LEAK_HOLD_PS, then one
  .op with gmin 1e-15 a state starts from every node's voltage where the walk held it (a bare
  .op may land a latch on its halfway DC solution). A state with CLK low is reached with D
  changed while CLK was low, as in use (a flagging flop's ERR low there).
- ERR's arcs: for each ERR edge the larger delay and the larger transition of its events (the
  two D edges of the non-unate D->ERR arc, the two clearing edges), each taken on its own.

Conventions are those of liberty.py: delays 50 %-50 %, transitions 20 %-80 %, an input ramp is
linear from rail to rail over slew/0.6. Every bench's results are cached in build/char/cache by
the sha256 of the netlist, the deck, the bench's plan and this module's source.
"""
from __future__ import annotations

import hashlib
import json
import re
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import files, magic, spec, spice, tech

CLK_SLEWS_NS = (0.01, 0.0531329, 0.1224745, 0.6507428, 1.5)     # the kit's indices, 5 of 7
LOAD_MIN_PF, LOAD_MAX_PF, N_LOADS = 0.0005, 0.16, 5              # geometric, as the kit's
# The canary's ERR arcs: its flag window (469 ps wide at tt) is narrower than a 1.5 ns D ramp
# (2.5 ns rail to rail), which it does not flag at any arrival; its ERR tables stop at 0.65 ns.
CANARY_ERR_SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428)
CONSTRAINT_SLEWS_NS = (0.01, 0.5, 1.5)                           # the kit's vio_3_3_1 indices
CONSTRAINT_LOAD_PF = 0.005
# The two histories a D may have before the edge that captures it: it changed while CLK was low,
# or while CLK was high after the edge before (past that edge's hold). Clock-to-Q, setup and hold
# are measured in both; each table holds the worse (worst()).
HISTORIES = ("low", "high")
SETTLE_PS = {"tt": 8000.0, "ss": 12000.0}  # after an edge: Q at the largest load moves 20-80 %
                                            # in 1.5 ns (tt), 2.8 ns (ss); a shadow flop clears ERR through Q
PUSHOUT = 0.10              # the kit's violation_delay_degrade_pct
RELAXED_PS = 3000.0         # D this far from the edge is the unconstrained reference
SCAN_PS = (-1200.0, 2400.0)  # D-to-CLK times searched (ps): a setup's D edge before the edge, a hold's after it
COARSE_STEP_PS = 200.0      # the search's step where clock-to-Q is quiet (last_failure)
FINE_STEP_PS = 25.0         # where it is active, and over a stretch a coarse step crossed into activity
ACTIVE_PUSHOUT = 0.02       # clock-to-Q this far over relaxed is active: twice the scatter the step
                            # control leaves between copies whose D edge cannot matter (about 1 %)
BISECT_ROUNDS = 3           # 25 ps / 2^3 = 3 ps, then interpolated in clock-to-Q
PULSE_MAX_PS = 4000.0
PULSE_ROUNDS = 10
LEAK_HOLD_PS = 20000.0
LEAK_AVG_PS = 5000.0
GMIN = 1e-15
STEP_PS = 50.0              # ngspice's step cap; edges are resolved by its error control
TIMING_STEP_PS = 100.0      # the timing bench's long quiet phases
TIMING_OPTIONS = ".option trtol=1\n"   # error control, not the cap, sets the step on an edge:
# with the default trtol=7 a 100 ps cap moved clock-to-Q by up to 3.5 % against a 20 ps cap, with 1 by 2 %

CACHE = spec.ROOT / "build" / "char" / "cache"
WORK = spec.ROOT / "build" / "char"
_SOURCE = Path(__file__).read_bytes()


def loads_pf() -> list[float]:
    r = (LOAD_MAX_PF / LOAD_MIN_PF) ** (1 / (N_LOADS - 1))
    return [float(f"{LOAD_MIN_PF * r ** k:.7g}") for k in range(N_LOADS)]


def ramp_ps(slew_ns: float) -> float:
    """0-100 % ramp of a linear edge whose 20-80 % time is slew_ns."""
    return slew_ns * 1000 / 0.6


class FlopError(spice.SimError):
    pass


# --- what a flop is, for the benches ---------------------------------------------------------
def err_style(cell: spec.Cell) -> dict | None:
    """The cell's liberty: block (spec.yaml) for a flagging flop, None for a plain one."""
    if "ERR" not in cell.pins:
        return None
    lib = cell.spec.get("liberty") or {}
    for key in ("err_clear", "err_from_d", "err_function"):
        if key not in lib:
            raise spec.SpecError(f"{cell.folder / 'spec.yaml'}: liberty.{key} missing (a flagging flop "
                                 "states how ERR is characterized)")
    return lib


def _ports(netlist: Path, cell: str) -> list[str]:
    return magic.subckt_ports(netlist, cell)


def _x(netlist: Path, cell: str, tag: str, vdd: str, clk: str, d: str) -> str:
    nets = {"VPWR": vdd, "VPB": vdd, "VGND": "0", "VNB": "0", "D": d, "CLK": clk, "Q": f"q_{tag}",
            "ERR": f"err_{tag}"}
    ports = _ports(netlist, cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise FlopError(f"{cell}: a flop bench has no net for port(s) {missing}")
    return f"X{tag} {' '.join(nets[p] for p in ports)} {cell}\n"


def _pwl(edges: list[tuple[float, int, float]], v0: int, vdd: float, stop_ps: float) -> list[tuple[float, float]]:
    """(time_ps, volts) for a logic signal starting at v0 that takes the value of each edge
    (t50_ps, value, ramp_ps), the ramp centred on t50."""
    pts, v = [(0.0, v0 * vdd)], v0
    for t, val, r in sorted(edges):
        if val == v:
            continue
        pts += [(t - r / 2, v * vdd), (t + r / 2, val * vdd)]
        v = val
    pts.append((stop_ps, v * vdd))
    return pts


def _clock(rises: list[float], falls: list[float], r: float, vdd: float, stop_ps: float,
           start_high: bool = False) -> list[tuple[float, float]]:
    edges = [(t, 1, r) for t in rises] + [(t, 0, r) for t in falls]
    return _pwl(edges, 1 if start_high else 0, vdd, stop_ps)


# --- cached jobs --------------------------------------------------------------------------------
def _digest(netlist: Path, deck: str, plan: dict) -> str:
    h = hashlib.sha256(netlist.read_bytes())
    for part in (deck.encode(), json.dumps(plan, sort_keys=True).encode(), _SOURCE):
        h.update(b"\0")
        h.update(part)
    return h.hexdigest()


def _cached(netlist: Path, deck: str, plan: dict, fn) -> dict:
    path = CACHE / f"flop_{_digest(netlist, deck, plan)}.json"
    if path.is_file():
        return json.loads(path.read_text())
    result = fn()
    files.write_atomic(path, json.dumps(result, sort_keys=True))
    return result


def _header(corner: spice.Corner, netlist: Path, title: str, gmin: bool = False) -> str:
    text = spice.header(corner, netlist, title)
    if gmin:
        text += f".option gmin={GMIN:g}\n"
    return text


# --- timing: CLK->Q, pins, power, ERR arcs --------------------------------------------------
def timing_events(cell: spec.Cell, corner: spice.Corner, slew_ns: float, flag_at: float | None = None,
                  with_err: bool = True) -> dict:
    """The clock and D of one timing transient, and the named moments measured on it.

    Edges e0..eN rise at t_k = T0 + k*P (50 % points), fall H later (P = 2H, H = ramp + 3 settles).
    e0 captures D=0; e1 is idle (CLK capacitance and power; e0's falling half gives the falling
    figures); D rises mid-low, e2 makes Q rise; D falls, e3 makes Q fall. Flagging flops go on:
    - ERR follows D while CLK is high (dffsl_1, dfftd_1): in e4's high phase (Q=0) D rises and
      falls back (D->ERR rise, then fall); D rises for e5 (Q=1), in its high phase D falls and
      rises back; in e6's high phase D falls and stays, in e7's D rises and stays: ERR is cleared
      by e7 and e8 (err_clear rising) or by e6's and e7's falling edges (err_clear falling).
    - the canary (ERR pulses on D while CLK is low): D changes inside the stated window before
      e4 (rising) and e5 (falling): ERR rises (D->ERR, rise only), is held while CLK is high
      and is cleared by the falling edge.
    Q's edges (``q``: name, edge, Q's transition, history) are taken in both histories a D may
    have before the edge that captures it (HISTORIES): it changed while CLK was low (e2, e3), or
    while CLK was high, after the edge before (a flop whose ERR follows D then flags it as a late
    arrival: e7 and e8 above; every other flop: D rises mid-high of its last edge and falls
    mid-high of the next, each in the high phase of an edge after e3, and two more edges capture
    them). A latch that is open while CLK is high (dffsl_1's shadow) holds the new D at the edge
    in the second history and the old in the first.
    """
    style = err_style(cell) if with_err else None
    r = ramp_ps(slew_ns)
    S = SETTLE_PS[corner.name]
    H = r + 3 * S
    P = 2 * H
    T0 = r + 1000.0
    t = [T0 + k * P for k in range(10)]
    vdd = corner.vdd
    d_edges = [(t[1] + 1.5 * H, 1, r), (t[2] + 1.5 * H, 0, r)]
    err = []          # (name, trigger time, ERR edge "rise"|"fall")
    q = [("qr", t[2], "rise", "low"), ("qf", t[3], "fall", "low")]
    n_edges = 4
    if style and style["err_from_d"] == "high":
        a = r / 2 + S
        b = r / 2 + 2 * S
        d_edges += [(t[4] + a, 1, r), (t[4] + b, 0, r),
                    (t[4] + 1.5 * H, 1, r),                         # e5 captures 1
                    (t[5] + a, 0, r), (t[5] + b, 1, r),
                    (t[6] + a, 0, r), (t[7] + a, 1, r)]
        err += [("d_r_err_r", t[4] + a, "rise"), ("d_f_err_f", t[4] + b, "fall"),
                ("d_f_err_r", t[5] + a, "rise"), ("d_r_err_f", t[5] + b, "fall")]
        if style["err_clear"] == "rising":
            err += [("clr_1", t[7], "fall"), ("clr_2", t[8], "fall")]
        else:
            err += [("clr_1", t[6] + H, "fall"), ("clr_2", t[7] + H, "fall")]
        # the late arrivals of e6's and e7's high phases are captured by e7 (Q falls) and e8
        q += [("qf_h", t[7], "fall", "high"), ("qr_h", t[8], "rise", "high")]
        n_edges = 9
    elif style and style["err_from_d"] == "low":
        # While CLK is low a D change only pulses ERR (until the delay line catches up): at a
        # large load that pulse is a runt, no arc. The arc is the flagged capture: D changes
        # inside the stated window before e4 (rising) and e5 (falling), ERR rises and the
        # rising edge holds it; the falling edge clears it.
        if flag_at is None:
            flag_at = flag_arrivals(cell, corner)[0]
        d_edges += [(t[4] + flag_at, 1, r), (t[5] + flag_at, 0, r)]
        err += [("d_r_err_r", t[4] + flag_at, "rise"), ("d_f_err_r", t[5] + flag_at, "rise"),
                ("clr_1", t[4] + H, "fall"), ("clr_2", t[5] + H, "fall")]
        n_edges = 6
    elif style:
        raise spec.SpecError(f"{cell.name}: liberty.err_from_d must be high or low")
    if not any(h == "high" for *_x, h in q):
        # D rises mid-high of one more edge (it captures Q=0 again) and falls mid-high of the
        # next. Not mid-high of the last edge so far: for dff_1 that was e3, whose high phase is
        # the window of Q's falling internal power, and the D change in it took 1.4 fJ off that
        # energy (ss, 0.5 fF: 11.7 fJ against 13.1 fJ without it; issue 45)
        k = n_edges
        d_edges += [(t[k] + H / 2, 1, r), (t[k + 1] + H / 2, 0, r)]
        q += [("qr_h", t[k + 1], "rise", "high"), ("qf_h", t[k + 2], "fall", "high")]
        n_edges += 3
    stop = t[n_edges - 1] + H + r + S      # the last falling edge may clear ERR
    clk = _clock(t[:n_edges], [x + H for x in t[:n_edges]], r, vdd, stop)
    return {"flag_at": flag_at, "settle": S, "t": t, "H": H, "ramp": r, "stop": stop, "clk": clk,
            "d": _pwl(d_edges, 0, vdd, stop), "d_edges": d_edges, "err": err, "q": q}


def flag_arrivals(cell: spec.Cell, corner: spice.Corner) -> list[float]:
    """D arrivals (ps from the CLK edge) tried in turn for the canary's flagged capture: the
    middle of the stated window first, then towards its ends (the window was measured with
    100 ps slews; with slow D and CLK ramps it moves)."""
    start, end = cell.spec["flag"]["corners"][corner.name]["window_ps"]
    return [start + f * (end - start) for f in (0.5, 0.3, 0.7, 0.15, 0.85)]


def _timing_deck(cell: spec.Cell, netlist: Path, corner: spice.Corner, loads: list[float]) -> str:
    lines = [_header(corner, netlist, f"{cell.name} timing: one copy per load") + TIMING_OPTIONS]
    for j, c in enumerate(loads):
        lines += [f"* copy {j}: Q and ERR load {c:g} pF\n",
                  f"Vdd{j} vdd{j} 0 {{vdd}}\n",
                  f"Vclk{j} clk{j} 0 PWL(0 0 1n 0)\n",
                  f"Vd{j} d{j} 0 PWL(0 0 1n 0)\n",
                  _x(netlist, cell.name, str(j), f"vdd{j}", f"clk{j}", f"d{j}"),
                  f"Cq{j} q_{j} 0 {c:g}p\n"]
        if "ERR" in cell.pins:
            lines.append(f"Cerr{j} err_{j} 0 {c:g}p\n")
    lines.append(".end\n")
    return "".join(lines)


def _timing_transient(s: spice.Session, ev: dict, si: int, nl: int, mid: tuple, vdd: float) -> dict:
    """Run one timing transient (every copy) and take its measures."""
    t, H, r = ev["t"], ev["H"], ev["ramp"]
    alters = []
    for j in range(nl):
        alters += [f"alter @vclk{j}[pwl] = {spice.pwl_vector(ev['clk'])}",
                   f"alter @vd{j}[pwl] = {spice.pwl_vector(ev['d'])}"]
    s.cmd("\n".join(alters))
    s.tran(TIMING_STEP_PS, ev["stop"])
    meas = []
    for j in range(nl):
        for name, at, edge, _history in ev["q"]:
            meas += _delay_meas(f"{name}{j}", f"q_{j}", at, edge, vdd, r)
            meas.append(f"tran lv_{name}{j} FIND v(q_{j}) AT={(at + H - r) * 1e-12:.6g}")   # Q's level after it
        # supply energy of the rising halves (e1 idle, e2 Q rises, e3 Q falls) and
        # e0's falling half (idle): FROM half a ramp before the edge, for H
        for name, start in (("e1", t[1] - r / 2), ("e2", t[2] - r / 2), ("e3", t[3] - r / 2),
                            ("f0", t[0] + H - r / 2)):
            meas.append(f"tran {name}_{j} INTEG i(vdd{j}) FROM={start * 1e-12:.6g} "
                        f"TO={(start + H) * 1e-12:.6g}")
        if (si, j) == mid or j == 0:
            meas += [f"tran qclkr{j} INTEG i(vclk{j}) FROM={(t[1] - r / 2) * 1e-12:.6g} TO={(t[1] + r / 2) * 1e-12:.6g}",
                     f"tran qclkf{j} INTEG i(vclk{j}) FROM={(t[0] + H - r / 2) * 1e-12:.6g} TO={(t[0] + H + r / 2) * 1e-12:.6g}"]
            td_r, td_f = ev["d_edges"][0][0], ev["d_edges"][1][0]
            meas += [f"tran qdr{j} INTEG i(vd{j}) FROM={(td_r - r / 2) * 1e-12:.6g} TO={(td_r + r / 2) * 1e-12:.6g}",
                     f"tran qdf{j} INTEG i(vd{j}) FROM={(td_f - r / 2) * 1e-12:.6g} TO={(td_f + r / 2) * 1e-12:.6g}"]
        for name, at, edge in ev["err"]:
            meas += _delay_meas(f"{name}{j}", f"err_{j}", at, edge, vdd, r)
            # ERR's level before the event and a settling time after it: the event is real
            meas += [f"tran b_{name}{j} FIND v(err_{j}) AT={(at - r / 2 - 1) * 1e-12:.6g}",
                     f"tran a_{name}{j} FIND v(err_{j}) AT={(at + 0.9 * ev['settle']) * 1e-12:.6g}"]
    return s.meas(meas)


def _err_events_wrong(m: dict, ev: dict, nl: int, vdd: float) -> str:
    """Empty when every ERR event of the transient switched from the other level to its own in
    every copy; else which one did not."""
    for name, _at, edge in ev["err"]:
        for j in range(nl):
            before, after = m.get(f"b_{name}{j}"), m.get(f"a_{name}{j}")
            if f"dl_{name}{j}" not in m or f"tr_{name}{j}" not in m or before is None or after is None:
                return f"{name} (copy {j}): no {edge} edge"
            high_after = edge == "rise"
            if (before > vdd / 2) == high_after or (after > vdd / 2) != high_after:
                return f"{name} (copy {j}): ERR {before:.2f} V before, {after:.2f} V after"
    return ""


def _delay_meas(tag: str, node: str, at: float, edge: str, vdd: float, r: float) -> list[str]:
    """Delay from a 50 % point (at, ps) to the node's 50 % crossing, and its 20-80 % transition."""
    E = edge.upper()
    td = at - r / 2
    lo, hi = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    return [f"tran dl_{tag} TRIG AT={at * 1e-12:.6g} TARG v({node}) VAL={vdd / 2:g} {E}=1 TD={td * 1e-12:.6g}",
            f"tran tr_{tag} TRIG v({node}) VAL={lo:g} {E}=1 TD={td * 1e-12:.6g} "
            f"TARG v({node}) VAL={hi:g} {E}=1 TD={td * 1e-12:.6g}"]


def timing(cell: spec.Cell, netlist: Path, corner: spice.Corner, slews_ns=CLK_SLEWS_NS,
           loads: list[float] | None = None, workdir: Path | None = None, q_only: bool = False) -> dict:
    """Tables [slew][load] (ns, pJ), pin capacitances (pF) and CLK power per slew (pJ).
    q_only: the CLK->Q events alone (the re-simulation check), no ERR events."""
    loads = list(loads or loads_pf())
    slews_ns = list(slews_ns)
    deck = _timing_deck(cell, netlist, corner, loads)
    plan = {"bench": "timing", "cell": cell.name, "corner": corner.name, "slews": slews_ns, "loads": loads,
            "settle": SETTLE_PS, "step": TIMING_STEP_PS, "liberty": cell.spec.get("liberty"),
            "flag": (cell.spec.get("flag") or {}).get("corners"), "q_only": q_only}
    wd = workdir or WORK / corner.name / cell.name / "timing"   # a run folder per bench
    return _cached(netlist, deck, plan, lambda: _timing_run(cell, netlist, corner, slews_ns, loads, deck, wd,
                                                            q_only))


def err_slews(cell: spec.Cell, slews_ns: list[float]) -> list[float]:
    """The input slews of the ERR tables: the CLK slews, but for the canary's (see CANARY_ERR_SLEWS_NS)."""
    style = err_style(cell)
    if style and style["err_from_d"] == "low" and len(slews_ns) > 1:
        return list(CANARY_ERR_SLEWS_NS)
    return list(slews_ns)


def _timing_run(cell, netlist, corner, slews_ns, loads, deck, workdir, q_only=False) -> dict:
    vdd = corner.vdd
    nl, ns = len(loads), len(slews_ns)
    style = None if q_only else err_style(cell)
    e_slews = err_slews(cell, slews_ns) if style else []
    grid = lambda n=ns: [[0.0] * nl for _ in range(n)]  # noqa: E731
    out = {"slews": slews_ns, "err_slews": e_slews, "loads": loads, "tables": {}, "power": {},
           "clk_power": {"rise": [], "fall": []}, "pin_cap": {}}
    keys_q = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    for k in keys_q:
        out["tables"][f"Q:CLK:{k}"] = grid()
    # Q's tables in each history (the Liberty's hold the worse of the two: worst())
    out["q_history"] = {h: {k: grid() for k in keys_q} for h in HISTORIES}
    out["power"]["Q:rise"], out["power"]["Q:fall"] = grid(), grid()
    if style:
        for k in (keys_q if style["err_from_d"] == "high" else ("cell_rise", "rise_transition")):
            out["tables"][f"ERR:D:{k}"] = grid(len(e_slews))
        for k in ("cell_fall", "fall_transition"):
            out["tables"][f"ERR:CLK:{k}"] = grid(len(e_slews))
    mid = min(2, ns - 1), min(2, nl - 1)
    with spice.Session(deck, workdir, f"timing_{corner.name}") as s:
        for slew in sorted(set(slews_ns) | set(e_slews)):
            si = slews_ns.index(slew) if slew in slews_ns else None
            ei = e_slews.index(slew) if slew in e_slews else None
            arrivals = flag_arrivals(cell, corner) if ei is not None and style["err_from_d"] == "low" else [None]
            for attempt, flag_at in enumerate(arrivals):
                ev = timing_events(cell, corner, slew, flag_at, with_err=ei is not None)
                m = _timing_transient(s, ev, -1 if si is None else si, nl, mid, vdd)
                flagged = not _err_events_wrong(m, ev, nl, vdd)
                if flagged or attempt == len(arrivals) - 1:
                    break
            t, H, r = ev["t"], ev["H"], ev["ramp"]
            if ei is not None:
                out.setdefault("flag_at_ps", []).append(ev["flag_at"])
            for j, c in enumerate(loads):
                where = f"{cell.name} {corner.name} CLK slew {slew:g} ns, load {c:g} pF"
                for name, _at, edge, _h in ev["q"]:
                    missing = [k for k in (f"dl_{name}{j}", f"tr_{name}{j}", f"lv_{name}{j}") if k not in m]
                    level = m.get(f"lv_{name}{j}")
                    if missing or (level < 0.9 * vdd if edge == "rise" else level > 0.1 * vdd):
                        raise FlopError(f"{where}: Q did not {edge} as clocked at {name} ({missing or 'level'}); "
                                        f"see {workdir}")
                tb = out["tables"]
                if si is not None:
                    got = {h: {} for h in HISTORIES}
                    for name, _at, edge, h in ev["q"]:
                        got[h][f"cell_{edge}"] = m[f"dl_{name}{j}"] * 1e9
                        got[h][f"{edge}_transition"] = m[f"tr_{name}{j}"] * 1e9
                    for k in keys_q:
                        for h in HISTORIES:
                            out["q_history"][h][k][si][j] = got[h][k]
                        tb[f"Q:CLK:{k}"][si][j] = worst([got[h][k] for h in HISTORIES])
                    # Q's internal power: e2 and e3, the captures after a D change while CLK was low
                    e = {k: -m[f"{k}_{j}"] * vdd * 1e12 for k in ("e1", "e2", "e3", "f0")}   # pJ
                    half_cv2 = 0.5 * c * vdd ** 2
                    out["power"]["Q:rise"][si][j] = e["e2"] - e["e1"] - half_cv2
                    out["power"]["Q:fall"][si][j] = e["e3"] - e["e1"] - half_cv2
                    if j == 0:
                        out["clk_power"]["rise"].append(e["e1"])
                        out["clk_power"]["fall"].append(e["f0"])
                    if (si, j) == mid:
                        out["pin_cap"]["CLK"] = (-m[f"qclkr{j}"] / vdd * 1e12, m[f"qclkf{j}"] / vdd * 1e12)
                        out["pin_cap"]["D"] = (-m[f"qdr{j}"] / vdd * 1e12, m[f"qdf{j}"] / vdd * 1e12)
                if ei is not None:
                    wrong = _err_events_wrong(m, ev, nl, vdd)
                    if wrong:
                        raise FlopError(f"{where}: ERR did not switch as timing_events expects at {wrong}; "
                                        f"see {workdir}")
                    got = {name: (m[f"dl_{name}{j}"] * 1e9, m[f"tr_{name}{j}"] * 1e9) for name, _a, _e in ev["err"]}
                    # non-unate D->ERR: for each ERR edge the larger delay and the larger
                    # transition of the two D edges, each on its own (the slower edge may be the
                    # sharper one); the clearing edge: the larger of its two events, the same way
                    tb["ERR:D:cell_rise"][ei][j], tb["ERR:D:rise_transition"][ei][j] = \
                        worse(got["d_r_err_r"], got["d_f_err_r"])
                    if style["err_from_d"] == "high":
                        tb["ERR:D:cell_fall"][ei][j], tb["ERR:D:fall_transition"][ei][j] = \
                            worse(got["d_r_err_f"], got["d_f_err_f"])
                    tb["ERR:CLK:cell_fall"][ei][j], tb["ERR:CLK:fall_transition"][ei][j] = \
                        worse(got["clr_1"], got["clr_2"])
    return out


def worst(values: list[float]) -> float:
    """The value a Liberty table holds over the D histories of one point: the largest (a delay,
    a transition, a setup or a hold time: the larger is the one STA must assume)."""
    if not values:
        raise FlopError("no history measured at this point")
    return max(values)


def worse(*events: tuple[float, float]) -> tuple[float, float]:
    """(delay, transition) of several events of one arc: the larger delay and the larger
    transition, each taken on its own."""
    return worst([e[0] for e in events]), worst([e[1] for e in events])


# --- setup and hold ----------------------------------------------------------------------------
KINDS = {  # kind: (D before the edge under test = the value edge 1 captured, Q's edge then)
    "setup_rise": (0, "rise"), "setup_fall": (1, "fall"),
    "hold_rise": (1, "fall"), "hold_fall": (0, "rise"),
}


def _constraint_copies(d_slews) -> list[tuple[str, str, int, float]]:
    return [(k, h, di, sl) for k in KINDS for h in HISTORIES for di, sl in enumerate(d_slews)]


def _constraint_deck(cell: spec.Cell, netlist: Path, corner: spice.Corner, copy: tuple) -> str:
    """A deck of one copy, for one (kind, history, D slew): each copy's search runs only the
    transients it needs (in a deck of every copy, each transient simulates them all, and the
    copies whose boundary lies high would wait, simulated, for those whose boundary lies low)."""
    kind, hist, _di, sl = copy
    lines = [_header(corner, netlist, f"{cell.name} {kind}: D changed while CLK was {hist}, D slew {sl:g} ns")
             + TIMING_OPTIONS, "Vdd vdd 0 {vdd}\n", "Vclk clk 0 PWL(0 0 1n 0)\n", "Vd0 d0 0 PWL(0 0 1n 0)\n",
             _x(netlist, cell.name, "0", "vdd", "clk", "d0"), f"Cq0 q_0 0 {CONSTRAINT_LOAD_PF:g}p\n"]
    if "ERR" in cell.pins:
        lines.append(f"Cerr0 err_0 0 {CONSTRAINT_LOAD_PF:g}p\n")
    lines.append(".end\n")
    return "".join(lines)


# The high history's D changes (the value edge 2 takes, in edge 1's high phase; a setup copy's return
# to the old value while CLK is low) are fast edges: what they leave is a state, not a slew.
HIGH_AFTER_PS = 1500.0      # after edge 1: past its hold (every hold found must be shorter: checked)
HIGH_SETTLE_PS = 1000.0     # between that change and edge 1's falling edge (a latch takes it, ERR settles)
RETURN_AFTER_PS = 300.0     # after the falling edge, a setup copy's D returns to the old value
PRIOR_RAMP_PS = ramp_ps(0.1)


def constraint_times(clk_ramp: float, d_ramp_max: float) -> dict:
    """The moments (ps, 50 % points) of a constraint transient: e1 captures the old value v0, a
    high-history D takes 1-v0 at ``high`` (CLK high), CLK falls at ``fall``, a high-history setup
    copy's D returns to v0 at ``back``, the tested change comes near e2."""
    e1 = clk_ramp / 2 + 300.0
    high = e1 + HIGH_AFTER_PS
    fall = high + PRIOR_RAMP_PS / 2 + HIGH_SETTLE_PS + clk_ramp / 2
    back = fall + clk_ramp / 2 + RETURN_AFTER_PS + PRIOR_RAMP_PS / 2
    e2 = back + PRIOR_RAMP_PS / 2 + 1000.0 + RELAXED_PS + d_ramp_max / 2
    return {"e1": e1, "high": high, "fall": fall, "back": back, "e2": e2,
            "stop": e2 + clk_ramp + 3000.0}   # Q has settled; a hold copy's D returning later does not matter


def _constraint_waves(kind: str, hist: str, x: float | None, d_ramp: float, clk_ramp: float, vdd: float,
                      d_ramp_max: float):
    """Edge 1 (e1) captures v0; edge 2 (e2) must capture 1-v0. The D before e2 changed while CLK
    was low (hist "low": D holds v0 through e1's high phase) or high (hist "high": D takes 1-v0 in
    e1's high phase; a setup copy's D returns to v0 while CLK is low, before its tested change).
    Setup: D changes to 1-v0 x ps before e2 (x None: RELAXED_PS; the high history's relaxed copy
    keeps the 1-v0 it took in the high phase). Hold: D has 1-v0 (from RELAXED_PS before e2, or from
    the high phase) and goes back to v0 x ps after e2 (None: never). The clock is shared by every
    copy: its times depend on the slowest D."""
    v0, _ = KINDS[kind]
    tm = constraint_times(clk_ramp, d_ramp_max)
    e2 = tm["e2"]
    edges = []
    if hist == "high":
        edges.append((tm["high"], 1 - v0, PRIOR_RAMP_PS))
        if kind.startswith("setup") and x is not None:
            edges += [(tm["back"], v0, PRIOR_RAMP_PS), (e2 - x, 1 - v0, d_ramp)]
    elif kind.startswith("setup"):
        edges.append((e2 - (RELAXED_PS if x is None else x), 1 - v0, d_ramp))
    else:
        edges.append((e2 - RELAXED_PS, 1 - v0, d_ramp))
    if kind.startswith("hold") and x is not None:
        edges.append((e2 + x, v0, d_ramp))
    return tm["e1"], tm["fall"], e2, tm["stop"], _pwl(edges, v0, vdd, tm["stop"])


def last_failure(sample, limit_ps: float, active_ps: float, top: float = SCAN_PS[1], bottom: float = SCAN_PS[0],
                 coarse: float = COARSE_STEP_PS, fine: float = FINE_STEP_PS) -> tuple[float, float | None, float, float]:
    """The largest D-to-CLK time x (ps) in bottom..top at which the copy fails, to the fine step:
    (x, its clock-to-Q or None, x + fine, its clock-to-Q), the second time passing.

    ``sample(x)`` is the copy's clock-to-Q (ps) with the tested D edge at x, None where Q ended
    wrong. It fails above ``limit_ps`` (or None); it is active from ``active_ps`` (clock-to-Q
    pushed out by ACTIVE_PUSHOUT, or failing). The search walks down from ``top``: by the
    coarse step where clock-to-Q is quiet, by the fine step where it is active; where a coarse
    step lands on an active or failing time, the stretch it stepped over is walked again by the
    fine step from its top, so a failure inside it is found first. Top must pass.

    A push-out region is found when it lies inside an active stretch at least one coarse step
    wide (the region with its tail: clock-to-Q rises from 2 % to 10 % over 150-300 ps towards the
    region on the side the walk comes from, in every 25 ps scan of dffcn_1 and dffsl_1); one
    narrower than a coarse step with no such tail can lie between two coarse points unseen."""
    seen: dict[float, float | None] = {}

    def at(x: float) -> float | None:
        if x not in seen:
            seen[x] = sample(x)
        return seen[x]

    def fails(v) -> bool:
        return v is None or v > limit_ps

    def active(v) -> bool:
        return v is None or v >= active_ps

    x, v = top, at(top)
    if fails(v):
        raise FlopError(f"the largest D-to-CLK time searched ({top:g} ps) fails already (clock-to-Q {v})")
    while True:
        step = fine if active(v) else coarse
        nx = max(x - step, bottom)
        if nx >= x:
            raise FlopError(f"no failure from {top:g} down to {bottom:g} ps")
        nv = at(nx)
        if x - nx > fine + 1e-9 and (fails(nv) or active(nv)):
            y = x - fine          # walk the stretch stepped over, from its top
            while y > nx + 1e-9:
                if fails(at(y)):
                    return y, seen[y], y + fine, seen[y + fine]
                y -= fine
            if fails(nv):
                return nx, nv, y + fine, seen[y + fine]
        elif fails(nv):
            return nx, nv, x, v
        x, v = nx, nv


def _constraint_copy_run(cell, netlist, corner, clk_slews, copy, deck, workdir) -> dict:
    """One copy's boundary at each CLK slew (ns), and every sample its search took."""
    vdd = corner.vdd
    kind, hist, _di, sl = copy
    d_ramp = ramp_ps(sl)
    out = {"values": [], "samples": [], "relaxed_ps": []}
    with spice.Session(deck, workdir, f"{kind}_{hist}_{sl:g}_{corner.name}") as s:
        for cs in clk_slews:
            cr = ramp_ps(cs)

            def run(x: float | None) -> float | None:
                """Clock-to-Q (ps) with the tested D edge at x, None where Q ended wrong or never moved."""
                e1, fall, e2, stop, d = _constraint_waves(kind, hist, x, d_ramp, cr, vdd, d_ramp)
                edge = KINDS[kind][1].upper()
                s.cmd(f"alter @vd0[pwl] = {spice.pwl_vector(d)}\n"
                      f"alter @vclk[pwl] = {spice.pwl_vector(_clock([e1, e2], [fall], cr, vdd, stop))}")
                s.tran(STEP_PS, stop)
                m = s.meas([f"tran tcq TRIG AT={e2 * 1e-12:.6g} TARG v(q_0) VAL={vdd / 2:g} {edge}=1 "
                            f"TD={(e2 - cr / 2) * 1e-12:.6g}",
                            f"tran qend FIND v(q_0) AT={(stop - 1) * 1e-12:.6g}"])
                ok = "tcq" in m and "qend" in m and (m["qend"] > vdd / 2) == (KINDS[kind][1] == "rise")
                return m["tcq"] * 1e12 if ok else None

            ref = run(None)
            if ref is None:
                raise FlopError(f"{cell.name} {corner.name} {kind}, {hist} history: the relaxed copy did not "
                                f"capture (CLK slew {cs:g} ns, D {sl:g} ns); see {workdir}")
            limit = ref * (1 + PUSHOUT)
            samples: dict[float, float | None] = {}

            def sample(x: float) -> float | None:
                samples[x] = run(x)
                return samples[x]
            try:
                lo, t_lo, hi, t_hi = last_failure(sample, limit, ref * (1 + ACTIVE_PUSHOUT))
            except FlopError as e:
                raise FlopError(f"{cell.name} {corner.name} {kind}, {hist} history (CLK {cs:g} ns, D {sl:g} ns): "
                                f"{e}; see {workdir}") from None
            for _ in range(BISECT_ROUNDS):
                mid = (lo + hi) / 2
                got = sample(mid)
                if got is not None and got <= limit:
                    hi, t_hi = mid, got
                else:
                    lo, t_lo = mid, got
            value = hi if t_lo is None else lo + (hi - lo) * (t_lo - limit) / (t_lo - t_hi)
            out["values"].append(value / 1000.0)
            out["relaxed_ps"].append(ref)
            out["samples"].append(sorted(samples.items()))
    return out


def constraint_copy(cell: spec.Cell, netlist: Path, corner: spice.Corner, copy: tuple,
                    clk_slews=CONSTRAINT_SLEWS_NS, workdir: Path | None = None) -> dict:
    """One (kind, history, D slew) copy's setup or hold at each CLK slew (ns), cached."""
    kind, hist, _di, sl = copy
    deck = _constraint_deck(cell, netlist, corner, copy)
    plan = {"bench": "constraint", "cell": cell.name, "corner": corner.name, "clk": list(clk_slews),
            "copy": [kind, hist, sl], "scan": SCAN_PS, "coarse": COARSE_STEP_PS, "fine": FINE_STEP_PS,
            "active": ACTIVE_PUSHOUT, "rounds": BISECT_ROUNDS, "pushout": PUSHOUT, "relaxed": RELAXED_PS,
            "step": STEP_PS}
    wd = workdir or WORK / corner.name / cell.name / "constraints" / f"{kind}_{hist}_{sl:g}"   # a run folder each
    return _cached(netlist, deck, plan, lambda: _constraint_copy_run(cell, netlist, corner, list(clk_slews), copy,
                                                                      deck, wd))


def constraints(cell: spec.Cell, netlist: Path, corner: spice.Corner, clk_slews=CONSTRAINT_SLEWS_NS,
                d_slews=CONSTRAINT_SLEWS_NS, workdir: Path | None = None) -> dict:
    """kind -> [clk slew][d slew] (ns): setup and hold for D rising and falling, the worse
    history of each point (``by_history``: each history's own), from every copy's search."""
    grid = lambda: [[0.0] * len(d_slews) for _ in clk_slews]  # noqa: E731
    by_hist = {h: {k: grid() for k in KINDS} for h in HISTORIES}
    for copy in _constraint_copies(d_slews):
        kind, hist, di, sl = copy
        wd = None if workdir is None else workdir / f"{kind}_{hist}_{sl:g}"
        got = constraint_copy(cell, netlist, corner, copy, clk_slews, wd)["values"]
        for ci in range(len(clk_slews)):
            by_hist[hist][kind][ci][di] = got[ci]
    longest_hold_ps = max(v * 1000 for h in HISTORIES for k in KINDS if k.startswith("hold")
                          for row in by_hist[h][k] for v in row)
    if longest_hold_ps >= HIGH_AFTER_PS - PRIOR_RAMP_PS:
        raise FlopError(f"{cell.name} {corner.name}: a hold of {longest_hold_ps:.0f} ps reaches the high history's "
                        f"D change {HIGH_AFTER_PS:g} ps after edge 1 (that change would not be past edge 1's hold)")
    out = {k: [[worst([by_hist[h][k][ci][di] for h in HISTORIES]) for di in range(len(d_slews))]
               for ci in range(len(clk_slews))] for k in KINDS}
    out["clk_slews"], out["d_slews"], out["by_history"] = list(clk_slews), list(d_slews), by_hist
    return out


# --- minimum pulse width and leakage ----------------------------------------------------------
def _pulse_deck(cell: spec.Cell, netlist: Path, corner: spice.Corner) -> str:
    lines = [_header(corner, netlist, f"{cell.name} CLK pulse widths and leakage", gmin=True) + TIMING_OPTIONS]
    for tag in (*PULSE_COPIES, "lk"):
        lines += [f"Vdd_{tag} vdd_{tag} 0 {{vdd}}\n", f"Vclk_{tag} clk_{tag} 0 PWL(0 0 1n 0)\n",
                  f"Vd_{tag} d_{tag} 0 PWL(0 0 1n 0)\n",
                  _x(netlist, cell.name, tag, f"vdd_{tag}", f"clk_{tag}", f"d_{tag}"),
                  f"Cq_{tag} q_{tag} 0 {CONSTRAINT_LOAD_PF:g}p\n"]
        if "ERR" in cell.pins:
            lines.append(f"Cerr_{tag} err_{tag} 0 {CONSTRAINT_LOAD_PF:g}p\n")
    lines.append(".end\n")
    return "".join(lines)


LEAK_STATES = [  # (CLK, D, Q) reached in this order by the leakage walk; None: a step that repeats a state.
    # A state with CLK low is reached as a flop is in it in use: D changed while CLK was low (a
    # flagging flop's ERR low). One with CLK high and D != Q is a late arrival by its nature.
    (1, 0, 0), (1, 1, 0), None, (0, 0, 0), (0, 1, 0), (1, 1, 1), (1, 0, 1), None, (0, 1, 1), (0, 0, 1)]
LEAK_WALK = [("clk", 1), ("d", 1), ("d", 0), ("clk", 0), ("d", 1), ("clk", 1), ("d", 0), ("d", 1),
             ("clk", 0), ("d", 0)]


def pulses_and_leakage(cell: spec.Cell, netlist: Path, corner: spice.Corner, slews=CONSTRAINT_SLEWS_NS,
                       workdir: Path | None = None) -> dict:
    deck = _pulse_deck(cell, netlist, corner)
    plan = {"bench": "pulse", "cell": cell.name, "corner": corner.name, "slews": list(slews),
            "max": PULSE_MAX_PS, "rounds": PULSE_ROUNDS, "pushout": PUSHOUT, "hold": LEAK_HOLD_PS,
            "avg": LEAK_AVG_PS, "step": STEP_PS}
    wd = workdir or WORK / corner.name / cell.name / "pulse"   # a run folder per bench
    return _cached(netlist, deck, plan, lambda: _pulse_run(cell, netlist, corner, list(slews), deck, wd))


# the pulse bench's copies: tag -> (pulse kind, the new D value Q must take at e2). A pulse must
# serve D rising and falling: each table entry is the wider of the two (issue 45: dfftd_1's high
# pulse at 0.01 ns needed more with D falling than the 165 ps D rising gave)
PULSE_COPIES = {"hi": ("high", 1), "hf": ("high", 0), "lo": ("low", 1), "lf": ("low", 0)}


def _pulse_waves(kind: str, new: int, w: float, r: float, vdd: float):
    """e1 captures the old D (1 - new). high: D takes new while CLK is low, e2 is a high pulse
    of width w. low: D takes new while CLK is high after e1, CLK falls w before e2 (a low
    pulse). Q must take new at e2."""
    e1 = r / 2 + 300.0
    e2 = e1 + 2 * PULSE_MAX_PS + 2000.0 + 2 * r
    stop = e2 + PULSE_MAX_PS + 3000.0 + r
    if kind == "high":
        clk = _clock([e1, e2], [e1 + PULSE_MAX_PS, e2 + w], r, vdd, stop)
        d = _pwl([(e1 + PULSE_MAX_PS + (e2 - e1 - PULSE_MAX_PS) / 2, new, r)], 1 - new, vdd, stop)
    else:
        clk = _clock([e1, e2], [e2 - w], r, vdd, stop)
        d = _pwl([(e1 + 1000.0 + r, new, r)], 1 - new, vdd, stop)
    return e2, stop, clk, d


def leakage_op(cell: spec.Cell, netlist: Path, corner: spice.Corner, workdir: Path,
               states: list[tuple[tuple[int, int, int], dict[str, float]]]) -> list[dict]:
    """Static power per (CLK, D, Q) state: one copy per state with DC inputs, a .op with gmin
    1e-15 whose .nodeset is every node of the walking copy where it held that state (a bare
    .op may land a latch on its halfway solution, which draws a crowbar current)."""
    vdd = corner.vdd
    lines = [_header(corner, netlist, f"{cell.name} leakage per (CLK, D, Q) state", gmin=True)]
    control = ["op"]
    for k, ((c, d, q), nodes) in enumerate(states):
        tag = f"s{k}"
        lines += [f"* state {k}: CLK={c} D={d} Q={q}\n", f"Vdd_{tag} vdd_{tag} 0 {{vdd}}\n",
                  f"Vclk_{tag} clk_{tag} 0 {c * vdd:g}\n", f"Vd_{tag} d_{tag} 0 {d * vdd:g}\n",
                  _x(netlist, cell.name, tag, f"vdd_{tag}", f"clk_{tag}", f"d_{tag}"),
                  f"Cq_{tag} q_{tag} 0 {CONSTRAINT_LOAD_PF:g}p\n"]
        if "ERR" in cell.pins:
            lines.append(f"Cerr_{tag} err_{tag} 0 {CONSTRAINT_LOAD_PF:g}p\n")
        sets = [f"v({n.replace('xlk.', f'x{tag}.').replace('_lk', f'_{tag}')})={v:.4g}"
                for n, v in sorted(nodes.items()) if not n.startswith(("d_", "clk_"))]
        lines += [f".nodeset {' '.join(sets[i:i + 6])}\n" for i in range(0, len(sets), 6)]
        control += [f"let leak{k} = -i(Vdd_{tag}) * {vdd:g}", f"let vq{k} = v(q_{tag})", f"print leak{k} vq{k}"]
    lines += [".control\n"] + [ln + "\n" for ln in control] + [".endc\n", ".end\n"]
    m = spice.measures(spice.run("".join(lines), workdir, f"leakage_{corner.name}"))
    result = []
    for k, ((c, d, q), _nodes) in enumerate(states):
        if (m[f"vq{k}"] > vdd / 2) != bool(q):
            raise FlopError(f"{cell.name} {corner.name}: the leakage .op lost Q={q} (CLK={c}, D={d}); see {workdir}")
        result.append({"CLK": c, "D": d, "Q": q, "nw": m[f"leak{k}"] * 1e9})
    return result


def _pulse_run(cell, netlist, corner, slews, deck, workdir) -> dict:
    vdd = corner.vdd
    out = {"slews": slews, "high": [], "low": [], "leakage": []}
    with spice.Session(deck, workdir, f"pulse_{corner.name}") as s:
        # leakage: walk the states (CLK and D edges 100 ps), each held LEAK_HOLD_PS; the .op of
        # each state (leakage_op) runs once the pulses are done
        r = ramp_ps(0.1)
        clk_e, d_e, marks = [], [], []
        t0 = 1000.0
        for k, (what, v) in enumerate(LEAK_WALK):
            at = t0 + k * LEAK_HOLD_PS
            (clk_e if what == "clk" else d_e).append((at, v, r))
            marks.append(at + LEAK_HOLD_PS)
        stop = marks[-1] + 10
        s.cmd(f"alter @vclk_lk[pwl] = {spice.pwl_vector(_pwl(clk_e, 0, vdd, stop))}\n"
              f"alter @vd_lk[pwl] = {spice.pwl_vector(_pwl(d_e, 0, vdd, stop))}")
        s.tran(200.0, stop)
        # every node of the walking copy at the end of each held state: the .op's .nodeset
        names = sorted(set(re.findall(r"(?m)^\s*(xlk\.[\w.#]+|q_lk|err_lk|d_lk|clk_lk)\s*:", s.cmd("display"))))
        names = [n for n in names if "#" not in n]
        meas = []
        for k, end in enumerate(marks):
            if LEAK_STATES[k] is not None:
                meas += [f"tran n{k}_{i} FIND v({n}) AT={end * 1e-12:.6g}" for i, n in enumerate(names)]
        m = s.meas(meas)
        nodes_at = m
        for slew in slews:
            r = ramp_ps(slew)

            def run(w_hi: float, w_lo: float) -> dict[str, float | None]:
                """Clock-to-Q (ps) of e2 in every copy, None where Q did not take D."""
                alters, stop, e2 = [], 0.0, 0.0
                for tag, (kind, new) in PULSE_COPIES.items():
                    e2, end, clk, d = _pulse_waves(kind, new, w_hi if kind == "high" else w_lo, r, vdd)
                    stop = max(stop, end)
                    alters += [f"alter @vclk_{tag}[pwl] = {spice.pwl_vector(clk)}",
                               f"alter @vd_{tag}[pwl] = {spice.pwl_vector(d)}"]
                s.cmd("\n".join(alters))
                s.tran(STEP_PS, stop)
                mm = s.meas([f"tran t_{tag} TRIG AT={e2 * 1e-12:.6g} TARG v(q_{tag}) VAL={vdd / 2:g} "
                             f"{'RISE' if new else 'FALL'}=1 TD={(e2 - r / 2) * 1e-12:.6g}"
                             for tag, (_k, new) in PULSE_COPIES.items()] +
                            [f"tran e_{tag} FIND v(q_{tag}) AT={(stop - 1) * 1e-12:.6g}" for tag in PULSE_COPIES])
                return {tag: (mm[f"t_{tag}"] * 1e12 if f"t_{tag}" in mm and f"e_{tag}" in mm
                              and (mm[f"e_{tag}"] > vdd / 2) == bool(new) else None)
                        for tag, (_k, new) in PULSE_COPIES.items()}

            ref = run(PULSE_MAX_PS, PULSE_MAX_PS)
            if None in ref.values():
                raise FlopError(f"{cell.name} {corner.name}: wide CLK pulses did not clock D in; see {workdir}")
            limit = {tag: v * (1 + PUSHOUT) for tag, v in ref.items()}
            kinds = ("high", "low")

            def passed(got: dict, kind: str) -> bool:   # both D values taken within the push-out
                return all(got[tag] is not None and got[tag] <= limit[tag]
                           for tag, (k, _n) in PULSE_COPIES.items() if k == kind)
            narrow = run(r, r)
            lo = {k: r for k in kinds}
            hi = {k: PULSE_MAX_PS for k in kinds}
            done = {k: passed(narrow, k) for k in kinds}
            for _ in range(0 if all(done.values()) else PULSE_ROUNDS):
                mids = {k: (lo[k] + hi[k]) / 2 for k in kinds}
                got = run(mids["high"], mids["low"])
                for k in kinds:
                    if passed(got, k):
                        hi[k] = mids[k]
                    else:
                        lo[k] = mids[k]
            for k in kinds:
                out[k].append((r if done[k] else hi[k]) / 1000.0)
    states = [(k, st) for k, st in enumerate(LEAK_STATES) if st is not None]
    out["leakage"] = leakage_op(cell, netlist, corner, workdir,
                                [(st, {n: nodes_at[f"n{k}_{i}"] for i, n in enumerate(names) if f"n{k}_{i}" in nodes_at})
                                 for k, st in states])
    return out


# --- everything for one cell and corner --------------------------------------------------------
def characterize_flop(cell: spec.Cell, netlist: Path, corner_name: str) -> dict:
    corner = spice.CORNERS[corner_name]
    nl = netlist
    return {"timing": timing(cell, nl, corner), "constraints": constraints(cell, nl, corner),
            "pulse": pulses_and_leakage(cell, nl, corner)}


def _job(args):
    import time
    bench, name, corner_name, nl, copy = args
    cell = spec.load(name)
    corner = spice.CORNERS[corner_name]
    t0 = time.perf_counter()
    if bench == "constraint":
        result = constraint_copy(cell, Path(nl), corner, tuple(copy))
    else:
        result = {"timing": timing, "pulse": pulses_and_leakage}[bench](cell, Path(nl), corner)
    return result, time.perf_counter() - t0


def run_all(names: list[str], corner_names: list[str], netlists: dict[str, Path], workers: int | None = None,
            quiet: bool = False) -> dict:
    """(cell, corner) -> {timing, constraints, pulse}; the benches side by side over the cores,
    cached ones read without starting a simulator. Setup and hold run a job per copy (kind,
    history, D slew), gathered by constraints() from their caches."""
    # the longest benches first (timing 16-240 s on 8 cores, pulse 16-100 s; a constraint copy's
    # search tens of seconds), so that on few cores no long bench starts last while the others
    # idle; the results are keyed by (cell, corner, bench), so the order changes no number
    jobs = [(b, n, c, str(netlists[n]), None) for b in ("timing", "pulse") for c in corner_names for n in names]
    jobs += [("constraint", n, c, str(netlists[n]), copy) for c in corner_names for n in names
             for copy in _constraint_copies(CONSTRAINT_SLEWS_NS)]
    from .flow import record_time
    out: dict = {}
    seconds: dict[str, float] = {}
    with ProcessPoolExecutor(max_workers=workers or tech.cores()) as pool:
        futures = {pool.submit(_job, j): j for j in jobs}
        for k, fut in enumerate(as_completed(futures), 1):
            b, n, c, _nl, copy = futures[fut]
            result, secs = fut.result()
            if b != "constraint":
                out.setdefault((n, c), {})[b] = result
            seconds[n] = seconds.get(n, 0.0) + secs
            if not quiet:
                what = b if copy is None else f"{copy[0]} {copy[1]} D {copy[3]:g} ns"
                print(f"  [{k}/{len(jobs)}] {c} {n} {what} ({secs:.0f} s)", flush=True)
    for n in names:   # every copy is cached now: read back, no simulator started
        for c in corner_names:
            out[(n, c)]["constraints"] = constraints(spec.load(n), Path(netlists[n]), spice.CORNERS[c])
    for n, secs in seconds.items():
        if secs > 1.0:   # simulated, not read from the cache
            record_time(n, "liberty", secs)
    return out
