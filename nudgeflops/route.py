"""A small grid router for the inside of a standard cell: poly, li1 and met1 with poly contacts
(licon on poly) and mcon between them, design rules checked on the real shapes.

The grid is a set of columns (the cell's lanes) and rows (a uniform pitch plus the heights the
devices ask for). Every grid point offers a wire item on each layer and a via item (poly->li1,
li1->met1); each item draws a few rectangles. Two items of different nets *conflict* when any
two of their rectangles on one layer come closer than that layer's spacing; the list of
conflicts is computed once from the geometry, so the search itself never measures anything.
Items that come too close to a fixed shape of another net (a rail, a contact column, a gate,
diffusion for poly and contacts) are not offered to that net at all.

Nets are routed by negotiated congestion (PathFinder, McMurchie and Ebeling 1995): every net is
routed by Dijkstra from its tree to its nearest unconnected pin, sharing of conflicting items is
allowed at a price that grows every iteration, and items that stayed contested get a history
cost, until no two nets conflict. Same-net shapes that come close without touching are bridged
afterwards (a notch is a spacing error for the DRC tools, which do not know nets).

Units are .mag units (5 nm), as everywhere in the package.
"""
from __future__ import annotations

import heapq
import os
import itertools
from dataclasses import dataclass, field

import numpy as np

Rect = tuple[int, int, int, int]

INF = float("inf")
# PathFinder's schedule: the price of sharing starts low and grows every iteration; an item that
# stayed contested gets a lasting history cost (McMurchie and Ebeling's present and history costs)
PRES_START = float(os.environ.get("NUDGE_PRES_START", 0.5))
PRES_GROWTH = float(os.environ.get("NUDGE_PRES_GROWTH", 1.6))
HIST_STEP = float(os.environ.get("NUDGE_HIST_STEP", 1.0))
PATIENCE = int(os.environ.get("NUDGE_ROUTE_PATIENCE", 40))
WIRE_LAYERS = ("poly", "li", "m1")
# pc: poly->li1 through licon; mc: li1->met1 through mcon, its met1 pad long in x; mv: the same
# with the pad long in y (met1 must pass an mcon by 0.06 um on two opposite sides: either pair)
VIA_KINDS = ("pc", "mc", "mv")
VIA_ENDS = {"pc": ("poly", "li"), "mc": ("li", "m1"), "mv": ("li", "m1")}


class RouteError(RuntimeError):
    pass


