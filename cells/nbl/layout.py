#!/usr/bin/env python3
"""Physical view of the NBL write-assist column periphery colnbl (IHP SG13G2).

Writes <outdir>/colnbl.gds (top ``colnbl``); default outdir build/nbl/layout.
Devices and nets follow cells/nbl/colnbl.sch (LVS reference).  Pitch-matched
to the sram6t column (3.50 um wide), drawn for y <= 0 like colperiph: the top
edge abuts the B0 edge of an unmirrored row-0 cell; BL (x=0.63), BLB (x=3.02)
and VDD (x=2.10) continue from the cells on Metal2.

Bands from the top (y):
  precharge (NWell, VNW)  MPCL / MPCR vertical strips under BL / BLB and MPEQ
                          between them, PCHB poly line across the width, VDD
                          Metal1 rail, NWell tie (VNW)
  write driver            MNBL1+MNBL2 / MNBR1+MNBR2 stacks (W=1.0) under BL /
                          BLB, gates DINB / DIN and WE; their sources on the
                          NBLN Metal1 line (not VSS)
  footer                  MNF (W=2.0, horizontal ENB gate): NBLN row | VSS row
  logic                   six stacked slices (an NMOS strip on the left, a
                          PMOS strip on the right in one NWell tied to VDD),
                          each a horizontal gate between a supply row and an
                          output row: DIN inverter; WE delay chain D1, WED;
                          NAND(NBLEN, WED) = ENB; KB; KICK.  A slice's output
                          row Metal1 carries a poly contact whose vertical poly
                          leg is the next slice's gate.  Metal2 rails VSS
                          (x=0.45) and VDD (x=2.10).
  boost capacitor         MCB, a PMOS W=1.0 L=0.5 in its own NWell: source,
                          drain and the well tie on KICK, gate on NBLN
  substrate tie (VSUB)
Long vertical nets run on Metal3 lanes: NBLN (x=0.70), DINB (1.15), WE (1.56),
VDD (2.10, precharge rail -> logic rail), DIN (2.51, then 2.75); ENB rises on
Metal2 (x=3.25) from the NAND to the footer gate.

No layer 25/0 (SRAM) or other rule-relaxing marker; own primitives only.
Run with $PYTHON_EXE (klayout.db), PYTHONPATH=<repo>/src.
--abut also writes abut_colnbl.gds (2 sram6t columns, the second mirrored in
X, x 2 rows, colnbl at the end of both columns) for the abutment DRC.
Broken variant for the tests: --break cap_open (the Metal1 link from the KICK
driver to the boost capacitor left out: the capacitor disconnected).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

import klayout.db as kdb  # noqa: E402

from bitcellmargins import layout_primitives as lp  # noqa: E402
from bitcellmargins.layout_primitives import RULES as R  # noqa: E402

L = 0.13
HL = L / 2
CELL_W = 3.50
X_BL, X_VDD, X_BLB = 0.63, 2.10, 3.02
BREAKS = ("cap_open",)
EC = R["Gat_c"]                       # poly endcap beyond Activ
HV = R["V1_a"] / 2 + R["Mn_c1"]       # half via + Metal2 endcap
M2W = R["Mn_a"]
# Metal3 lanes
X_NBLN, X_DINB, X_WE, X_DIN, X_DIN2, X_ENB = 0.70, 1.15, 1.56, 2.51, 2.75, 3.25
# logic columns: NMOS strips from x=0.30 (contacts at 0.45 = VSS rail), PMOS strips
# from x=1.95 (contacts at 2.10 = VDD rail), poly legs / input contacts at 1.625
XN0, XNC, XP0, XPC, XMID = 0.30, 0.45, 1.95, 2.10, 1.625
TAP = 0.18                            # half side of the well / substrate tie Activ (Act.d)
G_SUP, G_OUT = 0.255, 0.50            # gate to supply row, gate to output row (centres)


def box(b, x0, x1, y0, y1, contacts=()):
    b.rect("activ", x0, y0, x1, y1)
    for x, y in contacts:
        b.contact(x, y)


def m1(b, x, y, w=0.30, h=0.30):
    b.crect("metal1", x, y, w, h)


def drop(b, x, y, top="metal3"):
    """Metal1 -> Metal2 (-> Metal3) stack at (x, y): via1, a Metal2 landing pad
    (area rule), via2."""
    b.via1(x, y)
    b.crect("metal2", x, y, 0.38, 0.38)
    if top == "metal3":
        b.via2(x, y)


def m3v(b, x, y0, y1):
    y0, y1 = sorted((y0, y1))
    e = R["Vn_a"] / 2 + R["Mn_c1"]
    b.rect("metal3", x - M2W / 2, y0 - e, x + M2W / 2, y1 + e)


# ------------------------------------------------------------------ bands
def draw_precharge(b):
    """MPCL / MPCR / MPEQ under the NWell band (VNW); VDD rail; NWell tie."""
    W = CELL_W
    nw_bot = -3.00
    b.rect("nwell", -0.35, nw_bot, W + 0.35, -0.46)
    b.rect("psd", -0.30, -2.23, W + 0.30, -0.33)
    yT, yP, yB = -1.0, -1.3, -1.9
    box(b, 0.33, 0.93, yB - 0.15, yT + 0.15, [(X_BL, yT), (X_BL, yB)])       # MPCL
    box(b, 2.72, 3.32, yB - 0.15, yT + 0.15, [(X_BLB, yT), (X_BLB, yB)])     # MPCR
    box(b, 1.14, 2.51, yT - 0.15, yT + 0.15, [(1.29, yT), (2.36, yT)])       # MPEQ
    xeq = 1.825
    b.rect("gatpoly", 0.0, yP - HL, W, yP + HL)                              # PCHB line
    b.rect("gatpoly", xeq - HL, yP - HL, xeq + HL, yT + 0.15 + EC)
    ypc = yP + HL - 0.15
    b.poly_contact(xeq, ypc)
    m1(b, xeq, ypc, 0.36, 0.26)
    b.rect("metal1", 0.48, yT - 0.15, 1.44, yT + 0.15)                       # BL
    b.rect("metal1", 2.21, yT - 0.15, 3.17, yT + 0.15)                       # BLB
    b.rect("metal1", 0.0, yB - 0.15, W, yB + 0.15)                           # VDD rail
    for x in (X_BL, X_BLB):
        b.via1(x, yT)
    b.via1(X_VDD, yB)
    # VDD Metal2 track continues to a via2: Metal3 lane to the logic rail
    y_v3 = -2.30
    b.rect("metal2", X_VDD - M2W / 2, y_v3 - 0.19, X_VDD + M2W / 2, 0.0)
    b.via2(X_VDD, y_v3)
    # NWell tie (VNW)
    x_t, y_t = 1.00, -2.56
    b.ntap(x_t - TAP, y_t - TAP, x_t + TAP, y_t + TAP, x_t, y_t)
    m1(b, x_t, y_t)
    return dict(pchb=(xeq, ypc), vnw=(x_t, y_t), y_vdd3=y_v3)


def draw_driver(b):
    """Write-driver stacks (sources on NBLN), footer MNF, their poly inputs."""
    yC, yD1, yD2, yS = -3.6, -3.9, -4.25, -4.8
    box(b, 0.27, 1.27, yS - 0.15, yC + 0.15, [(X_BL, yC), (0.77, yS)])     # MNBL1/2
    box(b, 2.23, 3.23, yS - 0.15, yC + 0.15, [(X_BLB, yC), (2.73, yS)])    # MNBR1/2
    x_dinb, x_din, x_we = 1.49, 1.97, 1.75
    yp1 = yD1 - HL + 0.15
    b.rect("gatpoly", 0.27 - EC, yD1 - HL, x_dinb, yD1 + HL)   # DINB
    b.poly_contact(x_dinb, yp1)
    b.rect("gatpoly", x_din, yD1 - HL, 3.23 + EC, yD1 + HL)    # DIN
    b.poly_contact(x_din, yp1)
    b.rect("gatpoly", 0.27 - EC, yD2 - HL, 3.23 + EC, yD2 + HL)  # WE
    ywe = yD2 + HL - 0.15
    b.poly_contact(x_we, ywe)
    # DINB: left, then up to its Metal3 drop
    y_dd = -3.45
    b.rect("metal1", X_DINB - 0.13, yp1 - 0.13, x_dinb + 0.13, yp1 + 0.13)
    b.rect("metal1", X_DINB - 0.13, yp1 - 0.13, X_DINB + 0.13, y_dd + 0.15)
    drop(b, X_DINB, y_dd)
    # DIN: right to its drop
    b.rect("metal1", x_din - 0.13, yp1 - 0.13, X_DIN + 0.15, yp1 + 0.13)
    drop(b, X_DIN, yp1)
    # WE: left to its drop
    b.rect("metal1", X_WE - 0.15, ywe - 0.13, x_we + 0.18, ywe + 0.13)
    drop(b, X_WE, ywe)
    # BL / BLB contacts to the Metal2 tracks
    for x in (X_BL, X_BLB):
        m1(b, x, yC)
        b.via1(x, yC)
        b.rect("metal2", x - M2W / 2, yC - HV, x + M2W / 2, 0.0)
    # NBLN: stack sources, down to the footer's NBLN row, Metal3 drop
    b.rect("metal1", X_NBLN - 0.15, yS - 0.15, 2.88, yS + 0.15)
    drop(b, X_NBLN, yS)
    # footer MNF: NBLN row | ENB gate | VSS row
    yFn, yFg, yFs = -5.31, -5.565, -5.82
    xs = (0.95, 1.45, 1.95, 2.45)
    box(b, 0.75, 2.75, yFs - 0.15, yFn + 0.15, [(x, y) for x in xs for y in (yFn, yFs)])
    b.rect("metal1", 0.80, yFn - 0.13, 2.60, yFn + 0.13)
    b.rect("metal1", 1.62, yFn, 1.88, yS)
    x_enb = 3.10
    b.rect("gatpoly", 0.75 - EC, yFg - HL, x_enb, yFg + HL)
    b.poly_contact(x_enb, yFg)
    b.rect("metal1", x_enb - 0.15, yFg - 0.13, X_ENB + 0.13, yFg + 0.13)
    m1(b, X_ENB, yFg)
    b.via1(X_ENB, yFg)
    b.rect("metal1", XNC - 0.15, yFs - 0.13, 2.60, yFs + 0.13)               # VSS row
    b.via1(XNC, yFs)
    return dict(din=(x_din, yp1), we=(x_we, ywe), vss=(1.2, yFs), y_enb=yFg, y_vss=yFs,
                y_din3=yp1, y_dinb3=y_dd, y_we3=ywe, y_nbln3=yS)


class Logic:
    """The logic slices, stacked downwards from y_top."""

    def __init__(self, b, y_top):
        self.b, self.y = b, y_top
        self.p_rects = []
        self.n_bot = self.p_bot = y_top

    def _strips(self, yt, yb, wn, wp):
        b = self.b
        b.rect("activ", XN0, yb, XN0 + wn, yt)
        b.rect("activ", XP0, yb, XP0 + wp, yt)
        self.p_rects.append((XP0, yb, XP0 + wp, yt))

    def _supply(self, y):
        b = self.b
        for x in (XNC, XPC):
            b.contact(x, y)
            m1(b, x, y)
            b.via1(x, y)

    def _gate(self, y, wn, wp, leg_from=None, right=None):
        b = self.b
        b.rect("gatpoly", XN0 - EC, y - HL, right if right is not None else XP0 + wp + EC, y + HL)
        if leg_from is not None:          # vertical poly leg up to the previous output row
            b.rect("gatpoly", XMID - HL, y, XMID + HL, leg_from)

    def _out(self, y, x_right=XPC):
        b = self.b
        b.contact(XNC, y)
        b.contact(XPC, y)
        b.rect("metal1", XNC - 0.13, y - 0.13, x_right + 0.13, y + 0.13)

    def leg_pad(self, y):
        """Poly contact on an output row: start of the next slice's leg."""
        self.b.poly_contact(XMID, y)

    def inverter(self, wn, wp, leg_from=None, out_right=XPC, gate_right=None):
        """supply row | gate | output row; returns (gate y, output y)."""
        yt = self.y
        ys, yg = yt - 0.15, yt - 0.15 - G_SUP
        yo = yg - G_OUT
        yb = yo - 0.15
        self._strips(yt, yb, wn, wp)
        self._supply(ys)
        self._gate(yg, wn, wp, leg_from, gate_right)
        self._out(yo, out_right)
        self.y = yb - R["Act_b"]
        return yg, yo

    def nand(self, wn, wp, leg_from):
        """N: VSS | gB | nx | gA | ENB;  P: ENB | gB | VDD | gA | ENB.
        gB (upper) is fed by the leg, gA (lower) has its contact in the middle.
        Returns (gA y, output row y, top row y)."""
        b = self.b
        yt = self.y
        y0 = yt - 0.15
        gB = y0 - G_SUP
        ym = gB - G_SUP
        gA = ym - G_SUP
        yo = gA - G_OUT
        yb = yo - 0.15
        self._strips(yt, yb, wn, wp)
        b.contact(XNC, y0)                  # VSS
        m1(b, XNC, y0)
        b.via1(XNC, y0)
        b.contact(XPC, ym)                  # VDD
        m1(b, XPC, ym)
        b.via1(XPC, ym)
        self._gate(gB, wn, wp, leg_from)
        self._gate(gA, wn, wp)
        b.poly_contact(XMID, gA)
        m1(b, XMID, gA, 0.26, 0.36)
        # ENB: P top, P bottom and N bottom, around the right side
        b.contact(XPC, y0)
        x_r = 2.80
        b.rect("metal1", XPC - 0.13, y0 - 0.15, X_ENB + 0.15, y0 + 0.15)
        b.rect("metal1", x_r - 0.13, yo - 0.13, x_r + 0.13, y0 + 0.13)
        self._out(yo, x_r)
        m1(b, X_ENB, y0)
        b.via1(X_ENB, y0)
        self.y = yb - R["Act_b"]
        return gA, yo, y0


