"""Issue 45: every entry type of every cell of the Liberty, tt and ss, against a simulation that
shares no bench or measuring code with the characterization (nudgeflops/liberty.py, flopchar.py).

The decks are written here from the conventions the Liberty header states: delays 50 %-50 %,
transitions 20 %-80 %, a linear rail-to-rail input ramp lasting slew/0.6; internal power = the
energy drawn from VPWR over the edge less C_load*VDD^2/2 (a flop's Q: less an idle edge's energy
too; its CLK: an idle edge's energy); pin capacitance = the charge the input source delivers
during its ramp / VDD; leakage = VDD * I(VPWR) in each state with gmin 1e-15. tests/indep.py runs
them (ngspice -b, one thread, a folder each). The Liberty is read by a reader of this file's own
(text spans and numbers), not liberty.py's.

What is checked where (each at tt and ss unless told):
- here, from one bench per cell and corner: the inverters' delays and transitions (a table point
  and an off-grid point), internal power (two points), pin capacitances, max_transition,
  max_capacitance, leakage per state and cell_leakage_power; conb_1's outputs and leakage; the
  tap's and fills' leakage; each flop's CLK and D capacitances, CLK internal power, Q internal power
  (two loads), Q's and ERR's max_transition, the ERR arcs (D->ERR and the CLK edge that clears it),
  leakage per (CLK, D, Q) state and cell_leakage_power; min_pulse_width (high and low pulse,
  each side of the table value, CLK slew 0.01 ns).
- tests/test_d_history.py: the flops' CLK->Q delays and transitions in both D histories (tt, ss);
  setup and hold for D rising and falling at (0.5 ns, 0.5 ns) (tt, ss) and hold at (1.5, 1.5) (tt).
- not by simulation: area, against the SIZE Magic writes into each cell's LEF; the input pins'
  max_transition (the largest slew index) and the outputs' max_capacitance (the largest load
  index), against the tables' own indices.

Each planted fault (a copy of the regenerated Liberty with one entry halved, two edges exchanged,
or the smaller value where the larger belongs) must be named by the check. The case of the issue
(tests/fixtures/c-lib-entries, a copy of ../shared/cases/c-lib-entries) must fail, naming its entries.
"""
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from indep import header, instance, pwl, ramp_ns, run_ngspice, subckt_ports, tran
from libtext import _numbers, at, attr_span, groups, locate, table
from nudgeflops import flopchar, flow, liberty, spec, spice, tech

INVERTERS = ["nudge_sc__clkinv_1", "nudge_sc__clkinv_2", "nudge_sc__clkinv_4"]
FLOPS = ["nudge_sc__dff_1", "nudge_sc__dffsl_1", "nudge_sc__dfftd_1", "nudge_sc__dffcn_1"]
STATIC = ["nudge_sc__conb_1", "nudge_sc__tap_1", "nudge_sc__fill_4", "nudge_sc__fill_8"]
CORNERS = ["tt", "ss"]
CASE = Path(__file__).parent / "fixtures" / "c-lib-entries"
GMIN = 1e-15              # the Liberty header's leakage gmin
LEAK_FLOOR_NW = 1e-6      # the header: values under 1e-6 nW are written as 0

# Tolerances (relative). Delays on a table point: no interpolation, and this bench and the
# characterization differ only in their step control. Off the grid: README's 10 % for an arc
# re-simulated between the indices. Every tolerance here is under 25 %, so a value halved or
# doubled is always outside it.
TOL = {"delay": 0.05, "delay_off_grid": 0.10, "transition": 0.10, "capacitance": 0.05, "power": 0.10,
       "leakage": 0.10}


# --- an entry: where it is in the Liberty, and what the bench gave --------------------------------
@dataclass
class Entry:
    cell: str
    where: tuple          # path to the group (locate)
    quantity: str         # a table's name (a value at point) or a simple attribute's
    point: tuple | None   # (slew,) or (slew, load) for a table; None for an attribute
    sim: float | None     # the independent bench's value (Liberty units: ns, pF, pJ, nW); None: the
                          # Liberty must not hold the entry (a cell with no device has no leakage)
    tol: float            # relative; None: the Liberty value must be exactly 0 and the bench's under the floor
    kind: str             # the entry type (for the planted faults)

    @property
    def name(self) -> str:
        path = "/".join(" ".join(str(s) for s in step) for step in self.where)
        pt = "" if self.point is None else " at (" + ", ".join(f"{v:g}" for v in self.point) + ")"
        return f"{self.cell} {path} {self.quantity}{pt}".replace("  ", " ")

    def value(self, text: str) -> float:
        span = locate(text, self.cell, self.where)
        if self.point is None:
            a, b = attr_span(text, span, self.quantity)
            return float(text[a:b])
        return at(table(text, span, self.quantity), self.point)


def problems(text: str, entries: list["Entry"]) -> list[str]:
    """Every entry whose Liberty value is not within its tolerance of the bench's, by name; an
    entry the text does not hold, or holds garbled, is a problem too (never a pass)."""
    bad = []
    for e in entries:
        try:
            v = e.value(text)
        except (LookupError, ValueError, IndexError) as exc:
            if e.sim is not None:
                bad.append(f"{e.name}: not read ({exc})")
            continue
        if e.sim is None:
            bad.append(f"{e.name}: Liberty {v:.6g}, but the cell has no device to draw it")
            continue
        if e.tol is None:
            if v != 0.0 or abs(e.sim) >= LEAK_FLOOR_NW:
                bad.append(f"{e.name}: Liberty {v:.6g}, bench {e.sim:.6g} (0 only under {LEAK_FLOOR_NW:g})")
        elif e.sim == 0 or abs(v / e.sim - 1) > e.tol:
            bad.append(f"{e.name}: Liberty {v:.6g}, bench {e.sim:.6g} (tolerance {e.tol:.0%})")
    return bad


AREA_TOL = 1e-4   # the Liberty writes 10 decimals, the LEF 3: both exact for widths on the 0.46 um site


