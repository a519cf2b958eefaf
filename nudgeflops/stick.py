"""The stick generator: a cell with internal nets (the flip-flops) from a stick diagram, placed at
the contacted gate pitch the rules allow and routed by nudgeflops.route.

The recipe is a row of lanes, left to right (layout.yaml, ``lanes:``):
  ``c N [P]``   a contact lane: a diffusion contact column of n-net N and p-net P ("c N" when both
                are N, "-" for no contact on that side);
  ``g G``       a gate over both diffusions, net G;
  ``g A B``     a split gate: net A over the n diffusion, net B over the p diffusion;
  ``gn G``      a gate over the n diffusion only; ``gp G`` over the p diffusion only;
  ``x``         no gate (a diffusion break where both neighbours have contacts);
  ``p N``       a pin lane: no diffusion, a vertical li1 strip of port N, PIN_STRIP_UM wide, from
                its lowest access track to its highest, for P&R to land on (a port on gates only,
                CLK, needs one); its neighbours are contact lanes or the cell edge.
Any lane may end in ``+0.05`` (um): extra room before it. Each gate must sit between two
contact lanes with contacts on its side; between two contact lanes lies at most one other lane.

Placement (x): consecutive lanes keep the least distance the rules allow: a diffusion contact
0.05 um from a standard-cell gate (licon.11), 0.27 um of diffusion spacing where a side breaks
(difftap.3), 0.34 um between two contact columns (li.3), and 0.25 um of diffusion past a gate
(poly.7) where the diffusion steps between two gates of different width. Vertical: the n
diffusion sits on the bottom of the row and the p diffusion hangs from the top, each gate with
its own W (from the cell's sizing, so that layout and schematic carry the same sizes), the
contact columns as many contacts as the narrower neighbouring gate holds.

Sizing (``envelope``): a flop is placed and routed once, at its starting sizing, and any other
sizing is drawn inside that routing (_resized): the same lanes and routed shapes, each device's
diffusion, channel and contacts at its own W. A sizing candidate so costs no routing.

Routing: the gates' poly, the contact columns' li1 and the pin strips are the pins of
nudgeflops.route; poly contacts, li1, mcon and met1 are placed by the router, met1 on the
platform's horizontal met1 tracks (y = 0.17 + k * 0.34 um).

Pins for a router (the way the kit's cells offer theirs): each port is one vertical li1 shape,
its pin lane's strip or its contact column drawn straight across the channel, and P&R reaches it
on ACCESS_TRACKS met1 tracks (the recipe's ``access:`` names them per port, in um). On each of
them the li1 is at least PIN_STRIP_UM wide (a tab where the column is narrower), so a via slides
along it, and no met1 of the cell comes within the met1 spacing of a keep-out that holds
L1M1_PR's met1 pad anywhere on that li1, a met1 wire along the track to the nearest met2 track
(x = 0.23 + k * 0.46 um) and M1M2_PR's met1 pad there: the router lands on the pin and leaves it
upwards or along the track. The keep-out binds every net, the port's own included (the port's
met1 is OBS in the LEF). After routing, each access is checked on what was drawn.
"""
from __future__ import annotations

import copy
import dataclasses
import hashlib
import math
import re
import os
import pickle
from pathlib import Path
from dataclasses import dataclass

from . import files, route, tech
from .cellgen import GENERATORS, RecipeError, _Vertical, _snap
from .layout import CONTACT_OF, Layout, Rect, contact_rows

RAILS = ("VGND", "VPWR")
ANCHORS = ("c", "p")      # lanes placed against each other: contact lanes and pin lanes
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
        elif k == "p" and len(args) == 1:
            lane = Lane("p", args[0], args[0])
        else:
            raise RecipeError(f"{name}: lane {i}: {text!r} is not 'c N [P]', 'g G [P]', 'gn G', 'gp G', 'p N' or 'x'")
        lane.extra = extra
        out.append(lane)
    return out


def validate(lanes: list[Lane], name: str) -> None:
    if not lanes or lanes[0].kind not in ANCHORS or lanes[-1].kind not in ANCHORS:
        raise RecipeError(f"{name}: the first and last lanes must be contact or pin lanes")
    for i, (a, b) in enumerate(zip(lanes, lanes[1:])):
        if "p" in (a.kind, b.kind) and {a.kind, b.kind} != {"p", "c"}:
            raise RecipeError(f"{name}: lanes {i} and {i + 1}: a pin lane's neighbours are contact lanes")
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


