"""Liberty characterization of the combinational and constant cells, and the Liberty writer.

    python -m nudgeflops.liberty [--jobs N]     writes lib/nudge_sc__tt_025C_1v80.lib and
                                                lib/nudge_sc__ss_100C_1v60.lib
    python -m nudgeflops.liberty --characterize-only
                                                runs the same benches into build/char/cache only

How the numbers are measured (ngspice 45, the kit's combined/sky130.lib.spice as
nudgeflops/kitmodels.py cuts it to the cells' devices, on the Magic extraction with C and
without R, ``build/cells/<cell>/<cell>.pex.spice``):

- Conventions follow the kit's sky130_fd_sc_hd Liberty: delays between the 50% points of input
  and output; transitions are the 20%-80% time, written unscaled (slew_derate_from_library 1.0);
  the input is a linear ramp from rail to rail lasting slew/0.6 (the kit's "ramp" driver
  waveform), so its 20%-80% time is the table's slew.
- NLDM tables are 7x7: index_1 the kit's input slews (0.01 .. 1.5 ns), index_2 loads from
  0.5 fF up to 0.19044 pF times the drive (fingers), geometric like the kit's.
- One deck per (cell, arc, corner) holds one copy of the cell per table point (7 slews x 7
  loads), each with its own supply and input source, plus static copies per input state for the
  leakage .op; every input rises then falls, so one deck gives both edges at all 49 points and
  the models are loaded once (the load takes as long as the transient of 7 points).
- internal_power (pJ): the energy drawn from VPWR over the edge minus C_load*VDD^2/2, the kit's
  split (rise_power + fall_power + C_load*VDD^2 is the whole supply energy of a cycle).
- Input capacitance: the charge the input source delivers (rise) or takes back (fall) during its
  ramp, divided by VDD, at the middle slew and load of the table (index 4 of 7). (Over the whole
  edge, until the output settles, rise and fall would be equal by charge conservation.)
- Leakage: ``.op`` with gmin 1e-15 per input state, power = VDD * I(VPWR) in nW; the cell's
  leakage is the mean over the states.

Every deck's measurements are cached in build/char/cache/ by the sha256 of the extracted netlist
and the deck text: an unchanged cell is not simulated again. Decks run in parallel over half the
cores (see default_workers for the measurement behind that).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import files, flopchar, flow, magic, spec, spice, tech

LIB_NAME = "nudge_sc"
LIB_DIR = spec.ROOT / "lib"
CHAR = spec.ROOT / "build" / "char"
CACHE = CHAR / "cache"

# The kit's index_1 (input_net_transition, ns) and its load range (pF) for a drive-1 cell.
SLEWS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
LOAD_MIN, LOAD_MAX_1X, N_LOADS = 0.0005, 0.19044, 7
SLEW_LOW, SLEW_HIGH = 0.2, 0.8          # slew thresholds (fraction of VDD)
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)   # 0-100% ramp time over the 20-80% slew
CAP_POINT = 3                          # slew and load index where the pin capacitance is taken
MAX_INPUT_TRANSITION = 1.5
SETTLE_NS = 8.0                        # time left after each input ramp for the output to settle
T0_NS = 0.1
GMIN_LEAK = 1e-15
LEAK_FLOOR_NW = 1e-6   # below 1 fW the .op result is numerical noise (it even turns negative): 0
SLEWS_PER_DECK = 7                     # table rows simulated in one deck (one model load per deck)
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CharError(RuntimeError):
    pass


def corner_lib_name(c: spice.Corner) -> str:
    """tt_025C_1v80, the kit's naming."""
    volts = f"{c.vdd:.2f}".replace(".", "v")
    return f"{c.name}_{int(round(c.temp_c)):03d}C_{volts}"


def lib_path(corner_name: str) -> Path:
    return LIB_DIR / f"{LIB_NAME}__{corner_lib_name(spice.CORNERS[corner_name])}.lib"


# --- what a cell is ---------------------------------------------------------------------------
@dataclass
class Arc:
    in_pin: str
    out_pin: str
    sense: str          # negative_unate | positive_unate


def drive(cell: spec.Cell) -> int:
    return int(cell.recipe.get("params", {}).get("fingers", 1))


def loads(cell: spec.Cell) -> list[float]:
    top = LOAD_MAX_1X * drive(cell)
    r = (top / LOAD_MIN) ** (1 / (N_LOADS - 1))
    return [_sig(LOAD_MIN * r ** k) for k in range(N_LOADS)]


def functions(cell: spec.Cell) -> dict[str, str]:
    """Output pin -> expression, from spec.yaml's function ("Y = !A", "HI = 1; LO = 0")."""
    found = {}
    for part in str(cell.spec.get("function", "")).split(";"):
        if "=" in part:
            out, expr = (s.strip() for s in part.split("=", 1))
            found[out] = expr
    return found


def arcs(cell: spec.Cell) -> list[Arc]:
    result = []
    inputs = [p for p, d in cell.pins.items() if d == "input"]
    for out, expr in sorted(functions(cell).items()):
        if expr in ("0", "1"):
            continue
        m = re.fullmatch(r"(!?)\s*(\w+)", expr)
        if not m or m.group(2) not in inputs:
            raise CharError(f"{cell.name}: function {out} = {expr} is not a buffer or an inverter; "
                            "only those are characterized")
        result.append(Arc(m.group(2), out, "negative_unate" if m.group(1) else "positive_unate"))
    return result


def liberty_function(expr: str) -> str:
    if expr in ("0", "1"):
        return expr
    return f"({expr})"


# --- decks ------------------------------------------------------------------------------------
def _sig(v: float, digits: int = 7) -> float:
    return float(f"{v:.{digits}g}")


def _nets(cell: spec.Cell, k: int, arc: Arc | None, prefix: str = "") -> dict[str, str]:
    nets = {"VPWR": f"{prefix}vdd{k}", "VGND": "0", "VPB": f"{prefix}vdd{k}", "VNB": "0"}
    for p, d in cell.pins.items():
        if d in ("input", "output") and p not in nets:
            nets[p] = f"{prefix}{p.lower()}_{k}"
    if arc:
        nets[arc.in_pin] = f"a{k}"
        nets[arc.out_pin] = f"y{k}"
    return nets


def _x(netlist: Path, cell: spec.Cell, name: str, nets: dict[str, str]) -> str:
    ports = magic.subckt_ports(netlist, cell.name)
    return f"X{name} {' '.join(nets[p] for p in ports)} {cell.name}"


def leak_states(cell: spec.Cell) -> list[dict[str, int]]:
    inputs = sorted(p for p, d in cell.pins.items() if d == "input")
    return [{p: (n >> i) & 1 for i, p in enumerate(inputs)} for n in range(2 ** len(inputs))]


def _leak_part(cell: spec.Cell, netlist: Path, corner: spice.Corner) -> tuple[list[str], list[str]]:
    """Static copies of the cell, one per input state (elements), and the .op that prints
    leak<k> = VDD * I(VPWR) in W for each (control lines)."""
    elements, control = [], ["op"]
    for k, state in enumerate(leak_states(cell)):
        nets = _nets(cell, k, None, prefix="l")
        elements.append(f"* leakage state {k}: " + " ".join(f"{p}={v}" for p, v in state.items()))
        elements.append(f"Vddl{k} lvdd{k} 0 {{vdd}}")
        for p, v in state.items():
            elements.append(f"Vl{p}{k} {nets[p]} 0 {corner.vdd if v else 0:g}")
        elements.append(_x(netlist, cell, f"leak{k}", nets))
        control += [f"let leak{k} = -i(Vddl{k}) * {corner.vdd:g}", f"print leak{k}"]
    return elements, control


