"""The independent benches' common parts: ngspice -b on a deck a test writes itself, in a run
folder of its own, and its .meas values read back (tests/test_d_history.py,
tests/test_liberty_entries.py).

Nothing here comes from the characterization (nudgeflops/liberty.py, flopchar.py, spice.py's
decks and readers): the decks follow the conventions the Liberty header states, spice.CORNERS
gives only each corner's model section, supply and temperature, and kitmodels.path() the model
file (the kit's, cut to the library's devices; see header).
"""
import os
import re
import subprocess
from pathlib import Path

from nudgeflops import kitmodels, spice

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NUMBER = r"[-+]?\d[\d.]*(?:e[-+]?\d+)?"


def run_folder(folder: Path) -> None:
    """A run folder of its own, whose .spiceinit gives ngspice one thread (with its default two,
    two runs a core spin-wait against each other: the project's rule is one thread a run)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def read_meas(stdout: str, names: list[str]) -> dict[str, float]:
    """The value ngspice printed for each of the names (lower case) it printed one for: a .meas
    result line `name = value` or a `print` line `name = value`. A name with no value is absent."""
    wanted = {n.lower() for n in names}
    got = {}
    for line in stdout.splitlines():
        m = re.match(rf"^(\w+)\s*=\s*({NUMBER})", line.strip(), re.I)
        if m and m.group(1).lower() in wanted:
            got[m.group(1).lower()] = float(m.group(2))
    return got


def run_ngspice(deck: str, folder: Path, name: str, required: str = r"\w+") -> dict[str, float]:
    """Run one deck in batch mode in its own folder: every .meas (and `print`ed let) value, by
    name. Each name that matches ``required`` (all, unless told) must give a number; one that may
    find no crossing (Q never switched: the copy is then judged wrong) is left out when it gives
    none."""
    run_folder(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    p = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    if p.returncode != 0 or "Circuit:" not in p.stdout:
        raise AssertionError(f"ngspice failed on {path}:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    wanted = [w.lower() for w in re.findall(r"(?im)^\.meas\s+(?:tran|op|dc)\s+(\w+)", deck)]
    wanted += [w.lower() for w in re.findall(r"(?im)^\s*print\s+(\w+)\s*$", deck)]
    got = read_meas(p.stdout, wanted)
    missing = [w for w in wanted if w not in got and re.fullmatch(required, w)]
    if missing:
        raise AssertionError(f"{path}: no value for {missing}")
    return got


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", netlist.read_text())
    m = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    assert m, f"{netlist}: no .subckt {cell}"
    return m.group(1).split()


def instance(tag: str, ports: list[str], cell: str, d: str, clk: str, load_pf: float, vdd: str = "vdd") -> str:
    """A flop copy: Q and ERR (when it has one) each loaded with load_pf (the Liberty header: Q
    and ERR carry the same load), its supply on net vdd unless told."""
    nets = {"VPWR": vdd, "VPB": vdd, "VGND": "0", "VNB": "0", "D": d, "CLK": clk,
            "Q": f"q{tag}", "ERR": f"err{tag}"}
    text = f"x{tag} {' '.join(nets[p] for p in ports)} {cell}\ncq{tag} q{tag} 0 {load_pf:g}p\n"
    if "ERR" in ports:
        text += f"cerr{tag} err{tag} 0 {load_pf:g}p\n"
    return text


def header(corner: str, netlist: Path, title: str) -> str:
    """The kit's combined/sky130.lib.spice as nudgeflops/kitmodels.py cuts it to the library's
    devices (lines of the kit's files, none edited). ngspice parsed the kit's whole file in 5.55 s
    ("Netlist loading time", `.option acct`, a 2-copy deck at tt, issue 57) against a 0.49 s
    transient, and 150 decks of these benches loaded it in one CI run (89470c4); the share of the
    tests' CPU was not measured. tests/test_kitmodels.py compares the two files on every
    cell's extraction, inputs toggled, at tt and ss: the same numbers to the last digit ngspice
    writes. (While these benches loaded the kit's whole file, each entry they checked was a check
    of the cut as well; that check is now test_kitmodels's alone.)"""
    c = spice.CORNERS[corner]
    return (f"* {title}\n.lib {kitmodels.path()} {c.lib}\n"
            f".include {netlist}\n.temp {c.temp_c:g}\n.option trtol=1\nvdd vdd 0 {c.vdd:g}\n")


def ramp_ns(slew_ns: float) -> float:
    """The Liberty header's input: linear, rail to rail, over slew/0.6 (20-80 % = slew)."""
    return slew_ns / 0.6


def pwl(changes: list[tuple], v0: float, ramp: float | None, vdd: float) -> str:
    """A logic source starting at v0 (0 or 1) that takes each (time ns of its 50 % point, new
    value[, ramp ns]) in turn, each edge a linear ramp (its own, or `ramp` ns) centred on that
    time."""
    pts, v = [(0.0, v0)], v0
    for t, new, *own in sorted(changes):
        if new == v:
            continue
        r = own[0] if own else ramp
        pts += [(t - r / 2, v), (t + r / 2, new)]
        v = new
    return "pwl(" + " ".join(f"{t:.6g}n {u * vdd:g}" for t, u in pts) + ")"


def tran(stop_ns: float, cap_ps: float) -> str:
    """A .tran line with ngspice's step capped near cap_ps. The cap is taken 3 % under the round
    value, and the stop time a quarter of a step past a multiple of it: with a round cap (20 ps)
    on waveforms whose times are round too, ngspice 45 stopped two flop decks at ss with
    "Timestep too small" (once at the stop time, once at 180.68 ns where no source changed);
    19 and 25 ps ran both through."""
    cap = cap_ps * 0.97
    return f".tran 1p {stop_ns + cap / 4000:.6g}n 0 {cap:.4g}p\n"
