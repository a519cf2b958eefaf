"""The sizing loop's bench: every figure evaluate() needs from one ngspice run of one deck.

The compare report's benches (nudgeflops/flopbench.py) load the kit's models once per figure
(five runs, about 20 s on one core for a flop, 2.4 s of each only reading the models); this bench
puts every circuit into one deck, so the models load once, and the whole takes about a third of
that. It shares no deck or measuring code with flopbench.py, so the test that holds its figures
to the compare report's within 2 % is a check of each by an independent bench.

Conventions, the compare report's (reports/compare_dfxtp_1.md): CLK and D slews 100 ps (10-90 %,
a source ramps 0-100 % in slew / 0.8 centred on the time stated), Q and ERR load 5 fF, VPB on
VPWR and VNB on VGND, 2 ns clock period. Edge k of clock A rises through 50 % at
T1 + k * PERIOD (k = 0, 1, ...); the flop's power-up state is unknown, so edge 0 captures a known
value and only later edges are measured.

Circuits of the deck (each flop on a supply of its own, each CLK pin fed through a 0 V source
that senses its current):
- ``idle``: D held at 0. CLK pin capacitance: the charge drawn through its CLK pin over the
  ramp of edge 1 (rise) and of the falling edge after it (fall), / VDD. Energy per cycle with D
  idle: VPWR's energy over CYCLES cycles from a quarter period before edge 2, / CYCLES.
- ``tog``: D changes at every falling edge (half a period before the next rising edge): Q rises
  at edge 1 and falls at edge 2 (clock-to-Q, 50 % CLK to 50 % Q), and its energy per cycle over
  the same window is the D-toggling figure.
- ``su_rise``/``su_fall`` and their references ``ref_rise``/``ref_fall`` on clock B (period
  SETUP_PERIOD_PS, its edge 1 at T1 + SETUP_PERIOD_PS): edge 0 captures the old value; D takes
  the new one ``setup bound`` before edge 1 (the references: RELAXED_PS before it). The copy
  passes when Q ends at the new value and its clock-to-Q is at most (1 + PUSHOUT) times the
  reference's: the setup check at the stated bound, one copy per D direction.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import magic, spice

T1_PS = 300.0             # 50 % of edge 0 of both clocks
PERIOD_PS = 2000.0
SLEW_PS = 100.0
LOAD_FF = 5.0
CYCLES = 8                # energy: averaged over this many cycles after two to settle
SETUP_PERIOD_PS = 2500.0  # clock B: the references' D changes RELAXED_PS before edge 1, after edge 0
RELAXED_PS = 2000.0
PUSHOUT = 0.10
STEP_CAP_PS = 10


def _ramp() -> float:
    return SLEW_PS / 0.8


def _pwl(node: str, name: str, v0: int, times_ps: list[float]) -> str:
    """D source: starts at v0, its 50 % point at each time given, alternating."""
    r = _ramp()
    pts, v = [f"0 {{{v0}*vdd}}"], v0
    for t in sorted(times_ps):
        pts += [f"{t - r / 2:g}p {{{v}*vdd}}", f"{t + r / 2:g}p {{{1 - v}*vdd}}"]
        v = 1 - v
    return f"V{name} {node} 0 PWL({' '.join(pts)})\n"


def _x(netlist: Path, cell: str, tag: str, clk: str, d: str) -> str:
    """One flop on its own supply vdd_<tag>, its CLK through the 0 V source Vck_<tag>."""
    ports = magic.subckt_ports(netlist, cell)
    nets = {"VPWR": f"vdd_{tag}", "VPB": f"vdd_{tag}", "VGND": "0", "VNB": "0", "D": d,
            "CLK": f"ck_{tag}", "Q": f"q_{tag}", "ERR": f"err_{tag}"}
    unknown = [p for p in ports if p not in nets]
    if unknown:
        raise spice.SimError(f"{cell}: the sizing bench has no net for port(s) {unknown}")
    lines = [f"Vdd_{tag} vdd_{tag} 0 {{vdd}}\n", f"Vck_{tag} {clk} ck_{tag} 0\n",
             f"X{tag} {' '.join(nets[p] for p in ports)} {cell}\n", f"Cq_{tag} q_{tag} 0 {LOAD_FF:g}f\n"]
    if "ERR" in ports:
        lines.append(f"Cerr_{tag} err_{tag} 0 {LOAD_FF:g}f\n")
    return "".join(lines)


def deck(netlist: Path, cell: str, setup_bound_ps: float, models: Path, corner: str = "tt",
         vdd: float = 1.8, temp_c: float = 25.0) -> str:
    r, p = _ramp(), PERIOD_PS
    e1, e2 = T1_PS + p, T1_PS + 2 * p
    w0 = T1_PS + 2 * p - p / 4                     # energy window: CYCLES cycles from here
    w1 = w0 + CYCLES * p
    stop = w1 + p / 4
    toggles = [T1_PS + p / 2 + k * p for k in range(int((stop - T1_PS) // p) + 1)]
    toggles = [t for t in toggles if t < stop - p / 8]
    b1 = T1_PS + SETUP_PERIOD_PS                   # clock B's edge 1
    su_stop = b1 + 1200
    vh = vdd / 2
    out = [f"* {cell}: the sizing loop's bench at {corner} ({vdd:.2f} V, {temp_c:g} C)\n",
           f".lib {models} {corner}\n", f".include {netlist.resolve()}\n",
           f".temp {temp_c:g}\n", f".param vdd={vdd}\n", ".option trtol=1\n",
           f"* clock A: period {p:g} ps, rising 50 % at {T1_PS:g} + k * {p:g} ps\n",
           f"Vclka clka 0 PULSE(0 {{vdd}} {T1_PS - r / 2:g}p {r:g}p {r:g}p {p / 2 - r:g}p {p:g}p)\n",
           f"* clock B: period {SETUP_PERIOD_PS:g} ps, edge 1 at {b1:g} ps\n",
           f"Vclkb clkb 0 PULSE(0 {{vdd}} {T1_PS - r / 2:g}p {r:g}p {r:g}p {SETUP_PERIOD_PS / 2 - r:g}p "
           f"{SETUP_PERIOD_PS:g}p)\n",
           "* idle: D held at 0\n", "Vd_idle d_idle 0 0\n", _x(netlist, cell, "idle", "clka", "d_idle"),
           "* tog: D changes at every falling edge of clock A\n", _pwl("d_tog", "d_tog", 0, toggles),
           _x(netlist, cell, "tog", "clka", "d_tog")]
    for kind, v0 in (("rise", 0), ("fall", 1)):
        out += [f"* setup, D {kind}: the copy's D changes {setup_bound_ps:g} ps before edge 1 of clock B, "
                f"the reference's {RELAXED_PS:g} ps before\n",
                _pwl(f"d_su_{kind}", f"d_su_{kind}", v0, [b1 - setup_bound_ps]),
                _x(netlist, cell, f"su_{kind}", "clkb", f"d_su_{kind}"),
                _pwl(f"d_ref_{kind}", f"d_ref_{kind}", v0, [b1 - RELAXED_PS]),
                _x(netlist, cell, f"ref_{kind}", "clkb", f"d_ref_{kind}")]
    meas = [f"meas tran cq_rise TRIG AT={e1:g}p TARG v(q_tog) VAL={vh:g} RISE=1 TD={e1:g}p",
            f"meas tran cq_fall TRIG AT={e2:g}p TARG v(q_tog) VAL={vh:g} FALL=1 TD={e2:g}p",
            # ngspice counts a source's current into its + node: Vck_idle's + node is clock A
            f"meas tran chg_rise INTEG i(Vck_idle) FROM={e1 - r / 2:g}p TO={e1 + r / 2:g}p",
            f"meas tran chg_fall INTEG i(Vck_idle) FROM={e1 + p / 2 - r / 2:g}p TO={e1 + p / 2 + r / 2:g}p",
            f"meas tran e_idle INTEG p_idle FROM={w0:g}p TO={w1:g}p",
            f"meas tran e_tog INTEG p_tog FROM={w0:g}p TO={w1:g}p",
            f"meas tran idle_swing PP v(q_idle) FROM={w0:g}p TO={w1:g}p",
            f"meas tran tog_swing PP v(q_tog) FROM={w0:g}p TO={w1:g}p"]
    for kind, edge in (("rise", "RISE"), ("fall", "FALL")):
        meas += [f"meas tran su_cq_{kind} TRIG AT={b1:g}p TARG v(q_su_{kind}) VAL={vh:g} {edge}=1 TD={b1:g}p",
                 f"meas tran ref_cq_{kind} TRIG AT={b1:g}p TARG v(q_ref_{kind}) VAL={vh:g} {edge}=1 TD={b1:g}p",
                 f"meas tran su_end_{kind} FIND v(q_su_{kind}) AT={su_stop:g}p",
                 f"meas tran ref_end_{kind} FIND v(q_ref_{kind}) AT={su_stop:g}p"]
    out += [".control\n", f"tran 1p {stop:g}p 0 {STEP_CAP_PS}p\n",
            "let p_idle = -v(vdd_idle) * i(Vdd_idle)\n", "let p_tog = -v(vdd_tog) * i(Vdd_tog)\n"]
    out += [m + "\n" for m in meas]
    out += [f"echo SIZEBENCH_DONE\n", ".endc\n", ".end\n"]
    return "".join(out)


_MEAS = re.compile(r"(?m)^\s*([a-z_]+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)")


def read(log: str) -> dict[str, float]:
    """The measures this deck printed (name = value); a failed measure is absent."""
    return {k: float(v) for k, v in _MEAS.findall(log.lower())}


def run(netlist: Path, cell: str, setup_bound_ps: float, workdir: Path, models: Path, corner: str = "tt",
        vdd: float = 1.8, temp_c: float = 25.0) -> dict:
    """Run the deck; the figures, or spice.SimError naming what went wrong and the log."""
    log = spice.run(deck(netlist, cell, setup_bound_ps, models, corner, vdd, temp_c), workdir, "sizebench",
                    timeout_s=600, measures_may_fail=True)
    where = workdir / "sizebench.log"
    if "SIZEBENCH_DONE" not in log:
        raise spice.SimError(f"ngspice stopped before the end of the sizing bench; see {where}")
    m = read(log)
    need = ["cq_rise", "cq_fall", "chg_rise", "chg_fall", "e_idle", "e_tog", "idle_swing", "tog_swing"]
    missing = [k for k in need if k not in m]
    if missing:
        raise spice.SimError(f"{cell}: the sizing bench measured no {', '.join(missing)}; see {where}")
    if m["tog_swing"] < 0.9 * vdd or m["idle_swing"] > 0.1 * vdd:
        raise spice.SimError(f"{cell}: Q did not follow D in the sizing bench; see {where}")
    setup = {}
    for kind, q_end in (("rise", 1), ("fall", 0)):
        ref = m.get(f"ref_cq_{kind}")
        if ref is None or (m.get(f"ref_end_{kind}", -1) > vdd / 2) != bool(q_end):
            raise spice.SimError(f"{cell}: the relaxed setup reference (D {kind}) did not capture; see {where}")
        cq = m.get(f"su_cq_{kind}")
        captured = (m.get(f"su_end_{kind}", -1) > vdd / 2) == bool(q_end)
        ok = captured and cq is not None and cq <= ref * (1 + PUSHOUT)
        setup[kind] = {"pass": bool(ok), "clk_to_q_ps": None if cq is None or not captured else cq * 1e12,
                       "reference_ps": ref * 1e12}
    ff = 1e15 / vdd
    return {"clk_to_q_rise_ps": m["cq_rise"] * 1e12, "clk_to_q_fall_ps": m["cq_fall"] * 1e12,
            "clk_cap_rise_ff": m["chg_rise"] * ff, "clk_cap_fall_ff": -m["chg_fall"] * ff,
            "energy_idle_fj": m["e_idle"] * 1e15 / CYCLES, "energy_toggle_fj": m["e_tog"] * 1e15 / CYCLES,
            "setup_bound_ps": setup_bound_ps, "setup": setup}