def leak_deck(cell: spec.Cell, netlist: Path, corner: spice.Corner) -> str:
    """Leakage alone (cells without arcs)."""
    elements, control = _leak_part(cell, netlist, corner)
    lines = [spice.header(corner, netlist, f"{cell.name} leakage per state").rstrip("\n"),
             f".option gmin={GMIN_LEAK:g}"] + elements + [".control"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def arc_deck(cell: spec.Cell, netlist: Path, corner: spice.Corner, arc: Arc,
             points: list[tuple[float, float]], leakage: bool = False) -> str:
    """One copy of the cell per (slew ns, load pF) point, each with its own supply and input
    source; every input rises at t1 and falls at t2 (measure names end in the point's number).
    With leakage, static copies per input state are added and an .op runs before the transient."""
    ramps = [slew * RAMP_PER_SLEW for slew, _ in points]
    t1 = T0_NS
    t2 = t1 + max(ramps) + SETTLE_NS
    stop = t2 + max(ramps) + SETTLE_NS
    # output edge names for the input rising (first) and falling (second) edges
    first, second = ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")
    title = f"{cell.name} {arc.in_pin}->{arc.out_pin}, {len(points)} (slew, load) points"
    lines = [spice.header(corner, netlist, title).rstrip("\n"), f".option gmin={GMIN_LEAK:g}"]
    for p, d in cell.pins.items():   # other inputs of the cell: none yet (buffers and inverters)
        if d == "input" and p != arc.in_pin:
            raise CharError(f"{cell.name}: side input {p} has no value")
    for k, ((slew, load), ramp) in enumerate(zip(points, ramps)):
        nets = _nets(cell, k, arc)
        lines.append(f"* point {k}: slew {slew:g} ns, load {load:g} pF")
        lines.append(f"Vdd{k} vdd{k} 0 {{vdd}}")
        lines.append(f"Va{k} a{k} 0 PWL(0 0 {t1:.5f}n 0 {t1 + ramp:.5f}n {{vdd}} {t2:.5f}n {{vdd}} "
                     f"{t2 + ramp:.5f}n 0)")
        lines.append(_x(netlist, cell, f"dut{k}", nets))
        lines.append(f"Cl{k} y{k} 0 {load:.7g}p")
    control = []
    if leakage:
        elements, control = _leak_part(cell, netlist, corner)
        lines += elements
    tran = f"tran 1p {stop + 0.05:.5f}n"
    half = "vdd/2"
    for k, ramp in enumerate(ramps):
        for edge_in, edge_out, t_from, t_to in (("rise", first, t1, t2), ("fall", second, t2, stop)):
            key = "r" if edge_out == "rise" else "f"
            lo, hi = (f"{SLEW_LOW:g}*vdd", f"{SLEW_HIGH:g}*vdd")
            a, b = (lo, hi) if edge_out == "rise" else (hi, lo)
            lines.append(f".meas tran d{key}{k} TRIG v(a{k}) VAL='{half}' {edge_in.upper()}=1 "
                         f"TARG v(y{k}) VAL='{half}' {edge_out.upper()}=1")
            lines.append(f".meas tran t{key}{k} TRIG v(y{k}) VAL='{a}' {edge_out.upper()}=1 "
                         f"TARG v(y{k}) VAL='{b}' {edge_out.upper()}=1")
            lines.append(f".meas tran q{key}{k} INTEG i(Vdd{k}) FROM={t_from:.5f}n TO={t_to:.5f}n")
            lines.append(f".meas tran a{key}{k} INTEG i(Va{k}) FROM={t_from:.5f}n TO={t_from + ramp:.5f}n")
            lines.append(f".meas tran v{key}{k} FIND v(y{k}) AT={t_to:.5f}n")
    if control:
        lines += [".control"] + control + [tran, ".endc"]
    else:
        lines.append("." + tran)
    lines += [".end", ""]
    return "\n".join(lines)


# --- running (cached, parallel) -------------------------------------------------------------
@dataclass
class Job:
    key: str            # label for progress lines; the deck's file name is made from it
    deck: str
    netlist: Path
    workdir: Path

    @property
    def digest(self) -> str:
        h = hashlib.sha256(self.netlist.read_bytes())
        h.update(b"\0")
        h.update(self.deck.encode())
        return h.hexdigest()


def _run_job(job: Job) -> dict[str, float]:
    path = CACHE / f"{job.digest}.json"
    if path.is_file():
        return json.loads(path.read_text())
    t0 = time.perf_counter()
    name = re.sub(r"[^\w.+-]+", "_", job.key.replace("->", "_"))
    log = spice.run(job.deck, job.workdir / name, name)   # a run folder per deck
    m = spice.measures(log)
    files.write_atomic(path, json.dumps(m, sort_keys=True))
    m["_seconds"] = time.perf_counter() - t0   # not cached: a cached deck took no time
    return m


def default_workers() -> int:
    """One deck a core. (Half the cores once: ngspice ran every batch deck on two OpenMP threads
    of its own, and four decks at once on four cores took 168 s each against 13 s alone;
    spice.run now asks for one thread.)"""
    return tech.cores()


def run_jobs(jobs: list[Job], workers: int | None = None, quiet: bool = False) -> list[dict[str, float]]:
    """Measures of every job, in order; cached ones are read without starting a process."""
    results: list[dict | None] = [None] * len(jobs)
    todo = []
    for i, job in enumerate(jobs):
        path = CACHE / f"{job.digest}.json"
        if path.is_file():
            results[i] = json.loads(path.read_text())
        else:
            todo.append(i)
    if todo:
        if not quiet:
            print(f"  {len(jobs) - len(todo)} decks cached, {len(todo)} to simulate", flush=True)
        # ngspice is built with OpenMP: one thread per run, the parallelism is across decks
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        with ProcessPoolExecutor(max_workers=workers or default_workers()) as pool:
            futures = {pool.submit(_run_job, jobs[i]): i for i in todo}
            for n, fut in enumerate(as_completed(futures), 1):
                i = futures[fut]
                results[i] = fut.result()
                if not quiet:
                    print(f"  [{n}/{len(todo)}] {jobs[i].key}", flush=True)
    seconds: dict[str, float] = {}
    for job, r in zip(jobs, results):
        secs = r.pop("_seconds", 0.0)
        cell = job.workdir.name
        if secs and job.workdir.parent.name in spice.CORNERS:   # characterization, not a re-simulation
            seconds[cell] = seconds.get(cell, 0.0) + secs
    for cell, secs in seconds.items():
        flow.record_time(cell, "liberty", secs)
    return results  # type: ignore[return-value]


# --- characterization --------------------------------------------------------------------------
@dataclass
class CellData:
    cell: spec.Cell
    area_um2: float
    loads: list[float] = field(default_factory=list)
    tables: dict = field(default_factory=dict)       # (arc out, quantity) -> 7x7 list
    power: dict = field(default_factory=dict)        # (arc out, rise|fall) -> 7x7 list
    pin_cap: dict = field(default_factory=dict)      # pin -> (rise pF, fall pF)
    leakage: list = field(default_factory=list)      # [(when, nW)]
    flop: dict | None = None                          # flopchar's results (flip-flops)


def area_um2(cell: spec.Cell) -> float:
    lay = cell.layout()
    return round(tech.to_um(lay.width) * tech.to_um(tech.row().height), 6)


def supported(cell: spec.Cell) -> bool:
    return cell.kind in ("logic", "tie", "tap", "fill", "flop")


def _netlist(name: str) -> Path:
    return flow.build_cell(name)["pex_spice"]


def characterize(corner_names: list[str], names: list[str] | None = None, workers: int | None = None,
                 quiet: bool = False) -> dict[str, dict[str, CellData]]:
    """corner -> cell -> CellData, for the supported cells (all of them by default).

    Two characterizations of one checkout run one after the other (a lock in build/char): the
    second reads the decks the first cached instead of simulating them again beside it. `make
    test` starts one (``--characterize-only``) beside the tests, and the first test that asks for
    the Liberty waits here until it is done."""
    with files.locked(CHAR / "characterize"):
        return _characterize(corner_names, names, workers, quiet)


def _characterize(corner_names: list[str], names: list[str] | None, workers: int | None,
                  quiet: bool) -> dict[str, dict[str, CellData]]:
    every = [c for c in spec.all_cells() if supported(c) and (names is None or c.name in names)]
    flops = [c for c in every if c.kind == "flop"]
    cells = [c for c in every if c.kind != "flop"]
    netlists = {c.name: _netlist(c.name) for c in every if c.has_devices}
    jobs: list[Job] = []
    where: list[tuple] = []     # (corner, cell, arc or None, [(slew i, load i)] per point, leakage?)
    for cname in corner_names:
        corner = spice.CORNERS[cname]
        for cell in cells:
            if not cell.has_devices:
                continue
            nl = netlists[cell.name]
            wd = CHAR / cname / cell.name
            cell_arcs = arcs(cell)
            if not cell_arcs:
                jobs.append(Job(f"{cname} {cell.name} leakage", leak_deck(cell, nl, corner), nl, wd))
                where.append((cname, cell.name, None, [], True))
                continue
            lds = loads(cell)
            for ai, arc in enumerate(cell_arcs):
                for first in range(0, len(SLEWS), SLEWS_PER_DECK):
                    sis = range(first, min(first + SLEWS_PER_DECK, len(SLEWS)))
                    idx = [(si, li) for si in sis for li in range(len(lds))]
                    leak = ai == 0 and first == 0
                    label = (f"{cname} {cell.name} {arc.in_pin}->{arc.out_pin} slews {sis[0] + 1}-{sis[-1] + 1}"
                             f" of {len(SLEWS)}" + (" +leakage" if leak else ""))
                    deck = arc_deck(cell, nl, corner, arc, [(SLEWS[si], lds[li]) for si, li in idx], leak)
                    jobs.append(Job(label, deck, nl, wd))
                    where.append((cname, cell.name, arc, idx, leak))
    # the flops' benches and the other cells' decks side by side (the simulator slots keep the
    # number of ngspice runs at the number of cores)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as both:
        flop_future = both.submit(flopchar.run_all, [c.name for c in flops], corner_names, netlists,
                                  None, quiet) if flops else None
        results = run_jobs(jobs, workers, quiet)
        flop_results = flop_future.result() if flop_future else {}

    out: dict[str, dict[str, CellData]] = {}
    for cname in corner_names:
        corner = spice.CORNERS[cname]
        out[cname] = {}
        for cell in cells:
            d = CellData(cell, area_um2(cell), loads(cell) if arcs(cell) else [])
            for arc in arcs(cell):
                for q in QUANTITIES:
                    d.tables[(arc.out_pin, q)] = [[0.0] * N_LOADS for _ in SLEWS]
                for e in ("rise", "fall"):
                    d.power[(arc.out_pin, e)] = [[0.0] * N_LOADS for _ in SLEWS]
            out[cname][cell.name] = d
    for (cname, name, arc, idx, leak), m in zip(where, results):
        d = out[cname][name]
        vdd = spice.CORNERS[cname].vdd
        if leak:
            for k, state in enumerate(leak_states(d.cell)):
                when = " & ".join((p if v else f"!{p}") for p, v in sorted(state.items()))
                nw = m[f"leak{k}"] * 1e9
                d.leakage.append((when, nw if nw >= LEAK_FLOOR_NW else 0.0))
        for k, (si, li) in enumerate(idx):
            load = d.loads[li]
            try:
                vals = {e: (m[f"d{e[0]}{k}"], m[f"t{e[0]}{k}"], m[f"q{e[0]}{k}"], m[f"v{e[0]}{k}"])
                        for e in ("rise", "fall")}
            except KeyError as exc:
                raise CharError(f"{cname} {name} slew {SLEWS[si]} load {load}: measure {exc} failed") from None
            for e, (dly, tr, q, vend) in vals.items():
                want = vdd if e == "rise" else 0.0
                if abs(vend - want) > 0.02 * vdd:
                    raise CharError(f"{cname} {name} slew {SLEWS[si]} load {load}: output {e} did not "
                                    f"settle ({vend:.3f} V); lengthen SETTLE_NS")
                d.tables[(arc.out_pin, f"cell_{e}")][si][li] = dly * 1e9
                d.tables[(arc.out_pin, f"{e}_transition")][si][li] = tr * 1e9
                energy_pj = -q * vdd * 1e12
                d.power[(arc.out_pin, e)][si][li] = energy_pj - 0.5 * load * vdd ** 2
            if si == CAP_POINT and li == CAP_POINT:
                # measures are named by the output edge; the input rises during the first one.
                # Charge out of the source's + terminal is -i(Va).
                in_rise, in_fall = ("f", "r") if arc.sense == "negative_unate" else ("r", "f")
                d.pin_cap[arc.in_pin] = (-m[f"a{in_rise}{k}"] / vdd * 1e12, m[f"a{in_fall}{k}"] / vdd * 1e12)
    for cname in corner_names:
        for cell in flops:
            d = CellData(cell, area_um2(cell))
            d.flop = flop_results[(cell.name, cname)]
            out[cname][cell.name] = d
    return out


# --- Liberty text ----------------------------------------------------------------------------------
def fmt(v: float) -> str:
    s = f"{_sig(v):.10f}"
    return "0.0000000000" if float(s) == 0 else s


def _list(vals) -> str:
    return ", ".join(fmt(v) for v in vals)


def _table(name: str, template: str, idx1, idx2, values, ind: str) -> list[str]:
    rows = [f'"{_list(r)}"' for r in values]
    body = (", \\\n" + ind + "        ").join(rows)
    return [f'{ind}{name} ("{template}") {{',
            f'{ind}    index_1("{_list(idx1)}");',
            f'{ind}    index_2("{_list(idx2)}");',
            f'{ind}    values({body});',
            f"{ind}}}"]


PG_PINS = [("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
           ("VPWR", "primary_power", "VPB")]


def _pg_pins(ind: str) -> list[str]:
    out = []
    for name, kind, bias in PG_PINS:
        out.append(f'{ind}pg_pin ("{name}") {{')
        out.append(f'{ind}    pg_type : "{kind}";')
        if bias:
            out.append(f'{ind}    related_bias_pin : "{bias}";')
        else:
            out.append(f'{ind}    physical_connection : "device_layer";')
        out.append(f'{ind}    voltage_name : "{name}";')
        out.append(f"{ind}}}")
    return out


def cell_text(d: CellData) -> list[str]:
    c = d.cell
    i1, i2, i3, i4 = "    ", "        ", "            ", "                "
    out = [f'{i1}cell ("{c.name}") {{']
    for when, nw in sorted(d.leakage):
        if len(d.leakage) > 1:
            out += [f"{i2}leakage_power () {{", f"{i3}value : {fmt(nw)};", f'{i3}when : "{when}";', f"{i2}}}"]
    out.append(f"{i2}area : {fmt(d.area_um2)};")
    out.append(f'{i2}cell_footprint : "{re.sub(r"_[0-9]+$", "", c.name)}";')
    if d.leakage:
        out.append(f"{i2}cell_leakage_power : {fmt(sum(v for _, v in d.leakage) / len(d.leakage))};")
    if c.kind == "logic":
        out += [f'{i2}driver_waveform_fall : "ramp";', f'{i2}driver_waveform_rise : "ramp";']
    if c.kind == "tap":
        out += [f"{i2}dont_touch : true;", f"{i2}is_tap_cell : true;"]
    if c.kind == "fill":
        out += [f"{i2}dont_touch : true;", f"{i2}is_decap_cell : true;", f"{i2}is_filler_cell : true;"]
    out += _pg_pins(i2)
    funcs = functions(c)
    cell_arcs = {a.out_pin: a for a in arcs(c)}
    for pin in sorted(p for p, dr in c.pins.items() if dr in ("input", "output")):
        direction = c.pins[pin]
        out.append(f'{i2}pin ("{pin}") {{')
        if direction == "input":
            cr, cf = d.pin_cap[pin]
            out += [f"{i3}capacitance : {fmt((cr + cf) / 2)};", f'{i3}clock : "false";',
                    f'{i3}direction : "input";', f"{i3}fall_capacitance : {fmt(cf)};",
                    f"{i3}max_transition : {fmt(MAX_INPUT_TRANSITION)};",
                    f'{i3}related_ground_pin : "VGND";', f'{i3}related_power_pin : "VPWR";',
                    f"{i3}rise_capacitance : {fmt(cr)};"]
        else:
            expr = funcs[pin]
            out += [f'{i3}direction : "output";', f'{i3}function : "{liberty_function(expr)}";']
            arc = cell_arcs.get(pin)
            if arc:
                out.append(f"{i3}internal_power () {{")
                out += _table("fall_power", "power_outputs_1", SLEWS, d.loads, d.power[(pin, "fall")], i4)
                out.append(f'{i4}related_pin : "{arc.in_pin}";')
                out += _table("rise_power", "power_outputs_1", SLEWS, d.loads, d.power[(pin, "rise")], i4)
                out.append(f"{i3}}}")
                trans = max(max(max(r) for r in d.tables[(pin, q)]) for q in ("rise_transition", "fall_transition"))
                out += [f"{i3}max_capacitance : {fmt(d.loads[-1])};", f"{i3}max_transition : {fmt(trans)};"]
            pdf = {"1": "!VPWR", "0": "VGND"}.get(expr, "(!VPWR + VGND)")
            out += [f'{i3}power_down_function : "{pdf}";',
                    f'{i3}related_ground_pin : "VGND";', f'{i3}related_power_pin : "VPWR";']
            if arc:
                out.append(f"{i3}timing () {{")
                for q in ("cell_fall", "cell_rise", "fall_transition"):
                    out += _table(q, "del_1_7_7", SLEWS, d.loads, d.tables[(pin, q)], i4)
                out.append(f'{i4}related_pin : "{arc.in_pin}";')
                out += _table("rise_transition", "del_1_7_7", SLEWS, d.loads, d.tables[(pin, "rise_transition")], i4)
                out += [f'{i4}timing_sense : "{arc.sense}";', f'{i4}timing_type : "combinational";',
                        f"{i3}}}"]
        out.append(f"{i2}}}")
    out.append(f"{i1}}}")
    return out


def _table1(name: str, template: str, idx1, values, ind: str) -> list[str]:
    return [f'{ind}{name} ("{template}") {{', f'{ind}    index_1("{_list(idx1)}");',
            f'{ind}    values("{_list(values)}");', f"{ind}}}"]


def _when(state: dict) -> str:
    return "&".join(p if state[p] else f"!{p}" for p in ("CLK", "D", "Q"))


def flop_cell_text(d: CellData) -> list[str]:
    """A flip-flop: ff (and the latch a flagging flop states), CLK with its internal power and
    minimum pulse widths, D with setup and hold tables, Q's rising_edge arc and internal power,
    ERR's arcs (D->ERR combinational, CLK->ERR at the edge that clears it)."""
    c, f = d.cell, d.flop
    tim, con, pul = f["timing"], f["constraints"], f["pulse"]
    style = flopchar.err_style(c)
    i1, i2, i3, i4 = "    ", "        ", "            ", "                "
    slews, loads_ = tim["slews"], tim["loads"]
    out = [f'{i1}cell ("{c.name}") {{']
    leak = sorted(f["pulse"]["leakage"], key=lambda s: _when(s))
    for s in leak:
        out += [f"{i2}leakage_power () {{", f"{i3}value : {fmt(max(s['nw'], 0.0))};",
                f'{i3}when : "{_when(s)}";', f"{i2}}}"]
    out.append(f"{i2}area : {fmt(d.area_um2)};")
    out.append(f'{i2}cell_footprint : "{re.sub(r"_[0-9]+$", "", c.name)}";')
    out.append(f"{i2}cell_leakage_power : {fmt(sum(max(s['nw'], 0.0) for s in leak) / len(leak))};")
    out += [f'{i2}driver_waveform_fall : "ramp";', f'{i2}driver_waveform_rise : "ramp";']
    out += [f'{i2}ff ("IQ","IQ_N") {{', f'{i3}clocked_on : "CLK";', f'{i3}next_state : "D";', f"{i2}}}"]
    latch = (style or {}).get("latch")
    if latch:
        out += [f'{i2}latch ("{latch["name"]}","{latch["name"]}_N") {{', f'{i3}data_in : "{latch["data_in"]}";',
                f'{i3}enable : "{latch["enable"]}";', f"{i2}}}"]
    out += _pg_pins(i2)
    # CLK
    cr, cf = tim["pin_cap"]["CLK"]
    out += [f'{i2}pin ("CLK") {{', f"{i3}capacitance : {fmt((cr + cf) / 2)};", f'{i3}clock : "true";',
            f'{i3}direction : "input";', f"{i3}fall_capacitance : {fmt(cf)};", f"{i3}internal_power () {{"]
    out += _table1("fall_power", "power_inputs_5", slews, tim["clk_power"]["fall"], i4)
    out += _table1("rise_power", "power_inputs_5", slews, tim["clk_power"]["rise"], i4)
    out += [f"{i3}}}", f"{i3}max_transition : {fmt(MAX_INPUT_TRANSITION)};", f'{i3}related_ground_pin : "VGND";',
            f'{i3}related_power_pin : "VPWR";', f"{i3}rise_capacitance : {fmt(cr)};", f"{i3}timing () {{"]
    out += _table1("fall_constraint", "constraint_3", pul["slews"], pul["low"], i4)
    out.append(f'{i4}related_pin : "CLK";')
    out += _table1("rise_constraint", "constraint_3", pul["slews"], pul["high"], i4)
    out += [f'{i4}timing_type : "min_pulse_width";', f"{i3}}}", f"{i2}}}"]
    # D
    dr, df = tim["pin_cap"]["D"]
    out += [f'{i2}pin ("D") {{', f"{i3}capacitance : {fmt((dr + df) / 2)};", f'{i3}clock : "false";',
            f'{i3}direction : "input";', f"{i3}fall_capacitance : {fmt(df)};",
            f"{i3}max_transition : {fmt(MAX_INPUT_TRANSITION)};", f'{i3}related_ground_pin : "VGND";',
            f'{i3}related_power_pin : "VPWR";', f"{i3}rise_capacitance : {fmt(dr)};"]
    for kind in ("setup", "hold"):
        out.append(f"{i3}timing () {{")
        out += _table("fall_constraint", "vio_3_3", con["clk_slews"], con["d_slews"], con[f"{kind}_fall"], i4)
        out.append(f'{i4}related_pin : "CLK";')
        out += _table("rise_constraint", "vio_3_3", con["clk_slews"], con["d_slews"], con[f"{kind}_rise"], i4)
        out += [f'{i4}timing_type : "{kind}_rising";', f"{i3}}}"]
    out.append(f"{i2}}}")
    # outputs
    tb = tim["tables"]

    def max_tr(prefix: str) -> float:
        return max(max(max(r) for r in tb[k]) for k in tb if k.startswith(prefix) and k.endswith("transition"))

    def tables(prefix: str, quantities: list[str], idx1) -> list[str]:
        lines = []
        for q in quantities:
            if q == "rise_transition":
                continue
            lines += _table(q, template(idx1), idx1, loads_, tb[f"{prefix}:{q}"], i4)
        return lines

    def template(idx1) -> str:
        return f"del_1_{len(idx1)}_{len(loads_)}"

    e_slews = tim.get("err_slews") or slews

    def common(pin: str) -> list[str]:
        return [f"{i3}max_capacitance : {fmt(loads_[-1])};", f"{i3}max_transition : {fmt(max_tr(pin + ':'))};",
                f'{i3}power_down_function : "(!VPWR + VGND)";', f'{i3}related_ground_pin : "VGND";',
                f'{i3}related_power_pin : "VPWR";']

    if style:
        out += [f'{i2}pin ("ERR") {{', f'{i3}direction : "output";', f'{i3}function : "{style["err_function"]}";']
        out += common("ERR")
        qs = [q for q in ("cell_fall", "cell_rise", "fall_transition", "rise_transition") if f"ERR:D:{q}" in tb]
        out.append(f"{i3}timing () {{")
        out += tables("ERR:D", qs, e_slews)
        out.append(f'{i4}related_pin : "D";')
        if "rise_transition" in qs:
            out += _table("rise_transition", template(e_slews), e_slews, loads_, tb["ERR:D:rise_transition"], i4)
        out += [f'{i4}timing_sense : "non_unate";', f'{i4}timing_type : "combinational";', f"{i3}}}"]
        out.append(f"{i3}timing () {{")
        out += tables("ERR:CLK", ["cell_fall", "fall_transition"], e_slews)
        out += [f'{i4}related_pin : "CLK";', f'{i4}timing_type : "{style["err_clear"]}_edge";', f"{i3}}}", f"{i2}}}"]
    out += [f'{i2}pin ("Q") {{', f'{i3}direction : "output";', f'{i3}function : "IQ";', f"{i3}internal_power () {{"]
    out += _table("fall_power", "power_outputs_5", slews, loads_, tim["power"]["Q:fall"], i4)
    out.append(f'{i4}related_pin : "CLK";')
    out += _table("rise_power", "power_outputs_5", slews, loads_, tim["power"]["Q:rise"], i4)
    out.append(f"{i3}}}")
    out += common("Q")
    out.append(f"{i3}timing () {{")
    out += tables("Q:CLK", ["cell_fall", "cell_rise", "fall_transition"], slews)
    out.append(f'{i4}related_pin : "CLK";')
    out += _table("rise_transition", "del_1_5_5", slews, loads_, tb["Q:CLK:rise_transition"], i4)
    out += [f'{i4}timing_type : "rising_edge";', f"{i3}}}", f"{i2}}}", f"{i1}}}"]
    return out


def _header(corner: spice.Corner) -> list[str]:
    cname = corner_lib_name(corner)
    lines = [
        "/*",
        f" * {LIB_NAME}__{cname}: nudge-flops SKY130 standard cells, generated by nudgeflops/liberty.py",
        " * (python -m nudgeflops.liberty); do not edit by hand.",
        " *",
        f" * Corner {corner.name}: {corner.vdd:.2f} V, {corner.temp_c:g} C, ngspice 45 with the model library",
        f" * $PDK_ROOT/{tech.PDK}/libs.tech/combined/sky130.lib.spice, section \"{corner.lib}\", cut by",
        " * nudgeflops/kitmodels.py to its .param and .option statements and the .subckt of each device",
        " * the cells use (the same numbers: tests/test_kitmodels.py).",
        " * Netlists: Magic extraction with C (no R) of each cell's layout.",
        " * Delays 50%-50%; transitions 20%-80%, unscaled (slew_derate_from_library 1.0); the input",
        " * is a linear rail-to-rail ramp lasting slew/0.6 (the kit's driver waveform \"ramp\").",
        " * Tables 7x7: input slew (the kit's indices) x load (0.5 fF .. 0.19044 pF times the drive).",
        " * internal_power: energy from VPWR over the edge minus C_load*VDD^2/2 (pJ), the kit's split.",
        " * Pin capacitance: charge from the input source during its ramp / VDD, at slew index 4",
        " * and load index 4 of the cell's table. Leakage: .op with gmin 1e-15, VDD*I(VPWR), nW;",
        " * values under 1e-6 nW (the noise of the .op, it turns negative there) are written as 0.",
        " *",
        " * Flip-flops (nudgeflops/flopchar.py): tables 5x5, CLK (or D) slew x load (Q and ERR carry the",
        " * same load). D histories: before the edge that captures it, D changed while CLK was low, or",
        " * while CLK was high after the edge before (past its hold; a flop whose ERR follows D while",
        " * CLK is high flags that change as a late arrival). CLK->Q rising_edge: the larger delay, and",
        " * the larger transition, of the two histories. Internal power of Q = supply energy of the",
        " * edge (D changed while CLK was low) minus that of an idle edge minus C_load*VDD^2/2; CLK",
        " * internal power = an idle edge's supply energy. Setup and hold (3x3, CLK slew x D slew, Q",
        " * loaded with 5 fF): in each history, the last D-to-CLK time at which clock-to-Q is 10 % over",
        " * its relaxed value in that history or Q is wrong; the larger of the two. Searched from 2.4 ns",
        " * down to -1.2 ns: every 200 ps where clock-to-Q is within 2 % of relaxed, every 25 ps where it",
        " * is more and over each 200 ps step that lands there; a push-out region narrower than 200 ps",
        " * with no such stretch beside it can be missed. min_pulse_width: the",
        " * narrowest 50%-50% CLK pulse after which Q takes D, rising and falling, with clock-to-Q",
        " * within 10 % of a wide pulse's (a pulse cannot be narrower than its ramp). The energies are",
        " * taken over an edge's high phase, in which D does not change. Leakage per (CLK, D, Q) state:",
        " * .op with gmin 1e-15 from the node voltages a transient left there; a state with CLK low is",
        " * reached with D changed while CLK was low (a flagging flop's ERR low). ERR: D->ERR",
        " * (non-unate) and the CLK edge that clears ERR, as each cell's spec.yaml states (liberty:);",
        " * for each ERR edge the larger delay and the larger transition of its two events, each on",
        " * its own.",
        " */",
    ]
    return lines


def library_text(corner_name: str, data: dict[str, CellData]) -> str:
    corner = spice.CORNERS[corner_name]
    cname = corner_lib_name(corner)
    v = corner.vdd
    L = _header(corner)
    L += [
        f'library ("{LIB_NAME}__{cname}") {{',
        '    technology("cmos");',
        '    delay_model : "table_lookup";',
        '    bus_naming_style : "%s[%d]";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    leakage_power_unit : "1nW";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit(1.0000000000, "pf");',
        "    revision : 1.0000000000;",
        "    default_cell_leakage_power : 0.0000000000;",
        "    default_fanout_load : 1.0000000000;",
        "    default_inout_pin_cap : 0.0000000000;",
        "    default_input_pin_cap : 0.0000000000;",
        f"    default_max_transition : {fmt(MAX_INPUT_TRANSITION)};",
        "    default_output_pin_cap : 0.0000000000;",
        "    default_leakage_power_density : 0.0000000000;",
        f'    default_operating_conditions : "{cname}";',
        f'    operating_conditions ("{cname}") {{',
        f"        voltage : {fmt(v)};",
        "        process : 1.0000000000;",
        f"        temperature : {fmt(corner.temp_c)};",
        '        tree_type : "balanced_tree";',
        "    }",
        '    power_lut_template ("power_outputs_1") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1("1, 2, 3, 4, 5, 6, 7");',
        '        index_2("1, 2, 3, 4, 5, 6, 7");',
        "    }",
        '    lu_table_template ("del_1_7_7") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1("1, 2, 3, 4, 5, 6, 7");',
        '        index_2("1, 2, 3, 4, 5, 6, 7");',
        "    }",
    ]
    L += [  # the flip-flops' tables (flopchar.py): 5 slews x 5 loads, 3 x 3 constraints
        '    power_lut_template ("power_inputs_5") {',
        '        variable_1 : "input_transition_time";',
        '        index_1("1, 2, 3, 4, 5");',
        "    }",
        '    power_lut_template ("power_outputs_5") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1("1, 2, 3, 4, 5");',
        '        index_2("1, 2, 3, 4, 5");',
        "    }",
        '    lu_table_template ("constraint_3") {',
        '        variable_1 : "related_pin_transition";',
        '        index_1("1, 2, 3");',
        "    }",
        '    lu_table_template ("del_1_5_5") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1("1, 2, 3, 4, 5");',
        '        index_2("1, 2, 3, 4, 5");',
        "    }",
        '    lu_table_template ("del_1_6_5") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1("1, 2, 3, 4, 5, 6");',
        '        index_2("1, 2, 3, 4, 5");',
        "    }",
        '    lu_table_template ("vio_3_3") {',
        '        variable_1 : "related_pin_transition";',
        '        variable_2 : "constrained_pin_transition";',
        '        index_1("1, 2, 3");',
        '        index_2("1, 2, 3");',
        "    }",
    ]
    for name, volts in (("VGND", 0.0), ("VNB", 0.0), ("VPB", v), ("VPWR", v)):
        L.append(f'    voltage_map("{name}", {fmt(volts)});')
    pct = lambda x: fmt(x * 100)  # noqa: E731
    L += [
        "    input_threshold_pct_fall : 50.000000000;".replace("50.000000000", pct(0.5)),
        f"    input_threshold_pct_rise : {pct(0.5)};",
        "    nom_process : 1.0000000000;",
        f"    nom_temperature : {fmt(corner.temp_c)};",
        f"    nom_voltage : {fmt(v)};",
        f"    output_threshold_pct_fall : {pct(0.5)};",
        f"    output_threshold_pct_rise : {pct(0.5)};",
        "    slew_derate_from_library : 1.0000000000;",
        f"    slew_lower_threshold_pct_fall : {pct(SLEW_LOW)};",
        f"    slew_lower_threshold_pct_rise : {pct(SLEW_LOW)};",
        f"    slew_upper_threshold_pct_fall : {pct(SLEW_HIGH)};",
        f"    slew_upper_threshold_pct_rise : {pct(SLEW_HIGH)};",
        "",
    ]
    for name in sorted(data):
        L += flop_cell_text(data[name]) if data[name].flop else cell_text(data[name])
        L.append("")
    L.append("}")
    return "\n".join(L) + "\n"


def write_liberty(corner_name: str, workers: int | None = None, quiet: bool = True) -> str:
    """The whole Liberty text of one corner (characterizing what the cache does not hold)."""
    return liberty_texts([corner_name], workers, quiet)[corner_name]


def liberty_texts(corner_names: list[str], workers: int | None = None, quiet: bool = True) -> dict[str, str]:
    """corner -> Liberty text; the corners' benches run side by side."""
    data = characterize(corner_names, workers=workers, quiet=quiet)
    return {c: library_text(c, data[c]) for c in corner_names}


# --- reading Liberty back ---------------------------------------------------------------------
@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)        # simple: name -> value; complex: name -> [args]
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"((?:[^"\\]|\\.)*)"|([^\s(){}:;,"]+)|([(){}:;,])', re.S)


