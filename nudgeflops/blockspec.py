"""A block's sign-off spec (blocks/<block>/spec.yaml): its clock, input and output budgets, the
derates, the design-rule limits and the corner-RC pairs of sign-off STA.

constraint.sdc is written from the spec (``python -m nudgeflops sdc``; committed, and a test checks
it is what the spec writes). After a run, ``used()`` reads back what the flow actually used: the
SDC OpenROAD wrote at the end of the flow (6_final.sdc), the SDC OpenSTA wrote at sign-off from its
own state, and the Liberty and RC files named in the sign-off logs. ``compare()`` lists every
difference from the spec; one is a failure.
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

from . import spec, tech

BLOCKS = spec.ROOT / "blocks"
KEYS = {"block", "description", "clock", "io", "derates", "limits", "signoff", "power"}
CLOCK_KEYS = {"port", "name", "period_ns", "propagated"}
IO_KEYS = {"input_delay_ns", "output_delay_ns", "input_transition_ns", "output_load_pf"}
DERATE_KEYS = {"early", "late"}
LIMIT_KEYS = {"max_transition_ns", "max_capacitance_pf", "max_fanout"}
CORNER_KEYS = {"liberty", "rc"}
POWER_KEYS = {"input_activity"}
# the SDC's numbers are compared to this (ns, pF): far below a 1 ps change, above write_sdc's
# rounding to 4 decimals of an exact spec value
EXACT = 1e-6


def _need(d, keys: set[str], where: str, path: Path, optional: set[str] = frozenset()) -> None:
    if not isinstance(d, dict):
        raise spec.SpecError(f"{path}: {where} must be a mapping")
    unknown = set(d) - keys
    missing = keys - optional - set(d)
    if unknown:
        raise spec.SpecError(f"{path}: {where}: unknown key(s) {', '.join(sorted(unknown))}")
    if missing:
        raise spec.SpecError(f"{path}: {where}: missing key(s) {', '.join(sorted(missing))}")


def _positive(value, what: str, path: Path) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise spec.SpecError(f"{path}: {what} must be a positive number, not {value!r}")
    return float(value)


def load(block: str, folder: Path | None = None) -> dict:
    """blocks/<block>/spec.yaml, checked: every key known, every value of the right kind, every
    named Liberty and RC file present."""
    path = (folder or BLOCKS / block) / "spec.yaml"
    if not path.is_file():
        raise spec.SpecError(f"{path}: missing (every block states its sign-off spec)")
    data = yaml.safe_load(path.read_text())
    _need(data, KEYS, "top level", path, optional={"description"})
    if data["block"] != block:
        raise spec.SpecError(f"{path}: block {data['block']!r} is not the folder's name {block!r}")
    _need(data["clock"], CLOCK_KEYS, "clock", path)
    _positive(data["clock"]["period_ns"], "clock.period_ns", path)
    if data["clock"]["propagated"] is not True:
        raise spec.SpecError(f"{path}: clock.propagated: sign-off uses the routed clock tree (true)")
    _need(data["io"], IO_KEYS, "io", path)
    for k in IO_KEYS:
        _positive(data["io"][k], f"io.{k}", path)
    if data["derates"] != "none":
        _need(data["derates"], DERATE_KEYS, "derates (a mapping early/late, or none)", path)
        early, late = (_positive(data["derates"][k], f"derates.{k}", path) for k in ("early", "late"))
        if not early <= 1.0 <= late:
            raise spec.SpecError(f"{path}: derates: early {early} must be <= 1 and late {late} >= 1")
    _need(data["limits"], LIMIT_KEYS, "limits", path)
    for k in LIMIT_KEYS:
        _positive(data["limits"][k], f"limits.{k}", path)
    corners = data["signoff"]
    if not isinstance(corners, dict) or set(corners) != {"tt", "ss"}:
        raise spec.SpecError(f"{path}: signoff: the corners are tt and ss (each: liberty, rc)")
    for corner, pair in corners.items():
        _need(pair, CORNER_KEYS, f"signoff.{corner}", path)
        for lib in liberty_files(pair):
            if not lib.is_file():
                raise spec.SpecError(f"{path}: signoff.{corner}: no Liberty {lib}")
        if not rc_file(pair).is_file():
            raise spec.SpecError(f"{path}: signoff.{corner}: no RC rules {rc_file(pair)}")
    _need(data["power"], POWER_KEYS, "power", path)
    act = data["power"]["input_activity"]
    if not isinstance(act, (int, float)) or not 0 <= act <= 1:
        raise spec.SpecError(f"{path}: power.input_activity must be within 0..1")
    return data


def liberty_files(pair: dict) -> list[Path]:
    """A corner's Liberty names as files: the kit's sky130_fd_sc_hd__<corner> from the kit, ours
    (nudge_sc__<corner>) from lib/."""
    out = []
    for name in pair["liberty"]:
        if name.startswith("sky130_fd_sc_hd__"):
            out.append(tech.kit("libs.ref", "sky130_fd_sc_hd", "lib", f"{name}.lib"))
        elif name.startswith("nudge_sc__"):
            out.append(spec.ROOT / "lib" / f"{name}.lib")
        else:
            raise spec.SpecError(f"signoff Liberty {name!r}: neither sky130_fd_sc_hd__* nor nudge_sc__*")
    return out


def rc_file(pair: dict) -> Path:
    """sky130A's OpenRCX rules, from the calibre rules files (../shared/FACTS.md)."""
    return tech.kit("libs.tech", "openlane", pair["rc"])


