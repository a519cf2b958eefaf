"""The blocks' READMEs from their runs: blocks/<block>/README.md (spec, results, runtime of each
step) and the side-by-side table in blocks/README.md (the cost of flagging against counter4_kit).

Written by ``python -m nudgeflops block-report`` from build/blocks/<block>/results.json; the
figures are the run's (tests/test_blocks.py checks the committed tables against this session's
runs, runtimes aside).
"""
from __future__ import annotations

import json
import re

from . import blocks, blockspec, files

REFERENCE = "counter4_kit"
BEGIN, END = "<!-- results: python -m nudgeflops block-report -->", "<!-- end of results -->"
FLAG_STATUS = "not measured yet: the flag proof in the routed counter is issue 22 (reports/unmet.md)"
SIGNOFF_STEPS = ("export", "pins", "magic_drc", "klayout_drc", "extract", "lvs", "sta")


def load(block: str) -> dict:
    path = blocks.BUILD / block / "results.json"
    if not path.is_file():
        raise blocks.BlockError(f"{block}: no results ({path}); run python -m nudgeflops block {block}")
    return json.loads(path.read_text())


def _uw(w: float) -> str:
    return f"{w * 1e6:.2f}"


def std_area_um2(r: dict) -> float:
    """Area of the cells that do the work: flops, logic and clock buffers (no tap, fill or tie)."""
    return round(sum(a for k, a in r["cell_area_um2"].items() if k.split()[-1] in ("flop", "logic", "buffer")), 2)


def flop_area_um2(r: dict) -> float:
    return round(sum(a for k, a in r["cell_area_um2"].items() if k.endswith(" flop")), 2)


def figures(r: dict) -> dict[str, str]:
    """The committed figures of one run, as the tables print them (runtimes excluded)."""
    rv = r["route_violations"]
    out = {"die_um2": f"{r['die_area_um2']:.1f}", "core_um2": f"{r['core_area_um2']:.2f}",
           "std_area_um2": f"{std_area_um2(r):.2f}", "flop_area_um2": f"{flop_area_um2(r):.2f}",
           "wirelength_um": str(rv["wirelength_um"]),
           "iterations": ", ".join(map(str, rv["by_iteration"])),
           "magic_drc": str(r["magic_drc"]["total"]), "klayout_drc": str(r["klayout_drc"]["total"]),
           "lvs": "unique match" if r["lvs"]["match"] else "MISMATCH"}
    for corner in ("tt", "ss"):
        s = r["sta"][corner]
        out[f"{corner}_setup_ns"] = f"{s['setup_slack_ns']:.3f}"
        out[f"{corner}_hold_ns"] = f"{s['hold_slack_ns']:.3f}"
    for group in ("Clock", "Sequential", "Total"):
        out[f"tt_{group.lower()}_uw"] = _uw(r["sta"]["tt"]["power_w"][group]["total"])
    return out


def _spec_table(data: dict) -> list[str]:
    c, io, d, lim = data["clock"], data["io"], data["derates"], data["limits"]
    derates = "none" if d == "none" else f"early {d['early']}, late {d['late']} (cell and net delays)"
    rows = [("clock", f"`{c['port']}`, {c['period_ns']} ns, propagated at sign-off"),
            ("input delay", f"{io['input_delay_ns']} ns on every input but the clock (max and min)"),
            ("output delay", f"{io['output_delay_ns']} ns on every output (max and min)"),
            ("input transition / output load", f"{io['input_transition_ns']} ns / {io['output_load_pf']} pF"),
            ("derates (set_timing_derate)", derates),
            ("limits", f"max transition {lim['max_transition_ns']} ns, max capacitance {lim['max_capacitance_pf']} pF, "
                       f"max fanout {lim['max_fanout']}")]
    for corner, pair in data["signoff"].items():
        rows.append((f"sign-off {corner}", f"{', '.join(pair['liberty'])}; RC `{pair['rc']}`"))
    rows.append(("power activity", f"inputs {data['power']['input_activity']} (set_power_activity -input); "
                                   "the clock toggles twice a period"))
    return ["| what | value |", "|---|---|"] + [f"| {a} | {b} |" for a, b in rows]