def assign_widths(lanes: list[Lane], circuit: list[dict] | None, wn: int, wp: int, name: str) -> dict[str, tuple[int, str]]:
    """Each gate's W from the circuit device it is (type, gate and the two diffusion nets);
    returns where each device sits: {device: (lane, "n" or "p")}."""
    free = list(circuit or [])
    where = {}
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
        where[match["name"]] = (i, side[1])
    if free:
        raise RecipeError(f"{name}: circuit device(s) {', '.join(d['name'] for d in free)} are on no lane")
    return where


def ties(plan: list[Lane], where: dict[str, tuple[int, str]]) -> list[list[str]]:
    """Devices that must keep one W in a placed plan: two gates of one side that share a contact
    column with less room between them than a step of the diffusion takes (poly.7: 0.25 um of
    diffusion past a gate where it steps, place()) share their diffusion's height. Groups of two
    or more, each sorted, in the order of their first device."""
    rl = tech.rules()
    step = rl.gate_l + rl.poly_diff_space + rl.diff_past_gate
    at = {v: k for k, v in where.items()}
    parent = {d: d for d in where}

    def root(d: str) -> str:
        while parent[d] != d:
            d = parent[d]
        return d

    for i, lane in enumerate(plan):
        if lane.kind != "c":
            continue
        for side in "np":
            a, b = at.get((i - 1, side)), at.get((i + 1, side))
            if a and b and plan[i + 1].x - plan[i - 1].x < step:
                parent[root(b)] = root(a)
    groups: dict[str, list[str]] = {}
    for d in where:
        groups.setdefault(root(d), []).append(d)
    return [sorted(g, key=_device_order) for g in groups.values() if len(g) > 1]


def _device_order(name: str) -> tuple:
    m = re.match(r"([A-Za-z]+)(\d+)$", name)
    return (m.group(1), int(m.group(2))) if m else (name, 0)


def place(lanes: list[Lane], name: str) -> tuple[int, int]:
    """x of every lane (the first at 0); returns the cell's extent (left, right edge) that the
    end lanes need: a contact lane its diffusion and half the diffusion spacing (the next cell
    holds the other half), a pin lane its strip and half the li1 spacing."""
    rl = tech.rules()
    half_c, half_l = rl.licon // 2, rl.gate_l // 2
    cg = half_c + rl.licon_gate_space + half_l            # contact to gate centre (licon.11)
    enc = half_c + rl.licon_diff_enc                      # contact centre to its diffusion edge
    brk = 2 * enc + rl.diff_space                         # two contacts across a break (difftap.3)
    cc = rl.li_w + rl.li_space                            # two contact columns (li.3)
    step = half_l + rl.poly_diff_space + rl.diff_past_gate + half_l   # gate to gate across a step
    pin_c = pin_half() + rl.li_space + rl.li_w // 2      # a pin strip to a contact column (li.3)
    contacts = [i for i, lane in enumerate(lanes) if lane.kind in ANCHORS]
    lanes[0].x = 0
    for a, b in zip(contacts, contacts[1:]):
        if "p" in (lanes[a].kind, lanes[b].kind):       # side by side (validate): li1 apart
            lanes[b].x = lanes[a].x + pin_c + lanes[b].extra
            continue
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
    diff_edge = (rl.diff_space + 1) // 2
    li_edge = (rl.li_space + 1) // 2

    def reach(lane: Lane) -> int:
        return pin_half() + li_edge if lane.kind == "p" else enc + diff_edge

    return lanes[0].x - reach(lanes[0]), lanes[-1].x + reach(lanes[-1])


PIN_STRIP_UM = 0.23     # least li1 width of a pin where P&R lands on it: an mcon (0.17) slides 0.06
PIN_TAB_UM = 0.29       # a tab is drawn this wide where the neighbours leave room (L1M1_PR's pad)
ACCESS_TRACKS = 3       # met1 tracks on which P&R reaches each pin