def _tokens(text: str):
    for m in _TOKEN.finditer(text):
        if m.group(1) is not None:
            yield ("str", m.group(1))
        elif m.group(2) is not None:
            yield ("word", m.group(2))
        elif m.group(3) is not None:
            yield ("p", m.group(3))


def parse_liberty(text: str) -> Group:
    toks = list(_tokens(text))
    pos = 0

    def parse_block(kind: str, args: list[str]) -> Group:
        nonlocal pos
        g = Group(kind, args)
        while pos < len(toks):
            t = toks[pos]
            if t == ("p", "}"):
                pos += 1
                return g
            name = t[1]
            pos += 1
            t = toks[pos]
            if t == ("p", ":"):
                pos += 1
                val = []
                while toks[pos] != ("p", ";"):
                    val.append(toks[pos][1])
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(val)
            elif t == ("p", "("):
                pos += 1
                a = []
                while toks[pos] != ("p", ")"):
                    if toks[pos][0] != "p":
                        a.append(toks[pos][1])
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == ("p", "{"):
                    pos += 1
                    g.groups.append(parse_block(name, a))
                else:
                    if pos < len(toks) and toks[pos] == ("p", ";"):
                        pos += 1
                    g.attrs[name] = a
            else:
                raise CharError(f"Liberty parse error near token {pos}: {t}")
        if kind != "<file>":   # the text ended inside a group: a cut file, never a whole one
            raise CharError(f"the Liberty text ends inside group {kind}({', '.join(args)})")
        return g

    top = parse_block("<file>", [])
    if not top.groups:
        raise CharError("no library group in the Liberty text")
    return top.groups[0]


