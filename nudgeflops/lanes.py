"""Lane generator for cells with internal nets (the flip-flops): a stick diagram in, a .mag
layout on the row template out.

The cell is a row of vertical *lanes* at one li1 pitch (li width + li spacing). A lane is
  ``c N P``  a contact lane: diffusion contacts of n-net N and p-net P ("c N" when both are N,
             "-" for no diffusion on that side),
  ``g G``    a gate over both diffusions (one poly line, net G),
  ``g A B``  a split gate: net A over the n diffusion, net B over the p diffusion (two poly
             lines, A's contact low in the channel and B's high, so A's track lies below B's),
  ``gn G``   a gate over the n diffusion only; ``gp G`` over the p diffusion only,
  ``x``      nothing (a break in both diffusions).
n diffusion runs from a contact lane through gate lanes to the next contact lane; a one-sided
gate lets the other side's diffusion pass under the lane. Because every lane has its own li1
column, each net reaches a horizontal met1 track (one per net, chosen here) with a vertical li1
segment on its own lanes and an mcon; where a lane holds an n net and a different p net (a
contact lane or a split gate), the search keeps their li1 apart, the n net's below.

Poly contacts of gates sit in the channel between the diffusions: n-only gates low, p-only gates
high (so that adjacent one-sided gates keep the poly spacing), two-sided gates in the middle.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import tech
from .cellgen import GENERATORS, RecipeError, _device_rows, _sites_for, _snap
from .layout import Layout, Rect

RAILS = {"VGND", "VPWR"}


@dataclass
class Lane:
    kind: str            # c, g, gn, gp, x
    n: str | None        # contact net on n, or gate net over n
    p: str | None


def parse_lanes(lines: list[str]) -> list[Lane]:
    out = []
    for i, text in enumerate(lines):
        f = text.split()
        if not f:
            raise RecipeError(f"lane {i}: empty")
        kind = f[0]
        if kind == "x" and len(f) == 1:
            out.append(Lane("x", None, None))
        elif kind == "c" and len(f) in (2, 3):
            n, p = (f[1], f[1]) if len(f) == 2 else (f[1], f[2])
            out.append(Lane("c", None if n == "-" else n, None if p == "-" else p))
        elif kind == "g" and len(f) == 2 or kind == "g" and len(f) == 3 and f[1] == f[2]:
            out.append(Lane("g", f[1], f[1]))
        elif kind == "g" and len(f) == 3:
            out.append(Lane("gs", f[1], f[2]))
        elif kind == "gn" and len(f) == 2:
            out.append(Lane("gn", f[1], None))
        elif kind == "gp" and len(f) == 2:
            out.append(Lane("gp", None, f[1]))
        else:
            raise RecipeError(f"lane {i}: {text!r} is not 'c N [P]', 'g G [P]', 'gn G', 'gp G' or 'x'")
    return out


def devices(lanes: list[Lane]) -> list[tuple[str, str, str, str]]:
    """(type, left net, gate, right net) of every transistor the lanes make: a gate between the
    nearest contact lanes of its side (for checking a recipe against its schematic by eye)."""
    found = []
    for side, kinds in (("n", ("g", "gs", "gn")), ("p", ("g", "gs", "gp"))):
        for i, lane in enumerate(lanes):
            if lane.kind in kinds:
                gate = lane.n if side == "n" else lane.p
                left = next((getattr(lanes[j], side) for j in range(i - 1, -1, -1)
                             if lanes[j].kind == "c"), None)
                right = next((getattr(lanes[j], side) for j in range(i + 1, len(lanes))
                              if lanes[j].kind == "c"), None)
                found.append((side + "fet", left, gate, right))
    return found


def _validate(lanes: list[Lane], name: str) -> None:
    if not lanes or lanes[0].kind != "c" or lanes[-1].kind != "c":
        raise RecipeError(f"{name}: the first and last lanes must be contact lanes")
    for i, (a, b) in enumerate(zip(lanes, lanes[1:])):
        both = {a.kind, b.kind}
        if a.kind.startswith("g") and b.kind.startswith("g") and both != {"gn", "gp"}:
            raise RecipeError(f"{name}: lanes {i} and {i + 1}: adjacent gates must be one n-only "
                              f"and one p-only (poly spacing)")
        for side in ("n", "p"):
            gate_kinds = ("g", "gs", "gn") if side == "n" else ("g", "gs", "gp")
            for g, c in ((a, b), (b, a)):
                if g.kind in gate_kinds and c.kind == "x":
                    raise RecipeError(f"{name}: lane {i}: a gate next to an empty lane")
    # every gate must sit between contacts of its side, inside one diffusion run
    for i, lane in enumerate(lanes):
        for side, kinds in (("n", ("g", "gs", "gn")), ("p", ("g", "gs", "gp"))):
            if lane.kind in kinds:
                for step in (-1, 1):
                    j = i + step
                    while 0 <= j < len(lanes) and lanes[j].kind != "c":
                        if lanes[j].kind == "x":
                            raise RecipeError(f"{name}: lane {i}: the {side} gate meets a break before a contact")
                        j += step
                    if not (0 <= j < len(lanes)) or getattr(lanes[j], side) is None:
                        raise RecipeError(f"{name}: lane {i}: the {side} gate has no {side} contact on one side")


def _runs(lanes: list[Lane], side: str) -> list[tuple[int, int]]:
    """Maximal diffusion runs of one side as (first lane, last lane)."""
    gate_kinds = ("g", "gs", "gn") if side == "n" else ("g", "gs", "gp")
    runs, start = [], None
    for i, lane in enumerate(lanes + [Lane("x", None, None)]):
        present = (lane.kind == "c" and getattr(lane, side) is not None) or lane.kind in gate_kinds \
            or (lane.kind in ("g", "gs", "gn", "gp") and start is not None)
        if present and start is None:
            start = i
        if not present and start is not None:
            end = i - 1
            while lanes[end].kind != "c":   # a run ends on its last contact
                end -= 1
            runs.append((start, end))
            start = None
    return runs


def assign_tracks(pins: dict[str, set[int]], tracks: int, fits, name: str) -> dict[str, int]:
    """One met1 track per multi-lane net: nets whose lane spans overlap get different tracks,
    and ``fits(net, track, chosen)`` says whether the net's li1 columns, run to that track,
    keep clear of everything already on its lanes. Small backtracking search."""
    nets = sorted(pins, key=lambda n: (min(pins[n]), -max(pins[n])))
    span = {n: (min(pins[n]), max(pins[n])) for n in nets}
    chosen: dict[str, int] = {}

    def ok(net: str, t: int) -> bool:
        lo, hi = span[net]
        for other, u in chosen.items():
            olo, ohi = span[other]
            if u == t and not (hi + 1 < olo or ohi + 1 < lo):
                return False
        return fits(net, t, chosen)

    def search(k: int) -> bool:
        if k == len(nets):
            return True
        for t in range(tracks):
            if ok(nets[k], t):
                chosen[nets[k]] = t
                if search(k + 1):
                    return True
                del chosen[nets[k]]
        return False

    if not search(0):
        raise RecipeError(f"{name}: the nets {nets} do not fit on {tracks} met1 tracks")
    return chosen


def lanes(name: str, wn_um: float, wp_um: float, lanes: list[str], inputs: list[str],
          outputs: list[str]) -> Layout:
    rl, row = tech.rules(), tech.row()
    spec_lanes = parse_lanes(lanes)
    _validate(spec_lanes, name)
    wn, wp = _snap(wn_um), _snap(wp_um)
    c, li5, e1, pe = rl.licon, rl.li_licon_enc_1d, rl.licon_diff_enc_1d, rl.licon_poly_enc
    pe1 = rl.licon_poly_enc_1d   # the pad's longer enclosure runs across the lane (licon.8a)
    pitch = rl.li_w + rl.li_space
    half = c // 2
    enc = rl.licon_diff_enc
    # cell width: diffusion of the end lanes keeps half the diff spacing from the edges
    edge = rl.diff_space // 2 + 1 + enc + half
    sites = _sites_for(2 * edge + (len(spec_lanes) - 1) * pitch)
    lay = Layout(name, sites)
    lay.row_template()
    lay.implant_bands()
    x0 = (lay.width - (len(spec_lanes) - 1) * pitch) // 2
    xs = [x0 + i * pitch for i in range(len(spec_lanes))]
    yn0, yn1, yp0, yp1 = _device_rows(lay, wn, wp)
    h, hl = lay.height, row.li_rail_w // 2
    L = rl.gate_l

    # --- diffusion and devices ---------------------------------------------------------
    for side, (y0, y1), dev in (("n", (yn0, yn1), "scnmos"), ("p", (yp0, yp1), "scpmoshvt")):
        for first, last in _runs(spec_lanes, side):
            lay.rect("ndiff" if side == "n" else "pdiff", xs[first] - half - enc, y0, xs[last] + half + enc, y1)
        for i, lane in enumerate(spec_lanes):
            gate = lane.n if side == "n" else lane.p
            if lane.kind.startswith("g") and gate is not None:
                lay.rect(dev, xs[i] - L // 2, y0, xs[i] + L - L // 2, y1)
            if lane.kind == "c" and getattr(lane, side) is not None:
                lay.contact_column("ndiff" if side == "n" else "pdiff", xs[i] - half, y0 + e1, y1 - e1)

    # --- gates: poly and the channel contacts --------------------------------------------
    pad_h = c + 2 * pe
    lo_pc = yn1 + rl.polycont_diff_space                 # n-only gates
    hi_pc = yp0 - rl.polycont_pdiff_space - c            # p-only gates
    mid_pc = (lo_pc + hi_pc) // 2                        # two-sided gates
    if hi_pc - pe - (lo_pc + c + pe) < rl.poly_space:
        raise RecipeError(f"{name}: the channel is too low for stacked gate contacts: "
                          f"lower W (nfet {wn_um}, pfet {wp_um})")
    pin_y: dict[tuple[int, str], tuple[int, int]] = {}   # (lane, net) -> li extent the pin needs
    for i, lane in enumerate(spec_lanes):
        x = xs[i]
        if lane.kind == "c":
            if lane.n:
                pin_y[(i, lane.n)] = (yn0 + e1 - li5, yn1 - e1 + li5)
            if lane.p:
                lo, hi = pin_y.get((i, lane.p), (10 ** 6, -10 ** 6))
                pin_y[(i, lane.p)] = (min(lo, yp0 + e1 - li5), max(hi, yp1 - e1 + li5))
            continue
        if not lane.kind.startswith("g"):
            continue
        # one poly line per (net, contact height): a split lane draws its n and p halves
        parts = [(lane.n, lo_pc, True, False), (lane.p, hi_pc, False, True)] if lane.kind == "gs" else \
            [(lane.n or lane.p, {"g": mid_pc, "gn": lo_pc, "gp": hi_pc}[lane.kind], bool(lane.n), bool(lane.p))]
        for net, pc, over_n, over_p in parts:
            y_lo = yn0 - rl.poly_endcap if over_n else pc - pe
            y_hi = yp1 + rl.poly_endcap if over_p else pc + c + pe
            for y_a, y_b in ((y_lo, yn0), (yn1, yp0), (yp1, y_hi)):   # poly outside the channels
                a, b = max(y_a, y_lo), min(y_b, y_hi)
                if b > a:
                    lay.rect("poly", x - L // 2, a, x + L - L // 2, b)
            lay.rect("poly", x - half - pe1, pc - pe, x + half + pe1, pc + c + pe)
            lay.rect("polycont", x - half, pc, x + half, pc + c)
            pin_y[(i, net)] = (pc - li5, pc + c + li5)

    # --- nets: rails, single-lane nets, met1 tracks ----------------------------------------
    lanes_of: dict[str, set[int]] = {}
    for (i, net) in pin_y:
        lanes_of.setdefault(net, set()).add(i)
    routed = {n: s for n, s in lanes_of.items() if n not in RAILS and len(s) > 1}
    m1_w = rl.mcon + 2 * tech.um(0.03)          # met1 over an mcon (ct.4 / m1.4: 0.03 um)
    m1_pitch = m1_w + tech.um(0.14)             # m1.2 spacing 0.14 um
    m1_end = tech.um(0.06)                      # m1.5: 0.06 um past the mcon in one direction
    first = row.rail_w // 2 + tech.um(0.14) + m1_w // 2
    n_tracks = (h - row.rail_w // 2 - tech.um(0.14) - m1_w // 2 - first) // m1_pitch + 1
    track_y = [first + k * m1_pitch for k in range(n_tracks)]

    def extent(i: int, net: str, track: int | None) -> tuple[int, int]:
        """The li1 a pin needs on its lane: down or up to its rail, or to its net's track."""
        lo, hi = pin_y[(i, net)]
        if net == "VGND":
            return -hl, hi
        if net == "VPWR":
            return lo, h + hl
        if track is not None:
            ty = track_y[track]
            return min(lo, ty - half), max(hi, ty + half)
        return lo, hi

    def fits(net: str, track: int, chosen: dict[str, int]) -> bool:
        for i in routed[net]:
            lo, hi = extent(i, net, track)
            for (j, other) in pin_y:
                if j != i or other == net or (other in routed and other not in chosen):
                    continue
                olo, ohi = extent(j, other, chosen.get(other))
                if not (hi + rl.li_space <= olo or ohi + rl.li_space <= lo):
                    return False
        return True

    track_of = assign_tracks(routed, n_tracks, fits, name)

    segments: dict[int, list[tuple[int, int, str]]] = {}   # lane -> li segments (y0, y1, net)
    for (i, net) in pin_y:
        lo, hi = extent(i, net, track_of.get(net))
        segments.setdefault(i, []).append((lo, hi, net))
    for i, segs in segments.items():
        segs.sort()
        # two pins of one net on a lane (n and p contact) join into one li column
        merged: list[list] = []
        for lo, hi, net in segs:
            if merged and merged[-1][2] == net:
                merged[-1][1] = max(merged[-1][1], hi)
            else:
                merged.append([lo, hi, net])
        for (lo, hi, net), nxt in zip(merged, merged[1:] + [None]):
            if nxt and nxt[0] - hi < rl.li_space:
                raise RecipeError(f"{name}: lane {i}: li1 of {net} and {nxt[2]} collide")
            lay.rect("locali", xs[i] - half, lo, xs[i] + half, hi)
            if net in track_of:
                ty = track_y[track_of[net]]
                via = lay.rect("viali", xs[i] - half, ty - half, xs[i] + half, ty + half)
                lay.meta.setdefault("vias", {}).setdefault(net, []).append(via)
        segments[i] = [tuple(m) for m in merged]
    for net, t in track_of.items():
        ty = track_y[t]
        lo_x, hi_x = xs[min(routed[net])], xs[max(routed[net])]
        lay.rect("metal1", lo_x - half - m1_end, ty - m1_w // 2, hi_x + half + m1_end, ty + m1_w // 2)

    # --- ports: on the li1 of the net's first lane, where it is widest ------------------------
    for pin, direction in [(p, "input") for p in inputs] + [(p, "output") for p in outputs]:
        spots = [(i, lo, hi) for i, segs in segments.items() for lo, hi, net in segs if net == pin]
        if not spots:
            raise RecipeError(f"{name}: port {pin} is on no lane")
        i, lo, hi = min(spots, key=lambda s: (-(s[2] - s[1]), s[0]))
        mid = (lo + hi) // 2
        lay.port(pin, "locali", Rect(xs[i] - half, mid - half, xs[i] + half, mid + half), direction)
    return lay


GENERATORS["lanes"] = lanes
