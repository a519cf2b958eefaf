"""The sizing loop, part 1 (nudgeflops/sizing.py): the sizing files, and one evaluation of a
candidate from its layout. Each gate of evaluate() fails one step past its limit and passes just
inside it: a device widened until a spacing fails (DRC), a pin cut from 3 access points to 2,
Magic that cannot extract, ngspice that does not converge."""
import json
import os
import re
import shutil
from pathlib import Path

import pytest

import pin_cuts   # tests/pin_cuts.py
from nudgeflops import compare, flow, pinaccess, sizebench, sizing, spec, stick, views

CASES = Path(__file__).parent / "cases"
SIZED = [c.name for c in spec.all_cells() if c.sized]
REPORT = spec.ROOT / "reports" / "compare_dfxtp_1.md"


@pytest.fixture(scope="module")
def built():
    flow.build_all()


def _report_row(cell: str, corner: str = "tt") -> dict[str, float]:
    """The cell's row of the committed reports/compare_dfxtp_1.md at a corner."""
    text = REPORT.read_text().split(f"### {corner} ", 1)[1].split("###", 1)[0]
    row = next(line for line in text.splitlines() if line.startswith(f"| {cell} |"))
    cols = [c.strip() for c in row.strip("|").split("|")]
    pair = lambda s: [float(v) for v in s.split("/")]   # noqa: E731
    cq, cap, energy = pair(cols[3]), pair(cols[6]), pair(cols[7])
    return {"clk_to_q_rise_ps": cq[0], "clk_to_q_fall_ps": cq[1], "clk_cap_rise_ff": cap[0],
            "clk_cap_fall_ff": cap[1], "energy_idle_fj": energy[0], "energy_toggle_fj": energy[1]}


# --- the sizing files ------------------------------------------------------------------------------
def test_every_flop_has_its_sizing_files():
    flops = [c.name for c in spec.all_cells() if c.kind == "flop"]
    assert SIZED == flops and len(flops) == 4
    for name in SIZED:
        cell = spec.load(name)
        start, in_use = cell.sizing(start=True), cell.sizing()
        names = set(cell.spec["circuit"])
        assert set(start) == names and set(in_use) == names
        # one place for W: the circuit lines carry none
        assert all(len(str(line).split()) == 5 for line in cell.spec["circuit"].values()), name
        assert {d["name"]: d["W"] for d in cell.devices()} == in_use
        assert cell.spec["sizing"]["setup_bound_ps"] > 0


def _copy_cell(tmp_path: Path, name: str) -> Path:
    shutil.copytree(spec.CELLS / name, tmp_path / name)
    return tmp_path / name


def test_schematic_and_layout_take_w_from_the_sizing_in_use(tmp_path):
    name = "nudge_sc__dff_1"
    folder = _copy_cell(tmp_path, name)
    text = (folder / "sizing.yaml").read_text()
    (folder / "sizing.yaml").write_text(re.sub(r"(?m)^  MP1: .*$", "  MP1: 0.5", re.sub(r"(?m)^  MN1: .*$", "  MN1: 0.38", text)))
    cell = spec.load(name, cells_dir=tmp_path)
    devs = {d["name"]: d for d in cell.devices()}
    mn2 = spec.load(name).sizing()["MN2"]      # untouched: the committed sizing's
    assert devs["MN1"]["W"] == 0.38 and devs["MP1"]["W"] == 0.5 and devs["MN2"]["W"] == mn2
    sch, _sym = views.schematic_texts(cell)
    assert "name=MN1\nL=0.15\nW=0.38\nnf=1 mult=1\nmodel=special_nfet_01v8" in sch
    assert "name=MP1\nL=0.15\nW=0.5\n" in sch and f"name=MN2\nL=0.15\nW={mn2:g}\n" in sch
    lay = cell.layout()
    plan = [stick.Lane(**d) for d in lay.meta["plan"]]
    where = stick.assign_widths([stick.Lane(**d) for d in lay.meta["plan"]], cell.devices(), 0, 0, name)
    assert plan[where["MN1"][0]].wn * 0.005 == pytest.approx(0.38) and plan[where["MP1"][0]].wp * 0.005 == pytest.approx(0.5)
    # the routing is the envelope's (the starting sizing's): only devices moved
    start = spec.load(name).layout(sizing.start(name))
    assert lay.sites == start.sites and lay.meta["routed"] == start.meta["routed"]
    assert lay.meta["envelope"] == start.meta["plan"]


