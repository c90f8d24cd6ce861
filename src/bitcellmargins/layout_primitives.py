"""Small klayout.db drawing primitives for IHP SG13G2 (own code, no kit PCells).

Rule values are read from the kit's DRC rule table
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json``
(key ``drc_rules``) and layer numbers from the kit's layer properties file
``libs.tech/klayout/tech/sg13g2.lyp``; nothing is retyped here.

All coordinates are in micrometres; shapes are snapped to the kit grid.
Requires ``klayout.db`` (run under $PYTHON_EXE, not the project venv).
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import klayout.db as kdb

PDK_NAME = "ihp-sg13g2"


def tech_dir() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / PDK_NAME / "libs.tech" / "klayout" / "tech"


def load_rules() -> dict:
    """DRC rule values (um / um2) from the kit's default JSON table."""
    path = tech_dir() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    with open(path) as fh:
        return json.load(fh)["drc_rules"]


def load_layers() -> dict:
    """Map 'Name.purpose' -> (layer, datatype) parsed from the kit .lyp."""
    text = (tech_dir() / "sg13g2.lyp").read_text()
    out = {}
    for m in re.finditer(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text):
        out[m.group(1).strip()] = (int(m.group(2)), int(m.group(3)))
    if not out:  # fall back to element order-independent parse
        for blk in re.findall(r"<properties>(.*?)</properties>", text, re.S):
            n = re.search(r"<name>([^<]+)</name>", blk)
            s = re.search(r"<source>(\d+)/(\d+)", blk)
            if n and s:
                out[n.group(1).strip()] = (int(s.group(1)), int(s.group(2)))
    return out


RULES = load_rules()
LAYERS = load_layers()
GRID = float(RULES["grid"])
# M2.c1 / M3.c1 (MetalN endcap enclosure of the via below) have no key in the
# JSON table (sg13g2_maximal.drc hard-codes 0.05); the table's Vn_c1 (MetalN
# endcap enclosure of ViaN, same value) is used for them.
RULES.setdefault("Mn_c1", RULES["Vn_c1"])

# logical name -> kit layer name
_LAYER_NAMES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "metal2_pin": "Metal2.pin",
    "metal2_text": "Metal2.text",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing",
    "metal3_pin": "Metal3.pin",
    "metal3_text": "Metal3.text",
    "prboundary": "prBoundary.drawing",
}
FORBIDDEN_LAYERS = {(25, 0)}  # SRAM marker: never drawn (logic rules only)


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 6)


class Builder:
    """Wraps a klayout Layout/Cell with um-based drawing helpers."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.ly = layout
        self.cell = cell
        self._li = {}

    def li(self, name: str) -> int:
        if name not in self._li:
            ld = LAYERS[_LAYER_NAMES.get(name, name)]
            assert ld not in FORBIDDEN_LAYERS, f"layer {ld} must not be drawn"
            self._li[name] = self.ly.layer(*ld)
        return self._li[name]

    def _dbu(self, v: float) -> int:
        return int(round(snap(v) / self.ly.dbu))

    def rect(self, layer: str, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = kdb.Box(self._dbu(x0), self._dbu(y0), self._dbu(x1), self._dbu(y1))
        self.cell.shapes(self.li(layer)).insert(box)
        return box

    def crect(self, layer: str, xc, yc, w, h):
        return self.rect(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)

    def label(self, layer: str, text: str, x, y):
        t = kdb.Text(text, kdb.Trans(self._dbu(x), self._dbu(y)))
        self.cell.shapes(self.li(layer)).insert(t)

    # ---- cuts -----------------------------------------------------------
    def contact(self, x, y):
        """One minimum contact (Cnt.a square); enclosures are the caller's."""
        a = RULES["Cnt_a"]
        return self.crect("cont", x, y, a, a)

    def via1(self, x, y):
        a = RULES["V1_a"]
        return self.crect("via1", x, y, a, a)

    def via2(self, x, y):
        a = RULES["Vn_a"]
        return self.crect("via2", x, y, a, a)

    def poly_contact(self, x, y):
        """Contact on a GatPoly landing pad (Cnt.d enclosure all round)."""
        pad = RULES["Cnt_a"] + 2 * RULES["Cnt_d"]
        self.crect("gatpoly", x, y, pad, pad)
        return self.contact(x, y)

    def m1_pad(self, x, y, w=None, h=None):
        """Metal1 pad around a cut at (x, y) meeting M1.c1 and M1.d."""
        w = w if w is not None else act_contact_width()
        h = h if h is not None else act_contact_width()
        return self.crect("metal1", x, y, w, h)

    # ---- taps -------------------------------------------------------------
    def ptap(self, x0, y0, x1, y1, cx, cy):
        """Substrate tie: P+ Activ (pSD, pSD.c1 enclosure) with one contact."""
        self.rect("activ", x0, y0, x1, y1)
        e = RULES["pSD_c1"]
        self.rect("psd", x0 - e, y0 - e, x1 + e, y1 + e)
        self.contact(cx, cy)

    def ntap(self, x0, y0, x1, y1, cx, cy):
        """NWell tie: N+ Activ (no pSD) with one contact; NWell drawn by caller."""
        self.rect("activ", x0, y0, x1, y1)
        self.contact(cx, cy)

    # ---- pins ---------------------------------------------------------------
    def pin(self, metal: str, text: str, x0, y0, x1, y1, tx=None, ty=None):
        """Pin shape on <metal>_pin plus a text label on <metal>_text."""
        self.rect(metal + "_pin", x0, y0, x1, y1)
        tx = (x0 + x1) / 2 if tx is None else tx
        ty = (y0 + y1) / 2 if ty is None else ty
        self.label(metal + "_text", text, tx, ty)

    def pins(self, pins: dict, omit=None, half=0.05):
        """Small square pins: {name: (metal, x, y)}; ``omit`` names one pin
        left unlabelled (the broken 'no_label' variants of the tests)."""
        for name, (metal, x, y) in pins.items():
            if name != omit:
                self.pin(metal, name, x - half, y - half, x + half, y + half)


