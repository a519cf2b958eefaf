"""Damaged copies of cells, built from the sources into build/damage/, to prove that each check
catches what it is there to catch. Nothing here is ever committed."""
from __future__ import annotations

import copy
from pathlib import Path

from . import flow, klayout_drc, layout as lay_mod, lvs, magic, spec, tech

DAMAGE = flow.BUILD / "damage"


class NotApplicable(ValueError):
    pass


def _renamed(layout: lay_mod.Layout, suffix: str) -> lay_mod.Layout:
    out = copy.deepcopy(layout)
    out.name = f"{layout.name}__{suffix}"
    return out


def spacing_cut(layout: lay_mod.Layout, layer: str = "locali") -> lay_mod.Layout:
    """Move one shape of ``layer`` sideways so it comes closer to its nearest neighbour than the
    rule allows (0.05 um under the minimum spacing)."""
    rl = tech.rules()
    rule = {"locali": rl.li_space, "poly": rl.poly_space, "metal1": tech.um(0.14),
            "ndiff": rl.diff_space, "pdiff": rl.diff_space}[layer]
    rects = layout.rects.get(layer, [])
    best = None
    for a in rects:
        for b in rects:
            overlap_y = min(a.y2, b.y2) - max(a.y1, b.y1)
            gap = b.x1 - a.x2
            if overlap_y > 0 and gap >= rule and (best is None or gap < best[2]):
                best = (a, b, gap)
    if best is None:
        raise NotApplicable(f"{layout.name}: no two {layer} shapes side by side")
    a, b, gap = best
    shift = gap - (rule - tech.um(0.05))
    out = _renamed(layout, f"{layer}_space")
    moved = lay_mod.Rect(b.x1 - shift, b.y1, b.x2 - shift, b.y2)
    out.rects[layer] = [moved if r == b else r for r in rects]
    # a label sitting on the moved shape moves with it
    out.ports = [lay_mod.Port(p.name, p.layer, lay_mod.Rect(p.rect.x1 - shift, p.rect.y1, p.rect.x2 - shift, p.rect.y2), p.use, p.direction)
                 if p.layer == layer and b.x1 <= p.rect.x1 and p.rect.x2 <= b.x2 and b.y1 <= p.rect.y1 and p.rect.y2 <= b.y2
                 else p for p in out.ports]
    return out


def contact_removed(layout: lay_mod.Layout, layer: str = "polycont", every: bool = False) -> lay_mod.Layout:
    """Remove the only contact of a node: the first poly contact (a gate's only connection),
    or every contact of a layer (the n-tap's column, say)."""
    rects = layout.rects.get(layer, [])
    if not rects:
        raise NotApplicable(f"{layout.name}: no {layer}")
    out = _renamed(layout, f"no_{layer}")
    out.rects[layer] = [] if every else rects[1:]
    return out


def extract_pex(layout: lay_mod.Layout) -> tuple[Path, Path]:
    """The damaged cell's netlist with parasitics and its .ext (for the DC benches)."""
    write(layout)
    work = DAMAGE / "pex" / layout.name
    net = magic.extract(layout.name, work, [DAMAGE / "mag", flow.MAG], work / f"{layout.name}.spice", parasitics=True)
    return net, work / "pex" / f"{layout.name}.ext"


def write(layout: lay_mod.Layout) -> Path:
    return layout.write(DAMAGE / "mag")


def tapped_drc(layout: lay_mod.Layout) -> dict:
    """Both DRC tools on the damaged cell between two (undamaged) taps."""
    write(layout)
    tw = spec.load(flow.TAP).layout().width
    top = f"tapped__{layout.name}"
    lay_mod.parent_mag(top, [(flow.TAP, 0, 0, False, tw), (layout.name, tw, 0, False, layout.width),
                             (flow.TAP, tw + layout.width, 0, False, tw)], DAMAGE / "mag")
    search = [DAMAGE / "mag", flow.MAG]
    errors = magic.drc(top, DAMAGE / "drc", search)
    gds = magic.write_gds(top, DAMAGE / "drc", search, DAMAGE / "drc" / f"{top}.gds")
    kl = klayout_drc.run(gds, top, DAMAGE / "drc" / f"{top}.lyrdb")
    return {"magic": errors, "klayout": dict(kl)}


def lvs_against_source(layout: lay_mod.Layout, source: spec.Cell) -> lvs.LvsResult:
    """LVS of the damaged layout's extraction against the undamaged cell's xschem netlist."""
    write(layout)
    work = DAMAGE / "lvs" / layout.name
    net = magic.extract(layout.name, work, [DAMAGE / "mag", flow.MAG], work / f"{layout.name}.spice", parasitics=False)
    sch = flow.build_cell(source.name)["sch_spice"]
    return lvs.run(net, layout.name, sch, source.name, work / "lvs.out")
