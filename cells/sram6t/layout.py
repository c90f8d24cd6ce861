#!/usr/bin/env python3
"""Physical view of the sram6t cell (IHP SG13G2, ordinary logic rules).

Writes <out> (default build/sram6t/layout/sram6t.gds) with top cell ``sram6t``
and, next to it, sram6t_2x2.gds (mirrored 2x2 tile, top ``sram6t_2x2``).

Topology ("thin cell", all gates horizontal, point-symmetric device order):
  columns  NL | PL | PR | NR   (NMOS left, PMOS left, PMOS right, NMOS right)
  rows     B0 (y=0) G1 M G2 B1 (y=H)  -- B0/B1 contacts are shared with the
           Y-mirrored neighbour, the WL poly contacts and the substrate tap
           sit on the X boundaries and are shared with the X-mirrored one.
  NL: VSS@B0  PD_L@G1  Q@M   PG_L@G2  BL@B1
  PL: VDD@B0  PU_L@G1  Q@M
  PR:                  QB@M  PU_R@G2  VDD@B1    (+ NWell tap at PL/B1)
  NR: BLB@B0  PG_R@G1  QB@M  PD_R@G2  VSS@B1
Routing: BL, BLB, VSS, VDD vertical Metal2; WL horizontal Metal3;
         Q/QB cross-couple on Metal1; VSS(B1) strapped to the VSS Metal2 line
         by a cell-local Metal3 bar (per-column virtual ground stays separate).
No layer 25/0 (SRAM) or other rule-relaxing marker is drawn.

Run with a python that has klayout.db ($PYTHON_EXE), PYTHONPATH=<repo>/src.
Broken variants for tests: --break {contact_shift,sd_contact_shift,open_q,
no_ptap,vss_vsub,short_q_vss,short_bl_blb} (see main()); sized variants:
--pd-w/--pg-w/--pu-w UM (device widths), --gat-b-cut UM (poly spacing cut).
Other 6T cells draw with this generator and their own device sizes (Sizes:
widths and the gate lengths; cells/sram6t_lv/layout.py).
"""
from __future__ import annotations

import argparse
import math
from collections import namedtuple
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

import klayout.db as kdb  # noqa: E402

from bitcellmargins import layout_primitives as lp  # noqa: E402
from bitcellmargins.layout_primitives import RULES as R, snap  # noqa: E402

# device sizes (must match cells/sram6t/sram6t.sch; LVS checks them)
L = 0.13
W_PD, W_PG, W_PU = 0.30, 0.15, 0.15


class Sizes(namedtuple("Sizes", "w_pd w_pg w_pu l l_pu", defaults=(W_PD, W_PG, W_PU, L, L))):
    """Device sizes of a 6T cell drawn by this generator (um): the pull-down,
    access (both L) and pull-up (W_PU x L_PU).  The default is sram6t's; other
    cells (cells/sram6t_lv/layout.py) draw with their own, and the sized
    variants (--pd-w ...) override the widths of either.  The row pitch
    follows the longest gate.  (A named tuple: the array and assist scripts
    load this file without registering it as a module.)"""


SRAM6T = Sizes()


def ceil_grid(v: float) -> float:
    g = R["grid"]
    return round(math.ceil(round(v / g, 6)) * g, 6)


def sizes_of(sizes: dict | None = None, base: Sizes = SRAM6T) -> dict:
    """Device widths (um) of a drawing: the widths of ``base`` (default the
    sram6t's W_PD/W_PG/W_PU) with the overrides of ``sizes`` ({'pd': w,
    'pg': w, 'pu': w}, None = default); plus the gate lengths l, l_pu of base."""
    out = dict(pd=base.w_pd, pg=base.w_pg, pu=base.w_pu)
    for k, v in (sizes or {}).items():
        if k not in out:
            raise ValueError(f"layout.py: unknown device role {k!r} (pd, pg, pu)")
        if v is not None:
            out[k] = float(v)
    for k, v in out.items():
        if abs(v / R["grid"] - round(v / R["grid"])) > 1e-6 or v < R["Act_a"]:
            raise ValueError(f"layout.py: {k}_w = {v} um is off the {R['grid']} um grid "
                             f"or below Act.a = {R['Act_a']} um")
    out.update(l=base.l, l_pu=base.l_pu)
    return out


