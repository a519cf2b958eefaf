"""ngspice 45 benches on extracted netlists, and their measurements.

Every deck is written beside its results so it can be rerun by hand with ``ngspice -b deck.sp``.
Models: the kit's combined/sky130.lib.spice (it sets ``.option scale=1.0u`` itself), cut to the
cells' devices (tech.spice_models(), nudgeflops/kitmodels.py: build/models/sky130.lib.spice).
"""
from __future__ import annotations

import contextlib
import fcntl
import math
import os
import random
import re
import resource
import select
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import files, magic, tech


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str
    vdd: float
    temp_c: float


CORNERS = {"tt": Corner("tt", "tt", 1.80, 25.0), "ss": Corner("ss", "ss", 1.60, 100.0)}


class SimError(RuntimeError):
    pass


def header(corner: Corner, netlist: Path, title: str) -> str:
    return (f"* {title} at {corner.name} ({corner.vdd:.2f} V, {corner.temp_c:g} C)\n"
            f".lib {tech.spice_models()} {corner.lib}\n"
            f".include {netlist.resolve()}\n"
            f".temp {corner.temp_c:g}\n"
            f".param vdd={corner.vdd}\n")


def instance(netlist: Path, cell: str, nets: dict[str, str]) -> str:
    """X line with the nets in the .subckt's own port order (read from the netlist)."""
    ports = magic.subckt_ports(netlist, cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise SimError(f"{cell}: no net given for port(s) {missing}")
    return f"Xdut {' '.join(nets[p] for p in ports)} {cell}\n"


# Every ngspice of every process on the machine that runs this package takes one of SLOTS lock
# files while it runs, so that parallel cells, sweeps, corners (and checkouts) never start more
# simulators than the machine has cores (each can take 0.3-1 GB: 48 at once were killed for
# memory on a 24 GB machine).


SLOTS = int(os.environ.get("NUDGE_SPICE_SLOTS", 0)) or tech.cores()
LOCKS = Path(os.environ.get("NUDGE_SPICE_LOCKS", "/tmp/nudgeflops-spice-slots"))
_FATAL = re.compile(r"(?m)^\s*Error|singular matrix|timestep too small", re.I)


PROFILE = os.environ.get("NUDGE_SPICE_PROFILE")   # a file: one line per simulator run (where the CPU goes)


def _profile(label: str, wall_s: float, cpu_s: float) -> None:
    with open(PROFILE, "a") as f:
        f.write(f"{wall_s:.2f}\t{cpu_s:.2f}\t{label}\n")


@contextlib.contextmanager
def slot(label: str = ""):
    """Hold one of the SLOTS simulator slots (a file lock) for the duration."""
    LOCKS.mkdir(parents=True, exist_ok=True)
    start = random.Random(os.getpid()).randrange(SLOTS)
    while True:
        for k in range(SLOTS):
            f = open(LOCKS / f"spice_{(start + k) % SLOTS}.lock", "w")
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                f.close()
                continue
            t0, c0 = time.perf_counter(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            try:
                yield
            finally:
                fcntl.flock(f, fcntl.LOCK_UN)
                f.close()
                if PROFILE:
                    _profile(label, time.perf_counter() - t0,
                             resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0)
            return
        time.sleep(0.2)


# Read by ngspice from the folder it starts in. Two threads a simulator (ngspice's default) on
# top of one simulator a core spin-wait against each other: four 49-copy decks at once on four
# cores took 168 s each against 13 s alone.
SPICEINIT = "* nudgeflops: one thread per simulator; the benches run side by side\nset num_threads=1\n"


def run(deck: str, workdir: Path, name: str, timeout_s: int = 1800, measures_may_fail: bool = False) -> str:
    """Run a deck with ``ngspice -b`` in workdir (deck, log and a .spiceinit kept there).
    One OpenMP thread per simulator, several side by side: ngspice sets its own thread count
    when it sets a circuit up (2, unless its variable ``num_threads`` says otherwise) and
    ignores OMP_NUM_THREADS and ``-D num_threads=1``; a .spiceinit in the folder it starts in
    sets the variable (see SPICEINIT). ``measures_may_fail``: a .meas that found nothing is no error (a
    sweep expects some; the measure is then missing from the result)."""
    ngspice = tech.require_tool("ngspice")
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    files.write_if_changed(workdir / ".spiceinit", SPICEINIT)
    # the files the deck writes (wrdata, write) are removed first: a run that stops before
    # writing them leaves nothing of an earlier run to be read as its own
    for out in re.findall(r"(?m)^\s*(?:wrdata|write)\s+(\S+)", deck):
        (workdir / out).unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with slot(str(path)):
        proc = tech.run_tool([ngspice, "-b", path.name], timeout_s, cwd=workdir, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, env=env)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines() if _FATAL.search(ln)
           and not (measures_may_fail and "measure" in ln.lower())]
    if proc.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {path} (exit {proc.returncode}); see {workdir / (name + '.log')}")
    if not re.search(r"(?m)^Circuit: ", log):   # ngspice -b names the circuit it read, every run
        raise SimError(f"ngspice read no circuit from {path} (exit {proc.returncode}, nothing printed); "
                       f"see {workdir / (name + '.log')}")
    return log


def measures(log: str) -> dict[str, float]:
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def read_wrdata(path: Path) -> list[list[float]]:
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if parts:
            rows.append([float(v) for v in parts])
    return rows


# --- the benches of the foundation cells ---------------------------------------------------
def random_bits(count: int, seed: int) -> list[int]:
    rng = random.Random(seed)
    return [rng.randint(0, 1) for _ in range(count)]


def pwl_events(changes: list[tuple[float, int]], slew_ps: float, vdd: str = "vdd") -> str:
    """PWL text for (time_ps, bit) changes: each starts its 0-100% ramp (slew_ps / 0.8, the slew
    being 10-90%) half a ramp before the stated time, so the 50% point falls on it."""
    ramp = slew_ps / 0.8
    points = [(0.0, changes[0][1])]
    for (t, b), (_, prev) in zip(changes[1:], changes):
        if b != prev:
            points += [(t - ramp / 2, prev), (t + ramp / 2, b)]
    return " ".join(f"{t:g}p '{vdd}*{b}'" for t, b in points)


# The check benches (vector tests, flag sweeps) tie every node to ground through this, so that
# a node left floating solves: an open (the damage suite cuts inner nodes and swaps pins, which
# leaves a gate driven by nothing) is then judged by its wrong vectors or flags, where without
# it ngspice stopped on a singular matrix and no verdict was drawn. 1 TOhm draws 1.8 pA at VDD,
# far below any current a logic value depends on.
RSHUNT_OHM = 1e12
RSHUNT = f".option rshunt={RSHUNT_OHM:g}\n"


# ngspice caps its internal step at .tran's step: edges are resolved by its error control and
# the sources' breakpoints whatever the cap, so a small cap only adds steps where nothing moves.
# 200 ps (was 20 ps) halved dffcn_1's 201-cycle run (33 s to 17 s) and changed no logic value
# at any strobe (Q and ERR within 6 mV of the 20 ps run).
VECTOR_STEP_PS = 200


# An output is read at a strobe as a logic level: low at or below 20 % of VDD, high at or above
# 80 % (the slew thresholds of the kit's Liberty: between them an edge is still under way). A value
# between the two is no logic level, never a bit: a VDD/2 reading once took an ERR of 0.83 V at
# ss (VDD 1.6 V) for a flag (issue 42). The flag test and the vector tests read so.
LOW_FRAC, HIGH_FRAC = 0.20, 0.80


def level(volts: float, vdd: float) -> int | None:
    """1, 0, or None for a value that is neither level."""
    if volts <= LOW_FRAC * vdd:
        return 0
    if volts >= HIGH_FRAC * vdd:
        return 1
    return None


def sampled_transient(netlist: Path, cell: str, corner: Corner, workdir: Path, name: str,
                      drives: dict[str, list[tuple[float, int]]], outputs: list[str],
                      strobes_ps: list[float], slew_ps: float, load_ff: float) -> list[dict[str, int]]:
    """Inputs driven by PWL sources from (time_ps, bit) changes, outputs loaded with load_ff and
    read at each strobe as logic levels (``level``: 1, 0, or None for a value between 20 % and
    80 % of VDD, which equals no model value, so it is a mismatch)."""
    nets = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    nets.update({p: p.lower() for p in list(drives) + outputs})
    stop = max(strobes_ps) + 100
    sources = "".join(f"V{p} {p.lower()} 0 PWL({pwl_events(ch, slew_ps)})\n" for p, ch in drives.items())
    loads = "".join(f"C{o} {o.lower()} 0 {load_ff}f\n" for o in outputs)
    data = workdir.resolve() / f"{name}.txt"
    deck = header(corner, netlist, f"{cell} {name}") + RSHUNT + instance(netlist, cell, nets) + f"""
Vdd vpwr 0 {{vdd}}
{sources}{loads}.tran {VECTOR_STEP_PS:g}p {stop:g}p
.control
run
wrdata {data} {' '.join(f'v({o.lower()})' for o in outputs)}
.endc
.end
"""
    run(deck, workdir, name)
    rows = read_wrdata(data)
    samples = []
    for t in strobes_ps:
        sample = {}
        for k, o in enumerate(outputs):
            col = [[r[2 * k], r[2 * k + 1]] for r in rows]
            v = _interp(col, t * 1e-12)
            sample[o] = level(v, corner.vdd)
        samples.append(sample)
    return samples


def _interp(rows: list[list[float]], t: float) -> float:
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise SimError(f"time {t} outside the simulated range")


def tie_dc(netlist: Path, cell: str, corner: Corner, test: dict, workdir: Path) -> dict[str, float]:
    """Power-up ramp with the stated load current drawn from HI and pushed into LO (as resistors
    sized for load_ua at the full supply), then the levels as fractions of VPWR."""
    r_load = corner.vdd / (test["load_ua"] * 1e-6)
    nets = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0", "HI": "hi", "LO": "lo"}
    deck = header(corner, netlist, f"{cell} tie levels") + instance(netlist, cell, nets) + f"""
Vdd vpwr 0 PWL(0 0 1u {{vdd}})
Rhi hi 0 {r_load:.6g}
Rlo lo vpwr {r_load:.6g}
.tran 10n 3u
.meas tran vhi FIND v(hi) AT=2.9u
.meas tran vlo FIND v(lo) AT=2.9u
.meas tran ihi FIND i(Vdd) AT=2.9u
.end
"""
    m = measures(run(deck, workdir, f"tie_{corner.name}"))
    return {"hi_v": m["vhi"], "lo_v": m["vlo"], "hi_frac": m["vhi"] / corner.vdd,
            "lo_frac": m["vlo"] / corner.vdd, "load_ua": test["load_ua"], "r_load_ohm": r_load}


def ext_equivalents(ext: Path) -> dict[str, str]:
    """Label -> the name Magic gave its net (``equiv`` lines of a .ext file)."""
    found = {}
    for a, b in re.findall(r'(?m)^equiv "([^"]+)" "([^"]+)"', ext.read_text()):
        found[b] = a
    return found


def tap_dc(netlist: Path, ext: Path, cell: str, corner: Corner, test: dict, workdir: Path) -> dict[str, float]:
    """VPWR and VGND driven through probe_r_ohm; each body pin is read on the net Magic
    extracted it on. A body the tap did not join is a port of its own, held at mid-supply by
    1 Gohm, and reads far from its rail."""
    equiv = ext_equivalents(ext)
    node = {pin: f"n_{equiv.get(pin, pin)}" for pin in ("VPWR", "VGND", "VPB", "VNB")}
    ports = magic.subckt_ports(netlist, cell)
    r = test["probe_r_ohm"]
    holds = "".join(f"Rhold_{p} n_{p} vmid 1G\n" for p in ports)
    deck = header(corner, netlist, f"{cell} tap connections") + \
        instance(netlist, cell, {p: f"n_{p}" for p in ports}) + f"""
Vdd vpwr 0 {{vdd}}
Vmid vmid 0 {{vdd/2}}
Rpwr vpwr {node['VPWR']} {r}
Rgnd {node['VGND']} 0 {r}
{holds}.op
.control
run
print v({node['VPWR']}) v({node['VGND']}) v({node['VPB']}) v({node['VNB']})
.endc
.end
"""
    log = run(deck, workdir, f"tap_{corner.name}")
    v = {k: float(x) for k, x in re.findall(r"(?m)^v\((\w+)\)\s*=\s*([-+0-9.eE]+)", log)}
    vpwr, vgnd, vpb, vnb = (v[node[p].lower()] for p in ("VPWR", "VGND", "VPB", "VNB"))
    return {"vpb_drop_mv": abs(vpwr - vpb) * 1e3, "vnb_rise_mv": abs(vnb - vgnd) * 1e3,
            "vpb_v": vpb, "vnb_v": vnb}


def fill_dc(netlist: Path, cell: str, corner: Corner, workdir: Path) -> dict[str, float]:
    """Capacitance between the rails from a 1 MHz AC current (C = Im(I) / (2 pi f V)), bodies
    tied as a row's taps tie them; leakage from VPWR at .op with a small gmin."""
    nets = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    f_hz = 1e6
    deck = header(corner, netlist, f"{cell} rail capacitance and leakage") + instance(netlist, cell, nets) + f"""
Vdd vpwr 0 DC {{vdd}} AC 1
.option gmin=1e-15
.control
op
let ileak = -i(Vdd)
print ileak
ac lin 1 {f_hz:g} {f_hz:g}
let cap = imag(-i(Vdd)) / (2 * 3.141592653589793 * {f_hz:g})
print cap
.endc
.end
"""
    log = run(deck, workdir, f"fill_{corner.name}")
    m = measures(log)
    return {"cap_ff": m["cap"] * 1e15, "leak_na": m["ileak"] * 1e9}


# --- an interactive ngspice: one circuit, many transients --------------------------------------
class Session:
    """One ngspice in pipe mode (``ngspice -p``) on one deck, holding a simulator slot for its
    life: the models and the circuit are loaded once (about 8 s for the kit's models, and tens
    of ms per transistor instance), then each transient costs only its own analysis. Sources
    and loads are changed between runs with ``alter``; measurements are ``meas`` commands.

    Every command sent and every answer is kept in <workdir>/<name>.session.log beside the
    deck, so a designer can replay a run by hand: ``ngspice <name>.sp`` and paste the commands.
    """

    SENTINEL = "@@NUDGE_DONE"

    def __init__(self, deck: str, workdir: Path, name: str, timeout_s: float = 900):
        ngspice = tech.require_tool("ngspice")
        workdir.mkdir(parents=True, exist_ok=True)
        self.deck_path = workdir / f"{name}.sp"
        self.deck_path.write_text(deck)
        files.write_if_changed(workdir / ".spiceinit", SPICEINIT)
        self.log_path = workdir / f"{name}.session.log"
        self.timeout_s = tech.guard_s(timeout_s)   # a guard against a hung simulator, not a limit
        self._log = open(self.log_path, "w")
        self._slot = slot(str(self.deck_path))
        self._slot.__enter__()
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.proc = subprocess.Popen([ngspice, "-p", "-n"], cwd=workdir,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     env=env)
        self._buf = b""
        try:
            # an interactive ngspice runs its devices on OpenMP threads whatever OMP_NUM_THREADS
            # says (two threads: 1.4x faster, 2x the CPU); one thread a simulator, as in batch
            loaded = self.cmd(f"set nfdone=DONE\nset num_threads=1\nsource {self.deck_path.name}\noption noinit")
        except SimError:
            self.close()
            raise
        if re.search(r"(?mi)^\s*error", loaded):
            self.close()
            raise SimError(f"ngspice could not load {self.deck_path}; see {self.log_path}")

    def cmd(self, text: str) -> str:
        """Send one or more commands; the text ngspice printed until they were done."""
        self._log.write(f"### {text}\n")
        try:
            self.proc.stdin.write(f"{text}\necho {self.SENTINEL[:-4]}$nfdone\n".encode())
            self.proc.stdin.flush()
        except OSError as e:
            # a simulator that has already ended closes its end of the pipe: whether that shows
            # here (EPIPE) or as the end of its output below depends on timing alone, and both
            # are the same fault of the run
            self._log.write(self._buf.decode(errors="replace"))
            self.close()
            raise SimError(f"ngspice ended before it read its commands ({e.strerror}); see {self.log_path}") from e
        deadline = time.monotonic() + self.timeout_s
        fd = self.proc.stdout.fileno()
        while True:
            lines = self._buf.split(b"\n")
            for k, ln in enumerate(lines[:-1]):
                s = ln.decode(errors="replace")
                if s.rstrip().endswith(self.SENTINEL) and "$" not in s:
                    out = b"\n".join(lines[:k]).decode(errors="replace")
                    self._buf = b"\n".join(lines[k + 1:])
                    self._log.write(out + "\n")
                    self._log.flush()
                    return out
            left = deadline - time.monotonic()
            if left <= 0:
                self.close()
                raise tech.ToolHung(f"ngspice did not answer within its {self.timeout_s:g} s guard and was stopped "
                                    f"(a hung simulator: the run fails, no verdict is drawn from it); see {self.log_path}")
            ready, _, _ = select.select([fd], [], [], min(left, 5))
            if ready:
                data = os.read(fd, 1 << 16)
                if not data:
                    self._log.write(self._buf.decode(errors="replace"))
                    self.close()
                    raise SimError(f"ngspice ended while running; see {self.log_path}")
                self._buf += data

    # ngspice 45 sometimes gives up with "timestep too small" at a PWL corner (seen at one D
    # ramp of the flop benches: every option tried failed there, 21 ps or 100 ps caps instead
    # of 20 ps ran). A transient that fails so is run again with another step cap, and the
    # retry is in the session log.
    RETRY_STEP_FACTORS = (1.0, 1.07, 0.77)

    def tran(self, step_ps: float, stop_ps: float) -> None:
        for factor in self.RETRY_STEP_FACTORS:
            out = self.cmd(f"destroy all\ntran {step_ps * factor * 1e-12:.6g} {stop_ps * 1e-12:.6g}")
            if not _FATAL.search(out):
                return
            if "too small" not in out.lower():
                break
        raise SimError(f"the transient failed; see {self.log_path}")

    def meas(self, lines: list[str]) -> dict[str, float]:
        """Run ``meas`` commands (without the leading 'meas'); a measure that found nothing is
        missing from the result."""
        out = self.cmd("\n".join(f"meas {ln}" for ln in lines))
        return {k: v for k, v in measures(out).items() if k not in ("from", "to", "targ", "trig")}

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write(b"quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        for pipe in (self.proc.stdin, self.proc.stdout):
            try:
                pipe.close()   # bytes left unsent to an ended simulator are dropped, not raised later
            except OSError:
                pass
        if self._slot is not None:
            self._slot.__exit__(None, None, None)
            self._slot = None
        self._log.close()

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, *exc) -> None:
        self.close()


def pwl_vector(points: list[tuple[float, float]]) -> str:
    """An ``alter`` vector for a PWL source from (time_ps, volts): plain numbers in seconds
    (ngspice does not read unit suffixes inside the brackets)."""
    return "[ " + " ".join(f"{t * 1e-12:.6g} {v:.6g}" for t, v in points) + " ]"