def dist(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles (0 when they touch or overlap)."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def overlaps(a: Rect, b: Rect) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def box(cx: int, cy: int, hx: int, hy: int) -> Rect:
    return (cx - hx, cy - hy, cx + hx, cy + hy)


@dataclass
class Rules:
    """Sizes (half widths) and spacings in .mag units, from tech.rules()."""
    half: dict[str, tuple[int, int]]          # wire layer -> node half size (x, y)
    pc_shapes: list[tuple[str, int, int]]     # (layer, half x, half y) drawn by a poly contact
    mc_shapes: list[tuple[str, int, int]]     # ... by an mcon
    space: dict[tuple[str, str], int]         # (layer, layer) -> spacing, different nets
    cut_space: dict[str, int]                 # cut layer -> spacing to any other cut, same net too
    edge: dict[str, int]                      # layer -> least distance from the left/right edges
    width: dict[str, int]                     # wire layer -> minimum width (for notch fills)
    cost: dict[str, float]                    # cost per unit length (wire) or per via
    min_area: dict[str, int] = field(default_factory=dict)   # wire layer -> minimum area, units^2
    max_hole: dict[str, int] = field(default_factory=dict)   # wire layer -> holes smaller are filled


@dataclass
class Pin:
    net: str
    layer: str          # poly, li, m1; or "any li": the net must reach li1 somewhere
    rect: Rect | None


@dataclass
class Problem:
    xs: list[int]
    ys: list[int]
    width: int                                # cell width: x from 0 to width
    fixed: list[tuple[str, Rect, str | None]]  # (layer, rect, net or None = any net)
    pins: list[Pin]
    rules: Rules
    rows_for: dict[str, tuple[int, int]] = field(default_factory=dict)  # layer -> (ymin, ymax) of node centres
    rows_only: dict[str, set[int]] = field(default_factory=dict)       # layer -> the only rows it may use
    # (layer, rect, net): room kept for a net (a router's landing pad over a pin) that other nets
    # keep off but that is not drawn, so it never joins the net's own shapes (a notch closed
    # against it would leave a notch against what is drawn); net None: every net keeps off it
    keepout: list[tuple[str, Rect, str | None]] = field(default_factory=list)


@dataclass
class Item:
    kind: str          # poly, li, m1, pc, mc
    ci: int
    ri: int
    shapes: list[tuple[str, Rect]]


@dataclass
class Solution:
    nets: dict[str, list[int]]                     # net -> items used
    edges: dict[str, set[tuple[int, int]]]         # net -> wire item pairs joined
    shapes: dict[str, list[tuple[str, Rect]]]      # net -> every rectangle drawn for it
    connections: dict[str, list[list[int]]]        # net -> items of each path added (in order)
    iterations: int


class Router:
    def __init__(self, problem: Problem):
        self.p = problem
        r = problem.rules
        self.X = np.array(problem.xs, dtype=np.int64)
        self.Y = np.array(problem.ys, dtype=np.int64)
        nc, nr = len(self.X), len(self.Y)
        # the shapes each kind of item draws, as (layer, half x, half y) about its grid point
        self.kinds = {layer: [(layer, *r.half[layer])] for layer in WIRE_LAYERS}
        self.kinds["pc"] = list(r.pc_shapes)
        self.kinds["mc"] = list(r.mc_shapes)
        self.kinds["mv"] = [(layer, hy, hx) if layer == "m1" else (layer, hx, hy) for layer, hx, hy in r.mc_shapes]
        exists = {}
        for layer in WIRE_LAYERS:
            lo, hi = problem.rows_for.get(layer, (-10 ** 9, 10 ** 9))
            rows = (self.Y >= lo) & (self.Y <= hi)
            if layer in problem.rows_only:
                rows &= np.isin(self.Y, sorted(problem.rows_only[layer]))
            exists[layer] = np.broadcast_to(rows[None, :], (nc, nr)).copy()
        exists["pc"] = exists["poly"] & exists["li"]
        exists["mc"] = exists["li"] & exists["m1"]
        exists["mv"] = exists["mc"]
        self.items: list[Item] = []
        self.at: dict[tuple[str, int, int], int] = {}
        self.ids: dict[str, np.ndarray] = {}
        for kind in (*WIRE_LAYERS, *VIA_KINDS):
            ids = np.full((nc, nr), -1, dtype=np.int64)
            for ci, ri in zip(*np.nonzero(exists[kind])):
                ci, ri = int(ci), int(ri)
                x, y = problem.xs[ci], problem.ys[ri]
                ids[ci, ri] = len(self.items)
                self.at[(kind, ci, ri)] = len(self.items)
                self.items.append(Item(kind, ci, ri, [(layer, box(x, y, hx, hy)) for layer, hx, hy in self.kinds[kind]]))
            self.ids[kind] = ids
        self._edge_ok()
        self._fixed_blocks()
        self._conflicts()
        self._adjacency()

    # --- set-up ---------------------------------------------------------------------------
    def _edge_ok(self) -> None:
        """Items whose shapes come closer to the cell's left or right edge than the layer's
        half spacing (the neighbour cell owns the other half) are never offered."""
        w = self.p.width
        edge = self.p.rules.edge
        self.on_edge = [any(layer in edge and (r[0] < edge[layer] or r[2] > w - edge[layer])
                            for layer, r in it.shapes) for it in self.items]

    def _space(self, a: str, b: str) -> int | None:
        s = self.p.rules.space
        return s.get((a, b), s.get((b, a)))

    @staticmethod
    def _gap(centres: np.ndarray, half: int, lo: int, hi: int) -> np.ndarray:
        """Gap along one axis between [c - half, c + half] and [lo, hi] (0 when they overlap)."""
        return np.maximum(np.maximum(lo - (centres + half), (centres - half) - hi), 0)

    def _fixed_blocks(self) -> None:
        """For every item, the nets of the fixed shapes it comes too close to (None: any net),
        and the pins it reaches (its shape on the pin's layer overlaps the pin)."""
        self.blocked: list[set] = [set() for _ in self.items]
        self.reaches: list[list[int]] = [[] for _ in self.items]
        for kind, shapes in self.kinds.items():
            ids = self.ids[kind]
            for layer, hx, hy in shapes:
                for flayer, fr, fnet in self.p.fixed + self.p.keepout:
                    s = self._space(layer, flayer)
                    if s is None:
                        continue
                    gx = self._gap(self.X, hx, fr[0], fr[2])
                    gy = self._gap(self.Y, hy, fr[1], fr[3])
                    hit = (gx[:, None] ** 2 + gy[None, :] ** 2 < s * s) & (ids >= 0)
                    for i in ids[hit]:
                        self.blocked[int(i)].add(fnet)
                for k, pin in enumerate(self.p.pins):
                    if pin.layer == "any " + layer:     # reached by any item on the layer
                        for i in ids[ids >= 0]:
                            self.reaches[int(i)].append(k)
                        continue
                    if pin.layer != layer:
                        continue
                    fr = pin.rect
                    ox = (self.X + hx > fr[0]) & (self.X - hx < fr[2])
                    oy = (self.Y + hy > fr[1]) & (self.Y - hy < fr[3])
                    hit = ox[:, None] & oy[None, :] & (ids >= 0)
                    for i in ids[hit]:
                        if k not in self.reaches[int(i)]:
                            self.reaches[int(i)].append(k)

    def _conflicts(self) -> None:
        """conf[i]: items that may not be used by another net together with i (i included);
        cutconf[i]: via items too close to i's cut to be used by the same net either."""
        n = len(self.items)
        conf: list[set[int]] = [{i} for i in range(n)]
        cutconf: list[set[int]] = [set() for _ in range(n)]
        cut = self.p.rules.cut_space
        kinds = list(self.kinds)
        for ai, ka in enumerate(kinds):
            for kb in kinds[ai:]:
                for la, hxa, hya in self.kinds[ka]:
                    for lb, hxb, hyb in self.kinds[kb]:
                        s = self._space(la, lb)
                        if s is not None:
                            self._pairs(ka, kb, hxa + hxb, hya + hyb, s, conf)
                        if la == lb and la in cut:
                            self._pairs(ka, kb, hxa + hxb, hya + hyb, cut[la], cutconf)
        for i in range(n):
            cutconf[i].discard(i)
        self.conf = [sorted(c) for c in conf]
        self.cutconf = [sorted(c) for c in cutconf]

    def _pairs(self, ka: str, kb: str, hx: int, hy: int, s: int, out: list[set[int]]) -> None:
        """Every (item of kind ka, item of kind kb) whose shapes of half sizes summing to
        (hx, hy) lie closer than s; added to out both ways."""
        gx = np.maximum(np.abs(self.X[:, None] - self.X[None, :]) - hx, 0)
        gy = np.maximum(np.abs(self.Y[:, None] - self.Y[None, :]) - hy, 0)
        ida, idb = self.ids[ka], self.ids[kb]
        gy2 = gy ** 2
        # (out holds sets, made sorted lists afterwards: the order pairs are added in is moot)
        for ca, cb in zip(*np.nonzero(gx < s)):
            room = s * s - int(gx[ca, cb]) ** 2
            ra, rb = np.nonzero((gy2 < room) & (ida[ca][:, None] >= 0) & (idb[cb][None, :] >= 0))
            for i, j in zip(ida[ca, ra].tolist(), idb[cb, rb].tolist()):
                out[i].add(j)
                out[j].add(i)

    def _adjacency(self) -> None:
        xs, ys = self.p.xs, self.p.ys
        c = self.p.rules.cost
        self.adj: list[list[tuple[int, float]]] = [[] for _ in self.items]
        for i, it in enumerate(self.items):
            if it.kind in WIRE_LAYERS:
                for dc, dr in ((1, 0), (0, 1)):
                    j = self._next(it.kind, it.ci, it.ri, dc, dr)
                    if j is None:
                        continue
                    jt = self.items[j]
                    length = abs(xs[jt.ci] - xs[it.ci]) + abs(ys[jt.ri] - ys[it.ri])
                    cost = length * c[it.kind]
                    self.adj[i].append((j, cost))
                    self.adj[j].append((i, cost))
            else:
                for layer in VIA_ENDS[it.kind]:
                    j = self.at[(layer, it.ci, it.ri)]
                    self.adj[i].append((j, c[it.kind] / 2))
                    self.adj[j].append((i, c[it.kind] / 2))

    def _next(self, kind: str, ci: int, ri: int, dc: int, dr: int) -> int | None:
        """The next item of a layer to the right (dc) or above (dr), skipping rows the layer
        does not use."""
        if dc:
            return self.at.get((kind, ci + dc, ri))
        for r in range(ri + 1, len(self.p.ys)):
            j = self.at.get((kind, ci, r))
            if j is not None:
                return j
        return None

    # --- routing --------------------------------------------------------------------------
    def usable(self, i: int, net: str) -> bool:
        b = self.blocked[i]
        return not self.on_edge[i] and (not b or b <= {net})

    def route(self, order: list[str] | None = None, max_iter: int = 150) -> Solution:
        pins_of: dict[str, list[int]] = {}
        for k, pin in enumerate(self.p.pins):
            pins_of.setdefault(pin.net, []).append(k)
        nets = [n for n in (order or sorted(pins_of)) if len(pins_of.get(n, [])) > 1]
        # usable(i, n) for every item (an item off the edge with no blocking shape is usable by
        # every net: only the others are asked). It depends on the net and the router's fixed
        # set-up only, so it is made once per net (with the neighbour lists _route_net makes
        # from it) and kept for every route() call
        if not hasattr(self, "_ok_of"):
            self._ok_of: dict[str, bytearray] = {}
            self._net_adj: dict[str, list] = {}
        free = [not e and not b for e, b in zip(self.on_edge, self.blocked)]
        for n in nets:
            if n not in self._ok_of:
                self._ok_of[n] = bytearray(f or self.usable(i, n) for i, f in enumerate(free))
        self.ok = {n: self._ok_of[n] for n in nets}
        self.pin_items: dict[int, list[int]] = {}
        for i, ks in enumerate(self.reaches):
            for k in ks:
                self.pin_items.setdefault(k, []).append(i)
        for n in nets:
            for k in pins_of[n]:
                if not any(self.ok[n][i] for i in self.pin_items.get(k, [])):
                    raise RouteError(f"pin of {n} on {self.p.pins[k].layer} at {self.p.pins[k].rect} "
                                     f"has no usable grid point")
        if not hasattr(self, "_conf_np"):
            self._conf_np = [np.array(c, dtype=np.int64) for c in self.conf]
        claims = _Claims(nets, len(self.items), self._conf_np)
        hist = [0.0] * len(self.items)
        used: dict[str, list[int]] = {}
        edges: dict[str, set] = {}
        conns: dict[str, list[list[int]]] = {}
        pres = PRES_START
        contested: list[int] = []
        best, best_at = None, 0
        for iteration in range(1, max_iter + 1):
            for net in nets:
                if net in used:
                    self._claim(claims, used[net], net, -1)
                used[net], edges[net], conns[net] = self._route_net(net, pins_of[net], claims, hist, pres)
                self._claim(claims, used[net], net, +1)
            # claims[i] always holds n itself (i conflicts with i): another net is there iff
            # it holds more than one
            nclaims = claims.n
            contested = [i for n in nets for i in used[n] if nclaims[i] > 1]
            # two vias of one net too close (one path may leave and re-enter a layer)
            self.why = ""
            for n in nets:
                vias = {i for i in used[n] if self._is_via[i]}
                close = [i for i in vias if any(c in vias for c in self.cutconf[i])]
                if close:
                    pairs = sorted({tuple(sorted((self._where(i), self._where(c)))) for i in close
                                    for c in self.cutconf[i] if c in vias})
                    self.why = f"vias of {n} too close: {pairs[:3]}"
                contested += close
            if not contested:
                sol = self._solution(used, edges, conns, iteration)
                try:
                    sol.shapes = close_notches(sol.shapes, self.p.fixed, self.p.rules.space, self.p.width,
                                               self.p.rules.min_area, self.p.rules.max_hole, self.p.keepout)
                    return sol
                except RouteError as exc:
                    # a notch of one net that cannot be closed: the items around it are contested
                    net, layer, spot = exc.notch
                    self.why = str(exc)
                    contested = [i for i in used[net] if any(l == layer and dist(r, spot) < 60
                                                             for l, r in self.items[i].shapes)]
                    self.notch_x = exc.xs
                    if not contested:
                        raise
            # a placement that routes at all keeps getting closer; one that stalls for PATIENCE
            # iterations will not (measured: such runs wander for hundreds of iterations)
            if best is None or len(set(contested)) < best:
                best, best_at = len(set(contested)), iteration
            elif iteration - best_at >= PATIENCE:
                break
            for i in set(contested):
                hist[i] += HIST_STEP
            pres = min(pres * PRES_GROWTH, 1e4)
        # where the contest is worst: the gap between two columns that most contested pairs of
        # items straddle (or the column itself, for a pair in one column)
        owner: dict[int, set[str]] = {}
        for n in nets:
            for i in used[n]:
                owner.setdefault(i, set()).add(n)
        counts: dict[tuple[int, int], int] = {}
        for n in nets:
            for i in used[n]:
                for j in self.conf[i]:
                    if any(m != n for m in owner.get(j, ())):
                        a, b = sorted((self.items[i].ci, self.items[j].ci))
                        key = (self.p.xs[a], self.p.xs[b])
                        counts[key] = counts.get(key, 0) + 1
        if counts:
            a, b = max(sorted(counts), key=lambda k: counts[k])
            self.contested_x = [(a + b) // 2 if a != b else a]
        else:
            self.contested_x = [self.p.xs[self.items[contested[0]].ci]]
        worst = sorted({f"{n} {self._where(i)} vs {'/'.join(m for m in claims[i] if m != n)}"
                        for n in nets for i in used[n] if any(m != n for m in claims[i])})[:8]
        raise RouteError(f"no legal routing after {iteration} iterations; still contested: {worst}"
                         + (f"; {self.why}" if getattr(self, "why", "") else ""))

    def _where(self, i: int) -> str:
        it = self.items[i]
        return f"{it.kind}@({self.p.xs[it.ci] * 0.005:.3f},{self.p.ys[it.ri] * 0.005:.3f})"

    def _claim(self, claims, items, net, sign) -> None:
        claims.add(net, items, sign)

    def _route_net(self, net, pin_ids, claims, hist, pres):
        tree: set[int] = set()
        edges: set[tuple[int, int]] = set()
        conns: list[list[int]] = []
        connected = {pin_ids[0]}
        remaining = set(pin_ids[1:])
        ok = self.ok[net]
        reach_items = {k: [i for i in self.pin_items.get(k, []) if ok[i]] for k in pin_ids}
        n = len(self.items)
        cut_banned = bytearray(n)   # vias too close to a via of this net's tree
        items = self.items
        if not hasattr(self, "_is_via"):
            self._is_via = [it.kind in VIA_KINDS for it in items]
            # via j -> the set of vias too close to its cut (None: not a via, or none close)
            self._via_close = [set(c) if v and c else None for v, c in zip(self._is_via, self.cutconf)]
        is_via, via_close = self._is_via, self._via_close
        # the neighbours the net may use (ok[j]), in adj's order, each with its via_close entry
        # (ok depends on the net and the router's set-up only: the lists are made once per net)
        adj = self._net_adj.get(net)
        if adj is None:
            adj = self._net_adj[net] = [[(j, base, via_close[j]) for j, base in nb if ok[j]]
                                        for nb in self.adj]
        pins = self.p.pins
        heappop, heappush = heapq.heappop, heapq.heappush
        nclaims = claims.n   # len(claims[j]) for every j
        hist1 = [1.0 + h for h in hist]
        share = [1.0 + pres * o * 4.0 for o in range(len(claims.nets) + 1)]
        is_target = bytearray(n)

        while remaining:
            # a pin's own shape joins whatever reaches it; an "any" pin has no shape of its own
            sources = set(tree) | {i for k in connected if not pins[k].layer.startswith("any ")
                                   for i in reach_items[k] if not cut_banned[i]}
            targets = {i: k for k in remaining for i in reach_items[k] if not cut_banned[i]}
            for i in targets:
                is_target[i] = 1
            # dist_to and prev as flat lists (INF / -1: not reached), as the dicts were
            dist_to = [INF] * n
            for i in sources:
                dist_to[i] = 0.0
            prev = [-1] * n
            heap = [(0.0, i) for i in sorted(sources)]
            heapq.heapify(heap)
            found = None
            while heap:
                d, i = heappop(heap)
                if d > dist_to[i]:
                    continue
                if is_target[i]:
                    found = i
                    break
                for j, base, close in adj[i]:
                    dj = dist_to[j]
                    # the new distance is d + (a cost >= 0) + 1e-3 >= d: when dj <= d it cannot
                    # be less than dj, and nothing below has a side effect, so j is skipped
                    if dj <= d or cut_banned[j]:
                        continue
                    if close is not None:
                        # the path that reaches i passed, in its last 10 steps, a via too close
                        # to the via j (a path may leave a layer and come back a few rows on)
                        k = i
                        near = False
                        for _ in range(10):
                            if is_via[k] and k in close:
                                near = True
                                break
                            k = prev[k]
                            if k < 0:
                                break
                        if near:
                            continue
                    # base * (1.0 + hist[j]) * (1.0 + pres * others * 4.0) + 1e-3, the same
                    # operations on the same values (hist1[j] == 1.0 + hist[j], share[o] ==
                    # 1.0 + pres * o * 4.0); others = len(claims[j]) - (1 if net in claims[j]
                    # else 0), and route() took this net's claims back before routing it, so
                    # net is in no claims[j] here
                    nd = d + base * hist1[j] * share[nclaims[j]] + 1e-3
                    if nd < dj:
                        dist_to[j] = nd
                        prev[j] = i
                        heappush(heap, (nd, j))
            for i in targets:
                is_target[i] = 0
            if found is None:
                missing = [(pins[k].layer, pins[k].rect, len(reach_items[k])) for k in remaining]
                raise RouteError(f"net {net}: a pin cannot be reached at all: {missing}; "
                                 f"tree {len(tree)} items, connected {sorted(connected)}")
            path = [found]
            while prev[path[-1]] >= 0:
                path.append(prev[path[-1]])
            path.reverse()
            for a, b in zip(path, path[1:]):
                if items[a].kind == items[b].kind:
                    edges.add((min(a, b), max(a, b)))
            conns.append(path)
            tree |= set(path)
            for i in path:
                if is_via[i]:
                    for c in self.cutconf[i]:
                        cut_banned[c] = 1
            for k in list(remaining):
                if any(i in tree for i in reach_items[k]):
                    remaining.discard(k)
                    connected.add(k)
        return sorted(tree), edges, conns

    def _solution(self, used, edges, conns, iterations) -> Solution:
        shapes: dict[str, list[tuple[str, Rect]]] = {}
        for net, items in used.items():
            # neighbouring wire items of one net are always joined (the join adds no conflict
            # that its two ends do not have, and leaves no notch between them)
            mine = set(items)
            for i in items:
                it = self.items[i]
                if it.kind in WIRE_LAYERS:
                    for dc, dr in ((1, 0), (0, 1)):
                        j = self._next(it.kind, it.ci, it.ri, dc, dr)
                        if j is not None and j in mine:
                            edges[net].add((min(i, j), max(i, j)))
            out = []
            for i in items:
                out += self.items[i].shapes
            for a, b in edges[net]:
                la, ra = self.items[a].shapes[0]
                _, rb = self.items[b].shapes[0]
                out.append((la, (min(ra[0], rb[0]), min(ra[1], rb[1]), max(ra[2], rb[2]), max(ra[3], rb[3]))))
            shapes[net] = out
        return Solution(used, edges, shapes, conns, iterations)


class _Claims:
    """PathFinder's claims: for every item j and net, how many items the net uses conflict with
    j. claims[j] lists the nets with a claim on j in the order a dict net -> count updated one
    (i, j) at a time would hold them (by when the net's count last rose from 0), and claims.n[j]
    is their number. The counts are kept as one numpy row per net."""

    def __init__(self, nets: list[str], n: int, conf: list[np.ndarray]):
        self.nets = list(nets)
        self.row = {net: k for k, net in enumerate(self.nets)}
        self.count = np.zeros((len(self.nets), n), dtype=np.int64)
        self.since = np.zeros((len(self.nets), n), dtype=np.int64)   # when the count rose from 0
        self.clock = 0
        self.conf = conf
        self.size = n
        self.present = np.zeros(n, dtype=np.int64)     # nets with a count on j
        self.n: list[int] = [0] * n                     # the same as a list

    def add(self, net: str, items: list[int], sign: int) -> None:
        """Every (i in items, j in conf[i]) adds sign to the net's count on j."""
        k = self.row[net]
        if not items:
            return
        tally = np.bincount(np.concatenate([self.conf[i] for i in items]), minlength=self.size)
        old = self.count[k]
        new = old + sign * tally
        rose = (old == 0) & (new != 0)
        fell = (old != 0) & (new == 0)
        self.clock += 1
        self.since[k][rose] = self.clock
        self.count[k] = new
        self.present += rose
        self.present -= fell
        self.n = self.present.tolist()

    def __getitem__(self, j: int) -> list[str]:
        ks = np.nonzero(self.count[:, j])[0].tolist()
        return [self.nets[k] for k in sorted(ks, key=lambda k: self.since[k, j])]


class _Buckets:
    """Rectangles binned on a coarse grid for neighbourhood queries."""
    SIZE = 100   # 0.5 um

    def __init__(self, entries):
        self.bins: dict[tuple[int, int], list] = {}
        for e in entries:
            r = e[1]
            for bx in range(r[0] // self.SIZE, r[2] // self.SIZE + 1):
                for by in range(r[1] // self.SIZE, r[3] // self.SIZE + 1):
                    self.bins.setdefault((bx, by), []).append(e)

    def near(self, r: Rect, margin: int):
        seen = set()
        for bx in range((r[0] - margin) // self.SIZE, (r[2] + margin) // self.SIZE + 1):
            for by in range((r[1] - margin) // self.SIZE, (r[3] + margin) // self.SIZE + 1):
                for e in self.bins.get((bx, by), ()):
                    if id(e) not in seen:
                        seen.add(id(e))
                        yield e


def close_notches(shapes: dict[str, list[tuple[str, Rect]]], fixed: list[tuple[str, Rect, str | None]],
                  space: dict[tuple[str, str], int], width: int,
                  min_area: dict[str, int] | None = None,
                  max_hole: dict[str, int] | None = None,
                  keepout: list[tuple[str, Rect, str | None]] | None = None) -> dict[str, list[tuple[str, Rect]]]:
    """Close the gaps narrower than the spacing inside each net's shapes on each wire layer (the
    DRC tools see such a gap, or a notch, as a spacing error: they do not know nets). The
    closing is a grow by half the spacing and a shrink by as much (KLayout regions, square
    corners); what it adds must keep the spacing to every other net's shapes on the layer and to
    the shapes of other layers with a rule to it (poly to diffusion), and stay inside the cell's
    half spacing from its left and right edges."""
    import klayout.db as kdb

    def rule(a: str, b: str) -> int | None:
        return space.get((a, b), space.get((b, a)))

    def region(rects) -> "kdb.Region":
        r = kdb.Region()
        for x1, y1, x2, y2 in rects:
            r.insert(kdb.Box(x1, y1, x2, y2))
        return r.merged()

    out = {n: list(dict.fromkeys(s)) for n, s in shapes.items()}
    layers = sorted({layer for s in out.values() for layer, _ in s} & set(WIRE_LAYERS))
    for layer in layers:
        s_same = rule(layer, layer)
        grow = (s_same + 1) // 2
        for net in sorted(out):
            mine = region([r for l, r in out[net] if l == layer] + [r for l, r, n in fixed if l == layer and n == net])
            if mine.is_empty():
                continue
            added = mine.sized(grow, grow, 2).sized(-grow, -grow, 2) - mine
            if added.is_empty():
                continue
            for other_layer in {l for l, _, _ in fixed} | {layer}:
                s2 = rule(layer, other_layer)
                if s2 is None:
                    continue
                others = [r for n, items in out.items() if n != net or other_layer != layer
                          for l, r in items if l == other_layer and (n != net or l != layer)]
                others += [r for l, r, n in fixed if l == other_layer and not (l == layer and n == net)]
                others += [r for l, r, n in keepout or () if l == other_layer and n != net]
                near = added.sized(s2 - 1, s2 - 1, 2) & region(others)
                if not near.is_empty():
                    b = (added.sized(s2 - 1, s2 - 1, 2) & region(others)).bbox()
                    exc = RouteError(f"net {net}: closing a {layer} notch near ({b.left * 0.005:.3f}, "
                                     f"{b.bottom * 0.005:.3f}) would come near a {other_layer} shape")
                    exc.xs = [b.center().x]
                    exc.notch = (net, layer, (b.left, b.bottom, b.right, b.top))
                    raise exc
            for poly in added.each():
                for trap in poly.decompose_trapezoids():
                    bb = trap.bbox()
                    out[net].append((layer, (bb.left, bb.bottom, bb.right, bb.top)))
        # a ring of one net around a small hole: the hole is filled (met1.7: holes of met1 under
        # 0.14 um2 are errors; a hole that small holds no other net's shape at its spacing)
        hole_max = (max_hole or {}).get(layer)
        if hole_max:
            for net in sorted(out):
                mine = region([r for l, r in out[net] if l == layer] + [r for l, r, n in fixed if l == layer and n == net])
                holes = mine.holes()
                for poly in holes.each():
                    if poly.area() < hole_max:
                        for trap in poly.decompose_trapezoids():
                            bb = trap.bbox()
                            out[net].append((layer, (bb.left, bb.bottom, bb.right, bb.top)))
        # islands below the layer's minimum area grow along their length (li.6, met1.6)
        need = (min_area or {}).get(layer)
        if not need:
            continue
        for net in sorted(out):
            mine = region([r for l, r in out[net] if l == layer] + [r for l, r, n in fixed if l == layer and n == net])
            for poly in mine.each():
                if poly.area() >= need:
                    continue
                bb = poly.bbox()
                w, h = bb.width(), bb.height()
                longer = -(-need // min(w, h)) - max(w, h)
                cands = ([(0, 0, 0, longer), (0, -longer, 0, 0), (0, -(longer // 2) - 1, 0, longer // 2 + 1)]
                         if h >= w else
                         [(0, 0, longer, 0), (-longer, 0, 0, 0), (-(longer // 2) - 1, 0, longer // 2 + 1, 0)])
                for dx0, dy0, dx1, dy1 in cands:
                    grown = (bb.left + dx0, bb.bottom + dy0, bb.right + dx1, bb.top + dy1)
                    # (a keep-out of another net, or of every net, is as good as drawn here)
                    kept = [(l, r, None) for l, r, n in keepout or () if n != net]
                    if _clear(grown, layer, net, out, list(fixed) + kept, rule) and 0 <= grown[0] and grown[2] <= width:
                        out[net].append((layer, grown))
                        break
                else:
                    exc = RouteError(f"net {net}: a {layer} island at ({bb.left * 0.005:.3f}, "
                                     f"{bb.bottom * 0.005:.3f}) is below the minimum area and cannot grow")
                    exc.xs = [bb.center().x]
                    exc.notch = (net, layer, (bb.left, bb.bottom, bb.right, bb.top))
                    raise exc
    return out


def _clear(r: Rect, layer: str, net: str, out, fixed, rule) -> bool:
    """Whether a new rectangle of a net keeps every spacing to the shapes of others."""
    for n, items in out.items():
        for l, q in items:
            s = rule(layer, l)
            if s is not None and not (n == net and l == layer) and dist(r, q) < s:
                return False
    for l, q, n in fixed:
        s = rule(layer, l)
        if s is not None and not (n == net and l == layer) and dist(r, q) < s:
            return False
    return True


def _fills(a: Rect, b: Rect, wmin: int) -> list[Rect]:
    """Candidate rectangles that join a and b across a small gap, smallest first."""
    out = []
    lo_x, hi_x = max(a[0], b[0]), min(a[2], b[2])
    lo_y, hi_y = max(a[1], b[1]), min(a[3], b[3])
    if hi_x > lo_x:            # one above the other: a vertical stub over the x overlap
        lo, up = (a, b) if a[3] <= b[1] else (b, a)
        x0, x1 = lo_x, hi_x
        if x1 - x0 < wmin:
            x0, x1 = max(min(a[0], b[0]), (x0 + x1 - wmin) // 2), 0
            x1 = x0 + wmin
        out.append((x0, lo[3] - 1, x1, up[1] + 1))
    elif hi_y > lo_y:          # side by side: a horizontal stub over the y overlap
        le, ri = (a, b) if a[2] <= b[0] else (b, a)
        y0, y1 = lo_y, hi_y
        if y1 - y0 < wmin:
            y0 = max(min(a[1], b[1]), (y0 + y1 - wmin) // 2)
            y1 = y0 + wmin
        out.append((le[2] - 1, y0, ri[0] + 1, y1))
    else:                      # corner to corner: a square over both corners
        ax = a[2] if a[2] <= b[0] else a[0]
        bx = b[0] if a[2] <= b[0] else b[2]
        ay = a[3] if a[3] <= b[1] else a[1]
        by = b[1] if a[3] <= b[1] else b[3]
        sx, sy = (1 if bx > ax else -1), (1 if by > ay else -1)
        x0, x1 = sorted((ax - sx * wmin, bx + sx * wmin))
        y0, y1 = sorted((ay - sy * wmin, by + sy * wmin))
        out.append((x0, y0, x1, y1))
    out.append((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
    return out


def bridge(shapes: dict[str, list[tuple[str, Rect]]], fixed: list[tuple[str, Rect, str | None]],
           space: dict[tuple[str, str], int], width: dict[str, int]) -> dict[str, list[tuple[str, Rect]]]:
    """Fill the gaps narrower than the spacing between two shapes of one net on one layer (the
    DRC tools see such a gap as a spacing error, not knowing that both sides are one net). The
    fill is the smallest of a few candidates that keeps every spacing to other nets' shapes and
    to the shapes of any net on other layers (poly to diffusion)."""
    out = {n: list(dict.fromkeys(s)) for n, s in shapes.items()}

    def rule(a: str, b: str) -> int | None:
        return space.get((a, b), space.get((b, a)))

    everything = [(layer, r, n) for n, s in out.items() for layer, r in s] + list(fixed)
    for net, items in out.items():
        own = items + [(layer, r) for layer, r, n in fixed if n == net and layer in width]
        added = []
        for (la, a), (lb, b) in itertools.combinations(own, 2):
            s_same = rule(la, la)
            if la != lb or la not in width or s_same is None:
                continue
            d = dist(a, b)
            if 0 < d < s_same:
                for fill in _fills(a, b, width[la]):
                    clash = False
                    for l2, r2, n2 in everything:
                        s2 = rule(la, l2)
                        if s2 is None or (l2 == la and n2 == net):
                            continue
                        if dist(fill, r2) < s2:
                            clash = True
                            break
                    if not clash:
                        added.append((la, fill))
                        everything.append((la, fill, net))
                        break
                else:
                    exc = RouteError(f"net {net}: a {la} notch between {a} and {b} cannot be filled")
                    exc.xs = [(max(a[0], b[0]) + min(a[2], b[2])) // 2]
                    exc.notch = (net, a, b)
                    raise exc
        items += added
    return out