def _floats(s: str) -> list[float]:
    return [float(x) for x in s.split(",") if x.strip()]


def read_table(lib: Group, cell: str, out_pin: str, related: str, quantity: str):
    """(index_1, index_2, values) of one NLDM table of a cell's timing arc."""
    cg = lib.find("cell", cell)
    if not cg:
        raise CharError(f"no cell {cell} in the Liberty")
    pg = cg[0].find("pin", out_pin)
    if not pg:
        raise CharError(f"{cell}: no pin {out_pin}")
    for tg in pg[0].find("timing"):
        if tg.attrs.get("related_pin") == related:
            t = tg.find(quantity)
            if t:
                t = t[0]
                return (_floats(t.attrs["index_1"][0]), _floats(t.attrs["index_2"][0]),
                        [_floats(r) for r in t.attrs["values"]])
    raise CharError(f"{cell}: no {quantity} from {related} to {out_pin}")


def _bracket(idx: list[float], x: float) -> tuple[int, float]:
    """Lower index of the segment for x and the fraction along it (extrapolating at the ends)."""
    i = 0
    while i < len(idx) - 2 and x > idx[i + 1]:
        i += 1
    return i, (x - idx[i]) / (idx[i + 1] - idx[i])


def interpolate(table, slew: float, load: float) -> float:
    """Bilinear interpolation (linear extrapolation outside) as STA tools do for NLDM tables."""
    i1, i2, vals = table
    i, fx = _bracket(i1, slew)
    j, fy = _bracket(i2, load)
    v00, v01, v10, v11 = vals[i][j], vals[i][j + 1], vals[i + 1][j], vals[i + 1][j + 1]
    return (v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy) + v11 * fx * fy)


