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
KEYS = {"block", "description", "clock", "io", "derates", "limits", "signoff", "power", "require_cells"}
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
    _need(data, KEYS, "top level", path, optional={"description", "require_cells"})
    required_cells(data, path)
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


def required_cells(data: dict, path: Path | None = None) -> list[str]:
    """The cells of ours the routed block must hold at least one instance of: `require_cells:
    library` is every cell of the library (spec.all_cells()), a list names them; none if absent."""
    want = data.get("require_cells")
    known = [c.name for c in spec.all_cells()]
    if want is None:
        return []
    if want == "library":
        return known
    if not isinstance(want, list) or not want or any(c not in known for c in want):
        raise spec.SpecError(f"{path or data.get('block')}: require_cells: `library` or a list of the "
                             f"library's cells ({', '.join(known)}), not {want!r}")
    return list(want)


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
_NUMBER = re.compile(_NUM + r"$")


class SdcError(ValueError):
    """An SDC line the reader cannot take: a command that is not SDC, or one it cannot parse.
    Never read as a constraint met."""


# The commands of SDC 2.1 (Synopsys Design Constraints, the command list of its manual) that the
# spec does not state. Each one in a file is a difference from the spec (a timing exception, an
# uncertainty, a case analysis ... changes what sign-off times), never passed over.
SDC_OTHER = {
    "create_generated_clock", "create_voltage_area", "current_instance", "group_path", "sdc_version",
    "set_case_analysis", "set_clock_gating_check", "set_clock_groups", "set_clock_latency",
    "set_clock_sense", "set_clock_transition", "set_clock_uncertainty", "set_data_check",
    "set_disable_timing", "set_drive", "set_driving_cell", "set_false_path", "set_fanout_load",
    "set_hierarchy_separator", "set_ideal_latency", "set_ideal_network", "set_ideal_transition",
    "set_level_shifter_strategy", "set_level_shifter_threshold", "set_logic_dc", "set_logic_one",
    "set_logic_zero", "set_max_area", "set_max_delay", "set_max_dynamic_power", "set_max_leakage_power",
    "set_max_time_borrow", "set_min_capacitance", "set_min_delay", "set_min_porosity",
    "set_min_pulse_width", "set_multicycle_path", "set_operating_conditions", "set_port_fanout_number",
    "set_resistance", "set_sense", "set_units", "set_voltage", "set_wire_load_min_block_size",
    "set_wire_load_mode", "set_wire_load_model", "set_wire_load_selection_group",
}
# the commands the spec states, with the options of the form the spec's SDC and write_sdc use
# (option: takes a value); any other option makes the line a difference
SDC_READ = {
    "current_design": {},
    "create_clock": {"-name": True, "-period": True},
    "set_propagated_clock": {},
    "set_input_delay": {"-clock": True, "-add_delay": False, "-max": False, "-min": False},
    "set_output_delay": {"-clock": True, "-add_delay": False, "-max": False, "-min": False},
    "set_input_transition": {},
    "set_load": {"-pin_load": False},
    "set_timing_derate": {"-early": False, "-late": False},
    "set_max_transition": {},
    "set_max_capacitance": {},
    "set_max_fanout": {},
}


def _words(line: str) -> list[str]:
    """Tcl words of one command: white space splits them outside [...] and {...}."""
    words, cur, depth = [], "", []
    for ch in line:
        if ch in "[{":
            depth.append(ch)
        elif ch in "]}":
            if not depth or {"[": "]", "{": "}"}[depth.pop()] != ch:
                raise SdcError(f"unbalanced {ch!r} in: {line}")
        if ch.isspace() and not depth:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if depth:
        raise SdcError(f"unclosed {depth[-1]!r} in: {line}")
    return words + ([cur] if cur else [])


def _ports(word: str) -> list[str]:
    """Port names of [get_ports {a b}] / [get_ports a]; other objects ([all_outputs], $var) are
    kept as '(list)'."""
    m = re.fullmatch(r"\[get_ports\s+\{([^}]*)\}\]|\[get_ports\s+([^\]]+)\]", word)
    return (m.group(1) or m.group(2)).split() if m else ["(list)"]


def _clock(word: str) -> str:
    m = re.fullmatch(r"\[get_clocks\s+\{?([^}\]]+?)\}?\]", word)
    return m.group(1).strip() if m else word


def _number(word: str, line: str) -> float:
    if not _NUMBER.match(word):
        raise SdcError(f"not a number ({word!r}) in: {line}")
    return float(word)


