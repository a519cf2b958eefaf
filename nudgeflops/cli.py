"""Command line: python -m nudgeflops <command>.

  build [CELL...]       generate layouts and every view; write lib/nudge_sc.lef and lib/nudge_sc.v
  check [CELL...]       DRC (Magic, KLayout) between taps and in the abutment array, LVS, and the
                        stated simulation test at tt and ss; non-zero exit if any cell fails
  xor                   no cell equals a kit cell (KLayout XOR of diff/tap, poly, met1)
  report                write the results table into each cell's README.md
  schematics [CELL...]  redraw cells/<cell>/schematic/<cell>.sch/.sym from spec.yaml's circuit
  lib-check             the committed lib/ files equal what build writes
  timing                seconds per stage per cell, as a Markdown table
  compare               reports/compare_dfxtp_1.md: every flop beside the kit's dfxtp_1
  window CELL [--start] (design time) measure a flagging flop's ERR and capture edges per
                        direction and corner (each located to 5 ps, ERR and Q read as logic levels
                        as the flag test reads them) and propose its spec.yaml window, guard and
                        capture; --start: a sized flop at its sizing_start.yaml
  block [BLOCK...]      place and route blocks/<block> with ORFS into build/blocks/<block>, then sign
                        it off: Magic DRC, KLayout deck, netgen LVS, STA at tt and ss on OpenRCX's
                        SPEF (default: every block); cached by content
  sdc [BLOCK...]        write blocks/<block>/constraint.sdc from blocks/<block>/spec.yaml
  block-report          blocks/<block>/README.md and blocks/README.md's table from the blocks' runs
  pins                  OpenROAD pin access of every cell on sky130hd tracks (a test placement of
                        each, R0 and MX, beside kit cells), each access point checked on the LEF;
                        writes reports/pin_access.md; non-zero exit if a signal pin has fewer than 3
  evaluate CELL [--widths FILE] [--through STAGE]
                        one evaluation of a sizing candidate from its layout (nudgeflops/sizing.py):
                        DRC, pin access, extraction, one ngspice run, the flag test of a flagging
                        flop at tt and ss; the result as JSON (default
                        widths: the cell's sizing.yaml; FILE: a YAML widths_um: {device: W um})
  size CELL [--trials N] [--seed S] [--out DIR] [--report-dir DIR] [--no-cache]
                        the sizing loop (nudgeflops/sizeloop.py): a seeded search (Optuna's TPE) over
                        the flop's widths from its sizing_start.yaml, each trial one evaluate(),
                        minimising CLK pin capacitance (and energy per clock) within the bounds of its
                        spec.yaml; writes the chosen sizing.yaml (default: the cell's folder), the
                        history reports/sizing/CELL.csv and its plot CELL.png. Ctrl-C keeps every
                        finished trial; the same command resumes (exit 130 when interrupted)
  bench-size [CELL] [--count N] [--seed S]
                        evaluate N seeded random candidates (default nudge_sc__dffsl_1, 8, 1) from
                        scratch and print the seconds per stage and evaluations per minute
  compact CELL          (design time) the least room before each lane of a stick recipe that
                        still routes, written into the cell's layout.yaml as +um tokens

A missing kit or tool, or a wrong spec, is one line on stderr and exit code 2.
"""
from __future__ import annotations

import argparse
import json
import sys
import time

from . import tech


def _cells(names: list[str]) -> list[str]:
    from . import spec
    known = [c.name for c in spec.all_cells()]
    for n in names:
        if n not in known:
            raise spec.SpecError(f"no cell {n!r}; known: {', '.join(known)}")
    return names or known


def cmd_build(args) -> int:
    from . import flow, spec, views
    names = _cells(args.cells)
    t0 = time.perf_counter()
    print(f"building {len(names)} cells", flush=True)
    paths = flow.build_all(names, args.jobs)
    if not args.cells:   # the library views hold every cell
        cells = spec.all_cells()
        lef = views.lef_text({n: p["lef"] for n, p in paths.items()})
        for path, text in ((views.LIB / f"{views.LIB_NAME}.lef", lef),
                           (views.LIB / f"{views.LIB_NAME}.v", views.verilog_text(cells))):
            print(f"  {'wrote' if views.write_if_changed(path, text) else 'unchanged'} {path.relative_to(spec.ROOT)}")
    print(f"built in {time.perf_counter() - t0:.1f} s")
    return 0