def geometry(sizes: dict | None = None, base: Sizes = SRAM6T) -> dict:
    """All placement numbers derived from the kit rule table (and the widths:
    an NMOS strip is max(contacted Activ, PD, PG) wide, a PMOS strip max(.., PU);
    the row pitch follows the longest gate; the default sizes give the
    signed-off cell)."""
    c, cc = R["Cnt_a"], R["Cnt_c"]
    wc = lp.act_contact_width()                      # 0.30 contacted Activ
    sz = sizes_of(sizes, base)
    lmax = max(sz["l"], sz["l_pu"])
    sn = max(wc, sz["pd"], sz["pg"])                  # NMOS strip width
    sp = max(wc, sz["pu"])                            # PMOS strip width
    hc = c / 2
    assert min(sz["l"], sz["l_pu"]) >= R["Gat_a"]
    # row pitch: contact -> gate, with the Activ step (narrow device) kept
    # Gat.d away from field poly crossing the notch
    p = ceil_grid(c / 2 + cc + R["Gat_d"] + lmax / 2)
    assert p >= c / 2 + R["Cnt_f"] + lmax / 2
    g = dict(p=p, wc=wc, sn=sn, sp=sp, yB0=0.0, yG1=p, yM=2 * p, yG2=3 * p, yB1=4 * p,
             H=4 * p, l=sz["l"], l_pu=sz["l_pu"],
             **{f"w_{k}": sz[k] for k in ("pd", "pg", "pu")})
    # X: ptap on the left boundary (pSD.j to the PD gate sets the margin)
    half_tap = wc / 2
    a = snap(half_tap + R["pSD_c1"] + R["pSD_j"])
    g["NL0"] = a
    g["nw0"] = snap(a + sn + R["NW_d"])
    # PL strip: NWell enclosure, and room for the inverter-R poly contact
    # right of the WL_L poly end (Gat.b) clear of PL Activ (Cnt.e)
    xq = snap(a + sz["pg"] + R["Gat_c"] + R["Gat_b"] + R["Cnt_d"] + hc)
    g["PL0"] = snap(max(g["nw0"] + R["NW_c"], xq + hc + R["Cnt_e"]))
    g["nw0"] = snap(g["PL0"] - R["NW_c"])            # the NWell follows a pushed PL strip
    # NWell tap: moves with PL when PL is pushed right (its M1 pad keeps
    # M1.b to the Q stub at xq)
    g["ntap0"] = snap(g["PL0"] - R["NW_c"] + R["NW_e"])
    g["ntap_w"] = max(ceil_grid(R["Act_d"] / wc), wc)
    g["ntap1"] = snap(g["ntap0"] + g["ntap_w"])
    g["PR0"] = snap(max(g["ntap1"], g["PL0"] + sp) + R["Act_b"])
    g["nw1"] = snap(g["PR0"] + sp + R["NW_c"])
    # NR strip: NWell spacing, and room for the inverter-L poly contact left
    # of the WL_R poly end (Gat.b)
    xqb = snap(g["PR0"] + sp + R["Cnt_e"] + hc)
    g["NR0"] = snap(max(g["nw1"] + R["NW_d"],
                        xqb + hc + R["Cnt_d"] + R["Gat_b"] + sz["pg"] + R["Gat_c"] - sn))
    g["nw1"] = snap(g["NR0"] - R["NW_d"])            # ... and a pushed NR strip
    # right margin: WL poly-contact M1 pad on the boundary vs the BLB pad
    g["W"] = snap(g["NR0"] + sn + wc / 2 + R["M1_b"])
    for k, s_ in (("NL", sn), ("PL", sp), ("PR", sp), ("NR", sn)):
        g[k + "c"] = snap(g[k + "0"] + s_ / 2)
    return g


