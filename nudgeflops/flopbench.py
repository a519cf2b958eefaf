"""ngspice benches for a rising-edge D flip-flop (pins D, CLK, Q, VPWR, VGND, VPB, VNB) on a
Magic-extracted netlist with parasitic capacitance, proven on the kit's sky130_fd_sc_hd__dfxtp_1.

Every measurement writes its deck (and ngspice's log) into the given workdir, so a designer can
rerun it by hand with ``ngspice -b deck.sp``. Results are in ps, fF, fJ and nW.

Conventions of every bench:
- The stated slew is 10-90 %; a source ramps 0-100 % in slew / 0.8, centred on the time stated.
- VPB is tied to VPWR and VNB to VGND (as a row's taps tie them); Q drives load_ff to ground.
- The flop's power-up state is unknown: each bench first captures a known value on a first
  clock edge (at T1) and measures on later edges only (``.meas ... TD=``).
- ngspice links OpenMP; each run is started with OMP_NUM_THREADS=1 so that one ngspice per core
  can run side by side (four runs at once with its default threads took 2.5x longer each than
  with one thread: the threads fight for the same cores).

    python -m nudgeflops.flopbench [tt|ss]
"""
from __future__ import annotations

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import flow, magic, tech
from .flow import BUILD
from . import spice
from .spice import CORNERS, Corner, SimError, header, measures

KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
# ngspice's step cap and error control in every bench here: a tight truncation-error tolerance
# (trtol 1, default 7) resolves the edges, the cap only bounds the quiet stretches. Against the
# caps of 5 ps (1 ps for the CLK charge) this took the kit's dfxtp_1 benches from about 300 s to
# about 60 s of CPU and moved no figure by more than 1 %.
STEP_PS = 20
TRAN_OPTIONS = ".option trtol=1\n"
T1 = 300.0           # ps: 50 % of the first (state-setting) rising clock edge
WORKERS = tech.cores()


# --- the kit cell ----------------------------------------------------------------------------
def kit_mag_dir() -> Path:
    return tech.kit("libs.ref", "sky130_fd_sc_hd", "mag")


def kit_cell_netlist(cell: str = KIT_CELL) -> Path:
    """Extract a kit cell from its .mag with every parasitic capacitance (C, no R) into
    build/kit/<cell>/; skipped when the netlist was extracted from the same .mag by the same
    extraction code (flow.cached: a key of both, never file times)."""
    mag = kit_mag_dir() / f"{cell}.mag"
    if not mag.is_file():
        raise SimError(f"the kit has no {mag}")
    workdir = BUILD / "kit" / cell
    out = workdir / f"{cell}.pex.spice"
    flow.cached("kit_pex", cell, flow._hash(mag), [out],
                lambda: magic.extract(cell, workdir, [kit_mag_dir()], out, parasitics=True))
    return out


# --- running ngspice -------------------------------------------------------------------------
def run(deck: str, workdir: Path, name: str, timeout_s: int = 1800) -> str:
    """spice.run with failed .meas allowed (a sweep expects some)."""
    return spice.run(deck, workdir, name, timeout_s, measures_may_fail=True)


def run_many(jobs: list[tuple[str, Path, str]]) -> list[str]:
    """Independent decks side by side, one ngspice per core; logs in the order given."""
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        return list(pool.map(lambda j: run(*j), jobs))


# --- deck pieces -----------------------------------------------------------------------------
def _ramp(slew_ps: float) -> float:
    return slew_ps / 0.8


ERR_LOAD_FF = 5.0   # a flagging flop's ERR drives this (as Q drives load_ff) in every bench