# --- the SDC written from the spec ------------------------------------------------------------
def _f(value: float) -> str:
    return f"{value:.4f}"


def sdc_text(data: dict) -> str:
    c, io, lim = data["clock"], data["io"], data["limits"]
    lines = [f"# {data['block']}: written from blocks/{data['block']}/spec.yaml by `python -m nudgeflops sdc`;",
             "# edit the spec and rerun (tests/test_blocks.py fails when the two differ).",
             f"current_design {data['block']}",
             f"create_clock -name {c['name']} -period {_f(c['period_ns'])} [get_ports {c['port']}]",
             f"set non_clk_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports {c['port']}]]",
             f"set_input_delay {_f(io['input_delay_ns'])} -clock {c['name']} $non_clk_inputs",
             f"set_output_delay {_f(io['output_delay_ns'])} -clock {c['name']} [all_outputs]",
             f"set_input_transition {_f(io['input_transition_ns'])} [all_inputs]",
             f"set_load {_f(io['output_load_pf'])} [all_outputs]"]
    if data["derates"] != "none":
        lines += [f"set_timing_derate -early {_f(data['derates']['early'])}",
                  f"set_timing_derate -late {_f(data['derates']['late'])}"]
    lines += [f"set_max_transition {_f(lim['max_transition_ns'])} [current_design]",
              f"set_max_capacitance {_f(lim['max_capacitance_pf'])} [current_design]",
              f"set_max_fanout {lim['max_fanout']} [current_design]"]
    return "\n".join(lines) + "\n"


def sdc_path(block: str) -> Path:
    return BLOCKS / block / "constraint.sdc"


# --- reading back an SDC as OpenSTA/OpenROAD write it (write_sdc) ------------------------------
_NUM = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def _ports(text: str) -> list[str]:
    """Port names of [get_ports {a b}] / [get_ports a]."""
    m = re.search(r"\[get_ports\s+\{([^}]*)\}\]|\[get_ports\s+([^\]]+)\]", text)
    return (m.group(1) or m.group(2)).split() if m else []


def read_sdc(text: str) -> dict:
    """The constraints an SDC holds, in the spec's terms. Reads what write_sdc writes (one command
    a line, values per port) and our own constraint.sdc (values on port lists): per port values are
    kept per port so that a port with another value shows."""
    out: dict = {"clocks": {}, "propagated": set(), "input_delay": {}, "output_delay": {},
                 "input_transition": {}, "load": {}, "derates": {}, "limits": {}}
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        cmd = line.split()[0]
        if cmd == "create_clock":
            name = re.search(r"-name\s+(\S+)", line).group(1)
            period = float(re.search(r"-period\s+" + _NUM, line).group(1))
            out["clocks"][name] = {"period_ns": period, "ports": _ports(line)}
        elif cmd == "set_propagated_clock":
            m = re.search(r"get_clocks\s+\{?([^}\]]+)\}?\]", line)
            out["propagated"].update(m.group(1).split() if m else ["(all)"])
        elif cmd in ("set_input_delay", "set_output_delay"):
            value = float(re.search(r"^\S+\s+" + _NUM, line).group(1))
            kind = "input_delay" if cmd == "set_input_delay" else "output_delay"
            sense = "max" if "-max" in line.split() else "min" if "-min" in line.split() else "both"
            for p in _ports(line) or ["(list)"]:
                out[kind].setdefault(p, {})[sense] = value
        elif cmd == "set_input_transition":
            value = float(re.search(r"^\S+\s+" + _NUM, line).group(1))
            for p in _ports(line) or ["(list)"]:
                out["input_transition"][p] = value
        elif cmd == "set_load":
            value = float(re.search(_NUM + r"\s+\[", line).group(1))
            for p in _ports(line) or ["(list)"]:
                out["load"][p] = value
        elif cmd == "set_timing_derate":
            m = re.search(r"-(early|late)\s+" + _NUM + r"\s*$", line)
            if not m or len(line.split()) != 3:   # any other form (per cell, per net, data only)
                out["derates"].setdefault("other", []).append(line)
            else:
                out["derates"][m.group(1)] = float(m.group(2))
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            value = float(re.search(r"^\S+\s+" + _NUM, line).group(1))
            if "[current_design]" not in line:
                out["limits"].setdefault("other", []).append(line)
            else:
                out["limits"][cmd[4:]] = value
    return out


