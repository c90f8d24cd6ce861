#!/usr/bin/env python3
"""Physical view of the 16x16 SRAM array with periphery (IHP SG13G2).

Builds, in one klayout.db layout, the sram6t cell (cells/sram6t/layout.py),
colperiph and wldrv (cells/periphery/layout.py) and the top cell
``array16x16``:
  * 16 x 16 sram6t, mirrored in X on odd columns and in Y on odd rows
    (row r at y = r*1.14, column c at x = c*3.50), sharing the boundary
    contacts/taps exactly like the 2x2 tile;
  * 16 colperiph below row 0 (same X mirroring as their column): BL/BLB/VDD
    Metal2 continue, VDD/VSS Metal1 rails and the PCHB poly line run across
    all columns, their NWell band merges with every column NWell (VNW);
  * 16 wldrv left of column 0 (same Y mirroring as their row), WL on Metal3;
  * corner: NWell joining the wldrv NWell column to the colperiph NWell band,
    the colperiph VDD/VSS Metal1 rails extended to the wldrv VDD/VSS Metal2
    rails (Via1);
  * pins/labels (Metal*.pin + Metal*.text) for every array port: BL{c}, BLB{c},
    WLIN{r}, WE{c}, DIN{c}, PCHB, VDD, VSS, VNW, VSUB, VGND{c} (VGND{c} = the
    column's cell VSS Metal2 track, labelled at the top edge).
Substrate ties: one per cell (shared at column boundaries), per wldrv and per
colperiph; NWell ties: one per cell, per wldrv and per colperiph (LU.* met).

Writes build/array16x16/layout/array16x16.gds; prints the area.
Run with $PYTHON_EXE (klayout.db), PYTHONPATH=<repo>/src.
Broken variant for tests: --break swap_bl (BL0/BLB0 labels swapped).
Trimmed arrays (same cells and periphery, CI extraction): --rows R --cols C,
top cell arrayRxC.
"""
from __future__ import annotations

import argparse
import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(REPO / "src"))

import klayout.db as kdb  # noqa: E402

from bitcellmargins import layout_primitives as lp  # noqa: E402
from bitcellmargins.layout_primitives import RULES as R  # noqa: E402

NROW = NCOL = 16