def pin_half() -> int:
    return tech.um(PIN_STRIP_UM) // 2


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
          spread_um: float = 0.0, access: dict[str, list[float]] | None = None,
          envelope: list[dict] | None = None) -> Layout:
    """The cell's layout; routing takes seconds to minutes, so a result is kept in
    build/cache/stick by the hash of every input and of the generator's code. ``access``: the
    met1 tracks (y, um) on which P&R reaches each port (default DEFAULT_ACCESS_UM).
    ``envelope``: the circuit at the widths to route at (the cell's starting sizing); the
    cell is then routed once at those and ``circuit``'s widths are drawn inside (_resized), so
    a sizing candidate costs no routing."""
    if envelope is not None and circuit is not None:
        routed = stick(name, lanes, inputs, outputs, wn_um, wp_um, envelope, row_pitch_um, spread_um, access)
        if [(d["name"], d["W"]) for d in circuit] == [(d["name"], d["W"]) for d in envelope]:
            return routed
        return _resized(routed, name, circuit)
    access = {str(k): [float(y) for y in v] for k, v in (access or {}).items()}
    key = _cache_key(name, lanes, inputs, outputs, wn_um, wp_um, circuit, row_pitch_um, spread_um, access)
    path = CACHE / f"{name}-{key}.pickle"
    if path.is_file():
        try:
            return pickle.loads(path.read_bytes())
        except Exception:   # a stale or broken cache entry is simply made again
            pass
    lay = _generate(name, lanes, inputs, outputs, wn_um, wp_um, circuit, row_pitch_um, spread_um, access)
    files.write_atomic(path, pickle.dumps(lay))
    return lay


CACHE = Path(__file__).resolve().parent.parent / "build" / "cache" / "stick"
# the router's knobs (a routed layout depends on them); the simulator's variables (NUDGE_SPICE_*)
# are no part of the key
ROUTE_ENV = ("NUDGE_PRES_START", "NUDGE_PRES_GROWTH", "NUDGE_HIST_STEP", "NUDGE_ROUTE_PATIENCE",
             "NUDGE_ROUTE_ITER", "NUDGE_POLY_COST", "NUDGE_M1_COST")
# the tracks P&R reaches a port on when the recipe names none: the lower three of the six met1
# tracks clear of the rails (0.51, 0.85, 1.19 um)
DEFAULT_ACCESS_UM = [0.51, 0.85, 1.19]


def _cache_key(*inputs) -> str:
    h = hashlib.sha256(repr(inputs).encode())
    here = Path(__file__).parent
    for f in ("stick.py", "route.py", "layout.py", "cellgen.py", "tech.py"):
        h.update((here / f).read_bytes())
    h.update(repr(tech.rules()).encode())
    h.update(repr((tech.tracks(), tech.via_met1("L1M1_PR"), tech.via_met1("M1M2_PR"))).encode())
    h.update(repr(sorted((k, v) for k, v in os.environ.items() if k in ROUTE_ENV)).encode())
    return h.hexdigest()[:16]


def _generate(name: str, lanes: list[str], inputs: list[str], outputs: list[str], wn_um: float,
              wp_um: float, circuit: list[dict] | None, row_pitch_um: float, spread_um: float,
              access: dict[str, list[float]]) -> Layout:
    rl = tech.rules()
    plan = parse(lanes, name)
    validate(plan, name)
    assign_widths(plan, circuit, _snap(wn_um), _snap(wp_um), name)
    _check_w_min(plan, name)
    unknown = set(access) - set(inputs) - set(outputs)
    if unknown:
        raise RecipeError(f"{name}: access: {sorted(unknown)[0]!r} is not a port")
    tracks = {port: [_snap(y) for y in access.get(port, DEFAULT_ACCESS_UM)] for port in [*inputs, *outputs]}
    for port, ys in tracks.items():
        off, pitch = tech.tracks()[("met1", "Y")]
        if len(set(ys)) < ACCESS_TRACKS or any((y - off) % pitch for y in ys):
            raise RecipeError(f"{name}: access: {port} needs {ACCESS_TRACKS} different met1 tracks "
                              f"(y = {tech.to_um(off)} + k * {tech.to_um(pitch)} um), not {access.get(port)}")
    # Place at the least pitch the rules allow (plus the recipe's own room); where the router
    # cannot finish, spread every lane a little more and try again.
    base = [lane.extra for lane in plan]
    last = None
    # the recipe may say where to start (the spread its cell routed at, found once by a full search)
    for spread in [s for s in SPREAD_LADDER_UM if s >= spread_um - 1e-9]:
        for i, lane in enumerate(plan):
            lane.extra = base[i] + (_snap(spread) if i else 0)
        try:
            lay = _attempt(name, plan, inputs, outputs, _snap(row_pitch_um), tracks)
            lay.meta["spread_um"] = spread
            return lay
        except _Contested as exc:
            last = exc
    raise RecipeError(f"{name}: no legal routing even with every lane {SPREAD_LADDER_UM[-1]} um "
                      f"further apart; last: {last}")