def cmd_check(args) -> int:
    from . import checks
    names = _cells(args.cells)
    t0 = time.perf_counter()
    print(f"checking {len(names)} cells (DRC x2 tools x2 placements, LVS, tt+ss simulation)", flush=True)
    results = checks.check_all(names, args.jobs)
    failed = [n for n, r in results.items() if not r["pass"]]
    for n in failed:
        print(f"FAILED {n}: see build/results/{n}.json", file=sys.stderr)
    print(f"checked in {time.perf_counter() - t0:.1f} s: {len(names) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


def cmd_xor(args) -> int:
    from . import flow, kitxor
    names = _cells(args.cells)
    flow.build_all(names, args.jobs)
    equal = {}
    for n in names:
        equal.update(kitxor.compare(flow.cell_dir(n) / f"{n}.gds", [n]))
    for n, kits in equal.items():
        print(f"  {n}: {'EQUALS ' + ','.join(kits) if kits else 'distinct'}")
    (flow.BUILD / "results").mkdir(parents=True, exist_ok=True)
    (flow.BUILD / "results" / "xor.json").write_text(json.dumps(equal, indent=1))
    return 1 if any(equal.values()) else 0


def cmd_report(args) -> int:
    from . import report
    for path in report.write_all():
        print(f"  wrote {path}")
    return 0


def cmd_compare(args) -> int:
    from . import compare
    print(f"  wrote {compare.write_report()}")
    return 0


def cmd_timing(args) -> int:
    from . import report
    print(report.timing_table())
    return 0


def cmd_schematics(args) -> int:
    from . import spec, views
    for n in _cells(args.cells):
        for path in views.write_schematics(spec.load(n)):
            print(f"  wrote {path.relative_to(spec.ROOT)}")
    return 0


def cmd_compact(args) -> int:
    import re

    from . import spec, stick
    for n in _cells(args.cells):
        cell = spec.load(n)
        if cell.recipe["generator"] != "stick":
            raise spec.SpecError(f"{n}: compact works on stick recipes only")
        params = dict(cell.recipe["params"])
        t0 = time.perf_counter()
        # the room the cell routes with at the widths `make` routes it at (a flop's starting sizing)
        lanes = stick.compact(n, params.pop("lanes"), params.pop("inputs"), params.pop("outputs"),
                              cell.envelope() or cell.devices(), **params)
        path = cell.folder / "layout.yaml"
        lines, k = path.read_text().splitlines(), 0
        for i, line in enumerate(lines):   # rewrite each lane line, keeping its comment
            m = re.match(r"^(\s*- )([^#]*?)(\s*)(#.*)?$", line)
            if m and k < len(lanes) and re.match(r"^\s*- [cgxp](\s|$)", line):
                lines[i] = f"{m.group(1)}{lanes[k]}" + (f"{' ' * max(1, 18 - len(lanes[k]))}{m.group(4)}" if m.group(4) else "")
                k += 1
        path.write_text("\n".join(lines) + "\n")
        print(f"  {n}: {spec.load(n).layout().sites} sites after {time.perf_counter() - t0:.0f} s; wrote {path}")
    return 0


def cmd_window(args) -> int:
    from . import flagbench, flow, spec, spice
    for n in _cells(args.cells):
        cell = spec.load(n)
        if "flag" not in cell.spec:
            raise spec.SpecError(f"{n}: no flag section in its spec.yaml")
        if args.start and not cell.sized:
            raise spec.SpecError(f"{n}: --start: the cell has no {cell.sizing_start_file.name}")
        paths = flow.build_start(n) if args.start else flow.build_cell(n)
        for corner in ("tt", "ss"):
            edges = flagbench.measure_window(paths["pex_spice"], n, spice.CORNERS[corner],
                                             paths["pex_spice"].parent.parent / "window" / corner
                                             if args.start else flow.cell_dir(n) / "window" / corner,
                                             cell.spec["flag"])
            print(f"{n}{' (start)' if args.start else ''} {corner}:")
            for d in ("rise", "fall"):
                e = edges[d]
                print(f"  {d} D: ERR low/high {e['on']} .. high/low {e['off']} ps; Q new/old {e['capture']} ps")
            print(f"  propose: {flagbench.propose(edges)}")
    return 0


def cmd_block(args) -> int:
    from . import blocks
    todo = args.cells or blocks.names()
    if args.signoff_only:
        results = [blocks.run(b, cores=args.jobs, skip_flow=True) for b in todo]
    else:
        results = list(blocks.run_all(todo, cores=args.jobs).values())
    return 0 if all(r["pass"] for r in results) else 1


def cmd_block_report(args) -> int:
    """blocks/<block>/README.md and the side-by-side table of blocks/README.md from the runs."""
    from . import blockreport
    for f in blockreport.write_all():
        print(f"  wrote {f}")
    return 0


def cmd_sdc(args) -> int:
    """blocks/<block>/constraint.sdc written from blocks/<block>/spec.yaml."""
    from . import blocks, blockspec, files
    for b in args.cells or blocks.names():
        path = blockspec.sdc_path(b)
        changed = files.write_if_changed(path, blockspec.sdc_text(blockspec.load(b)))
        print(f"  {path.relative_to(blockspec.spec.ROOT)}: {'written' if changed else 'unchanged'}")
    return 0


def cmd_pins(args) -> int:
    from . import pinaccess, spec
    result = pinaccess.run()
    path = pinaccess.write_report(result)
    for f in result["failing"]:
        print(f"FAILED pin access {f}", file=sys.stderr)
    pins = sum(len(result["cells"][c]) for c in pinaccess.checked_cells())
    print(f"  wrote {path.relative_to(spec.ROOT)}: {pins} signal pins, {len(result['failing'])} below "
          f"{pinaccess.MIN_ACCESS} access points")
    return 0 if result["pass"] else 1


def cmd_evaluate(args) -> int:
    import yaml

    from . import sizing, spec
    cell = spec.load(args.cell)
    widths = cell.sizing() if cell.sized else {}
    if args.widths:
        try:
            data = yaml.safe_load(open(args.widths))
        except (OSError, yaml.YAMLError) as exc:
            raise spec.SpecError(f"{args.widths}: {exc.__class__.__name__}: {exc}") from None
        if not isinstance(data, dict) or not isinstance(data.get("widths_um"), dict):
            raise spec.SpecError(f"{args.widths}: expected a mapping widths_um: {{device: W um}}")
        widths = {**widths, **data["widths_um"]}
    res = sizing.evaluate(args.cell, widths, through=args.through, cache=not args.no_cache)
    print(json.dumps(res, indent=1, sort_keys=True))
    return 0 if res["status"] == "ok" else 1


def cmd_size(args) -> int:
    from . import sizeloop
    return sizeloop.main_size(args.cell, args.trials, args.seed, args.out, args.report_dir, args.jobs,
                              not args.no_cache)


def cmd_bench_size(args) -> int:
    from . import sizing
    print(f"bench-size: {args.count} candidates of {args.cell} on {tech.cores()} core(s)", flush=True)
    result = sizing.bench(args.cell, args.count, args.seed, progress=lambda s: print(s, flush=True))
    print()
    print(sizing.bench_text(result))
    return 0


def cmd_lib_check(args) -> int:
    from . import flow, spec, views
    cells = spec.all_cells()
    paths = flow.build_all([c.name for c in cells], args.jobs)
    expected = {f"{views.LIB_NAME}.lef": views.lef_text({n: p["lef"] for n, p in paths.items()}),
                f"{views.LIB_NAME}.v": views.verilog_text(cells)}
    stale = [f for f, text in expected.items()
             if not (views.LIB / f).is_file() or (views.LIB / f).read_text() != text]
    for f in stale:
        print(f"lib/{f} differs from what `make` writes: run make and commit it", file=sys.stderr)
    return 1 if stale else 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nudgeflops", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("-j", "--jobs", type=int, default=None, help="parallel jobs (default: cores)")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, fn in (("build", cmd_build), ("check", cmd_check), ("xor", cmd_xor),
                     ("report", cmd_report), ("schematics", cmd_schematics), ("lib-check", cmd_lib_check),
                     ("timing", cmd_timing), ("compare", cmd_compare), ("compact", cmd_compact), ("window", cmd_window),
                     ("block", cmd_block), ("sdc", cmd_sdc), ("block-report", cmd_block_report), ("pins", cmd_pins)):
        p = sub.add_parser(name)
        if name not in ("report", "lib-check", "timing", "compare", "pins", "block-report"):
            p.add_argument("cells", nargs="*")
        if name == "window":
            p.add_argument("--start", action="store_true",
                           help="measure a sized flop at its sizing_start.yaml (the window the sizing loop holds)")
        if name == "block":
            p.add_argument("--signoff-only", action="store_true",
                           help="sign off the routed result already in build/blocks/<block> (no ORFS run)")
        p.set_defaults(func=fn)
    p = sub.add_parser("evaluate")
    p.add_argument("cell")
    p.add_argument("--widths", help="YAML file: widths_um: {device: W um} over the cell's sizing.yaml")
    p.add_argument("--through", choices=["generate", "drc", "pins", "extract", "simulate", "flag"], default=None)
    p.add_argument("--no-cache", action="store_true", help="evaluate even if the candidate was evaluated before")
    p.set_defaults(func=cmd_evaluate)
    p = sub.add_parser("size")
    p.add_argument("cell")
    p.add_argument("--trials", type=int, default=200, help="evaluations, trial 0 (the start) included")
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--out", help="folder of the chosen sizing.yaml (default: the cell's folder)")
    p.add_argument("--report-dir", help="folder of CELL.csv and CELL.png (default: reports/sizing)")
    p.add_argument("--no-cache", action="store_true", help="evaluate every candidate afresh and keep none")
    p.set_defaults(func=cmd_size)
    p = sub.add_parser("bench-size")
    p.add_argument("cell", nargs="?", default="nudge_sc__dffsl_1")
    p.add_argument("--count", type=int, default=8)
    p.add_argument("--seed", type=int, default=1)
    p.set_defaults(func=cmd_bench_size)
    args = parser.parse_args(argv)
    try:
        # every command needs the kit and Magic; say so before any work starts
        tech.pdk_root()
        for tool in ("magic", "netgen", "ngspice", "klayout", "xschem", "iverilog"):
            tech.require_tool(tool)
        return args.func(args)
    except Exception as exc:   # one clear line for the errors a user can fix
        from . import spec
        known = (tech.SetupError, spec.SpecError)
        if isinstance(exc, tech.ToolHung) or exc.__class__.__name__ in ("BlockError", "StaError"):
            print(f"nudgeflops: {exc}", file=sys.stderr)
            return 1
        if isinstance(exc, known) or exc.__class__.__name__ in ("RecipeError", "ViewError"):
            print(f"nudgeflops: {exc}", file=sys.stderr)
            return 2
        raise
