#!/usr/bin/env python3
"""Physical views of the replica-bitline self-timing column (IHP SG13G2, logic rules).

Writes, beside <out> (default build/replica/layout/replica.gds; every file a
view whose top cell is named as the file), the views of cells/replica/*.sch:

replcell.gds     the replica cell: the sram6t cell (cells/sram6t/layout.py) with
                 draw_cell(replica=True) -- QB tied to VDD by a Metal1 strap in
                 the PR strip -- in the same 3.50 x 1.14 um footprint.
replcol.gds      the replica column (top ``replcol``), one sram6t column of the
                 array mirrored in X (as the array's odd columns): x = 0 .. 3.50
                 the column, x = 3.50 .. 10.20 the word-line driver side.
  * 16 replcell, row r at y = r*1.14 mirrored in Y on odd rows (the array's
    placement), the column mirrored in X: RBL on the cell BL track (Metal2,
    x = 2.87), RBLB on the BLB track (x = 0.48), VDD (x = 1.40) and the cell VSS
    track (x = 2.46) as in an array column;
  * colperiph below row 0 (mirrored with its column, as in the array): RBL/RBLB
    precharge with the array's PCHB; its WE (Metal1 pad) and DIN (Metal2 track)
    strapped to its VSS rail; the cell VSS track continued down to that rail;
  * wldrv right of row 0, mirrored in X, abutting the column's right edge like
    the array's word-line drivers abut column 0; the array's corner (mirrored):
    NWell from the wldrv well to the colperiph NWell band, the colperiph VDD / VSS
    Metal1 rails to the wldrv VDD (x = 6.38) / VSS (x = 8.25) Metal2 rails;
  * RWL: each row's cell word line (Metal3 at the row centre, its poly contacts
    on the X boundaries) continued by a Metal3 stub to a vertical Metal3 spine
    at x = 4.00 .. 4.20, which the wldrv's Metal3 WL output (row 0) joins;
  * detector / driver below colperiph (y < -6), device sizes of replcol.sch:
    MPS1..4 (W 2.0, RBL -> SAE) one P+ Activ with four vertical gates (S/D shared:
    VDD SAE VDD SAE VDD), MPR1..3 (W 2.0, gate PCHB, RBL to VDD; S/D RBL VDD RBL
    VDD, the RBL columns joined by Via1 + a Metal2 bar to the RBL track) below the
    VDD Metal1 rail, both in one NWell tied to VDD (N+ tap beside MPR); MNS1..2
    (W 2.0) one N+ Activ (VSS SAE VSS) right of the NWell, a substrate tie below
    it; MCR (the RBL load: NMOS W 3.0 L 1.2, gate RBL, source = drain = VSS) its
    own N+ Activ Act.b right of MNS (x = 8.23 .. 10.11, y = -9.50 .. -6.50), one
    vertical gate, both S/D columns on VSS (the left one on the VSS line and the
    wldrv VSS Metal2 rail, the right one joined by a Metal1 bar below the Activ);
    the RBL gates (MPS, MNS, MCR) joined by a horizontal poly bar whose contact
    sits under the RBL Metal2 track (the cell BL track continued down through
    colperiph; it also takes MPR's drains); PCHB from the colperiph poly line
    continued into the corner, a contact stack to Metal3 at x = 5.10, down to the
    contact of the MPR gates' poly bar below their Activ;
    SAE: the Metal1 bar over the gates -> Metal2 -> Metal3 at y = -8.40 (the
    height of the macro's SAE rail), out to the column's left edge (x = 0);
  * pins (Metal*.pin + Metal*.text on drawn metal): RWLIN (wldrv input pad),
    PCHB (colperiph PCHB pad), SAE (Metal3), RBL (Metal2), VDD / VSS (Metal2
    rails), VNW / VSUB (colperiph taps).
  The view is written flat with its own labels only (_write_flat: the form kpex
  extracts); the cells are drawn and placed as above.
sram16x16rt.gds  the self-timed macro (top ``sram16x16rt``): cells/sram16x16/layout.py
                 run unchanged (its cell ``sram16x16``) and replcol at x = 57.00
                 (1.00 um right of the array's last column: no replica cell shares
                 a word-line contact with an array cell), rows aligned with the
                 array's rows; across the gap: the PCHB poly line, the VDD / VSS
                 Metal1 rails, the NWell (VNW) and pSD bands of colperiph, and the
                 SAE Metal3 rail of the sense row (y = -8.40) to replcol's SAE;
                 pins of sram16x16 (without SAE) + RWLIN.

No layer 25/0 (SRAM) or other rule-relaxing marker; own primitives only.
Run with $PYTHON_EXE (klayout.db), PYTHONPATH=<repo>/src.
Planted faults (tests/test_replica_physical.py):
  --break open_rwl        the Metal3 stub of row 7 left out (that cell's word line off RWL)
  --break short_rbl_rblb  a Metal3 bar (Via2 both ends) from RBL to RBLB at y = 4.56
  --space-cut UM          the detector's SAE Metal1 bar UM closer to the VDD strip ends
                          (drawn at exactly M1.b): a Metal1 spacing violation
--no-macro writes replcell.gds and replcol.gds only.
`klayout -zz -r layout.py -rd png_out=X.png -rd gds=replcol.gds [-rd lyp=...]` renders a PNG.
"""
from __future__ import annotations