def draw_cell(b: lp.Builder, brk: str | None = None, sizes: dict | None = None,
              gat_b_cut: float = 0.0, sz: Sizes = SRAM6T, replica: bool = False) -> dict:
    """Draw the cell into b.  ``sizes`` overrides device widths (um, see
    sizes_of); ``gat_b_cut`` (um) moves the WL_L poly end that much closer to
    the inverter-R poly contact pad (drawn at exactly Gat.b): a poly spacing
    cut for the DRC fault tests.  ``brk`` draws a named broken variant.
    ``sz``: the cell's own device sizes (widths and gate lengths).
    ``replica``: the replica cell of cells/replica/replcell.sch -- the storage
    node QB tied to VDD (Q held at 0): one Metal1 strap in the PR strip from the
    QB line (PR/M contact) up to the VDD pad of PR/B1, inside the same
    footprint, so a replica column abuts like an array column."""
    g = geometry(sizes, sz)
    wc, H, W = g["wc"], g["H"], g["W"]
    sn, sp = g["sn"], g["sp"]
    W_PD, W_PG, W_PU = g["w_pd"], g["w_pg"], g["w_pu"]
    yB0, yG1, yM, yG2, yB1 = g["yB0"], g["yG1"], g["yM"], g["yG2"], g["yB1"]
    c, hc = R["Cnt_a"], R["Cnt_a"] / 2
    hl = g["l"] / 2
    hlp = g["l_pu"] / 2
    endcap = R["Gat_c"]
    padp = c + 2 * R["Cnt_d"]                        # poly landing pad
    v1, v2 = R["V1_a"], R["Vn_a"]
    m1e = R["M1_c1"]                                 # M1 endcap over cuts
    m2w = R["Mn_a"]

    # ---------------- FEOL: Activ strips + contacts --------------------------
    # broken variant: NL Q contact (Metal1 follows) 40 nm toward the PD gate.
    # (The S/D contacts sit 0.14 um from their gates, 30 nm above Cnt.f,
    # because the row pitch is set by Gat.d at the Activ steps.)
    dq = -0.04 if brk == "sd_contact_shift" else 0.0
    # broken variant: QB poly contact 20 nm toward PU_R's Activ (Cnt.e exact)
    dqb = -0.02 if brk == "contact_shift" else 0.0
    ln, lpu = g["l"], g["l_pu"]
    lp.mos_strip(b, g["NL0"], [("cont", yB0), ("gate", yG1, W_PD, "left", ln),
                               ("cont", yM, dq), ("gate", yG2, W_PG, "left", ln),
                               ("cont", yB1)], wmax=sn)
    lp.mos_strip(b, g["PL0"], [("cont", yB0), ("gate", yG1, W_PU, "left", lpu),
                               ("cont", yM)], wmax=sp)
    lp.mos_strip(b, g["PR0"], [("cont", yM), ("gate", yG2, W_PU, "right", lpu),
                               ("cont", yB1)], wmax=sp)
    lp.mos_strip(b, g["NR0"], [("cont", yB0), ("gate", yG1, W_PG, "right", ln),
                               ("cont", yM), ("gate", yG2, W_PD, "right", ln),
                               ("cont", yB1)], wmax=sn)
    # NWell tap (VNW) at PL/B1, contact pushed right (away from Q poly pad)
    ntap_cx = snap(g["ntap1"] - R["Cnt_c"] - hc)
    b.ntap(g["ntap0"], yB1 - wc / 2, g["ntap1"], yB1 + wc / 2, ntap_cx, yB1)
    # substrate tap (VSUB) on the left boundary at B0 (shared in X and Y)
    ptap_h = max(ceil_grid(R["Act_d"] / wc), wc)
    if brk != "no_ptap":
        b.ptap(-wc / 2, -ptap_h / 2, wc / 2, ptap_h / 2, 0.0, 0.0)
        # pSD patch large enough for pSD.k (area) and pSD.a (width)
        hx = wc / 2 + R["pSD_c1"]
        hy = max(ceil_grid(R["pSD_k"] / (2 * hx) / 2), hx)
        b.rect("psd", -hx, -hy, hx, hy)
    # PMOS pSD: gate enclosure pSD.i, clear of the N+ tap by pSD.d1
    ps0 = snap(g["PL0"] - R["pSD_i"])
    ps1 = snap(g["PR0"] + sp + R["pSD_i"])
    tap_y0 = yB1 - wc / 2
    ps_top_low = snap(tap_y0 - R["pSD_d1"])
    b.rect("psd", ps0, yB0 - wc / 2 - R["pSD_c"], ps1, ps_top_low)
    b.rect("psd", snap(g["ntap1"] + R["pSD_d1"]), ps_top_low, ps1,
           yB1 + wc / 2 + R["pSD_c"])
    # NWell
    b.rect("nwell", g["nw0"], yB0 - wc / 2 - R["NW_c"], g["nw1"],
           yB1 + wc / 2 + R["NW_c"])

    # ---------------- GatPoly ------------------------------------------------
    # WL_L: pad on the left boundary, gate PG_L (narrow part left in NL)
    b.poly_contact(0.0, yG2)
    wl_l_end = snap(g["NL0"] + W_PG + endcap)
    b.rect("gatpoly", 0.0, yG2 - hl, wl_l_end + gat_b_cut, yG2 + hl)
    # inverter R (gate net Q): PR + NR gates, contact in the NL-PL gap
    xq = snap(wl_l_end + R["Gat_b"] + R["Cnt_d"] + hc)
    assert xq + hc + R["Cnt_e"] <= g["PL0"] + 1e-9
    yq = snap(yG2 + hl - padp / 2)                   # pad top flush with gate
    b.poly_contact(xq, yq)
    b.rect("gatpoly", xq, yG2 - hl, g["NR0"] + sn + endcap, yG2 + hl)
    # inverter L (gate net QB): NL + PL gates, contact in the PR-NR gap
    wl_r_end = snap(g["NR0"] + sn - W_PG - endcap)
    xqb = snap(g["PR0"] + sp + R["Cnt_e"] + hc)
    assert xqb + hc + R["Cnt_d"] + R["Gat_b"] <= wl_r_end + 1e-9
    yqb = snap(yG1 - hl + padp / 2)
    b.poly_contact(xqb + dqb, yqb)
    b.rect("gatpoly", g["NL0"] - endcap, yG1 - hl, xqb, yG1 + hl)
    # WL_R: pad on the right boundary, gate PG_R (narrow part right in NR)
    b.poly_contact(W, yG1)
    b.rect("gatpoly", wl_r_end, yG1 - hl, W, yG1 + hl)
    # a longer pull-up: its gate line widens to l_pu across the narrow PMOS Activ
    # (and Gat.c beyond it on both sides: the wide part ends are gate endcaps)
    if lpu > ln:
        ext = R["Gat_c"]
        b.rect("gatpoly", g["PL0"] - ext, yG1 - hlp, g["PL0"] + W_PU + ext, yG1 + hlp)
        b.rect("gatpoly", g["PR0"] + sp - W_PU - ext, yG2 - hlp, g["PR0"] + sp + ext, yG2 + hlp)

    # ---------------- Metal1 -------------------------------------------------
    # Q: NL/M - PL/M line + stub to the inverter-R poly contact
    b.rect("metal1", g["NLc"] - hc - m1e, yM + min(dq, 0) - hc,
           g["PLc"] + hc + m1e, yM + hc)
    if brk != "open_q":
        b.rect("metal1", xq - hc - m1e, yM - hc, xq + hc + m1e, yq + hc)
    # QB: PR/M - NR/M line + stub to the inverter-L poly contact
    b.rect("metal1", g["PRc"] - hc - m1e, yM - hc, g["NRc"] + hc + m1e, yM + hc)
    b.rect("metal1", xqb + dqb - hc - m1e, yqb - hc, xqb + dqb + hc + m1e,
           yM + hc)
    if replica:
        # QB -> VDD: the QB line and the VDD pad of PR/B1 are both centred on
        # PRc and as wide (c + 2*M1.c1): the strap keeps their M1.b clearances
        # to the Q line and the NWell-tap pad; the QB stub (xqb) stops at yM
        b.rect("metal1", g["PRc"] - hc - m1e, yM - hc, g["PRc"] + hc + m1e, yB1)
    # Metal2 track positions
    x_bl, x_blb = g["NLc"], g["NRc"]
    x_vssl = snap(x_bl + m2w + R["Mn_b"])            # VSS line right of BL
    x_vdd = g["PRc"]
    x_vssr = snap(x_vdd + m2w + R["Mn_b"] + 0.05)    # VSS(B1) strap pad centre
    half_v1 = v1 / 2
    # B0 row
    b.rect("metal1", g["NLc"] - hc - m1e, yB0 - wc / 2,
           x_vssl + half_v1 + m1e, yB0 + wc / 2)       # VSS_L (+via1)
    b.m1_pad(g["PLc"], yB0)                            # VDD (+via1)
    b.m1_pad(g["NRc"], yB0)                            # BLB (+via1)
    if brk != "no_ptap":
        b.m1_pad(0.0, 0.0)                             # VSUB
    # B1 row
    b.m1_pad(g["NLc"], yB1)                            # BL (+via1)
    m1d_h = ceil_grid(R["M1_d"] / (c + 2 * m1e))
    b.crect("metal1", ntap_cx, yB1, c + 2 * m1e, m1d_h)      # VNW
    b.crect("metal1", g["PRc"], yB1, c + 2 * m1e, m1d_h)     # VDD (+via1)
    b.rect("metal1", x_vssr - half_v1 - m1e, yB1 - wc / 2,
           g["NRc"] + hc + m1e, yB1 + wc / 2)        # VSS_R (+via1)
    # WL poly-contact pads (+via1)
    b.m1_pad(0.0, yG2)
    b.m1_pad(W, yG1)
    if brk == "vss_vsub":                              # short VSS to VSUB
        b.rect("metal1", 0.0, yB0 - hc, g["NLc"], yB0 + hc)
    if brk == "short_q_vss":                           # Q (NL/M) to VSS_L (NL/B0)
        b.rect("metal1", g["NLc"] - hc - m1e, yB0, g["NLc"] + hc + m1e, yM)

    # ---------------- Via1 / Metal2 -------------------------------------------
    for x, y in ((x_bl, yB1), (x_vssl, yB0), (g["PLc"], yB0), (x_vdd, yB1),
                 (x_vssr, yB1), (x_blb, yB0), (0.0, yG2), (W, yG1)):
        b.via1(x, y)
    # full-height tracks (overlap the Y-mirrored neighbours' identical ones)
    yt1 = snap(yB1 + half_v1 + R["Mn_c1"])
    yt0 = snap(yB0 - half_v1 - R["Mn_c1"])
    for x in (x_bl, x_vssl, x_vdd, x_blb):
        b.rect("metal2", x - m2w / 2, yt0, x + m2w / 2, yt1)
    # VDD stub to PL/B0
    b.rect("metal2", g["PLc"] - half_v1 - R["Mn_c1"], yB0 - m2w / 2,
           x_vdd, yB0 + m2w / 2)
    # VSS_R strap pad (M2.d area)
    b.crect("metal2", x_vssr, yB1, m2w + 0.1, ceil_grid(R["Mn_d"] / (m2w + 0.1)) + 0.01)
    # WL jogs Metal1 pad -> Metal3 line at yM on both boundaries
    y_wl = yM
    jog_len = ceil_grid(R["Mn_d"] / m2w) + 0.005
    top = yG2 + half_v1 + R["Mn_c1"]
    b.rect("metal2", -m2w / 2, top - jog_len, m2w / 2, top)
    bot = yG1 - half_v1 - R["Mn_c1"]
    b.rect("metal2", W - m2w / 2, bot, W + m2w / 2, bot + jog_len)
    assert top - jog_len <= y_wl - v2 / 2 - R["Mn_c1"]
    assert bot + jog_len >= y_wl + v2 / 2 + R["Mn_c1"]

    # ---------------- Via2 / Metal3 --------------------------------------------
    for x, y in ((0.0, y_wl), (W, y_wl), (x_vssl, yB1), (x_vssr, yB1)):
        b.via2(x, y)
    m3w = R["Mn_a"]
    ext = v2 / 2 + R["Mn_c1"]
    b.rect("metal3", -ext, y_wl - m3w / 2, W + ext, y_wl + m3w / 2)          # WL
    b.rect("metal3", x_vssl - ext, yB1 - m3w / 2, x_vssr + ext, yB1 + m3w / 2)  # VSS strap
    if brk == "short_bl_blb":                          # BL to BLB by a Metal3 bar
        for x in (x_bl, x_blb):
            b.via2(x, yB0)
        b.rect("metal3", x_bl - ext, yB0 - m3w / 2, x_blb + ext, yB0 + m3w / 2)

    # ---------------- pins / labels ---------------------------------------------
    yl = yM
    for name, x in (("BL", x_bl), ("VSS", x_vssl), ("VDD", x_vdd), ("BLB", x_blb)):
        b.pin("metal2", name, x - m2w / 2, yl - 0.1, x + m2w / 2, yl + 0.1)
    b.pin("metal3", "WL", W / 2 - 0.1, y_wl - m3w / 2, W / 2 + 0.1, y_wl + m3w / 2)
    b.pin("metal1", "VNW", ntap_cx - hc, yB1 - hc, ntap_cx + hc, yB1 + hc)
    if brk != "no_ptap":
        b.pin("metal1", "VSUB", -hc, -hc, hc, hc)
    b.rect("prboundary", 0.0, 0.0, W, H)
    # label positions (read by build() for the 2x2 tile's top-level labels)
    g.update(x_bl=x_bl, x_blb=x_blb, x_vssl=x_vssl, x_vdd=x_vdd,
             ntap_cx=ntap_cx, m2w=m2w, m3w=m3w, hc=hc)
    return g


