"""The stick generator: a cell with internal nets (the flip-flops) from a stick diagram, placed at
the contacted gate pitch the rules allow and routed by nudgeflops.route.

The recipe is a row of lanes, left to right (layout.yaml, ``lanes:``):
  ``c N [P]``   a contact lane: a diffusion contact column of n-net N and p-net P ("c N" when both
                are N, "-" for no contact on that side);
  ``g G``       a gate over both diffusions, net G;
  ``g A B``     a split gate: net A over the n diffusion, net B over the p diffusion;
  ``gn G``      a gate over the n diffusion only; ``gp G`` over the p diffusion only;
  ``x``         no gate (a diffusion break where both neighbours have contacts).
Any lane may end in ``+0.05`` (um): extra room before it. Each gate must sit between two
contact lanes with contacts on its side; between two contact lanes lies at most one other lane.

Placement (x): consecutive lanes keep the least distance the rules allow: a diffusion contact
0.05 um from a standard-cell gate (licon.11), 0.27 um of diffusion spacing where a side breaks
(difftap.3), 0.34 um between two contact columns (li.3), and 0.25 um of diffusion past a gate
(poly.7) where the diffusion steps between two gates of different width. Vertical: the n
diffusion sits on the bottom of the row and the p diffusion hangs from the top, each gate with
its own W (from the cell's circuit, so that layout and schematic carry the same sizes), the
contact columns as many contacts as the narrower neighbouring gate holds.

Routing: the gates' poly, the contact columns' li1 and one access spot per port are the pins of
nudgeflops.route; poly contacts, li1, mcon and met1 are placed by the router. Each port gets an
access spot on li1 with room for a router's mcon and met1 pad above it (no other net's met1
within 0.14 um of a 0.32 um pad), so that P&R can reach every pin from met1/met2.
"""
from __future__ import annotations

import hashlib
import math
import re
import os
import pickle
from pathlib import Path
from dataclasses import dataclass

from . import files, route, tech
from .cellgen import GENERATORS, RecipeError, _Vertical, _snap
from .layout import Layout, Rect

RAILS = ("VGND", "VPWR")
GATE_KINDS = {"n": ("g", "gs", "gn"), "p": ("g", "gs", "gp")}


@dataclass
class Lane:
    kind: str                  # c, g, gs, gn, gp, x
    n: str | None
    p: str | None
    extra: int = 0             # room before the lane, .mag units
    x: int = 0
    wn: int = 0                # gate widths (gate lanes)
    wp: int = 0

    def gate(self, side: str) -> str | None:
        return (self.n if side == "n" else self.p) if self.kind in GATE_KINDS[side] else None

    def contact(self, side: str) -> str | None:
        return (self.n if side == "n" else self.p) if self.kind == "c" else None


def parse(lines: list[str], name: str) -> list[Lane]:
    out = []
    for i, text in enumerate(lines):
        f = str(text).split()
        extra = 0
        if f and f[-1].startswith("+"):
            try:
                extra = _snap(float(f[-1][1:]))
            except ValueError:
                raise RecipeError(f"{name}: lane {i}: {f[-1]!r} is not '+<um>'") from None
            f = f[:-1]
        if not f:
            raise RecipeError(f"{name}: lane {i}: empty")
        k, args = f[0], f[1:]
        if k == "x" and not args:
            lane = Lane("x", None, None)
        elif k == "c" and len(args) in (1, 2):
            n, p = (args[0], args[0]) if len(args) == 1 else args
            lane = Lane("c", None if n == "-" else n, None if p == "-" else p)
        elif k == "g" and len(args) == 1:
            lane = Lane("g", args[0], args[0])
        elif k == "g" and len(args) == 2:
            lane = Lane("g" if args[0] == args[1] else "gs", args[0], args[1])
        elif k == "gn" and len(args) == 1:
            lane = Lane("gn", args[0], None)
        elif k == "gp" and len(args) == 1:
            lane = Lane("gp", None, args[0])
        else:
            raise RecipeError(f"{name}: lane {i}: {text!r} is not 'c N [P]', 'g G [P]', 'gn G', 'gp G' or 'x'")
        lane.extra = extra
        out.append(lane)
    return out


