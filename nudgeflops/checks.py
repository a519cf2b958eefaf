"""The sign-off checks every cell goes through, and their verdicts against the cell's spec:

1. Magic full DRC and 2. the kit's KLayout deck, on the cell between two taps and in the
   abutment array;
3. netgen LVS of the Magic extraction against the xschem netlist;
4. ngspice on the extraction with parasitics at tt and ss: the stated test of the cell (vector
   test against the Verilog model, or the DC test with its limits).

Results go to build/results/<cell>.json; each check is cached by the hash of its inputs.
"""
from __future__ import annotations

import json
import random
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import files, flow, klayout_drc, lvs, magic, spec, spice, tech, verilog

RESULTS = flow.BUILD / "results"


def cached_json(stage: str, name: str, key: str, fn) -> tuple[dict, float]:
    path = flow.BUILD / "cache" / stage / f"{name}.json"
    if path.is_file():
        data = json.loads(path.read_text())
        if data.get("key") == key:
            return data["value"], 0.0
    t0 = time.perf_counter()
    value = fn()
    seconds = time.perf_counter() - t0
    files.write_atomic(path, json.dumps({"key": key, "value": value}, indent=1))
    return value, seconds


def both_drc(top: str, work: Path, search: list[Path]) -> tuple[dict[str, int], dict[str, int]]:
    """Magic full DRC of ``top`` and the kit's KLayout deck on Magic's GDS of it, in ``work``:
    ({Magic rule message: boxes}, {KLayout category: items})."""
    magic_errors = magic.drc(top, work, search)
    gds = magic.write_gds(top, work, search, work / f"{top}.gds")
    return magic_errors, dict(klayout_drc.run(gds, top, work / f"{top}.lyrdb"))


def placement_drc(name: str, placement: Path) -> dict:
    """Both DRC tools on one placement (tapped or array), in the cell's own run folder."""
    magic_errors, kl = both_drc(placement.stem, flow.cell_dir(name) / "drc", flow.search_path())
    return {"magic": sum(magic_errors.values()), "magic_rules": magic_errors,
            "klayout": sum(kl.values()), "klayout_rules": kl}


def _drc_key(placement: Path) -> str:
    # the placement and every cell it uses (all of ours; the kit's are fixed)
    mags = sorted(flow.MAG.glob("*.mag"))
    return flow._hash(placement, *mags)


def stimulus(cell: spec.Cell, test: dict) -> tuple[dict[str, list[tuple[int, int]]], list[int]]:
    """Input changes (time_ps, bit) per pin and the strobe times of a vector test."""
    bits = spice.random_bits(test["vectors"], test.get("seed", 1))
    period = test["period_ps"]
    if test["kind"] == "vectors":     # one input, one new value per period
        pin = next(p for p, d in cell.pins.items() if d == "input")
        changes = [(k * period, b) for k, b in enumerate(bits)]
        return {pin: changes}, [k * period + test["strobe_ps"] for k in range(len(bits))]
    # a flop: rising CLK edges one period apart after one idle period, D set d_lead_ps before
    edges = [(k + 1) * period for k in range(len(bits))]
    clk = [(0, 0)] + [c for t in edges for c in ((t, 1), (t + test["high_ps"], 0))]
    d = [(0, bits[0])] + [(t - test["d_lead_ps"], b) for t, b in zip(edges[1:], bits[1:])]
    return {"D": d, "CLK": clk}, [t + test["strobe_ps"] for t in edges]


def flag_stimulus(cell: spec.Cell, corner: str) -> tuple[dict[str, list[tuple[int, int]]], list[int], list[str]]:
    """The flag vector test's input changes: after a first known capture, one random D value per
    cycle arriving either early (``early_ps`` before the edge, outside every window) or inside
    the corner's detection window less its guard band; the strobes and each cycle's kind."""
    flag, test = cell.spec["flag"], cell.spec["test"]
    c = flag["corners"][corner]
    rng = random.Random(test.get("seed", 1))
    period, high = flag["period_ps"], flag["high_ps"]
    start, end = c["window_ps"]
    lo_in, hi_in = start + c["guard_ps"], end - c["guard_ps"]
    early_lo, early_hi = test["early_ps"]
    edges = [(k + 1) * period for k in range(test["cycles"] + 1)]
    bit = rng.randint(0, 1)
    d, kinds = [(0, bit)], ["first"]
    for t in edges[1:]:
        if rng.random() < 0.5:   # a late arrival is always a transition: it is what the flag is for
            a, kind, bit = rng.uniform(lo_in, hi_in), "inside", 1 - bit
        else:
            a, kind, bit = rng.uniform(early_lo, early_hi), "early", rng.randint(0, 1)
        d.append((int(round(t + a)), bit))
        kinds.append(kind)
    clk = [(0, 0)] + [ch for t in edges for ch in ((t, 1), (t + high, 0))]
    return {"D": d, "CLK": clk}, [t + flag["strobe_ps"] for t in edges], kinds


