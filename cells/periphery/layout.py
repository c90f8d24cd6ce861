#!/usr/bin/env python3
"""Physical views of the array periphery (IHP SG13G2, ordinary logic rules).

Writes <outdir>/colperiph.gds (top ``colperiph``) and <outdir>/wldrv.gds (top
``wldrv``); default outdir build/periphery/layout.  Devices and nets follow
cells/periphery/{colperiph,wldrv}.sch exactly (LVS reference).

colperiph -- one per bit-line column, 3.50 um wide (the sram6t column pitch),
  drawn for y <= 0 so that its top edge abuts the bottom (B0) edge of an
  unmirrored row-0 cell; mirrored in X together with its column.  BL (x=0.63),
  BLB (x=3.02) and VDD (x=2.10) continue from the cells on Metal2; the cell's
  VSS track (per-column virtual ground VGND) stops at the array edge.
  Bands from the top:
    NWell band (shared by all columns, merges with the column NWells = VNW):
      MPCL / MPCR  vertical strips under BL / BLB, gate = PCHB poly line that
                   runs the full width (continuous across columns)
      MPEQ         horizontal Activ between them, vertical poly branch of PCHB
      MPI          DIN inverter PMOS, source on the VDD Metal1 rail
      NWell tie (VNW)
    P-substrate band:
      MNBL1+MNBL2, MNBR1+MNBR2   series stacks (W=1.0) under BL / BLB,
                   top gate DINB / DIN, bottom gate WE (one poly line)
      MNI          DIN inverter NMOS below the VSS Metal1 rail
      substrate tie (VSUB)
  Horizontal rails (full width, abut across columns): VDD Metal1, VSS Metal1,
  PCHB GatPoly.  DIN / DINB run vertically on Metal2 between BL and BLB.

wldrv -- one per row, 1.14 um high (the sram6t row pitch), mirrored in Y with
  its row, placed left of column 0; WL leaves on Metal3 at y=0.57 (the cell's
  WL track) and runs to the right edge (x = WLDRV_W) which touches the
  column-0 cell boundary.  Four vertical Activ strips, horizontal gates:
    N2 (WL stage NMOS, W=0.5)  | N1 (WLIN stage, W=0.15) ||NWell|| P1 (W=0.3) | P2 (W=1.0)
  VSS and VDD are vertical Metal2 rails (continuous over the stacked rows),
  VNW the NWell column (NWell tie per row), VSUB a substrate tie per row.

No layer 25/0 (SRAM) or other rule-relaxing marker; own primitives only.
Run with $PYTHON_EXE (klayout.db), PYTHONPATH=<repo>/src.
Broken variants for tests: --break {open_bl, no_label}.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

import klayout.db as kdb  # noqa: E402

from bitcellmargins import layout_primitives as lp  # noqa: E402
from bitcellmargins.layout_primitives import RULES as R, snap  # noqa: E402

L = 0.13
HL = L / 2
CELL_W = 3.50           # sram6t column pitch (checked against the cell)
CELL_H = 1.14           # sram6t row pitch
COLP_H = 6.00           # colperiph height (drawn from y=0 down to -COLP_H)
WLDRV_W = 6.70          # wldrv width (drawn from x=0 to WLDRV_W)

# sram6t Metal2 track x positions (unmirrored column), see cells/sram6t
X_BL, X_VGND, X_VDD, X_BLB = 0.63, 1.04, 2.10, 3.02
# WL Metal3 track y in a row
Y_WL = 0.57


def fet_box(b: lp.Builder, x0, x1, y0, y1, contacts):
    """Rectangular Activ with one contact at each (x, y) of ``contacts``."""
    b.rect("activ", x0, y0, x1, y1)
    for x, y in contacts:
        b.contact(x, y)


def poly_pad(b: lp.Builder, x, y):
    b.poly_contact(x, y)


def m1_cut_pad(b: lp.Builder, x, y, horizontal=True):
    """0.36 x 0.26 Metal1 pad around a contact or via1 (M1.d area met)."""
    w, h = (0.36, 0.26) if horizontal else (0.26, 0.36)
    b.crect("metal1", x, y, w, h)


# ---------------------------------------------------------------------------
def draw_colperiph(b: lp.Builder, brk: str | None = None) -> dict:
    W = CELL_W
    m2w = R["Mn_a"]
    hv = R["V1_a"] / 2 + R["Mn_c1"]               # via1 + M2 endcap
    # ---------------- wells / implants ---------------------------------
    nw_top, nw_bot = -0.46, -3.11   # top touches the cell NWell (NW.d to NL)
    b.rect("nwell", -0.35, nw_bot, W + 0.35, nw_top)
    b.rect("psd", -0.30, -2.23, W + 0.30, -0.33)   # PMOS band, merges with cell pSD
    b.rect("psd", 0.94, -2.98, 2.04, -2.23)         # MPI
    # ---------------- precharge / equaliser ------------------------------
    yT, yP, yB = -1.0, -1.3, -1.9
    fet_box(b, 0.33, 0.93, yB - 0.15, yT + 0.15, [(X_BL, yT), (X_BL, yB)])     # MPCL
    fet_box(b, 2.72, 3.32, yB - 0.15, yT + 0.15, [(X_BLB, yT), (X_BLB, yB)])   # MPCR
    fet_box(b, 1.14, 2.51, yT - 0.15, yT + 0.15, [(1.29, yT), (2.36, yT)])     # MPEQ
    xeq = 1.825
    b.rect("gatpoly", 0.0, yP - HL, W, yP + HL)                  # PCHB line
    b.rect("gatpoly", xeq - HL, yP - HL, xeq + HL, yT + 0.15 + R["Gat_c"])
    ypc = yP + HL - 0.15
    poly_pad(b, xeq, ypc)
    m1_cut_pad(b, xeq, ypc)
    b.rect("metal1", 0.48, yT - 0.15, 1.44, yT + 0.15)          # BL  (MPCL-MPEQ)
    b.rect("metal1", 2.21, yT - 0.15, 3.17, yT + 0.15)          # BLB (MPEQ-MPCR)
    b.rect("metal1", 0.0, yB - 0.15, W, yB + 0.15)              # VDD rail
    b.via1(X_BL, yT)
    b.via1(X_BLB, yT)
    b.via1(X_VDD, yB)
    # ---------------- DIN inverter PMOS ----------------------------------
    yGi, yDi = -2.35, -2.65
    x_mpi = 1.49
    fet_box(b, 1.24, 1.74, yDi - 0.15, yB + 0.15, [(x_mpi, yB), (x_mpi, yDi)])
    x_din = 2.20
    ydin1 = yGi + HL - 0.15
    b.rect("gatpoly", 1.24 - R["Gat_c"], yGi - HL, x_din, yGi + HL)
    poly_pad(b, x_din, ydin1)
    m1_cut_pad(b, x_din, ydin1)
    b.via1(x_din, ydin1)
    b.m1_pad(x_mpi, yDi)
    b.via1(x_mpi, yDi)
    # NWell tie (VNW)
    b.ntap(2.5, -2.6, 3.1, -2.3, 2.8, -2.45)
    b.m1_pad(2.8, -2.45)
    # ---------------- write driver stacks ---------------------------------
    yC, yD1, yD2, yS = -3.6, -3.9, -4.25, -4.8
    fet_box(b, 0.27, 1.27, yS - 0.15, yC + 0.15, [(X_BL, yC), (0.77, yS)])
    fet_box(b, 2.23, 3.23, yS - 0.15, yC + 0.15, [(X_BLB, yC), (2.73, yS)])
    ec = R["Gat_c"]
    x_dinb_p, x_din_p, x_we = 1.49, 1.97, 1.75
    yp1 = yD1 - HL + 0.15
    b.rect("gatpoly", 0.27 - ec, yD1 - HL, x_dinb_p, yD1 + HL)   # DINB gate
    poly_pad(b, x_dinb_p, yp1)
    b.rect("gatpoly", x_din_p, yD1 - HL, 3.23 + ec, yD1 + HL)    # DIN gate
    poly_pad(b, x_din_p, yp1)
    b.rect("gatpoly", 0.27 - ec, yD2 - HL, 3.23 + ec, yD2 + HL)  # WE gate
    ywe = yD2 + HL - 0.15
    poly_pad(b, x_we, ywe)
    m1_cut_pad(b, x_we, ywe)
    m1_cut_pad(b, x_dinb_p, yp1, horizontal=False)
    b.rect("metal1", x_din_p - 0.13, yp1 - 0.13, x_din + 0.145, yp1 + 0.13)
    b.via1(x_dinb_p, yp1)
    b.via1(x_din, yp1)
    b.m1_pad(X_BL, yC)
    b.m1_pad(X_BLB, yC)
    b.via1(X_BL, yC)
    b.via1(X_BLB, yC)
    b.rect("metal1", 0.0, yS - 0.15, W, yS + 0.15)              # VSS rail
    # ---------------- DIN inverter NMOS (below the VSS rail) ---------------
    yGn, yDn, x_mni = -5.2, -5.5, 1.65
    fet_box(b, 1.5, 1.8, yDn - 0.15, yS + 0.15, [(x_mni, yS), (x_mni, yDn)])
    ydin2 = yGn + HL - 0.15
    b.rect("gatpoly", 1.5 - ec, yGn - HL, x_din, yGn + HL)
    poly_pad(b, x_din, ydin2)
    m1_cut_pad(b, x_din, ydin2)
    b.via1(x_din, ydin2)
    b.rect("metal1", x_dinb_p - 0.145, yDn - 0.15, 1.8, yDn + 0.15)
    b.via1(x_dinb_p, yDn)
    # substrate tie (VSUB)
    b.rect("activ", 0.35, -5.655, 0.65, -5.245)
    b.contact(0.5, -5.45)
    b.rect("psd", 0.25, -5.75, 0.75, -5.15)
    b.m1_pad(0.5, -5.45)
    # ---------------- Metal2 tracks ----------------------------------------
    ybl_bot = yC - hv
    if brk == "open_bl":     # BL track cut between precharge and write driver
        b.rect("metal2", X_BL - m2w / 2, -1.6, X_BL + m2w / 2, 0.0)
        b.rect("metal2", X_BL - m2w / 2, ybl_bot, X_BL + m2w / 2, -2.2)
    else:
        b.rect("metal2", X_BL - m2w / 2, ybl_bot, X_BL + m2w / 2, 0.0)
    b.rect("metal2", X_BLB - m2w / 2, ybl_bot, X_BLB + m2w / 2, 0.0)
    b.rect("metal2", X_VDD - m2w / 2, yB - hv, X_VDD + m2w / 2, 0.0)
    b.rect("metal2", x_dinb_p - m2w / 2, yDn - hv, x_dinb_p + m2w / 2, yDi + hv)
    b.rect("metal2", x_din - m2w / 2, ydin2 - hv, x_din + m2w / 2, ydin1 + hv)
    # ---------------- pins ---------------------------------------------------
    pins = {
        "BL": ("metal2", X_BL, -0.5), "BLB": ("metal2", X_BLB, -0.5),
        "VDD": ("metal2", X_VDD, -0.5), "VSS": ("metal1", 1.0, yS),
        "PCHB": ("metal1", xeq, ypc), "WE": ("metal1", x_we, ywe),
        "DIN": ("metal2", x_din, -4.6), "VNW": ("metal1", 2.8, -2.45),
        "VSUB": ("metal1", 0.5, -5.45),
    }
    b.pins(pins, omit="WE" if brk == "no_label" else None)
    b.rect("prboundary", 0.0, -COLP_H, W, 0.0)
    return dict(W=W, H=COLP_H, pins=pins)


# ---------------------------------------------------------------------------
def draw_wldrv(b: lp.Builder, brk: str | None = None) -> dict:
    H = CELL_H
    B0, G1, M, G2, B1 = 0.0, 0.285, 0.57, 0.855, 1.14
    assert abs(M - Y_WL) < 1e-9
    ec = R["Gat_c"]
    m2w = R["Mn_a"]
    hv = R["V1_a"] / 2 + R["Mn_c1"]
    n2x, n1x, p1x, p2x = 1.2, 2.2, 3.12, 3.92
    n2c, n1c, p1c, p2c = n2x + 0.25, n1x + 0.15, p1x + 0.15, p2x + 0.5
    x_vss, x_vdd = 1.95, p2x - 0.1
    # ---------------- Activ ---------------------------------------------
    fet_box(b, n2x, n2x + 0.5, B0 - 0.15, M + 0.15, [(n2c, B0), (n2c, M)])    # MN2
    lp.mos_strip(b, n1x, [("cont", M), ("gate", G2, 0.15, "left"), ("cont", B1)])  # MN1
    lp.mos_strip(b, p1x, [("cont", M), ("gate", G2, 0.30, "left"), ("cont", B1)])  # MP1
    fet_box(b, p2x, p2x + 1.0, B0 - 0.15, M + 0.15, [(p2c, B0), (p2c, M)])    # MP2
    b.rect("nwell", 2.81, -0.46, 5.86, 1.60)
    b.rect("psd", 2.82, -0.33, 5.22, 1.47)
    b.ntap(5.32, -0.205, 5.62, 0.205, 5.47, 0.0)
    b.m1_pad(5.47, 0.0)
    b.ptap(0.15, -0.205, 0.45, 0.205, 0.3, 0.0)
    b.rect("psd", 0.05, -0.35, 0.55, 0.35)
    b.m1_pad(0.3, 0.0)
    # ---------------- GatPoly --------------------------------------------
    x_in = 0.9
    poly_pad(b, x_in, G2)                                        # WLIN
    b.rect("gatpoly", x_in, G2 - HL, p1x + 0.30 + ec, G2 + HL)
    b.rect("gatpoly", n2x - ec, G1 - HL, p2x + 1.0 + ec, G1 + HL)   # WLB
    x_wlb = 2.81
    poly_pad(b, x_wlb, G1)
    # ---------------- Metal1 ---------------------------------------------
    b.m1_pad(x_in, G2)                                           # WLIN
    b.rect("metal1", n1c - 0.15, M - 0.15, p1c + 0.15, M + 0.15)  # WLB
    b.rect("metal1", x_wlb - 0.13, G1 - 0.13, x_wlb + 0.13, M)
    b.m1_pad(n2c, M)                                             # WL
    b.m1_pad(p2c, M)
    b.rect("metal1", n2c - 0.15, B0 - 0.15, x_vss + hv, B0 + 0.15)   # VSS
    b.rect("metal1", x_vss - hv, B1 - 0.15, n1c + 0.15, B1 + 0.15)
    b.rect("metal1", x_vdd - hv, B0 - 0.15, p2c + 0.15, B0 + 0.15)   # VDD
    b.rect("metal1", p1c - 0.15, B1 - 0.15, x_vdd + hv, B1 + 0.15)
    # ---------------- Via1 / Metal2 / Via2 / Metal3 -------------------------
    for x, y in ((x_vss, B0), (x_vss, B1), (x_vdd, B0), (x_vdd, B1),
                 (n2c, M), (p2c, M)):
        b.via1(x, y)
    for x in (x_vss, x_vdd):
        b.rect("metal2", x - m2w / 2, B0 - hv, x + m2w / 2, B1 + hv)
    for x in (n2c, p2c):
        b.crect("metal2", x, M, 0.30, 0.50)
        b.via2(x, M)
    b.rect("metal3", n2c - R["Vn_a"] / 2 - R["Mn_c1"], M - m2w / 2,
           WLDRV_W, M + m2w / 2)
    # ---------------- pins ---------------------------------------------------
    pins = {"WLIN": ("metal1", x_in, G2), "WL": ("metal3", 6.0, M),
            "VDD": ("metal2", x_vdd, M), "VSS": ("metal2", x_vss, M),
            "VNW": ("metal1", 5.47, 0.0), "VSUB": ("metal1", 0.3, 0.0)}
    b.pins(pins, omit="WLIN" if brk == "no_label" else None)
    b.rect("prboundary", 0.0, 0.0, WLDRV_W, H)
    return dict(W=WLDRV_W, H=H, pins=pins, x_vss=x_vss, x_vdd=x_vdd,
                nw=(2.81, 5.86))


def build(outdir: Path, brk: str | None = None) -> dict:
    outdir.mkdir(parents=True, exist_ok=True)
    res = {}
    for name, fn in (("colperiph", draw_colperiph), ("wldrv", draw_wldrv)):
        ly, cell, b = lp.new_layout(name)
        g = fn(b, brk)
        ly.write(str(outdir / f"{name}.gds"))
        res[name] = g
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("outdir", nargs="?", default="build/periphery/layout", help="folder (or a .gds path in it)")
    ap.add_argument("--break", dest="brk", default=None,
                    choices=["open_bl", "no_label"],
                    help="draw a deliberately broken variant (for tests)")
    a = ap.parse_args(argv)
    # the kit's block runner passes build/<block>/layout/<block>.gds: the views go beside it
    a.outdir = str(Path(a.outdir).parent) if a.outdir.endswith(".gds") else a.outdir
    res = build(Path(a.outdir), a.brk)
    for name, g in res.items():
        print(f"{name} area: {g['W']:.3f} um x {g['H']:.3f} um = "
              f"{g['W'] * g['H']:.3f} um2"
              + (f"  [broken variant: {a.brk}]" if a.brk else ""))


if __name__ == "__main__":
    main()