def act_contact_width() -> float:
    """Activ width needed to hold one contact: Cnt.a + 2*Cnt.c."""
    return snap(RULES["Cnt_a"] + 2 * RULES["Cnt_c"])


def mos_strip(b: Builder, x0: float, segments: list, wmax: float | None = None):
    """Vertical Activ strip with contacts and gates (source/drain sharing).

    ``segments`` is a bottom-to-top list of
      ("cont", y[, dy])                 contacted S/D at y (full contact width);
                                         optional dy offsets only the contact
      ("gate", y, w, side[, l])         gate row centred at y, device width w,
                                         narrow part aligned "left"/"right",
                                         gate length l (default Gat.a)
      ("end", y)                        plain Activ end (uncontacted S/D)
    The strip is full width (Cnt.a+2*Cnt.c) around contacts and narrows to w
    between them, the narrowing starting Gat.d away from the gate edge.  Gate
    GatPoly is drawn by the caller (it usually continues to other devices).
    Returns list of (x0, y0, x1, y1) Activ rectangles drawn.
    """
    wc = wmax if wmax is not None else act_contact_width()
    half_c = RULES["Cnt_a"] / 2 + RULES["Cnt_c"]
    rects = []
    # build list of (ylo, yhi, xlo, xhi) pieces
    pts = []
    for seg in segments:
        kind = seg[0]
        if kind == "cont":
            y = seg[1]
            dy = seg[2] if len(seg) > 2 else 0.0
            pts.append((y - half_c, y + half_c, x0, x0 + wc))
            b.contact(x0 + wc / 2, y + dy)
        elif kind == "end":
            pts.append((seg[1], seg[1], x0, x0 + wc))
        elif kind == "gate":
            _, y, w, side = seg[:4]
            half_g = (seg[4] if len(seg) > 4 else RULES["Gat_a"]) / 2 + RULES["Gat_d"]
            if w >= wc:
                pts.append((y - half_g, y + half_g, x0, x0 + wc))
            elif side == "left":
                pts.append((y - half_g, y + half_g, x0, x0 + w))
            else:
                pts.append((y - half_g, y + half_g, x0 + wc - w, x0 + wc))
    # fill between consecutive pieces with the narrower of the neighbours
    for i, p in enumerate(pts):
        if p[1] > p[0]:
            rects.append(b.rect("activ", p[2], p[0], p[3], p[1]))
        if i + 1 < len(pts):
            q = pts[i + 1]
            lo, hi = p[1], q[0]
            if hi > lo:
                xl, xh = max(p[2], q[2]), min(p[3], q[3])
                rects.append(b.rect("activ", xl, lo, xh, hi))
    return rects


def new_layout(top: str):
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    return ly, cell, Builder(ly, cell)


def column_end_tile(ly, cell, blk, top_name: str, cell_w: float, cell_h: float):
    """A top cell of two columns of ``cell`` (the second mirrored in X) x two
    rows (the second mirrored in Y), as the array tiles them, with ``blk`` at
    the bottom (column) end of both columns: the abutment a column-periphery
    block must be DRC-clean in.  Returns the new top cell."""
    top = ly.create_cell(top_name)
    Wd, Hd = int(round(cell_w / ly.dbu)), int(round(cell_h / ly.dbu))
    for c in range(2):
        for r in range(2):
            t = {(0, 0): kdb.Trans(c * Wd, r * Hd), (1, 0): kdb.Trans(kdb.Trans.M90, (c + 1) * Wd, r * Hd),
                 (0, 1): kdb.Trans(kdb.Trans.M0, c * Wd, (r + 1) * Hd),
                 (1, 1): kdb.Trans(kdb.Trans.R180, (c + 1) * Wd, (r + 1) * Hd)}[(c % 2, r % 2)]
            top.insert(kdb.CellInstArray(cell.cell_index(), t))
        t = kdb.Trans(c * Wd, 0) if c % 2 == 0 else kdb.Trans(kdb.Trans.M90, (c + 1) * Wd, 0)
        top.insert(kdb.CellInstArray(blk.cell_index(), t))
    return top