def area_entry(cell: str) -> Entry:
    """The cell's area: the SIZE Magic wrote into the cell's LEF (its boundary), width x height."""
    lef = flow.built(cell)["lef"].read_text()
    m = re.search(r"(?m)^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef)
    assert m, f"{cell}: no SIZE in its LEF"
    return Entry(cell, (), "area", None, float(m.group(1)) * float(m.group(2)), AREA_TOL, "area")


# --- benches --------------------------------------------------------------------------------------
def energy_pj(m: dict, name: str, vdd: float) -> float:
    """Energy drawn from a supply source over a .meas INTEG of its current (A*s), in pJ."""
    return -m[name] * vdd * 1e12


def inverter_bench(cell: str, corner: str, folder: Path) -> list[Entry]:
    """One deck: a copy per point, each with its own supply and input; A rises at t1 and falls at
    t2 (50 % points), each followed by a settling time. Points: the table point where the header
    says the pin capacitance is taken (slew and load index 4), an off-grid point, the smallest
    load at slew index 4 (internal power mostly the cell's own), the largest slew and load (the
    largest transition). A leakage .op per input state, gmin 1e-15."""
    c = spice.CORNERS[corner]
    vdd = c.vdd
    nl = flow.built(cell)["pex_spice"]
    ports = subckt_ports(nl, cell)
    slews, loads = liberty.SLEWS, liberty.loads(spec.load(cell))
    pts = {"grid": (slews[3], loads[3]), "off": liberty.off_grid(cell), "small": (slews[3], loads[0]),
           "max": (slews[-1], loads[-1])}
    settle = 10.0 if corner == "tt" else 14.0
    t1 = 1.0 + ramp_ns(slews[-1])
    t2 = t1 + ramp_ns(slews[-1]) + settle
    stop = t2 + ramp_ns(slews[-1]) + settle
    deck = [header(corner, nl, f"{cell}: independent bench of its Liberty entries, {corner}")]
    meas = []
    for k, (name, (slew, load)) in enumerate(pts.items()):
        r = ramp_ns(slew)
        nets = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0", "A": f"a{k}", "Y": f"y{k}"}
        deck += [f"vdd{k} vdd{k} 0 {vdd:g}\n", f"va{k} a{k} 0 {pwl([(t1, 1), (t2, 0)], 0, r, vdd)}\n",
                 f"x{k} {' '.join(nets[p] for p in ports)} {cell}\ncy{k} y{k} 0 {load:g}p\n"]
        for tag, t, a_edge, y_edge, (lo, hi) in (("f", t1, "rise", "fall", (0.8, 0.2)),
                                                  ("r", t2, "fall", "rise", (0.2, 0.8))):
            td = t - r
            meas += [f".meas tran d{tag}{k} trig v(a{k}) val={vdd / 2:g} {a_edge}=1 td={td:.6g}n "
                     f"targ v(y{k}) val={vdd / 2:g} {y_edge}=1 td={td:.6g}n\n",
                     f".meas tran t{tag}{k} trig v(y{k}) val={lo * vdd:g} {y_edge}=1 td={td:.6g}n "
                     f"targ v(y{k}) val={hi * vdd:g} {y_edge}=1 td={td:.6g}n\n",
                     f".meas tran e{tag}{k} integ i(vdd{k}) from={t - r / 2:.6g}n to={t + settle:.6g}n\n",
                     f".meas tran q{tag}{k} integ i(va{k}) from={t - r / 2:.6g}n to={t + r / 2:.6g}n\n",
                     f".meas tran v{tag}{k} find v(y{k}) at={t + settle - 0.01:.6g}n\n"]
        meas.append(f".meas tran vb{k} find v(y{k}) at={t1 - r / 2 - 0.01:.6g}n\n")
    deck += meas + [tran(stop, 2), ".end\n"]
    m = run_ngspice("".join(deck), folder, f"{cell}_{corner}")
    leak = leakage_op(cell, corner, ports, nl, {"!A": {"A": 0}, "A": {"A": 1}}, folder)
    out = []
    t = TOL
    for k, (name, (slew, load)) in enumerate(pts.items()):
        # the function and the sense: Y is high before A rises, low after it, high after A falls
        if not (m[f"vb{k}"] > 0.9 * vdd and m[f"vf{k}"] < 0.1 * vdd and m[f"vr{k}"] > 0.9 * vdd):
            raise AssertionError(f"{cell} {corner} {name}: Y is not !A ({m[f'vb{k}']:.2f}, {m[f'vf{k}']:.2f}, "
                                 f"{m[f'vr{k}']:.2f} V)")
        y = (("pin", "Y"), ("timing", "A", "combinational"))
        pwr = (("pin", "Y"), ("internal_power",))
        if name in ("grid", "off"):
            dt = t["delay"] if name == "grid" else t["delay_off_grid"]
            out += [Entry(cell, y, "cell_rise", (slew, load), m[f"dr{k}"] * 1e9, dt, "delay"),
                    Entry(cell, y, "cell_fall", (slew, load), m[f"df{k}"] * 1e9, dt, "delay"),
                    Entry(cell, y, "rise_transition", (slew, load), m[f"tr{k}"] * 1e9, t["transition"], "transition"),
                    Entry(cell, y, "fall_transition", (slew, load), m[f"tf{k}"] * 1e9, t["transition"], "transition")]
        if name in ("grid", "small"):
            half_cv2 = 0.5 * load * vdd ** 2
            out += [Entry(cell, pwr, "rise_power", (slew, load), energy_pj(m, f"er{k}", vdd) - half_cv2,
                          t["power"], "internal_power"),
                    Entry(cell, pwr, "fall_power", (slew, load), energy_pj(m, f"ef{k}", vdd) - half_cv2,
                          t["power"], "internal_power")]
        if name == "grid":
            rise_pf, fall_pf = -m[f"qf{k}"] / vdd * 1e12, m[f"qr{k}"] / vdd * 1e12   # A rises at t1 (tag f)
            out += [Entry(cell, (("pin", "A"),), "rise_capacitance", None, rise_pf, t["capacitance"], "capacitance"),
                    Entry(cell, (("pin", "A"),), "fall_capacitance", None, fall_pf, t["capacitance"], "capacitance"),
                    Entry(cell, (("pin", "A"),), "capacitance", None, (rise_pf + fall_pf) / 2, t["capacitance"],
                          "capacitance")]
        if name == "max":
            out.append(Entry(cell, (("pin", "Y"),), "max_transition", None, max(m[f"tr{k}"], m[f"tf{k}"]) * 1e9,
                             t["transition"], "max_transition"))
    out += leak_entries(cell, leak)
    return out


def leakage_op(cell: str, corner: str, ports: list[str], nl: Path, states: dict[str, dict[str, int]],
               folder: Path) -> dict[str, float]:
    """VDD * I(VPWR) in nW per named static input state: a copy each with DC inputs, one .op,
    gmin 1e-15 (cells whose state is set by their inputs alone)."""
    vdd = spice.CORNERS[corner].vdd
    deck = [header(corner, nl, f"{cell}: leakage per input state, {corner}"), f".option gmin={GMIN:g}\n"]
    ctl = [".control\nop\n"]
    for k, (when, state) in enumerate(states.items()):
        nets = {p: f"n{k}_{p}" for p in ports}
        nets.update({"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"})
        deck.append(f"vdd{k} vdd{k} 0 {vdd:g}\n")
        for p, v in state.items():
            deck.append(f"v{p}{k} n{k}_{p} 0 {v * vdd:g}\n")
        deck.append(f"x{k} {' '.join(nets[p] for p in ports)} {cell}\n")
        ctl.append(f"let leak{k} = -i(vdd{k}) * {vdd:g} * 1e9\nprint leak{k}\n")
    deck += ctl + [".endc\n.end\n"]
    m = run_ngspice("".join(deck), folder / "leak", f"{cell}_{corner}_leak")
    return {when: m[f"leak{k}"] for k, when in enumerate(states)}


def leak_entries(cell: str, leak: dict[str, float]) -> list[Entry]:
    """leakage_power per state (when more than one) and cell_leakage_power (their mean); a value
    the bench finds under the header's floor must be 0 in the Liberty."""
    def entry(where, quantity, nw):
        tol = None if abs(nw) < LEAK_FLOOR_NW else TOL["leakage"]
        return Entry(cell, where, quantity, None, nw, tol, "leakage")
    out = []
    if len(leak) > 1:
        out += [entry((("leakage_power", when),), "value", nw) for when, nw in leak.items()]
    floored = [nw if nw >= LEAK_FLOOR_NW else 0.0 for nw in leak.values()]
    out.append(entry((), "cell_leakage_power", sum(floored) / len(floored)))
    return out


def static_bench(cell: str, corner: str, folder: Path) -> list[Entry]:
    """conb_1, the tap and the fills: leakage (one .op); conb_1's HI and LO levels (its function)."""
    nl = flow.built(cell)["pex_spice"]
    ports = subckt_ports(nl, cell)
    if not re.search(r"(?im)^[xm]\S*\s", nl.read_text()):   # no transistor: nothing leaks, no entry
        return [Entry(cell, (), "cell_leakage_power", None, None, None, "leakage")]
    leak = leakage_op(cell, corner, ports, nl, {"": {}}, folder)
    if cell == "nudge_sc__conb_1":
        vdd = spice.CORNERS[corner].vdd
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "HI": "hi", "LO": "lo"}
        deck = (header(corner, nl, f"{cell}: its outputs, {corner}") + f"x1 {' '.join(nets[p] for p in ports)} {cell}\n"
                "rhi hi 0 10meg\nrlo lo vdd 10meg\n.control\nop\nlet vhi = v(hi)\nprint vhi\nlet vlo = v(lo)\n"
                "print vlo\n.endc\n.end\n")
        m = run_ngspice(deck, folder / "levels", f"{cell}_{corner}")
        if not (m["vhi"] > 0.9 * vdd and m["vlo"] < 0.1 * vdd):
            raise AssertionError(f"{cell} {corner}: HI {m['vhi']:.3f} V, LO {m['vlo']:.3f} V under 10 MOhm")
    return leak_entries(cell, leak)