import argparse
import importlib.util
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(REPO / "src"))

import klayout.db as kdb  # noqa: E402

from bitcellmargins import layout_primitives as lp  # noqa: E402
from bitcellmargins.extracted import flatten_gds  # noqa: E402
from bitcellmargins.layout_primitives import RULES as R  # noqa: E402


_spec = importlib.util.spec_from_file_location("sram16x16_layout", REPO / "cells" / "sram16x16" / "layout.py")
macmod = importlib.util.module_from_spec(_spec)          # the macro's layout script (it loads the array's)
_spec.loader.exec_module(macmod)
arrmod = macmod.arrmod
cellmod, permod = arrmod.cellmod, arrmod.permod

N = 16
W, H = permod.CELL_W, permod.CELL_H
WD = permod.WLDRV_W
HL = permod.HL
HV = R["V1_a"] / 2 + R["Mn_c1"]          # half Via1 + Metal2 endcap
H2 = R["Vn_a"] / 2 + R["Mn_c1"]          # half Via2 + Metal3 endcap
M2W = R["Mn_a"]
M3W = R["Mn_a"]
BREAKS = ("open_rwl", "short_rbl_rblb")
OPEN_ROW = 7                              # --break open_rwl: the row left off RWL
GAP = 1.00                                # array edge -> replcol (sram16x16rt)
X_REP = N * W + GAP                       # replcol origin in sram16x16rt
Y_SAE = macmod.Y_CS + macmod.csmod.Y_SAE  # the macro's SAE Metal3 rail (-8.40)
X_SPINE = (W + 0.50, W + 0.70)            # RWL Metal3 spine


def col_x(x: float) -> float:
    """Cell / colperiph local x -> replcol x (the column is mirrored in X)."""
    return W - x


def wd_x(x: float) -> float:
    """wldrv local x -> replcol x (mirrored in X, its WL edge on x = W)."""
    return W + WD - x


def row_y(r: int, y: float) -> float:
    return r * H + y if r % 2 == 0 else (r + 1) * H - y