def flop(netlist: Path, cell: str, name: str, d: str, clk: str, q: str, vpwr: str = "vpwr") -> str:
    """One X line, nets in the .subckt's own port order; a flagging flop's ERR gets its own
    node with ERR_LOAD_FF on it, so its switching is in the energy like Q's."""
    nets = {"VPWR": vpwr, "VPB": vpwr, "VGND": "0", "VNB": "0", "D": d, "CLK": clk, "Q": q}
    ports = magic.subckt_ports(netlist, cell)
    extra = ""
    if "ERR" in ports:
        nets["ERR"] = f"err_{name}"
        extra = f"Cerr_{name} err_{name} 0 {ERR_LOAD_FF:g}f\n"
    missing = [p for p in ports if p not in nets]
    if missing:
        raise SimError(f"{cell}: no net for port(s) {missing}; a flop bench knows {sorted(nets)}")
    return f"X{name} {' '.join(nets[p] for p in ports)} {cell}\n" + extra


def clock(name: str, node: str, period_ps: float, slew_ps: float) -> str:
    """Square clock, rising 50 % points at T1 + k * period, falling at half a period later."""
    r = _ramp(slew_ps)
    return (f"{name} {node} 0 PULSE(0 {{vdd}} {T1 - r / 2:g}p {r:g}p {r:g}p "
            f"{period_ps / 2 - r:g}p {period_ps:g}p)\n")


def data(name: str, node: str, v0: int, edges: list[float], slew_ps: float) -> str:
    """Data source starting at v0 and toggling with its 50 % point at each time of ``edges``."""
    r = _ramp(slew_ps)
    pts, v = [f"0 '{v0}*vdd'"], v0
    for t in sorted(edges):
        pts += [f"{t - r / 2:g}p '{v}*vdd'", f"{t + r / 2:g}p '{1 - v}*vdd'"]
        v = 1 - v
    return f"{name} {node} 0 PWL({' '.join(pts)})\n"


# --- clock to Q ------------------------------------------------------------------------------
def clk_to_q(netlist: Path, cell: str, corner: Corner, workdir: Path, clk_slew_ps: float = 100,
             load_ff: float = 5, d_slew_ps: float = 100, period_ps: float = 2000) -> dict:
    """50 % CLK rising to 50 % Q, Q rising (second edge) and falling (third edge). D changes
    half a period before each edge; the first edge captures D=0."""
    p = period_ps
    t2, t3 = T1 + p, T1 + 2 * p
    half = corner.vdd / 2
    deck = header(corner, netlist, f"{cell} clock to Q") + \
        flop(netlist, cell, "dut", "d", "clk", "q") + f"""
Vdd vpwr 0 {{vdd}}
{clock('Vclk', 'clk', p, clk_slew_ps)}{data('Vd', 'd', 0, [T1 + p / 2, T1 + 1.5 * p], d_slew_ps)}Cload q 0 {load_ff}f
{TRAN_OPTIONS}.tran {STEP_PS}p {t3 + p / 2:g}p
* edge 1 at {T1:g} ps captures D=0; edge 2 at {t2:g} ps captures 1, edge 3 at {t3:g} ps 0
.meas tran tcq_rise TRIG AT={t2:g}p TARG v(q) VAL={half:g} RISE=1 TD={t2:g}p
.meas tran tcq_fall TRIG AT={t3:g}p TARG v(q) VAL={half:g} FALL=1 TD={t3:g}p
.end
"""
    m = measures(run(deck, workdir, f"clk_to_q_{corner.name}"))
    if "tcq_rise" not in m or "tcq_fall" not in m:
        raise SimError(f"{cell}: Q did not switch in the clock-to-Q bench; see {workdir}")
    return {"rise_ps": m["tcq_rise"] * 1e12, "fall_ps": m["tcq_fall"] * 1e12}


# --- setup and hold --------------------------------------------------------------------------
# Each constraint is found on an axis x (ps) on which large x passes: for setup, how long
# before the clock edge D changes; for hold, how long after the edge D may change back
# (negative: before it). A deck holds one flop per x value, plus a relaxed copy (x = RELAXED_PS)
# whose clock-to-Q is the reference; all share one ideal clock. A copy passes if Q ends at the
# value captured and its clock-to-Q is within 10 % of the relaxed copy's; the constraint is
# the smallest x above which every copy passes.
# D's change this long before the edge is the relaxed reference: past the canary's delay line
# (about 1 ns at ss) as well as any flop's setup
RELAXED_PS = 2000.0
PUSHOUT = 0.10
KINDS = {  # kind: (D and Q before edge 2, the Q transition edge 2 makes)
    "setup_rise": (0, "RISE"), "setup_fall": (1, "FALL"),
    "hold_rise": (1, "FALL"), "hold_fall": (0, "RISE"),
}


