"""The counters, placed, routed and signed off (ORFS, Magic and KLayout DRC, netgen LVS, STA at tt
and ss), the flow's constraints read back against each block's spec, and every sign-off gate
failing one step past its limit and passing just inside it."""
import json
import subprocess

import pytest

import blockdamage   # tests/blockdamage.py: the just-past-limit copies
from nudgeflops import blockreport, blocks, blockspec, spec, sta, tech

BLOCKS = ["counter4", "counter4_dff", "counter4_kit", "counter4_td"]
OUR_FLOPS = {"counter4": "nudge_sc__dffsl_1", "counter4_td": "nudge_sc__dfftd_1", "counter4_dff": "nudge_sc__dff_1",
             "counter4_kit": "sky130_fd_sc_hd__dfxtp_1"}
KIT_PHYSICAL = ("sky130_fd_sc_hd__tap", "sky130_fd_sc_hd__fill", "sky130_fd_sc_hd__decap", "sky130_fd_sc_hd__conb")


def _var(block, name):
    cfg = blocks.BLOCKS / block / "config.mk"
    out = subprocess.run(["make", "-s", "-f", "-", "print"], input=f"include {cfg}\nprint:\n\t@echo $({name})\n",
                         capture_output=True, text=True, cwd="/")
    return out.stdout.split()


# --- the block folders ------------------------------------------------------------------------
def test_the_four_counters_each_have_a_full_folder():
    assert blocks.names() == BLOCKS
    for block in BLOCKS:
        folder = blocks.BLOCKS / block
        for f in (f"{block}.v", "config.mk", "constraint.sdc", "spec.yaml", "README.md"):
            assert (folder / f).is_file(), f"{block}: no {f}"
        assert f"module {block}" in (folder / f"{block}.v").read_text()
        assert OUR_FLOPS[block] in (folder / f"{block}.v").read_text()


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
                      (good.replace("  ss:\n", "  ff:\n"), "tt and ss")):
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
    assert r["masters"].get(OUR_FLOPS[block]) == 4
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
