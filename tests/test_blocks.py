"""The counters, placed, routed and signed off (ORFS, Magic and KLayout DRC, netgen LVS, STA at tt
and ss), the flow's constraints read back against each block's spec, and every sign-off gate
failing one step past its limit and passing just inside it."""
import json
import subprocess

import pytest

import blockdamage   # tests/blockdamage.py: the just-past-limit copies
from nudgeflops import blockreport, blocks, blockspec, spec, sta, tech

BLOCKS = ["counter4", "counter4_dff", "counter4_kit", "counter4_mix", "counter4_td"]
# each block's flops: master -> instances
OUR_FLOPS = {"counter4": {"nudge_sc__dffsl_1": 4}, "counter4_td": {"nudge_sc__dfftd_1": 4},
             "counter4_dff": {"nudge_sc__dff_1": 4}, "counter4_kit": {"sky130_fd_sc_hd__dfxtp_1": 4},
             "counter4_mix": {"nudge_sc__dff_1": 1, "nudge_sc__dffsl_1": 1, "nudge_sc__dfftd_1": 1,
                              "nudge_sc__dffcn_1": 1}}
KIT_PHYSICAL = ("sky130_fd_sc_hd__tap", "sky130_fd_sc_hd__fill", "sky130_fd_sc_hd__decap", "sky130_fd_sc_hd__conb")


def _var(block, name):
    cfg = blocks.BLOCKS / block / "config.mk"
    out = subprocess.run(["make", "-s", "-f", "-", "print"], input=f"include {cfg}\nprint:\n\t@echo $({name})\n",
                         capture_output=True, text=True, cwd="/")
    return out.stdout.split()


# --- the block folders ------------------------------------------------------------------------
def test_the_counters_each_have_a_full_folder():
    assert blocks.names() == BLOCKS
    for block in BLOCKS:
        folder = blocks.BLOCKS / block
        for f in (f"{block}.v", "config.mk", "constraint.sdc", "spec.yaml", "README.md"):
            assert (folder / f).is_file(), f"{block}: no {f}"
        assert f"module {block}" in (folder / f"{block}.v").read_text()
        assert all(f in (folder / f"{block}.v").read_text() for f in OUR_FLOPS[block])


def test_block_configs_point_into_this_clone():
    for block in BLOCKS:
        for var in ("VERILOG_FILES", "SDC_FILE"):
            paths = _var(block, var)
            assert paths, f"{block}: {var} empty"
            assert all(p.startswith(str(spec.ROOT) + "/") for p in paths), f"{block}: {var} outside the clone"
        gds = _var(block, "ADDITIONAL_GDS")
        if block == "counter4_kit":   # the reference: none of ours; the platform's tap, fill and tie
            assert gds == [] and _var(block, "ADDITIONAL_LEFS") == [] and _var(block, "ADDITIONAL_LIBS") == []
            assert _var(block, "TAP_CELL_NAME") == [] and _var(block, "FILL_CELLS") == []
            continue
        for var in ("ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS"):
            assert all(p.startswith(str(spec.ROOT) + "/") for p in _var(block, var)), f"{block}: {var}"
        assert {p.rsplit("/", 1)[1][:-4] for p in gds} == {c.name for c in spec.all_cells()}
        # our physical cells and tie, none of the kit's
        assert _var(block, "TAP_CELL_NAME") == ["nudge_sc__tap_1"]
        assert all(c.startswith("nudge_sc__") for c in _var(block, "FILL_CELLS"))
        assert _var(block, "TIEHI_CELL_AND_PORT")[0] == "nudge_sc__conb_1"
        assert _var(block, "TIELO_CELL_AND_PORT")[0] == "nudge_sc__conb_1"


def test_constraint_sdc_is_written_from_the_spec():
    for block in BLOCKS:
        assert blockspec.sdc_path(block).read_text() == blockspec.sdc_text(blockspec.load(block)), \
            f"{block}: constraint.sdc differs from its spec.yaml: run python -m nudgeflops sdc"