@pytest.mark.parametrize("line, message", [
    ("  MN1: 0.4225", "off the 0.005 um grid"),
    ("  MN1: 0.355", "below 0.36 um"),
    ("  MP1: 0.415", "below 0.42 um"),
    ("  MN1: 0.415", "Magic extracts it as sky130_fd_pr__nfet_01v8"),
    ("  MN1: wide", "must be a number"),
    ("  MN99: 0.42", "MN99' is not in the circuit"),
])
def test_a_bad_sizing_file_is_one_clear_error(tmp_path, line, message):
    name = "nudge_sc__dff_1"
    folder = _copy_cell(tmp_path, name)
    key = line.split(":")[0]
    text = (folder / "sizing.yaml").read_text()
    text = re.sub(rf"(?m)^{re.escape(key)}: .*$", line, text) if re.search(rf"(?m)^{re.escape(key)}:", text) \
        else text + line + "\n"
    (folder / "sizing.yaml").write_text(text)
    with pytest.raises(spec.SpecError, match=re.escape(message)):
        spec.load(name, cells_dir=tmp_path).devices()
    # just inside: the nearest good widths load
    good = re.sub(r"(?m)^  MN1: .*$", "  MN1: 0.41", (spec.CELLS / name / "sizing.yaml").read_text())
    (folder / "sizing.yaml").write_text(good)
    assert {d["name"]: d["W"] for d in spec.load(name, cells_dir=tmp_path).devices()}["MN1"] == 0.41


def test_a_missing_device_or_a_w_in_the_circuit_is_a_clear_error(tmp_path):
    name = "nudge_sc__dff_1"
    folder = _copy_cell(tmp_path, name)
    (folder / "sizing.yaml").write_text(re.sub(r"(?m)^  MP11: .*\n", "", (folder / "sizing.yaml").read_text()))
    with pytest.raises(spec.SpecError, match="no W for MP11"):
        spec.load(name, cells_dir=tmp_path).devices()
    shutil.copy(spec.CELLS / name / "sizing.yaml", folder / "sizing.yaml")
    spec_text = (folder / "spec.yaml").read_text().replace("MN1: nfet ckb CLK VGND VNB\n", "MN1: nfet ckb CLK VGND VNB 0.42\n")
    (folder / "spec.yaml").write_text(spec_text)
    with pytest.raises(spec.SpecError, match="MN1 states a W, but the cell's widths live in sizing.yaml"):
        spec.load(name, cells_dir=tmp_path).devices()


# --- evaluate() on the starting sizing agrees with the compare report ------------------------------
@pytest.fixture(scope="module")
def starts(built):
    return {name: sizing.evaluate(name, sizing.start(name)) for name in SIZED}


@pytest.mark.parametrize("cell", SIZED)
def test_evaluate_on_the_start_agrees_with_the_compare_report_within_2_percent(starts, cell):
    """sizebench.py shares no deck or measuring code with flopbench.py, which wrote the report:
    2 % catches a factor of 2, a swapped rise and fall (clk-to-Q 8 %, CLK cap 6 % apart at tt for
    dffsl_1) and idle for toggling."""
    res = starts[cell]
    assert res["status"] == "ok", res
    assert res["setup_pass"], res["figures"]["setup"]
    if "flag" in spec.load(cell).spec:   # the flag test at tt, the window the spec states
        assert res["flag"]["pass"] and res["flag"]["n_wrong"] == 0, res["flag"]
    else:
        assert "flag" not in res and "flag" not in res["seconds"]
    # the report's row of the cell at its start: "<cell> (start)" once the loop has moved it
    moved = spec.load(cell).sizing() != sizing.start(cell)
    row = _report_row(cell + compare.START if moved else cell)
    for key, want in row.items():
        got = res["figures"][key]
        assert got == pytest.approx(want, rel=0.02), (cell, key, got, want)
    assert res["area_um2"] == pytest.approx(res["sites"] * 0.46 * 2.72)
    assert set(res["pins"]) == {p for p, _ in spec.load(cell).signal_pins}
    assert res["drc"] == {}


@pytest.mark.parametrize("cell", SIZED)
def test_make_builds_the_layout_evaluate_draws(built, cell):
    """The .mag `make` builds from sizing.yaml is the candidate evaluate() draws for those widths."""
    res = sizing.evaluate(cell, spec.load(cell).sizing(), through="generate")
    assert Path(res["mag"]).read_text() == (flow.MAG / f"{cell}.mag").read_text()


def test_a_repeated_candidate_costs_its_drawing_only(starts):
    name = "nudge_sc__dffsl_1"
    again = sizing.evaluate(name, sizing.start(name))
    assert again["cached"] and set(again["seconds"]) == {"generate"}
    assert again["figures"] == starts[name]["figures"] and again["key"] == starts[name]["key"]


