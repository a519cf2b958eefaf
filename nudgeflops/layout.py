"""Layout primitives that write Magic .mag text: rectangles on Magic's layer names, contacts,
devices, routes, labels and ports, and the row template every cell is drawn on.

Coordinates are .mag units (5 nm, ``magscale 1 2``). Magic paints the sections of a .mag file in
the order they are written, so this writer emits wells, diffusion, devices, poly and routing
first and contacts last: a contact painted over li1 or diffusion becomes the contact, while li1
painted over a contact would cut it.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import files, tech

# Paint order (see module docstring). Device layers come after diffusion so that they replace it.
LAYER_ORDER = [
    "nwell", "pwell",
    "ndiff", "pdiff", "psubdiff", "nsubdiff",
    "scnmos", "scpmoshvt",
    "poly", "locali", "metal1",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali",
]
CONTACT_OF = {"ndiff": "ndiffc", "pdiff": "pdiffc", "psubdiff": "psubdiffcont",
              "nsubdiff": "nsubdiffcont", "poly": "polycont"}
DEVICE_ON = {"ndiff": "scnmos", "pdiff": "scpmoshvt"}


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty or inverted rectangle {self}")

    @property
    def w(self) -> int:
        return self.x2 - self.x1

    @property
    def h(self) -> int:
        return self.y2 - self.y1

    @property
    def cx(self) -> int:
        return (self.x1 + self.x2) // 2

    @property
    def cy(self) -> int:
        return (self.y1 + self.y2) // 2


@dataclass
class Port:
    name: str
    layer: str
    rect: Rect
    use: str        # signal, power, ground
    direction: str  # input, output, inout


# Use and layer of each supply port.
POWER_PINS = {"VGND": ("ground", "metal1"), "VNB": ("ground", "pwell"),
              "VPB": ("power", "nwell"), "VPWR": ("power", "metal1")}

# The layout's port numbers (Magic's `port N`, the order of every .subckt line Magic's ext2spice
# writes for the cell) are the cell's declared order (spec.yaml `pins`) with the four supplies
# moved first, in this order. The rails must be numbered below the bodies: where a tap joins a
# body to its rail, Magic names the net (and the LEF pin) after the lower-numbered port, and a
# tap must show VPWR and VGND pins. VGND before VPWR is the numbering the library's layouts have
# carried since they were first generated (kept so that their extracted netlists keep one order).
SUPPLIES_FIRST = ("VGND", "VPWR", "VPB", "VNB")


class LayoutError(ValueError):
    """A layout whose ports do not follow its cell's declared order."""


def port_numbering(declared: list[str]) -> list[str]:
    """The layout's port order for a cell whose declared port order is ``declared``."""
    return [p for p in SUPPLIES_FIRST if p in declared] + [p for p in declared if p not in SUPPLIES_FIRST]