# --- arcs, as Liberty and the Verilog specify blocks state them --------------------------------
def _arc_key(timing_type: str, related: str, pin: str) -> list[tuple[str, str, str]]:
    if timing_type == "combinational":
        return [("path", related, pin)]
    if timing_type in ("rising_edge", "falling_edge"):
        edge = "posedge" if timing_type == "rising_edge" else "negedge"
        return [("path", f"{edge} {related}", pin)]
    if timing_type in ("setup_rising", "hold_rising"):
        return [("setuphold", f"posedge {related}", pin)]
    if timing_type == "min_pulse_width":
        return [("width", f"posedge {pin}", pin), ("width", f"negedge {pin}", pin)]
    raise CharError(f"timing_type {timing_type} has no Verilog counterpart here")


def liberty_arcs(cell: spec.Cell) -> list[dict]:
    """The arcs a flip-flop's Liberty entry states, each with the regex OpenSTA's report_lib_cell
    prints for it (from, to, role)."""
    found = [{"arc": "CLK->CLK width", "sta": r"(?m)^ CLK -> CLK\n  width"},
             {"arc": "CLK->D setup", "sta": r"(?m)^ CLK -> D\n  setup"},
             {"arc": "CLK->D hold", "sta": r"(?m)^ CLK -> D\n  hold"},
             {"arc": "CLK->Q", "sta": r"(?m)^ CLK -> Q\n  Reg Clk to Q\n  \^ -> \^\n  \^ -> v"}]
    style = flopchar.err_style(cell)
    if style:
        edge = "\\^" if style["err_clear"] == "rising" else "v"
        found += [{"arc": "D->ERR", "sta": r"(?m)^ D -> ERR\n  combinational"},
                  {"arc": "CLK->ERR", "sta": rf"(?m)^ CLK -> ERR\n  Reg Clk to Q\n  {edge} -> v"}]
    return found