def compare(data: dict, used: dict, ports: dict[str, list[str]] | None = None,
            require_propagated: bool = False) -> list[str]:
    """Every difference between the spec and an SDC read back by read_sdc (an empty list: they
    agree). ``ports``: {"inputs": [...], "outputs": [...]} of the routed block, to check that every
    port carries its value (write_sdc writes one line a port). ``require_propagated``: the SDC of
    sign-off STA, which times the routed clock tree."""
    diffs = []
    c, io = data["clock"], data["io"]

    def same(a, b) -> bool:
        return a is not None and b is not None and abs(a - b) <= EXACT

    clocks = used["clocks"]
    if set(clocks) != {c["name"]}:
        diffs.append(f"clocks {sorted(clocks)} instead of {c['name']}")
    got = clocks.get(c["name"], {})
    if not same(got.get("period_ns"), c["period_ns"]):
        diffs.append(f"clock period {got.get('period_ns')} ns instead of {c['period_ns']} ns")
    if got and got.get("ports") != [c["port"]]:
        diffs.append(f"clock on {got.get('ports')} instead of [{c['port']}]")
    if require_propagated and c["name"] not in used["propagated"]:
        diffs.append("clock not propagated")
    inputs = ports["inputs"] if ports else None
    outputs = ports["outputs"] if ports else None
    data_inputs = [p for p in inputs if p != c["port"]] if inputs is not None else None
    # delays are kept per sense (rise/fall, min/max), transitions and loads once a port
    for kind, want, expect in (("input_delay", io["input_delay_ns"], data_inputs),
                               ("output_delay", io["output_delay_ns"], outputs),
                               ("input_transition", io["input_transition_ns"], inputs),
                               ("load", io["output_load_pf"], outputs)):
        table = used[kind]
        if expect is not None and sorted(table) != sorted(expect):
            diffs.append(f"{kind} on {sorted(table)} instead of {sorted(expect)}")
        if not table:
            diffs.append(f"no {kind}")
        for p, got_v in table.items():
            for sense, v in (got_v.items() if isinstance(got_v, dict) else [(None, got_v)]):
                if not same(v, want):
                    what = f"{kind} {sense}" if sense is not None else kind
                    diffs.append(f"{what} of {p}: {v} instead of {want}")
    want_derates = {} if data["derates"] == "none" else {k: float(v) for k, v in data["derates"].items()}
    got_derates = used["derates"]
    if set(got_derates) != set(want_derates) or any(not same(got_derates[k], v) for k, v in want_derates.items()):
        diffs.append(f"derates {got_derates or 'none'} instead of {want_derates or 'none'}")
    lim = data["limits"]
    want_limits = {"max_transition": lim["max_transition_ns"], "max_capacitance": lim["max_capacitance_pf"],
                   "max_fanout": lim["max_fanout"]}
    got_limits = used["limits"]
    if set(got_limits) != set(want_limits) or any(not same(got_limits[k], v) for k, v in want_limits.items()):
        diffs.append(f"limits {got_limits} instead of {want_limits}")
    return diffs


def compare_corners(data: dict, used: dict[str, dict]) -> list[str]:
    """The corner-RC pairs of a sign-off run ({corner: {"liberty": [paths], "rc": path}}, read from
    its logs) against the spec's."""
    diffs = []
    if set(used) != set(data["signoff"]):
        diffs.append(f"sign-off corners {sorted(used)} instead of {sorted(data['signoff'])}")
    for corner, pair in data["signoff"].items():
        got = used.get(corner)
        if not got:
            continue
        want_libs = [str(p) for p in liberty_files(pair)]
        if [str(p) for p in got["liberty"]] != want_libs:
            diffs.append(f"{corner}: Liberty {got['liberty']} instead of {want_libs}")
        if str(got["rc"]) != str(rc_file(pair)):
            diffs.append(f"{corner}: RC {got['rc']} instead of {rc_file(pair)}")
    return diffs
