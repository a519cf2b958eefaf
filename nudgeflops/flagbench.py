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
    deck = "".join(lines + [f".tran 5p {t_edge + strobe_ps + 100:g}p\n"] + meas + [".end\n"])
    m = measures(flopbench.run(deck, workdir, f"flag_sweep_{corner.name}_{tag}"))
    out = []
    for name, direction, a, v1 in copies:
        out.append({"arrival_ps": a, "direction": direction, "new": v1,
                    "q": int(m[f"q_{name}"] > corner.vdd / 2), "err": int(m[f"e_{name}"] > corner.vdd / 2)})
    return out


def window(results: list[dict]) -> tuple[float, float] | None:
    """The arrivals (both directions) at which ERR rose: (first, last), or None."""
    flagged = [r["arrival_ps"] for r in results if r["err"]]
    return (min(flagged), max(flagged)) if flagged else None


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