def label_tile(tb: lp.Builder, g: dict) -> None:
    """Top-level pins/labels of the mirrored 2x2 tile (same layers as the cell).

    Column c (x mirrored for c=1) carries BLc, BLBc and its own NMOS source
    rail VSSc (the M3 VSS straps of the two columns do not touch); row r
    carries WLr.  VDD and VNW are labelled in both columns (each column has
    its own M2 VDD track and NWell); VSUB on the shared substrate tap."""
    W, H, yM = g["W"], g["H"], g["yM"]
    m2w, m3w, hc = g["m2w"], g["m3w"], g["hc"]

    def xc(c, x):
        return x if c == 0 else 2 * W - x

    for c in (0, 1):
        for name, x in ((f"BL{c}", g["x_bl"]), (f"VSS{c}", g["x_vssl"]),
                        ("VDD", g["x_vdd"]), (f"BLB{c}", g["x_blb"])):
            x = xc(c, x)
            tb.pin("metal2", name, x - m2w / 2, yM - 0.1, x + m2w / 2, yM + 0.1)
        x = xc(c, g["ntap_cx"])
        tb.pin("metal1", "VNW", x - hc, H - hc, x + hc, H + hc)
    for r, y in ((0, yM), (1, 2 * H - yM)):
        tb.pin("metal3", f"WL{r}", W - 0.1, y - m3w / 2, W + 0.1, y + m3w / 2)
    tb.pin("metal1", "VSUB", -hc, -hc, hc, hc)