# ------------------------------------------------------------------ detector / driver
# Device sizes of cells/replica/replcol.sch (LVS compares them): MPS1..4 (W 2.0, D=SAE
# G=RBL S=VDD), MNS1..2 (W 2.0, D=SAE G=RBL S=VSS), MPR1..3 (W 2.0, D=RBL G=PCHB S=VDD),
# the PMOS bodies VDD; MCR (W 3.0 L 1.2, G=RBL, D=S=VSS: the RBL load capacitor).
# Each group is one Activ with vertical gates (S/D shared) on a 0.51 um pitch
# (contact 0.16 + 2 x Cnt.f 0.11 + L).
W_P, NF_P = 2.0, 4
W_N, NF_N = 2.0, 2
W_R, NF_R = 2.0, 3
W_C, L_C = 3.0, 1.2
CA = R["Cnt_a"]
SD_HALF = lp.snap(CA / 2 + R["Cnt_c"])                       # contact column centre to Activ edge
X_RBL = col_x(permod.X_BL)                                   # 2.87: RBL Metal2 track
XP0 = lp.snap(X_RBL + 0.40)                                  # MPS / MPR Activ left edge
YP0 = -8.50                                                  # MPS / MNS Activ bottom (their tops and MCR's at YP0 + W_P)
XN0 = 6.70                                                   # MNS Activ left edge (its VSS line M1.b
                                                             # right of the VDD Metal1 rail's end)
YB = lp.snap(YP0 + W_P + R["Gat_d"] + HL)                    # RBL poly bar centre (Gat.d to Activ)
X_PCHB = 5.10                                                # PCHB Metal3 lane (corner -> MPR gates;
                                                             # their contact Gat.b right of the last gate)
M1S = 0.22                                                   # S/D Metal1 strip width


def fingers(x0, nf, L=permod.L):
    """S/D column and gate x of an Activ from x0 with nf gates of length L -> (sd, gates, right edge)."""
    pitch = lp.snap(CA + 2 * R["Cnt_f"] + L)
    sd = [lp.snap(x0 + SD_HALF + k * pitch) for k in range(nf + 1)]
    return sd, [lp.snap(x + pitch / 2) for x in sd[:-1]], lp.snap(sd[-1] + SD_HALF)


def cont_ys(y0, w, centre=False):
    """Contact y positions in an S/D column of height w from y0 (Cnt.c to the Activ ends, Cnt.b pitch;
    ``centre``: the column centred in the Activ)."""
    n = int((w - 2 * R["Cnt_c"] + R["Cnt_b"]) / (CA + R["Cnt_b"]) + 1e-9)
    off = lp.snap((w - n * CA - (n - 1) * R["Cnt_b"]) / 2 - R["Cnt_c"]) if centre else 0.0
    return [lp.snap(y0 + off + SD_HALF + k * (CA + R["Cnt_b"])) for k in range(n)]


def finger_block(b: lp.Builder, x0, y0, w, nf, gate_top=None, L=permod.L, gate_bot=None, centre=False):
    """One Activ (x0, y0; height w = the device W) with nf vertical gates of length L and its
    S/D contact columns; gates from ``gate_bot`` (default Gat.c below the Activ) up to
    ``gate_top`` (None: Gat.c above the Activ).  Returns (S/D x, gate x, contact y)."""
    xs, xg, x1 = fingers(x0, nf, L)
    b.rect("activ", x0, y0, x1, y0 + w)
    ys = cont_ys(y0, w, centre)
    for x in xs:
        for y in ys:
            b.contact(x, y)
    y_lo = y0 - R["Gat_c"] if gate_bot is None else gate_bot
    y_hi = y0 + w + R["Gat_c"] if gate_top is None else gate_top
    for x in xg:
        b.rect("gatpoly", x - L / 2, y_lo, x + L / 2, y_hi)
    return xs, xg, ys


def sd_strip(b: lp.Builder, x, ys, to=None):
    """Metal1 strip over an S/D contact column (M1.c1 past the end contacts), extended to y ``to``."""
    y0, y1 = ys[0] - CA / 2 - R["M1_c1"], ys[-1] + CA / 2 + R["M1_c1"]
    if to is not None:
        y0, y1 = min(y0, to), max(y1, to)
    b.rect("metal1", x - M1S / 2, y0, x + M1S / 2, y1)