def flag_sweep(cell: spec.Cell, netlist: Path, subckt: str, corner: str, work: Path) -> dict:
    """The flag test at one corner (flagbench.run_test): the grid, every limit of the rules and
    every edge located to the spec's resolution, judged by flagbench.judge."""
    from . import flagbench
    return flagbench.run_test(netlist, subckt, spice.CORNERS[corner], work, cell.spec["flag"])


def _prefix(drives: dict, strobes: list, n: int) -> tuple[dict, list]:
    """The first n strobes and the input changes up to the last of them: a prefix of the same
    stimulus (a transient is causal: its values up to there are the full run's)."""
    end = strobes[n - 1]
    return {p: [c for c in ch if c[0] <= end] for p, ch in drives.items()}, strobes[:n]


def simulate(cell: spec.Cell, paths: dict[str, Path], subckt: str | None = None,
             corners: tuple[str, ...] = ("tt", "ss"), work: Path | None = None,
             prefix_cycles: int | None = None) -> dict:
    """The cell's stated test on an extracted netlist (paths: pex_spice, and for the tap its
    .ext in ``ext``); ``subckt`` names a damaged copy's .subckt when it is not the cell's.
    ``prefix_cycles`` (the damage suite): a vector test first runs that many cycles of its
    stimulus; a mismatch there fails the test as the whole run would, else the whole run follows."""
    test = cell.spec["test"]
    kind = test["kind"]
    subckt = subckt or cell.name
    work = work or flow.cell_dir(cell.name) / "sim"
    out: dict = {"kind": kind, "corners": {}}
    for cname in corners:
        corner = spice.CORNERS[cname]
        if kind == "flag_vectors":
            flag = cell.spec["flag"]
            full_drives, full_strobes, kinds = flag_stimulus(cell, cname)
            outs = [p for p, d in cell.pins.items() if d == "output"]
            for n in ([prefix_cycles] if prefix_cycles and prefix_cycles < len(full_strobes) else []) + [None]:
                drives, strobes = _prefix(full_drives, full_strobes, n) if n else (full_drives, full_strobes)
                tag = f"_first{n}" if n else ""
                spice_q = spice.sampled_transient(paths["pex_spice"], subckt, corner, work, f"flagvec_{cname}{tag}",
                                                  drives, outs, strobes, flag["slew_ps"], flag["load_ff"])
                events = [(int(t), "set", p, b) for p, ch in drives.items() for t, b in ch] + \
                         [(int(t), "sample", "", 0) for t in strobes]
                model_q = verilog.run_events(cell.verilog, cell.name, ["D", "CLK"], outs, events,
                                             work / f"iverilog_flag_{cname}{tag}", flag["corners"][cname].get("model"))
                mismatches = [k for k, (a, b) in enumerate(zip(spice_q, model_q)) if a != b]
                if mismatches:
                    break
            out["corners"][cname] = {"cycles": len(strobes), "inside": kinds.count("inside"),
                                     "flagged": sum(1 for s in spice_q if s.get("ERR") == 1),
                                     "mismatches": len(mismatches),
                                     "first_mismatch": mismatches[0] if mismatches else None,
                                     "first_detail": ({"cycle": mismatches[0], "kind": kinds[mismatches[0]],
                                                       "spice": spice_q[mismatches[0]], "model": model_q[mismatches[0]]}
                                                      if mismatches else None),
                                     "pass": not mismatches}
        elif kind in ("vectors", "flop_vectors"):
            ins = [p for p, d in cell.pins.items() if d == "input"]
            outs = [p for p, d in cell.pins.items() if d == "output"]
            full_drives, full_strobes = stimulus(cell, test)
            for n in ([prefix_cycles] if prefix_cycles and prefix_cycles < len(full_strobes) else []) + [None]:
                drives, strobes = _prefix(full_drives, full_strobes, n) if n else (full_drives, full_strobes)
                tag = f"_first{n}" if n else ""
                spice_q = spice.sampled_transient(paths["pex_spice"], subckt, corner, work, f"vec_{cname}{tag}",
                                                  drives, outs, strobes, test["slew_ps"], test["load_ff"])
                events = [(int(t), "set", p, b) for p, ch in drives.items() for t, b in ch] + \
                         [(int(t), "sample", "", 0) for t in strobes]
                model_q = verilog.run_events(cell.verilog, cell.name, ins, outs, events, work / f"iverilog_{cname}{tag}")
                # the flop's power-up state is unknown: its first strobe follows a known capture
                mismatches = [k for k, (a, b) in enumerate(zip(spice_q, model_q)) if a != b]
                if mismatches:
                    break
            out["corners"][cname] = {"vectors": len(strobes), "mismatches": len(mismatches),
                                     "first_mismatch": mismatches[0] if mismatches else None,
                                     "pass": not mismatches}
        elif kind == "tie_dc":
            r = spice.tie_dc(paths["pex_spice"], subckt, corner, test, work)
            r["pass"] = r["hi_frac"] >= test["hi_min_v"] and r["lo_frac"] <= test["lo_max_v"]
            out["corners"][cname] = r
        elif kind == "tap_dc":
            ext = paths.get("ext", flow.cell_dir(cell.name) / "magic" / "pex" / f"{cell.name}.ext")
            r = spice.tap_dc(paths["pex_spice"], ext, subckt, corner, test, work)
            r["pass"] = r["vpb_drop_mv"] <= test["max_drop_mv"] and r["vnb_rise_mv"] <= test["max_drop_mv"]
            out["corners"][cname] = r
        elif kind == "fill_dc":
            r = spice.fill_dc(paths["pex_spice"], subckt, corner, work)
            # the capacitance is stated at tt; the leakage limit holds at every corner
            r["pass"] = r["leak_na"] <= test["leak_max_na"] and (cname != "tt" or r["cap_ff"] >= test["cap_min_ff"])
            out["corners"][cname] = r
    out["pass"] = all(c["pass"] for c in out["corners"].values())
    return out