def _load(name: str, path: Path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


cellmod = _load("sram6t_layout", REPO / "cells" / "sram6t" / "layout.py")
permod = _load("periphery_layout", REPO / "cells" / "periphery" / "layout.py")


def build(out: Path, brk: str | None = None, rows: int = NROW, cols: int = NCOL) -> dict:
    """The array of ``rows`` x ``cols`` cells with the same periphery per row / column
    (top cell array{rows}x{cols}; the default is the 16x16 array, smaller ones are the
    trimmed arrays that CI extracts)."""
    NROW, NCOL = rows, cols
    out.parent.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    dbu = ly.dbu

    def sub(name, fn):
        c = ly.create_cell(name)
        g = fn(lp.Builder(ly, c))
        return c, g

    cell, g = sub("sram6t", cellmod.draw_cell)
    cp, gcp = sub("colperiph", permod.draw_colperiph)
    wd, gwd = sub("wldrv", permod.draw_wldrv)
    W, H = g["W"], g["H"]
    assert abs(W - permod.CELL_W) < 1e-9 and abs(H - permod.CELL_H) < 1e-9
    assert abs(g["yM"] - permod.Y_WL) < 1e-9
    assert abs(g["NLc"] - permod.X_BL) < 1e-9 and abs(g["NRc"] - permod.X_BLB) < 1e-9
    assert abs(g["PRc"] - permod.X_VDD) < 1e-9

    top = ly.create_cell(f"array{NROW}x{NCOL}")
    b = lp.Builder(ly, top)
    Wd, Hd = int(round(W / dbu)), int(round(H / dbu))
    WDd = int(round(gwd["W"] / dbu))

    def col_x(c: int, x: float) -> float:
        """Local x of a column-c object -> array x (odd columns mirrored)."""
        return c * W + x if c % 2 == 0 else (c + 1) * W - x

    def row_y(r: int, y: float) -> float:
        return r * H + y if r % 2 == 0 else (r + 1) * H - y

    # ---------------- instances ------------------------------------------
    for r in range(NROW):
        for c in range(NCOL):
            mx, my = c % 2, r % 2
            if not mx and not my:
                t = kdb.Trans(c * Wd, r * Hd)
            elif mx and not my:
                t = kdb.Trans(kdb.Trans.M90, (c + 1) * Wd, r * Hd)
            elif not mx and my:
                t = kdb.Trans(kdb.Trans.M0, c * Wd, (r + 1) * Hd)
            else:
                t = kdb.Trans(kdb.Trans.R180, (c + 1) * Wd, (r + 1) * Hd)
            top.insert(kdb.CellInstArray(cell.cell_index(), t))
    for c in range(NCOL):
        t = (kdb.Trans(c * Wd, 0) if c % 2 == 0
             else kdb.Trans(kdb.Trans.M90, (c + 1) * Wd, 0))
        top.insert(kdb.CellInstArray(cp.cell_index(), t))
    for r in range(NROW):
        t = (kdb.Trans(-WDd, r * Hd) if r % 2 == 0
             else kdb.Trans(kdb.Trans.M0, -WDd, (r + 1) * Hd))
        top.insert(kdb.CellInstArray(wd.cell_index(), t))

    # ---------------- corner: wells and supply rails -----------------------
    x0w = -gwd["W"]
    nw0, nw1 = gwd["nw"]
    b.rect("nwell", x0w + nw0, -3.11, 0.0, -0.46)     # wldrv NWell -> band
    hv = R["V1_a"] / 2 + R["Mn_c1"]
    m2w = R["Mn_a"]
    for xr, yr in ((x0w + gwd["x_vdd"], -1.9), (x0w + gwd["x_vss"], -4.8)):
        b.rect("metal1", xr - hv, yr - 0.15, 0.0, yr + 0.15)
        b.via1(xr, yr)
        b.rect("metal2", xr - m2w / 2, yr - hv, xr + m2w / 2, 0.0)

    # ---------------- pins / labels ----------------------------------------
    def pin(layer, name, x, y):
        b.pin(layer, name, x - 0.05, y - 0.05, x + 0.05, y + 0.05)

    cpins = gcp["pins"]
    for c in range(NCOL):
        bl, blb = f"BL{c}", f"BLB{c}"
        if brk == "swap_bl" and c == 0:
            bl, blb = blb, bl
        for name, key in ((bl, "BL"), (blb, "BLB"), (f"WE{c}", "WE"),
                          (f"DIN{c}", "DIN")):
            lay, x, y = cpins[key]
            pin(lay, name, col_x(c, x), y)
        # per-column virtual ground: the cell VSS track, at the top row
        pin("metal2", f"VGND{c}", col_x(c, cellmod_x_vss(g)),
            row_y(NROW - 1, g["yM"]))
    for key in ("PCHB", "VDD", "VSS", "VNW", "VSUB"):
        lay, x, y = cpins[key]
        pin(lay, key, col_x(0, x), y)
    wpins = gwd["pins"]
    for r in range(NROW):
        lay, x, y = wpins["WLIN"]
        pin(lay, f"WLIN{r}", x0w + x, row_y(r, y))

    bbox = top.dbbox()
    area = bbox.width() * bbox.height()
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    ly.write(str(out), opt)
    return dict(bbox=bbox, area=area, W=bbox.width(), H=bbox.height(), top=top.name, bits=NROW * NCOL)


def cellmod_x_vss(g: dict) -> float:
    """x of the cell's VSS (VGND) Metal2 track, as in cells/sram6t/layout.py."""
    return lp.snap(g["NLc"] + R["Mn_a"] + R["Mn_b"])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?",
                    default="build/array16x16/layout/array16x16.gds")
    ap.add_argument("--break", dest="brk", default=None, choices=["swap_bl"])
    ap.add_argument("--rows", type=int, default=NROW, help="trimmed array: rows (default 16)")
    ap.add_argument("--cols", type=int, default=NCOL, help="trimmed array: columns (default 16)")
    a = ap.parse_args(argv)
    if not (1 <= a.rows <= NROW and 1 <= a.cols <= NCOL):
        ap.error(f"--rows/--cols must be 1..{NROW}")
    res = build(Path(a.out), a.brk, a.rows, a.cols)
    bb, t = res["bbox"], res["top"]
    print(f"{t} bbox: ({bb.left:.3f}, {bb.bottom:.3f}) .. "
          f"({bb.right:.3f}, {bb.top:.3f})")
    print(f"{t} area: {res['W']:.3f} um x {res['H']:.3f} um = "
          f"{res['area']:.1f} um2 ({res['bits']} bits, {res['area'] / res['bits']:.2f} um2/bit incl. periphery)"
          + (f"  [broken variant: {a.brk}]" if a.brk else ""))


if __name__ == "__main__":
    if "png_out" in globals():
        cellmod.render_png(globals()["gds"], globals()["png_out"],
                           globals().get("lyp"), width=1200, height=520)
    else:
        main()