def test_a_bad_block_spec_is_one_clear_error(tmp_path):
    good = (blocks.BLOCKS / "counter4" / "spec.yaml").read_text()
    folder = tmp_path / "counter4"
    folder.mkdir()
    for bad, says in ((good.replace("period_ns: 10.0", "period_ns: -1"), "clock.period_ns"),
                      (good.replace("max_fanout: 10", "max_fanot: 10"), "max_fanot"),
                      (good.replace("rules.openrcx.sky130A.max.calibre", "rules.openrcx.nokit.max.calibre"), "no RC rules"),
                      (good.replace("  ss:\n", "  ff:\n"), "tt and ss"),
                      (good + "require_cells: [nudge_sc__nokit_1]\n", "require_cells"),
                      (good + "require_cells: every\n", "require_cells"),
                      (good + "require_cells: []\n", "require_cells")):
        (folder / "spec.yaml").write_text(bad)
        with pytest.raises(spec.SpecError, match=says):
            blockspec.load("counter4", folder)


# --- sign-off of every block ------------------------------------------------------------------
@pytest.mark.parametrize("block", BLOCKS)
def test_block_signs_off(block_runs, block):
    r = block_runs[block]
    assert r["route_violations"]["by_iteration"], f"{block}: the router reported no iteration"
    assert blocks.route_clean(r["route_violations"]), f"{block}: routing violations {r['route_violations']}"
    assert r["magic_drc"]["total"] == 0, f"{block}: Magic DRC {r['magic_drc']['rules']}"
    assert r["klayout_drc"]["total"] == 0, f"{block}: KLayout DRC {r['klayout_drc']['rules']}"
    assert r["lvs"]["match"], f"{block}: LVS {r['lvs']['summary']}"
    for corner in ("tt", "ss"):
        s = r["sta"][corner]
        assert s["setup_slack_ns"] >= 0 and s["hold_slack_ns"] >= 0, f"{block} {corner}: slack {s}"
        assert s["limit_violations"] == 0 and s["over_limits"] == [] and s["unannotated_drivers"] == 0, f"{block} {corner}: {s}"
    assert r["spec_diffs"] == [], f"{block}: {r['spec_diffs']}"
    assert r["pass"]
    # its flops are the block's, and our blocks hold none of the kit's physical cells
    assert {m: r["masters"].get(m) for m in OUR_FLOPS[block]} == OUR_FLOPS[block]
    if block != "counter4_kit":
        assert not [m for m in r["masters"] if m.startswith(KIT_PHYSICAL)], r["masters"]
        assert r["masters"].get("nudge_sc__tap_1", 0) > 0 and r["masters"].get("nudge_sc__fill_8", 0) > 0
    else:
        assert not [m for m in r["masters"] if m.startswith("nudge_sc__")], r["masters"]
        assert r["masters"].get("sky130_fd_sc_hd__tapvpwrvgnd_1", 0) > 0
        assert r["masters"].get("sky130_fd_sc_hd__fill_8", 0) > 0


@pytest.mark.parametrize("block", BLOCKS)
def test_flow_used_the_spec(block_runs, block):
    """Read back from the run's own files, independent of what run() recorded: the SDC ORFS ended
    with, the SDC OpenSTA wrote at each corner, the Liberty and RC files the tools name."""
    r = block_runs[block]
    data = blockspec.load(block)
    final = blockspec.read_sdc(open(r["paths"]["final_sdc"]).read())
    assert blockspec.compare(data, final, r["ports"]) == []
    corners = {}
    for corner, s in r["sta"].items():
        used = blockspec.read_sdc(open(s["used_sdc"]).read())
        assert blockspec.compare(data, used, r["ports"], require_propagated=True) == []
        log = open(s["log"]).read()
        libs = [line.split("|", 2)[2] for line in log.splitlines() if line.startswith(sta.MARK + "|liberty|")]
        rcx = open(s["spef"].replace(f"{block}.{corner}.spef", f"rcx_{corner}.log")).read()
        rc = rcx.split("Reading extraction model file ", 1)[1].split()[0]
        corners[corner] = {"liberty": libs, "rc": rc}
    assert blockspec.compare_corners(data, corners) == []