def build(out: Path, brk: str | None = None, tile: bool = True,
          sizes: dict | None = None, gat_b_cut: float = 0.0, sz: Sizes = SRAM6T,
          name: str = "sram6t") -> dict:
    out.parent.mkdir(parents=True, exist_ok=True)
    ly, cell, b = lp.new_layout(name)
    g = draw_cell(b, brk, sizes=sizes, gat_b_cut=gat_b_cut, sz=sz)
    ly.write(str(out))
    W, H = g["W"], g["H"]
    dbu = ly.dbu
    if tile:
        top = ly.create_cell(f"{name}_2x2")
        ci = cell.cell_index()
        Wd, Hd = int(round(2 * W / dbu)), int(round(2 * H / dbu))
        for t in (kdb.Trans(0, 0),
                  kdb.Trans(kdb.Trans.M90, Wd, 0),     # mirrored in X
                  kdb.Trans(kdb.Trans.M0, 0, Hd),      # mirrored in Y
                  kdb.Trans(kdb.Trans.R180, Wd, Hd)):  # mirrored in X and Y
            top.insert(kdb.CellInstArray(ci, t))
        if brk != "no_ptap":
            label_tile(lp.Builder(ly, top), g)
        opt = kdb.SaveLayoutOptions()
        opt.add_cell(top.cell_index())
        ly.write(str(out.with_name(out.stem + "_2x2" + out.suffix)), opt)
    return g


