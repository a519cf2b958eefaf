"""Deliberate test damage: the damage suite's faults, planted in copies of the cells (never in the
product, which holds no fault of its own: this module lives in tests/). Damaged copies are built
from the sources into build/damage/, to prove that each check catches what it is there to catch.
Nothing it writes is ever committed but reports/damage.md (`make damage-report`).

Each damaged copy has its own run folder, build/damage/<damaged cell>/ (its .mag, the tapped
placement, DRC, extraction, LVS and simulations), so the cases of the suite run side by side
without sharing a file; the undamaged cells they compare against are built by the parent before
the pool starts. A case is caught only for the reason its check names (a DRC count, an LVS
mismatch, a wrong vector, a failed flag or DC test): a tool that is missing, hangs or crashes is
an error of the suite, never a catch."""
from __future__ import annotations

import copy
import re
from pathlib import Path

from nudgeflops import files, flow, layout as lay_mod, lvs, magic, spec, tech

DAMAGE = flow.BUILD / "damage"


class NotApplicable(ValueError):
    pass


def _renamed(layout: lay_mod.Layout, suffix: str) -> lay_mod.Layout:
    out = copy.deepcopy(layout)
    out.name = f"{layout.name}__{suffix}"
    return out


def _space_violations(rects, rule: int) -> int:
    """Edge pairs of the merged shapes closer than ``rule`` (KLayout's space check, euclidean)."""
    import klayout.db as kdb
    region = kdb.Region()
    for r in rects:
        region.insert(kdb.Box(r.x1, r.y1, r.x2, r.y2))
    return region.merged().space_check(rule).size()


def spacing_cut(layout: lay_mod.Layout, layer: str = "locali") -> lay_mod.Layout:
    """Move one shape of ``layer`` sideways so it comes closer to its nearest neighbour than the
    rule allows (0.05 um under the minimum spacing). Of the pairs of facing shapes, nearest first,
    the first whose move leaves a real spacing fault in the merged layer is taken: a piece of a
    wire that other pieces of the same wire still cover, or a move that lands on a third shape,
    would leave the geometry legal and prove nothing."""
    rl = tech.rules()
    rule = {"locali": rl.li_space, "poly": rl.poly_space, "metal1": tech.um(0.14),
            "ndiff": rl.diff_space, "pdiff": rl.diff_space}[layer]
    rects = layout.rects.get(layer, [])
    pairs = []
    for a in rects:
        for b in rects:
            overlap_y = min(a.y2, b.y2) - max(a.y1, b.y1)
            gap = b.x1 - a.x2
            if overlap_y > 0 and gap >= rule:
                pairs.append((gap, a, b))
    if not pairs:
        raise NotApplicable(f"{layout.name}: no two {layer} shapes side by side")
    before = _space_violations(rects, rule)

    def touches(p: lay_mod.Rect, q: lay_mod.Rect) -> bool:
        return p.x1 <= q.x2 and q.x1 <= p.x2 and p.y1 <= q.y2 and q.y1 <= p.y2

    for gap, a, b in sorted(pairs, key=lambda t: (t[0], t[1].x1, t[1].y1, t[2].x1, t[2].y1)):
        shift = gap - (rule - tech.um(0.05))
        moved = lay_mod.Rect(b.x1 - shift, b.y1, b.x2 - shift, b.y2)
        # the moved shape lands on nothing it did not touch before
        if any(touches(moved, r) and not touches(b, r) for r in rects if r != b):
            continue
        damaged = [moved if r == b else r for r in rects]
        if _space_violations(damaged, rule) <= before:
            continue
        out = _renamed(layout, f"{layer}_space")
        out.rects[layer] = damaged
        # a label sitting on the moved shape moves with it
        out.ports = [lay_mod.Port(p.name, p.layer, lay_mod.Rect(p.rect.x1 - shift, p.rect.y1, p.rect.x2 - shift, p.rect.y2), p.use, p.direction)
                     if p.layer == layer and b.x1 <= p.rect.x1 and p.rect.x2 <= b.x2 and b.y1 <= p.rect.y1 and p.rect.y2 <= b.y2
                     else p for p in out.ports]
        return out
    raise NotApplicable(f"{layout.name}: no {layer} shape can be moved into a spacing fault")


