"""Results tables in each cell's README.md (between markers, the rest of the README is the
designer's), from build/results/<cell>.json and build/timing/<cell>.json."""
from __future__ import annotations

import json
from pathlib import Path

from . import flow, spec, spice, xschem

BEGIN, END = "<!-- results:begin (written by `make`) -->", "<!-- results:end -->"


def _fmt(v, digits=3) -> str:
    if isinstance(v, float):
        return f"{v:.{digits}g}"
    return str(v)


def _devices(cell: spec.Cell) -> str:
    devs = cell.devices()
    if not devs:
        return "none"
    return ", ".join(f"{d['name']} {d['kind']} W {d['W']:g} / L {d['L']:g}" for d in devs)


def _test_rows(cell: spec.Cell, sim: dict) -> list[str]:
    test, rows = cell.spec["test"], []
    tt, ss = sim["corners"]["tt"], sim["corners"]["ss"]
    if sim["kind"] == "vectors":
        rows.append(f"| vectors vs Verilog model ({test['vectors']} random, {test['load_ff']} fF, "
                    f"{test['slew_ps']} ps slew, strobe {test['strobe_ps']} ps) | mismatches 0 "
                    f"| {tt['mismatches']} | {ss['mismatches']} |")
    elif sim["kind"] == "tie_dc":
        rows.append(f"| HI / VPWR with {test['load_ua']} uA drawn | >= {test['hi_min_v']} | "
                    f"{tt['hi_frac']:.4f} ({tt['hi_v']:.3f} V) | {ss['hi_frac']:.4f} ({ss['hi_v']:.3f} V) |")
        rows.append(f"| LO / VPWR with {test['load_ua']} uA pushed in | <= {test['lo_max_v']} | "
                    f"{tt['lo_frac']:.4f} ({tt['lo_v'] * 1e3:.1f} mV) | {ss['lo_frac']:.4f} ({ss['lo_v'] * 1e3:.1f} mV) |")
    elif sim["kind"] == "tap_dc":
        rows.append(f"| VPB below VPWR (probe {test['probe_r_ohm']} ohm) | <= {test['max_drop_mv']} mV | "
                    f"{tt['vpb_drop_mv']:.3f} mV | {ss['vpb_drop_mv']:.3f} mV |")
        rows.append(f"| VNB above VGND | <= {test['max_drop_mv']} mV | {tt['vnb_rise_mv']:.3f} mV | {ss['vnb_rise_mv']:.3f} mV |")
    elif sim["kind"] == "flop_vectors":
        rows.append(f"| vectors vs Verilog model ({test['vectors']} random D, {test['load_ff']} fF, "
                    f"{test['slew_ps']} ps slew, strobe {test['strobe_ps']} ps) | mismatches 0 "
                    f"| {tt['mismatches']} | {ss['mismatches']} |")
    elif sim["kind"] == "flag_vectors":
        flag = cell.spec["flag"]
        rows.append(f"| {tt['cycles']} cycles of random D, early or inside the window, vs the Verilog "
                    f"model (Q and ERR at the strobe, {flag['strobe_ps']} ps) | mismatches 0 "
                    f"| {tt['mismatches']} ({tt['inside']} inside, {tt['flagged']} flagged) "
                    f"| {ss['mismatches']} ({ss['inside']} inside, {ss['flagged']} flagged) |")
    elif sim["kind"] == "fill_dc":
        rows.append(f"| VPWR-VGND capacitance (1 MHz) | >= {test['cap_min_ff']} fF at tt | "
                    f"{tt['cap_ff']:.2f} fF | {ss['cap_ff']:.2f} fF |")
        rows.append(f"| leakage VPWR to VGND (.op) | <= {test['leak_max_na']} nA | "
                    f"{tt['leak_na']:.3g} nA | {ss['leak_na']:.3g} nA |")
    return rows


