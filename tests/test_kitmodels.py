"""The benches' model library (nudgeflops/kitmodels.py: the kit's combined/sky130.lib.spice cut
down to the library's devices) simulates as the kit's whole file does.

- its sections are the corners' (spice.CORNERS), each holds each device once and no other;
- every line it keeps is a line of a file the kit's section includes (nothing edited);
- decks of this test's own (DC curves of every device at several widths, and a transient of a
  chain of inverters built from them, at every section) print the same numbers, to the last
  digit ngspice writes, on the cut as on the kit's file;
- a deck that calls a device the cut does not hold fails (spice.run raises), as does a missing
  section;
- garbled libraries (a device missing, a device defined twice, a section missing, an include that
  does not resolve, a .subckt without .ends) stop the cut with tech.SetupError.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

from indep import subckt_ports
from nudgeflops import flow, kitmodels, spec, spice, tech

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CONTINUOUS = KIT_LIB.parent / "continuous"
NFET, PFET, NARROW = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"


def _sections(text: str) -> dict[str, str]:
    return {m.group(1): m.group(2) for m in re.finditer(r"(?ms)^\.lib (\w+)\n(.*?)^\.endl \1$", text)}


def test_sections_are_the_corners():
    assert set(kitmodels.SECTIONS) == {c.lib for c in spice.CORNERS.values()}
    assert set(_sections(kitmodels.path().read_text())) == set(kitmodels.SECTIONS)


def test_each_device_once_and_no_other():
    for name, body in _sections(kitmodels.path().read_text()).items():
        depth, top = 0, []
        for ln in body.splitlines():
            s = ln.strip().lower()
            if s.startswith(".subckt"):
                if depth == 0:
                    top.append(ln.split()[1])
                depth += 1
            elif s.startswith(".ends"):
                depth -= 1
        assert sorted(top) == sorted([NFET, PFET, NARROW]), (name, top)


def _kit_lines() -> set[str]:
    """Every line of every SPICE file of the kit's combined/ folder and sky130_fd_pr's spice/."""
    lines: set[str] = set()
    for folder in (KIT_LIB.parent, PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"):
        for f in folder.rglob("*.spice"):
            lines.update(f.read_text(errors="replace").splitlines())
    return lines


def test_every_kept_line_is_the_kits():
    kit = _kit_lines()
    text = kitmodels.path().read_text()
    foreign = [ln for ln in text.splitlines()
               if not ln.startswith("* ") and not re.fullmatch(r"\.(lib|endl) \w+|", ln) and ln not in kit]
    assert not foreign, foreign[:5]


# --- the same numbers on the cut as on the kit's file -------------------------------------------
def _deck(lib: Path, section: str, out: str) -> str:
    """DC curves of each device (three nfet widths, the narrow one among them; two pfet widths)
    and a transient of a three-stage chain of inverters built from them, every current and
    voltage written with full precision."""
    vdd = {"tt": 1.8, "ss": 1.6}[section]
    return f"""* kitmodels test: {section}