def validate(lanes: list[Lane], name: str) -> None:
    if not lanes or lanes[0].kind != "c" or lanes[-1].kind != "c":
        raise RecipeError(f"{name}: the first and last lanes must be contact lanes")
    for i, (a, b) in enumerate(zip(lanes, lanes[1:])):
        if a.kind != "c" and b.kind != "c":
            raise RecipeError(f"{name}: lanes {i} and {i + 1}: two lanes without contacts side by side "
                              f"(write a split gate 'g A B' instead of 'gn A' and 'gp B')")
    for i, lane in enumerate(lanes):
        for side in "np":
            if lane.gate(side) is not None:
                for j in (i - 1, i + 1):
                    if lanes[j].contact(side) is None:
                        raise RecipeError(f"{name}: lane {i}: the {side} gate {lane.gate(side)} needs "
                                          f"{side} contacts on both sides (lane {j} has none)")


def devices(lanes: list[Lane]) -> list[tuple[str, str, str, str, int]]:
    """(type, left net, gate, right net, lane) of every transistor."""
    found = []
    for i, lane in enumerate(lanes):
        for side, kind in (("n", "nfet"), ("p", "pfet")):
            g = lane.gate(side)
            if g is not None:
                found.append((kind, lanes[i - 1].contact(side), g, lanes[i + 1].contact(side), i))
    return found


def assign_widths(lanes: list[Lane], circuit: list[dict] | None, wn: int, wp: int, name: str) -> None:
    """Each gate's W from the circuit device it is (type, gate and the two diffusion nets)."""
    free = list(circuit or [])
    for kind, a, g, b, i in devices(lanes):
        side = "wn" if kind == "nfet" else "wp"
        if circuit is None:
            setattr(lanes[i], side, wn if kind == "nfet" else wp)
            continue
        match = next((d for d in free if d["kind"] == kind and d["G"] == g and {d["D"], d["S"]} == {a, b}), None)
        if match is None:
            raise RecipeError(f"{name}: lane {i}: no {kind} in the circuit with gate {g} between {a} and {b}")
        free.remove(match)
        if abs(match["L"] - 0.15) > 1e-9:
            raise RecipeError(f"{name}: {match['name']}: logic devices have L 0.15 um")
        setattr(lanes[i], side, _snap(match["W"]))
    if free:
        raise RecipeError(f"{name}: circuit device(s) {', '.join(d['name'] for d in free)} are on no lane")


def place(lanes: list[Lane], name: str) -> tuple[int, int]:
    """x of every lane (first contact lane at 0); returns (leftmost, rightmost) extent needed."""
    rl = tech.rules()
    half_c, half_l = rl.licon // 2, rl.gate_l // 2
    cg = half_c + rl.licon_gate_space + half_l            # contact to gate centre (licon.11)
    enc = half_c + rl.licon_diff_enc                      # contact centre to its diffusion edge
    brk = 2 * enc + rl.diff_space                         # two contacts across a break (difftap.3)
    cc = rl.li_w + rl.li_space                            # two contact columns (li.3)
    step = half_l + rl.poly_diff_space + rl.diff_past_gate + half_l   # gate to gate across a step
    contacts = [i for i, lane in enumerate(lanes) if lane.kind == "c"]
    lanes[0].x = 0
    for a, b in zip(contacts, contacts[1:]):
        mid = lanes[a + 1] if b == a + 2 else None
        breaks = any(lanes[a].contact(s) and lanes[b].contact(s) and (mid is None or mid.gate(s) is None)
                     for s in "np")
        if mid is None:
            lanes[b].x = lanes[a].x + max(cc, brk if breaks else 0) + lanes[b].extra
            continue
        # a contact column whose n and p are one net crosses the channel in li1: the gate
        # beside it keeps a full li1 pitch from it, so that the gate's poly contact fits
        left = (cc if _crosses(lanes[a]) else cg) + mid.extra
        right = (cc if _crosses(lanes[b]) else cg) + lanes[b].extra
        # across contact a, two gates of different width: the diffusion steps between them
        if a >= 1 and lanes[a - 1].kind != "c":
            prev = lanes[a - 1]
            for side, w in (("n", "wn"), ("p", "wp")):
                if prev.gate(side) and mid.gate(side) and getattr(prev, w) != getattr(mid, w):
                    left = max(left, step - (lanes[a].x - prev.x))
        if breaks and left + right < brk:
            short = brk - left - right
            left += short // 2
            right += short - short // 2
        mid.x = lanes[a].x + left
        lanes[b].x = mid.x + right
    return -enc, lanes[-1].x + enc