def draw_detector(b: lp.Builder, vdd_x: float, vss_x: float, space_cut: float = 0.0) -> dict:
    """MPS (the RBL -> SAE inverter's PMOS) with MPR below it in one NWell tied
    to VDD, MNS right of them, MCR right of MNS; ``vdd_x`` / ``vss_x``: the Metal2
    supply rails.  Returns the points the column joins: the VDD rail y, the VSS
    line y, the RBL bar y, the PCHB contact (MPR gates), the MPR drain row."""
    m1e = R["M1_c1"]
    # ---- MPS: S/D VDD SAE VDD SAE VDD, gates up to the RBL bar
    xs, xg, ys = finger_block(b, XP0, YP0, W_P, NF_P, YB + HL)
    xp1 = lp.snap(xs[-1] + SD_HALF)
    ytop_c = ys[-1] + CA / 2 + m1e                 # strip ends over the last contact
    y_sae0 = lp.snap(ytop_c + R["M1_b"] - space_cut)   # SAE bar bottom (M1.b to the VDD strip ends)
    y_sae1 = lp.snap(y_sae0 + 0.26 + space_cut)
    y_rail = lp.snap(YP0 - 0.51)                   # VDD Metal1 rail
    for k, x in enumerate(xs):
        sd_strip(b, x, ys, y_rail if k % 2 == 0 else y_sae1)
    b.rect("metal1", xs[0] - M1S / 2, y_rail - 0.15, vdd_x + HV, y_rail + 0.15)
    b.via1(vdd_x, y_rail)
    # ---- MPR1..3 below the rail: S/D RBL VDD RBL VDD, the RBL strips ending M1.b below the rail;
    # the gates joined by a poly bar below the Activ (its contact under the PCHB Metal3 lane)
    yr1 = lp.snap(y_rail - 0.15 - R["M1_b"] - m1e + R["Cnt_c"])            # Activ top
    yr0 = lp.snap(yr1 - W_R)
    y_pc = lp.snap(yr0 + SD_HALF - CA / 2 - m1e - R["M1_b"] - 0.15)     # PCHB contact (pad M1.b below the strips)
    xr, xgr, yrc = finger_block(b, XP0, yr0, W_R, NF_R, gate_bot=y_pc - HL)
    xr1 = lp.snap(xr[-1] + SD_HALF)
    for k, x in enumerate(xr):
        sd_strip(b, x, yrc, None if k % 2 == 0 else y_rail)
    y_d = lp.snap((yr0 + yr1) / 2)                 # MPR drains -> RBL track: Via1 + a Metal2 bar
    for x in xr[0::2]:
        b.via1(x, y_d)
    b.rect("metal2", X_RBL - M2W / 2, y_d - M2W / 2, xr[-2] + HV, y_d + M2W / 2)
    assert X_PCHB - (CA / 2 + R["Cnt_d"]) - (xgr[-1] + HL) >= R["Gat_b"] - 1e-9
    b.rect("gatpoly", xgr[0] - HL, y_pc - HL, X_PCHB, y_pc + HL)
    b.poly_contact(X_PCHB, y_pc)
    b.m1_pad(X_PCHB, y_pc)
    b.via1(X_PCHB, y_pc)
    b.crect("metal2", X_PCHB, y_pc, 0.38, 0.38)
    b.via2(X_PCHB, y_pc)
    # ---- pSD, N+ tap (right of MPR, Metal1 up to the rail), NWell
    pi = R["pSD_i"]
    b.rect("psd", XP0 - pi, YP0 - pi, xp1 + pi, YP0 + W_P + pi)
    b.rect("psd", XP0 - pi, yr0 - pi, xr1 + pi, YP0 - pi)          # MPR, joined to the MPS pSD
    xt0 = lp.snap(xr1 + pi + 0.19)
    yt = lp.snap(yr1 - 0.21)
    b.ntap(xt0, yt - 0.21, xt0 + 0.30, yt + 0.21, xt0 + 0.15, yt)
    b.rect("metal1", xt0 + 0.02, yt - 0.21, xt0 + 0.28, y_rail)
    nw = (lp.snap(XP0 - R["NW_c"]), lp.snap(yr0 - R["NW_c"]),
          lp.snap(max(xp1 + R["NW_c"], xt0 + 0.30 + R["NW_e"])), lp.snap(YP0 + W_P + R["NW_c"]))
    b.rect("nwell", *nw)
    assert XN0 - nw[2] >= R["NW_d"] - 1e-9
    # ---- MNS: S/D VSS SAE VSS, Activ level with MPS, gates up to the RBL bar
    yn0 = lp.snap(YP0 + W_P - W_N)
    xn, xgn, ync = finger_block(b, XN0, yn0, W_N, NF_N, YB + HL)
    xn1 = lp.snap(xn[-1] + SD_HALF)
    y_vss = lp.snap(ync[0] - CA / 2 - m1e - R["M1_b"] - 0.15)   # VSS line centre, M1.b below the SAE strip
    assert xn[0] - M1S / 2 - (vdd_x + HV) >= R["M1_b"] - 1e-9  # the VSS line beside the VDD rail's end
    for k, x in enumerate(xn):
        sd_strip(b, x, ync, y_vss if k % 2 == 0 else y_sae1)
    b.rect("metal1", xn[0] - M1S / 2, y_vss - 0.15, vss_x + HV, y_vss + 0.15)
    b.via1(vss_x, y_vss)
    # substrate tie below MNS (pSD patch: pSD.a width, pSD.k area; Act.d area)
    xt, ytp = xn[1], lp.snap(y_vss - 0.15 - R["M1_b"] - 0.02 - 0.21)
    b.ptap(xt - 0.15, ytp - 0.21, xt + 0.15, ytp + 0.21, xt, ytp)
    b.rect("psd", xt - 0.18, ytp - 0.35, xt + 0.18, ytp + 0.35)
    b.crect("metal1", xt, ytp, 0.26, 0.42)
    # ---- MCR: the RBL load (NMOS capacitor), Act.b right of MNS, top level with it; one
    # vertical gate (L 1.2) up to the RBL bar; both S/D columns on VSS (the left one on the
    # VSS line and the VSS Metal2 rail, the right one joined to it by a Metal1 bar below)
    xc0 = lp.snap(xn1 + R["Act_b"])
    yc0 = lp.snap(YP0 + W_P - W_C)
    xc, xgc, ycc = finger_block(b, xc0, yc0, W_C, 1, YB + HL, L=L_C, centre=True)
    y_cb = lp.snap(yc0 - 0.26)                     # Metal1 bar below the Activ (over the gate's end)
    for x in xc:
        sd_strip(b, x, ycc, y_cb)
    b.rect("metal1", xc[0] - M1S / 2, y_cb, xc[1] + M1S / 2, yc0)
    # ---- RBL poly bar over all RBL gates (MPS, MNS, MCR), its contact under the RBL track
    b.rect("gatpoly", X_RBL, YB - HL, xgc[-1] + L_C / 2, YB + HL)
    b.poly_contact(X_RBL, YB)
    b.m1_pad(X_RBL, YB)
    b.via1(X_RBL, YB)
    # ---- SAE bar: MPS SAE strips + MNS drain strips; Via1 -> Metal2 down -> Via2 -> Metal3
    b.rect("metal1", xs[1] - M1S / 2, y_sae0, xn[1] + M1S / 2, y_sae1)
    x_sv, y_sv = xs[2], lp.snap((y_sae0 + y_sae1) / 2)
    b.via1(x_sv, y_sv)
    b.rect("metal2", x_sv - M2W / 2, Y_SAE - H2, x_sv + M2W / 2, y_sv + HV)
    b.via2(x_sv, Y_SAE)
    b.rect("metal3", 0.0, Y_SAE - 0.15, x_sv + H2, Y_SAE + 0.15)
    mcr = (xc0, yc0, xc[-1] + SD_HALF, yc0 + W_C)
    return dict(y_rail=y_rail, y_vss=y_vss, yb=YB, pchb=(X_PCHB, y_pc), y_d=y_d, nw=nw, mcr=mcr)


