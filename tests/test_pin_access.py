"""Every signal pin reachable by OpenROAD's detailed router on sky130hd tracks (nudgeflops/pinaccess.py),
and the check failing just past its limit: a pin cut to 2 access points, dff_1 as it was before
its CLK got a pin lane, an obstruction 5 nm inside the met1 spacing, OpenROAD that writes nothing."""
import os
import re
from pathlib import Path

import pytest

import pin_cuts   # tests/pin_cuts.py
from nudgeflops import pinaccess, spec, stick, tech

CASES = Path(__file__).parent / "cases" / "pin_access"


@pytest.fixture(scope="module")
def library():
    return pinaccess.run()


def test_every_signal_pin_has_three_checked_access_points_in_r0_and_mx(library):
    assert library["pass"], library["failing"]
    for cell in pinaccess.checked_cells():
        pins = {p for p, _ in spec.load(cell).signal_pins}
        assert set(library["cells"][cell]) == pins, cell
        for pin, by in library["cells"][cell].items():
            assert set(by) == {"R0", "MX"}
            for orient, v in by.items():
                assert v["reached"] >= pinaccess.MIN_ACCESS, (cell, pin, orient, v)
                assert v["openroad"] >= v["reached"]
    # the kit's cells went through the same placement and check beside ours
    assert set(library["reference"]) == set(pinaccess.REFERENCE)
    assert library["cells"]["sky130_fd_sc_hd__dfxtp_1"]["CLK"]["R0"]["openroad"] > 0


def test_report_is_what_make_writes(library):
    assert pinaccess.REPORT.read_text() == pinaccess.report_text(library), "run `make pins`"


def test_stick_pins_are_wide_on_three_tracks(library):
    """The generator's pins: the census of the LEF finds at least three met1 tracks on which the
    li1 under a reachable via is PIN_STRIP_UM wide or more (a via slides along it); the kit's
    dfxtp_1, for comparison, offers its D on two."""
    for cell in spec.all_cells():
        if cell.recipe["generator"] != "stick":
            continue
        for pin in library["cells"][cell.name]:
            offer = library["census"][cell.name][pin]
            assert pinaccess.offered_um(offer) >= stick.PIN_STRIP_UM - 1e-9, (cell.name, pin, offer)
    assert len(library["census"]["sky130_fd_sc_hd__dfxtp_1"]["D"]) == 2


def test_generator_and_check_see_the_same_tracks():
    """The generator reads the kit's tracks.info; the check (and ORFS) the platform's
    make_tracks.tcl: they must agree on the met1 rows and the met2 columns."""
    plat = pinaccess.platform()
    unit_nm = round(tech.UNIT_UM * 1000)
    assert tuple(v * unit_nm for v in tech.tracks()[("met1", "Y")]) == plat.met1_y
    assert tuple(v * unit_nm for v in tech.tracks()[("met2", "X")]) == plat.met2_x


def _lef():
    return (spec.ROOT / "lib" / "nudge_sc.lef").read_text()


def _pin_with_most(library):
    """An output column of ours reached on the most tracks (it can be cut down step by step)."""
    best = max(((min(v["reached"] for v in by.values()), cell, pin)
                for cell in pinaccess.checked_cells() for pin, by in library["cells"][cell].items()
                if spec.load(cell).recipe["generator"] == "stick"))
    return best[1], best[2]


def test_pin_cut_to_two_access_points_fails_and_to_three_passes(library):
    cell, pin = _pin_with_most(library)
    _text, three = pin_cuts.cut_to(_lef(), cell, pin, 3, progress=lambda m: None)
    assert min(v["reached"] for v in three["cells"][cell][pin].values()) == 3
    assert three["pass"], three["failing"]
    _text, two = pin_cuts.cut_to(_lef(), cell, pin, 2, progress=lambda m: None)
    assert min(v["reached"] for v in two["cells"][cell][pin].values()) == 2
    assert not two["pass"]
    assert any(f.startswith(f"{cell}/{pin} ") and f.endswith(": 2 access points") for f in two["failing"]), two["failing"]


def test_dff_1_before_its_pin_lane_fails():
    """nudge_sc__dff_1 as the library had it before (CLK two li1 islands under met1): OpenROAD
    finds no access point at all on CLK (DRT-0073), in either orientation."""
    text = (CASES / "nudge_sc__dff_1.before.lef").read_text()
    result = pinaccess.run(text, ["nudge_sc__dff_1"], tag="dff_1-before", reference=False, progress=lambda m: None)
    assert not result["pass"]
    clk = result["cells"]["nudge_sc__dff_1"]["CLK"]
    assert clk["R0"]["openroad"] == 0 and clk["MX"]["openroad"] == 0
    assert "nudge_sc__dff_1/CLK R0: 0 access points" in result["failing"]


def _macro(obs_met1=(), obs_li1=(), width=2000):
    """A made-up 2.0 um cell: a 0.17 um li1 pin A at x 0.60-0.77 um from 0.3 to 2.4 um, the rails,
    and the given obstructions (nm)."""
    mac = pinaccess.Macro("case", width, 2720)
    mac.pins = {"A": {"li1": [(600, 300, 770, 2400)]},
                "VGND": {"met1": [(0, -240, width, 240)]}, "VPWR": {"met1": [(0, 2480, width, 2960)]}}
    mac.use = {"A": "SIGNAL", "VGND": "GROUND", "VPWR": "POWER"}
    mac.obs = {"met1": list(obs_met1), "li1": list(obs_li1)}
    return mac