# --- each gate one step past its limit --------------------------------------------------------
def test_sdc_period_1ps_off_the_spec_fails(block_runs):
    r = block_runs["counter4"]
    data = blockspec.load("counter4")
    text = open(r["paths"]["final_sdc"]).read()
    assert "-period 10.0000 " in text
    assert blockspec.compare(data, blockspec.read_sdc(text), r["ports"]) == []
    for period in ("10.0010", "9.9990"):
        diffs = blockspec.compare(data, blockspec.read_sdc(text.replace("-period 10.0000 ", f"-period {period} ")),
                                  r["ports"])
        assert len(diffs) == 1 and "clock period" in diffs[0], diffs


def test_spec_compare_catches_each_kind_of_difference(block_runs):
    r = block_runs["counter4"]
    data = blockspec.load("counter4")
    text = open(r["sta"]["tt"]["used_sdc"]).read()
    assert blockspec.compare(data, blockspec.read_sdc(text), r["ports"], require_propagated=True) == []
    cases = {"input_delay": ("set_input_delay 2.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {en}]",
                             "set_input_delay 2.0010 -clock [get_clocks {core_clock}] -add_delay [get_ports {en}]"),
             "output_delay": ("set_output_delay 2.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {FLAG}]",
                              "set_output_delay 1.9990 -clock [get_clocks {core_clock}] -add_delay [get_ports {FLAG}]"),
             "derates": ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0490"),
             "limits": ("set_max_fanout 10.0000", "set_max_fanout 11.0000"),
             "load": ("set_load -pin_load 0.0050 [get_ports {q[0]}]", "set_load -pin_load 0.0051 [get_ports {q[0]}]"),
             "propagated": ("set_propagated_clock [get_clocks {core_clock}]", "")}
    for kind, (old, new) in cases.items():
        assert old in text, kind
        diffs = blockspec.compare(data, blockspec.read_sdc(text.replace(old, new)), r["ports"], require_propagated=True)
        assert len(diffs) == 1 and (kind in diffs[0] or kind == "propagated" and "propagated" in diffs[0]), (kind, diffs)
    # a port with no output delay at all
    dropped = text.replace("set_output_delay 2.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {q[3]}]\n", "")
    assert any("output_delay on" in d for d in blockspec.compare(data, blockspec.read_sdc(dropped), r["ports"]))
    # the wrong RC or Liberty at a corner
    corners = {c: {"liberty": s["liberty"], "rc": s["rc"]} for c, s in r["sta"].items()}
    assert blockspec.compare_corners(data, corners) == []
    swapped = {"tt": corners["ss"], "ss": corners["tt"]}
    assert len(blockspec.compare_corners(data, swapped)) == 4


def test_met1_moved_5nm_under_spacing_fails_both_drc_tools(block_runs, tmp_path):
    """A met1 rectangle beside a routed wire: at the rule both tools are clean, one 5 nm grid step
    closer both report met1 spacing."""
    r = block_runs["counter4"]
    rule = tech.um(blockdamage.met1_spacing_um())
    found = {}
    for name, gap in (("at_rule", rule), ("under", rule - 1)):
        gds = tmp_path / name / "counter4.gds"
        where = blockdamage.spacing_copy(blocks.Path(r["paths"]["signoff_gds"]), "counter4", gds,
                                         tech.to_um(gap))
        magic = blocks.magic_drc(gds, "counter4", tmp_path / name / "magic")
        kl = blocks.klayout_drc.run(gds, "counter4", tmp_path / name / "counter4.lyrdb", threads=1)
        found[name] = (where, magic, dict(kl))
    at_rule, under = found["at_rule"], found["under"]
    assert at_rule[0]["wire_um"] == under[0]["wire_um"]          # the same wire, the rectangle moved 5 nm
    assert at_rule[1] == {} and at_rule[2] == {}, at_rule
    assert list(under[1]) and all("Metal1 spacing" in why for why in under[1]), under[1]
    assert list(under[2]) == ["m1.2"], under[2]