def constraint_deck(netlist: Path, cell: str, corner: Corner, kind: str, xs: list[float],
                    clk_slew_ps: float = 100, load_ff: float = 5, d_slew_ps: float = 100,
                    after_ps: float = 1200) -> str:
    """One copy of the flop per x; edge 1 (T1) captures D=v0, edge 2 (t2) must capture 1-v0.
    Setup copies: D changes to 1-v0 x ps before edge 2. Hold copies: D changes to 1-v0
    RELAXED_PS before edge 2 and back to v0 x ps after it (D's last change is the one named)."""
    v0, qedge = KINDS[kind]
    t2 = T1 + RELAXED_PS + 500          # edge 1 lies 500 ps before any D change
    stop = t2 + after_ps
    if stop >= 2 * t2 - T1 - _ramp(clk_slew_ps) / 2:
        raise ValueError(f"after_ps={after_ps:g} reaches the third clock edge at {2 * t2 - T1:g} ps")
    half = corner.vdd / 2
    what = (f"D changes to {1 - v0} x_k ps before edge 2" if kind.startswith("setup") else
            f"D changes to {1 - v0} {RELAXED_PS:g} ps before edge 2 and back to {v0} x_k ps after it")
    lines = [header(corner, netlist, f"{cell} {kind.replace('_', ' ')} sweep"),
             f"* edge 1 at {T1:g} ps captures D={v0}; edge 2 at {t2:g} ps must capture D={1 - v0}\n",
             f"* copy k: {what}\n",
             "Vdd vpwr 0 {vdd}\n", clock("Vclk", "clk", t2 - T1, clk_slew_ps)]
    meas = []
    for k, x in enumerate([RELAXED_PS] + list(xs)):
        tag = "ref" if k == 0 else str(k)
        edges = [t2 - x] if kind.startswith("setup") else [t2 - RELAXED_PS, t2 + x]
        lines += [f"* x_{tag} = {x:.6g} ps\n",
                  data(f"Vd_{tag}", f"d_{tag}", v0, edges, d_slew_ps),
                  flop(netlist, cell, f"dut_{tag}", f"d_{tag}", "clk", f"q_{tag}"),
                  f"Cload_{tag} q_{tag} 0 {load_ff}f\n"]
        meas += [f".meas tran tcq_{tag} TRIG AT={t2:g}p TARG v(q_{tag}) VAL={half:g} {qedge}=1 TD={t2:g}p\n",
                 f".meas tran qend_{tag} FIND v(q_{tag}) AT={stop - 1:g}p\n"]
    return "".join(lines + [TRAN_OPTIONS, f".tran {STEP_PS}p {stop:g}p\n"] + meas + [".end\n"])


def _sweep_results(log: str, n: int, q_end: int, vdd: float) -> tuple[float, list[float | None]]:
    """(relaxed clock-to-Q, clock-to-Q of each copy or None where Q ended wrong), in ps."""
    m = measures(log)

    def tcq(tag: str) -> float | None:
        if f"tcq_{tag}" not in m or f"qend_{tag}" not in m:
            return None
        if (m[f"qend_{tag}"] > vdd / 2) != bool(q_end):
            return None
        return m[f"tcq_{tag}"] * 1e12

    ref = tcq("ref")
    if ref is None:
        raise SimError("the relaxed copy of a constraint sweep did not capture")
    return ref, [tcq(str(k + 1)) for k in range(n)]


def _boundary(xs: list[float], tcqs: list[float | None], limit: float) -> tuple[int, int] | None:
    """Indices (last failing, first passing) of the boundary above which every x passes."""
    ok = [t is not None and t <= limit for t in tcqs]
    if not ok[-1] or ok[0]:
        return None
    k = len(xs) - 1
    while ok[k - 1]:
        k -= 1
    return k - 1, k