def test_access_point_gates_at_one_grid_step():
    """The geometry check's own limits, one 5 nm grid step either side: an obstruction exactly
    at the met1 spacing (0.14 um) from L1M1_PR's pad passes, 5 nm nearer fails; the same for
    another net's li1 at the li1 spacing (0.17 um) from the via's li1; and a pad boxed in on its
    track on both sides (no met1 path to a met2 track) fails."""
    plat = pinaccess.platform()
    x, y = 685, 1190                                  # on the pin, on the met1 track at 1.19 um
    assert plat.m1_space == 140 and plat.li_space == 170
    pad = pinaccess._shift(plat.l1m1_met1, x, y)
    above = lambda gap: (pad[0], pad[3] + gap, pad[2], pad[3] + gap + 140)   # noqa: E731
    assert pinaccess.reachable(_macro([above(140)]), "A", x, y) == ""
    assert "pad too near" in pinaccess.reachable(_macro([above(135)]), "A", x, y)
    cut = pinaccess._shift(plat.mcon, x, y)
    beside = lambda gap: (cut[2] + gap, 300, cut[2] + gap + 170, 2400)       # noqa: E731
    assert pinaccess.reachable(_macro(obs_li1=[beside(170)]), "A", x, y) == ""
    assert "li1 too near" in pinaccess.reachable(_macro(obs_li1=[beside(165)]), "A", x, y)
    # met1 on the track just clear of the pad on both sides: the via1 on the nearest met2 track
    # (0.69 um is 0.23 + 0.46) sits on the pad itself here, so the pad is still reachable; with
    # the obstructions 5 nm nearer to M1M2_PR's wider pad it is not
    v1 = pinaccess._shift(plat.m1m2_met1, 690, y)
    boxed = lambda gap: [(v1[0] - gap - 300, y - 70, v1[0] - gap, y + 70),   # noqa: E731
                         (v1[2] + gap, y - 70, v1[2] + gap + 300, y + 70)]
    assert pinaccess.reachable(_macro(boxed(140)), "A", 690, y) == ""
    assert "no met1 path" in pinaccess.reachable(_macro(boxed(135)), "A", 690, y)


def test_openroad_that_writes_nothing_is_an_error(tmp_path, monkeypatch):
    """A pin-access run whose OpenROAD exits 0 and writes no access points is an error, never a
    verdict (no cell passes or fails on it)."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "openroad").write_text("#!/bin/sh\necho 'OpenROAD (fake): did nothing'\nexit 0\n")
    (fake / "openroad").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(pinaccess.PinAccessError, match="no output"):
        pinaccess.run(_lef(), ["nudge_sc__clkinv_1"], tag="fake-openroad", reference=False, progress=lambda m: None,
                       cache=False)


def test_cli_pins_writes_the_report(library):
    """`python -m nudgeflops pins` (run by make) reports every signal pin and exits 0."""
    import subprocess
    import sys
    proc = subprocess.run([sys.executable, "-m", "nudgeflops", "pins"], cwd=spec.ROOT, capture_output=True,
                          text=True, timeout=900)
    assert proc.returncode == 0, proc.stderr
    m = re.search(r"(\d+) signal pins, 0 below 3 access points", proc.stdout)
    assert m and int(m.group(1)) == sum(len(spec.load(c).signal_pins) for c in pinaccess.checked_cells())


def test_stick_recipe_errors_and_a_pin_lane_that_routes():
    """The generator's pin rules on a made-up inverter: a port on gates only needs a pin lane, a
    pin lane sits between contact lanes, access names three met1 tracks of a port; with its pin
    lane the inverter routes and each port is reached on three tracks, PIN_STRIP_UM wide or more."""
    from nudgeflops.cellgen import RecipeError
    inv = dict(inputs=["A"], outputs=["Y"])
    with pytest.raises(RecipeError, match="neither a pin lane"):
        stick.stick("case_inv", ["c Y", "g A", "c VGND VPWR"], **inv)
    with pytest.raises(RecipeError, match="neighbours are contact lanes"):
        stick.stick("case_inv", ["c VGND VPWR", "g A", "p A", "c Y"], **inv)
    lanes = ["p A", "c VGND VPWR", "g A", "c Y"]
    with pytest.raises(RecipeError, match="needs 3 different met1 tracks"):
        stick.stick("case_inv", lanes, access={"A": [0.51, 0.85]}, **inv)
    with pytest.raises(RecipeError, match="needs 3 different met1 tracks"):
        stick.stick("case_inv", lanes, access={"A": [0.5, 0.85, 1.19]}, **inv)
    with pytest.raises(RecipeError, match="is not a port"):
        stick.stick("case_inv", lanes, access={"B": [0.51, 0.85, 1.19]}, **inv)
    lay = stick.stick("case_inv", lanes, access={"Y": [1.53, 1.87, 2.21]}, **inv)
    got = {port: sorted(tech.to_um(r["y"]) for r in reach) for port, reach in lay.meta["access"].items()}
    assert got == {"A": [0.51, 0.85, 1.19], "Y": [1.53, 1.87, 2.21]}
    for reach in lay.meta["access"].values():
        for r in reach:
            assert r["land"][2] - r["land"][0] >= tech.um(stick.PIN_STRIP_UM)