# ------------------------------------------------------------------ replcol
def _subcell(ly, name, fn):
    """The existing cell ``name`` of ly (the macro's colperiph / wldrv), or a new one drawn by fn."""
    c = ly.cell(name)
    if c is None:
        c = ly.create_cell(name)
        fn(lp.Builder(ly, c))
    return c


def draw_replcol(ly: kdb.Layout, brk: str | None = None, space_cut: float = 0.0) -> tuple:
    """The replcol cell (and its replcell) in ly; colperiph / wldrv reused when ly has them."""
    dbu = ly.dbu
    rc = ly.create_cell("replcell")
    g = cellmod.draw_cell(lp.Builder(ly, rc), replica=True)
    assert abs(g["W"] - W) < 1e-9 and abs(g["H"] - H) < 1e-9 and abs(g["yM"] - permod.Y_WL) < 1e-9
    cp = _subcell(ly, "colperiph", permod.draw_colperiph)
    wd = _subcell(ly, "wldrv", permod.draw_wldrv)
    _, _, scratch = lp.new_layout("scratch")
    cpins = permod.draw_colperiph(scratch)["pins"]
    gwd = permod.draw_wldrv(scratch)
    top = ly.create_cell("replcol")
    b = lp.Builder(ly, top)
    Wd, Hd, WDd = (int(round(v / dbu)) for v in (W, H, WD))
    for r in range(N):
        t = kdb.Trans(kdb.Trans.M90, Wd, r * Hd) if r % 2 == 0 else kdb.Trans(kdb.Trans.R180, Wd, (r + 1) * Hd)
        top.insert(kdb.CellInstArray(rc.cell_index(), t))
    top.insert(kdb.CellInstArray(cp.cell_index(), kdb.Trans(kdb.Trans.M90, Wd, 0)))
    top.insert(kdb.CellInstArray(wd.cell_index(), kdb.Trans(kdb.Trans.M90, Wd + WDd, 0)))

    # corner (the array's, mirrored): wldrv NWell -> colperiph band, rails
    b.rect("nwell", W, -3.11, wd_x(gwd["nw"][0]), -0.46)
    x_vdd, x_vss = wd_x(gwd["x_vdd"]), wd_x(gwd["x_vss"])
    y_vdd, y_vss = -1.9, -4.8                       # colperiph VDD / VSS Metal1 rails
    for xr, yr in ((x_vdd, y_vdd), (x_vss, y_vss)):
        b.rect("metal1", W, yr - 0.15, xr + HV, yr + 0.15)
        b.via1(xr, yr)

    # detector / driver, its supplies on the wldrv rails continued down
    det = draw_detector(b, x_vdd, x_vss, space_cut)
    b.rect("metal2", x_vdd - M2W / 2, det["y_rail"] - HV, x_vdd + M2W / 2, 0.0)
    b.rect("metal2", x_vss - M2W / 2, det["y_vss"] - HV, x_vss + M2W / 2, 0.0)

    # colperiph WE (poly-contact Metal1 pad) and DIN (Metal2 track) on its VSS rail
    _, xwe, ywe = cpins["WE"]
    b.rect("metal1", col_x(xwe) - 0.13, y_vss, col_x(xwe) + 0.13, ywe)
    b.via1(col_x(cpins["DIN"][1]), y_vss)
    # the cells' VSS track continued down to the VSS rail
    x_cvss = col_x(permod.X_VGND)
    b.rect("metal2", x_cvss - M2W / 2, y_vss - HV, x_cvss + M2W / 2, 0.0)
    b.via1(x_cvss, y_vss)
    # RBL: the cell BL track continued below the colperiph write driver to the detector
    # (RBL gate bar contact, the MPR drains' Metal2 bar)
    b.rect("metal2", X_RBL - M2W / 2, det["y_d"] - HV, X_RBL + M2W / 2, -3.6)
    # PCHB: the colperiph PCHB poly line continued into the corner, a contact stack to
    # Metal3, down the X_PCHB lane to the MPR gates' contact
    ypl = -1.3
    b.rect("gatpoly", W, ypl - HL, X_PCHB + 0.15, ypl + HL)
    b.poly_contact(X_PCHB, ypl)
    b.m1_pad(X_PCHB, ypl)
    b.via1(X_PCHB, ypl)
    b.crect("metal2", X_PCHB, ypl, 0.38, 0.38)
    b.via2(X_PCHB, ypl)
    xpc, ypc = det["pchb"]
    assert abs(xpc - X_PCHB) < 1e-9
    b.rect("metal3", X_PCHB - M3W / 2, ypc - H2, X_PCHB + M3W / 2, ypl + H2)

    # RWL: Metal3 stubs from every row's word line to the spine
    ys = [row_y(r, permod.Y_WL) for r in range(N)]
    for r, y in enumerate(ys):
        if not (brk == "open_rwl" and r == OPEN_ROW):
            b.rect("metal3", W, y - M3W / 2, X_SPINE[1], y + M3W / 2)
    b.rect("metal3", X_SPINE[0], ys[0] - M3W / 2, X_SPINE[1], ys[-1] + M3W / 2)
    if brk == "short_rbl_rblb":                      # RBL - RBLB on a B0 row boundary
        y = 4 * H
        x_blb = col_x(permod.X_BLB)
        for x in (X_RBL, x_blb):
            b.via2(x, y)
        b.rect("metal3", x_blb - H2, y - M3W / 2, X_RBL + H2, y + M3W / 2)

    # pins
    pins = {"RWLIN": ("metal1", wd_x(gwd["pins"]["WLIN"][1]), gwd["pins"]["WLIN"][2]),
            "PCHB": ("metal1", col_x(cpins["PCHB"][1]), cpins["PCHB"][2]),
            "SAE": ("metal3", 1.0, Y_SAE),
            "RBL": ("metal2", X_RBL, -5.0),
            "VDD": ("metal2", x_vdd, -3.0), "VSS": ("metal2", x_vss, -3.0),
            "VNW": ("metal1", col_x(cpins["VNW"][1]), cpins["VNW"][2]),
            "VSUB": ("metal1", col_x(cpins["VSUB"][1]), cpins["VSUB"][2])}
    b.pins(pins)
    return top, dict(pins=pins, det=det)