def _widened(netlist, cell, corner, workdir, k, xs, tcqs, limit, clk_slew_ps, load_ff, d_slew_ps,
             after_ps, tries: int = 3):
    """Where the first sweep's largest time still pushes clock-to-Q out (a flop whose inner
    nodes still switch that long after D, such as a canary's delay line kicking its master),
    the sweep goes on above it, a window's width at a time, until the largest time passes: the
    constraint is the last push-out, wherever it lies, never a boundary picked inside a sweep
    that did not settle."""
    points = len(xs)
    for t in range(tries):
        ok = [v is not None and v <= limit for v in tcqs]
        if ok[-1] or ok[0] or not any(v is not None for v in tcqs):
            break
        span = min(xs[-1] - xs[0], RELAXED_PS - 100 - xs[-1])   # the reference stays the most relaxed
        if span <= 0:
            break
        more = [xs[-1] + span * (i + 1) / points for i in range(points)]
        log = run_many([(constraint_deck(netlist, cell, corner, k, more, clk_slew_ps, load_ff, d_slew_ps,
                                         after_ps), workdir / k, f"{k}_wide{t + 1}_{corner.name}")])[0]
        _ref, more_tcqs = _sweep_results(log, len(more), 1 - KINDS[k][0], corner.vdd)
        xs, tcqs = xs + more, tcqs + more_tcqs
        pair = _boundary(xs, tcqs, limit)
        if pair is not None:
            return pair, xs, tcqs
    return None, xs, tcqs


def setup_hold(netlist: Path, cell: str, corner: Corner, workdir: Path, clk_slew_ps: float = 100,
               load_ff: float = 5, d_slew_ps: float = 100,
               window_ps: tuple[float, float] = (-400.0, 700.0), points: int = 12,
               rounds: int = 2, capture_rounds: int = 3, after_ps: float = 1200) -> dict:
    """Setup and hold for D rising and falling (ps): the D-to-CLK time at which clock-to-Q
    pushes out by 10 % over its relaxed value. Each round is four decks run side by side (one
    per constraint), each sweeping ``points`` copies evenly over the bracket found by the round
    before (first: window_ps); the answer is interpolated linearly in clock-to-Q between the
    last failing and first passing copy. The bracket shrinks by points+1 per round: 1100 ps /
    13 / 13 = 6.5 ps at 12 x 2. Where the failing copy ended wrong (D not captured at all, so
    there is no clock-to-Q to interpolate in: the flop fails abruptly, before its clock-to-Q has
    grown by 10 %), the answer is the passing copy, and that constraint gets rounds up to
    ``capture_rounds`` in all (1100 / 13^3 = 0.5 ps): after two, the passing copy stood up to
    6.5 ps above where capture fails (sized dffsl_1, falling D: 23.1 ps reported, 18 ps still
    captured with clock-to-Q 5 % over the relaxed one, 16 ps not captured)."""
    brackets = {k: window_ps for k in KINDS}
    ends: dict[str, tuple[float | None, float | None]] = {}   # clock-to-Q at each bracket end
    result: dict[str, float] = {}
    for r in range(max(rounds, capture_rounds)):
        # past ``rounds``, only the constraints whose boundary is a capture failure go on
        todo = list(KINDS) if r < rounds else [k for k in KINDS if ends[k][0] is None]
        if not todo:
            break
        grids = {}
        for k, (lo, hi) in ((k, brackets[k]) for k in todo):
            if r == 0:   # the window's ends included
                grids[k] = [lo + (hi - lo) * i / (points - 1) for i in range(points)]
            else:        # strictly inside the bracket, whose ends were simulated already
                grids[k] = [lo + (hi - lo) * (i + 1) / (points + 1) for i in range(points)]
        jobs = [(constraint_deck(netlist, cell, corner, k, grids[k], clk_slew_ps, load_ff, d_slew_ps,
                                 after_ps),
                 workdir / k, f"{k}_{r + 1}_{corner.name}") for k in todo]   # a run folder each
        for k, log in zip(todo, run_many(jobs)):
            xs, q_end = grids[k], 1 - KINDS[k][0]
            ref, tcqs = _sweep_results(log, len(xs), q_end, corner.vdd)
            if r > 0:   # the bracket's ends are known from the round before
                xs = [brackets[k][0]] + xs + [brackets[k][1]]
                tcqs = [ends[k][0]] + tcqs + [ends[k][1]]
            limit = ref * (1 + PUSHOUT)
            pair = _boundary(xs, tcqs, limit)
            if pair is None and r == 0:
                pair, xs, tcqs = _widened(netlist, cell, corner, workdir, k, xs, tcqs, limit,
                                          clk_slew_ps, load_ff, d_slew_ps, after_ps)
            if pair is None:
                raise SimError(f"{cell} {k}: no pass/fail boundary inside {xs[0]:g}..{xs[-1]:g} ps "
                               f"(round {r + 1}); see {workdir}")
            i, j = pair
            brackets[k] = (xs[i], xs[j])
            ends[k] = (tcqs[i], tcqs[j])
            if tcqs[i] is None:
                result[f"{k}_ps"] = xs[j]
            else:
                result[f"{k}_ps"] = xs[i] + (xs[j] - xs[i]) * (tcqs[i] - limit) / (tcqs[i] - tcqs[j])
    return {f"{k}_ps": result[f"{k}_ps"] for k in KINDS}