def block_results(r: dict) -> list[str]:
    f = figures(r)
    kinds = ", ".join(f"{n} {k}" for k, n in r["kinds"].items())
    masters = ", ".join(f"{n} x {m}" for m, n in r["masters"].items()
                        if not re.search(r"__(tap|fill|decap)", m))
    layers = ", ".join(f"{k} {v}" for k, v in r["route_violations"]["wirelength_by_layer_um"].items() if v)
    lines = [BEGIN, "",
             "| figure | value |", "|---|---|",
             f"| die / core area | {f['die_um2']} um2 / {f['core_um2']} um2 |",
             f"| cell area (flops, logic, clock buffers) | {f['std_area_um2']} um2, of it flops {f['flop_area_um2']} um2 |",
             f"| cells by kind | {kinds} |",
             f"| cells that work | {masters} |",
             f"| routed wirelength | {f['wirelength_um']} um ({layers}) |",
             f"| detailed route: violations after each iteration | {f['iterations']} |",
             f"| Magic DRC / KLayout DRC / LVS | {f['magic_drc']} / {f['klayout_drc']} / {f['lvs']} |",
             f"| setup slack tt / ss | {f['tt_setup_ns']} ns / {f['ss_setup_ns']} ns |",
             f"| hold slack tt / ss | {f['tt_hold_ns']} ns / {f['ss_hold_ns']} ns |",
             f"| power at tt (report_power): clock tree / flops / total | {f['tt_clock_uw']} / {f['tt_sequential_uw']} / "
             f"{f['tt_total_uw']} uW |",
             f"| FLAG | {FLAG_STATUS if 'FLAG' in r['ports']['outputs'] else 'no FLAG (no flagging flop)'} |"]
    if blockspec.required_cells(blockspec.load(r["block"])):
        ours = ", ".join(f"{n} x {m}" for m, n in r["instances"].items() if m.startswith("nudge_sc__"))
        missing = ", ".join(r["cells_missing"]) or "none"
        lines.append(f"| cells of the library in the routed netlist (require_cells) | {ours}; missing: {missing} |")
    lines += ["",
             f"Runtime of each step (s), NUM_CORES={r['cores']}, one block at a time on 2 cores:",
             "",
             "| " + " | ".join(list(blocks.ORFS_STEPS) + list(SIGNOFF_STEPS) + ["total"]) + " |",
             "|" + "---|" * (len(blocks.ORFS_STEPS) + len(SIGNOFF_STEPS) + 1),
             "| " + " | ".join([str(r["seconds"]["orfs"].get(s, "")) for s in blocks.ORFS_STEPS] +
                               [str(r["seconds"].get(s, "")) for s in SIGNOFF_STEPS] + [str(r["seconds"]["total"])]) + " |",
             "", END]
    return lines


def block_readme(block: str, r: dict) -> str:
    data = blockspec.load(block)
    lines = [f"# {block}", "", data["description"].strip(), "",
             f"`python -m nudgeflops block {block}` (or `make blocks`) places and routes it with ORFS (sky130hd) "
             f"into build/blocks/{block}/ and signs it off (blocks/README.md); `make test` does the same, cached "
             "by the hash of every input.", "",
             f"Files: `{block}.v` (the design), `config.mk` (ORFS; includes ../nudge_sc.mk), `spec.yaml` (the "
             "sign-off spec), `constraint.sdc` (written from spec.yaml by `python -m nudgeflops sdc`).", "",
             "## Sign-off spec (spec.yaml)", ""] + _spec_table(data) + ["", "## Results", ""] + block_results(r)
    return "\n".join(lines) + "\n"


def side_by_side(runs: dict[str, dict]) -> list[str]:
    ref = figures(runs[REFERENCE])
    order = [b for b in ("counter4", "counter4_td", "counter4_dff", "counter4_mix") if b in runs] + [REFERENCE]

    def rel(b: str, key: str) -> str:
        v, r0 = float(figures(runs[b])[key]), float(ref[key])
        return f"{v:g}" if b == REFERENCE else f"{v:g} ({(v / r0 - 1) * 100:+.0f} %)"

    lines = [BEGIN, "",
             "| block | flop | cell area um2 (flops, logic, clock) | flop area um2 | wirelength um | route iterations | "
             "setup slack tt / ss ns | hold slack tt / ss ns | clock tree uW | flops uW | total uW |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for b in order:
        f, r = figures(runs[b]), runs[b]
        flop = ", ".join(m for m in r["masters"] if re.search(r"__(dff|dfxtp)", m))
        lines.append(f"| {b} | {flop} | {rel(b, 'std_area_um2')} | {rel(b, 'flop_area_um2')} | {rel(b, 'wirelength_um')} | "
                     f"{f['iterations']} | {f['tt_setup_ns']} / {f['ss_setup_ns']} | {f['tt_hold_ns']} / {f['ss_hold_ns']} | "
                     f"{rel(b, 'tt_clock_uw')} | {rel(b, 'tt_sequential_uw')} | {rel(b, 'tt_total_uw')} |")
    data = blockspec.load(REFERENCE)
    act, mhz = data["power"]["input_activity"], 1000.0 / data["clock"]["period_ns"]
    lines += ["", f"Percentages against {REFERENCE}. Power at tt from OpenSTA's `report_power` on the routed netlist "
              f"and SPEF: inputs at activity {act} (`set_power_activity -input -activity {act}`), the clock at {mhz:g} MHz "
              "toggling twice a period; 'clock tree' is its Clock group (CTS's buffers and the clock net they "
              "drive), 'flops' its Sequential group (the flops' internal power, their CLK pins' included).", "", END]
    return lines


def _replace(text: str, lines: list[str]) -> str:
    if BEGIN not in text or END not in text:
        raise blocks.BlockError(f"blocks/README.md has no '{BEGIN}' ... '{END}' section")
    a, b = text.index(BEGIN), text.index(END) + len(END)
    return text[:a] + "\n".join(lines) + text[b:]


def write_all() -> list[str]:
    runs = {b: load(b) for b in blocks.names()}
    written = []
    for b, r in runs.items():
        if files.write_if_changed(blocks.BLOCKS / b / "README.md", block_readme(b, r)):
            written.append(f"blocks/{b}/README.md")
    top = blocks.BLOCKS / "README.md"
    if files.write_if_changed(top, _replace(top.read_text(), side_by_side(runs))):
        written.append("blocks/README.md")
    return written
