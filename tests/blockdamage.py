"""Deliberate test damage: just-past-limit copies of a routed block, for the sign-off gates' own
tests (tests/test_blocks.py); each gate must fail one step past its limit and pass just inside it.
The faults are planted in copies here, in tests/, never in the product.

- ``spacing_copy``: the signoff GDS with one extra met1 rectangle (0.30 x 0.30 um, above the
  met1 minimum area) beside a routed met1 wire, at a chosen gap. At the rule (0.14 um, m1.2) both
  DRC tools find nothing new; moved one 5 nm grid step closer, both must report it.
- ``swapped_netlist``: the LVS reference netlist with the D nets of two flops swapped.
- ``sdc_with``: an SDC with its clock period changed, or a hold uncertainty or limits added.
"""
from __future__ import annotations

import re
from pathlib import Path

from nudgeflops import blocks, tech

MET1 = (68, 20)
RECT_UM = 0.30          # side of the rectangle: 0.09 um2 > met1's 0.083 um2 minimum area
CLEAR_UM = 0.50         # nothing else of met1 within this of the rectangle (wide-metal rules included)


def met1_spacing_um() -> float:
    """met1 to met1 spacing as both DRC decks state it (KLayout m1.2, Magic met1.2)."""
    klayout_um = tech.deck_rules()["m1.2"]
    magic_um = tech.to_um(tech.magic_rule("met1.2"))
    if abs(klayout_um - magic_um) > 1e-9:
        raise tech.SetupError(f"met1 spacing: the KLayout deck says {klayout_um} um, Magic {magic_um} um")
    return klayout_um


def spacing_copy(src: Path, top: str, dst: Path, gap_um: float) -> dict:
    """Copy of ``src`` with a met1 rectangle ``gap_um`` above a horizontal routed met1 wire of
    the top cell, where nothing else of met1 lies within CLEAR_UM. Returns where it went."""
    import klayout.db as kdb
    tech.um(gap_um)   # refuses a gap off the 5 nm grid
    layout = kdb.Layout()
    layout.read(str(src))
    cell = layout.cell(top)
    li = layout.find_layer(*MET1)
    if cell is None or li is None:
        raise blocks.BlockError(f"{src}: no cell {top} or no met1 ({MET1[0]}/{MET1[1]})")
    dbu = layout.dbu
    every = kdb.Region(cell.begin_shapes_rec(li)).merged()
    side, gap, clear = round(RECT_UM / dbu), round(gap_um / dbu), round(CLEAR_UM / dbu)
    wires = sorted((s.bbox() for s in cell.shapes(li).each() if not s.is_text()),
                   key=lambda b: (b.bottom, b.left))
    for wire in wires:
        if wire.width() < 4 * side or wire.height() > 2 * side:
            continue   # a horizontal wire long enough to sit beside
        x0 = wire.center().x - side // 2
        y0 = wire.top + gap
        rect = kdb.Box(x0, y0, x0 + side, y0 + side)
        # the wire's own merged shape, and nothing else, near the rectangle; nothing of it closer
        # than the gap (a via pad or jog on the wire)
        own = every.interacting(kdb.Region(wire))
        others = every - own
        if not (others & kdb.Region(rect.enlarged(clear, clear))).is_empty():
            continue
        if not (own & kdb.Region(rect.enlarged(gap - 1, gap - 1))).is_empty():
            continue
        if not (own & kdb.Region(rect.enlarged(clear, clear))).bbox().top <= wire.top:
            continue   # the wire's polygon rises above its top edge near the rectangle
        cell.shapes(li).insert(rect)
        dst.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(dst))
        return {"rect_um": [round(v * dbu, 3) for v in (rect.left, rect.bottom, rect.right, rect.top)],
                "wire_um": [round(v * dbu, 3) for v in (wire.left, wire.bottom, wire.right, wire.top)],
                "gap_um": gap_um}
    raise blocks.BlockError(f"{src}: no routed met1 wire with room for the spacing case")


_INSTANCE = re.compile(r"^\s*(\S+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", re.S | re.M)


def swapped_netlist(src: Path, dst: Path, masters: tuple[str, ...]) -> tuple[str, str]:
    """Copy of the Verilog netlist ``src`` with the nets on the D pins of the first two instances
    of ``masters`` swapped; returns the two instance names."""
    text = src.read_text()
    found = []
    for m in _INSTANCE.finditer(text):
        if m.group(1) in masters:
            d = re.search(r"\.D\(([^)]*)\)", m.group(3))
            if d:
                found.append((m, d))
        if len(found) == 2:
            break
    if len(found) < 2:
        raise blocks.BlockError(f"{src}: fewer than two instances of {masters} with a D pin")
    (m1, d1), (m2, d2) = found
    if d1.group(1).strip() == d2.group(1).strip():
        raise blocks.BlockError(f"{src}: the two flops share their D net; nothing to swap")
    # replace from the end so the earlier offsets stay valid
    spans = sorted([(m1.start(3) + d1.start(1), m1.start(3) + d1.end(1), d2.group(1)),
                    (m2.start(3) + d2.start(1), m2.start(3) + d2.end(1), d1.group(1))], reverse=True)
    for a, b, new in spans:
        text = text[:a] + new + text[b:]
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(f"// deliberate test damage (tests/blockdamage.py): D nets of {m1.group(2).strip()} and "
                   f"{m2.group(2).strip()} swapped\n" + text)
    return m1.group(2).strip(), m2.group(2).strip()


def sdc_with(src: Path, dst: Path, period_ns: float | None = None, extra: list[str] = ()) -> Path:
    """Copy of the SDC ``src`` with the clock period replaced and/or commands appended."""
    text = src.read_text()
    if period_ns is not None:
        text, n = re.subn(r"(-period\s+)\S+", lambda m: f"{m.group(1)}{period_ns:.6f}", text)
        if n != 1:
            raise blocks.BlockError(f"{src}: {n} create_clock periods, expected one")
    text += "".join(f"{line}\n" for line in extra)
    dst.parent.mkdir(parents=True, exist_ok=True)
    what = ", ".join(([f"period {period_ns:g} ns"] if period_ns is not None else []) + list(extra)) or "unchanged"
    dst.write_text(f"# deliberate test copy (tests/blockdamage.py): {what}\n" + text)
    return dst