# --- clock pin capacitance -------------------------------------------------------------------
def clk_cap(netlist: Path, cell: str, corner: Corner, workdir: Path, clk_slew_ps: float = 100,
            load_ff: float = 5, period_ps: float = 2000, settled_ps: float = 800) -> dict:
    """CLK pin capacitance (fF) = charge drawn from (rise) or returned to (fall) the CLK source
    over the edge, its ramp from 0 to 100 %, divided by VDD. D is held at 0, so after the
    first edge the flop does not switch; the second rising and the following falling edge count.
    Also given: the charge until settled_ps after the ramp (*_settled_ff), which adds the
    Miller charge of the clock inverters' outputs switching after the ramp."""
    p, r = period_ps, _ramp(clk_slew_ps)
    t_rise, t_fall = T1 + p, T1 + 1.5 * p
    deck = header(corner, netlist, f"{cell} CLK pin capacitance") + \
        flop(netlist, cell, "dut", "d", "clk", "q") + f"""
Vdd vpwr 0 {{vdd}}
Vd d 0 0
{clock('Vclk', 'clk', p, clk_slew_ps)}Cload q 0 {load_ff}f
{TRAN_OPTIONS}.tran {STEP_PS}p {T1 + 2 * p:g}p
* charge into the CLK pin = -integral of i(Vclk) (ngspice counts current into the + node)
.meas tran q_rise INTEG i(Vclk) FROM={t_rise - r / 2:g}p TO={t_rise + r / 2:g}p
.meas tran q_fall INTEG i(Vclk) FROM={t_fall - r / 2:g}p TO={t_fall + r / 2:g}p
.meas tran q_rise_settled INTEG i(Vclk) FROM={t_rise - r / 2:g}p TO={t_rise + r / 2 + settled_ps:g}p
.meas tran q_fall_settled INTEG i(Vclk) FROM={t_fall - r / 2:g}p TO={t_fall + r / 2 + settled_ps:g}p
.meas tran q_max MAX v(q) FROM={T1 + p / 2:g}p TO={T1 + 2 * p:g}p
.end
"""
    m = measures(run(deck, workdir, f"clk_cap_{corner.name}"))
    if m["q_max"] > 0.1 * corner.vdd:
        raise SimError(f"{cell}: Q moved in the CLK capacitance bench; see {workdir}")
    ff = 1e15 / corner.vdd
    return {"rise_ff": -m["q_rise"] * ff, "fall_ff": m["q_fall"] * ff,
            "rise_settled_ff": -m["q_rise_settled"] * ff, "fall_settled_ff": m["q_fall_settled"] * ff}


