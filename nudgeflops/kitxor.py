"""No cell may equal a kit cell: XOR our layouts against every sky130_fd_sc_hd cell.

For each of our cells and each kit cell, diffusion (diff OR tap), poly and met1 are
flattened into merged KLayout Regions, aligned on the cell boundary and XORed. A cell
"equals" a kit cell when all three XORs are empty for the cell as drawn or mirrored
(about y, about x, or both).

Usage: python -m nudgeflops.kitxor OUR.gds CELL [CELL...]
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from nudgeflops import tech

KIT_PREFIX = "sky130_fd_sc_hd__"
GROUPS = {"diffusion": [(65, 20), (65, 44)], "poly": [(66, 20)], "met1": [(68, 20)]}
PR_BOUNDARY = (235, 4)
DBU = 0.001  # compare in 1 nm units whatever the files' database units are

# The variants of our cell: as drawn, mirrored about the y axis (x -> -x), about the
# x axis, and both (= rotation by 180 degrees).
VARIANTS = [db.Trans.R0, db.Trans.M90, db.Trans.M0, db.Trans.R180]


class _Cell:
    """One cell's three merged layer groups plus the boxes it can be aligned on."""

    def __init__(self, groups: dict[str, db.Region], pr: db.Box | None):
        self.groups = groups
        self.pr = pr  # prBoundary bbox, or None when the cell has no 235/4 shape
        union = db.Region()
        for region in groups.values():
            union += region
        self.union = union.bbox()

    def transformed(self, trans: db.Trans) -> "_Cell":
        return _Cell({k: r.transformed(trans) for k, r in self.groups.items()},
                     self.pr.transformed(trans) if self.pr else None)

    def aligned(self, box: db.Box) -> dict[str, db.Region]:
        # Move the chosen boundary's lower-left to (0,0) so placement offsets don't matter.
        shift = db.Trans(-box.left, -box.bottom)
        return {k: r.transformed(shift) for k, r in self.groups.items()}


def _read(layout: db.Layout, name: str) -> _Cell:
    cell = layout.cell(name)
    if cell is None:
        raise KeyError(f"cell {name} not found")
    # Scale to the common 1 nm grid so files written with other dbu compare correctly.
    to_nm = db.ICplxTrans(layout.dbu / DBU)

    def region(layers) -> db.Region:
        out = db.Region()
        for layer, datatype in layers:
            idx = layout.find_layer(layer, datatype)
            if idx is not None:
                out += db.Region(cell.begin_shapes_rec(idx))  # flattens the hierarchy
        return out.transformed(to_nm).merged()

    pr = region([PR_BOUNDARY])
    return _Cell({k: region(v) for k, v in GROUPS.items()}, None if pr.is_empty() else pr.bbox())


_KIT_CACHE: dict[str, dict[str, _Cell]] = {}


def _kit(path: Path) -> dict[str, _Cell]:
    """All kit cells, read once per path: ~440 cells, the dominant cost of a run."""
    key = str(path)
    if key not in _KIT_CACHE:
        layout = db.Layout()
        layout.read(key)
        _KIT_CACHE[key] = {c.name: _read(layout, c.name)
                           for c in layout.each_cell() if c.name.startswith(KIT_PREFIX)}
    return _KIT_CACHE[key]


def _box_pair(ours: _Cell, kit: _Cell) -> tuple[db.Box, db.Box]:
    # prBoundary is the true cell outline, but the kit GDS may lack it; then fall back to
    # the bbox of the compared layers on both sides so the two are aligned the same way.
    if ours.pr is not None and kit.pr is not None:
        return ours.pr, kit.pr
    return ours.union, kit.union


def _equal(ours: _Cell, kit: _Cell) -> bool:
    mine, theirs = _box_pair(ours, kit)
    if (mine.width(), mine.height()) != (theirs.width(), theirs.height()):
        return False  # different outlines cannot be the same layout (cheap reject)
    a, b = ours.aligned(mine), kit.aligned(theirs)
    return all((a[k] ^ b[k]).is_empty() for k in GROUPS)


def compare(our_gds: Path, our_cells: list[str]) -> dict[str, list[str]]:
    """Map each of our cells to the kit cells it equals (empty list = distinct)."""
    kit = _kit(tech.hd_gds())
    # an empty side compares equal to nothing: no kit cells read, or a cell of ours without
    # shapes, is an error, never "distinct"
    if not any(all(not r.is_empty() for r in kc.groups.values()) for kc in kit.values()):
        raise ValueError(f"{tech.hd_gds()}: no {KIT_PREFIX}* cell with diffusion, poly and met1 read")
    layout = db.Layout()
    layout.read(str(our_gds))
    result = {}
    for name in our_cells:
        ours = _read(layout, name)
        if all(r.is_empty() for r in ours.groups.values()):
            raise ValueError(f"{our_gds}: cell {name} has no diffusion, poly or met1 to compare")
        variants = [ours.transformed(t) for t in VARIANTS]
        result[name] = sorted(k for k, kc in kit.items() if any(_equal(v, kc) for v in variants))
    return result


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        found = compare(Path(argv[0]), argv[1:])
    except tech.SetupError as err:
        print(err, file=sys.stderr)
        return 2
    for name, equals in found.items():
        print(f"{name}: EQUALS {','.join(equals)}" if equals else f"{name}: distinct")
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
