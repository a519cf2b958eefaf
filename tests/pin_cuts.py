"""Deliberate test damage: a copy of a cell's LEF with met1 obstructions laid over a pin, cut down
to a given number of access points (the pin gate's own edge, tests/test_pin_access.py and
tests/test_sizing.py). The obstruction is planted in a copy here, in tests/, never in the product."""
from __future__ import annotations

import re

from nudgeflops import pinaccess
from nudgeflops.pinaccess import Rect


class NotApplicable(ValueError):
    pass


def with_obstructions(lef_text: str, cell: str, rects: list[Rect], layer: str = "met1") -> str:
    """The LEF with met1 obstructions (nm, the cell's frame) added to one macro's OBS."""
    m = re.search(rf"(?ms)^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}$", lef_text)
    if not m:
        raise NotApplicable(f"LEF holds no MACRO {cell}")
    body = m.group(0)
    lines = f"      LAYER {layer} ;\n" + "".join(
        f"        RECT {r[0] / 1000:.3f} {r[1] / 1000:.3f} {r[2] / 1000:.3f} {r[3] / 1000:.3f} ;\n" for r in rects)
    if re.search(r"(?m)^  OBS$", body):
        body = re.sub(r"(?m)^  OBS\n", lambda _m: "  OBS\n" + lines, body, count=1)
    else:
        body = re.sub(rf"(?m)^END {re.escape(cell)}$", lambda _m: f"  OBS\n{lines}  END\nEND {cell}", body)
    return lef_text.replace(m.group(0), body)


def cut_to(lef_text: str, cell: str, pin: str, count: int, progress=print) -> tuple[str, dict]:
    """A copy of ``cell``'s LEF whose ``pin`` keeps exactly ``count`` checked access points in its
    worse orientation: met1 obstructions are laid over the pin on whole met1 tracks, one track
    more at a time. OpenROAD looks for other access points when some are blocked (between the
    tracks, say), so each step tries every track still open and keeps the cut that lands on
    ``count``, else the one that leaves the fewest above it. Returns the LEF text and the check's
    result on it; raises NotApplicable when no sequence of cuts lands on ``count``."""
    plat = pinaccess.platform()
    mac = pinaccess.macros(lef_text, [cell])[cell]
    half = plat.m1_width // 2
    off, pitch = plat.met1_y
    li = mac.pins[pin].get("li1", [])
    tracks = [y for y in range(off, mac.height, pitch) if any(r[1] <= y - half and y + half <= r[3] for r in li)]

    def cut(y: int) -> Rect:
        on = [r for r in li if r[1] <= y - half and y + half <= r[3]]
        return (min(r[0] for r in on), y - half, max(r[2] for r in on), y + half)

    def reached(cuts: list[int]) -> tuple[int, str, dict]:
        text = with_obstructions(lef_text, cell, [cut(y) for y in cuts]) if cuts else lef_text
        result = pinaccess.run(text, [cell], tag=f"cut-{cell}-{pin}", reference=False, progress=progress)
        return min(v["reached"] for v in result["cells"][cell][pin].values()), text, result

    done: list[int] = []
    now, text, result = reached(done)
    while now > count:
        trials = [(reached(done + [y]), y) for y in tracks if y not in done]
        hit = [(t, y) for t, y in trials if t[0] == count]
        if hit:
            return hit[0][0][1], hit[0][0][2]
        above = [(t, y) for t, y in trials if t[0] > count]
        if not above:
            break
        (now, text, result), y = min(above, key=lambda ty: (ty[0][0], ty[1]))
        done.append(y)
    if now == count:
        return text, result
    raise NotApplicable(f"{cell}/{pin}: no cut of whole met1 tracks leaves exactly {count} access points")
