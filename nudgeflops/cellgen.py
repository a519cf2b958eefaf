"""Cell generators: parameters in, a Layout on the row template out.

Every coordinate is derived from the rules in tech.py and the recipe's parameters (device widths,
finger counts); nothing is taken from a kit cell. A generator sizes the cell to whole sites and
centres its devices in it.
"""
from __future__ import annotations

import math

from . import tech
from .layout import DEVICE_ON, Layout, Rect


class RecipeError(ValueError):
    pass


def _sites_for(width: int) -> int:
    return max(1, math.ceil(width / tech.row().site_w))


def _snap(v_um: float) -> int:
    return tech.um(round(v_um / tech.UNIT_UM) * tech.UNIT_UM)


class _Vertical:
    """Vertical plan shared by the generators: where n and p diffusion may sit.

    The diffusion keeps half the diff spacing from the cell's top and bottom edges (the next row
    is mirrored onto them) and the contacts on it stay one li spacing from the li1 rails."""

    def __init__(self) -> None:
        row, rl = tech.row(), tech.rules()
        hl = row.li_rail_w // 2
        # lowest ndiff edge: the drain li (contact - li.5 overhang) keeps li.3 from the rail li
        self.n_bottom = max(rl.diff_space // 2 + 1,
                            hl + rl.li_space + rl.li_licon_enc_1d - rl.licon_diff_enc_1d)
        self.p_top = row.height - self.n_bottom
        self.n_top_max = min(row.nwell_y0 - rl.ndiff_nwell_space, row.nsdm[1] - row.implant_enc)
        self.p_bottom_min = max(row.nwell_y0 + rl.nwell_pdiff_enc, row.psdm[0] + row.implant_enc)


def _device_rows(lay: Layout, wn: int, wp: int) -> tuple[int, int, int, int]:
    v = _Vertical()
    rl = tech.rules()
    if wn < rl.nfet_w_min or wp < rl.pfet_w_min:
        raise RecipeError(f"{lay.name}: W below the minimum (nfet {tech.to_um(rl.nfet_w_min)} um, "
                          f"pfet {tech.to_um(rl.pfet_w_min)} um)")
    yn0, yn1 = v.n_bottom, v.n_bottom + wn
    yp1 = v.p_top
    yp0 = yp1 - wp
    if yn1 > v.n_top_max:
        raise RecipeError(f"{lay.name}: nfet W {tech.to_um(wn)} um does not fit under the nwell")
    if yp0 < v.p_bottom_min:
        raise RecipeError(f"{lay.name}: pfet W {tech.to_um(wp)} um does not fit in the nwell")
    return yn0, yn1, yp0, yp1