def commands(text: str) -> list[str]:
    """The commands of an SDC file, one a string (comments dropped, continued lines joined)."""
    out, cur = [], ""
    for raw in text.splitlines():
        line = raw.strip()
        if not cur and (not line or line.startswith("#")):
            continue
        if line.endswith("\\"):
            cur += line[:-1] + " "
            continue
        out.append((cur + line).strip())
        cur = ""
    if cur:
        raise SdcError(f"the file ends inside a continued line: {cur}")
    return [c for c in out if c]


def read_sdc(text: str) -> dict:
    """The constraints an SDC holds, in the spec's terms. Reads what write_sdc writes (one command
    a line, values per port) and our own constraint.sdc (values on port lists): per port values are
    kept per port so that a port with another value shows. A command of SDC that the spec does not
    state, or an option outside the spec's form, is kept in "other" (compare() lists each as a
    difference); a command that is not SDC, or a line that does not parse, is an SdcError."""
    out: dict = {"design": [], "clocks": {}, "propagated": set(), "input_delay": {}, "output_delay": {},
                 "input_transition": {}, "load": {}, "derates": {}, "limits": {}, "delay_clocks": set(),
                 "other": []}
    for line in commands(text):
        words = _words(line)
        cmd, args = words[0], words[1:]
        if cmd == "set" and len(args) == 2 and re.fullmatch(r"\w+", args[0]):
            continue   # a Tcl variable of our own SDC (the data inputs' list), not a constraint
        if cmd in SDC_OTHER:
            out["other"].append(line)
            continue
        if cmd not in SDC_READ:
            raise SdcError(f"not an SDC command: {line}")
        options, values, k = {}, [], 0
        while k < len(args):
            w = args[k]
            if re.fullmatch(r"-[a-z_]+", w):
                takes = SDC_READ[cmd].get(w)
                if takes is None:
                    options = None
                    break
                options[w] = args[k + 1] if takes and k + 1 < len(args) else True
                k += 2 if takes else 1
            else:
                values.append(w)
                k += 1
        if options is None:
            out["other"].append(line)
            continue
        try:
            if cmd == "current_design":
                (name,) = values
                out["design"].append(name)
            elif cmd == "create_clock":
                (port,) = values
                out["clocks"][options["-name"]] = {"period_ns": _number(options["-period"], line),
                                                   "ports": _ports(port)}
            elif cmd == "set_propagated_clock":
                (clocks,) = values
                m = re.fullmatch(r"\[get_clocks\s+\{?([^}\]]+)\}?\]", clocks)
                out["propagated"].update(m.group(1).split() if m else ["(all)"])
            elif cmd in ("set_input_delay", "set_output_delay"):
                value, port = values
                kind = "input_delay" if cmd == "set_input_delay" else "output_delay"
                sense = "max" if "-max" in options else "min" if "-min" in options else "both"
                out["delay_clocks"].add(_clock(options["-clock"]))
                for p in _ports(port):
                    out[kind].setdefault(p, {})[sense] = _number(value, line)
            elif cmd in ("set_input_transition", "set_load"):
                value, port = values
                for p in _ports(port):
                    out["input_transition" if cmd == "set_input_transition" else "load"][p] = _number(value, line)
            elif cmd == "set_timing_derate":
                (value,) = values
                if len(options) != 1:
                    raise ValueError
                out["derates"][next(iter(options))[1:]] = _number(value, line)
            else:
                value, where = values
                if where != "[current_design]":   # a limit on some pins or clocks only
                    out["other"].append(line)
                else:
                    out["limits"][cmd[4:]] = _number(value, line)
        except (ValueError, KeyError):
            raise SdcError(f"cannot read: {line}") from None
    return out


def compare(data: dict, used: dict, ports: dict[str, list[str]] | None = None,
            require_propagated: bool = False) -> list[str]:
    """Every difference between the spec and an SDC read back by read_sdc (an empty list: they
    agree). ``ports``: {"inputs": [...], "outputs": [...]} of the routed block, to check that every
    port carries its value (write_sdc writes one line a port). ``require_propagated``: the SDC of
    sign-off STA, which times the routed clock tree."""
    diffs = [f"not in the spec: {line}" for line in used["other"]]
    c, io = data["clock"], data["io"]
    if any(d != data["block"] for d in used["design"]):
        diffs.append(f"current_design {used['design']} instead of {data['block']}")
    if used["delay_clocks"] - {c["name"]}:
        diffs.append(f"I/O delays on clock(s) {sorted(used['delay_clocks'])} instead of {c['name']}")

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