.lib {lib} {section}
.temp {25 if section == 'tt' else 100}
.option numdgt=12
Vd d 0 {vdd}
Vg g 0 0
Vs dp 0 {vdd}
Xn1 d g 0 0 {NARROW} w=0.36 l=0.15
Xn2 d g 0 0 {NFET} w=0.42 l=0.15
Xn3 d g 0 0 {NFET} w=1.0 l=0.15
Xp1 0 g dp dp {PFET} w=0.42 l=0.15
Xp2 0 g dp dp {PFET} w=1.0 l=0.15
Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0 100p 0 150p {vdd} 600p {vdd} 650p 0 1200p 0)
Xa1 a in 0 0 {NARROW} w=0.36 l=0.15
Xa2 a in vdd vdd {PFET} w=0.42 l=0.15
Xb1 b a 0 0 {NFET} w=0.65 l=0.15
Xb2 b a vdd vdd {PFET} w=1.0 l=0.15
Xc1 c b 0 0 {NFET} w=1.0 l=0.15
Xc2 c b vdd vdd {PFET} w=2.0 l=0.15
Cc c 0 5f
.control
dc Vg 0 {vdd} 0.05
wrdata {out}_dc.txt i(Vd) i(Vs)
dc Vd 0 {vdd} 0.05
wrdata {out}_dcd.txt i(Vd) i(Vs)
tran 1p 1200p 0 2p
wrdata {out}_tran.txt v(a) v(b) v(c) i(Vdd)
.endc
.end
"""


def _run(folder: Path, name: str, deck: str) -> subprocess.CompletedProcess:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=600)


@pytest.mark.parametrize("section", ["tt", "ss"])
def test_cut_simulates_as_the_kit(section, tmp_path):
    outs = {}
    for which, lib in (("kit", KIT_LIB), ("cut", kitmodels.path())):
        p = _run(tmp_path, which, _deck(lib, section, which))
        assert p.returncode == 0 and "Circuit:" in p.stdout, p.stdout[-2000:] + p.stderr[-2000:]
        outs[which] = {k: (tmp_path / f"{which}_{k}.txt").read_text() for k in ("dc", "dcd", "tran")}
    for k in ("dc", "dcd", "tran"):
        assert outs["kit"][k].strip(), f"{section} {k}: the kit's run wrote nothing"
        assert outs["cut"][k] == outs["kit"][k], f"{section} {k}: the cut's numbers differ from the kit's"
        rows = [list(map(float, ln.split())) for ln in outs["kit"][k].splitlines() if ln.strip()]
        assert len(rows) > 30 and any(abs(v) > 1e-6 for r in rows for v in r[1:])   # a real curve


def _cells_deck(lib: Path, section: str, out: str) -> tuple[str, list[str]]:
    """One copy of every cell with devices, on its extraction (C): its inputs toggled one after the
    other (a 100 ps edge every 0.5 ns, each input at its own times), each output loaded with 5 fF;
    every output and the supply current written with full precision. The devices and widths are
    the library's own, every one of them (the independent benches of tests/ run on the cut).
    Returns the deck and its output nets, in the order written."""
    vdd = {"tt": 1.8, "ss": 1.6}[section]
    lines = [f"* kitmodels test, every cell: {section}\n.lib {lib} {section}\n"
             f".temp {25 if section == 'tt' else 100}\n.option numdgt=12\nVdd vdd 0 {vdd}\n"]
    outs, t_ns = [], 0.2
    for cell in spec.all_cells():
        if not cell.has_devices:
            continue
        nl = flow.built(cell.name)["pex_spice"]
        lines.append(f".include {nl}\n")
        ports = subckt_ports(nl, cell.name)
        nets = []
        for p in ports:
            if p in ("VPWR", "VPB"):
                nets.append("vdd")
            elif p in ("VGND", "VNB"):
                nets.append("0")
            else:
                net = f"{cell.name}_{p}".lower()
                nets.append(net)
                if cell.pins.get(p) == "input":
                    pts = [(0, 0)]
                    for k in range(3):     # up and down three times, its edges at times of its own
                        a = t_ns + k * 1.5
                        pts += [(a, 0), (a + 0.1, vdd), (a + 0.75, vdd), (a + 0.85, 0)]
                    t_ns += 0.5
                    lines.append(f"V{net} {net} 0 PWL(" + " ".join(f"{t:g}n {v:g}" for t, v in pts) + ")\n")
                else:
                    lines.append(f"C{net} {net} 0 5f\n")
                    outs.append(net)
        lines.append(f"X{cell.name} {' '.join(nets)} {cell.name}\n")
    stop = t_ns + 5.0
    lines.append(f".control\ntran 2p {stop:g}n 0 10p\nwrdata {out}_cells.txt i(Vdd) "
                 + " ".join(f"v({o})" for o in outs) + "\n.endc\n.end\n")
    return "".join(lines), outs


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    """section -> (what the every-cell deck wrote on the kit's whole file, its output nets): run
    once a module, since two tests compare against tt's."""
    flow.build_all()
    found: dict[str, tuple[str, list[str]]] = {}

    def get(section: str) -> tuple[str, list[str]]:
        if section not in found:
            folder = tmp_path_factory.mktemp(f"kit_cells_{section}")
            deck, nets = _cells_deck(KIT_LIB, section, "kit")
            p = _run(folder, "kit", deck)
            assert p.returncode == 0 and "Circuit:" in p.stdout, p.stdout[-2000:] + p.stderr[-2000:]
            found[section] = ((folder / "kit_cells.txt").read_text(), nets)
        return found[section]
    return get


@pytest.mark.parametrize("section", ["tt", "ss"])
def test_every_cell_simulates_on_the_cut_as_on_the_kit(section, kit_cells, tmp_path):
    """Every cell of the library, with its inputs toggled, prints the same numbers on the cut as on
    the kit's whole file, to the last digit ngspice writes: the tests' independent benches
    (tests/indep.py) load the cut, so that a run does not parse the kit's whole file (5.55 s a
    deck at tt, over 150 decks a run: issue 57)."""
    kit, nets = kit_cells(section)
    deck, cut_nets = _cells_deck(kitmodels.path(), section, "cut")
    p = _run(tmp_path, "cut", deck)
    assert p.returncode == 0 and "Circuit:" in p.stdout, p.stdout[-2000:] + p.stderr[-2000:]
    cut = (tmp_path / "cut_cells.txt").read_text()
    assert cut_nets == nets
    assert kit.strip(), f"{section}: the kit's run wrote nothing"
    assert cut == kit, f"{section}: the cut's numbers differ from the kit's on the cells"
    rows = [list(map(float, ln.split())) for ln in kit.splitlines() if ln.strip()]
    assert len(nets) >= 10 and len(rows) > 100
    swings = [max(r[2 * k + 3] for r in rows) - min(r[2 * k + 3] for r in rows) for k in range(len(nets))]
    assert sum(s > 0.5 for s in swings) >= len(nets) // 2, swings   # the outputs switch: a real run


def test_a_changed_parameter_is_seen(kit_cells, tmp_path):
    """The comparison above sees a copy of the cut whose nfet_01v8 threshold is 5 mV higher (one
    .param of section tt, which nfet_01v8's delvto reads)."""
    text = kitmodels.path().read_text()
    line = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}"
    assert text.count(line) == 1          # section tt's (ss has its own value)
    bad = tmp_path / "bad.lib.spice"
    bad.write_text("* deliberate test damage: sw_vth0 of nfet_01v8 5 mV high in section tt\n"
                   + text.replace(line, line.replace("{0.0+", "{0.005+")))
    outs = {}
    for which, lib in (("kit", KIT_LIB), ("bad", bad)):
        p = _run(tmp_path, which, _deck(lib, "tt", which))
        assert p.returncode == 0 and "Circuit:" in p.stdout, p.stdout[-2000:]
        outs[which] = (tmp_path / f"{which}_dc.txt").read_text()
    assert outs["bad"] != outs["kit"]
    # and the every-cell comparison sees it too
    p = _run(tmp_path, "bad", _cells_deck(bad, "tt", "bad")[0])
    assert p.returncode == 0 and "Circuit:" in p.stdout, p.stdout[-2000:]
    kit = kit_cells("tt")[0]
    assert kit.strip() and (tmp_path / "bad_cells.txt").read_text() != kit