def test_swapped_nets_fail_lvs(block_runs, tmp_path):
    r = block_runs["counter4"]
    bad = tmp_path / "counter4.pwr.v"
    a, b = blockdamage.swapped_netlist(blocks.Path(r["paths"]["pwr_verilog"]), bad, ("nudge_sc__dffsl_1",))
    assert a != b
    result = blocks.netgen_lvs(blocks.Path(r["paths"]["extraction"]), "counter4", bad, blocks.cell_spices(),
                               tmp_path / "netgen" / "counter4.lvs.txt")
    assert result.report.is_file() and "Final result" in result.report.read_text()
    assert not result.match, result.summary
    # the unchanged netlist, through the same call, matches
    same = blocks.netgen_lvs(blocks.Path(r["paths"]["extraction"]), "counter4", blocks.Path(r["paths"]["pwr_verilog"]),
                             blocks.cell_spices(), tmp_path / "netgen_same" / "counter4.lvs.txt")
    assert same.match, same.summary


def _time(r, corner, sdc, tmp_path, name, spef=None):
    data = blockspec.load(r["block"])
    pair = data["signoff"][corner]
    return sta.time_corner(r["block"], corner, blockspec.liberty_files(pair), blocks.Path(r["paths"]["verilog"]),
                           sdc, blocks.Path(spef or r["sta"][corner]["spef"]), tmp_path / name,
                           data["power"]["input_activity"], data["limits"])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_setup_and_hold_slack_1ps_negative_fail(block_runs, tmp_path, corner):
    """A clock uncertainty takes the same time off every path's slack: 1 ps more than the block's
    slack fails, 1 ps less passes."""
    r = block_runs["counter4"]
    final = blocks.Path(r["paths"]["final_sdc"])
    s0 = r["sta"][corner]
    for kind in ("setup", "hold"):
        for name, delta, ok in ((f"{kind}_over", -0.001, False), (f"{kind}_inside", +0.001, True)):
            extra = [f"set_clock_uncertainty -{kind} {s0[kind + '_slack_ns'] - delta:.6f} [get_clocks core_clock]"]
            res = _time(r, corner, blockdamage.sdc_with(final, tmp_path / f"{name}.sdc", extra=extra), tmp_path, name)
            assert abs(res[kind + "_slack_ns"] - delta) < 2e-4, (name, res[kind + "_slack_ns"])
            assert sta.verdict(res, blockspec.load('counter4')['limits']) is ok, name


def test_limits_one_step_past_fail(block_runs, tmp_path):
    """Each design rule just under the block's largest value fails, just over it passes: the
    spec's limits checked exactly on every pin's value, and OpenSTA's own check (which passes a
    capacitance within 1 fF of its limit) with the limit set in the SDC."""
    r = block_runs["counter4"]
    limits = blockspec.load("counter4")["limits"]
    final = blocks.Path(r["paths"]["final_sdc"])
    for corner in ("tt", "ss"):
        res = r["sta"][corner]
        assert set(res["worst"]) == {"slew", "capacitance", "fanout"}, res["worst"]
        assert sta.verdict(res, limits)
        for check, key in sta.LIMIT_OF.items():
            value = res["worst"][check][1]
            step = 1 if check == "fanout" else 1e-6    # the values' last digit
            assert not sta.verdict(res, {**limits, key: value - step}), (corner, check)
            assert sta.verdict(res, {**limits, key: value}), (corner, check)
    # OpenSTA's check of the same limits in the SDC
    res = r["sta"]["tt"]
    cases = {"slew": ("set_max_transition", 0.0001, 0.0001), "capacitance": ("set_max_capacitance", 0.0011, 0.0001),
             "fanout": ("set_max_fanout", 1, 0)}
    for check, (cmd, under, over) in cases.items():
        value = res["worst"][check][1]
        for name, limit, violators in ((f"{check}_over", value - under, True), (f"{check}_at", value + over, False)):
            sdc = blockdamage.sdc_with(final, tmp_path / f"{name}.sdc", extra=[f"{cmd} {limit:.6f} [current_design]"])
            got = _time(r, "tt", sdc, tmp_path, name)
            assert (got["limit_violations"] > 0) is violators, (name, got["limit_table"])
            if violators:
                assert {c for c, *_ in got["limit_table"]} == {check} and not sta.verdict(got, limits)


