#!/usr/bin/env python3
"""Physical views of the assist blocks (IHP SG13G2, ordinary logic rules).

Writes <outdir>/vgndassist.gds (top ``vgndassist``), <outdir>/pchn.gds (top
``pchn``) and <outdir>/assist_blocks.gds (both side by side, for the PNG);
default outdir build/assist/layout.  Devices and nets follow
cells/assist/{vgndassist,pchn}.sch exactly (LVS reference).

Both blocks are pitch-matched to the sram6t column (3.50 um wide) and drawn
for y <= 0, like colperiph (cells/periphery/layout.py): the top edge abuts the
B0 edge of an unmirrored cell, so a block sits at a column end (mirrored in Y
at the top end of the array, in X on odd columns).  The column's Metal2
tracks continue into the block: BL x=0.63, VGND (the cell VSS track, the
VGND{c} label of cells/array16x16/layout.py) x=1.04, VDD x=2.10, BLB x=3.02.
Nothing but Metal2 is drawn above y=-0.46, where the NWell band (if any) meets
the cell NWell.

vgndassist (6.45 um high; redrawn for the issue-10 redesign), bands from the top:
  NWell band: NWell tie (VNW) row, VDD Metal1 rail, MPI (W=0.6, gate WA,
    VDD -> WAB) on the right
  WAB / WA row: inverter output on Metal1 to the WAB poly contact, the WA poly
    branch to the raiser gate, WA pin pad
  P-substrate band:
    MNF (W=2.0, vertical WAB gate, VSS | VGND contact columns); the raiser MNR
    (W=0.4, gate WA, drain VDD) and the clamp MNC (W=0.35, gate VDD, source
    VSS) share the MNF VGND column, their Activ continuing to its right at the
    top and at the bottom; MNI (W=0.6, WA gate below MPI)
  VSS Metal1 rail, substrate tie (VSUB).
  VGND: the Metal2 track x=1.04 runs down into the block and picks up the
  shared VGND diffusion column (Via1).
pchn (2.80 um high): NMOS version of the colperiph precharge band:
  MNPL / MNPR vertical strips under BL / BLB (W=0.6, drains on the Metal2
  tracks), MNEQ horizontal between them (W=0.3), one PCH poly line across
  the width, VDD Metal1 rail (to the VDD Metal2 track), substrate tie (VSUB).

No layer 25/0 (SRAM) or other rule-relaxing marker; own primitives only.
Run with $PYTHON_EXE (klayout.db), PYTHONPATH=<repo>/src.
--abut also writes abut_{vgndassist,pchn}.gds: two sram6t columns (the
second mirrored) of two rows with the block at the column end (DRC check of
the abutment; drc-assist runs it).
Broken variants for tests: --break {open_vgnd, no_label}
  open_vgnd: VGND Metal2 track cut between the column edge and the devices
  no_label : no WA (vgndassist) / PCH (pchn) pin label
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
CELL_W = 3.50                       # sram6t column pitch
X_BL, X_VGND, X_VDD, X_BLB = 0.63, 1.04, 2.10, 3.02
NW_TOP = -0.46                      # meets the cell NWell (as colperiph)
VGA_H = 6.45
PCHN_H = 2.80
BREAKS = ("open_vgnd", "no_label")


def fet_box(b: lp.Builder, x0, x1, y0, y1, contacts):
    b.rect("activ", x0, y0, x1, y1)
    for x, y in contacts:
        b.contact(x, y)


def narrow_fet_h(b: lp.Builder, xs, xd, y, w, gl):
    """Horizontal Activ, contacts at xs/xd (y), narrow W=w channel (bottom
    aligned with the contact pad) under a vertical gate of length gl centred
    between them.  Pads are Cnt.a+2*Cnt.c wide and end Gat.d before the gate."""
    wc = lp.act_contact_width()
    xg = (xs + xd) / 2
    b.crect("activ", xs, y, wc, wc)
    b.crect("activ", xd, y, wc, wc)
    gx0, gx1 = xg - gl / 2, xg + gl / 2
    assert gx0 - (xs + wc / 2) >= R["Gat_d"] - 1e-9 and (xd - wc / 2) - gx1 >= R["Gat_d"] - 1e-9
    yb = y - wc / 2
    b.rect("activ", xs + wc / 2, yb, xd - wc / 2, yb + w)
    b.contact(xs, y)
    b.contact(xd, y)
    return xg, yb, yb + w


def m1(b, x, y, w=0.26, h=0.36):
    b.crect("metal1", x, y, w, h)


# ---------------------------------------------------------------------------
def draw_vgndassist(b: lp.Builder, brk: str | None = None) -> dict:
    W = CELL_W
    m2w = R["Mn_a"]
    hv = R["V1_a"] / 2 + R["Mn_c1"]
    ec = R["Gat_c"]
    wc = lp.act_contact_width()
    y_tap, y_vdd, yP = -0.95, -1.45, -1.95
    nw_bot = -2.60
    y_wab = -2.85
    yNI = -3.45
    yF0, yF1 = -5.20, -3.20           # MNF Activ (W = 2.0 in y)
    y_vss, y_sub = -5.65, -6.15
    xg1 = 0.78                        # WAB gate line (MNF)
    xg2 = 2.80                        # WA gate line (MPI, MNI)
    xgr = 1.325                       # MNR / MNC gates, right of the MNF VGND column
    xc_r = 1.58                       # MNR drain (VDD) / MNC source (VSS) contacts
    x_act_r = xc_r + wc / 2           # right edge of the MNR / MNC Activ
    # ---------------- wells / implants ------------------------------------
    b.rect("nwell", -0.31, nw_bot, W + 0.31, NW_TOP)
    e_g = R["pSD_i"]
    b.rect("psd", -0.30, yP - 0.30 - e_g, W + 0.30, yP + 0.30 + e_g)
    x_tap = 1.60
    b.ntap(x_tap - 0.3, y_tap - 0.15, x_tap + 0.3, y_tap + 0.15, x_tap, y_tap)
    b.rect("metal1", x_tap - 0.2, y_tap - 0.13, x_tap + 0.2, y_tap + 0.13)
    # ---------------- PMOS MPI (W 0.6, gate WA): WAB | VDD -------------------
    xd_i, xs_i = 2.54, 3.06
    fet_box(b, xd_i - 0.15, xs_i + 0.15, yP - 0.30, yP + 0.30, [(xd_i, yP), (xs_i, yP)])
    b.rect("metal1", 0.0, y_vdd - 0.15, W, y_vdd + 0.15)                  # VDD rail
    b.rect("metal1", xs_i - 0.13, yP - 0.13, xs_i + 0.13, y_vdd)
    b.via1(X_VDD, y_vdd)
    # ---------------- NMOS ---------------------------------------------------
    # MNF (W 2.0, gate WAB): VSS column x=0.52 | VGND column x=1.04; MNR (W 0.4,
    # gate WA, VGND -> VDD) and MNC (W 0.35, gate VDD, VGND -> VSS) share the
    # VGND column, their Activ continuing to the right at the top / bottom
    xF_s, xF_d = xg1 - 0.26, xg1 + 0.26
    assert abs(xF_d - X_VGND) < 1e-9
    b.rect("activ", xF_s - 0.15, yF0, xF_d + 0.15, yF1)
    yR0, yR1 = yF1 - 0.40, yF1                       # MNR
    yC0, yC1 = yF0, yF0 + 0.35                       # MNC
    b.rect("activ", xF_d + 0.15, yR0, x_act_r, yR1)
    b.rect("activ", xF_d + 0.15, yC0, x_act_r, yC1)
    ys = [yF1 - 0.15 - 0.34 * k for k in range(6)]
    for y in ys:
        b.contact(xF_s, y)
        b.contact(xF_d, y)
    b.rect("metal1", xF_s - 0.13, y_vss, xF_s + 0.13, yF1)          # VSS column
    b.rect("metal1", xF_d - 0.13, yF0 + 0.05, xF_d + 0.13, yF1)     # VGND column
    b.via1(X_VGND, ys[0])
    # MNR drain: VDD (Metal1 to a Via1 on the VDD Metal2 track)
    yRc = (yR0 + yR1) / 2
    b.contact(xc_r, yRc)
    b.rect("metal1", xc_r - 0.13, yRc - 0.15, X_VDD + 0.105, yRc + 0.15)
    b.via1(X_VDD, yRc)
    # MNC source: VSS (Metal1 down to the rail)
    yCc = (yC0 + yC1) / 2
    b.contact(xc_r, yCc)
    b.rect("metal1", xc_r - 0.13, y_vss, xc_r + 0.13, yCc + 0.13)
    # MNI (W 0.6, gate WA): WAB | VSS
    xd_n, xs_n = xd_i, xs_i
    fet_box(b, xd_n - 0.15, xs_n + 0.15, yNI - 0.30, yNI + 0.30, [(xd_n, yNI), (xs_n, yNI)])
    b.rect("metal1", xs_n - 0.13, y_vss, xs_n + 0.13, yNI + 0.13)
    b.rect("metal1", 0.0, y_vss - 0.15, W, y_vss + 0.15)                  # VSS rail
    # ---------------- GatPoly ---------------------------------------------------
    # WAB line: MNF gate, poly contact above it
    b.rect("gatpoly", xg1 - HL, yF0 - ec, xg1 + HL, y_wab)
    b.poly_contact(xg1, y_wab)
    # WA line: MPI down to MNI; a branch at y_wab to the MNR gate; pin pad right
    b.rect("gatpoly", xg2 - HL, yNI - 0.30 - ec, xg2 + HL, yP + 0.30 + ec)
    b.rect("gatpoly", xgr - HL, y_wab - HL, xg2 + HL, y_wab + HL)
    b.rect("gatpoly", xgr - HL, yR0 - ec, xgr + HL, y_wab + HL)
    x_wa = 3.20
    b.rect("gatpoly", xg2 - HL, y_wab - HL, x_wa, y_wab + HL)
    b.poly_contact(x_wa, y_wab)
    m1(b, x_wa, y_wab, 0.36, 0.26)
    # MNC gate (VDD): up to a poly contact, Metal1 to a Via1 on the VDD track
    y_cg = -4.40
    x_cg = 1.76
    b.rect("gatpoly", xgr - HL, yC0 - ec, xgr + HL, y_cg + HL)
    b.rect("gatpoly", xgr - HL, y_cg - HL, x_cg, y_cg + HL)
    b.poly_contact(x_cg, y_cg)
    b.rect("metal1", x_cg - 0.13, y_cg - 0.18, X_VDD + 0.105, y_cg + 0.18)
    b.via1(X_VDD, y_cg)
    # ---------------- WAB on Metal1 --------------------------------------------
    b.rect("metal1", xd_i - 0.15, yNI - 0.13, xd_i + 0.15, yP + 0.13)
    b.rect("metal1", xg1 - 0.15, y_wab - 0.13, xd_i + 0.15, y_wab + 0.13)
    # ---------------- substrate tie --------------------------------------------
    b.ptap(0.35, y_sub - 0.205, 0.65, y_sub + 0.205, 0.5, y_sub)
    b.rect("psd", 0.25, y_sub - 0.30, 0.75, y_sub + 0.30)
    m1(b, 0.5, y_sub, 0.36, 0.26)
    # ---------------- Metal2 -----------------------------------------------------
    vg_bot = ys[0] - hv
    if brk == "open_vgnd":
        # the VGND track cut between the column above and the raiser/footer/clamp
        b.rect("metal2", X_VGND - m2w / 2, -0.9, X_VGND + m2w / 2, 0.0)
        b.rect("metal2", X_VGND - m2w / 2, vg_bot, X_VGND + m2w / 2, -1.4)
    else:
        b.rect("metal2", X_VGND - m2w / 2, vg_bot, X_VGND + m2w / 2, 0.0)
    b.rect("metal2", X_VDD - m2w / 2, y_cg - hv, X_VDD + m2w / 2, 0.0)
    # ---------------- pins ----------------------------------------------------
    pins = {"WA": ("metal1", x_wa, y_wab), "VGND": ("metal2", X_VGND, -0.3),
            "VDD": ("metal2", X_VDD, -0.3), "VSS": ("metal1", 1.0, y_vss),
            "VNW": ("metal1", x_tap, y_tap), "VSUB": ("metal1", 0.5, y_sub)}
    b.pins(pins, omit="WA" if brk == "no_label" else None)
    b.rect("prboundary", 0.0, -VGA_H, W, 0.0)
    return dict(W=W, H=VGA_H, pins=pins)


# ---------------------------------------------------------------------------
def draw_pchn(b: lp.Builder, brk: str | None = None) -> dict:
    W = CELL_W
    m2w = R["Mn_a"]
    hv = R["V1_a"] / 2 + R["Mn_c1"]
    yT, yP, yB = -1.0, -1.3, -1.9
    fet_box(b, 0.33, 0.93, yB - 0.15, yT + 0.15, [(X_BL, yT), (X_BL, yB)])     # MNPL
    fet_box(b, 2.72, 3.32, yB - 0.15, yT + 0.15, [(X_BLB, yT), (X_BLB, yB)])   # MNPR
    fet_box(b, 1.14, 2.51, yT - 0.15, yT + 0.15, [(1.29, yT), (2.36, yT)])     # MNEQ
    xeq = 1.825
    b.rect("gatpoly", 0.0, yP - HL, W, yP + HL)                                # PCH
    b.rect("gatpoly", xeq - HL, yP - HL, xeq + HL, yT + 0.15 + R["Gat_c"])
    ypc = yP + HL - 0.15
    b.poly_contact(xeq, ypc)
    b.crect("metal1", xeq, ypc, 0.36, 0.26)
    b.rect("metal1", 0.48, yT - 0.15, 1.44, yT + 0.15)                         # BL
    b.rect("metal1", 2.21, yT - 0.15, 3.17, yT + 0.15)                         # BLB
    b.rect("metal1", 0.0, yB - 0.15, W, yB + 0.15)                             # VDD rail
    b.via1(X_BL, yT)
    b.via1(X_BLB, yT)
    b.via1(X_VDD, yB)
    for x in (X_BL, X_BLB):
        b.rect("metal2", x - m2w / 2, yT - hv, x + m2w / 2, 0.0)
    b.rect("metal2", X_VDD - m2w / 2, yB - hv, X_VDD + m2w / 2, 0.0)
    # substrate tie (VSUB)
    y_sub = -2.45
    b.ptap(1.70, y_sub - 0.205, 2.00, y_sub + 0.205, 1.85, y_sub)
    b.rect("psd", 1.60, y_sub - 0.30, 2.10, y_sub + 0.30)
    b.crect("metal1", 1.85, y_sub, 0.36, 0.26)
    pins = {"PCH": ("metal1", xeq, ypc), "BL": ("metal2", X_BL, -0.5),
            "BLB": ("metal2", X_BLB, -0.5), "VDD": ("metal2", X_VDD, -0.5),
            "VSUB": ("metal1", 1.85, y_sub)}
    b.pins(pins, omit="PCH" if brk == "no_label" else None)
    b.rect("prboundary", 0.0, -PCHN_H, W, 0.0)
    return dict(W=W, H=PCHN_H, pins=pins)


def build(outdir: Path, brk: str | None = None) -> dict:
    outdir.mkdir(parents=True, exist_ok=True)
    res = {}
    for name, fn in (("vgndassist", draw_vgndassist), ("pchn", draw_pchn)):
        ly, cell, b = lp.new_layout(name)
        res[name] = fn(b, brk)
        ly.write(str(outdir / f"{name}.gds"))
    # both side by side (picture only)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("assist_blocks")
    for k, (name, fn) in enumerate((("vgndassist", draw_vgndassist), ("pchn", draw_pchn))):
        c = ly.create_cell(name)
        fn(lp.Builder(ly, c), brk)
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(int(k * 4500), 0)))
    ly.write(str(outdir / "assist_blocks.gds"))
    return res


def build_abut(outdir: Path) -> list:
    """DRC check of the column-end placement: <outdir>/abut_<block>.gds, two
    columns (the second mirrored in X) of two sram6t rows (cells/sram6t/
    layout.py, as in the array) with the block below row 0 of each column."""
    cm = _cell_module()
    outdir.mkdir(parents=True, exist_ok=True)
    out = []
    for name, fn in (("vgndassist", draw_vgndassist), ("pchn", draw_pchn)):
        ly = kdb.Layout()
        ly.dbu = 0.001
        cell = ly.create_cell("sram6t")
        g = cm.draw_cell(lp.Builder(ly, cell))
        assert abs(g["W"] - CELL_W) < 1e-9
        blk = ly.create_cell(name)
        fn(lp.Builder(ly, blk))
        top = ly.create_cell(f"abut_{name}")
        Wd, Hd = int(round(g["W"] / ly.dbu)), int(round(g["H"] / ly.dbu))
        for c in range(2):
            for r in range(2):
                t = {(0, 0): kdb.Trans(c * Wd, r * Hd),
                     (1, 0): kdb.Trans(kdb.Trans.M90, (c + 1) * Wd, r * Hd),
                     (0, 1): kdb.Trans(kdb.Trans.M0, c * Wd, (r + 1) * Hd),
                     (1, 1): kdb.Trans(kdb.Trans.R180, (c + 1) * Wd, (r + 1) * Hd)}[(c % 2, r % 2)]
                top.insert(kdb.CellInstArray(cell.cell_index(), t))
            t = kdb.Trans(c * Wd, 0) if c % 2 == 0 else kdb.Trans(kdb.Trans.M90, (c + 1) * Wd, 0)
            top.insert(kdb.CellInstArray(blk.cell_index(), t))
        opt = kdb.SaveLayoutOptions()
        opt.add_cell(top.cell_index())
        ly.write(str(outdir / f"abut_{name}.gds"), opt)
        out.append(outdir / f"abut_{name}.gds")
    return out


def _cell_module():
    """cells/sram6t/layout.py as a module (its cell drawing and PNG renderer)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("sram6t_layout", HERE.parent / "sram6t" / "layout.py")
    cm = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cm)
    return cm