# ------------------------------------------------------------------ sram16x16rt
def draw_macro_rt(ly: kdb.Layout, rcol: kdb.Cell, rpins: dict) -> kdb.Cell:
    """sram16x16rt: the macro cell ``sram16x16`` (in ly) + replcol at X_REP."""
    dbu = ly.dbu
    top = ly.create_cell("sram16x16rt")
    b = lp.Builder(ly, top)
    top.insert(kdb.CellInstArray(ly.cell("sram16x16").cell_index(), kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(rcol.cell_index(), kdb.Trans(int(round(X_REP / dbu)), 0)))
    x0, x1 = N * W, X_REP
    # colperiph bands across the gap: PCHB poly, VDD / VSS Metal1, NWell (VNW), pSD
    b.rect("gatpoly", x0, -1.3 - HL, x1, -1.3 + HL)
    for y in (-1.9, -4.8):
        b.rect("metal1", x0, y - 0.15, x1, y + 0.15)
    b.rect("nwell", x0, -3.11, x1, -0.46)
    b.rect("psd", x0, -2.23, x1, -0.33)
    # SAE: the sense row's Metal3 rail to replcol's SAE Metal3
    b.rect("metal3", x0, Y_SAE - 0.15, x1, Y_SAE + 0.15)
    for name, (metal, (a0, b0, a1, b1)) in macmod.pin_rects().items():
        if name != "SAE":
            b.pin(metal, name, a0, b0, a1, b1)
    metal, x, y = rpins["RWLIN"]
    b.pin(metal, "RWLIN", X_REP + x - 0.05, y - 0.05, X_REP + x + 0.05, y + 0.05)
    return top


def _write(ly, cell, path: Path):
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(cell.cell_index())
    ly.write(str(path), opt)


def _write_flat(ly, cell, path: Path):
    """``cell`` flattened, with the labels of its own (top) level only
    (bitcellmargins.extracted.flatten_gds): the view kpex extracts -- kpex 0.6.12
    mis-expands the RC network of devices in child cells, and its LVS does not
    simplify, so the replica cells' shared diffusions break a replcell subcircuit.
    The drawing is unchanged."""
    with tempfile.TemporaryDirectory() as td:
        hier = Path(td) / path.name
        _write(ly, cell, hier)
        flatten_gds(hier, path, cell.name)


def build(outdir: Path, brk: str | None = None, space_cut: float = 0.0, macro: bool = True) -> dict:
    outdir.mkdir(parents=True, exist_ok=True)
    if macro:
        with tempfile.TemporaryDirectory() as td:
            mgds = Path(td) / "sram16x16.gds"
            macmod.build(mgds)
            ly = kdb.Layout()
            ly.read(str(mgds))
    else:
        ly = kdb.Layout()
        ly.dbu = 0.001
    rcol, info = draw_replcol(ly, brk, space_cut)
    _write(ly, ly.cell("replcell"), outdir / "replcell.gds")
    _write_flat(ly, rcol, outdir / "replcol.gds")
    res = {"replcell": (W, H), "replcol": rcol.dbbox()}
    if macro:
        top = draw_macro_rt(ly, rcol, info["pins"])
        _write(ly, top, outdir / "sram16x16rt.gds")
        res["sram16x16rt"] = top.dbbox()
    return res


def render_png(gds: str, png: str, lyp: str | None = None, width=560, height=1400):
    cellmod.render_png(gds, png, lyp, width, height)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("outdir", nargs="?", default="build/replica/layout", help="folder (or a .gds path in it)")
    ap.add_argument("--break", dest="brk", default=None, choices=BREAKS,
                    help="draw a deliberately broken variant (for tests)")
    ap.add_argument("--space-cut", type=float, default=0.0, metavar="UM",
                    help="detector SAE Metal1 bar this much closer to the VDD strips (drawn at M1.b)")
    ap.add_argument("--no-macro", action="store_true", help="replcell and replcol only (no sram16x16rt)")
    a = ap.parse_args(argv)
    # the kit's block runner passes build/replica/layout/replica.gds: the views go beside it
    a.outdir = str(Path(a.outdir).parent) if a.outdir.endswith(".gds") else a.outdir
    res = build(Path(a.outdir), a.brk, a.space_cut, macro=not a.no_macro)
    tags = ([f"broken variant: {a.brk}"] if a.brk else []) + ([f"space_cut={a.space_cut:g}"] if a.space_cut else [])
    tag = f"  [{', '.join(tags)}]" if tags else ""
    print(f"replcell area: {W:.3f} um x {H:.3f} um = {W * H:.3f} um2{tag}")
    for name in ("replcol", "sram16x16rt"):
        if name in res:
            bb = res[name]
            print(f"{name} bbox: ({bb.left:.3f}, {bb.bottom:.3f}) .. ({bb.right:.3f}, {bb.top:.3f})")
            print(f"{name} area: {bb.width():.3f} um x {bb.height():.3f} um = {bb.width() * bb.height():.1f} um2{tag}")


if __name__ == "__main__":
    if "png_out" in globals():
        render_png(globals()["gds"], globals()["png_out"], globals().get("lyp"))
    else:
        main()