def arcs_of(lib: Group, cell: str) -> list[tuple[str, str, str]]:
    """Every timing group of a cell in a parsed Liberty, as (kind, related, pin)."""
    found = []
    for pg in lib.find("cell", cell)[0].find("pin"):
        for tg in pg.find("timing"):
            found += _arc_key(tg.attrs.get("timing_type", "combinational"), tg.attrs["related_pin"], pg.args[0])
    return found


def specify_arcs(block: str) -> list[tuple[str, str, str]]:
    """Paths and checks of a Verilog specify block, as (kind, related, pin)."""
    found = []
    for m in re.finditer(r"\(\s*((?:posedge|negedge)\s+)?(\w+)\s*[-+]?=>\s*\(?\s*(\w+)", block):
        found.append(("path", f"{(m.group(1) or '').strip()} {m.group(2)}".strip(), m.group(3)))
    for m in re.finditer(r"\$setuphold\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(?:(?:posedge|negedge)\s+)?(\w+)", block):
        found.append(("setuphold", f"{m.group(1)} {m.group(2)}", m.group(3)))
    for m in re.finditer(r"\$width\s*\(\s*(posedge|negedge)\s+(\w+)", block):
        found.append(("width", f"{m.group(1)} {m.group(2)}", m.group(2)))
    return found