# --- every cell of the library in a routed block (issue 48) --------------------------------------
MIX = "counter4_mix"


def _instances_by_text(verilog_text: str) -> dict[str, int]:
    """Instances of each master in a routed netlist, read here with a pattern of the test's own
    (a statement `master name (` at the start of a line), not with nudgeflops/routed.py."""
    import re
    from collections import Counter
    return dict(Counter(re.findall(r"(?m)^ (\w+) (?:\\\S+ |\w+) ?\(", verilog_text)))


def test_every_library_cell_has_an_instance_in_the_routed_mix_block(block_runs):
    """counter4_mix's routed netlist (write_verilog -include_pwr_gnd of 6_final.odb) holds every
    cell of the library; the sign-off's count (routed.py), OpenROAD's own list of the database's
    instances (export) and this test's reading of the netlist agree."""
    r = block_runs[MIX]
    assert blockspec.required_cells(blockspec.load(MIX)) == [c.name for c in spec.all_cells()]
    text = open(r["paths"]["pwr_verilog"]).read()
    by_text = _instances_by_text(text)
    assert by_text == r["instances"] == r["masters"], (by_text, r["instances"], r["masters"])
    for cell in spec.all_cells():
        assert by_text.get(cell.name, 0) >= 1, f"{MIX}: no {cell.name} in the routed netlist"
    assert r["cells_missing"] == [] and r["pass"]
    # the blocks without require_cells count nothing as missing
    assert all(block_runs[b]["cells_missing"] == [] for b in BLOCKS if b != MIX)


def _without(text: str, master: str, keep: int = 0) -> str:
    """Deliberate test damage: the routed netlist with the instances of ``master`` removed (all but
    ``keep`` of them)."""
    import re
    found = list(re.finditer(rf"(?ms)^ {re.escape(master)} \S+ \(.*?\);\n", text))
    for m in reversed(found[keep:]):
        text = text[:m.start()] + text[m.end():]
    return "// deliberate test damage (tests/test_blocks.py): " + master + " removed\n" + text


def test_each_cell_removed_from_the_routed_netlist_fails_the_count(block_runs, tmp_path):
    """Every cell of the library, one at a time: a copy of the routed netlist without its
    instances names exactly that cell; with one instance of a cell left (two or more placed), or
    the netlist as routed, nothing is missing."""
    from nudgeflops import routed
    r = block_runs[MIX]
    src = open(r["paths"]["pwr_verilog"]).read()
    required = blockspec.required_cells(blockspec.load(MIX))
    for cell in required:
        path = tmp_path / f"no_{cell}.pwr.v"
        path.write_text(_without(src, cell))
        counts, missing = blocks.cell_count(path, MIX, required)
        assert missing == [cell], (cell, missing)
        assert counts.get(cell, 0) == 0
    for cell, n in r["instances"].items():
        if cell in required and n >= 2:
            path = tmp_path / f"one_{cell}.pwr.v"
            path.write_text(_without(src, cell, keep=1))
            assert blocks.cell_count(path, MIX, required) == ({**r["instances"], cell: 1}, []), cell
    garbled = tmp_path / "garbled.pwr.v"
    garbled.write_text(src.replace(" nudge_sc__dffcn_1 bit3 (", " nudge_sc__dffcn_1 bit3 ((", 1))
    with pytest.raises(routed.NetlistError):
        blocks.cell_count(garbled, MIX, required)