def _area_units(rule: str) -> int:
    """A minimum-area rule of Magic's tech file (nm^2) in .mag units^2 (25 nm^2 each)."""
    for kw, _layers, value_nm, _msg, name in tech.magic_drc_statements():
        if kw == "area" and name == rule:
            return -(-value_nm // 25)
    raise tech.SetupError(f"Magic's tech file states no area rule {rule}")


def _hole_units(rule: str) -> int:
    """A minimum hole area of the kit's KLayout deck (``m1.holes.with_area(0..0.14)...``) in .mag
    units^2."""
    text = tech.klayout_deck().read_text()
    m = re.search(r"holes\.with_area\(0\.\.([\d.]+)\)\.output\(\"" + re.escape(rule), text)
    if not m:
        raise tech.SetupError(f"the KLayout deck states no hole rule {rule}")
    return -(-round(float(m.group(1)) * 1e6) // 25)


def _crosses(lane: Lane) -> bool:
    return lane.kind == "c" and lane.n is not None and lane.n == lane.p and lane.n not in RAILS


def stick(name: str, lanes: list[str], inputs: list[str], outputs: list[str], wn_um: float = 0.42,
          wp_um: float = 0.6, circuit: list[dict] | None = None, row_pitch_um: float = 0.085,
          spread_um: float = 0.0) -> Layout:
    """The cell's layout; routing takes seconds to minutes, so a result is kept in
    build/cache/stick by the hash of every input and of the generator's code."""
    key = _cache_key(name, lanes, inputs, outputs, wn_um, wp_um, circuit, row_pitch_um, spread_um)
    path = CACHE / f"{name}-{key}.pickle"
    if path.is_file():
        try:
            return pickle.loads(path.read_bytes())
        except Exception:   # a stale or broken cache entry is simply made again
            pass
    lay = _generate(name, lanes, inputs, outputs, wn_um, wp_um, circuit, row_pitch_um, spread_um)
    files.write_atomic(path, pickle.dumps(lay))
    return lay


CACHE = Path(__file__).resolve().parent.parent / "build" / "cache" / "stick"
# the router's knobs (a routed layout depends on them); the simulator's, tracing and debugging
# variables (NUDGE_SPICE_*, NUDGE_ROUTE_TRACE, ...) are no part of the key
ROUTE_ENV = ("NUDGE_PRES_START", "NUDGE_PRES_GROWTH", "NUDGE_HIST_STEP", "NUDGE_ROUTE_PATIENCE",
             "NUDGE_ROUTE_ITER", "NUDGE_POLY_COST", "NUDGE_M1_COST")


def _cache_key(*inputs) -> str:
    h = hashlib.sha256(repr(inputs).encode())
    here = Path(__file__).parent
    for f in ("stick.py", "route.py", "layout.py", "cellgen.py", "tech.py"):
        h.update((here / f).read_bytes())
    h.update(repr(tech.rules()).encode())
    h.update(repr(sorted((k, v) for k, v in os.environ.items() if k in ROUTE_ENV)).encode())
    return h.hexdigest()[:16]


def _generate(name: str, lanes: list[str], inputs: list[str], outputs: list[str], wn_um: float,
              wp_um: float, circuit: list[dict] | None, row_pitch_um: float, spread_um: float) -> Layout:
    rl = tech.rules()
    plan = parse(lanes, name)
    validate(plan, name)
    assign_widths(plan, circuit, _snap(wn_um), _snap(wp_um), name)
    for lane in plan:
        for side, w, wmin in (("n", "wn", rl.nfet_w_min), ("p", "wp", rl.pfet_w_min)):
            if lane.gate(side) and getattr(lane, w) < wmin:
                raise RecipeError(f"{name}: {side}fet W {tech.to_um(getattr(lane, w))} um is below "
                                  f"{tech.to_um(wmin)} um")
    # Place at the least pitch the rules allow (plus the recipe's own room); where the router
    # cannot finish, spread every lane a little more and try again.
    base = [lane.extra for lane in plan]
    last = None
    # the recipe may say where to start (the spread its cell routed at, found once by a full search)
    for spread in [s for s in SPREAD_LADDER_UM if s >= spread_um - 1e-9]:
        for i, lane in enumerate(plan):
            lane.extra = base[i] + (_snap(spread) if i else 0)
        try:
            lay = _attempt(name, plan, inputs, outputs, _snap(row_pitch_um))
            lay.meta["spread_um"] = spread
            return lay
        except _Contested as exc:
            last = exc
            if os.environ.get("NUDGE_ROUTE_TRACE"):
                print(f"  spread {spread} um: {str(exc)[:160]}")
    raise RecipeError(f"{name}: no legal routing even with every lane {SPREAD_LADDER_UM[-1]} um "
                      f"further apart; last: {last}")


def _attempt(name: str, plan: list[Lane], inputs: list[str], outputs: list[str], pitch: int) -> Layout:
    """Place the plan, then route it; a port the router left without met1 access gets its pad
    reserved and the routing is done again."""
    rl, row = tech.rules(), tech.row()
    reserve: set[str] = set()
    while True:
        lo, hi = place(plan, name)
        edge = (rl.diff_space + 1) // 2                   # diffusion keeps half the spacing from the edge
        sites = math.ceil((hi - lo + 2 * edge) / row.site_w)
        lay = Layout(name, sites)
        lay.row_template()
        lay.implant_bands()
        shift = (lay.width - (hi - lo)) // 2 - lo
        for lane in plan:
            lane.x += shift
        try:
            geo = _Geometry(lay, plan, name)
            geo.route(inputs, outputs, pitch, reserve)
            lay.meta["reserved"] = sorted(reserve)
            lay.meta["extras_um"] = [tech.to_um(lane.extra) for lane in plan]
            return lay
        except _NoAccess as exc:
            if exc.port in reserve:
                raise RecipeError(f"{name}: no met1 access to {exc.port} even with its pad reserved") from None
            reserve.add(exc.port)


def compact(name: str, lanes: list[str], inputs: list[str], outputs: list[str], circuit: list[dict] | None,
            progress=print, **params) -> list[str]:
    """The recipe's lanes with the least room each needs: starting from a placement that routes,
    take the room before each lane down (to none, else half) wherever the cell still routes.
    A design-time search (minutes); its result is committed in layout.yaml as ``+um`` tokens."""
    lay = stick(name, lanes, inputs, outputs, circuit=circuit, **params)
    extras = [_snap(e) for e in lay.meta["extras_um"]]
    sites = lay.sites
    bodies = [str(text).split("#")[0].split() for text in lanes]
    bodies = [b[:-1] if b and b[-1].startswith("+") else b for b in bodies]

    def lanes_with(ex: list[int]) -> list[str]:
        return [" ".join(b) + (f" +{tech.to_um(e):g}" if e else "") for b, e in zip(bodies, ex)]

    for i in range(1, len(extras)):
        for target in (0, extras[i] // 2):
            if target >= extras[i]:
                continue
            trial = extras[:i] + [target] + extras[i + 1:]
            try:
                got = stick(name, lanes_with(trial), inputs, outputs, circuit=circuit, **params)
            except RecipeError:
                continue
            if got.meta["spread_um"] == 0:
                extras = trial
                sites = got.sites
                break
        progress(f"  lane {i}/{len(extras) - 1}: room {tech.to_um(extras[i]):g} um, {sites} sites")
    return lanes_with(extras)


SPREAD_LADDER_UM = [0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.15, 0.2]
M1_TRACKS = 6
ROUTE_ITERATIONS = int(os.environ.get("NUDGE_ROUTE_ITER", 150))   # a placement that routes at all settles well within this


class _NoAccess(RecipeError):
    def __init__(self, message: str, port: str):
        super().__init__(message)
        self.port = port


class _Contested(RecipeError):
    def __init__(self, message: str, xs: list[int]):
        super().__init__(message)
        self.xs = xs


class _Geometry:
    """Diffusion, gates and contact columns of a placed plan; then the routing problem."""

    def __init__(self, lay: Layout, plan: list[Lane], name: str):
        self.lay, self.plan, self.name = lay, plan, name
        rl = self.rl = tech.rules()
        v = _Vertical()
        self.yn0, self.yp1 = v.n_bottom, v.p_top
        half_c, half_l = rl.licon // 2, rl.gate_l // 2
        self.half_l = half_l
        enc = half_c + rl.licon_diff_enc
        self.fixed: list[tuple[str, route.Rect, str | None]] = []
        self.keepout: list[tuple[str, route.Rect, str]] = []   # met1 landing pads over pins, not drawn
        self.pins: list[route.Pin] = []
        for lane in plan:
            if lane.wn and self.yn0 + lane.wn > v.n_top_max:
                raise RecipeError(f"{name}: nfet W {tech.to_um(lane.wn)} um does not fit under the nwell")
            if lane.wp and self.yp1 - lane.wp < v.p_bottom_min:
                raise RecipeError(f"{name}: pfet W {tech.to_um(lane.wp)} um does not fit in the nwell")
        # --- diffusion: one rectangle per gate, from contact to contact ---------------------
        for i, lane in enumerate(plan):
            for side, layer, dev, w in (("n", "ndiff", "scnmos", lane.wn), ("p", "pdiff", "scpmoshvt", lane.wp)):
                if lane.gate(side) is None:
                    continue
                x0, x1 = plan[i - 1].x - enc, plan[i + 1].x + enc
                # a wider gate's diffusion stops short of a narrower neighbour's poly (poly.4)
                for j, sign in ((i - 2, -1), (i + 2, 1)):
                    if 0 <= j < len(plan) and plan[j].gate(side):
                        wj = plan[j].wn if side == "n" else plan[j].wp
                        if wj < w:
                            if sign < 0:
                                x0 = max(x0, plan[j].x + half_l + rl.poly_diff_space)
                            else:
                                x1 = min(x1, plan[j].x - half_l - rl.poly_diff_space)
                y0, y1 = self.side_span(side, w)
                lay.rect(layer, x0, y0, x1, y1)
                self.fixed.append((layer, (x0, y0, x1, y1), None))
                lay.rect(dev, lane.x - half_l, y0, lane.x + half_l, y1)
                cap0, cap1 = y0 - rl.poly_endcap, y1 + rl.poly_endcap
                lay.rect("poly", lane.x - half_l, cap0, lane.x + half_l, y0)
                lay.rect("poly", lane.x - half_l, y1, lane.x + half_l, cap1)
                gate_net = lane.gate(side)
                poly = (lane.x - half_l, cap0, lane.x + half_l, cap1)
                self.fixed.append(("poly", poly, gate_net))
                self.pins.append(route.Pin(gate_net, "poly", poly))
        # --- contact columns ----------------------------------------------------------------
        h, hl = lay.height, tech.row().li_rail_w // 2
        e1, li5 = rl.licon_diff_enc_1d, rl.li_licon_enc_1d
        self.columns: dict[str, list[route.Rect]] = {}
        for i, lane in enumerate(plan):
            if lane.kind != "c":
                continue
            for side, layer in (("n", "ndiff"), ("p", "pdiff")):
                net = lane.contact(side)
                if net is None:
                    continue
                widths = [getattr(plan[j], "w" + side) for j in (i - 1, i + 1)
                          if 0 <= j < len(plan) and plan[j].gate(side)]
                if not widths:
                    raise RecipeError(f"{name}: lane {i}: the {side} contact {net} has no gate beside it")
                y0, y1 = self.side_span(side, min(widths))
                cuts = lay.contact_column(layer, lane.x - half_c, y0 + e1, y1 - e1)
                top = max(c.y2 for c in cuts) + li5
                bot = min(c.y1 for c in cuts) - li5
                col = (lane.x - half_c, bot, lane.x + half_c, top)
                if net == "VGND" and side == "n":
                    strap = (col[0], -hl, col[2], col[3])
                    lay.rect("locali", *strap)
                    self.fixed.append(("li", strap, net))
                elif net == "VPWR" and side == "p":
                    strap = (col[0], col[1], col[2], h + hl)
                    lay.rect("locali", *strap)
                    self.fixed.append(("li", strap, net))
                else:
                    lay.rect("locali", *col)
                    self.fixed.append(("li", col, net))
                    self.pins.append(route.Pin(net, "li", col))
                    self.columns.setdefault(net, []).append(col)
        # --- rails ---------------------------------------------------------------------------
        w = lay.width
        half_rail = tech.row().rail_w // 2
        self.fixed += [("li", (0, -hl, w, hl), "VGND"), ("li", (0, h - hl, w, h + hl), "VPWR"),
                       ("m1", (0, -half_rail, w, half_rail), "VGND"),
                       ("m1", (0, h - half_rail, w, h + half_rail), "VPWR")]

    def side_span(self, side: str, w: int) -> tuple[int, int]:
        return (self.yn0, self.yn0 + w) if side == "n" else (self.yp1 - w, self.yp1)

    # --- the routing problem ---------------------------------------------------------------
    def rules(self) -> route.Rules:
        rl = self.rl
        hc = rl.licon // 2
        m1_w, m1_space = tech.um(0.23), tech.um(0.14)
        m1_end = tech.um(0.06)
        return route.Rules(
            half={"poly": (rl.poly_w // 2, rl.poly_w // 2), "li": (rl.li_w // 2, rl.li_w // 2),
                  "m1": (tech.um(0.14) // 2, tech.um(0.14) // 2)},
            # licon on poly: poly 0.05 past it across, 0.08 along (licon.8/8a); li 0.08 along (li.5)
            pc_shapes=[("licon", hc, hc), ("poly", hc + rl.licon_poly_enc, hc + rl.licon_poly_enc_1d),
                       ("li", rl.li_w // 2, hc + rl.li_licon_enc_1d)],
            # mcon: li1 over it exactly, met1 0.03 past it and 0.06 on two opposite sides (m1.4/5)
            mc_shapes=[("mcon", hc, hc), ("li", hc, hc), ("m1", hc + m1_end, hc + tech.um(0.03))],
            space={("poly", "poly"): rl.poly_space, ("li", "li"): rl.li_space, ("m1", "m1"): m1_space,
                   ("poly", "ndiff"): rl.poly_diff_space, ("poly", "pdiff"): rl.poly_diff_space,
                   ("licon", "ndiff"): rl.polycont_diff_space, ("licon", "pdiff"): rl.polycont_pdiff_space,
                   ("licon", "licon"): rl.licon_space, ("mcon", "mcon"): rl.mcon_space},
            cut_space={"licon": rl.licon_space, "mcon": rl.mcon_space},
            edge={"poly": (rl.poly_space + 1) // 2, "li": (rl.li_space + 1) // 2, "m1": (m1_space + 1) // 2,
                  "licon": tech.polycont_edge_margin()},
            width={"poly": rl.poly_w, "li": rl.li_w, "m1": tech.um(0.14)},
            min_area={"li": _area_units("li.6"), "m1": _area_units("met1.6")},
            max_hole={"m1": _hole_units("m1.7")},
            cost={"poly": float(os.environ.get("NUDGE_POLY_COST", 3.0)), "li": 1.0, "m1": float(os.environ.get("NUDGE_M1_COST", 1.0)), "pc": 40.0, "mc": 50.0, "mv": 50.0},
        )

    def route(self, inputs: list[str], outputs: list[str], pitch: int, reserve: set[str]) -> None:
        lay, rl = self.lay, self.rl
        h = lay.height
        hl = tech.row().li_rail_w // 2
        li_lo = hl + rl.li_space + rl.li_w // 2
        li_hi = h - li_lo
        m1_half, m1_space, rail = tech.um(0.23) // 2, tech.um(0.14), tech.row().rail_w // 2
        m1_lo, m1_hi = rail + m1_space + m1_half, h - rail - m1_space - m1_half
        ys = set(range(li_lo, li_hi + 1, pitch))
        n_tops = {self.yn0 + lane.wn for lane in self.plan if lane.wn}
        p_bots = {self.yp1 - lane.wp for lane in self.plan if lane.wp}
        hc = rl.licon // 2
        for t in n_tops:   # just clear of the diffusion: poly, and the lowest poly contact
            ys |= {t + rl.poly_diff_space + rl.poly_w // 2, t + rl.polycont_diff_space + hc}
        for b in p_bots:
            ys |= {b - rl.poly_diff_space - rl.poly_w // 2, b - rl.polycont_pdiff_space - hc}
        # --- ports: a gate-only port gets an li1 spot on its first gate lane; a port named in
        # ``reserve`` also keeps every other net's met1 off a pad over its spot ----------------
        ports = [(p, "input") for p in inputs] + [(p, "output") for p in outputs]
        # the met1 a router lands on a pin with: mcon and via1 stacked (the platform's M1M2_PR)
        pad_x, pad_y = tech.um(0.16), tech.um(0.13)
        for port, _ in ports:
            if port in self.columns:
                col = min(self.columns[port], key=lambda r: (r[0], r[1]))
                cx, cy = (col[0] + col[2]) // 2, (col[1] + col[3]) // 2
            else:
                gates = [lane for lane in self.plan if port in (lane.gate("n"), lane.gate("p"))]
                if not gates:
                    raise RecipeError(f"{self.name}: port {port} is on no lane")
                lane = gates[0]
                cx = lane.x
                lo = self.yn0 + (lane.wn or max(l.wn for l in self.plan))
                hi = self.yp1 - (lane.wp or max(l.wp for l in self.plan))
                cy = (lo + hi) // 2
                if port in reserve:   # a spot of its own (drawn), with room above it
                    ys.add(cy)
                    spot = route.box(cx, cy, rl.li_w // 2, rl.li_w // 2)
                    self.pins.append(route.Pin(port, "li", spot))
                    self.fixed.append(("li", spot, port))
                    lay.rect("locali", *spot)
                else:                 # li1 anywhere: the access is looked for afterwards
                    self.pins.append(route.Pin(port, "any li", None))
            if port in reserve:
                if port in self.columns:   # the spot must leave room to the rails
                    cy = min(max(cy, m1_lo - tech.um(0.115) + pad_y), m1_hi + tech.um(0.115) - pad_y)
                self.keepout.append(("m1", route.box(cx, cy, pad_x, pad_y), port))
        # met1 on six tracks from the lowest to the highest row an mcon pad may use (0.345 um
        # apart: two 0.14 um wires, or a wire and a 0.23 um pad, keep 0.14 um): a jog between
        # two tracks is a straight stub, never a notch
        m1_rows = [m1_lo + round(k * (m1_hi - m1_lo) / (M1_TRACKS - 1)) for k in range(M1_TRACKS)]
        ys |= set(m1_rows)
        ys = sorted(y for y in ys if li_lo <= y <= li_hi)
        xs = sorted({lane.x for lane in self.plan})
        # midpoints where lanes lie far apart (breaks) give the router a column there too
        mids = [(a + b) // 2 for a, b in zip(xs, xs[1:]) if b - a >= tech.um(0.48)]
        xs = sorted(set(xs) | set(mids))
        poly_lo = min(n_tops) + rl.poly_diff_space + rl.poly_w // 2
        poly_hi = max(p_bots) - rl.poly_diff_space - rl.poly_w // 2
        problem = route.Problem(xs=xs, ys=ys, width=lay.width, fixed=self.fixed, keepout=self.keepout, pins=self.pins,
                                rules=self.rules(),
                                rows_for={"poly": (poly_lo, poly_hi), "li": (li_lo, li_hi), "m1": (m1_lo, m1_hi)},
                                rows_only={"m1": set(m1_rows)})
        router = None
        try:
            router = route.Router(problem)
            sol = None
            # PathFinder's outcome depends on the order nets are routed in; where one order
            # stalls another often settles, so each placement gets a few orders before it widens
            for k, order in enumerate(self.net_orders()):
                try:
                    sol = router.route(order=order, max_iter=ROUTE_ITERATIONS)
                    break
                except route.RouteError:
                    if k == len(self.net_orders()) - 1:
                        raise
            shapes = sol.shapes
        except route.RouteError as exc:
            if not (os.environ.get("NUDGE_ROUTE_DEBUG") and getattr(router, "last", None)):
                xs = getattr(exc, "xs", None) or getattr(router, "contested_x", None)
                if xs:
                    raise _Contested(f"{self.name}: {exc}", xs) from None
                raise RecipeError(f"{self.name}: {exc}") from None
            print(f"NUDGE_ROUTE_DEBUG: drawing the contested routing: {exc}")
            sol = router._solution(*router.last)
            shapes = sol.shapes
        layer_of = {"poly": "poly", "li": "locali", "m1": "metal1", "licon": "polycont", "mcon": "viali"}
        routed: dict[str, list[tuple[str, Rect]]] = {}
        for net, items in shapes.items():
            for layer, r in items:
                routed.setdefault(net, []).append((layer_of[layer], lay.rect(layer_of[layer], *r)))
        lay.meta["routed"] = routed          # what the router drew for each net (the damage suite cuts it)
        lay.meta["net_shapes"] = shapes
        lay.meta["route_iterations"] = sol.iterations
        # inner nets carry their schematic names into the extraction
        port_names = {p for p, _ in ports} | set(RAILS)
        for net in sorted(shapes):
            if net in port_names:
                continue
            li = [r for layer, r in shapes[net] if layer == "li"] + \
                 [r for layer, r, n in self.fixed if layer == "li" and n == net]
            if li:
                r = min(li, key=lambda q: (q[0], q[1]))
                lay.label(net, "locali", Rect(*r))
        for port, direction in ports:
            cx, cy = self.access(port, shapes, pitch)
            lay.port(port, "locali", Rect(cx - rl.li_w // 2, cy - rl.li_w // 2, cx + rl.li_w // 2, cy + rl.li_w // 2),
                     direction)

    def net_orders(self) -> list[list[str]]:
        """Net orders to route in: by name, longest first, shortest first (by the x span of
        their pins)."""
        span: dict[str, list[int]] = {}
        for pin in self.pins:
            if pin.rect is not None:
                span.setdefault(pin.net, []).extend((pin.rect[0], pin.rect[2]))
        nets = sorted({pin.net for pin in self.pins})
        width = {n: (max(span[n]) - min(span[n])) if n in span else 0 for n in nets}
        return [nets, sorted(nets, key=lambda n: (-width[n], n)), sorted(nets, key=lambda n: (width[n], n))]

    def access(self, port: str, shapes: dict, pitch: int) -> tuple[int, int]:
        """Where P&R can reach the port: a point on its li1 where an mcon and a 0.32 um met1 pad
        keep 0.14 um from every other net's met1 (the pad most clear of them)."""
        rl = self.rl
        half, pad_x, pad_y, space = rl.li_w // 2, tech.um(0.16), tech.um(0.13), tech.um(0.14)
        own_li = [r for layer, r, n in self.fixed if layer == "li" and n == port] + \
                 [r for layer, r in shapes.get(port, []) if layer == "li"]
        other_m1 = [r for n, items in shapes.items() if n != port for layer, r in items if layer == "m1"] + \
                   [r for layer, r, n in self.fixed + self.keepout if layer == "m1" and n != port]
        best = None
        for r in own_li:
            if r[2] - r[0] < 2 * half or r[3] - r[1] < 2 * half:
                continue
            cx = (r[0] + r[2]) // 2
            for cy in range(r[1] + half, r[3] - half + 1, max(pitch // 2, 1)):
                clear = min((route.dist(route.box(cx, cy, pad_x, pad_y), m) for m in other_m1), default=10 ** 6)
                if clear >= space and (best is None or clear > best[0]):
                    best = (clear, cx, cy)
        if best is None:
            raise _NoAccess(f"{self.name}: no met1 access to port {port}", port)
        return best[1], best[2]


GENERATORS["stick"] = stick