def test_a_device_the_cut_lacks_fails(tmp_path):
    deck = (f"* a device the cut does not hold\n.lib {kitmodels.path()} tt\n"
            "Vd d 0 1.8\nX1 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.op\n.end\n")
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path / "unknown", "unknown")


def test_a_section_the_cut_lacks_fails(tmp_path):
    deck = f"* ff is not cut\n.lib {kitmodels.path()} ff\nVd d 0 1.8\nR1 d 0 1k\n.op\n.end\n"
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path / "ff", "ff")


# --- garbled libraries ---------------------------------------------------------------------------
def _lib(tmp_path: Path, includes: list[str], section: str = "tt", ends: bool = True) -> Path:
    body = "\n".join(f".include {i}" for i in includes)
    path = tmp_path / "garbled.lib.spice"
    path.write_text(f"* deliberate test damage: a garbled model library\n.lib {section}\n{body}\n"
                    + (f".endl {section}\n" if ends else ""))
    return path


FULL = [str(CONTINUOUS / "parameters_fet_tt.spice"), str(CONTINUOUS / "models_global.spice"),
        str(CONTINUOUS / "models_fet.spice"),
        str(PDK_ROOT / "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice")]


def test_a_whole_library_of_ours_cuts(tmp_path):
    """The garbled cases below differ from this one in one thing each."""
    text = kitmodels.section_text("tt", _lib(tmp_path, FULL))
    assert text.count(".subckt") >= 3


@pytest.mark.parametrize("case", ["device_missing", "device_twice", "section_missing", "include_missing",
                                  "no_endl", "subckt_without_ends"])
def test_a_garbled_library_stops_the_cut(case, tmp_path):
    includes, section, ends = list(FULL), "tt", True
    if case == "device_missing":
        includes = FULL[:3]                                  # no special_nfet_01v8
    elif case == "device_twice":
        includes = FULL + [FULL[2]]                          # models_fet.spice twice
    elif case == "section_missing":
        section = "tt_mm_missing"
    elif case == "include_missing":
        includes = FULL + [str(tmp_path / "no_such_file.spice")]
    elif case == "no_endl":
        ends = False
    elif case == "subckt_without_ends":
        cut = tmp_path / "cut.spice"
        cut.write_text("* deliberate test damage\n.subckt broken a b\nR1 a b 1k\n")
        includes = FULL + [str(cut)]
    path = _lib(tmp_path, includes, section, ends)
    with pytest.raises(tech.SetupError):
        kitmodels.section_text("tt", path)