def _attempt(name: str, plan: list[Lane], inputs: list[str], outputs: list[str], pitch: int,
             tracks: dict[str, list[int]]) -> Layout:
    """Place the plan, then route it."""
    row = tech.row()
    lo, hi = place(plan, name)
    sites = math.ceil((hi - lo) / row.site_w)
    lay = Layout(name, sites)
    lay.row_template()
    lay.implant_bands()
    shift = (lay.width - (hi - lo)) // 2 - lo
    for lane in plan:
        lane.x += shift
    geo = _Geometry(lay, plan, name)
    geo.route(inputs, outputs, pitch, tracks)
    lay.meta["extras_um"] = [tech.to_um(lane.extra) for lane in plan]
    lay.meta["plan"] = [dataclasses.asdict(lane) for lane in plan]
    lay.meta["device_shapes"] = geo.drawn
    return lay


def _resized(routed: Layout, name: str, circuit: list[dict]) -> Layout:
    """The routed envelope with the candidate's widths drawn in: the same lanes, routing, pins
    and labels; each device's diffusion, channel and contacts at its own W (_Geometry's
    ``outer``). A width above the envelope's is drawn as asked: whether it still keeps every
    rule to the routing is the DRC's to say."""
    lay = copy.deepcopy(routed)
    for layer, shape in lay.meta["device_shapes"]:
        lay.rects[layer].remove(shape)
    outer = [Lane(**d) for d in lay.meta["plan"]]
    plan = copy.deepcopy(outer)
    for lane in plan:
        lane.wn = lane.wp = 0
    assign_widths(plan, circuit, 0, 0, name)
    _check_w_min(plan, name)
    geo = _Geometry(lay, plan, name, outer=outer)
    lay.meta["device_shapes"] = geo.drawn
    lay.meta["plan"] = [dataclasses.asdict(lane) for lane in plan]
    lay.meta["envelope"] = [dataclasses.asdict(lane) for lane in outer]
    return lay


def _check_w_min(plan: list[Lane], name: str) -> None:
    rl = tech.rules()
    for lane in plan:
        for side, w, wmin in (("n", "wn", rl.nfet_w_min), ("p", "wp", rl.pfet_w_min)):
            if lane.gate(side) and getattr(lane, w) < wmin:
                raise RecipeError(f"{name}: {side}fet W {tech.to_um(getattr(lane, w))} um is below "
                                  f"{tech.to_um(wmin)} um")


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
ROUTE_ITERATIONS = int(os.environ.get("NUDGE_ROUTE_ITER", 150))   # a placement that routes at all settles well within this


class _Contested(RecipeError):
    def __init__(self, message: str, xs: list[int]):
        super().__init__(message)
        self.xs = xs


def _cut_rows(y1: int, y2: int) -> list[int]:
    """layout.contact_rows, a column without room a recipe error."""
    try:
        return contact_rows(y1, y2)
    except ValueError:
        raise RecipeError(f"no room for a contact between y {tech.to_um(y1)} and {tech.to_um(y2)} um") from None


