"""The flag sweep of a flagging flop (D, CLK -> Q, ERR) on its extracted netlist: a D transition
(both directions) arrives at a swept time relative to the 50% point of a rising CLK edge; Q and
ERR are read at a strobe time in the same cycle. One flop copy per arrival, all in one deck.

Each copy first captures the old value at an earlier edge (the power-up state is unknown), then
D moves to the new value at the edge under test plus the arrival time.
"""
from __future__ import annotations

from pathlib import Path

from . import flopbench, magic
from .spice import Corner, SimError, header, measures

T0_PS = 1000.0   # first rising edge (captures the old value); the edge under test follows a period later


def sweep(netlist: Path, cell: str, corner: Corner, workdir: Path, arrivals_ps: list[float],
          period_ps: float, high_ps: float, strobe_ps: float, slew_ps: float = 100,
          load_ff: float = 5) -> list[dict]:
    """[{arrival_ps, direction, q, err}] with q and err as logic values at the strobe."""
    ports = magic.subckt_ports(netlist, cell)
    ramp = slew_ps / 0.8
    t_edge = T0_PS + period_ps
    lines = [header(corner, netlist, f"{cell} flag sweep"), "Vdd vpwr 0 {vdd}\n",
             f"Vclk clk 0 PULSE(0 {{vdd}} {T0_PS - ramp / 2:g}p {ramp:g}p {ramp:g}p "
             f"{high_ps - ramp:g}p {period_ps:g}p)\n"]
    meas, copies = [], []
    for direction, (v0, v1) in (("rise", (0, 1)), ("fall", (1, 0))):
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
    deck = "".join(lines + [f".tran 5p {t_edge + strobe_ps + 100:g}p\n"] + meas + [".end\n"])
    m = measures(flopbench.run(deck, workdir, f"flag_sweep_{corner.name}"))
    out = []
    for name, direction, a, v1 in copies:
        out.append({"arrival_ps": a, "direction": direction, "new": v1,
                    "q": int(m[f"q_{name}"] > corner.vdd / 2), "err": int(m[f"e_{name}"] > corner.vdd / 2)})
    return out


def window(results: list[dict]) -> tuple[float, float] | None:
    """The arrivals (both directions) at which ERR rose: (first, last), or None."""
    flagged = [r["arrival_ps"] for r in results if r["err"]]
    return (min(flagged), max(flagged)) if flagged else None
