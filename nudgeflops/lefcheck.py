"""LEF against layout: every LEF pin rectangle lies on layout geometry of the same net and layer.

The layout side is the cell's GDS (as Magic wrote it). A pin's net is grown from its label:
the li1 and met1 shapes under the label, then whatever touches them through mcon, until nothing
more joins. A LEF rectangle passes when the net's shapes on that layer cover it completely.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

LAYERS = {"li1": (67, 20), "met1": (68, 20), "mcon": (67, 44)}
LABELS = {"li1": (67, 5), "met1": (68, 5)}
CHECKED = ("li1", "met1")   # wells (nwell/pwell body pins) are not routing layers


def lef_pins(lef_text: str, cell: str) -> dict[str, dict[str, list[tuple[float, float, float, float]]]]:
    macro = re.search(rf"(?ms)^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}", lef_text)
    if not macro:
        raise ValueError(f"no MACRO {cell} in the LEF")
    pins: dict[str, dict[str, list]] = {}
    for name, body in re.findall(r"(?ms)^\s*PIN (\S+)\n(.*?)^\s*END \1", macro.group(1)):
        layer = None
        for line in body.splitlines():
            m = re.match(r"\s*LAYER (\S+) ;", line)
            if m:
                layer = m.group(1)
            m = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line)
            if m and layer:
                pins.setdefault(name, {}).setdefault(layer, []).append(tuple(map(float, m.groups())))
    return pins


def _net_regions(layout: db.Layout, cell: db.Cell, label: str) -> dict[str, db.Region]:
    shapes = {k: db.Region(cell.begin_shapes_rec(layout.layer(*v))).merged() for k, v in LAYERS.items()}
    net = {"li1": db.Region(), "met1": db.Region()}
    for layer, (ln, dt) in LABELS.items():
        texts = db.Texts(cell.begin_shapes_rec(layout.layer(ln, dt)))
        for t in texts.each():
            if t.string == label:
                net[layer] += shapes[layer].interacting(db.Region(t.bbox().enlarged(1, 1)))
    while True:   # grow through mcon until stable
        vias = shapes["mcon"].interacting(net["li1"]) + shapes["mcon"].interacting(net["met1"])
        li = shapes["li1"].interacting(vias) + net["li1"]
        m1 = shapes["met1"].interacting(vias) + net["met1"]
        if li.merged().area() == net["li1"].merged().area() and m1.merged().area() == net["met1"].merged().area():
            return {"li1": li.merged(), "met1": m1.merged()}
        net = {"li1": li.merged(), "met1": m1.merged()}


def check(gds: Path, lef: Path, cell: str) -> list[str]:
    """Problems found (empty when every pin rectangle sits on its own net's shapes)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        return [f"{gds} has no cell {cell}"]
    dbu = layout.dbu
    problems = []
    for pin, layers in lef_pins(lef.read_text(), cell).items():
        net = _net_regions(layout, top, pin)
        for layer, rects in layers.items():
            if layer not in CHECKED:
                continue
            for x1, y1, x2, y2 in rects:
                box = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
                outside = box - net[layer]
                if not outside.is_empty():
                    problems.append(f"{cell} pin {pin}: {layer} RECT {x1} {y1} {x2} {y2} is not on {pin}'s {layer}")
    return problems
