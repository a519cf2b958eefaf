"""LEF macros read with KLayout's LEF reader (klayout.db): the one LEF reader of the package.

KLayout's reader takes LEF's syntax as the language defines it (tokens separated by any white
space, a statement across lines or several on one line) and stops on what it cannot parse; a
reader of regular expressions, one spelling a line, passed a RECT written with two spaces by not
seeing it. Here every macro's SIZE (its OUTLINE), each pin's shapes per layer, the obstructions
per layer, and each pin's USE come out in nm (DATABASE MICRONS 1000). USE is not among what
KLayout keeps, so it is read from the file's tokens (the file has parsed by then), and a PIN
with no USE statement is a SIGNAL, as LEF says.

A LEF that does not read, a pin shape that is not a rectangle, a macro asked for and not there:
a LefError, never a macro read in part.
"""
from __future__ import annotations

import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

Rect = tuple[int, int, int, int]
PIN_PROPERTY = "pin"   # the property KLayout's reader puts on each pin shape: the pin's name


class LefError(RuntimeError):
    """A LEF that did not read, or lacks what was asked of it: no verdict on its pins."""


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: dict[str, dict[str, list[Rect]]] = field(default_factory=dict)   # pin -> layer -> rects
    use: dict[str, str] = field(default_factory=dict)
    obs: dict[str, list[Rect]] = field(default_factory=dict)

    @property
    def signal_pins(self) -> list[str]:
        return [p for p, u in self.use.items() if u in ("SIGNAL", "CLOCK")]


def _uses(text: str) -> dict[str, dict[str, str]]:
    """{macro: {pin: USE}} from the tokens of a LEF that has parsed."""
    tokens = re.sub(r"#[^\n]*", " ", text).split()
    out: dict[str, dict[str, str]] = {}
    macro = pin = None
    k = 0
    while k < len(tokens):
        t = tokens[k]
        if t == "MACRO" and macro is None:
            macro = tokens[k + 1]
            out[macro] = {}
            k += 2
            continue
        if macro is not None and t == "PIN" and pin is None:
            pin = tokens[k + 1]
            out[macro][pin] = "SIGNAL"
            k += 2
            continue
        if pin is not None and t == "USE":
            out[macro][pin] = tokens[k + 1]
        elif t == "END" and k + 1 < len(tokens):
            if pin is not None and tokens[k + 1] == pin:
                pin = None
            elif pin is None and tokens[k + 1] == macro:
                macro = None
        k += 1
    return out


def read(lef: Path | str, names: list[str] | None = None) -> dict[str, Macro]:
    """The macros of a LEF file (a Path) or LEF text (a str), or of those in ``names`` (each must
    be there)."""
    if isinstance(lef, str):
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "in.lef"
            path.write_text(lef)
            return read(path, names)
    text = lef.read_text()
    layout = db.Layout()
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.pin_property_name = PIN_PROPERTY
    cfg.produce_obstructions = True
    cfg.produce_cell_outlines = True
    try:
        layout.read(str(lef), opt)
    except RuntimeError as exc:
        raise LefError(f"{lef} does not read as LEF: {exc}") from None
    if layout.dbu != 0.001:
        raise LefError(f"{lef}: database unit {layout.dbu} um, not 0.001")
    uses = _uses(text)
    wanted = names if names is not None else [c.name for c in layout.each_cell() if c.name in uses]
    out = {}
    for name in wanted:
        cell = layout.cell(name)
        if cell is None or name not in uses:
            raise LefError(f"{lef} has no MACRO {name}")
        mac = Macro(name, 0, 0, use=dict(uses[name]))
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layer, _, purpose = info.name.partition(".")
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    continue
                if not (shape.is_box() or (shape.is_polygon() and shape.polygon.is_box())):
                    raise LefError(f"{lef}: {name}: a {info.name} shape that is not a rectangle ({shape})")
                b = shape.bbox()
                rect = (b.left, b.bottom, b.right, b.top)
                if info.name == "OUTLINE":
                    mac.width, mac.height = b.width(), b.height()
                elif purpose == "PIN":
                    pin = shape.property(PIN_PROPERTY)
                    if pin is None:
                        raise LefError(f"{lef}: {name}: a {info.name} shape without its pin's name")
                    mac.pins.setdefault(str(pin), {}).setdefault(layer, []).append(rect)
                elif purpose == "OBS":
                    mac.obs.setdefault(layer, []).append(rect)
        for pin in mac.use:
            mac.pins.setdefault(pin, {})
        if not mac.width or not mac.height:
            raise LefError(f"{lef}: {name} has no SIZE")
        out[name] = mac
    return out
