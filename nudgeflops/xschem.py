"""xschem views: drawing a cell's transistor schematic and symbol from its circuit description
(devices and pins, never the layout), and netlisting it in batch for LVS.

The circuit of each cell is stated in its spec.yaml (``circuit:``: one line per device,
``name: type drain gate source bulk W [L]``, L 0.15 um unless given), in the way a designer would enter it in xschem. The
.sch/.sym pair is drawn from that with the kit's device symbols and net labels, committed, and
checked against a fresh drawing by the tests.
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from . import tech

HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
SYMBOL = {"nfet": ("sky130_fd_pr/nfet_01v8.sym", "nfet_01v8"),
          "pfet": ("sky130_fd_pr/pfet_01v8_hvt.sym", "pfet_01v8_hvt")}
# terminal offsets of the kit's symbols (nfet: D up, S down; pfet: S up, D down)
PIN_AT = {"nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
          "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}}
# Magic's sky130A tech extracts a standard-cell nfet narrower than this as
# sky130_fd_pr__special_nfet_01v8 (the kit's own netlists name their 0.36 um nfets so too)
SPECIAL_NFET_BELOW_UM = 0.42
PIN_SYM = {"input": "devices/ipin.sym", "output": "devices/opin.sym", "inout": "devices/iopin.sym"}


def parse_circuit(lines: dict[str, str]) -> list[dict]:
    """``name: type drain gate source bulk [W_um [L_um]]``; a device without W (W None) takes it
    from the cell's sizing file (spec.Cell.devices)."""
    devices = []
    for name, text in lines.items():
        parts = str(text).split()
        if len(parts) not in (5, 6, 7) or parts[0] not in SYMBOL:
            raise ValueError(f"device {name}: expected 'nfet|pfet drain gate source bulk [W_um [L_um]]', got {text!r}")
        kind, d, g, s, b = parts[:5]
        try:
            w = float(parts[5]) if len(parts) >= 6 else None
            length = float(parts[6]) if len(parts) == 7 else 0.15
        except ValueError:
            raise ValueError(f"device {name}: W and L are numbers in um, got {text!r}") from None
        devices.append({"name": name, "kind": kind, "D": d, "G": g, "S": s, "B": b, "W": w, "L": length})
    return devices


def schematic_text(cell: str, devices: list[dict], pins: list[tuple[str, str]]) -> str:
    out = [HEADER.rstrip("\n")]
    out.append(f"T {{{cell}}} 0 -120 0 0 0.6 0.6 {{}}")
    for i, (pin, direction) in enumerate(pins):
        out.append(f"C {{{PIN_SYM[direction]}}} {-200 if direction == 'input' else 40} {i * 40} 0 0 {{name=p{i + 1} lab={pin}}}")
    for i, dev in enumerate(devices):
        x, y = 200 + (i % 6) * 200, 60 + (i // 6) * 200
        sym, model = SYMBOL[dev["kind"]]
        if dev["kind"] == "nfet" and dev["W"] < SPECIAL_NFET_BELOW_UM:
            model = tech.NFET_NARROW.removeprefix("sky130_fd_pr__")   # as Magic extracts such a device
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={dev['name']}\nL={dev['L']:g}\nW={dev['W']:g}\nnf=1 mult=1\n"
                   f"model={model}\nspiceprefix=X\n}}")
        for term, (dx, dy) in PIN_AT[dev["kind"]].items():
            flip = "2 0" if dx < 0 else "0 1"
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} {flip} {{name=l_{dev['name']}_{term} lab={dev[term]}}}")
    return "\n".join(out) + "\n"


def symbol_text(pins: list[tuple[str, str]]) -> str:
    left = [p for p in pins if p[1] == "input"]
    right = [p for p in pins if p[1] != "input"]
    rows = max(len(left), len(right), 1)
    h = rows * 20 + 20
    out = [("v {xschem version=3.4.5 file_version=1.2\n}\nG {}\n"
            "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
            "V {}\nS {}\nE {}").rstrip()]
    out.append(f"L 4 -60 -10 60 -10 {{}}\nL 4 -60 {h - 10} 60 {h - 10} {{}}\nL 4 -60 -10 -60 {h - 10} {{}}\nL 4 60 -10 60 {h - 10} {{}}")
    out.append("T {@symname} -50 -30 0 0 0.2 0.2 {}\nT {@name} -50 " + str(h - 5) + " 0 0 0.2 0.2 {}")
    for i, (pin, direction) in enumerate(left):
        y = 10 + i * 20
        out.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={pin} dir=in}}\nL 4 -80 {y} -60 {y} {{}}\nT {{{pin}}} -55 {y - 4} 0 0 0.15 0.15 {{}}")
    for i, (pin, direction) in enumerate(right):
        y = 10 + i * 20
        d = "out" if direction == "output" else "inout"
        out.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={pin} dir={d}}}\nL 4 60 {y} 80 {y} {{}}\nT {{{pin}}} 55 {y - 4} 0 1 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def netlist(sch: Path, outdir: Path) -> Path:
    """Netlist a schematic as an LVS .subckt with the kit's full device names."""
    xschem = tech.require_tool("xschem")
    outdir.mkdir(parents=True, exist_ok=True)
    cell = sch.stem
    out = outdir / f"{cell}.spice"
    # xschem keeps ~/.xschem (recent_files, rewritten as it exits: of 12 started at once on one
    # HOME, 3 exited with status 1 and no message). Each run gets a HOME of its own in its run
    # folder, so runs never share that file and the user's HOME (empty in CI) is never read.
    out.unlink(missing_ok=True)   # only what this run writes is read
    home = outdir / "home"
    home.mkdir(parents=True, exist_ok=True)
    proc = tech.run_tool([xschem, "--rcfile", str(tech.xschemrc()), "-n", "-s", "-q", "-x",
                          "-o", str(outdir.resolve()), "--tcl", "set lvs_netlist 1; set top_subckt 1",
                          "-N", out.name, str(sch.resolve())], 120,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL,
                         env=dict(os.environ, HOME=str(home.resolve())))
    if proc.returncode != 0 or not out.is_file():
        raise RuntimeError(f"xschem could not netlist {sch}: {proc.stderr.strip()[-300:]}")
    return out