def contact_removed(layout: lay_mod.Layout, layer: str = "polycont", every: bool = False) -> lay_mod.Layout:
    """Remove the only contact of a node: a poly contact that is a gate's only connection (in a
    routed cell, the first of a net the router gave one poly contact; the router may give a net
    two, and taking one of those away cuts nothing), or every contact of a layer (the n-tap's
    column, say)."""
    rects = layout.rects.get(layer, [])
    if not rects:
        raise NotApplicable(f"{layout.name}: no {layer}")
    out = _renamed(layout, f"no_{layer}")
    if every:
        out.rects[layer] = []
        return out
    victim = rects[0]
    routed = layout.meta.get("routed")
    if routed:
        only = [r for items in routed.values() for lay, r in items
                if lay == layer and sum(1 for l2, _ in items if l2 == layer) == 1]
        if not only:
            raise NotApplicable(f"{layout.name}: every net has more than one {layer}")
        victim = next(r for r in rects if r in only)
    out.rects[layer] = [r for r in rects if r is not victim]
    return out


def run_folder(name: str) -> Path:
    """The run folder of one damaged copy (or of a case without a layout of its own)."""
    return DAMAGE / name


def _search(layout: lay_mod.Layout) -> list[Path]:
    return [run_folder(layout.name) / "mag", flow.MAG]


def extract_pex(layout: lay_mod.Layout) -> tuple[Path, Path]:
    """The damaged cell's netlist with parasitics and its .ext (for the DC benches)."""
    write(layout)
    work = run_folder(layout.name) / "pex"
    net = magic.extract(layout.name, work, _search(layout), work / f"{layout.name}.spice", parasitics=True)
    return net, work / "pex" / f"{layout.name}.ext"


def labels_swapped(layout: lay_mod.Layout, a: str, b: str) -> lay_mod.Layout:
    """Two pins' labels exchanged: the cell's inputs (or outputs) wired the wrong way round."""
    names = {p.name for p in layout.ports}
    if a not in names or b not in names:
        raise NotApplicable(f"{layout.name}: no pins {a} and {b}")
    out = _renamed(layout, f"swap_{a}_{b}")
    swap = {a: b, b: a}
    out.ports = [lay_mod.Port(swap.get(p.name, p.name), p.layer, p.rect, p.use,
                              next(q.direction for q in layout.ports if q.name == swap.get(p.name, p.name)))
                 for p in layout.ports]
    return out


def inner_node_cut(layout: lay_mod.Layout, net: str) -> lay_mod.Layout:
    """An inner node cut: everything the router drew for it removed, so that its contact
    columns and gates are left apart (the stick generator's layouts)."""
    routed = layout.meta.get("routed", {}).get(net, [])
    if not routed:
        raise NotApplicable(f"{layout.name}: no routed inner node {net}")
    out = _renamed(layout, f"cut_{net}")
    for layer, r in routed:
        out.rects[layer] = [q for q in out.rects[layer] if q != r]
    out.meta = {}
    return out


def write(layout: lay_mod.Layout) -> Path:
    return layout.write(run_folder(layout.name) / "mag")


def tapped_drc(layout: lay_mod.Layout) -> dict:
    """Both DRC tools on the damaged cell between two (undamaged) taps."""
    write(layout)
    tw = spec.load(flow.TAP).layout().width
    top = f"tapped__{layout.name}"
    folder = run_folder(layout.name)
    lay_mod.parent_mag(top, [(flow.TAP, 0, 0, False, tw), (layout.name, tw, 0, False, layout.width),
                             (flow.TAP, tw + layout.width, 0, False, tw)], folder / "mag")
    from nudgeflops import checks
    errors, kl = checks.both_drc(top, folder / "drc", _search(layout))
    return {"magic": errors, "klayout": kl}


