"""LEF against layout: every LEF pin rectangle lies on layout geometry of the same net and layer.

The LEF is read with KLayout's LEF reader (nudgeflops/lefread.py): it takes LEF's syntax as
written (tokens separated by any white space) and stops on a statement it cannot parse, where the
reader of regular expressions used before passed a pin whose RECT had two spaces in it, by not
seeing the RECT. A LEF it cannot read is an error (LefError), never a clean result.

The layout side is the cell's GDS (as Magic wrote it). A pin's net is grown from its label:
the li1 and met1 shapes under the label, then whatever touches them through mcon, until nothing
more joins. A LEF rectangle passes when the net's shapes on that layer cover it completely.
The LEF must give li1/met1 geometry for exactly the cell's pins (spec.yaml's, but the body pins
VPB and VNB, which lie on the wells): a pin left out, or one the cell does not have, is a problem.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from . import lefread

LAYERS = {"li1": (67, 20), "met1": (68, 20), "mcon": (67, 44)}
LABELS = {"li1": (67, 5), "met1": (68, 5)}
CHECKED = ("li1", "met1")   # wells (nwell/pwell body pins) are not routing layers


LefError = lefread.LefError


def lef_pins(lef: Path, cell: str) -> dict[str, dict[str, list[tuple[int, int, int, int]]]]:
    """{pin: {layer: [(x1, y1, x2, y2) nm]}} of MACRO ``cell`` in ``lef`` (lefread: KLayout's
    reader; LefError when it does not read or has no such macro)."""
    return lefread.read(lef, [cell])[cell].pins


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


BODY_PINS = ("VPB", "VNB")   # on the wells, not on a routing layer


def check(gds: Path, lef: Path, cell: str, pins_expected: set[str] | None = None) -> list[str]:
    """Problems found (empty when every pin rectangle sits on its own net's shapes and the LEF
    has li1/met1 geometry for exactly the cell's pins on those layers: ``pins_expected``, by
    default the pins of cells/<cell>/spec.yaml but the body pins). LefError when the LEF does
    not read."""
    if pins_expected is None:
        from . import spec
        pins_expected = {p for p in spec.load(cell).pins if p not in BODY_PINS}
    pins = lef_pins(lef, cell)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        return [f"{gds} has no cell {cell}"]
    if layout.dbu != 0.001:
        raise LefError(f"{gds}: database unit {layout.dbu} um, not 0.001")
    problems = []
    routed = {p for p, layers in pins.items() if any(layer in CHECKED for layer in layers)}
    for name in sorted(set(pins_expected) - routed):
        problems.append(f"{cell} pin {name}: no li1/met1 RECT in {lef.name}")
    for name in sorted(routed - set(pins_expected)):
        problems.append(f"{cell} pin {name}: in {lef.name}, not a pin of the cell")
    for pin, layers in pins.items():
        net = _net_regions(layout, top, pin)
        for layer, rects in layers.items():
            if layer not in CHECKED:
                continue
            for x1, y1, x2, y2 in rects:   # nm; the GDS's unit is 1 nm too (checked above)
                outside = db.Region(db.Box(x1, y1, x2, y2)) - net[layer]
                if not outside.is_empty():
                    problems.append(f"{cell} pin {pin}: {layer} RECT {x1 / 1000:g} {y1 / 1000:g} {x2 / 1000:g} "
                                    f"{y2 / 1000:g} is not on {pin}'s {layer}")
    return problems