# --- the flops --------------------------------------------------------------------------------------
# S: time for Q (and ERR) at the largest load, at the largest slew, to settle after an edge; each
# CLK phase is 3 S, and a late D change starts S (and 2 S) into the high phase. Where Q at 0.16 pF
# was still moving when D changed (2 ns, and 5 ns at 1.5 ns slews, tt), ERR (Q XOR D, or the
# shadow) read a transition 10-20 % longer than the edge alone gives
SETTLE_NS = {"tt": 8.0, "ss": 12.0}


def flop_events(cell: str, corner: str, slew: float) -> dict:
    """CLK edges e_k (50 %) rise at T0 + 2kH, fall at T0 + (2k+1)H, H = 3 S. D's changes (50 %,
    ns): e0 takes 0 (its falling edge idle), e1 idle (D = Q = 0), D rises while CLK is low, e2
    takes 1 (Q rises), D falls while CLK is low, e3 takes 0 (Q falls). Then the ERR events
    spec.yaml's liberty block states for the cell:
    - err_from_d high (ERR follows D while CLK is high): in e4's high phase (Q=0) D rises then
      falls, S and 2 S after the edge plus half a ramp (ERR rises then falls); D rises while CLK
      is low, e5 takes 1; in e5's high phase D falls then rises (ERR rises then falls); D falls
      in e6's high phase (ERR rises) and stays: cleared by e7 (err_clear rising, Q takes 0) or
      e6's falling edge; D rises in e7's high phase (ERR rises): cleared by e8 or e7's falling
      edge.
    - err_from_d low (the canary): D rises, then falls, at the middle of the flag window before
      e4 and e5 (spec.yaml, the corner's window_ps): ERR rises, the falling edge clears it."""
    c = spec.load(cell)
    style = c.spec.get("liberty") or {}
    S = SETTLE_NS[corner]
    H = 3 * S
    r = ramp_ns(slew)
    T0 = 1.0 + r
    t = [T0 + 2 * k * H for k in range(10)]
    d = [(t[1] + 1.5 * H, 1), (t[2] + 1.5 * H, 0)]
    err = []     # (name, D or CLK, its edge, time, ERR's edge)
    n = 4
    canary = "ERR" in c.pins and style.get("err_from_d") == "low"
    if "ERR" in c.pins and style.get("err_from_d") == "high":
        a, b = S + r / 2, 2 * S + r / 2
        # the second late D: early in e7's high phase when its falling edge clears ERR (ERR must
        # rise fully first), late when e7's rising edge clears the first one (ERR must fall first)
        late = a if style["err_clear"] == "falling" else b
        d += [(t[4] + a, 1), (t[4] + b, 0), (t[4] + 1.5 * H, 1), (t[5] + a, 0), (t[5] + b, 1),
              (t[6] + a, 0), (t[7] + late, 1)]
        err += [("dr_er", "d", "rise", t[4] + a, "rise"), ("df_ef", "d", "fall", t[4] + b, "fall"),
                ("df_er", "d", "fall", t[5] + a, "rise"), ("dr_ef", "d", "rise", t[5] + b, "fall")]
        if style["err_clear"] == "rising":
            err += [("clr1", "clk", "rise", t[7], "fall"), ("clr2", "clk", "rise", t[8], "fall")]
            n = 9
        else:
            err += [("clr1", "clk", "fall", t[6] + H, "fall"), ("clr2", "clk", "fall", t[7] + H, "fall")]
            n = 8
    elif canary:
        lo_ps, hi_ps = c.spec["flag"]["corners"][corner]["window_ps"]
        f = (lo_ps + hi_ps) / 2 / 1000
        d += [(t[4] + f, 1), (t[5] + f, 0)]
        err += [("dr_er", "d", "rise", t[4] + f, "rise"), ("df_er", "d", "fall", t[5] + f, "rise"),
                ("clr1", "clk", "fall", t[4] + H, "fall"), ("clr2", "clk", "fall", t[5] + H, "fall")]
        n = 6
    elif "ERR" in c.pins:
        raise AssertionError(f"{cell}: spec.yaml's liberty.err_from_d is neither high nor low")
    clk = sorted([(t[k], 1) for k in range(n)] + [(t[k] + H, 0) for k in range(n)])
    ev = {"t": t, "H": H, "r": r, "clk": clk, "d": d, "stop": t[n - 1] + 2 * H}
    # ERR's level is read just before the next D change or CLK edge; the canary's flag rises
    # after the edge that follows its D change, so there it is read in that edge's high phase
    ev["err"] = [(*e, e[3] + H / 2 if e[1] == "d" and canary else next_event(ev, e[3]) - 0.05) for e in err]
    return ev