# --- energy per cycle ------------------------------------------------------------------------
def energy_per_cycle(netlist: Path, cell: str, corner: Corner, workdir: Path, clk_slew_ps: float = 100,
                     load_ff: float = 5, d_slew_ps: float = 100, period_ps: float = 2000,
                     cycles: int = 8) -> dict:
    """Energy per clock cycle at period_ps, averaged over ``cycles`` cycles after two settling
    cycles: one flop with D held at 0 (idle), one with D toggling every cycle (its change at the
    falling clock edge, so Q toggles every cycle and charges load_ff every other one).
    d_idle_fj / d_toggle_fj: the energy drawn from VPWR (VPB included) only, the Q load's
    charge included. Given apart: *_clk_fj and d_toggle_d_fj, VDD x the charge the CLK and D
    pins draw while pulled up, i.e. what the drivers of those pins take from their supply
    (an ideal source's own net energy is almost nil: it takes back on the falling edge what
    it gave on the rising one)."""
    p = period_ps
    t0 = T1 + 2 * p - p / 4            # window start: a quarter period before edge 3
    t_end = t0 + cycles * p
    stop = t_end + p / 4
    toggles = [T1 + p / 2 + k * p for k in range(int(stop // p) + 1) if T1 + p / 2 + k * p < stop - p / 8]
    deck = header(corner, netlist, f"{cell} energy per cycle at {p:g} ps") + f"""
* one clock source; a 0 V source into each flop's CLK pin senses its own current
{clock('Vclk', 'clk', p, clk_slew_ps)}
* idle: D held at 0
Vdd_idle vpwr_idle 0 {{vdd}}
Vclk_idle clk clk_idle 0
Vd_idle d_idle 0 0
""" + flop(netlist, cell, "idle", "d_idle", "clk_idle", "q_idle", "vpwr_idle") + f"""Cload_idle q_idle 0 {load_ff}f
* toggle: D changes at every falling clock edge
Vdd_tog vpwr_tog 0 {{vdd}}
Vclk_tog clk clk_tog 0
{data('Vd_tog', 'd_tog', 0, toggles, d_slew_ps)}""" + \
        flop(netlist, cell, "tog", "d_tog", "clk_tog", "q_tog", "vpwr_tog") + f"""Cload_tog q_tog 0 {load_ff}f
{TRAN_OPTIONS}.tran {STEP_PS}p {stop:g}p
.control
run
let p_vpwr_idle = -v(vpwr_idle) * i(Vdd_idle)
let p_vpwr_tog = -v(vpwr_tog) * i(Vdd_tog)
* CLK and D: the charge each pin draws while its source pulls it up (what a driver would take
* from its own supply), times VDD
let i_clk_idle = (i(Vclk_idle) + abs(i(Vclk_idle))) / 2 * {corner.vdd}
let i_clk_tog = (i(Vclk_tog) + abs(i(Vclk_tog))) / 2 * {corner.vdd}
let i_d_tog = (abs(i(Vd_tog)) - i(Vd_tog)) / 2 * {corner.vdd}
meas tran e_vpwr_idle INTEG p_vpwr_idle FROM={t0:g}p TO={t_end:g}p
meas tran e_vpwr_tog INTEG p_vpwr_tog FROM={t0:g}p TO={t_end:g}p
meas tran e_clk_idle INTEG i_clk_idle FROM={t0:g}p TO={t_end:g}p
meas tran e_clk_tog INTEG i_clk_tog FROM={t0:g}p TO={t_end:g}p
meas tran e_d_tog INTEG i_d_tog FROM={t0:g}p TO={t_end:g}p
meas tran q_tog_swing PP v(q_tog) FROM={t0:g}p TO={t_end:g}p
meas tran q_idle_swing PP v(q_idle) FROM={t0:g}p TO={t_end:g}p
.endc
.end
"""
    m = measures(run(deck, workdir, f"energy_{corner.name}"))
    if m["q_tog_swing"] < 0.9 * corner.vdd or m["q_idle_swing"] > 0.1 * corner.vdd:
        raise SimError(f"{cell}: Q did not behave in the energy bench; see {workdir}")
    fj = 1e15 / cycles
    return {"d_idle_fj": m["e_vpwr_idle"] * fj, "d_toggle_fj": m["e_vpwr_tog"] * fj,
            "d_idle_clk_fj": m["e_clk_idle"] * fj, "d_toggle_clk_fj": m["e_clk_tog"] * fj,
            "d_toggle_d_fj": m["e_d_tog"] * fj, "period_ps": p}


# --- leakage ---------------------------------------------------------------------------------
def _settled_nodes(raw: Path) -> dict[str, float]:
    """The last time point of an ASCII rawfile: {node name: volts} of every node voltage."""
    head, _, values = raw.read_text().partition("Values:")
    variables = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+(\S+)\s*$", head.split("Variables:", 1)[1])
    last = values.split()[-len(variables):]   # a point is its index, then one value a variable
    return {name.removeprefix("v(").removesuffix(")"): float(v.split(",")[0])
            for (name, kind), v in zip(variables, last) if kind == "voltage"}


def leakage(netlist: Path, cell: str, corner: Corner, workdir: Path, clk_slew_ps: float = 100,
            load_ff: float = 5, gmin: float = 1e-15) -> dict:
    """Static power VPWR current x VDD (VPB included) from a .op with gmin=1e-15, CLK low and D
    equal to the stored value, for Q=0 and Q=1 (two flops, each with its own supply).

    A latch has a third DC solution, halfway, that draws a crowbar current, and a .op left to
    itself may find it (a shadow latch closed while CLK is low did). So the state is made
    first: a transient clocks D in and brings CLK low again, and every node's settled voltage
    is the .op's .nodeset; Q is checked after the .op."""
    flops = """Vdd_q0 vpwr_q0 0 {vdd}
Vd_q0 d_q0 0 0
""" + flop(netlist, cell, "q0", "d_q0", "clk", "q_q0", "vpwr_q0") + f"""Cload_q0 q_q0 0 {load_ff}f
Vdd_q1 vpwr_q1 0 {{vdd}}
Vd_q1 d_q1 0 {{vdd}}
""" + flop(netlist, cell, "q1", "d_q1", "clk", "q_q1", "vpwr_q1") + f"""Cload_q1 q_q1 0 {load_ff}f
"""
    ramp = _ramp(clk_slew_ps)
    workdir.mkdir(parents=True, exist_ok=True)
    raw = (workdir / f"leakage_state_{corner.name}.raw").resolve()
    state_deck = header(corner, netlist, f"{cell} leakage: the state clocked in") + f"""
Vclk clk 0 PULSE(0 {{vdd}} 1n {ramp:g}p {ramp:g}p 1n 10n)
""" + flops + f""".control
set filetype=ascii
tran 10p 4n
write {raw}
.endc
.end
"""
    run(state_deck, workdir, f"leakage_state_{corner.name}")
    settled = _settled_nodes(raw)
    raw.unlink()   # the state is in the .op deck; the waveform is not kept
    sets = [f"v({name})={v:.4g}" for name, v in sorted(settled.items())
            if re.fullmatch(r"[A-Za-z_][\w.#]*", name) and name not in ("clk",)]
    deck = header(corner, netlist, f"{cell} leakage") + f"""
.option gmin={gmin:g}
Vclk clk 0 0
""" + flops + "* the state the transient clocked in, node by node\n" + \
        "".join(f".nodeset {' '.join(sets[k:k + 8])}\n" for k in range(0, len(sets), 8)) + """.control
op
let leak_q0 = -i(Vdd_q0) * v(vpwr_q0)
let leak_q1 = -i(Vdd_q1) * v(vpwr_q1)
let vq_q0 = v(q_q0)
let vq_q1 = v(q_q1)
print leak_q0 leak_q1 vq_q0 vq_q1
.endc
.end
"""
    m = measures(run(deck, workdir, f"leakage_{corner.name}"))
    if m["vq_q0"] > 0.1 * corner.vdd or m["vq_q1"] < 0.9 * corner.vdd:
        raise SimError(f"{cell}: the leakage bench did not hold the states asked for; see {workdir}")
    return {"q0_nw": m["leak_q0"] * 1e9, "q1_nw": m["leak_q1"] * 1e9}


# --- everything ------------------------------------------------------------------------------
def all_figures(netlist: Path, cell: str, corner: Corner, workdir: Path, **kw) -> dict:
    """All benches at one corner: setup/hold (its decks side by side), then the other four
    benches side by side. Adds "seconds": wall time of each."""
    common = {k: v for k, v in kw.items() if k in ("clk_slew_ps", "load_ff")}
    figures, seconds = {}, {}
    t = time.perf_counter()
    figures["setup_hold"] = setup_hold(netlist, cell, corner, workdir / "setup_hold", **common)
    seconds["setup_hold"] = time.perf_counter() - t
    benches = {"clk_to_q": clk_to_q, "clk_cap": clk_cap, "energy": energy_per_cycle, "leakage": leakage}

    def timed(item):
        name, fn = item
        t0 = time.perf_counter()
        value = fn(netlist, cell, corner, workdir / name, **common)   # a run folder per bench
        return name, value, time.perf_counter() - t0

    with ThreadPoolExecutor(max_workers=min(WORKERS, len(benches))) as pool:
        for name, value, s in pool.map(timed, benches.items()):
            figures[name], seconds[name] = value, s
    figures["seconds"] = seconds
    return figures


ROWS = [("clk-to-Q rise", "clk_to_q", "rise_ps", "ps"), ("clk-to-Q fall", "clk_to_q", "fall_ps", "ps"),
        ("setup, D rise", "setup_hold", "setup_rise_ps", "ps"),
        ("setup, D fall", "setup_hold", "setup_fall_ps", "ps"),
        ("hold, D rise", "setup_hold", "hold_rise_ps", "ps"),
        ("hold, D fall", "setup_hold", "hold_fall_ps", "ps"),
        ("CLK cap rise", "clk_cap", "rise_ff", "fF"), ("CLK cap fall", "clk_cap", "fall_ff", "fF"),
        ("CLK cap rise, settled", "clk_cap", "rise_settled_ff", "fF"),
        ("CLK cap fall, settled", "clk_cap", "fall_settled_ff", "fF"),
        ("energy/cycle, D idle (VPWR)", "energy", "d_idle_fj", "fJ"),
        ("energy/cycle, D toggling (VPWR)", "energy", "d_toggle_fj", "fJ"),
        ("energy/cycle, CLK driver, idle", "energy", "d_idle_clk_fj", "fJ"),
        ("energy/cycle, CLK+D drivers, toggling", "energy", None, "fJ"),
        ("leakage, Q=0", "leakage", "q0_nw", "nW"), ("leakage, Q=1", "leakage", "q1_nw", "nW")]


def markdown(cell: str, results: dict[str, dict]) -> str:
    names = list(results)
    out = [f"{cell}, Magic C-extracted, CLK/D slew 100 ps, Q load 5 fF, energy at 2 ns period\n",
           "| figure | unit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for label, group, key, unit in ROWS:
        vals = []
        for c in names:
            g = results[c][group]
            v = g["d_toggle_clk_fj"] + g["d_toggle_d_fj"] if key is None else g[key]
            vals.append(f"{v:.4g}" if unit == "nW" else f"{v:.1f}" if unit == "ps" else f"{v:.2f}")
        out.append(f"| {label} | {unit} | " + " | ".join(vals) + " |")
    out.append("| wall time | s | " + " | ".join(
        ", ".join(f"{k} {v:.1f}" for k, v in results[c]["seconds"].items()) for c in names) + " |")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    names = argv or ["tt", "ss"]
    unknown = [n for n in names if n not in CORNERS]
    if unknown:
        print(f"unknown corner(s) {unknown}; choose from {sorted(CORNERS)}", file=sys.stderr)
        return 2
    netlist = kit_cell_netlist(KIT_CELL)
    results = {}
    for n in names:
        results[n] = all_figures(netlist, KIT_CELL, CORNERS[n], BUILD / "kit" / KIT_CELL / f"bench_{n}")
    print(markdown(KIT_CELL, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
