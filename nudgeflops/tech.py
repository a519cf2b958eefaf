"""Technology in one place: paths into the kit, the row template and the design rules.

Values come from the kit where the kit has them:
- the site (unithd, 0.46 x 2.72 um) from sky130_fd_sc_hd's technology LEF,
- the minimum widths, spacings and enclosures from the messages of the kit's KLayout deck
  (sky130A_mr.drc), e.g. ``li.3 : min. li spacing : 0.17um``.
Layout is written in Magic's ``magscale 1 2`` grid: one unit is 5 nm.
"""
from __future__ import annotations

import functools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

UNIT_UM = 0.005  # one .mag unit under "magscale 1 2"
# The kit is named by $PDK, as the kit's own tools and ORFS name it; the rules, the row and the
# devices of this library are drawn for sky130A, so another name is refused (pdk_root()).
SUPPORTED_PDKS = ("sky130A",)
PDK = os.environ.get("PDK") or SUPPORTED_PDKS[0]


class SetupError(RuntimeError):
    """A missing tool or kit: reported as one line, exit code 2."""


class ToolHung(Exception):
    """A tool ran past its guard time and was stopped. Not a check's verdict (the damage suite
    never counts it as a catch): the run fails with this message. Deliberately not a
    RuntimeError, so that no handler of a tool's own failure swallows it."""


# Limits are counts (iterations, points, bisection rounds); a time-out is only a guard against a
# hung tool. NUDGE_HUNG_TOOL_S replaces every guard (the tests set a short one on a fake tool).
def guard_s(default_s: float) -> float:
    return float(os.environ.get("NUDGE_HUNG_TOOL_S") or default_s)


def run_tool(cmd: list[str], default_guard_s: float, **kwargs) -> subprocess.CompletedProcess:
    """subprocess.run with the hung-tool guard: past it the tool is killed and ToolHung raised."""
    limit = guard_s(default_guard_s)
    try:
        return subprocess.run(cmd, timeout=limit, **kwargs)
    except subprocess.TimeoutExpired:
        raise ToolHung(f"{Path(cmd[0]).name} did not finish within its {limit:g} s guard and was stopped "
                       f"(a hung tool: the run fails, no verdict is drawn from it): {' '.join(map(str, cmd))[:200]}") from None


def um(value_um: float) -> int:
    """Micrometres to .mag units (5 nm), refusing values off the 5 nm grid."""
    units = round(value_um / UNIT_UM)
    if abs(units * UNIT_UM - value_um) > 1e-6:
        raise ValueError(f"{value_um} um is off the 5 nm manufacturing grid")
    return units


def to_um(units: int) -> float:
    return round(units * UNIT_UM, 4)