def flop_bench(cell: str, corner: str, folder: Path) -> list[Entry]:
    """One deck: the events of flop_events on copies at CLK (and D) slew index 3 with Q (and ERR)
    loaded by load index 1, 3 and 5, and at the largest slew with the largest load; then a leakage
    deck. Measured: CLK's and D's charge over their ramps (CLK rising at idle e1, falling at idle
    e0's fall; D rising before e2, falling before e3: CLK low), the supply energy over each
    rising edge's high phase (e1 idle, e2 Q rises, e3 Q falls) and e0's falling half, Q's and
    ERR's transitions, and the ERR arcs at the middle load."""
    c = spec.load(cell)
    vdd = spice.CORNERS[corner].vdd
    nl = flow.built(cell)["pex_spice"]
    ports = subckt_ports(nl, cell)
    slews, loads = flopchar.CLK_SLEWS_NS, flopchar.loads_pf()
    copies = {"l0": (slews[2], loads[0]), "l2": (slews[2], loads[2]), "l4": (slews[2], loads[4]),
              "max": (slews[-1], loads[-1])}
    deck = [header(corner, nl, f"{cell}: independent bench of its Liberty entries, {corner}")]
    meas = []
    evs = {}
    # the copies whose ERR events are measured (the others' D changes for e2 and e3 only): the
    # canary's flag window was measured with 0.1 ns slews, its ERR tables stop short of the
    # largest slew (and with 1.5 ns D ramps inside its window ngspice stopped at ss, "Timestep
    # too small")
    canary = (c.spec.get("liberty") or {}).get("err_from_d") == "low"
    err_copies = ("l2", "l4") if canary else ("l2", "l4", "max")
    for k, (name, (slew, load)) in enumerate(copies.items()):
        ev = evs[name] = flop_events(cell, corner, slew)
        t, H, r = ev["t"], ev["H"], ev["r"]
        deck += [f"vs{k} vs{k} 0 {vdd:g}\n", f"vclk{k} clk{k} 0 {pwl(ev['clk'], 0, r, vdd)}\n",
                 f"vd{k} d{k} 0 {pwl(ev['d'] if name in err_copies else ev['d'][:2], 0, r, vdd)}\n",
                 instance(str(k), ports, cell, f"d{k}", f"clk{k}", load, vdd=f"vs{k}")]
        for tag, start in (("e1", t[1] - r / 2), ("e2", t[2] - r / 2), ("e3", t[3] - r / 2), ("f0", t[0] + H - r / 2)):
            meas.append(f".meas tran {tag}_{k} integ i(vs{k}) from={start:.6g}n to={start + H:.6g}n\n")
        for tag, src, at in (("qcr", "vclk", t[1]), ("qcf", "vclk", t[0] + H), ("qdr", "vd", ev["d"][0][0]),
                             ("qdf", "vd", ev["d"][1][0])):
            meas.append(f".meas tran {tag}_{k} integ i({src}{k}) from={at - r / 2:.6g}n to={at + r / 2:.6g}n\n")
        for tag, at, edge in (("qr", t[2], "rise"), ("qf", t[3], "fall")):
            meas += trans_meas(f"t{tag}_{k}", f"q{k}", at, edge, r, vdd)
            meas.append(f".meas tran v{tag}_{k} find v(q{k}) at={at + H - r:.6g}n\n")
        if name in err_copies:
            for tag, src, edge, at, err_edge, read_at in ev["err"]:
                node = f"{src}{k}"
                td = at - r
                meas += [f".meas tran d{tag}_{k} trig v({node}) val={vdd / 2:g} {edge}=1 td={td:.6g}n "
                         f"targ v(err{k}) val={vdd / 2:g} {err_edge}=1 td={td:.6g}n\n"]
                meas += trans_meas(f"t{tag}_{k}", f"err{k}", at, err_edge, r, vdd)
                meas += [f".meas tran b{tag}_{k} find v(err{k}) at={at - r / 2 - 0.01:.6g}n\n",
                         f".meas tran a{tag}_{k} find v(err{k}) at={read_at:.6g}n\n"]
    stop = max(ev["stop"] for ev in evs.values())
    deck += meas + [tran(stop, 20), ".end\n"]
    m = run_ngspice("".join(deck), folder, f"{cell}_{corner}")
    out = []
    for k, (name, (slew, load)) in enumerate(copies.items()):
        if not (m[f"vqr_{k}"] > vdd / 2 and m[f"vqf_{k}"] < vdd / 2):
            raise AssertionError(f"{cell} {corner} {name}: Q did not take D at e2 and e3")
        for tag, _src, _edge, _at, err_edge, _read in evs[name]["err"] if name in err_copies else []:
            before, after = m[f"b{tag}_{k}"], m[f"a{tag}_{k}"]
            if (before > vdd / 2) == (err_edge == "rise") or (after > vdd / 2) != (err_edge == "rise"):
                raise AssertionError(f"{cell} {corner} {name}: ERR did not {err_edge} at {tag} "
                                     f"({before:.2f} V before, {after:.2f} V after)")
    e = {(tag, k): energy_pj(m, f"{tag}_{k}", vdd) for tag in ("e1", "e2", "e3", "f0") for k in range(len(copies))}
    idx = {name: k for k, name in enumerate(copies)}
    T = TOL
    # pins: the middle copy
    k = idx["l2"]
    slew = copies["l2"][0]
    for pin, qr, qf in (("CLK", "qcr", "qcf"), ("D", "qdr", "qdf")):
        rise_pf, fall_pf = -m[f"{qr}_{k}"] / vdd * 1e12, m[f"{qf}_{k}"] / vdd * 1e12
        out += [Entry(cell, (("pin", pin),), "rise_capacitance", None, rise_pf, T["capacitance"], "capacitance"),
                Entry(cell, (("pin", pin),), "fall_capacitance", None, fall_pf, T["capacitance"], "capacitance"),
                Entry(cell, (("pin", pin),), "capacitance", None, (rise_pf + fall_pf) / 2, T["capacitance"],
                      "capacitance")]
    clkp = (("pin", "CLK"), ("internal_power",))
    out += [Entry(cell, clkp, "rise_power", (slew,), e[("e1", k)], T["power"], "internal_power"),
            Entry(cell, clkp, "fall_power", (slew,), e[("f0", k)], T["power"], "internal_power")]
    qp = (("pin", "Q"), ("internal_power",))
    for name in ("l0", "l4"):
        k = idx[name]
        s, load = copies[name]
        half_cv2 = 0.5 * load * vdd ** 2
        out += [Entry(cell, qp, "rise_power", (s, load), e[("e2", k)] - e[("e1", k)] - half_cv2, T["power"],
                      "internal_power"),
                Entry(cell, qp, "fall_power", (s, load), e[("e3", k)] - e[("e1", k)] - half_cv2, T["power"],
                      "internal_power")]
    # the largest transition: the largest load, at slew index 3 and at the largest slew
    qmax = max(m[f"t{x}_{idx[n]}"] for x in ("qr", "qf") for n in ("l4", "max")) * 1e9
    out.append(Entry(cell, (("pin", "Q"),), "max_transition", None, qmax, T["transition"], "max_transition"))
    evs_err = evs["l2"]["err"]
    if evs_err:
        style = spec.load(cell).spec["liberty"]
        k = idx["l2"]
        s, load = copies["l2"]
        got = {tag: (m[f"d{tag}_{k}"] * 1e9, m[f"t{tag}_{k}"] * 1e9) for tag, *_x in evs_err}
        fromd = (("pin", "ERR"), ("timing", "D", "combinational"))
        # non-unate D->ERR: the slower of the two D edges for each ERR edge
        for err_edge, tags in (("rise", ("dr_er", "df_er")), ("fall", ("df_ef", "dr_ef"))):
            if not all(tg in got for tg in tags):
                continue
            out += [Entry(cell, fromd, f"cell_{err_edge}", (s, load), max(got[tg][0] for tg in tags), T["delay"],
                          "delay"),
                    Entry(cell, fromd, f"{err_edge}_transition", (s, load), max(got[tg][1] for tg in tags),
                          T["transition"], "transition")]
        clr = (("pin", "ERR"), ("timing", "CLK", f"{style['err_clear']}_edge"))
        out += [Entry(cell, clr, "cell_fall", (s, load), max(got[tg][0] for tg in ("clr1", "clr2")), T["delay"],
                      "delay"),
                Entry(cell, clr, "fall_transition", (s, load), max(got[tg][1] for tg in ("clr1", "clr2")),
                      T["transition"], "transition")]
        emax = max(m[f"t{tag}_{idx[n]}"] for tag, *_x in evs_err for n in err_copies if n != "l2") * 1e9
        out.append(Entry(cell, (("pin", "ERR"),), "max_transition", None, emax, T["transition"], "max_transition"))
    out += leak_entries(cell, flop_leakage(cell, corner, ports, nl, folder))
    return out