def test_a_smaller_clock_inverter_draws_less_clk_capacitance(starts):
    """The direction the loop will push: MN1 and MP1 (CLK's only load) at their least W."""
    name = "nudge_sc__dffsl_1"
    res = sizing.evaluate(name, {**sizing.start(name), "MN1": 0.36, "MP1": 0.42})
    assert res["status"] == "ok", res
    before, after = starts[name]["figures"], res["figures"]
    assert after["clk_cap_rise_ff"] < 0.95 * before["clk_cap_rise_ff"]
    assert after["clk_cap_fall_ff"] < 0.95 * before["clk_cap_fall_ff"]


# --- the setup check: the report's setup (flopbench's bisection) bracketed one step each side -------
def test_the_setup_check_passes_5_ps_above_the_reports_setup_and_fails_5_ps_below(built, tmp_path):
    """sizebench's pass/fail copy at the bound, against the setup the compare report states for
    each D direction (an independent bench: bisection in flopbench.py): 5 ps more setup time
    passes, 5 ps less fails, rise and fall each."""
    cell = "nudge_sc__dffsl_1"
    text = REPORT.read_text().split("### tt ", 1)[1].split("###", 1)[0]
    row = next(line for line in text.splitlines() if line.startswith(f"| {cell} |"))
    rise, fall = (float(v) for v in row.strip("|").split("|")[4].split("/"))
    net = flow.cell_paths(cell)["pex_spice"]
    models = sizing.tech.spice_models()
    for direction, setup in (("rise", rise), ("fall", fall)):
        for delta, ok in ((5, True), (-5, False)):
            r = sizebench.run(net, cell, setup + delta, tmp_path / f"{direction}{delta}", models)
            assert r["setup"][direction]["pass"] is ok, (direction, setup + delta, r["setup"])


# --- the DRC gate: a device widened one grid step past the largest clean W --------------------------
def test_a_device_widened_until_a_spacing_fails_is_rejected_by_drc(built):
    """MP2 (the clock buffer's second pfet) grows above the envelope into the routing: the largest
    clean W is found by bisection on the 5 nm grid with Magic's DRC itself; one step more is
    rejected by a spacing rule, its messages and log kept."""
    name, dev = "nudge_sc__dffsl_1", "MP2"
    base = sizing.start(name)

    def drc(w: float) -> dict:
        return sizing.evaluate(name, {**base, dev: w}, through="drc")

    lo, hi = round(base[dev] / 0.005), round((base[dev] + 0.1) / 0.005)
    assert drc(lo * 0.005)["status"] == "ok"
    assert drc(hi * 0.005)["stage"] == "drc"
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if drc(mid * 0.005)["status"] == "ok" else (lo, mid)
    inside, past = drc(lo * 0.005), drc(hi * 0.005)
    assert inside["status"] == "ok" and inside["drc"] == {}, inside
    assert past["status"] == "rejected" and past["stage"] == "drc", past
    assert past["drc"] and all(n > 0 for n in past["drc"].values())
    assert any("spacing" in why for why in past["drc"]), past["drc"]
    assert "spacing" in past["reason"] and Path(past["log"]).is_file()
    assert "figures" not in past


def test_devices_tied_by_a_short_diffusion_keep_one_w(built):
    """ties(): two gates sharing a contact too close for a diffusion step must keep one W; one
    grid step apart, DRC rejects the candidate (poly.7), equal they pass."""
    name = "nudge_sc__dffsl_1"
    groups = sizing.ties(name)
    assert ["MN5", "MN6"] in groups
    base = sizing.start(name)
    same = sizing.evaluate(name, {**base, "MN5": 0.40, "MN6": 0.40}, through="drc")
    assert same["status"] == "ok", same
    apart = sizing.evaluate(name, {**base, "MN5": 0.40, "MN6": 0.395}, through="drc")
    assert apart["status"] == "rejected" and apart["stage"] == "drc"
    assert any("poly.7" in why for why in apart["drc"]), apart["drc"]


# --- the pin gate: CLK cut from 3 access points to 2 ------------------------------------------------
def test_a_pin_cut_below_3_access_points_is_rejected_by_the_pin_check(starts, monkeypatch):
    """ERR of dffsl_1 (6 access points; cutting CLK's 3 makes OpenROAD find others between the
    tracks, so no cut leaves exactly 2 there) cut to 3: passes; to 2: rejected.

    No width inside the envelope moves li1 or met1 near a pin (the ports are straight li1 spines
    drawn at the envelope, the cell's met1 keeps out of their access tracks), so the pin gate's
    just-past case is the start with its LEF cut (tests/pin_cuts.py) to exactly 2 checked access
    points on one pin, and its just-inside case cut to 3. The cut LEF is handed to the pin check
    by replacing sizing.pin_lef in this test; the candidate is evaluated afresh (cache=False),
    since its LEF is no function of its layout."""
    name, pin = "nudge_sc__dffsl_1", "ERR"
    start = starts[name]
    assert min(start["pins"][pin].values()) > pinaccess.MIN_ACCESS
    run = Path(sizing.evaluate(name, sizing.start(name), through="pins", cache=False)["run"])   # its LEF
    text = sizing.pin_lef(spec.load(name), (run / f"{name}.lef").read_text())
    for count in (3, 2):
        cut, _ = pin_cuts.cut_to(text, name, pin, count, progress=lambda m: None)
        monkeypatch.setattr(sizing, "pin_lef", lambda _cell, _text, cut=cut: cut)
        res = sizing.evaluate(name, sizing.start(name), through="pins", cache=False)
        assert min(res["pins"][pin].values()) == count
        if count == 3:
            assert res["status"] == "ok", res
        else:
            assert res["status"] == "rejected" and res["stage"] == "pins", res
            assert f"pin access below 3: {pin}" in res["reason"]