# --- re-simulation check ---------------------------------------------------------------------------
def simulate_point(cell_name: str, corner_name: str, slew_ns: float, load_pf: float,
                   workdir: Path | None = None) -> dict[str, dict[str, float]]:
    """Delays and transitions (ns) of every arc checked at one slew and load: arc out pin -> q -> value.
    Combinational cells: every arc. Flip-flops: CLK->Q, by flopchar's timing bench at that point.
    The cell is built before (a worker never builds one); ``workdir`` is the run folder."""
    cell = spec.load(cell_name)
    nl = flow.built(cell_name)["pex_spice"]
    corner = spice.CORNERS[corner_name]
    workdir = workdir or CHAR / "resim" / cell_name / corner_name
    result = {}
    if cell.kind == "flop":
        r = flopchar.timing(cell, nl, corner, slews_ns=[slew_ns], loads=[load_pf], workdir=workdir, q_only=True)
        result["Q"] = {"related": "CLK", **{q: r["tables"][f"Q:CLK:{q}"][0][0] for q in QUANTITIES}}
        return result
    for arc in arcs(cell):
        job = Job(f"resim_{corner_name}_{arc.in_pin}{arc.out_pin}_{slew_ns:g}_{load_pf:g}",
                  arc_deck(cell, nl, corner, arc, [(slew_ns, load_pf)]), nl, workdir)
        m = run_jobs([job], 1, quiet=True)[0]
        result[arc.out_pin] = {"related": arc.in_pin,
                               "cell_rise": m["dr0"] * 1e9, "cell_fall": m["df0"] * 1e9,
                               "rise_transition": m["tr0"] * 1e9, "fall_transition": m["tf0"] * 1e9}
    return result


def off_grid(cell_name: str) -> tuple[float, float]:
    """A slew and a load between table indices (in the middle of the tables, geometrically)."""
    cell = spec.load(cell_name)
    if cell.kind == "flop":
        slews, lds = flopchar.CLK_SLEWS_NS, flopchar.loads_pf()
    else:
        slews, lds = SLEWS, loads(cell)
    slew = round((slews[2] * slews[3]) ** 0.5, 4)
    load = round((lds[2] * lds[3]) ** 0.5, 5)
    if slew in slews or load in lds:
        raise CharError(f"{cell_name}: the off-grid point {slew} ns / {load} pF is a table index")
    return slew, load




def resim_check(lib_path: Path | str, cell: str, corner_name: str, slew_ns: float, load_pf: float,
                tol: float = 0.10, workdir: Path | None = None) -> dict:
    """Simulate the cell's arc(s) at (slew_ns, load_pf), which should not be table indices, and
    compare delays and transitions with the bilinear interpolation of the Liberty tables read
    back from lib_path. ``passed`` is True when every quantity is within tol (relative)."""
    lib = parse_liberty(Path(lib_path).read_text())
    sim = simulate_point(cell, corner_name, slew_ns, load_pf, workdir)
    report = {"cell": cell, "corner": corner_name, "slew_ns": slew_ns, "load_pf": load_pf, "tol": tol,
              "arcs": {}, "passed": True}
    for out_pin, values in sim.items():
        rel = values["related"]
        arc_rep = {}
        for q in QUANTITIES:
            t = read_table(lib, cell, out_pin, rel, q)
            if slew_ns in t[0] or load_pf in t[1]:
                raise CharError(f"slew {slew_ns} / load {load_pf} is a table index: pick an off-grid point")
            lib_v = interpolate(t, slew_ns, load_pf)
            err = (lib_v - values[q]) / values[q]
            ok = abs(err) <= tol
            arc_rep[q] = {"sim": values[q], "lib": lib_v, "rel_err": err, "passed": ok}
            report["passed"] &= ok
        report["arcs"][f"{rel}->{out_pin}"] = arc_rep
    return report