class _Geometry:
    """Diffusion, gates and contact columns of a placed plan; then the routing problem.

    ``outer``: the envelope (the same lanes at the widths the cell was routed at) when the plan
    draws a candidate's widths inside a routed cell: each gate's poly then reaches as far as the
    envelope's did and each contact column's li1 covers the envelope's column too, so every
    routed shape still lands on what it was routed to; diffusion, channels and contacts follow
    the plan's own widths."""

    def __init__(self, lay: Layout, plan: list[Lane], name: str, outer: list[Lane] | None = None):
        self.lay, self.plan, self.name = lay, plan, name
        outer = outer or plan
        rl = self.rl = tech.rules()
        v = _Vertical()
        self.yn0, self.yp1 = v.n_bottom, v.p_top
        half_c, half_l = rl.licon // 2, rl.gate_l // 2
        self.half_l = half_l
        enc = half_c + rl.licon_diff_enc
        self.fixed: list[tuple[str, route.Rect, str | None]] = []
        self.keepout: list[tuple[str, route.Rect, str | None]] = []   # room P&R lands in, not drawn (None: every net)
        self.pins: list[route.Pin] = []
        self.drawn: list[tuple[str, object]] = []   # what depends on the widths (redrawn for a candidate)

        def draw(layer: str, *r: int):
            shape = lay.rect(layer, *r)
            self.drawn.append((layer, shape))
            return shape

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
                draw(layer, x0, y0, x1, y1)
                self.fixed.append((layer, (x0, y0, x1, y1), None))
                draw(dev, lane.x - half_l, y0, lane.x + half_l, y1)
                # the poly past the channel reaches the envelope's end cap too
                o0, o1 = self.side_span(side, outer[i].wn if side == "n" else outer[i].wp)
                cap0, cap1 = min(y0, o0) - rl.poly_endcap, max(y1, o1) + rl.poly_endcap
                draw("poly", lane.x - half_l, cap0, lane.x + half_l, y0)
                draw("poly", lane.x - half_l, y1, lane.x + half_l, cap1)
                gate_net = lane.gate(side)
                poly = (lane.x - half_l, cap0, lane.x + half_l, cap1)
                self.fixed.append(("poly", poly, gate_net))
                self.pins.append(route.Pin(gate_net, "poly", poly))
        # --- contact columns ----------------------------------------------------------------
        h, hl = lay.height, tech.row().li_rail_w // 2
        e1, li5 = rl.licon_diff_enc_1d, rl.li_licon_enc_1d
        self.column_at: dict[tuple[int, str], route.Rect] = {}   # (lane, side) -> its li1
        self.strips: dict[str, route.Rect] = {}                  # port -> its pin lane's strip
        self.pin_lanes: dict[str, int] = {}                      # port -> x of its pin lane
        for lane in plan:
            if lane.kind == "p":
                if lane.n in self.pin_lanes:
                    raise RecipeError(f"{name}: two pin lanes for {lane.n}")
                self.pin_lanes[lane.n] = lane.x

        def cut_span(lanes: list[Lane], i: int, side: str) -> tuple[int, int] | None:
            widths = [getattr(lanes[j], "w" + side) for j in (i - 1, i + 1)
                      if 0 <= j < len(lanes) and lanes[j].gate(side)]
            if not widths:
                return None
            y0, y1 = self.side_span(side, min(widths))
            return y0 + e1, y1 - e1

        for i, lane in enumerate(plan):
            if lane.kind != "c":
                continue
            for side, layer in (("n", "ndiff"), ("p", "pdiff")):
                net = lane.contact(side)
                if net is None:
                    continue
                span = cut_span(plan, i, side)
                if span is None:
                    raise RecipeError(f"{name}: lane {i}: the {side} contact {net} has no gate beside it")
                rows = _cut_rows(*span)
                if outer is not plan:
                    # the envelope's contacts where the candidate's diffusion still holds them
                    # (its li1 and so its LEF stay the envelope's), else the column's own
                    env = _cut_rows(*cut_span(outer, i, side))
                    if len(env) >= len(rows) and env[0] >= span[0] and env[-1] + rl.licon <= span[1]:
                        rows = env
                    env_li = (env[0] - li5, env[-1] + rl.licon + li5)
                else:
                    env_li = (rows[0] - li5, rows[-1] + rl.licon + li5)
                for y in rows:
                    draw(CONTACT_OF[layer], lane.x - half_c, y, lane.x - half_c + rl.licon, y + rl.licon)
                # the li1 covers the envelope's column too, as it was routed
                bot = min(rows[0] - li5, env_li[0])
                top = max(rows[-1] + rl.licon + li5, env_li[1])
                col = (lane.x - half_c, bot, lane.x + half_c, top)
                if net == "VGND" and side == "n":
                    strap = (col[0], -hl, col[2], col[3])
                    draw("locali", *strap)
                    self.fixed.append(("li", strap, net))
                elif net == "VPWR" and side == "p":
                    strap = (col[0], col[1], col[2], h + hl)
                    draw("locali", *strap)
                    self.fixed.append(("li", strap, net))
                else:
                    draw("locali", *col)
                    self.fixed.append(("li", col, net))
                    self.pins.append(route.Pin(net, "li", col))
                    self.column_at[(i, side)] = col
        # a column whose n and p are one net crosses the channel in li1, straight (placement kept
        # the gates beside it a full li1 pitch away for that): drawn here, one pin of its net
        for i, lane in enumerate(plan):
            if _crosses(lane) and (i, "n") in self.column_at and (i, "p") in self.column_at:
                n_col, p_col = self.column_at[(i, "n")], self.column_at[(i, "p")]
                full = (n_col[0], n_col[1], n_col[2], p_col[3])
                draw("locali", *full)
                self.fixed.append(("li", full, lane.n))
                self.pins = [q for q in self.pins if not (q.net == lane.n and q.rect in (n_col, p_col))]
                self.pins.append(route.Pin(lane.n, "li", full))
                self.column_at[(i, "np")] = full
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

    def route(self, inputs: list[str], outputs: list[str], pitch: int, tracks: dict[str, list[int]]) -> None:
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
        # --- ports: each one li1 spine, reached on its access tracks (keep-outs for every net) --
        ports = [(p, "input") for p in inputs] + [(p, "output") for p in outputs]
        # first every pin lane's strip, from its lowest access track to its highest (no longer:
        # a strip is the port's capacitance, and CLK's lies beside ckb), then the tabs and keep-outs
        for port, _ in ports:
            if port in self.pin_lanes:
                x, ph = self.pin_lanes[port], pin_half()
                strip = (x - ph, min(tracks[port]) - hc, x + ph, max(tracks[port]) + hc)
                lay.rect("locali", *strip)
                self.fixed.append(("li", strip, port))
                self.pins.append(route.Pin(port, "li", strip))
                self.strips[port] = strip
        unknown = sorted(set(self.pin_lanes) - {p for p, _ in ports})
        if unknown:
            raise RecipeError(f"{self.name}: pin lane of {unknown[0]}, which is no port")
        self.access_plan = {port: self.pin_access(port, tracks[port]) for port, _ in ports}
        # met1 on the platform's horizontal tracks (0.17 + k * 0.34 um) from the lowest to the
        # highest an mcon pad may use: 0.34 um apart, two 0.14 um wires or a wire and a 0.23 um
        # pad keep 0.14 um; a jog between two tracks is a straight stub, never a notch
        off, step = tech.tracks()[("met1", "Y")]
        m1_rows = [y for y in range(off, h, step) if m1_lo <= y <= m1_hi]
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
            xs = getattr(exc, "xs", None) or getattr(router, "contested_x", None)
            if xs:
                raise _Contested(f"{self.name}: {exc}", xs) from None
            raise RecipeError(f"{self.name}: {exc}") from None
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
            self.check_access(port, shapes)
            spine, reach = self.access_plan[port]
            cx, y = (spine[0] + spine[2]) // 2, reach[0]["y"]
            lay.port(port, "locali", Rect(cx - hc, y - hc, cx + hc, y + hc), direction)
        lay.meta["access"] = {port: [{k: v for k, v in r.items()} for r in reach]
                              for port, (_spine, reach) in self.access_plan.items()}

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

    # --- pins for a router -----------------------------------------------------------------
    def spine(self, port: str) -> route.Rect:
        """The port's vertical li1: its pin lane's strip, else its first contact column of its own
        on both sides (drawn straight across the channel)."""
        if port in self.strips:
            return self.strips[port]
        for i, lane in enumerate(self.plan):
            if lane.kind == "c" and lane.n == port and (i, "np") in self.column_at:
                return self.column_at[(i, "np")]
        raise RecipeError(f"{self.name}: port {port} has neither a pin lane ('p {port}') nor a contact "
                          f"column of its own on both sides ('c {port}')")

    def pin_access(self, port: str, ys: list[int]) -> tuple[route.Rect, list[dict]]:
        """The port's spine and, for each access track y: the li1 where P&R lands (the spine, or
        a tab PIN_TAB_UM wide, at least PIN_STRIP_UM), the met2 track x of its via1 and the
        met1 keep-out (every net) holding L1M1_PR's pad anywhere on that li1, the wire along the
        track and M1M2_PR's pad."""
        rl, lay = self.rl, self.lay
        spine = self.spine(port)
        hc = rl.mcon // 2
        l1x, l1y = tech.via_met1("L1M1_PR")
        v1x, v1y = tech.via_met1("M1M2_PR")
        m1_edge = (tech.um(0.14) + 1) // 2
        off, pitch = tech.tracks()[("met2", "X")]
        li_edge = (rl.li_space + 1) // 2
        others = [r for layer, r, n in self.fixed if layer == "li" and n != port]
        reach = []
        for y in sorted(ys):
            if not (spine[1] <= y - hc and y + hc <= spine[3]):
                raise RecipeError(f"{self.name}: {port}'s li1 ({tech.to_um(spine[1])}-{tech.to_um(spine[3])} um) "
                                  f"does not hold an mcon on the met1 track at {tech.to_um(y)} um")
            land = (spine[0], y - hc, spine[2], y + hc)
            w = spine[2] - spine[0]
            for target in (tech.um(PIN_TAB_UM), tech.um(PIN_STRIP_UM)):
                if w >= target:
                    break
                grow = target - w
                tabs = [(spine[0] - grow // 2, y - hc, spine[2] + grow - grow // 2, y + hc),
                        (spine[0], y - hc, spine[2] + grow, y + hc), (spine[0] - grow, y - hc, spine[2], y + hc)]
                legal = [t for t in tabs if li_edge <= t[0] and t[2] <= lay.width - li_edge
                         and all(route.dist(t, r) >= rl.li_space for r in others)]
                if legal:
                    land = legal[0]
                    lay.rect("locali", *land)
                    self.fixed.append(("li", land, port))
                    break
            if land[2] - land[0] < tech.um(PIN_STRIP_UM):
                raise RecipeError(f"{self.name}: {port}: no room for a {PIN_STRIP_UM} um li1 landing on the "
                                  f"met1 track at {tech.to_um(y)} um")
            lo, hi = land[0] + hc, land[2] - hc            # where the mcon's centre may slide
            centre = (lo + hi) // 2
            via_x = sorted((t for t in range(off, lay.width, pitch) if v1x + m1_edge <= t <= lay.width - v1x - m1_edge),
                           key=lambda t: (abs(t - centre), t))
            if not via_x:
                raise RecipeError(f"{self.name}: no met2 track inside the cell")
            t = via_x[0]
            keep = (min(lo - l1x, t - v1x), y - max(l1y, v1y), max(hi + l1x, t + v1x), y + max(l1y, v1y))
            self.keepout.append(("m1", keep, None))
            reach.append({"y": y, "land": land, "via_x": t, "keepout": keep})
        return spine, reach

    def check_access(self, port: str, shapes: dict) -> None:
        """On what was drawn: at each access track, L1M1_PR's pad at both ends of the landing, the
        wire along the track and M1M2_PR's pad on the met2 track keep the met1 spacing from every
        met1 of the cell (the port's own included: the LEF makes it OBS)."""
        space = tech.um(0.14)
        hc = self.rl.mcon // 2
        l1x, l1y = tech.via_met1("L1M1_PR")
        v1x, v1y = tech.via_met1("M1M2_PR")
        half_w = tech.um(0.14) // 2
        m1 = [r for items in shapes.values() for layer, r in items if layer == "m1"] + \
             [r for layer, r, _n in self.fixed if layer == "m1"]
        for r in self.access_plan[port][1]:
            y, land, t = r["y"], r["land"], r["via_x"]
            need = [route.box(land[0] + hc, y, l1x, l1y), route.box(land[2] - hc, y, l1x, l1y),
                    (min(land[0] + hc, t), y - half_w, max(land[2] - hc, t), y + half_w), route.box(t, y, v1x, v1y)]
            near = [(a, b) for a in need for b in m1 if route.dist(a, b) < space]
            if near:
                raise RecipeError(f"{self.name}: {port}: met1 {near[0][1]} within the met1 spacing of its access "
                                  f"at y {tech.to_um(y)} um")


GENERATORS["stick"] = stick