# --- a tool that fails is an error of the candidate, never an exception, never kept ----------------
@pytest.mark.parametrize("tool, fake, stage, message", [
    ("magic", "fake_magic/noextract", "extract", "MagicError"),
    ("ngspice", "fake_ngspice/noconverge", "simulate", "SimError: ngspice failed"),
])
def test_a_tool_failure_is_a_clear_error_and_the_run_goes_on(built, monkeypatch, tool, fake, stage, message):
    name = "nudge_sc__dff_1"
    cand = {**sizing.start(name), "MN1": 0.40, "MP1": 0.55}
    for kept in (sizing.BUILD / name / "cache").glob("*.json"):   # an earlier run's verdict on it
        if json.loads(kept.read_text())["widths_um"] == cand:
            kept.unlink()
    with monkeypatch.context() as m:
        m.setenv("PATH", f"{CASES / fake}:{os.environ['PATH']}")
        assert shutil.which(tool).startswith(str(CASES))
        res = sizing.evaluate(name, cand)
    assert res["status"] == "error" and res["stage"] == stage, res
    assert message in res["reason"] and Path(res["log"]).exists(), res
    assert "figures" not in res
    # not kept: with the tool as installed the same candidate is evaluated afresh, and passes
    again = sizing.evaluate(name, cand)
    assert again["status"] == "ok" and not again["cached"], again


# --- bad input, and the benchmark's candidates --------------------------------------------------
def test_bad_candidates_are_clear_errors_or_rejections():
    name = "nudge_sc__dffsl_1"
    base = sizing.start(name)
    with pytest.raises(spec.SpecError, match="no device MX1"):
        sizing.evaluate(name, {**base, "MX1": 0.5})
    with pytest.raises(spec.SpecError, match="missing MP1"):
        sizing.evaluate(name, {k: v for k, v in base.items() if k != "MP1"})
    with pytest.raises(spec.SpecError, match="not a number"):
        sizing.evaluate(name, {**base, "MP1": "wide"})
    with pytest.raises(spec.SpecError, match="only the flops are sized"):
        sizing.evaluate("nudge_sc__clkinv_1", {})
    low = sizing.evaluate(name, {**base, "MN1": 0.355})
    assert low["status"] == "rejected" and low["stage"] == "generate" and "0.355 um < 0.36 um" in low["reason"]
    gap = sizing.evaluate(name, {**base, "MN1": 0.4149})     # snapped to 0.415: no model
    assert gap["status"] == "rejected" and "nfet_01v8" in gap["reason"]
    assert gap["widths_um"]["MN1"] == 0.415


def test_random_candidates_are_seeded_inside_the_bounds_and_keep_their_ties():
    name = "nudge_sc__dffsl_1"
    a = sizing.random_candidates(name, 8, 1)
    assert a == sizing.random_candidates(name, 8, 1) and a != sizing.random_candidates(name, 8, 2)
    b = sizing.bounds(name)
    kinds = {d["name"]: d["kind"] for d in spec.load(name).devices()}
    for cand in a:
        assert set(cand) == set(b)
        for dev, w in cand.items():
            assert b[dev][0] <= w <= b[dev][1] and not spec.not_drawable(kinds[dev], w)
        for group in sizing.ties(name):
            assert len({cand[d] for d in group}) == 1
    assert len({tuple(sorted(c.items())) for c in a}) == 8


def test_sizebench_deck_is_one_run_with_every_figure(built):
    net = flow.cell_paths("nudge_sc__dff_1")["pex_spice"]
    deck = sizebench.deck(net, "nudge_sc__dff_1", 75, Path("/models.lib"))
    assert len(re.findall(r"(?m)^\.lib ", deck)) == 1 and len(re.findall(r"(?m)^tran ", deck)) == 1
    for name in ("cq_rise", "cq_fall", "chg_rise", "chg_fall", "e_idle", "e_tog", "su_cq_rise", "su_cq_fall"):
        assert f"meas tran {name} " in deck