def render_png(gds: str, png: str, lyp: str | None = None, width=700, height=560):
    _cell_module().render_png(gds, png, lyp, width, height)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("outdir", nargs="?", default="build/assist/layout", help="folder (or a .gds path in it)")
    ap.add_argument("--break", dest="brk", default=None, choices=BREAKS,
                    help="draw a deliberately broken variant (for tests)")
    ap.add_argument("--abut", action="store_true",
                    help="also write abut_<block>.gds (2x2 sram6t + blocks, DRC of the abutment)")
    a = ap.parse_args(argv)
    # the kit's block runner passes build/<block>/layout/<block>.gds: the views go beside it
    a.outdir = str(Path(a.outdir).parent) if a.outdir.endswith(".gds") else a.outdir
    res = build(Path(a.outdir), a.brk)
    if a.abut:
        for p in build_abut(Path(a.outdir)):
            print(f"abutment check layout: {p}")
    for name, g in res.items():
        print(f"{name} area: {g['W']:.3f} um x {g['H']:.3f} um = "
              f"{g['W'] * g['H']:.3f} um2"
              + (f"  [broken variant: {a.brk}]" if a.brk else ""))


if __name__ == "__main__":
    if "png_out" in globals():
        render_png(globals()["gds"], globals()["png_out"], globals().get("lyp"))
    else:
        main()