def lvs_against_source(layout: lay_mod.Layout, source: spec.Cell) -> lvs.LvsResult:
    """LVS of the damaged layout's extraction against the undamaged cell's xschem netlist
    (built by the parent). netgen giving no verdict raises lvs.LvsError: never a mismatch."""
    write(layout)
    work = run_folder(layout.name) / "lvs"
    net = magic.extract(layout.name, work, _search(layout), work / f"{layout.name}.spice", parasitics=False)
    sch = flow.built(source.name)["sch_spice"]
    return lvs.run(net, layout.name, sch, source.name, work / "lvs.out", declared_ports=list(source.pins))



def liberty_halved(text: str, cell: str) -> str:
    """A copy of a Liberty text with the cell_rise table of the cell's first checked arc halved
    (deliberate test damage: what the re-simulation check must catch)."""
    start = text.index(f'cell ("{cell}")')
    m = re.compile(r'cell_rise \("del_1_\d_\d"\) \{.*?values\((.*?)\);', re.S).search(text, start)
    if spec.load(cell).kind == "flop":   # Q's arc (the CLK->ERR arcs come first in ERR's pin)
        q = text.index('pin ("Q")', start)
        m = re.compile(r'cell_rise \("del_1_\d_\d"\) \{.*?values\((.*?)\);', re.S).search(text, q)
    half = re.sub(r"-?\d+\.\d+", lambda v: f"{float(v.group()) / 2:.10f}", m.group(1))
    return text[:m.start(1)] + half + text[m.end(1):]

# --- the suite: every damage kind on every cell where it applies ----------------------------
SPACING_LAYERS = {"locali": "li.3", "metal1": "m1.2", "poly": "poly.2", "ndiff": "difftap.3", "pdiff": "difftap.3"}
REPORT = spec.ROOT / "reports" / "damage.md"


# a damaged cell's vector test first runs this many cycles of its stimulus (a mismatch there is
# the whole test's failure; if none shows, the whole test runs)
PREFIX_CYCLES = 16


def _sim_fails(cell: spec.Cell, bad: lay_mod.Layout) -> bool:
    """The cell's own simulation test (tt) on the damaged extraction: caught when the test runs
    and fails (a wrong vector, a DC figure past its limit). A simulator that cannot run, crashes
    or hangs raises: that is an error of the suite, not a catch."""
    from nudgeflops import checks
    net, ext = extract_pex(bad)
    r = checks.simulate(cell, {"pex_spice": net, "ext": ext}, subckt=bad.name, corners=("tt",),
                        work=run_folder(bad.name) / "sim", prefix_cycles=PREFIX_CYCLES)
    return not r["pass"]


def _flag_fails(cell: spec.Cell, bad: lay_mod.Layout) -> bool:
    """The flag test (tt) on the damaged extraction: caught when the sweep runs and judges a
    wrong flag or a wrong Q. A simulator that cannot run raises (an error of the suite)."""
    from nudgeflops import checks
    net, _ext = extract_pex(bad)
    r = checks.flag_sweep(cell, net, bad.name, "tt", run_folder(bad.name) / "flag")
    return not r["pass"]