# --- the engine against the kit's own Liberty -------------------------------------------------
ENGINE_VS_KIT = spec.ROOT / "reports" / "engine_vs_kit.md"
ENGINE_TOL = 0.15


def kit_cell_group(lib_file: Path, cell: str) -> Group:
    """One cell of a (large) Liberty file, parsed alone: its text is cut out by brace count."""
    text = lib_file.read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise CharError(f"{lib_file}: no cell {cell}")
    depth, k = 0, text.index("{", start)
    while True:
        ch = text[k]
        depth += (ch == "{") - (ch == "}")
        k += 1
        if depth == 0:
            break
    return parse_liberty("library (cut) {\n" + text[start:k] + "\n}\n")


def engine_vs_kit(corner_name: str = "tt") -> dict:
    """dfxtp_1 from the kit, extracted by our Magic flow and characterized by flopchar's timing
    bench, beside the kit's own Liberty: clock-to-Q at every point of our table (the kit's
    table interpolated there) and the CLK pin capacitance."""
    from . import flopbench
    kit = flopbench.KIT_CELL
    nl = flopbench.kit_cell_netlist(kit)
    pins = {p: "input" for p in ("CLK", "D")}
    pins.update({"Q": "output", "VPWR": "power", "VGND": "ground", "VPB": "power", "VNB": "ground"})
    cell = spec.Cell(kit, nl.parent, {"cell": kit, "kind": "flop", "pins": pins}, {})
    corner = spice.CORNERS[corner_name]
    ours = flopchar.timing(cell, nl, corner, workdir=CHAR / corner_name / kit)
    kit_lib = tech.kit("libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{corner_lib_name(corner)}.lib")
    group = kit_cell_group(kit_lib, kit)
    rows, worst = [], 0.0
    for q in ("cell_rise", "cell_fall"):
        table = read_table(group, kit, "Q", "CLK", q)
        for si, slew in enumerate(ours["slews"]):
            for li, load in enumerate(ours["loads"]):
                mine = ours["tables"][f"Q:CLK:{q}"][si][li]
                theirs = interpolate(table, slew, load)
                err = (mine - theirs) / theirs
                worst = max(worst, abs(err))
                rows.append((f"clk-to-Q {q.split('_')[1]}", slew, load, mine, theirs, err))
    clk = group.find("cell", kit)[0].find("pin", "CLK")[0].attrs
    cap_rows = []
    for edge, k in (("rise", 0), ("fall", 1)):
        mine = ours["pin_cap"]["CLK"][k]
        theirs = float(clk[f"{edge}_capacitance"])
        err = (mine - theirs) / theirs
        worst = max(worst, abs(err))
        cap_rows.append((edge, mine, theirs, err))
    return {"rows": rows, "caps": cap_rows, "worst": worst, "corner": corner_name,
            "passed": worst <= ENGINE_TOL, "kit_lib": kit_lib.name}


def engine_vs_kit_markdown(r: dict) -> str:
    L = [f"# The characterization engine on the kit's {flopchar_kit_name()}",
         "",
         f"Written by `make liberty` (liberty.engine_vs_kit). The kit's dfxtp_1, extracted by the same Magic flow",
         "as our cells (C, no R), characterized by nudgeflops/flopchar.py's timing bench at "
         f"{r['corner']} (ngspice 45, combined/sky130.lib.spice cut by nudgeflops/kitmodels.py), beside the kit's own "
         f"`{r['kit_lib']}` interpolated bilinearly at our table points. This validates the engine",
         f"(benches, thresholds, measurements), not our cells. Limit: within {ENGINE_TOL:.0%} everywhere.",
         "",
         f"Largest difference: {r['worst']:.1%} ({'within' if r['passed'] else 'OUTSIDE'} {ENGINE_TOL:.0%}).",
         "",
         "| quantity | CLK slew ns | load pF | engine ns | kit Liberty ns | difference |",
         "|---|---|---|---|---|---|"]
    for name, slew, load, mine, theirs, err in r["rows"]:
        L.append(f"| {name} | {slew:g} | {load:g} | {mine:.4f} | {theirs:.4f} | {err:+.1%} |")
    L += ["", "| CLK capacitance | engine fF | kit Liberty fF | difference |", "|---|---|---|---|"]
    for edge, mine, theirs, err in r["caps"]:
        L.append(f"| {edge} | {mine * 1000:.3f} | {theirs * 1000:.3f} | {err:+.1%} |")
    return "\n".join(L) + "\n"


def flopchar_kit_name() -> str:
    from . import flopbench
    return flopbench.KIT_CELL


# --- entry point ----------------------------------------------------------------------------------
def write_all(workers: int | None = None) -> list[Path]:
    t0 = time.perf_counter()
    corners = sorted(spice.CORNERS)
    data = characterize(corners, workers=workers)
    skipped = sorted(c.name for c in spec.all_cells() if not supported(c))
    if skipped:
        print(f"  not characterized (kind not supported yet): {', '.join(skipped)}")
    written = []
    for cname in corners:
        path = lib_path(cname)
        text = library_text(cname, data[cname])
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
            print(f"  wrote {path.relative_to(spec.ROOT)}")
        else:
            print(f"  unchanged {path.relative_to(spec.ROOT)}")
        written.append(path)
    # lib/nudge_sc.v's specify numbers are the tt Liberty's: written again from what was just written
    from . import views
    vpath = views.LIB / f"{views.LIB_NAME}.v"
    changed = views.write_if_changed(vpath, views.verilog_text(spec.all_cells()))
    print(f"  {'wrote' if changed else 'unchanged'} {vpath.relative_to(spec.ROOT)}")
    written.append(vpath)
    r = engine_vs_kit("tt")
    ENGINE_VS_KIT.parent.mkdir(parents=True, exist_ok=True)
    ENGINE_VS_KIT.write_text(engine_vs_kit_markdown(r))
    print(f"  wrote {ENGINE_VS_KIT.relative_to(spec.ROOT)}: largest difference {r['worst']:.1%}")
    written.append(ENGINE_VS_KIT)
    print(f"characterized in {time.perf_counter() - t0:.1f} s")
    return written


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nudgeflops.liberty", description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores this process may use)")
    ap.add_argument("--characterize-only", action="store_true",
                    help="run (or read from build/char/cache) every corner's benches and write no file of lib/ "
                         "(`make test` runs it beside the tests)")
    args = ap.parse_args(argv)
    from . import views
    try:
        if args.characterize_only:
            t0 = time.perf_counter()
            flow.build_all(jobs=args.jobs)   # every cell (the tests build them all too: one of the two waits)
            characterize(sorted(spice.CORNERS), workers=args.jobs)
            print(f"characterized {', '.join(sorted(spice.CORNERS))} in {time.perf_counter() - t0:.0f} s")
            return 0
        write_all(args.jobs)
    except (tech.SetupError, spec.SpecError, spice.SimError, CharError, views.ViewError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
