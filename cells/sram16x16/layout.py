#!/usr/bin/env python3
"""Physical view of the hand-over macro ``sram16x16`` (IHP SG13G2).

The macro = cells/array16x16 (256 cells, colperiph, wldrv; its layout script
is run unchanged) + one cells/colsense block per column below colperiph (same X
mirroring as the column), and at macro level:
  * BL/BLB Metal2 continued from the colperiph tracks down to the colsense inputs;
  * the wldrv VDD / VSS Metal2 rails (corner, x < 0) continued down to the
    colsense VDD (Metal1, Via1) and VSS (Metal1, Via1) rails;
  * the macro pins: a Metal*.pin shape + Metal*.text label on drawn metal for
    every port of cells/sram16x16/sram16x16.sch: WLIN0..15 (Metal1 pads of the
    word-line drivers), WE0..15 (Metal1), DIN0..15 (Metal2 tracks), PCHB
    (Metal1), SAE (Metal3 rail), DOUT0..15 (Metal2 at the bottom edge), VDD and
    VSS (corner Metal2 rails), VNW, VSUB (Metal1 taps), VGND0..15 (Metal2 cell
    VSS tracks, top row).
The LEF (bitcellmargins.views.lef) is generated from this GDS: pins from the
top-level pin shapes, OBS from the drawn metal.

Writes <out> (default build/sram16x16/layout/sram16x16.gds); prints bbox and area.
Run with $PYTHON_EXE (klayout.db), PYTHONPATH=<repo>/src.
Broken variant for tests: --break move_pin (the DOUT3 pin 0.5 um higher).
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
from bitcellmargins.layout_primitives import RULES as R  # noqa: E402

N = 16


def _load(name: str, path: Path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


arrmod = _load("array16x16_layout", REPO / "cells" / "array16x16" / "layout.py")
permod = arrmod.permod
csmod = _load("colsense_layout", REPO / "cells" / "colsense" / "layout.py")

W, H = permod.CELL_W, permod.CELL_H
Y_CS = -permod.COLP_H            # colsense top edge (= colperiph bottom)


def col_x(c: int, x: float) -> float:
    return c * W + x if c % 2 == 0 else (c + 1) * W - x


def row_y(r: int, y: float) -> float:
    return r * H + y if r % 2 == 0 else (r + 1) * H - y


def pin_rects(brk: str | None = None) -> dict:
    """Macro port -> (metal, (x0, y0, x1, y1)) in macro coordinates (um)."""
    hv = R["V1_a"] / 2 + R["Mn_c1"]
    m2w = R["Mn_a"]
    x0w = -permod.WLDRV_W
    # label points of the periphery blocks (their layout scripts' pins dicts)
    _, _, scratch = lp.new_layout("scratch")
    cp = permod.draw_colperiph(scratch)["pins"]
    wp = permod.draw_wldrv(scratch)["pins"]
    pad = lp.act_contact_width() / 2          # Metal1 pad half size (Builder.m1_pad)
    p = {}
    for r in range(N):              # wldrv WLIN: Metal1 pad of the poly contact
        x, y = x0w + wp["WLIN"][1], row_y(r, wp["WLIN"][2])
        p[f"WLIN{r}"] = ("metal1", (x - pad, y - pad, x + pad, y + pad))
    ywe = cp["WE"][2]
    ydin1, ydin2 = -2.35 + permod.HL - 0.15, -5.2 + permod.HL - 0.15   # DIN track ends (colperiph)
    for c in range(N):
        x = col_x(c, cp["WE"][1])   # WE poly-contact Metal1 pad 0.36 x 0.26 (m1_cut_pad)
        p[f"WE{c}"] = ("metal1", (x - 0.18, ywe - 0.13, x + 0.18, ywe + 0.13))
        x = col_x(c, cp["DIN"][1])  # DIN Metal2 track
        p[f"DIN{c}"] = ("metal2", (x - m2w / 2, ydin2 - hv, x + m2w / 2, ydin1 + hv))
        x = col_x(c, 1.04)          # cell VSS (VGND) Metal2 track, top row
        p[f"VGND{c}"] = ("metal2", (x - m2w / 2, (N - 1) * H, x + m2w / 2, N * H))
        x, y0 = col_x(c, csmod.X_DOUT), Y_CS - csmod.HGT
        dy = 0.5 if (brk == "move_pin" and c == 3) else 0.0
        p[f"DOUT{c}"] = ("metal2", (x - m2w / 2, y0 + dy, x + m2w / 2, y0 + 0.6 + dy))
    xpc, ypc = cp["PCHB"][1:]
    p["PCHB"] = ("metal1", (xpc - 0.18, ypc - 0.13, xpc + 0.18, ypc + 0.13))
    ys = Y_CS + csmod.Y_SAE
    p["SAE"] = ("metal3", (0.0, ys - 0.15, N * W, ys + 0.15))
    for k in ("VNW", "VSUB"):       # colperiph column 0 taps: Metal1 pads
        x, y = cp[k][1:]
        p[k] = ("metal1", (x - pad, y - pad, x + pad, y + pad))
    xv, xs = x0w + wp["VDD"][1], x0w + wp["VSS"][1]     # wldrv VDD / VSS rails
    p["VDD"] = ("metal2", (xv - m2w / 2, Y_CS + csmod.Y_VDD2 - hv, xv + m2w / 2, -1.9 + hv))
    p["VSS"] = ("metal2", (xs - m2w / 2, Y_CS + csmod.Y_VSS2 - hv, xs + m2w / 2, -4.8 + hv))
    return p


def build(out: Path, brk: str | None = None) -> dict:
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as td:
        agds = Path(td) / "array16x16.gds"
        arrmod.build(agds)
        ly = kdb.Layout()
        ly.read(str(agds))
    dbu = ly.dbu
    arr = ly.cell("array16x16")
    cs = ly.create_cell("colsense")
    csmod.draw(lp.Builder(ly, cs))
    top = ly.create_cell("sram16x16")
    b = lp.Builder(ly, top)
    top.insert(kdb.CellInstArray(arr.cell_index(), kdb.Trans(0, 0)))
    Wd, yd = int(round(W / dbu)), int(round(Y_CS / dbu))
    for c in range(N):
        t = kdb.Trans(c * Wd, yd) if c % 2 == 0 else kdb.Trans(kdb.Trans.M90, (c + 1) * Wd, yd)
        top.insert(kdb.CellInstArray(cs.cell_index(), t))
    hv = R["V1_a"] / 2 + R["Mn_c1"]
    m2w = R["Mn_a"]
    # BL / BLB: colperiph tracks (bottom at the write-driver via, y = -3.6 - hv) -> colsense
    for c in range(N):
        for x in (permod.X_BL, permod.X_BLB):
            b.rect("metal2", col_x(c, x) - m2w / 2, Y_CS, col_x(c, x) + m2w / 2, -3.6)
    # corner: wldrv VDD / VSS Metal2 rails down to the colsense rails
    x0w = -permod.WLDRV_W
    xv, xs = pin_rects()["VDD"][1][0] + m2w / 2, pin_rects()["VSS"][1][0] + m2w / 2
    yvdd = [Y_CS + csmod.Y_VDD1, Y_CS + csmod.Y_VDD2]
    yvss = [Y_CS + csmod.Y_VSS_TOP, Y_CS + csmod.Y_VSS2]
    b.rect("metal2", xv - m2w / 2, min(yvdd) - hv, xv + m2w / 2, -1.9)
    b.rect("metal2", xs - m2w / 2, min(yvss) - hv, xs + m2w / 2, -4.8)
    for xr, ys in ((xv, yvdd), (xs, yvss)):
        for y in ys:
            b.rect("metal1", xr - hv, y - 0.15, 0.0, y + 0.15)
            b.via1(xr, y)
    # pins
    rects = pin_rects(brk)
    for name, (metal, (x0, y0, x1, y1)) in rects.items():
        b.pin(metal, name, x0, y0, x1, y1)
    bbox = top.dbbox()
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    ly.write(str(out), opt)
    return dict(bbox=bbox, area=bbox.width() * bbox.height(), W=bbox.width(), H=bbox.height())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?", default="build/sram16x16/layout/sram16x16.gds")
    ap.add_argument("--break", dest="brk", default=None, choices=["move_pin"])
    a = ap.parse_args(argv)
    res = build(Path(a.out), a.brk)
    bb = res["bbox"]
    print(f"sram16x16 bbox: ({bb.left:.3f}, {bb.bottom:.3f}) .. ({bb.right:.3f}, {bb.top:.3f})")
    print(f"sram16x16 area: {res['W']:.3f} um x {res['H']:.3f} um = {res['area']:.1f} um2 "
          f"(256 bits, {res['area'] / 256:.2f} um2/bit incl. periphery and sense)"
          + (f"  [broken variant: {a.brk}]" if a.brk else ""))


if __name__ == "__main__":
    main()