@dataclass
class Layout:
    name: str
    sites: int
    rects: dict[str, list[Rect]] = field(default_factory=dict)
    ports: list[Port] = field(default_factory=list)
    labels: list[tuple[str, str, Rect]] = field(default_factory=list)   # inner net names (no port)
    properties: dict[str, str] = field(default_factory=dict)
    meta: dict = field(default_factory=dict)   # generator notes (e.g. each net's vias), not drawn
    # port_numbering() of the cell's declared pins, set by spec.Cell.layout(): mag_text numbers
    # the ports by it, so the layout's netlists list them in that order whatever order the
    # generator drew them in
    port_order: list[str] | None = None

    @property
    def width(self) -> int:
        return tech.row().width(self.sites)

    @property
    def height(self) -> int:
        return tech.row().height

    # --- drawing -----------------------------------------------------------------------
    def rect(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> Rect:
        if layer not in LAYER_ORDER:
            raise ValueError(f"{self.name}: unknown Magic layer {layer!r}")
        r = Rect(x1, y1, x2, y2)
        self.rects.setdefault(layer, []).append(r)
        return r

    def contact_column(self, base: str, x: int, y1: int, y2: int) -> list[Rect]:
        """Contacts (licon) of ``base`` stacked in a column between y1 and y2, centred, as many
        as fit at the licon pitch; the base layer must already cover them with its enclosure."""
        size = tech.rules().licon
        try:
            rows = contact_rows(y1, y2)
        except ValueError as exc:
            raise ValueError(f"{self.name}: {exc}") from None
        return [self.rect(CONTACT_OF[base], x, y, x + size, y + size) for y in rows]

    def label(self, name: str, layer: str, r: Rect) -> None:
        """Name an inner net (extraction then calls it so: decks and LVS reports read as the
        schematic does); it is no port and no LEF pin."""
        self.labels.append((name, layer, r))

    def port(self, name: str, layer: str, r: Rect, direction: str = "input") -> None:
        use, _ = POWER_PINS.get(name, ("signal", None))
        self.ports.append(Port(name, layer, r, use, "inout" if use != "signal" else direction))

    # --- the row template ----------------------------------------------------------------
    def row_template(self, wells: bool = True) -> None:
        """met1 VPWR/VGND rails (0.48 um, centred on the top and bottom edges) on li1 rails
        joined by one mcon per site, the nwell over the upper part at the row's convention
        and the pwell under the lower part, with the VPB/VNB body labels."""
        row, rl = tech.row(), tech.rules()
        w, h = self.width, self.height
        half = row.rail_w // 2
        vgnd = self.rect("metal1", 0, -half, w, half)
        vpwr = self.rect("metal1", 0, h - half, w, h + half)
        hl = row.li_rail_w // 2
        self.rect("locali", 0, -hl, w, hl)
        self.rect("locali", 0, h - hl, w, h + hl)
        for site in range(self.sites):
            x = site * row.site_w + (row.site_w - rl.mcon) // 2
            self.rect("viali", x, -rl.mcon // 2, x + rl.mcon, rl.mcon // 2)
            self.rect("viali", x, h - rl.mcon // 2, x + rl.mcon, h + rl.mcon // 2)
        self.properties["FIXED_BBOX"] = f"0 0 {w} {h}"
        self.properties["LEFsite"] = "unithd"
        self.properties["LEFsymmetry"] = "X Y"
        self.properties.setdefault("LEFclass", "CORE")
        # areaid.standardc (81/4) over the whole cell, written by Magic's STDCELL mask hint.
        self.properties["MASKHINTS_STDCELL"] = f"0 0 {w} {h}"
        # rails first: where a tap joins a body to its rail, Magic names the net (and the LEF
        # pin) after the lower-numbered port, and a tap must show VPWR and VGND pins
        self.port("VGND", "metal1", vgnd)
        self.port("VPWR", "metal1", vpwr)
        if wells:
            nwell = self.rect("nwell", -row.nwell_ext, row.nwell_y0, w + row.nwell_ext, h + row.nwell_ext)
            pwell = self.rect("pwell", 0, 0, w, row.nwell_y0)
            # body labels on the wells; VPB is labelled where no rail li/met1 sits over it
            self.port("VPB", "nwell", Rect(nwell.x1 + row.nwell_ext, h - half - 10, nwell.x1 + row.nwell_ext + 10, h - half))
            self.port("VNB", "pwell", Rect(pwell.x1, half, pwell.x1 + 10, half + 10))

    def implant_bands(self, tap: bool = False) -> None:
        """Implant and threshold layers as the row's full-width bands (Magic mask hints, see
        tech.Row), so abutting cells merge or butt them instead of leaving slivers."""
        row, w = tech.row(), self.width

        def hint(*bands: tuple[int, int]) -> str:
            return " ".join(f"0 {y0} {w} {y1}" for y0, y1 in bands)

        self.properties["MASKHINTS_NSDM"] = hint(*row.tap_nsdm) if tap else hint(row.nsdm)
        self.properties["MASKHINTS_PSDM"] = hint(*row.tap_psdm) if tap else hint(row.psdm)
        self.properties["MASKHINTS_HVTP"] = hint(row.hvtp)

    # --- output ------------------------------------------------------------------------
    def mag_text(self) -> str:
        out = ["magic", f"tech {tech.PDK}", "magscale 1 2", "timestamp 1"]
        for layer in LAYER_ORDER:
            if layer in self.rects:
                out.append(f"<< {layer} >>")
                out += [f"rect {r.x1} {r.y1} {r.x2} {r.y2}" for r in self.rects[layer]]
        if self.ports or self.labels:
            out.append("<< labels >>")
            for name, layer, r in self.labels:
                out.append(f"rlabel {layer} {r.x1} {r.y1} {r.x2} {r.y2} 0 {name}")
            numbers = self.port_numbers()
            for p in self.ports:
                r = p.rect
                out.append(f"flabel {p.layer} s {r.x1} {r.y1} {r.x2} {r.y2} 0 FreeSans 200 0 0 0 {p.name}")
                cls = "abutment" if p.layer == "metal1" and p.use != "signal" else ""
                out.append(f"port {numbers[p.name]} nsew {p.use} {'bidirectional' if p.direction == 'inout' else p.direction} {cls}".rstrip())
        if self.properties:
            out.append("<< properties >>")
            out += [f"string {k} {v}" for k, v in self.properties.items()]
        out.append("<< end >>")
        return "\n".join(out) + "\n"

    def port_numbers(self) -> dict[str, int]:
        """Magic's port number of each port name, from ``port_order``: a port the order does not
        name, or a name of the order no port carries, is an error (not a number made up)."""
        if self.port_order is None:
            raise LayoutError(f"{self.name}: no port order (a layout is written through spec.Cell.layout)")
        drawn = list(dict.fromkeys(p.name for p in self.ports))
        if sorted(drawn) != sorted(self.port_order):
            raise LayoutError(f"{self.name}: drawn ports {drawn} are not the declared {self.port_order}")
        return {name: i + 1 for i, name in enumerate(self.port_order)}

    def write(self, folder: Path) -> Path:
        path = folder / f"{self.name}.mag"
        # unchanged: not rewritten (mtimes stay for make, and Magic runs of other workers may be
        # reading it); changed: replaced whole
        files.write_if_changed(path, self.mag_text())
        return path


def contact_rows(y1: int, y2: int) -> list[int]:
    """Lower edges of the contacts (licon) a column holds between y1 and y2: as many as fit at
    the licon pitch, centred."""
    rl = tech.rules()
    size, pitch = rl.licon, rl.licon + rl.licon_space
    count = (y2 - y1 - size) // pitch + 1
    if count < 1:
        raise ValueError(f"no room for a contact between y {y1} and {y2}")
    y0 = y1 + (y2 - y1 - (size + (count - 1) * pitch)) // 2
    return [y0 + i * pitch for i in range(count)]


def parent_mag(name: str, placements: list[tuple[str, int, int, bool, int]], folder: Path) -> Path:
    """A parent cell of ``use`` lines: (child, x, y, flipped about the row's horizontal axis,
    child width).
    ``getcell`` does not work under -dnull, so the parent is written as text."""
    h = tech.row().height
    out = ["magic", f"tech {tech.PDK}", "magscale 1 2", "timestamp 1"]
    for i, (child, x, y, flip, w) in enumerate(placements):
        out.append(f"use {child} {child}_{i}")
        if flip:   # mirror in y, upper edge at y + h: rails shared with the row below
            out.append(f"transform 1 0 {x} 0 -1 {y + h}")
        else:
            out.append(f"transform 1 0 {x} 0 1 {y}")
        out.append(f"box 0 0 {w} {h}")
    out.append("<< end >>")
    path = folder / f"{name}.mag"
    files.write_if_changed(path, "\n".join(out) + "\n")
    return path
