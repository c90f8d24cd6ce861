#!/usr/bin/env python3
"""Physical view of the column sense block ``colsense`` (IHP SG13G2, logic rules).

One per bit-line column, 3.50 um wide (the column pitch), drawn for y <= 0 so
that its top edge abuts the bottom edge of colperiph in the macro
(cells/sram16x16/layout.py); mirrored in X together with its column.  Devices
and nets follow cells/colsense/colsense.sch (LVS reference).

Standard-cell style: horizontal Activ rows, vertical GatPoly gates on a 0.34 um
slot grid X[0..8] (symmetric about the column centre).  Rows from the top:
  A (N, W 0.6)  XL gBL T gSAE VSS gSAE T gBLB XR    input pair + split tail
  B (N, W 0.45) XL gSR SL  |  SR gSL XR             cross-coupled NMOS
  C (P, W 0.3)  VDD gSR SL gSAE VDD gSAE SR gSL VDD cross PMOS + SL/SR precharge
  D (P, W 0.3)  VDD gSL Q gQB VDD gQ QB gSR VDD     NAND2 latch PMOS
  E (N, W 0.45) Q gSL . gQB VSS gQ . gSR QB         NAND2 latch NMOS stacks
  F (N, W 0.5)  VSS gQB DOUT gQB VSS                output driver NMOS (2 fingers)
  O (P, W 1.0)  VDD gQB DOUT gQB VDD                output driver PMOS (2 fingers)
The gSR/gSL polys run through rows B and C (shared gates of the cross-coupled
inverters), gSAE through A, the gap of row B and C.  Cross links: gSR <- SR on
Metal2, gSL <- SL on Metal3.  Rails (full width, abut across columns): VSS
Metal1 at the top and between rows E/F (joined by a Metal4 strap at x = 1.20), VDD Metal1 between rows C/D and below
row O, SAE Metal3 between rows A/B.  NWell bands (C-D and O) are tied to VDD
(taps on the VDD rails, on the column boundary); substrate taps (VSUB) on the
column boundary, joined by a Metal2 strap at x = 0; the two VDD rails are joined
by a Metal2 strap at x = 3.50.  BL/BLB enter on Metal2 at x = 0.63 / 3.02 from
the top, DOUT leaves on Metal2 at x = 1.75 at the bottom edge.

Writes <out> (default build/colsense/layout/colsense.gds), prints the area.
Run with $PYTHON_EXE (klayout.db), PYTHONPATH=<repo>/src.
Broken variant for tests: --break open_dout (DOUT Metal1 cut between F and O).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

from bitcellmargins import layout_primitives as lp  # noqa: E402
from bitcellmargins.layout_primitives import RULES as R  # noqa: E402

W = 3.50                      # column pitch
HGT = 11.80                   # block height (drawn from y=0 down)
L = 0.13
HL = L / 2
X = [0.39, 0.73, 1.07, 1.41, 1.75, 2.09, 2.43, 2.77, 3.11]   # slot grid
X_BL, X_BLB, X_DOUT = 0.63, 3.02, 1.75
EC = R["Gat_c"]               # gate end cap 0.18
CA = R["Cnt_a"]               # contact 0.16
VA = R["V1_a"]                # via 0.19
# row centre y and Activ height (= device W)
ROWS = dict(A=(-1.35, 0.60), B=(-2.90, 0.45), C=(-4.45, 0.30), D=(-6.30, 0.30),
            E=(-7.75, 0.45), F=(-9.20, 0.50), O=(-10.60, 1.00))
Y_VSS_TOP, Y_TOP, Y_LINK_T, Y_SAE = -0.30, -0.80, -1.90, -2.40
Y_L1, Y_L2, Y_CD, Y_VDD1 = -3.40, -3.95, -5.15, -5.61
Y_Q, Y_QB, Y_VSS2, Y_OG, Y_VDD2 = -6.75, -7.25, -8.21, -8.70, -11.30
Y_PTAP = -2.10


def top(r):
    return ROWS[r][0] + ROWS[r][1] / 2


def bot(r):
    return ROWS[r][0] - ROWS[r][1] / 2


def cont_ys(r):
    """Contact y positions of a row: one, or two for W >= 0.64."""
    y, w = ROWS[r]
    if w >= 2 * CA + R["Cnt_b"] + 2 * R["Cnt_c"]:
        d = (CA + R["Cnt_b"]) / 2
        return [y - d, y + d]
    return [y]


def draw(b: lp.Builder, brk: str | None = None) -> dict:
    def row(r, pieces, conts):
        """Activ pieces [(x0, x1)] of row r, contacts (+ Metal1 pads) at x in conts."""
        y, w = ROWS[r]
        for x0, x1 in pieces:
            b.rect("activ", x0, y - w / 2, x1, y + w / 2)
        ys = cont_ys(r)
        for x in conts:
            for yc in ys:
                b.contact(x, yc)
            b.rect("metal1", x - CA / 2, min(ys) - CA / 2 - 0.05, x + CA / 2, max(ys) + CA / 2 + 0.05)

    def gate(x, y0, y1):
        b.rect("gatpoly", x - HL, min(y0, y1), x + HL, max(y0, y1))

    def pcont(x, y):
        """Poly contact pad + minimum Metal1 (0.16 x 0.26)."""
        b.poly_contact(x, y)
        b.crect("metal1", x, y, CA, CA + 0.10)

    def m1v(x, y0, y1, w=CA):
        b.rect("metal1", x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))

    def m1h(y, x0, x1, h=CA):
        b.rect("metal1", min(x0, x1), y - h / 2, max(x0, x1), y + h / 2)

    def via1(x, y, m1=True, m2=True, m1wh=(VA + 0.02, VA + 0.10), m2wh=(VA + 0.02, VA + 0.10)):
        """Via1 with Metal1/Metal2 landing (default 0.21 x 0.29, endcaps in y)."""
        b.via1(x, y)
        if m1:
            b.crect("metal1", x, y, *m1wh)
        if m2:
            b.crect("metal2", x, y, *m2wh)

    def via2(x, y, m2wh=(VA + 0.02, VA + 0.10)):
        b.via2(x, y)
        b.crect("metal2", x, y, *m2wh)
        b.crect("metal3", x, y, VA + 0.10, VA + 0.02)

    x_lo, x_hi = X[0] - 0.15, X[8] + 0.15
    full = [(x_lo, x_hi)]
    # ---------------- rows ------------------------------------------------
    row("A", full, [X[0], X[2], X[4], X[6], X[8]])
    row("B", [(x_lo, X[2] + 0.15), (X[6] - 0.15, x_hi)], [X[0], X[2], X[6], X[8]])
    row("C", full, [X[0], X[2], X[4], X[6], X[8]])
    row("D", full, [X[0], X[2], X[4], X[6], X[8]])
    row("E", full, [X[0], X[4], X[8]])
    row("F", [(X[2] - 0.15, X[6] + 0.15)], [X[2], X[4], X[6]])
    row("O", [(X[2] - 0.15, X[6] + 0.15)], [X[2], X[4], X[6]])
    # ---------------- gates -------------------------------------------------
    gate(X[1], Y_TOP, bot("A") - EC)                 # gBL
    gate(X[7], Y_TOP, bot("A") - EC)                 # gBLB
    pcont(X[1], Y_TOP)
    pcont(X[7], Y_TOP)
    for x in (X[3], X[5]):                           # gSAE: rows A, (B gap), C
        gate(x, top("A") + EC, bot("C") - EC)
        pcont(x, Y_SAE)
    for x, yl in ((X[1], Y_L1), (X[7], Y_L2)):       # gSR (left), gSL (right): rows B, C
        gate(x, top("B") + EC, bot("C") - EC)
        pcont(x, yl)
    for x in (X[1], X[7]):                           # NAND inputs gSL (left), gSR (right): D, E
        gate(x, Y_CD, bot("E") - EC)
        pcont(x, Y_CD)
    for x, yc in ((X[3], Y_QB), (X[5], Y_Q)):       # gQB, gQ: D, E
        gate(x, top("D") + EC, bot("E") - EC)
        pcont(x, yc)
    for x in (X[3], X[5]):                           # output gates: F, O
        gate(x, Y_OG, bot("O") - EC)
    b.rect("gatpoly", X[3] - HL, Y_OG - 0.15, X[5] + HL, Y_OG + 0.15)
    pcont(X[4], Y_OG)
    # ---------------- Metal1 ------------------------------------------------
    b.rect("metal1", 0.0, Y_VSS_TOP - 0.15, W, Y_VSS_TOP + 0.15)      # VSS rail (top)
    m1v(X[4], ROWS["A"][0], Y_VSS_TOP)
    # gBL / gBLB pads joined to the via on the BL / BLB track
    b.rect("metal1", X_BL - VA / 2 - 0.01, Y_TOP - 0.16, X[1] + CA / 2, Y_TOP + 0.16)
    b.rect("metal1", X[7] - CA / 2, Y_TOP - 0.16, X_BLB + VA / 2 + 0.01, Y_TOP + 0.16)
    via1(X_BL, Y_TOP)
    via1(X_BLB, Y_TOP)
    m1v(X[0], ROWS["A"][0], ROWS["B"][0])                              # XL
    m1v(X[8], ROWS["A"][0], ROWS["B"][0])                              # XR
    m1v(X[2], ROWS["A"][0], Y_LINK_T)                                  # tail link
    m1v(X[6], ROWS["A"][0], Y_LINK_T)
    m1h(Y_LINK_T, X[2] - CA / 2, X[6] + CA / 2)
    for x in (X[3], X[5]):                                             # SAE stacks
        via1(x, Y_SAE, m1wh=(VA + 0.02, 0.44))
        via2(x, Y_SAE)
    b.rect("metal2", X[3] - VA / 2 - 0.01, Y_SAE - 0.145, X[5] + VA / 2 + 0.01, Y_SAE + 0.145)
    b.rect("metal3", 0.0, Y_SAE - 0.15, W, Y_SAE + 0.15)               # SAE rail
    m1v(X[2], ROWS["B"][0], Y_CD)                                      # SL
    m1v(X[6], ROWS["B"][0], Y_CD)                                      # SR
    # link 1 (Metal2): gSR gate (left) <- SR
    xv1 = 0.47
    b.rect("metal1", xv1 - VA / 2 - 0.01, Y_L1 - 0.145, X[1] + CA / 2, Y_L1 + 0.145)
    via1(xv1, Y_L1, m1=False)
    via1(X[6], Y_L1)
    b.rect("metal2", xv1 - VA / 2 - 0.05, Y_L1 - 0.10, X[6] + VA / 2 + 0.05, Y_L1 + 0.10)
    # link 2 (Metal3): gSL gate (right) <- SL
    xv2 = 3.05
    b.rect("metal1", X[7] - CA / 2, Y_L2 - 0.145, xv2 + VA / 2 + 0.01, Y_L2 + 0.145)
    via1(xv2, Y_L2, m1=False, m2wh=(0.38, 0.38))
    via2(xv2, Y_L2)
    via1(X[2], Y_L2, m2wh=(0.38, 0.38))
    via2(X[2], Y_L2)
    b.rect("metal3", X[2] - VA / 2 - 0.05, Y_L2 - 0.10, xv2 + VA / 2 + 0.05, Y_L2 + 0.10)
    # SL / SR down to the NAND input gates of rows D/E
    m1h(Y_CD, X[1] - CA / 2, X[2] + CA / 2, CA + 0.10)
    m1h(Y_CD, X[6] - CA / 2, X[7] + CA / 2, CA + 0.10)
    # VDD rail 1 and the row C / row D VDD contacts
    b.rect("metal1", 0.0, Y_VDD1 - 0.15, W, Y_VDD1 + 0.15)
    for x in (X[0], X[4], X[8]):
        m1v(x, ROWS["C"][0], ROWS["D"][0])
    # Q: row D (X2) -> row E (X0) and gate gQ; QB: row D (X6) -> row E (X8) and gate gQB
    m1v(X[2], ROWS["D"][0], Y_Q)
    m1h(Y_Q, X[0] - CA / 2, X[5])
    m1v(X[0], Y_Q, ROWS["E"][0])
    m1v(X[6], ROWS["D"][0], Y_QB)
    m1h(Y_QB, X[3], X[8] + CA / 2, VA + 0.10)
    m1v(X[8], Y_QB, ROWS["E"][0])
    xqb = 2.75                                                         # QB down to the driver
    via1(xqb, Y_QB, m1=False)
    b.rect("metal2", xqb - 0.10, Y_OG - 0.10, xqb + 0.10, Y_QB)
    b.rect("metal2", X[4] - 0.10, Y_OG - 0.10, xqb + 0.10, Y_OG + 0.10)
    via1(X[4], Y_OG, m1wh=(0.30, 0.30))
    # VSS rail 2 (rows E, F)
    b.rect("metal1", 0.0, Y_VSS2 - 0.15, W, Y_VSS2 + 0.15)
    m1v(X[4], ROWS["E"][0], Y_VSS2)
    for x in (X[2], X[6]):
        m1v(x, ROWS["F"][0], Y_VSS2)
    # DOUT: row F -> row O, then Metal2 to the bottom edge
    yo = cont_ys("O")
    if brk == "open_dout":
        m1v(X[4], ROWS["F"][0], -9.60)
        m1v(X[4], -9.90, min(yo))
    else:
        m1v(X[4], ROWS["F"][0], min(yo))
    via1(X[4], ROWS["O"][0])
    b.rect("metal2", X_DOUT - 0.10, -HGT, X_DOUT + 0.10, ROWS["O"][0] + 0.145)
    # VDD rail 2 (row O)
    b.rect("metal1", 0.0, Y_VDD2 - 0.15, W, Y_VDD2 + 0.15)
    for x in (X[2], X[6]):
        m1v(x, ROWS["O"][0], Y_VDD2)
    # ---------------- bit lines (Metal2 from the top edge) -------------------
    for x in (X_BL, X_BLB):
        b.rect("metal2", x - 0.10, Y_TOP - 0.145, x + 0.10, 0.0)
    # ---------------- taps, straps --------------------------------------------
    t = 0.18                                          # tap Activ 0.36 x 0.36 (Act.d)
    for y in (Y_PTAP, Y_OG):                          # substrate ties on x = 0
        b.ptap(-t, y - t, t, y + t, 0.0, y)
        b.rect("psd", -0.25, y - 0.25, 0.25, y + 0.25)     # pSD.k
        via1(0.0, y, m1wh=(VA + 0.02, 0.44) if y == Y_PTAP else (0.30, 0.30))
    b.rect("metal2", -0.105, Y_OG, 0.105, Y_PTAP)     # VSUB strap
    for y in (Y_VDD1, Y_VDD2):                        # NWell ties (VDD) on x = 0
        b.ntap(-t, y - t, t, y + t, 0.0, y)
        b.crect("metal1", 0.0, y, 0.26, 0.30)
        via1(W, y)
    b.rect("metal2", W - 0.105, Y_VDD2, W + 0.105, Y_VDD1)   # VDD strap
    # VSS rails joined on Metal4 (Metal2/Metal3 are taken across the block)
    x4 = 1.20
    for y in (Y_VSS_TOP, Y_VSS2):
        via1(x4, y, m2wh=(0.38, 0.38))
        via2(x4, y, m2wh=(0.38, 0.38))
        b.crect("metal3", x4, y, 0.38, 0.38)
        b.crect("Via3.drawing", x4, y, VA, VA)
        b.crect("Metal4.drawing", x4, y, VA + 0.02, VA + 0.10)
    b.rect("Metal4.drawing", x4 - 0.105, Y_VSS2 - 0.145, x4 + 0.105, Y_VSS_TOP + 0.145)
    # ---------------- wells / implants ----------------------------------------
    b.rect("nwell", -0.45, bot("D") - 0.35, W + 0.45, top("C") + 0.80)   # band 1 (C, D)
    b.rect("nwell", -0.45, -HGT + 0.05, W + 0.45, top("O") + 0.32)       # band 2 (O)
    b.rect("psd", 0.0, bot("C") - 0.30, W, top("C") + 0.70)
    b.rect("psd", 0.0, bot("D") - 0.30, W, top("D") + 0.30)
    b.rect("psd", X[2] - 0.62, bot("O") - 0.30, X[6] + 0.62, top("O") + 0.30)
    # ---------------- pins ------------------------------------------------------
    pins = {"BL": ("metal2", X_BL, -0.40), "BLB": ("metal2", X_BLB, -0.40),
            "SAE": ("metal3", X[4], Y_SAE), "DOUT": ("metal2", X_DOUT, -HGT + 0.30),
            "VDD": ("metal1", 2.60, Y_VDD1), "VSS": ("metal1", 2.60, Y_VSS_TOP),
            "VSUB": ("metal1", 0.0, Y_PTAP)}
    b.pins(pins)
    b.rect("prboundary", 0.0, -HGT, W, 0.0)
    return dict(W=W, H=HGT, pins=pins)


def build(out: Path, brk: str | None = None) -> dict:
    out.parent.mkdir(parents=True, exist_ok=True)
    ly, cell, b = lp.new_layout("colsense")
    g = draw(b, brk)
    ly.write(str(out))
    return g


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?", default="build/colsense/layout/colsense.gds")
    ap.add_argument("--break", dest="brk", default=None, choices=["open_dout"])
    a = ap.parse_args(argv)
    g = build(Path(a.out), a.brk)
    print(f"colsense area: {g['W']:.3f} um x {g['H']:.3f} um = {g['W'] * g['H']:.3f} um2"
          + (f"  [broken variant: {a.brk}]" if a.brk else ""))


if __name__ == "__main__":
    main()