def case(cell_name: str, kind: str, arg: str) -> dict:
    """Build one damaged copy and run the checks meant to catch it."""
    cell = spec.load(cell_name)
    layout = cell.layout()
    row = {"cell": cell_name, "damage": kind, "detail": arg}
    try:
        if kind == "spacing":
            bad = spacing_cut(layout, arg)
            r = tapped_drc(bad)
            rule = SPACING_LAYERS[arg]
            magic_hit = sum(n for why, n in r["magic"].items() if f"({rule})" in why or "spacing" in why.lower())
            kl_hit = sum(n for k, n in r["klayout"].items() if k.startswith(rule.split(".")[0]))
            row["checks"] = {"Magic DRC": magic_hit > 0, "KLayout deck": kl_hit > 0}
        elif kind == "contact":
            bad = contact_removed(layout, arg, every=cell.kind == "tap")
            if cell.has_devices:
                row["checks"] = {"LVS": not lvs_against_source(bad, cell).match}
            else:
                row["checks"] = {"DC test": _sim_fails(cell, bad)}
        elif kind == "swap":
            a, b = arg.split("/")
            bad = labels_swapped(layout, a, b)
            row["checks"] = {"LVS": not lvs_against_source(bad, cell).match,
                             "model/DC test": _sim_fails(cell, bad)}
        elif kind == "inner_cut":
            bad = inner_node_cut(layout, arg)
            row["checks"] = {"LVS": not lvs_against_source(bad, cell).match}
            if "flag" in cell.spec:
                row["checks"]["flag test"] = _flag_fails(cell, bad)
            else:
                row["checks"]["model test"] = _sim_fails(cell, bad)
        elif kind == "lef_pin":
            from nudgeflops import lefcheck
            paths = flow.built(cell_name)
            moved = _lef_pin_moved(paths["lef"].read_text(), cell_name, arg)
            bad_lef = files.write_atomic(run_folder(f"{cell_name}__lef_{arg}") / f"{cell_name}.lef", moved)
            row["checks"] = {"LEF vs layout": bool(lefcheck.check(paths["gds"], bad_lef, cell_name))}
        elif kind == "liberty":
            # the committed tt Liberty with the cell's (first checked arc's) cell_rise halved:
            # the re-simulation at an off-grid point must find it more than 10 % off
            from nudgeflops import liberty
            if cell.kind not in ("logic", "flop"):
                raise NotApplicable(f"{cell_name}: no timing arc")
            work = run_folder(f"{cell_name}__liberty_halved")
            bad_lib = files.write_atomic(work / f"{cell_name}.lib",
                                         liberty_halved(liberty.lib_path("tt").read_text(), cell_name))
            slew, load = liberty.off_grid(cell_name)
            r = liberty.resim_check(bad_lib, cell_name, "tt", slew, load, workdir=work / "resim")
            row["checks"] = {"re-simulated arc": not r["passed"]}
        else:
            raise ValueError(kind)
    except NotApplicable as exc:
        row["checks"] = {}
        row["note"] = str(exc)
    return row