def flag_rows(cell: spec.Cell, flag_result: dict) -> list[str]:
    """The flag test per corner: the stated window and what the test saw (flagbench.run_test)."""
    flag = cell.spec["flag"]
    out = [f"Flag test (nudgeflops/flagbench.py): a D transition of each direction at every arrival "
           f"of the corner's grid from {flag['sweep_ps'][0]} to {flag['sweep_ps'][1]} ps after the rising CLK "
           f"edge and at each limit of the rules (window start and end less and beyond the guard, capture "
           f"point either side of it), then every edge of ERR and Q located by bisection to "
           f"{flag['resolution_ps']} ps; period {flag['period_ps']} ps, high {flag['high_ps']} ps, "
           f"{flag['slew_ps']} ps slews, {flag['load_ff']} fF on Q and ERR, both read {flag['strobe_ps']} ps "
           f"after the edge (low <= {spice.LOW_FRAC * 100:g} %, high >= {spice.HIGH_FRAC * 100:g} % of VDD). "
           f"ERR valid: {' '.join(flag['valid'].split())}", "",
           "| corner | window stated (ps) | guard (ps) | step (ps) | ERR high for rising D / falling D (ps) "
           "| arrivals simulated, inside / outside | wrong | verdict |", "|---|---|---|---|---|---|---|---|"]
    for corner in ("tt", "ss"):
        c, r = flag["corners"][corner], flag_result[corner]
        seen = r["flagged_ps"]
        fmt = lambda v: f"{v[0]:g} .. {v[1]:g}" if v else "never"
        out.append(f"| {corner} | {c['window_ps'][0]} .. {c['window_ps'][1]} | {c['guard_ps']} | {c['step_ps']} "
                   f"| {fmt(seen['rise'])} / {fmt(seen['fall'])} | {r['points']}, {r['inside']} / {r['outside']} "
                   f"| {r['n_wrong']} | {'PASS' if r['pass'] else 'FAIL'} |")
    return out


def table(cell: spec.Cell, result: dict) -> str:
    d_t, d_a = result["drc_tapped"], result["drc_array"]
    area = result["width_um"] * 2.72
    lines = [BEGIN, "", "| figure | value |", "|---|---|",
             f"| size | {result['sites']} sites, {result['width_um']:.2f} x 2.72 um = {area:.3f} um2 |",
             f"| devices | {_devices(cell)} |",
             f"| Magic DRC full, between taps / abutment array | {d_t['magic']} / {d_a['magic']} |",
             f"| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps / array | {d_t['klayout']} / {d_a['klayout']} |",
             f"| netgen LVS | {result['lvs']['summary']} |",
             f"| verdict | {'PASS' if result['pass'] else 'FAIL'} |", "",
             "Extracted with C (ext2spice cthresh 0, no R); ngspice 45, combined/sky130.lib.spice (cut to the "
             "cells' devices by nudgeflops/kitmodels.py); "
             "tt = 1.80 V 25 C, ss = 1.60 V 100 C.", "",
             "| test | limit | tt | ss |", "|---|---|---|---|"]
    lines += _test_rows(cell, result["sim"])
    if result.get("flag"):
        lines += ["", *flag_rows(cell, result["flag"])]
    lines += ["", END]
    return "\n".join(lines)


def write_all() -> list[Path]:
    written = []
    for cell in spec.all_cells():
        res_path = flow.BUILD / "results" / f"{cell.name}.json"
        if not res_path.is_file():
            raise spec.SpecError(f"no results for {cell.name}: run `python -m nudgeflops check` first")
        result = json.loads(res_path.read_text())
        readme = cell.folder / "README.md"
        body = readme.read_text() if readme.is_file() else f"# {cell.name}\n\n{cell.spec.get('description', '')}\n\n## Results\n\n{BEGIN}\n{END}\n"
        if BEGIN not in body:
            body = body.rstrip() + f"\n\n## Results\n\n{BEGIN}\n{END}\n"
        head, rest = body.split(BEGIN, 1)
        tail = rest.split(END, 1)[1]
        new = head + table(cell, result) + tail
        if new != body:
            readme.write_text(new)
            written.append(readme)
    return written


def timing_table() -> str:
    """Seconds per stage per cell (build/timing, the last run of each stage that did work)."""
    rows = {}
    files = flow.BUILD / "timing" / "pytest_files.json"
    for path in sorted((flow.BUILD / "timing").glob("*.json")):
        if path != files:
            rows[path.stem] = json.loads(path.read_text())
    stages = sorted({s for r in rows.values() for s in r})
    out = ["| cell | " + " | ".join(stages) + " |", "|---" * (len(stages) + 1) + "|"]
    for name, r in rows.items():
        out.append(f"| {name} | " + " | ".join(f"{r.get(s, 0):g}" for s in stages) + " |")
    if files.is_file():   # the last pytest session: wall seconds per test file
        out += ["", "| test file (pytest stage) | seconds |", "|---|---|"]
        out += [f"| {name} | {secs:g} |" for name, secs in json.loads(files.read_text()).items()]
    return "\n".join(out)