def _nchain():
    return _draw_module().NCHAIN


def _sizes():
    return _draw_module().W


def _draw_module():
    """tools/draw_nbl.py (the device widths W and the chain length NCHAIN)."""
    import importlib.util
    p = HERE.parents[1] / "tools" / "draw_nbl.py"
    spec = importlib.util.spec_from_file_location("draw_nbl", p)
    mod = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(p.parent))
    spec.loader.exec_module(mod)
    return mod


def draw_colnbl(b: lp.Builder, brk: str | None = None) -> dict:
    W = CELL_W
    S = _sizes()
    pc = draw_precharge(b)
    dr = draw_driver(b)
    # ---------------- logic -------------------------------------------------
    nw_top = -6.30
    lg = Logic(b, nw_top - R["NW_c"])
    # DIN inverter: input from the DIN lane (jogged to X_DIN2), output to the DINB lane
    g_din, o_din = lg.inverter(S["dinn"], S["dinp"], gate_right=X_DIN2)
    b.poly_contact(X_DIN2, g_din)
    m1(b, X_DIN2, g_din)
    drop(b, X_DIN2, g_din)
    drop(b, X_DINB, o_din)
    # WE delay chain D1 (.. D<n>), output WED
    g1, o = lg.inverter(S["chn"], S["chp"])
    b.poly_contact(XMID, g1)
    b.rect("metal1", X_WE - 0.15, g1 - 0.15, XMID + 0.13, g1 + 0.15)
    drop(b, X_WE, g1)
    for _ in range(_nchain() - 1):
        lg.leg_pad(o)
        _, o = lg.inverter(S["chn"], S["chp"], leg_from=o)
    lg.leg_pad(o)                                   # WED
    g_nblen, o_enb, y_enb_top = lg.nand(S["nandn"], S["nandp"], leg_from=o)
    lg.leg_pad(o_enb)
    _, o = lg.inverter(S["kn"], S["kp"], leg_from=o_enb)          # KB
    lg.leg_pad(o)
    _, o_kick = lg.inverter(S["kn"], S["kp"], leg_from=o)         # KICK
    # logic NWell (tied to VDD), pSD over the PMOS strips
    ys = [r[1] for r in lg.p_rects] + [r[3] for r in lg.p_rects]
    p_top, p_bot = max(ys), min(ys)
    y_tap = p_bot - 0.18 - 0.30 - TAP
    b.ntap(XPC - TAP, y_tap - TAP, XPC + TAP, y_tap + TAP, XPC, y_tap)
    m1(b, XPC, y_tap)
    b.via1(XPC, y_tap)
    nw_bot = y_tap - TAP - R["NW_e"]
    b.rect("nwell", XP0 - R["NW_c"], nw_bot, XP0 + 0.6 + R["NW_c"], nw_top)
    b.rect("psd", XP0 - R["pSD_i"], p_bot - 0.18, XP0 + 0.6 + R["pSD_i"], p_top + 0.18)
    # rails
    y_rail_top = dr["y_vss"]
    y_last = lg.y + R["Act_b"] + 0.15    # bottom edge of the last slice's active + 0.15
    b.rect("metal2", XNC - M2W / 2, y_last - 0.30, XNC + M2W / 2, y_rail_top + HV)
    y_vdd_top = p_top - 0.15
    b.rect("metal2", XPC - M2W / 2, y_tap - HV, XPC + M2W / 2, y_vdd_top + 0.35)
    b.crect("metal2", XPC, y_vdd_top + 0.25, 0.38, 0.38)
    b.via2(XPC, y_vdd_top + 0.25)
    # ENB: NAND (top row via at X_ENB) up to the footer gate
    b.rect("metal2", X_ENB - M2W / 2, y_enb_top - HV, X_ENB + M2W / 2, dr["y_enb"] + HV)
    # ---------------- boost capacitor ----------------------------------------
    # its own n-well (KICK) 1.8 um (NW.b1, different net) from the logic well and
    # from the capacitor wells of the neighbouring (mirrored) columns: x 0.90..2.60
    cw, cl = S["cap_w"], S["cap_l"]
    cnw_top = nw_bot - R["NW_b1"]
    cnw_x0, cnw_x1 = 0.90, 2.60
    x_ct, y_ct = 1.75, cnw_top - R["NW_e"] - TAP       # well tie (KICK)
    b.ntap(x_ct - TAP, y_ct - TAP, x_ct + TAP, y_ct + TAP, x_ct, y_ct)
    cx0 = 1.25
    ct = y_ct - TAP - 0.30 - R["pSD_c"]             # P active top
    yc1 = ct - 0.15
    yg = yc1 - 0.08 - R["Cnt_f"] - cl / 2
    yc2 = yg - cl / 2 - R["Cnt_f"] - 0.08
    cb = yc2 - 0.15
    xs = (cx0 + 0.25, cx0 + cw - 0.25)
    b.rect("activ", cx0, cb, cx0 + cw, ct)
    b.rect("psd", cx0 - R["pSD_i"], cb - R["pSD_c"], cx0 + cw + R["pSD_i"], ct + R["pSD_c"])
    b.rect("nwell", cnw_x0, cb - R["NW_c"], cnw_x1, cnw_top)
    x_pad = 0.55
    b.rect("gatpoly", x_pad, yg - cl / 2, cx0 + cw + EC, yg + cl / 2)
    b.poly_contact(x_pad, yg)
    b.rect("metal1", x_pad - 0.15, yg - 0.13, X_NBLN + 0.15, yg + 0.13)
    drop(b, X_NBLN, yg)
    x_k = 2.75                                       # KICK Metal1 spine
    for y in (yc1, yc2):
        for x in xs:
            b.contact(x, y)
        b.rect("metal1", xs[0] - 0.13, y - 0.13, x_k + 0.13, y + 0.13)
    b.rect("metal1", x_ct - 0.13, y_ct - 0.13, x_k + 0.13, y_ct + 0.13)
    b.rect("metal1", x_k - 0.13, yc2 - 0.13, x_k + 0.13, y_ct + 0.13)
    # KICK output row of the last slice down to the capacitor (cut: the capacitor disconnected)
    b.rect("metal1", XPC, o_kick - 0.13, x_k + 0.13, o_kick + 0.13)
    if brk != "cap_open":
        b.rect("metal1", x_k - 0.13, y_ct, x_k + 0.13, o_kick + 0.13)
    m3v(b, X_NBLN, dr["y_nbln3"], yg)
    # ---------------- substrate tie -----------------------------------------
    y_sub = cb - R["NW_c"] - 0.30 - TAP
    b.ptap(1.40 - TAP, y_sub - TAP, 1.40 + TAP, y_sub + TAP, 1.40, y_sub)
    b.rect("psd", 1.30 - TAP, y_sub - TAP - 0.10, 1.50 + TAP, y_sub + TAP + 0.10)
    m1(b, 1.40, y_sub)
    H = -(y_sub - TAP - 0.30)
    # ---------------- Metal3 lanes -------------------------------------------
    m3v(b, X_DINB, dr["y_dinb3"], o_din)
    m3v(b, X_WE, dr["y_we3"], g1)
    m3v(b, X_VDD, pc["y_vdd3"], y_vdd_top + 0.25)
    y_j = nw_top + 0.15
    e3 = R["Vn_a"] / 2 + R["Mn_c1"]
    b.rect("metal3", X_DIN - M2W / 2, y_j - M2W / 2, X_DIN + M2W / 2, dr["y_din3"] + e3)
    b.rect("metal3", X_DIN - M2W / 2, y_j - M2W / 2, X_DIN2 + M2W / 2, y_j + M2W / 2)
    b.rect("metal3", X_DIN2 - M2W / 2, g_din - e3, X_DIN2 + M2W / 2, y_j + M2W / 2)
    # ---------------- pins -------------------------------------------------------
    pins = {"BL": ("metal2", X_BL, -0.5), "BLB": ("metal2", X_BLB, -0.5), "VDD": ("metal2", X_VDD, -0.5),
            "PCHB": ("metal1", *pc["pchb"]), "WE": ("metal1", *dr["we"]), "DIN": ("metal1", *dr["din"]),
            "NBLEN": ("metal1", XMID, g_nblen), "VSS": ("metal1", *dr["vss"]), "VNW": ("metal1", *pc["vnw"]),
            "VSUB": ("metal1", 1.40, y_sub)}
    b.pins(pins)
    b.rect("prboundary", 0.0, -H, W, 0.0)
    return dict(W=W, H=H, pins=pins)