def _lef_pin_moved(text: str, cell: str, pin: str) -> str:
    """The pin's first li1 or met1 RECT shifted 1 um right, off its shape."""
    import re
    macro = re.search(rf"(?ms)^MACRO {cell}\n.*?^END {cell}", text)
    body = macro.group(0)
    m = re.search(rf"(?ms)(PIN {pin}\n.*?LAYER (?:li1|met1) ;\s*RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)
    x1, y1, x2, y2 = map(float, m.groups()[1:])
    new_body = body[:m.start(2)] + f"{x1 + 1:.3f} {y1:.3f} {x2 + 1:.3f} {y2:.3f}" + body[m.end(5):]
    return text.replace(body, new_body)


def cases() -> list[tuple[str, str, str]]:
    out = []
    for cell in spec.all_cells():
        for layer in SPACING_LAYERS:
            out.append((cell.name, "spacing", layer))
        out.append((cell.name, "contact", "nsubdiffcont" if cell.kind == "tap" else "polycont"))
        ins = [p for p, d in cell.pins.items() if d == "input"]
        outs = [p for p, d in cell.pins.items() if d == "output"]
        if len(ins) >= 2:
            out.append((cell.name, "swap", f"{ins[0]}/{ins[1]}"))
        elif len(ins) == 1 and outs:
            out.append((cell.name, "swap", f"{ins[0]}/{outs[0]}"))
        elif len(outs) >= 2:
            out.append((cell.name, "swap", f"{outs[0]}/{outs[1]}"))
        if cell.kind == "flop":
            # the storage node the flag depends on (spec.yaml flag: cut_node), else the master's
            out.append((cell.name, "inner_cut", cell.spec.get("flag", {}).get("cut_node", "m1")))
        sig = [p for p in cell.pins if cell.pins[p] in ("input", "output")]
        out.append((cell.name, "lef_pin", sig[0] if sig else "VPWR"))
        out.append((cell.name, "liberty", "cell_rise halved"))
    return out


def guarded_case(cell_name: str, kind: str, arg: str) -> dict:
    """case(), with anything that stops it (a missing tool, a crashed or hung simulator, a bug)
    kept as the row's ``error``: the row then has no verdicts, and the suite fails on it."""
    try:
        return case(cell_name, kind, arg)
    except Exception as exc:   # noqa: BLE001 - every failure is reported, none is a catch
        return {"cell": cell_name, "damage": kind, "detail": arg, "checks": {},
                "error": f"{type(exc).__name__}: {str(exc).splitlines()[0] if str(exc) else ''}"[:300]}


def verdict(rows: list[dict]) -> dict[str, list[dict]]:
    """What fails the suite: cases that could not run (``errors``), and damage applied but not
    caught by every check named for it (``missed``)."""
    return {"errors": [r for r in rows if r.get("error")],
            "missed": [r for r in rows if r["checks"] and not all(r["checks"].values())]}


def row_of(rows: list[dict], cell: str, kind: str, detail: str) -> dict:
    """The suite's row of one case."""
    return next(r for r in rows if (r["cell"], r["damage"], r["detail"]) == (cell, kind, detail))


REPORT_BUILT = DAMAGE / "damage.md"


def run_suite(jobs: int | None = None) -> list[dict]:
    """Every case side by side, each in its own run folder; the undamaged cells are built first
    (by this process, so that no two workers build one). The report goes to build/damage/
    damage.md; the committed reports/damage.md is compared with it by the tests."""
    from concurrent.futures import ProcessPoolExecutor
    flow.build_all(jobs=jobs)
    todo = cases()
    rows: list[dict] = []
    with ProcessPoolExecutor(max_workers=jobs or tech.cores()) as pool:
        for k, row in enumerate(pool.map(guarded_case, *zip(*todo)), 1):
            rows.append(row)
            state = ("ERROR " + row["error"]) if row.get("error") else \
                ", ".join(f"{c} {'caught' if v else 'MISSED'}" for c, v in row["checks"].items()) or "n/a"
            print(f"  [{k}/{len(todo)}] {row['cell']} {row['damage']} {row['detail']}: {state}", flush=True)
    write_report(rows, REPORT_BUILT)
    return rows


def write_report(rows: list[dict], path: Path = REPORT_BUILT) -> Path:
    lines = ["# Damage suite", "",
             "Damaged copies built from the sources in build/damage/ by `tests/damage.py` "
             "(run by tests/test_damage_suite.py); each row names the checks that must catch the "
             "damage and whether they did. n/a: the damage has nothing to act on in that cell.", "",
             "| cell | damage | detail | caught by |", "|---|---|---|---|"]
    for r in rows:
        if r.get("error"):
            caught = f"ERROR (the case did not run: {r['error']})"
        elif r["checks"]:
            caught = ", ".join(f"{k} {'yes' if v else 'NO'}" for k, v in r["checks"].items())
        else:
            caught = f"n/a ({r.get('note', '')})"
        lines.append(f"| {r['cell']} | {r['damage']} | {r['detail']} | {caught} |")
    return files.write_atomic(path, "\n".join(lines) + "\n")


def main() -> int:
    """`make damage-report` (PYTHONPATH=. python tests/damage.py [-j N]): the suite; its report (build/damage/damage.md) is copied
    to reports/damage.md. Non-zero when a case errs or is missed."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel cases (default: cores)")
    args = ap.parse_args()
    rows = run_suite(args.jobs)
    files.write_if_changed(REPORT, REPORT_BUILT.read_text())
    v = verdict(rows)
    for r in v["errors"]:
        print(f"ERROR {r['cell']} {r['damage']} {r['detail']}: {r['error']}", file=sys.stderr)
    for r in v["missed"]:
        print(f"MISSED {r['cell']} {r['damage']} {r['detail']}: {r['checks']}", file=sys.stderr)
    print(f"  wrote {REPORT}: {len(rows)} cases, {len(v['errors'])} errors, {len(v['missed'])} missed")
    return 1 if v["errors"] or v["missed"] else 0


if __name__ == "__main__":
    raise SystemExit(main())