def check_cell(name: str) -> dict:
    cell = spec.load(name)
    paths = flow.build_cell(name)
    result: dict = {"cell": name, "sites": cell.layout().sites,
                    "width_um": round(cell.layout().width * 0.005, 3)}
    times: dict[str, float] = {}
    for kind, maker in (("tapped", flow.placement_tapped), ("array", flow.placement_array)):
        placement = maker(name)
        result[f"drc_{kind}"], times[f"drc_{kind}"] = cached_json(
            f"drc_{kind}", name, _drc_key(placement), lambda: placement_drc(name, placement))
    if cell.has_devices:
        def run_lvs() -> dict:
            r = lvs.run(paths["lvs_spice"], name, paths["sch_spice"], name, flow.cell_dir(name) / "lvs.out",
                        declared_ports=list(cell.pins))
            return {"match": r.match, "summary": r.summary, "port_problems": r.port_problems}
        # the key holds what decides the verdict: both netlists, the declared order, the check
        lvs_key = flow._hash(paths["lvs_spice"], paths["sch_spice"], cell.folder / "spec.yaml",
                             Path(lvs.__file__).read_text())
        result["lvs"], times["lvs"] = cached_json("lvs", name, lvs_key, run_lvs)
    else:
        result["lvs"] = {"match": None, "summary": "no devices: ignored by netgen (ignore class), "
                                                   "joins proven by the DC test"}
    sim_key = flow._hash(paths["pex_spice"], cell.folder / "spec.yaml", cell.verilog,
                         (Path(spice.__file__)).read_text())
    result["sim"], times["sim"] = cached_json("sim", name, sim_key, lambda: simulate(cell, paths))
    if "flag" in cell.spec:
        flag_key = flow._hash(paths["pex_spice"], cell.folder / "spec.yaml",
                              (Path(__file__).parent / "flagbench.py").read_text(),
                              (Path(spice.__file__)).read_text())   # spice.level reads ERR and Q

        def sweeps() -> dict:
            return {c: flag_sweep(cell, paths["pex_spice"], name, c, flow.cell_dir(name) / "flag" / c)
                    for c in ("tt", "ss")}
        result["flag"], times["flag"] = cached_json("flag", name, flag_key, sweeps)
    for stage, seconds in times.items():
        flow.record_time(name, stage, seconds)
    result["pass"] = verdict(result)
    files.write_atomic(RESULTS / f"{name}.json", json.dumps(result, indent=1, sort_keys=True))
    return result


def verdict(result: dict) -> bool:
    drc_ok = all(result[k]["magic"] == 0 and result[k]["klayout"] == 0 for k in ("drc_tapped", "drc_array"))
    lvs_ok = result["lvs"]["match"] is not False
    flag_ok = all(c["pass"] for c in result.get("flag", {}).values())
    return drc_ok and lvs_ok and result["sim"]["pass"] and flag_ok


def check_all(names: list[str] | None = None, jobs: int | None = None) -> dict[str, dict]:
    names = names or [c.name for c in spec.all_cells()]
    flow.build_all(names, jobs)          # every .mag first (the arrays use all of them), then the views
    out = {}
    with ProcessPoolExecutor(max_workers=jobs or tech.cores()) as pool:
        for name, result in zip(names, pool.map(check_cell, names)):
            out[name] = result
            print(f"  {'PASS' if result['pass'] else 'FAIL'} {name}", flush=True)
    return out
