"""Sign-off STA of a routed block at each corner of its spec (blocks/<block>/spec.yaml): OpenRCX
extracts the routed database with the corner's RC rules (sky130A's calibre-derived OpenRCX rules)
into a SPEF, and OpenSTA times the routed netlist with the corner's Liberty, the SDC the flow ended
with (6_final.sdc) and that SPEF, clock propagated.

Each corner's decks are written to build/blocks/<block>/signoff/sta/ so that a designer can rerun
them by hand (``openroad -no_init -exit rcx_tt.tcl``, ``sta -no_splash -exit sta_tt.tcl``). What the
run used is read back from what the tools themselves print: the RC rules file from OpenRCX's log
(RCX-0435), the Liberty files from OpenSTA's own library list after linking, the constraints from
the SDC OpenSTA writes from its state (write_sdc). A corner passes with setup and hold slack >= 0,
no max slew, capacitance or fanout violation and every net annotated from the SPEF (a driver pin
with no net, which OpenSTA lists among the unannotated, is listed apart: ``annotation``).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from . import blockspec, routed, tech

MARK = "NUDGE_STA"

RCX_TCL = """# {block}: OpenRCX extraction of the routed block for {corner} sign-off, with sky130A's
# {rc_name} rules. Rerun: openroad -no_init -exit {name}
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rc}
write_spef {spef}
"""

STA_TCL = """# {block}: sign-off STA at {corner} ({libs_short}; RC {rc_name}).
# Rerun: sta -no_splash -exit {name}
{reads}
read_verilog {verilog}
link_design {block}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_parasitic_annotation -report_unannotated
foreach lib [get_libs *] {{ puts "{mark}|liberty|[get_property $lib filename]" }}
puts "{mark}|setup_slack_ns|[worst_slack -max]"
puts "{mark}|hold_slack_ns|[worst_slack -min]"
report_checks -path_delay max -fields {{slew cap}} -digits 4
report_checks -path_delay min -fields {{slew cap}} -digits 4
report_clock_latency
puts "{mark}|limits|begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "{mark}|limits|end"
set_power_activity -input -activity {activity}
report_power -digits 8
write_sdc -no_timestamp {used_sdc}
# every pin's slew, capacitance and fanout (the limits set to 0, after write_sdc has kept the real
# ones): compared with the spec's limits exactly, since OpenSTA's own check passes a capacitance
# within 1 fF of its limit
set_max_transition 0 [current_design]
set_max_capacitance 0 [current_design]
set_max_fanout 0 [current_design]
puts "{mark}|values|begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 6
puts "{mark}|values|end"
puts "{mark}|done"
"""

POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Total")


class StaError(RuntimeError):
    """A tool that failed or wrote nothing: an error, never a verdict."""


def _run(cmd: list[str], cwd: Path, log: Path, guard_s: int = 600) -> str:
    proc = tech.run_tool(cmd, guard_s, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise StaError(f"{Path(cmd[0]).name} exited {proc.returncode}; see {log}")
    return text


def extract(block: str, corner: str, odb: Path, rc: Path, out: Path) -> tuple[Path, Path]:
    """OpenRCX on ``odb`` with the rules ``rc``: (SPEF, the RC rules file OpenRCX says it read)."""
    out.mkdir(parents=True, exist_ok=True)
    spef = out / f"{block}.{corner}.spef"
    spef.unlink(missing_ok=True)
    tcl = out / f"rcx_{corner}.tcl"
    tcl.write_text(RCX_TCL.format(block=block, corner=corner, rc_name=rc.name, name=tcl.name, odb=odb.resolve(),
                                  rc=rc, spef=spef.resolve()))
    log = out / f"rcx_{corner}.log"
    text = _run([tech.require_tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)], out, log)
    read = re.findall(r"RCX-0435\] Reading extraction model file (\S+)", text)
    if not spef.is_file() or spef.stat().st_size == 0 or len(read) != 1:
        raise StaError(f"{block} {corner}: OpenRCX wrote no SPEF or read no rules file; see {log}")
    return spef, Path(read[0])


def parse(text: str) -> dict:
    """The figures of one STA log; StaError when the run did not reach its end."""
    if f"{MARK}|done" not in text:
        raise StaError("OpenSTA stopped before the end of its deck")
    res: dict = {"liberty": [], "limit_violations": 0}
    for line in text.splitlines():
        if line.startswith(MARK + "|") and line.count("|") >= 2:
            _, key, value = line.split("|", 2)
            if key == "liberty":
                res["liberty"].append(value)
            elif key.endswith("_ns"):
                # no path (nothing constrained) reads as a huge number or none: not a pass
                if not re.fullmatch(r"-?[\d.eE+-]+", value) or abs(float(value)) > 1e6:
                    raise StaError(f"OpenSTA gave no {key} ({value!r}): nothing timed")
                res[key] = float(value)
    res["limit_violations"], res["limit_table"] = _limit_rows(_section(text, "limits"))
    # the largest slew (ns), capacitance (pF) and fanout of any pin: {check: [pin, value]}
    res["worst"] = {}
    for check, pin, _limit, value in _limit_rows(_section(text, "values"))[1]:
        if check not in res["worst"] or value > res["worst"][check][1]:
            res["worst"][check] = [pin, value]
    # report_parasitic_annotation -report_unannotated: each count, then the pins one a line
    res["unannotated_pins"], res["partially_unannotated_pins"] = [], []
    for key, pattern in (("unannotated_pins", r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)"),
                         ("partially_unannotated_pins", r"Found (\d+) partially unannotated drivers\.\n((?: \S+\n)*)")):
        m = re.search(pattern, text)
        if not m:
            raise StaError("OpenSTA printed no parasitic annotation report")
        pins = m.group(2).split()
        if len(pins) != int(m.group(1)):
            raise StaError(f"OpenSTA counted {m.group(1)} for {key} and listed {len(pins)}")
        res[key] = pins
    res["power_w"] = {}
    power = text[text.find("Power (Watts)"):] if "Power (Watts)" in text else ""
    num = r"(-?\d+\.\d+e[-+]\d+)"
    for group in POWER_GROUPS:
        m = re.search(rf"^{group}\s+{num}\s+{num}\s+{num}\s+{num}", power, re.M)
        if not m:
            raise StaError(f"OpenSTA printed no {group} power")
        res["power_w"][group] = {"internal": float(m.group(1)), "switching": float(m.group(2)),
                                 "leakage": float(m.group(3)), "total": float(m.group(4))}
    lat = re.search(r"^\s*(\S+)\s+(\S+)\s+latency\s*$", text, re.M)
    if lat:
        res["clock_latency_ns"] = {"min": float(lat.group(1)), "max": float(lat.group(2))}
    return res


def _section(text: str, name: str) -> str:
    begin, end = f"{MARK}|{name}|begin", f"{MARK}|{name}|end"
    if begin not in text or end not in text:
        raise StaError(f"OpenSTA's log has no {name} section")
    return text.split(begin, 1)[1].split(end, 1)[0]


def _limit_rows(section: str) -> tuple[int, list[tuple[str, str, float, float]]]:
    """(violations, [(check, pin, limit, value)]) of a report_check_types -violators listing."""
    rows, check = [], None
    for line in section.splitlines():
        head = re.fullmatch(r"max (slew|fanout|capacitance)", line.strip())
        if head:
            check = head.group(1)
            continue
        m = re.match(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+.*\(VIOLATED\)", line)
        if m and check:
            rows.append((check, m.group(1), float(m.group(2)), float(m.group(3))))
    return len(re.findall(r"\(VIOLATED\)", section)), rows


def run_corner(block: str, corner: str, pair: dict, verilog: Path, sdc: Path, odb: Path, out: Path,
               activity: float, limits: dict) -> dict:
    """Extract and time one corner; the figures, what it used, and its verdict."""
    spef, rc_read = extract(block, corner, odb, blockspec.rc_file(pair), out)
    res = time_corner(block, corner, blockspec.liberty_files(pair), verilog, sdc, spef, out, activity, limits,
                      pair["rc"])
    res["rc"] = str(rc_read)
    return res


def time_corner(block: str, corner: str, libs: list[Path], verilog: Path, sdc: Path, spef: Path, out: Path,
                activity: float, limits: dict, rc_name: str = "") -> dict:
    """OpenSTA on the routed netlist with ``libs``, ``sdc`` and ``spef`` (deck and log in ``out``)."""
    out.mkdir(parents=True, exist_ok=True)
    used_sdc = out / f"sta_{corner}.used.sdc"
    used_sdc.unlink(missing_ok=True)
    tcl = out / f"sta_{corner}.tcl"
    tcl.write_text(STA_TCL.format(
        block=block, corner=corner, libs_short=", ".join(p.stem for p in libs), rc_name=rc_name or spef.name,
        name=tcl.name, reads="\n".join(f"read_liberty {p}" for p in libs), verilog=verilog.resolve(),
        sdc=sdc.resolve(), spef=spef.resolve(), mark=MARK, activity=activity, used_sdc=used_sdc.resolve()))
    log = out / f"sta_{corner}.log"
    res = parse(_run([tech.require_tool("sta"), "-no_splash", "-exit", str(tcl)], out, log))
    if not used_sdc.is_file():
        raise StaError(f"{block} {corner}: OpenSTA wrote no SDC; see {log}")
    res.update({"spef": str(spef), "log": str(log), "used_sdc": str(used_sdc), "sdc": str(sdc)})
    annotation(res, routed.read(verilog.read_text(), block))
    res["over_limits"] = over_limits(res, limits)
    res["pass"] = verdict(res, limits)
    return res


def annotation(res: dict, instances: list) -> None:
    """OpenSTA counts a driver pin with no net among the unannotated ones (a tie cell's unused
    output, the clock tree's dummy load's output): there is no net there to annotate. Such a pin,
    written with no net in the netlist OpenSTA read, is listed apart (``open_driver_pins``); every
    other unannotated pin, one of a name the netlist does not hold included, and every partially
    annotated one counts (``unannotated_drivers``, which must be 0)."""
    known = {p: routed.connected(instances, p) for p in res["unannotated_pins"]}
    res["open_driver_pins"] = sorted(p for p, c in known.items() if c is False)
    res["unannotated_drivers"] = (sum(1 for c in known.values() if c is not False)
                                  + len(res["partially_unannotated_pins"]))


LIMIT_OF = {"slew": "max_transition_ns", "capacitance": "max_capacitance_pf", "fanout": "max_fanout"}


def over_limits(res: dict, limits: dict) -> list[str]:
    """Each check whose largest value exceeds the spec's limit (exactly, no tolerance)."""
    return [f"{check} {res['worst'][check][1]} at {res['worst'][check][0]} > {limits[key]}"
            for check, key in LIMIT_OF.items() if check in res["worst"] and res["worst"][check][1] > limits[key]]


def verdict(res: dict, limits: dict) -> bool:
    """Setup and hold slack not negative, no limit violated (OpenSTA's check, with the Liberty's
    pin limits, and ours against the spec's ``limits``), every driver annotated."""
    return (res["setup_slack_ns"] >= 0 and res["hold_slack_ns"] >= 0 and res["limit_violations"] == 0
            and not over_limits(res, limits) and res["unannotated_drivers"] == 0)


def run_all(block: str, data: dict, verilog: Path, sdc: Path, odb: Path, out: Path) -> dict:
    return {corner: run_corner(block, corner, pair, verilog, sdc, odb, out, data["power"]["input_activity"],
                               data["limits"])
            for corner, pair in data["signoff"].items()}