def test_the_block_with_one_instance_removed_from_its_verilog_fails_the_count(tmp_path):
    """A copy of counter4_mix whose Verilog drives QN[1] with an assign instead of
    nudge_sc__clkinv_2, placed and routed by ORFS like the block: the count names clkinv_2 and
    only it."""
    src = blocks.BLOCKS / MIX
    folder = tmp_path / MIX
    folder.mkdir()
    for name in ("config.mk", "constraint.sdc", "spec.yaml"):
        (folder / name).write_text((src / name).read_text())
    cfg = folder / "config.mk"
    include = "include $(NUDGE_BLOCK_DIR)/../nudge_sc.mk"
    assert include in cfg.read_text()
    cfg.write_text(cfg.read_text().replace(include, f"include {blocks.BLOCKS / 'nudge_sc.mk'}"))
    design = (src / f"{MIX}.v").read_text()
    inst = "    nudge_sc__clkinv_2 inv1 (.A(q[1]), .Y(QN[1]));\n"
    assert inst in design
    (folder / f"{MIX}.v").write_text("// deliberate test damage (tests/test_blocks.py): clkinv_2's instance "
                                     "replaced by an assign\n" + design.replace(inst, "    assign QN[1] = ~q[1];\n"))
    work = tmp_path / "work"
    blocks.orfs(MIX, work, 2, config=cfg)
    ex = blocks.export(work, MIX, work / "export")
    counts, missing = blocks.cell_count(ex["verilog"], MIX, blockspec.required_cells(blockspec.load(MIX, folder)))
    assert missing == ["nudge_sc__clkinv_2"], (missing, counts)
    assert _instances_by_text(ex["verilog"].read_text()).get("nudge_sc__clkinv_2") is None


def test_open_driver_pins_are_listed_apart_and_a_tie_net_cut_fails(block_runs, tmp_path):
    """OpenSTA lists a driver pin with no net (conb_1's unused output, the clock tree's dummy load)
    among its unannotated drivers: each such pin the sign-off lists apart has no net in the routed
    netlist (read here with a pattern of the test's own). The tie net's section cut from the SPEF
    counts, and fails the corner; a pin name the netlist does not hold counts too."""
    import re
    r = block_runs[MIX]
    text = open(r["paths"]["verilog"]).read()
    for corner in ("tt", "ss"):
        s = r["sta"][corner]
        assert s["unannotated_drivers"] == 0 and s["open_driver_pins"], s
        for pin in s["open_driver_pins"]:
            inst, _, port = pin.rpartition("/")
            stmt = re.search(rf"(?ms)^ \w+ {re.escape(inst)} \((.*?)\);", text)
            assert stmt and f".{port}(" not in stmt.group(1).replace(" ", ""), (pin, stmt and stmt.group(0))
    conb = re.findall(r"(?m)^ nudge_sc__conb_1 (\w+) \(\.(HI|LO)\((\S+?)\)\);", text)
    assert conb, "no tie cell in counter4_mix"
    inst, port, net = conb[0]
    spef_text = open(r["sta"]["tt"]["spef"]).read()
    sections = re.split(r"(?m)^(?=\*D_NET )", spef_text)
    ids = dict(re.findall(r"(?m)^(\*\d+) (\S+)$", spef_text.split("*PORTS")[0]))
    net_id = next(k for k, v in ids.items() if v == net)
    keep = [sec for sec in sections if not sec.startswith(f"*D_NET {net_id} ")]
    assert len(keep) == len(sections) - 1
    cut = tmp_path / "cut.spef"
    cut.write_text("".join(keep))
    res = _time(r, "tt", blocks.Path(r["paths"]["final_sdc"]), tmp_path, "tie_cut", spef=cut)
    assert f"{inst}/{port}" in res["unannotated_pins"] and res["unannotated_drivers"] >= 1, res["unannotated_pins"]
    assert not sta.verdict(res, blockspec.load(MIX)["limits"])
    full = _time(r, "tt", blocks.Path(r["paths"]["final_sdc"]), tmp_path, "full")
    assert full["unannotated_drivers"] == 0 and sta.verdict(full, blockspec.load(MIX)["limits"])
    unknown = {"unannotated_pins": ["no_such_instance/Y"], "partially_unannotated_pins": []}
    sta.annotation(unknown, [])
    assert unknown["unannotated_drivers"] == 1 and unknown["open_driver_pins"] == []