def build(outdir: Path, brk: str | None = None) -> dict:
    outdir.mkdir(parents=True, exist_ok=True)
    ly, cell, b = lp.new_layout("colnbl")
    g = draw_colnbl(b, brk)
    ly.write(str(outdir / "colnbl.gds"))
    return g


def _cell_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("sram6t_layout", HERE.parent / "sram6t" / "layout.py")
    cm = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cm)
    return cm


def build_abut(outdir: Path) -> Path:
    """abut_colnbl.gds: two sram6t columns (the second mirrored in X) of two
    rows with colnbl below row 0 of each column (DRC of the abutment)."""
    cm = _cell_module()
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("sram6t")
    g = cm.draw_cell(lp.Builder(ly, cell))
    assert abs(g["W"] - CELL_W) < 1e-9
    blk = ly.create_cell("colnbl")
    draw_colnbl(lp.Builder(ly, blk))
    top = lp.column_end_tile(ly, cell, blk, "abut_colnbl", g["W"], g["H"])
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    p = outdir / "abut_colnbl.gds"
    ly.write(str(p), opt)
    return p


def render_png(gds: str, png: str, lyp: str | None = None, width=500, height=1400):
    _cell_module().render_png(gds, png, lyp, width, height)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("outdir", nargs="?", default="build/nbl/layout", help="folder (or a .gds path in it)")
    ap.add_argument("--break", dest="brk", default=None, choices=BREAKS,
                    help="draw a deliberately broken variant (for tests)")
    ap.add_argument("--abut", action="store_true", help="also write abut_colnbl.gds")
    a = ap.parse_args(argv)
    # the kit's block runner (bitcellmargins physical) passes build/nbl/layout/nbl.gds: the views go beside it
    a.outdir = str(Path(a.outdir).parent) if a.outdir.endswith(".gds") else a.outdir
    g = build(Path(a.outdir), a.brk)
    if a.abut:
        print(f"abutment check layout: {build_abut(Path(a.outdir))}")
    print(f"colnbl area: {g['W']:.3f} um x {g['H']:.3f} um = {g['W'] * g['H']:.3f} um2"
          + (f"  [broken variant: {a.brk}]" if a.brk else ""))


if __name__ == "__main__":
    if "png_out" in globals():
        render_png(globals()["gds"], globals()["png_out"], globals().get("lyp"))
    else:
        main()