def render_png(gds: str, png: str, lyp: str | None = None,
               width: int = 900, height: int = 420):
    """Small PNG of the 2x2 tile (or any GDS) with the kit layer colours."""
    try:
        import klayout.lay as lay
    except ImportError:  # inside the klayout application
        import pya as lay
    lyp = lyp or str(lp.tech_dir() / "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


def main(argv=None, sz: Sizes = SRAM6T, name: str = "sram6t"):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?", default=f"build/{name}/layout/{name}.gds")
    ap.add_argument("--break", dest="brk", default=None,
                    choices=["contact_shift", "sd_contact_shift", "open_q",
                             "no_ptap", "vss_vsub", "short_q_vss", "short_bl_blb"],
                    help="draw a deliberately broken variant (for tests)")
    for k in ("pd", "pg", "pu"):
        ap.add_argument(f"--{k}-w", type=float, default=None, metavar="UM",
                        help=f"{k.upper()} width (both halves), default {sizes_of(None, sz)[k]} um")
    ap.add_argument("--gat-b-cut", type=float, default=0.0, metavar="UM",
                    help="poly spacing cut: WL_L poly end moved this much towards the "
                         "inverter-R contact pad (drawn at Gat.b)")
    ap.add_argument("--no-tile", action="store_true")
    a = ap.parse_args(argv)
    sizes = dict(pd=a.pd_w, pg=a.pg_w, pu=a.pu_w)
    try:
        g = build(Path(a.out), a.brk, tile=not a.no_tile, sizes=sizes, gat_b_cut=a.gat_b_cut,
                  sz=sz, name=name)
    except ValueError as e:
        ap.error(str(e))
    W, H = g["W"], g["H"]
    tags = [f"broken variant: {a.brk}"] if a.brk else []
    tags += [f"{k}_w={v:g}" for k, v in sizes.items() if v is not None]
    tags += [f"gat_b_cut={a.gat_b_cut:g}"] if a.gat_b_cut else []
    print(f"{name} cell area: {W:.3f} um x {H:.3f} um = {W * H:.3f} um2"
          + (f"  [{', '.join(tags)}]" if tags else ""))


if __name__ == "__main__":
    # `klayout -zz -r layout.py -rd png_out=X.png -rd gds=Y.gds [-rd lyp=Z]`
    # renders a PNG; otherwise (python) it writes the GDS files.
    if "png_out" in globals():
        render_png(globals()["gds"], globals()["png_out"], globals().get("lyp"))
    else:
        main()