def test_a_net_missing_from_the_spef_fails(block_runs, tmp_path):
    r = block_runs["counter4"]
    text = open(r["sta"]["tt"]["spef"]).read()
    head, _, rest = text.partition("*D_NET")
    cut = head + rest.split("*END", 1)[1].lstrip("\n")   # the first net's section dropped
    assert cut.count("*D_NET") == text.count("*D_NET") - 1
    spef = tmp_path / "cut.spef"
    spef.write_text(cut)
    res = _time(r, "tt", blocks.Path(r["paths"]["final_sdc"]), tmp_path, "cut", spef=spef)
    assert res["unannotated_drivers"] >= 1 and not sta.verdict(res, blockspec.load('counter4')['limits'])


def test_route_log_gate(tmp_path):
    """0 violations passes; 1 left after the last iteration, or one item in the router's report,
    fails; a log the router did not finish, or a missing report, is an error, never 0."""
    ok = "Number of violations = 12.\nNumber of violations = 0.\nTotal wire length = 458 um.\n"
    rpt = tmp_path / "5_route_drc.rpt"
    rpt.write_text("")   # what the router writes when nothing is left
    v = blocks.read_route_log(ok, rpt)
    assert v["by_iteration"] == [12, 0] and v["wirelength_um"] == 458 and blocks.route_clean(v)
    assert not blocks.route_clean(blocks.read_route_log(ok.replace("= 0.", "= 1."), rpt))
    with pytest.raises(blocks.BlockError):
        blocks.read_route_log("Number of violations = 12.\n", rpt)
    with pytest.raises(blocks.BlockError, match="no detailed-route DRC report"):
        blocks.read_route_log(ok, tmp_path / "none.rpt")


def test_route_report_items_fail(tmp_path):
    rpt = tmp_path / "5_route_drc.rpt"
    rpt.write_text("violation type: Short\n\tsrcs: net1 net2\n")
    v = blocks.read_route_log("Number of violations = 0.\nTotal wire length = 1 um.\n", rpt)
    assert v["report_items"] == 1 and not blocks.route_clean(v)


def test_sta_log_without_its_end_is_an_error(block_runs):
    text = open(block_runs["counter4"]["sta"]["tt"]["log"]).read()
    assert sta.parse(text)["setup_slack_ns"] > 0
    with pytest.raises(sta.StaError):
        sta.parse(text.replace(f"{sta.MARK}|done", ""))
    with pytest.raises(sta.StaError):
        sta.parse(text.split("Group ")[0] + f"{sta.MARK}|done\n")


def test_results_are_this_runs(block_runs):
    """Each results.json holds the key of the inputs it was run on: a changed input reruns it."""
    for block, r in block_runs.items():
        saved = json.loads((blocks.BUILD / block / "results.json").read_text())
        assert saved["key"] == r["key"] == blocks.input_key(block)