def inverter(name: str, wn_um: float, wp_um: float, fingers: int = 1) -> Layout:
    """A clock inverter of ``fingers`` parallel devices: contact columns S D S D ... with
    the gates between them, a poly bar joining the gates in the middle of the cell, the input
    contact over the first source column and, level with it from column 1 on, a li1 bar joining
    the drains."""
    rl = tech.rules()
    wn, wp = _snap(wn_um), _snap(wp_um)
    c, gs, L = rl.licon, rl.licon_gate_space, rl.gate_l
    pitch = c + 2 * gs + L
    enc = rl.licon_diff_enc
    diff_w = 2 * enc + c + fingers * pitch
    # wide enough for the diffusion and for the input contact over column 0 to keep its NPC
    # off the cell edge
    edge = max(rl.diff_space // 2 + 1, tech.polycont_edge_margin() - enc)
    sites = _sites_for(diff_w + 2 * edge)
    lay = Layout(name, sites)
    lay.row_template()
    lay.implant_bands()
    x_diff = (lay.width - diff_w) // 2
    col_x = [x_diff + enc + i * pitch for i in range(fingers + 1)]
    gate_x = [x + c + gs for x in col_x[:-1]]
    yn0, yn1, yp0, yp1 = _device_rows(lay, wn, wp)
    hl = tech.row().li_rail_w // 2
    e1 = rl.licon_diff_enc_1d
    lay.rect("ndiff", x_diff, yn0, x_diff + diff_w, yn1)
    lay.rect("pdiff", x_diff, yp0, x_diff + diff_w, yp1)
    # gates: poly stubs outside the channels, the channel painted as the device layer
    for gx in gate_x:
        lay.rect("scnmos", gx, yn0, gx + L, yn1)
        lay.rect("scpmoshvt", gx, yp0, gx + L, yp1)
        lay.rect("poly", gx, yn0 - rl.poly_endcap, gx + L, yn0)
        lay.rect("poly", gx, yn1, gx + L, yp0)
        lay.rect("poly", gx, yp1, gx + L, yp1 + rl.poly_endcap)
    # middle of the cell: input contact and the drains' join, each one li spacing apart
    n_li_top = yn1 - e1 + rl.li_licon_enc_1d
    p_li_bot = yp0 + e1 - rl.li_licon_enc_1d
    pc_lo = max(yn1 + rl.polycont_diff_space, n_li_top + rl.li_space + rl.li_licon_enc_1d)
    pc_hi = min(yp0 - rl.polycont_diff_space, p_li_bot - rl.li_space - rl.li_licon_enc_1d)
    if pc_hi - pc_lo < c:
        raise RecipeError(f"{name}: no room between n and p for the input contact")
    pc_y = pc_lo
    pe = rl.licon_poly_enc
    pe1 = rl.licon_poly_enc_1d
    pc_x = col_x[0]
    lay.rect("poly", pc_x - pe1, pc_y - pe, gate_x[-1] + L, pc_y + c + pe)
    lay.rect("polycont", pc_x, pc_y, pc_x + c, pc_y + c)
    a_li = lay.rect("locali", pc_x, pc_y - rl.li_licon_enc_1d, pc_x + c, pc_y + c + rl.li_licon_enc_1d)
    lay.port("A", "locali", a_li, "input")
    h = lay.height
    y_drains = []
    for i, x in enumerate(col_x):
        lay.contact_column("ndiff", x, yn0 + e1, yn1 - e1)
        lay.contact_column("pdiff", x, yp0 + e1, yp1 - e1)
        if i % 2 == 0:   # sources to the rails
            lay.rect("locali", x, -hl, x + c, n_li_top)
            lay.rect("locali", x, p_li_bot, x + c, h + hl)
        else:
            y_drains.append(lay.rect("locali", x, yn0 + e1 - rl.li_licon_enc_1d, x + c, p_li_bot + (yp1 - yp0) - 2 * e1 + 2 * rl.li_licon_enc_1d))
    if fingers > 1:
        # the join starts at column 1, one li spacing right of the input's li over column 0
        lay.rect("locali", col_x[1], pc_y, col_x[-1 if fingers % 2 else -2] + c, pc_y + c)
    y_pin = y_drains[0]
    lay.port("Y", "locali", Rect(y_pin.x1, pc_y, y_pin.x2, pc_y + c), "output")
    return lay


def decap(name: str, wn_um: float, wp_um: float, l_um: float, sites: int | None = None) -> Layout:
    """Decoupling capacitance between the rails, as the kit's decaps do it: a long-L nfet
    (S=D=VGND, G=VPWR) and pfet (S=D=VPWR, G=VGND). The nfet's gate contact sits in the middle
    over column 1 and goes up to VPWR, the pfet's over column 0 and goes down to VGND, so their
    li1 never cross."""
    rl = tech.rules()
    wn, wp, L = _snap(wn_um), _snap(wp_um), _snap(l_um)
    c, gs, enc = rl.licon, rl.licon_gate_space, rl.licon_diff_enc
    diff_w = 2 * enc + 2 * c + 2 * gs + L
    min_sites = _sites_for(diff_w + rl.diff_space)
    sites = sites or min_sites
    if sites < min_sites:
        raise RecipeError(f"{name}: L {l_um} um needs {min_sites} sites")
    lay = Layout(name, sites)
    lay.row_template()
    lay.implant_bands()
    x_diff = (lay.width - diff_w) // 2
    x0 = x_diff + enc
    gx = x0 + c + gs
    x1 = gx + L + gs
    yn0, yn1, yp0, yp1 = _device_rows(lay, wn, wp)
    hl, e1, li5 = tech.row().li_rail_w // 2, rl.licon_diff_enc_1d, rl.li_licon_enc_1d
    h = lay.height
    pe, pe1 = rl.licon_poly_enc, rl.licon_poly_enc_1d
    lay.rect("ndiff", x_diff, yn0, x_diff + diff_w, yn1)
    lay.rect("pdiff", x_diff, yp0, x_diff + diff_w, yp1)
    lay.rect("scnmos", gx, yn0, gx + L, yn1)
    lay.rect("scpmoshvt", gx, yp0, gx + L, yp1)
    # endcaps (poly.8) at both ends of both gates; the stubs below leave from the inner ends
    lay.rect("poly", gx, yn0 - rl.poly_endcap, gx + L, yn0)
    lay.rect("poly", gx, yn1, gx + L, yn1 + rl.poly_endcap)
    lay.rect("poly", gx, yp1, gx + L, yp1 + rl.poly_endcap)
    lay.rect("poly", gx, yp0 - rl.poly_endcap, gx + L, yp0)
    n_li_top = yn1 - e1 + li5
    p_li_bot = yp0 + e1 - li5
    # nfet gate contact (low) over column 1, pfet gate contact (high) over column 0
    lo_pc = max(yn1 + rl.polycont_diff_space, n_li_top + rl.li_space + li5)
    hi_pc = min(yp0 - rl.polycont_diff_space, p_li_bot - rl.li_space - li5) - c
    sw = min(L, pe1 + c + pe1)   # width of the poly stub that leaves each channel
    apart_in_x = L - 2 * sw >= rl.poly_space
    if not apart_in_x and hi_pc - pe - (lo_pc + c + pe) < rl.poly_space:
        raise RecipeError(f"{name}: no room for both gate contacts between n and p diffusion")
    # with the stubs apart in x, each pad still clears the other gate's endcap (full gate length)
    if apart_in_x and (lo_pc + c + pe > yp0 - rl.poly_endcap - rl.poly_space
                       or hi_pc - pe < yn1 + rl.poly_endcap + rl.poly_space):
        raise RecipeError(f"{name}: no room for the gate contacts between n and p diffusion")
    # n gate poly: up from the channel's right end, then right to the contact over column 1
    lay.rect("poly", gx + L - sw, yn1, gx + L, lo_pc - pe)
    m = tech.polycont_edge_margin()
    pcx0, pcx1 = max(x0, m), min(x1, lay.width - m - c)   # the contacts keep NPC off the edges
    lay.rect("poly", min(gx + L - sw, pcx1 - pe1), lo_pc - pe, max(gx + L, pcx1 + c + pe1), lo_pc + c + pe)
    lay.rect("polycont", pcx1, lo_pc, pcx1 + c, lo_pc + c)
    lay.rect("locali", pcx1, lo_pc - li5, x1 + c, lo_pc + c + li5)   # jog to column 1
    # p gate poly: down from the channel's left end, then left to the contact over column 0
    lay.rect("poly", gx, hi_pc + c + pe, gx + sw, yp0)
    lay.rect("poly", min(gx, pcx0 - pe1), hi_pc - pe, max(gx + sw, pcx0 + c + pe1), hi_pc + c + pe)
    lay.rect("polycont", pcx0, hi_pc, pcx0 + c, hi_pc + c)
    lay.rect("locali", x0, hi_pc - li5, pcx0 + c, hi_pc + c + li5)   # jog to column 0
    half_space = (rl.poly_space + 1) // 2   # the neighbour's poly may come as close
    if x0 - pe1 < half_space or x1 + c + pe1 > lay.width - half_space:
        raise RecipeError(f"{name}: the gate contacts come within {tech.to_um(half_space)} um of the "
                          f"cell edge: shorten L or widen the cell")
    for x in (x0, x1):
        lay.contact_column("ndiff", x, yn0 + e1, yn1 - e1)
        lay.contact_column("pdiff", x, yp0 + e1, yp1 - e1)
    lay.rect("locali", x0, -hl, x0 + c, hi_pc + c + li5)        # p gate to VGND
    lay.rect("locali", x1, lo_pc - li5, x1 + c, h + hl)         # n gate to VPWR
    lay.rect("locali", x0, p_li_bot, x0 + c, h + hl)                # p column 0 to VPWR
    lay.rect("locali", x1, -hl, x1 + c, n_li_top)                   # n column 1 to VGND
    return lay


def tie(name: str, wn_um: float, wp_um: float) -> Layout:
    """Tie cell without a gate on a rail and with one stable state: HI from a pfet whose gate X
    is held low by a diode-connected nfet, LO from an nfet whose gate Y is held high by a
    diode-connected pfet. Two single-gate groups side by side:
      group 0: nfet X(col 0)-VGND(col 1), pfet VPWR(col 0)-HI(col 1), gate X, contact to n col 0
      group 1: nfet VGND(col 0)-LO(col 1), pfet Y(col 0)-VPWR(col 1), gate Y, contact to p col 0"""
    rl = tech.rules()
    wn, wp = _snap(wn_um), _snap(wp_um)
    c, gs, L, enc = rl.licon, rl.licon_gate_space, rl.gate_l, rl.licon_diff_enc
    group_w = 2 * enc + 2 * c + 2 * gs + L
    edge = max(rl.diff_space // 2 + 1, tech.polycont_edge_margin() - enc)
    sites = _sites_for(2 * group_w + rl.diff_space + 2 * edge)
    lay = Layout(name, sites)
    lay.row_template()
    lay.implant_bands()
    yn0, yn1, yp0, yp1 = _device_rows(lay, wn, wp)
    hl, e1, li5 = tech.row().li_rail_w // 2, rl.licon_diff_enc_1d, rl.li_licon_enc_1d
    pe, pe1, h = rl.licon_poly_enc, rl.licon_poly_enc_1d, lay.height
    n_li_top = yn1 - e1 + li5
    p_li_bot = yp0 + e1 - li5
    pc_y = max(yn1 + rl.polycont_diff_space, n_li_top + rl.li_space + li5)
    if pc_y + c + li5 + rl.li_space > p_li_bot or pc_y + c + rl.polycont_diff_space > yp0:
        raise RecipeError(f"{name}: no room for the gate contacts between n and p diffusion")
    x_start = (lay.width - (2 * group_w + rl.diff_space)) // 2
    for g in (0, 1):
        xd = x_start + g * (group_w + rl.diff_space)
        x0, gx = xd + enc, xd + enc + c + gs
        x1 = gx + L + gs
        lay.rect("ndiff", xd, yn0, xd + group_w, yn1)
        lay.rect("pdiff", xd, yp0, xd + group_w, yp1)
        lay.rect("scnmos", gx, yn0, gx + L, yn1)
        lay.rect("scpmoshvt", gx, yp0, gx + L, yp1)
        lay.rect("poly", gx, yn0 - rl.poly_endcap, gx + L, yn0)
        lay.rect("poly", gx, yn1, gx + L, yp0)
        lay.rect("poly", gx, yp1, gx + L, yp1 + rl.poly_endcap)
        lay.rect("poly", x0 - pe1, pc_y - pe, gx + L, pc_y + c + pe)
        lay.rect("polycont", x0, pc_y, x0 + c, pc_y + c)
        for x in (x0, x1):
            lay.contact_column("ndiff", x, yn0 + e1, yn1 - e1)
            lay.contact_column("pdiff", x, yp0 + e1, yp1 - e1)
        pin_lo, pin_hi = pc_y, pc_y + c   # the output pin's li reaches the contact's height
        if g == 0:   # X: gate contact down to the nfet's drain; HI up from the pfet's drain
            lay.rect("locali", x0, yn0 + e1 - li5, x0 + c, pc_y + c + li5)
            lay.rect("locali", x0, p_li_bot, x0 + c, h + hl)
            lay.rect("locali", x1, -hl, x1 + c, n_li_top)
            out = lay.rect("locali", x1, pin_lo, x1 + c, yp1 - e1 + li5)
            lay.port("HI", "locali", Rect(out.x1, pin_lo, out.x2, pin_hi), "output")
        else:        # Y: gate contact up to the pfet's drain; LO down from the nfet's drain
            lay.rect("locali", x0, pc_y - li5, x0 + c, yp1 - e1 + li5)
            lay.rect("locali", x0, -hl, x0 + c, n_li_top)
            lay.rect("locali", x1, p_li_bot, x1 + c, h + hl)
            out = lay.rect("locali", x1, yn0 + e1 - li5, x1 + c, pin_hi)
            lay.port("LO", "locali", Rect(out.x1, pin_lo, out.x2, pin_hi), "output")
    return lay


def tap(name: str, sites: int = 1, ntap_h_um: float = 0.8, ptap_h_um: float = 0.5) -> Layout:
    """Well tap: an n-tap in the nwell tied to VPWR and a p-tap tied to VGND, each a column of
    contacts under a li1 strap to its rail. No devices."""
    rl = tech.rules()
    lay = Layout(name, sites)
    lay.properties["LEFclass"] = "CORE WELLTAP"
    lay.row_template()
    lay.implant_bands(tap=True)
    row = tech.row()
    c = rl.licon
    x = (lay.width - c) // 2
    v = _Vertical()
    ntap_h, ptap_h = _snap(ntap_h_um), _snap(ptap_h_um)
    # tap diffusion as wide as its contacts (the contact column fills the site less the diff
    # spacing to the neighbours), the contacts enclosed by licon.7 along the column
    if c > row.site_w * sites - rl.diff_space:
        raise RecipeError(f"{name}: a tap contact does not fit in {sites} site(s)")
    row_enc = row.implant_enc
    ny1 = min(v.p_top, row.tap_nsdm[1][1] - row_enc)
    ny0 = ny1 - ntap_h
    if ny0 < row.tap_nsdm[1][0] + row_enc:
        raise RecipeError(f"{name}: n-tap of {ntap_h_um} um does not fit in the tap's n+ band")
    py0 = max(v.n_bottom, row.tap_psdm[0][0] + row_enc)
    py1 = py0 + ptap_h
    if py1 > row.tap_psdm[0][1] - row_enc:
        raise RecipeError(f"{name}: p-tap of {ptap_h_um} um does not fit in the tap's p+ band")
    lay.rect("nsubdiff", x, ny0, x + c, ny1)
    lay.rect("psubdiff", x, py0, x + c, py1)
    e7 = rl.tap_licon_enc_1d
    lay.contact_column("nsubdiff", x, ny0 + e7, ny1 - e7)
    lay.contact_column("psubdiff", x, py0 + e7, py1 - e7)
    hl = row.li_rail_w // 2
    lay.rect("locali", x, ny0 + e7 - rl.li_licon_enc_1d, x + c, lay.height + hl)
    lay.rect("locali", x, -hl, x + c, py1 - e7 + rl.li_licon_enc_1d)
    return lay


GENERATORS = {"inverter": inverter, "decap": decap, "tie": tie, "tap": tap}