@functools.lru_cache(maxsize=None)
def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError(f"PDK_ROOT is not set: point it at the folder that holds {PDK} (e.g. /opt/pdk)")
    path = Path(root)
    if not (path / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc").is_file():
        raise SetupError(f"PDK_ROOT={root} holds no {PDK} kit ({PDK}/libs.tech/magic/{PDK}.magicrc is missing; "
                         f"PDK={PDK})")
    if PDK not in SUPPORTED_PDKS:
        raise SetupError(f"PDK={PDK}: nudge-flops is drawn for {', '.join(SUPPORTED_PDKS)} only")
    return path


def kit(*parts: str) -> Path:
    return pdk_root().joinpath(PDK, *parts)


def cores() -> int:
    """The cores this process may run on (taskset and CI limits included; os.cpu_count, and so
    a pool's default size, is the machine's): the default size of every pool."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"{name} is not on PATH: install it or add its folder to PATH")
    return path


# --- files of the kit that the flow reads -------------------------------------------------
def magicrc() -> Path:
    return kit("libs.tech", "magic", f"{PDK}.magicrc")


def netgen_setup() -> Path:
    return kit("libs.tech", "netgen", f"{PDK}_setup.tcl")


def xschemrc() -> Path:
    return kit("libs.tech", "xschem", "xschemrc")


def klayout_deck() -> Path:
    return kit("libs.tech", "klayout", "drc", f"{PDK}_mr.drc")


def spice_models() -> Path:
    """The model library every bench loads: the kit's combined/sky130.lib.spice (it loads
    several times faster than libs.tech/ngspice's), its sections cut down to this library's
    devices (nudgeflops/kitmodels.py says what is kept and why)."""
    from . import kitmodels
    return kitmodels.path()


def hd_gds() -> Path:
    return kit("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


def hd_tlef() -> Path:
    return kit("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")


def hd_tracks_info() -> Path:
    """The routing tracks P&R lays over sky130_fd_sc_hd rows (the kit's own tracks.info, as the
    sky130hd platform's make_tracks.tcl lays them)."""
    return kit("libs.tech", "openlane", "sky130_fd_sc_hd", "tracks.info")


@functools.lru_cache(maxsize=None)
def via_met1(via: str) -> tuple[int, int]:
    """Half width and half height (.mag units) of the met1 pad of one of the kit's vias as P&R
    draws it (the technology LEF's ``VIA L1M1_PR DEFAULT``, ``VIA M1M2_PR DEFAULT``)."""
    m = re.search(rf"(?ms)^VIA {via} DEFAULT\n.*?LAYER met1 ;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)",
                  hd_tlef().read_text())
    if not m:
        raise SetupError(f"{hd_tlef()} has no VIA {via} DEFAULT with a met1 pad")
    x1, y1, x2, y2 = (um(float(v)) for v in m.groups())
    return (x2 - x1) // 2, (y2 - y1) // 2


@functools.lru_cache(maxsize=None)
def tracks() -> dict[tuple[str, str], tuple[int, int]]:
    """(layer, "X" or "Y") -> (offset, pitch) in .mag units: "Y" gives the y of the horizontal
    tracks (met1: 0.17 + k * 0.34 um), "X" the x of the vertical ones (met2: 0.23 + k * 0.46 um).
    In a cell's own frame as well: rows and sites sit on whole pitches of both."""
    out = {}
    for line in hd_tracks_info().read_text().splitlines():
        f = line.split()
        if len(f) == 4:
            out[(f[0], f[1])] = (um(float(f[2])), um(float(f[3])))
    if ("met1", "Y") not in out or ("met2", "X") not in out:
        raise SetupError(f"{hd_tracks_info()} gives no met1 Y or met2 X tracks")
    return out


# --- the row template ------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    site_w: int        # unithd width
    height: int        # cell height
    rail_w: int        # met1 VPWR/VGND rail width, centred on the top and bottom edges
    li_rail_w: int     # li1 rail under the met1 rail, joined to it by mcon
    nwell_y0: int      # lower nwell edge, the hd row convention so nwells merge across cells
    nwell_ext: int     # nwell overhang past the cell edge (left, right and top)
    # Implant and threshold bands of the row, full cell width, as sky130_fd_sc_hd lays them so
    # that any two cells (ours or the kit's) abut without implant slivers or corner contacts:
    nsdm: tuple[int, int]      # logic cells: NSDM from below the bottom edge up to here
    psdm: tuple[int, int]      # logic cells: PSDM from here to above the top edge
    hvtp: tuple[int, int]      # every cell, the tap included
    tap_psdm: tuple[tuple[int, int], ...]   # the tap's own pattern: p+ around the p-tap ...
    tap_nsdm: tuple[tuple[int, int], ...]   # ... n+ around the n-tap, each joining the row's
    implant_enc: int           # implant past diffusion (Magic grows nsdm/psdm 0.125 um)

    def width(self, sites: int) -> int:
        return sites * self.site_w


@functools.lru_cache(maxsize=None)
def row() -> Row:
    text = hd_tlef().read_text()
    match = re.search(r"SITE unithd\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise SetupError(f"no SITE unithd in {hd_tlef()}")
    return Row(site_w=um(float(match.group(1))), height=um(float(match.group(2))),
               rail_w=um(0.48), li_rail_w=um(0.17),
               # the nwell edge at 1.305 um is the row's convention: nwells of neighbouring
               # cells in sky130_fd_sc_hd start there, so ours merge with theirs.
               nwell_y0=um(1.305), nwell_ext=um(0.19),
               nsdm=(um(-0.19), um(1.015)), psdm=(um(1.355), um(2.91)), hvtp=(um(1.25), um(2.72)),
               # 0.38 um (nsdm.1/psdm.1) between same-type corners of a tap and a logic cell
               tap_psdm=((um(0.19), um(0.975)), (um(2.53), um(2.91))),
               tap_nsdm=((um(-0.19), um(0.19)), (um(1.395), um(2.53))),
               implant_enc=um(0.125))


# --- design rules ----------------------------------------------------------------------------
# Widths and spacings are read from the messages of the kit's KLayout deck
# ("li.3 : min. li spacing : 0.17um"); the deck states no enclosures or overhangs, so those are
# read from the DRC section of Magic's sky130A.tech, whose statements end in the rule's name,
# e.g. ``overhang *poly allfetsstd,allfetsspecial 130 "poly overhang of transistor < %d (poly.8)"``.
_RULE_MSG = re.compile(r'output\("([\w.]+)",\s*"[^"]*?:\s*([\d.]+)\s*um"\)')
_MAGIC_STMT = re.compile(r'^(\w+)\s+(.*?)\s(\d+)\s[^"]*"([^"]*?)\(([^()"]+)\)"')


@functools.lru_cache(maxsize=None)
def deck_rules() -> dict[str, float]:
    rules: dict[str, float] = {}
    for name, value in _RULE_MSG.findall(klayout_deck().read_text()):
        rules.setdefault(name, float(value))
    return rules


@functools.lru_cache(maxsize=None)
def magic_drc_section() -> str:
    """The drc section of Magic's sky130A.tech, continuation lines joined (a backslash at a line's
    end joins the next)."""
    text = kit("libs.tech", "magic", f"{PDK}.tech").read_text().replace("\\\n", " ")
    start = text.index("\ndrc\n")
    return text[start:text.index("\nend", start + 4)]


@functools.lru_cache(maxsize=None)
def magic_drc_statements() -> list[tuple[str, str, int, str, str]]:
    """(keyword, layers, value_nm, message, rule) for each rule-tagged Magic DRC statement."""
    statements: list[str] = []
    for line in magic_drc_section().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith('"') and statements:
            statements[-1] += " " + line   # the message continues the statement above
        else:
            statements.append(line)
    found = []
    for st in statements:
        m = _MAGIC_STMT.search(st)
        if m:
            found.append((m.group(1), m.group(2), int(m.group(3)), m.group(4), m.group(5)))
    return found


def magic_rule(rule: str, message_has: str = "") -> int:
    for _kw, _layers, value_nm, message, name in magic_drc_statements():
        if name == rule and message_has in message:
            return um(value_nm / 1000)
    raise SetupError(f"Magic's tech file states no rule {rule} ({message_has!r})")


@dataclass(frozen=True)
class Rules:
    """Rules the generators design to, in .mag units; the comment names the kit's rule."""
    diff_w: int            # difftap.1
    diff_space: int        # difftap.3
    poly_w: int            # poly.1a
    poly_space: int        # poly.2
    poly_endcap: int       # poly.8: poly past diff at the gate's ends
    diff_past_gate: int    # poly.7: diff past the gate (source/drain length)
    poly_diff_space: int   # poly.4
    licon: int             # licon.1
    licon_space: int       # licon.2
    licon_diff_enc: int    # licon.5a
    licon_diff_enc_1d: int  # licon.5c, in one direction
    licon_gate_space: int  # licon.11, standard-cell gate
    licon_poly_enc: int    # licon.8
    licon_poly_enc_1d: int  # licon.8a, in one direction
    polycont_diff_space: int  # licon.14
    polycont_pdiff_space: int  # licon.9 + psdm.5a
    li_w: int              # li.1
    li_space: int          # li.3
    li_licon_enc_1d: int   # li.5, in one direction
    mcon: int              # ct.1
    mcon_space: int        # ct.2
    tap_licon_enc_1d: int  # licon.7
    nwell_pdiff_enc: int   # diff/tap.8
    ndiff_nwell_space: int  # diff/tap.9
    npc_space: int         # npc.2
    npc_enc: int           # NPC around a poly contact (Magic's cifoutput grows pc by 0.1 um)
    gate_l: int            # L of every logic device
    nfet_w_min: int        # under areaid.standardc
    pfet_w_min: int


def polycont_edge_margin() -> int:
    """Closest a poly contact comes to a cell edge: its NPC keeps the whole NPC spacing from the
    edge, since kit cells (dfxtp_1 among them) bring their NPC right up to their boundary."""
    r = rules()
    return r.npc_space + r.npc_enc


@functools.lru_cache(maxsize=None)
def rules() -> Rules:
    deck = deck_rules()

    def d(name: str) -> int:
        if name not in deck:
            raise SetupError(f"the KLayout deck {klayout_deck()} states no rule {name}")
        return um(deck[name])

    return Rules(
        diff_w=d("difftap.1_a"), diff_space=d("difftap.3"),
        poly_w=d("poly.1a"), poly_space=d("poly.2"),
        poly_endcap=magic_rule("poly.8", "of transistor"),
        diff_past_gate=magic_rule("poly.7", "nFET"),
        poly_diff_space=magic_rule("poly.4"),
        licon=d("licon.3"), licon_space=d("licon.2"),
        licon_diff_enc=magic_rule("licon.5a", "N-diffusion"),
        licon_diff_enc_1d=magic_rule("licon.5c", "N-diffusion"),
        licon_gate_space=magic_rule("licon.11", "standard cell"),
        licon_poly_enc=magic_rule("licon.8"), licon_poly_enc_1d=magic_rule("licon.8a"),
        polycont_diff_space=magic_rule("licon.14"),
        polycont_pdiff_space=magic_rule("licon.9 + psdm.5a"),
        li_w=d("li.1"), li_space=d("li.3"),
        li_licon_enc_1d=magic_rule("li.5", "poly contact"),
        mcon=d("ct.1_a"), mcon_space=d("ct.2"),
        tap_licon_enc_1d=magic_rule("licon.7", "N-tap"),
        nwell_pdiff_enc=magic_rule("diff/tap.8"), ndiff_nwell_space=magic_rule("diff/tap.9"),
        npc_space=d("npc.2"), npc_enc=um(0.1),
        gate_l=um(0.15), nfet_w_min=um(0.36), pfet_w_min=um(0.42),
    )


NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
# the name Magic (and the kit's own hd netlists) give a standard-cell nfet under 0.42 um wide
NFET_NARROW = "sky130_fd_pr__special_nfet_01v8"