# --- helpers that need no ORFS run ------------------------------------------------------------
def test_pin_copy_touches_the_top_cell_only(tmp_path):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("child")
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    top.shapes(layout.layer(69, 16)).insert(kdb.Box(0, 0, 140, 140))
    top.shapes(layout.layer(69, 16)).insert(kdb.Text("pin", 70, 70))
    child.shapes(layout.layer(67, 16)).insert(kdb.Box(0, 0, 170, 170))
    layout.write(str(tmp_path / "a.gds"))
    assert blocks.signoff_gds(tmp_path / "a.gds", tmp_path / "b.gds", "top") == {"met2": 1}
    out = kdb.Layout()
    out.read(str(tmp_path / "b.gds"))
    drawn = out.find_layer(69, 20)
    assert out.cell("top").shapes(drawn).size() == 1
    assert out.find_layer(67, 20) is None


def test_routed_netlist_reader():
    """routed.py on the forms OpenROAD writes (escaped names, a pin with no net, continued lines)
    and on what it must refuse (a second module, a positional connection, an unclosed pin, a
    statement cut at the end, an instance name twice)."""
    from nudgeflops import routed
    good = """module top (a, y);
 input a;
 output y;
 wire \\n[0] ;
 nudge_sc__clkinv_1 \\g[0].inv  (.A(a),
    .Y(\\n[0] ));
 nudge_sc__conb_1 tie (.HI(y),
    .LO());
 nudge_sc__tap_1 TAP_1 (.VGND(VSS), .VPWR(VDD));
endmodule
"""
    xs = routed.read(good, "top")
    assert routed.masters(xs) == {"nudge_sc__clkinv_1": 1, "nudge_sc__conb_1": 1, "nudge_sc__tap_1": 1}
    assert routed.connected(xs, "g[0].inv/Y") is True and routed.connected(xs, "tie/HI") is True
    assert routed.connected(xs, "tie/LO") is False and routed.connected(xs, "TAP_1/Y") is False
    assert routed.connected(xs, "nope/Y") is None
    for bad in (good + "module other (); endmodule\n",
                good.replace(".HI(y),", "y,"),
                good.replace(".LO());", ".LO(;"),
                good.replace("endmodule", " nudge_sc__tap_1 TAP_2 (.VGND(VSS)"),
                good.replace("TAP_1", "tie")):
        with pytest.raises(routed.NetlistError):
            routed.read(bad, "top")
    with pytest.raises(routed.NetlistError):
        routed.read(good, "other_top")


def test_kinds():
    assert blocks._kind("nudge_sc__tap_1", "CORE_WELLTAP") == "nudge_sc tap"
    assert blocks._kind("nudge_sc__fill_8", "CORE_SPACER") == "nudge_sc fill/decap"
    assert blocks._kind("nudge_sc__dffsl_1", "CORE") == "nudge_sc flop"
    assert blocks._kind("sky130_fd_sc_hd__nand2_1", "CORE") == "sky130_fd_sc_hd logic"


def test_two_cores_a_block():
    assert blocks.plan(4, 2) == (1, 2)
    assert blocks.plan(4, 8) == (4, 2)
    assert blocks.plan(4, 1) == (1, 1)
    assert blocks.plan(4, 5) == (2, 2)


def test_readmes_hold_this_runs_figures(block_runs):
    """The committed tables are this run's (runtimes aside, which are a 2-core run's)."""
    for block, r in block_runs.items():
        text = (blocks.BLOCKS / block / "README.md").read_text()
        rows = [line for line in blockreport.block_results(r) if line.startswith("| ") and "Runtime" not in line]
        runtime_rows = 2   # the step names and the seconds: a 2-core run's, not this one's
        for line in rows[:-runtime_rows]:
            assert line in text, f"blocks/{block}/README.md lacks this run's row: {line}"
    top = (blocks.BLOCKS / "README.md").read_text()
    for line in blockreport.side_by_side(block_runs):
        assert line in top, f"blocks/README.md lacks this run's row: {line}"