def next_event(ev: dict, at: float) -> float:
    """The time of the first D change or CLK edge after `at` (ns), or the end: ERR's level is read
    just before it."""
    later = [x for x, _v in ev["d"] + ev["clk"] if x > at + 0.01]
    return min(later) if later else ev["stop"]


def trans_meas(name: str, node: str, at: float, edge: str, r: float, vdd: float) -> list[str]:
    lo, hi = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    td = at - r
    return [f".meas tran {name} trig v({node}) val={lo * vdd:g} {edge}=1 td={td:.6g}n "
            f"targ v({node}) val={hi * vdd:g} {edge}=1 td={td:.6g}n\n"]


LEAK_HOLD_NS = 40.0     # each state held this long by the transient that sets it


def last_point(raw: Path) -> dict[str, float]:
    """Every vector's value at the last point of an ngspice ASCII raw file (lower-case names)."""
    text = raw.read_text()
    head, _, values = text.partition("Values:")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.partition("Variables:")[2])
    nums = values.split()
    if not names or len(nums) < len(names) + 1:
        raise AssertionError(f"{raw}: no values")
    block = len(names) + 1           # a point: its index, then one value a vector
    last = nums[(len(nums) // block - 1) * block:][1:]
    return {n.lower(): float(v) for n, v in zip(names, last)}


def flop_leakage(cell: str, corner: str, ports: list[str], nl: Path, folder: Path) -> dict[str, float]:
    """VDD * I(VPWR) (nW) in each (CLK, D, Q) state, the DC solution of the state (the header:
    ".op with gmin 1e-15 from the node voltages a transient left there"). A transient sets each
    copy's state: Q by a capture with D = Q, then CLK (a rising edge with D = Q captures Q again),
    then D (while CLK is high after the edge: a late arrival, which a flagging flop flags). The
    .op then starts from every named node's voltage at its end (.nodeset): a latch has a halfway
    DC solution too, and a node between two off transistors settles over microseconds in a
    transient (dff_1, CLK low, D != Q: the supply current after 40 ns read 3.7 times its value
    after 4 us)."""
    vdd = spice.CORNERS[corner].vdd
    r = ramp_ns(0.1)
    states = {}
    elems = []
    for k, (ck, dd, qq) in enumerate((c_, d_, q_) for c_ in (0, 1) for d_ in (0, 1) for q_ in (0, 1)):
        when = "&".join(p if v else f"!{p}" for p, v in (("CLK", ck), ("D", dd), ("Q", qq)))
        states[when] = (k, ck, dd, qq)
        clk = [(1.0, 1), (3.0, 0)] + ([(5.0, 1)] if ck else [])
        d = [(6.0, dd)] if dd != qq else []
        elems.append((k, f"vc{k} c{k} 0 {pwl(clk, 0, r, vdd)}\n", f"vd{k} d{k} 0 {pwl(d, qq, r, vdd)}\n"))
    common = lambda k: (f"vs{k} vs{k} 0 {vdd:g}\n" +   # noqa: E731
                        instance(str(k), ports, cell, f"d{k}", f"c{k}", 0.005, vdd=f"vs{k}"))
    walk = [header(corner, nl, f"{cell}: the (CLK, D, Q) states set, {corner}"), f".option gmin={GMIN:g}\n"]
    for k, c_src, d_src in elems:
        walk += [common(k), c_src, d_src]
    stop = 6.0 + LEAK_HOLD_NS
    walk += [".control\n", tran(stop, 100)[1:], "set filetype=ascii\n", "write states.raw\n",
             ".endc\n.end\n"]
    raw = folder / "leak" / "states.raw"
    raw.unlink(missing_ok=True)     # read only what this run wrote
    run_ngspice("".join(walk), folder / "leak", f"{cell}_{corner}_states")
    at_end = last_point(raw)
    op = [header(corner, nl, f"{cell}: leakage per (CLK, D, Q) state, {corner}"), f".option gmin={GMIN:g}\n"]
    ctl = [".control\nop\n"]
    for when, (k, ck, dd, qq) in states.items():
        op += [common(k), f"vc{k} c{k} 0 {ck * vdd:g}\n", f"vd{k} d{k} 0 {dd * vdd:g}\n"]
        sets = [f"v({n[2:-1]})={v:.6g}" for n, v in sorted(at_end.items())
                if n.startswith(f"v(x{k}.") and "#" not in n] + [f"v(q{k})={at_end[f'v(q{k})']:.6g}"]
        op += [f".nodeset {' '.join(sets[i:i + 6])}\n" for i in range(0, len(sets), 6)]
        ctl.append(f"let leak{k} = -i(vs{k}) * {vdd:g} * 1e9\nprint leak{k}\nlet vq{k} = v(q{k})\nprint vq{k}\n")
    op += ctl + [".endc\n.end\n"]
    m = run_ngspice("".join(op), folder / "leak", f"{cell}_{corner}_leak")
    out = {}
    for when, (k, _c, _d, qq) in states.items():
        if (m[f"vq{k}"] > vdd / 2) != bool(qq):
            raise AssertionError(f"{cell} {corner}: the leakage .op of {when} lost its Q ({m[f'vq{k}']:.2f} V)")
        out[when] = m[f"leak{k}"]
    return out


# --- min_pulse_width: each side of the table value --------------------------------------------------
PULSE_SLEW_NS = 0.01
PULSE_WIDE_NS = 4.0


def pulse_margin_ns(width_ns: float) -> float:
    """How far each side of the table value the two benches' boundaries may lie apart: 10 % of
    it, at least 20 ps."""
    return max(0.02, 0.10 * width_ns)


def pulse_copies(cell: str, corner: str, widths: dict[str, list[float]], folder: Path) -> dict:
    """Clock-to-Q (ns, or None when Q is wrong) of the edge after a CLK pulse, per kind, new D value
    and width (50 %-50 %, ns), and of a wide pulse ('wide'). e1 takes the old D. 'high': D changes
    while CLK is low, e2 rises and CLK falls `width` later: Q must take D at e2 and keep it. 'low':
    D changes while CLK is high (1.5 ns after e1), CLK falls `width` before e2: Q must take D at e2.
    Each for D rising and D falling (the table must serve both)."""
    vdd = spice.CORNERS[corner].vdd
    nl = flow.built(cell)["pex_spice"]
    ports = subckt_ports(nl, cell)
    r = ramp_ns(PULSE_SLEW_NS)
    e1, e2 = 1.0, 1.0 + 2 * PULSE_WIDE_NS + 4.0
    stop = e2 + PULSE_WIDE_NS + 4.0
    deck = [header(corner, nl, f"{cell}: CLK pulse widths, {corner}, CLK slew {PULSE_SLEW_NS} ns")]
    index = []
    for kind, ws in widths.items():
        for new in (1, 0):
            for w in [None] + list(ws):
                wd = PULSE_WIDE_NS if w is None else w
                if kind == "high":
                    clk = [(e1, 1), (e1 + PULSE_WIDE_NS, 0), (e2, 1), (e2 + wd, 0)]
                    d = [(e1 + PULSE_WIDE_NS + 2.0, new)]
                else:
                    clk = [(e1, 1), (e2 - wd, 0), (e2, 1)]
                    d = [(e1 + 1.5, new)]
                i = len(index)
                index.append((kind, new, w))
                edge = "rise" if new else "fall"
                deck += [f"vc{i} c{i} 0 {pwl(clk, 0, r, vdd)}\n",
                         f"vd{i} d{i} 0 {pwl(d, 1 - new, ramp_ns(0.1), vdd)}\n",
                         instance(str(i), ports, cell, f"d{i}", f"c{i}", 0.005),
                         f".meas tran cq{i} trig v(c{i}) val={vdd / 2:g} rise=1 td={e2 - r:.6g}n "
                         f"targ v(q{i}) val={vdd / 2:g} {edge}=1 td={e2 - r:.6g}n\n",
                         f".meas tran end{i} find v(q{i}) at={stop - 0.01:.6g}n\n"]
    deck += [tran(stop, 20), ".end\n"]
    m = run_ngspice("".join(deck), folder, f"{cell}_{corner}_pulse", required=r"end\d+")
    out: dict = {}
    for i, (kind, new, w) in enumerate(index):
        ok = (m[f"end{i}"] > vdd / 2) == bool(new) and f"cq{i}" in m
        out.setdefault(kind, {}).setdefault(new, {})["wide" if w is None else w] = m[f"cq{i}"] * 1e9 if ok else None
        if w is None and not ok:
            raise AssertionError(f"{cell} {corner} {kind}: a wide pulse did not clock D={new} in")
    return out


def pulse_widths(text: str, cell: str) -> dict[str, tuple[float, list[float]]]:
    """kind -> (table value at CLK slew PULSE_SLEW_NS, widths to simulate: short of it by the margin
    unless that is narrower than the ramp, and past it by the margin)."""
    span = locate(text, cell, (("pin", "CLK"), ("timing", "CLK", "min_pulse_width")))
    out = {}
    for kind, q in (("high", "rise_constraint"), ("low", "fall_constraint")):
        v = at(table(text, span, q), (PULSE_SLEW_NS,))
        m = pulse_margin_ns(v)
        ws = ([v - m] if v - m >= ramp_ns(PULSE_SLEW_NS) else []) + [v + m]
        out[kind] = (v, ws)
    return out


def pulse_problems(cell: str, widths: dict, sims: dict) -> list[str]:
    """Past the table value (by the margin) Q takes D, rising and falling, with clock-to-Q within
    10 % of a wide pulse's; short of it (when that is not narrower than the ramp) it does not for
    one of them."""
    bad = []
    for kind, (v, ws) in widths.items():
        by_d = sims[kind]

        def ok(w: float) -> bool:   # Q takes D, rising and falling, within 10 % of a wide pulse
            return all(g[w] is not None and g[w] <= 1.10 * g["wide"] for g in by_d.values())
        got = {w: " / ".join(f"{g[w]}" for g in by_d.values()) for w in ws}
        got["wide"] = " / ".join(f"{g['wide']:.4f}" for g in by_d.values())
        if v < ramp_ns(PULSE_SLEW_NS) * 0.999:
            bad.append(f"{cell} CLK min_pulse_width {kind}: {v:g} ns is narrower than the ramp")
        name = "rise_constraint" if kind == "high" else "fall_constraint"
        if not ok(ws[-1]):
            bad.append(f"{cell} CLK min_pulse_width {name} at ({PULSE_SLEW_NS:g}): a {kind} pulse of {ws[-1]:.4f} "
                       f"ns (past the table's {v:.4f}) gives clock-to-Q {got[ws[-1]]} ns (D rising / falling), "
                       f"wide {got['wide']}")
        if len(ws) == 2 and ok(ws[0]):
            bad.append(f"{cell} CLK min_pulse_width {name} at ({PULSE_SLEW_NS:g}): a {kind} pulse of {ws[0]:.4f} ns "
                       f"(short of the table's {v:.4f}) still works: the table is too large")
    return bad


# --- the benches, run once ---------------------------------------------------------------------------
def bench_of(cell: str):
    """The cell's bench, its area entry added."""
    bench = flop_bench if cell in FLOPS else inverter_bench if cell in INVERTERS else static_bench
    return lambda c, corner, folder: bench(c, corner, folder) + [area_entry(c)]


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    """(cell, corner) -> its entries, every bench side by side over the cores."""
    folder = tmp_path_factory.mktemp("entries")
    keys = [(c, k) for c in INVERTERS + FLOPS + STATIC for k in CORNERS]
    for c in {c for c, _k in keys}:
        flow.built(c)
    with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
        futs = {key: pool.submit(bench_of(key[0]), key[0], key[1], folder / f"{key[0]}_{key[1]}") for key in keys}
        return {key: f.result() for key, f in futs.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", INVERTERS + FLOPS + STATIC)
def test_entries_agree_with_the_bench(lib_files, sims, cell, corner):
    assert problems(lib_files[corner].read_text(), sims[(cell, corner)]) == []


def test_every_cell_and_corner_has_a_bench():
    """The cells benched here are every cell of the Liberty (a cell added to the library and not
    to these lists fails)."""
    names = {c.name for c in spec.all_cells() if liberty.supported(c)}
    assert names == set(INVERTERS + FLOPS + STATIC)


# --- limits that are table indices, not simulated --------------------------------------------------
def index_limits(text: str, cell: str) -> list[str]:
    """An input's max_transition is the largest slew its tables are indexed by (for D the constrained
    pin's index of its setup and hold tables); an output's max_capacitance the largest load of its
    tables. Each must equal its largest index (the smallest would pass a min-for-max writer)."""
    bad = []
    for pin in re.findall(r'(?<![\w])pin \("(\w+)"\)', text[slice(*locate(text, cell, ()))]):
        span = locate(text, cell, (("pin", pin),))
        body = text[span[0]:span[1]]
        direction = re.search(r'direction\s*:\s*"(\w+)"', body).group(1)
        if direction == "output" and re.search(r"(?<![\w])max_capacitance\s*:", body):
            loads = [max(_numbers(i2)) for i2 in re.findall(r'index_2\("([^"]*)"\)', body)]
            v = float(text[slice(*attr_span(text, span, "max_capacitance"))])
            if not loads or v != max(loads):
                bad.append(f"{cell} pin {pin} max_capacitance {v:g}: the largest load index is {max(loads or [0]):g}")
        if direction == "input" and re.search(r"(?<![\w])max_transition\s*:", body):
            if pin == "D":
                slews = [max(_numbers(i2)) for i2 in re.findall(r'index_2\("([^"]*)"\)', body)]
            else:
                slews = []
                for g in groups(text, locate(text, cell, ()), "timing"):
                    gb = text[g[0]:g[1]]
                    if re.search(rf'related_pin\s*:\s*"{pin}"', gb) and "min_pulse_width" not in gb:
                        slews += [max(_numbers(i1)) for i1 in re.findall(r'index_1\("([^"]*)"\)', gb)]
            v = float(text[slice(*attr_span(text, span, "max_transition"))])
            if not slews or v != max(slews):
                bad.append(f"{cell} pin {pin} max_transition {v:g}: the largest slew index is {max(slews or [0]):g}")
    return bad


@pytest.mark.parametrize("corner", CORNERS)
def test_limits_are_the_largest_indices(lib_files, corner):
    text = lib_files[corner].read_text()
    assert [b for c in INVERTERS + FLOPS for b in index_limits(text, c)] == []


def test_limits_written_as_the_smallest_index_fail(lib_files):
    """A copy whose limits hold the smallest index instead of the largest fails on each cell."""
    text = lib_files["tt"].read_text()
    for cell in ("nudge_sc__clkinv_2", "nudge_sc__dffsl_1"):
        span = locate(text, cell, (("pin", "Q" if cell in FLOPS else "Y"),))
        a, b = attr_span(text, span, "max_capacitance")
        bad = index_limits(text[:a] + "0.0005000000" + text[b:], cell)
        assert any("max_capacitance" in x for x in bad), bad
        span = locate(text, cell, (("pin", "CLK" if cell in FLOPS else "A"),))
        a, b = attr_span(text, span, "max_transition")
        bad = index_limits(text[:a] + "0.0100000000" + text[b:], cell)
        assert any("max_transition" in x for x in bad), bad


# --- min_pulse_width ---------------------------------------------------------------------------------
def run_pulses(text: str, cells: list[str], corner: str, folder: Path) -> dict:
    with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
        widths = {c: pulse_widths(text, c) for c in cells}
        futs = {c: pool.submit(pulse_copies, c, corner, {k: ws for k, (_v, ws) in widths[c].items()},
                               folder / f"{c}_{corner}") for c in cells}
        return {c: pulse_problems(c, widths[c], f.result()) for c, f in futs.items()}


@pytest.fixture(scope="module")
def pulse_runs(lib_files, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulses")
    return {k: run_pulses(lib_files[k].read_text(), FLOPS, k, folder) for k in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_min_pulse_width_follows_its_definition(pulse_runs, cell, corner):
    assert pulse_runs[corner][cell] == []


# --- planted faults: copies of the regenerated Liberty, each with one entry wrong -----------------
PARTNER = {"cell_rise": "cell_fall", "rise_transition": "fall_transition", "rise_power": "fall_power",
           "rise_capacitance": "fall_capacitance", "rise_constraint": "fall_constraint"}
RISES = tuple(PARTNER)
PARTNER.update({v: k for k, v in PARTNER.items()})


def value_span(text: str, e: Entry) -> tuple[int, int]:
    """The text of an entry's number (an attribute) or of its table's values(...) list."""
    span = locate(text, e.cell, e.where)
    if e.point is None:
        return attr_span(text, span, e.quantity)
    g = groups(text, span, e.quantity)[0]
    m = re.compile(r"values\s*\((.*?)\)\s*;", re.S).search(text, *g)
    return m.span(1)


def scaled(text: str, e: Entry, factor: float) -> str:
    """A copy with the entry (its attribute, or its whole table) times factor."""
    a, b = value_span(text, e)
    new = re.sub(r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?", lambda v: f"{float(v.group()) * factor:.10f}", text[a:b])
    return text[:a] + new + text[b:]


def exchanged(text: str, e: Entry) -> str:
    """A copy with the entry and its other edge (rise and fall) exchanged."""
    other = Entry(e.cell, e.where, PARTNER[e.quantity], e.point, e.sim, e.tol, e.kind)
    (a, b), (c, d) = sorted([value_span(text, e), value_span(text, other)])
    return text[:a] + text[c:d] + text[b:c] + text[a:b] + text[d:]


def planted_cases(entries: list[Entry]):
    """(entry, label, how) for every entry a halving must show (a value under the floor or absent
    has nothing to halve) and every rise/fall pair the bench tells apart: their bench values
    differ by more than the two tolerances (closer, an exchange leaves both within tolerance)."""
    by_key = {(e.where, e.quantity, e.point): e for e in entries}
    for e in entries:
        if e.sim is None or e.tol is None:
            continue
        yield e, "halved", lambda text, e=e: scaled(text, e, 0.5)
        other = by_key.get((e.where, PARTNER.get(e.quantity), e.point))
        if e.quantity in RISES and other is not None and abs(e.sim / other.sim - 1) > e.tol + other.tol:
            yield e, "exchanged", lambda text, e=e: exchanged(text, e)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", INVERTERS + FLOPS + STATIC)
def test_planted_faults_are_named(lib_files, sims, cell, corner):
    """Each entry halved, and each rise/fall pair the bench tells apart exchanged: the check names
    the entry (an exchange: one of the two)."""
    text = lib_files[corner].read_text()
    entries = sims[(cell, corner)]
    missed, n = [], 0
    for e, label, how in planted_cases(entries):
        n += 1
        bad = problems(how(text), entries)
        names = [e.name] + ([e.name.replace(e.quantity, PARTNER[e.quantity])] if label == "exchanged" else [])
        if not any(b.startswith(x + ":") for b in bad for x in names):
            missed.append(f"{label}: {e.name}")
    assert n > 0 or cell in STATIC
    assert missed == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", INVERTERS + FLOPS)
def test_max_transition_written_as_the_smallest_fails(lib_files, sims, cell, corner):
    """max_transition written as the smallest transition of the pin's tables is named."""
    text = lib_files[corner].read_text()
    for e in sims[(cell, corner)]:
        if e.quantity != "max_transition":
            continue
        span = locate(text, cell, e.where)
        body = text[span[0]:span[1]]
        least = min(v for tab in re.findall(r"(?:rise|fall)_transition \(\"\w+\"\) \{.*?values\((.*?)\);", body, re.S)
                    for v in _numbers(tab))
        a, b = attr_span(text, span, "max_transition")
        assert any(x.startswith(e.name + ":") for x in problems(text[:a] + f"{least:.10f}" + text[b:], [e])), e.name


def test_worse_takes_each_larger_in_both_orders():
    """ERR's arcs: the larger delay and the larger transition of two events, each on its own."""
    a, b = (0.40, 0.12), (0.31, 0.16)
    assert flopchar.worse(a, b) == flopchar.worse(b, a) == (0.40, 0.16)
    with pytest.raises(flopchar.FlopError):
        flopchar.worse()


BEFORE = "04cc8e2"   # the last commit before issue 45 (the ERR arcs and leakage states as written then)


def liberty_of(commit: str, corner: str) -> str:
    import subprocess
    path = liberty.lib_path(corner).relative_to(spec.ROOT)
    p = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=spec.ROOT, capture_output=True, text=True)
    assert p.returncode == 0, f"git show {commit}:{path}: {p.stderr}"
    return p.stdout


def test_the_liberty_before_issue_45_fails(sims):
    """The Liberty as committed before issue 45: the clearing edge's fall_transition of dffsl_1 and
    dfftd_1 was the slower event's (not the larger), and dffsl_1's CLK-low leakage with D != Q was
    taken with ERR set (a flagged late arrival)."""
    text = liberty_of(BEFORE, "tt")
    sl = problems(text, sims[("nudge_sc__dffsl_1", "tt")])
    td = problems(text, sims[("nudge_sc__dfftd_1", "tt")])
    assert any("pin ERR/timing CLK rising_edge fall_transition" in b for b in sl), sl
    assert any("leakage_power !CLK&D&!Q value" in b for b in sl), sl
    assert any("pin ERR/timing CLK falling_edge fall_transition" in b for b in td), td


# --- the case of the issue (tests/fixtures/c-lib-entries) -----------------------------------------------
def test_case_clk_capacitance_halved(sims):
    """Every flop's CLK capacitance, rise and fall, halved: each named, for each flop."""
    text = (CASE / "tt.flop_clk_cap_halved.lib").read_text()
    for cell in FLOPS:
        bad = problems(text, sims[(cell, "tt")])
        for q in ("rise_capacitance", "fall_capacitance", "capacitance"):
            assert any(b.startswith(f"{cell} pin CLK {q}:") for b in bad), (cell, q, bad)


def test_case_setup_hold_edges_exchanged(tmp_path):
    """Every flop's setup and hold tables with D's rising and falling constraints exchanged: the
    setup and hold check (tests/test_d_history.py, its own decks) names every kind of every flop
    at (0.5 ns, 0.5 ns), tt."""
    import test_d_history as dh
    path = CASE / "tt.setup_hold_edges_exchanged.lib"
    offsets = {c: {pt: per for pt, per in dh.constraint_offsets(path, c, "tt").items() if pt == (0.5, 0.5)}
               for c in FLOPS}
    jobs = {(c, *pt): (c, pt, offs) for c in FLOPS for pt, offs in offsets[c].items()}
    got = dh.run_constraint_points(jobs, tmp_path, "tt")
    for c in FLOPS:
        bad = dh.constraint_problems(offsets[c], {pt: got[(c, *pt)] for pt in offsets[c]}, c)
        for kind in dh.CONSTRAINT_KINDS:
            assert any(b.startswith(f"{c} {kind} at (0.5, 0.5)") for b in bad), (c, kind, bad)


def test_a_garbled_liberty_is_a_problem(lib_files, sims):
    """An entry missing, a table cut or a number garbled is a problem, never a pass."""
    text = lib_files["tt"].read_text()
    entries = sims[("nudge_sc__dff_1", "tt")]
    e = next(x for x in entries if x.quantity == "rise_power")
    a, b = value_span(text, e)
    cases = {"table cut": text[:a] + text[a:b][: (b - a) // 2] + text[b:],
             "number garbled": text[:a] + text[a:b].replace(".", "x", 1) + text[b:],
             "entry missing": text.replace("rise_capacitance : 0.0017110560;", "")}
    for label, damaged in cases.items():
        assert problems(damaged, entries), label


@pytest.mark.parametrize("kind", ["halved", "exchanged"])
def test_min_pulse_width_planted(lib_files, tmp_path, kind):
    """dff_1's min_pulse_width at CLK slew 0.01 ns, tt: halved, or high and low exchanged, each fails."""
    cell = "nudge_sc__dff_1"
    text = lib_files["tt"].read_text()
    e = Entry(cell, (("pin", "CLK"), ("timing", "CLK", "min_pulse_width")), "rise_constraint", (0.01,), 0, 0, "")
    text = scaled(text, e, 0.5) if kind == "halved" else exchanged(text, e)
    bad = run_pulses(text, [cell], "tt", tmp_path)[cell]
    assert any("rise_constraint" in b for b in bad), bad
    if kind == "exchanged":
        assert any("fall_constraint" in b for b in bad), bad


def test_setup_halved_fails(lib_files, tmp_path):
    """dffsl_1's setup table for D falling halved (tt): the setup and hold check names it."""
    import test_d_history as dh
    cell = "nudge_sc__dffsl_1"
    text = lib_files["tt"].read_text()
    e = Entry(cell, (("pin", "D"), ("timing", "CLK", "setup_rising")), "fall_constraint", (0.5, 0.5), 0, 0, "")
    damaged = tmp_path / "halved.lib"
    damaged.write_text(scaled(text, e, 0.5))
    offsets = {pt: {k: v for k, v in per.items() if k[0] == "setup_fall"}
               for pt, per in dh.constraint_offsets(damaged, cell, "tt").items() if pt == (0.5, 0.5)}
    got = dh.run_constraint_points({(cell, *pt): (cell, pt, o) for pt, o in offsets.items()}, tmp_path, "tt")
    bad = dh.constraint_problems(offsets, {pt: got[(cell, *pt)] for pt in offsets}, cell)
    assert any(b.startswith(f"{cell} setup_fall at (0.5, 0.5)") for b in bad), bad


@pytest.mark.parametrize("cell", ["nudge_sc__clkinv_1", "nudge_sc__dffsl_1"])
def test_each_tolerance_edge(lib_files, sims, cell):
    """Each entry moved to just past its tolerance, high and low, is named; just inside, it is not."""
    text = lib_files["tt"].read_text()
    entries = sims[(cell, "tt")]
    for e in entries:
        if e.sim is None or e.tol is None:
            continue
        v = e.value(text)
        for side in (1, -1):
            for past, margin in ((True, e.tol / 20), (False, -e.tol / 20)):
                target = e.sim * (1 + side * (e.tol + margin))
                named = any(b.startswith(e.name + ":") for b in problems(scaled(text, e, target / v), [e]))
                assert named == past, (e.name, side, past, target, e.sim)
