"""LEF 5.8 abstracts generated from the layout (klayout.db), and their check.

A pin is every text label on a Metal*.text layer of the top cell together with
the Metal*.pin shapes of the top cell that contain the label point (the layout
scripts draw a pin shape under every port label).  Directions come from the
block's xschem schematic (ipin/opin/iopin) or symbol (pin ``dir=``); VDD and
VNW are POWER, VSS, VSUB and VGND* GROUND.  OBS: per metal layer the drawn metal
of the whole hierarchy, merged, less the pin shapes of that layer, cut into
rectangles (clipped to the SIZE box for a cell whose shapes overhang its
abutment boundary).

Coordinates are shifted so that the SIZE box starts at (0, 0); FOREIGN gives
the GDS origin relative to it.

Run under $PYTHON_EXE (klayout.db); the functions that only read LEF text
(parse_lef) need nothing but Python.
"""
from __future__ import annotations

import re
from pathlib import Path

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
POWER = re.compile(r"^(VDD|VNW)$")
GROUND = re.compile(r"^(VSS|VSUB|VGND\d*)$")


def port_directions(path) -> dict:
    """Port -> LEF direction from an xschem schematic (ipin/opin/iopin) or symbol (dir=)."""
    text = Path(path).read_text()
    kinds = {"ipin": "INPUT", "opin": "OUTPUT", "iopin": "INOUT"}
    out = {}
    for m in re.finditer(r"^C \{(ipin|opin|iopin)\.sym\}[^{]*\{[^}]*\blab=(\S+?)[\s}]", text, flags=re.M):
        out[m.group(2)] = kinds[m.group(1)]
    dirs = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
    for m in re.finditer(r"^B 5 [^{]*\{name=(\S+) dir=(\w+)", text, flags=re.M):
        out.setdefault(m.group(1), dirs.get(m.group(2), "INOUT"))
    if not out:
        raise ValueError(f"{path}: no ports (ipin/opin/iopin or symbol pins) found")
    return out


def use_of(name: str) -> str:
    return "POWER" if POWER.match(name) else "GROUND" if GROUND.match(name) else "SIGNAL"


def _layers():
    from ..layout_primitives import LAYERS
    return {m: (LAYERS[f"{m}.drawing"], LAYERS[f"{m}.pin"], LAYERS[f"{m}.text"])
            for m in METALS if f"{m}.drawing" in LAYERS}


def _rects(region):
    """Rectangles covering a merged Manhattan region (trapezoid decomposition)."""
    import klayout.db as kdb
    out = []
    for poly in region.each_merged():
        for sp in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            out.append(sp.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def extract(gds, top=None, boundary="bbox", close=0.0):
    """Pins, OBS and size of the top cell of ``gds``.

    boundary: "bbox" (all shapes) or "prboundary" (the prBoundary shape of the top).
    close: OBS gaps narrower than 2 * close (um) are filled (morphological closing).
    Returns dict(top, dbu, box (kdb.Box), pins {name: {metal: [Box]}}, obs {metal: [Box]},
    labels {name: [(metal, x, y)]}, pin_on_metal {name: bool})."""
    import klayout.db as kdb

    from ..layout_primitives import LAYERS
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise ValueError(f"{gds}: no top cell {top}")
    if boundary == "prboundary":
        li = ly.find_layer(*LAYERS["prBoundary.drawing"])
        if li is None or cell.shapes(li).is_empty():
            raise ValueError(f"{gds}: cell {cell.name} has no prBoundary shape")
        box = cell.bbox_per_layer(li)
    else:
        box = cell.bbox()
    pins, labels, on_metal, obs = {}, {}, {}, {}
    for metal, (drw, pin, txt) in _layers().items():
        li_d, li_p, li_t = (ly.find_layer(*x) for x in (drw, pin, txt))
        drawn = kdb.Region(cell.begin_shapes_rec(li_d)) if li_d is not None else kdb.Region()
        pinreg = kdb.Region(cell.shapes(li_p)) if li_p is not None else kdb.Region()
        if li_t is not None:
            for sh in cell.shapes(li_t).each():
                if not sh.is_text():
                    continue
                name = sh.text_string
                pt = sh.text_pos
                hit = [p for p in pinreg.each() if p.inside(pt)]
                labels.setdefault(name, []).append((metal, pt.x, pt.y))
                for p in hit:
                    pins.setdefault(name, {}).setdefault(metal, []).append(p.bbox())
                    ok = (kdb.Region(p) - drawn).is_empty()
                    on_metal[name] = on_metal.get(name, True) and ok
        if not drawn.is_empty():
            m = drawn.merged()
            if close > 0:      # fill gaps narrower than 2*close (fewer OBS rectangles)
                d = int(round(close / ly.dbu))
                m = m.sized(d).merged().sized(-d) | m
            rest = (m - pinreg) & kdb.Region(box)
            if not rest.is_empty():
                obs[metal] = _rects(rest)
    for name in pins:
        for metal in pins[name]:
            pins[name][metal] = sorted(set(pins[name][metal]), key=lambda b: (b.bottom, b.left))
    return dict(top=cell.name, dbu=ly.dbu, box=box, pins=pins, obs=obs, labels=labels,
                pin_on_metal=on_metal)


def write_lef(gds, out, directions: dict, top=None, boundary="bbox", macro_class="BLOCK",
              comment="", close=0.0):
    """Write the LEF of ``gds``; every label must be a port of ``directions`` and vice
    versa (a port without a pin shape, or a pin shape off its metal, is an error)."""
    g = extract(gds, top, boundary, close)
    name, dbu, box = g["top"], g["dbu"], g["box"]
    missing = sorted(set(directions) - set(g["pins"]))
    extra = sorted(set(g["pins"]) - set(directions))
    if missing or extra:
        raise ValueError(f"{gds}: ports without a pin shape {missing}; pins that are no port {extra}")
    off = [n for n, ok in g["pin_on_metal"].items() if not ok]
    if off:
        raise ValueError(f"{gds}: pin shapes not on drawn metal: {off}")

    def f(v):
        return f"{v * dbu:.3f}"

    def rect(b):
        return (f"RECT {f(b.left - box.left)} {f(b.bottom - box.bottom)} "
                f"{f(b.right - box.left)} {f(b.top - box.bottom)} ;")

    L = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    comment = (comment + "\n" if comment else "") + (
        f"coordinates relative to the lower-left corner of the SIZE box; the GDS origin of {name} "
        f"is at ({f(-box.left)}, {f(-box.bottom)}) (FOREIGN)")
    L = [f"# {ln}" for ln in comment.splitlines()] + L
    L += [f"MACRO {name}", f"  CLASS {macro_class} ;", f"  ORIGIN 0 0 ;",
          f"  FOREIGN {name} {f(-box.left)} {f(-box.bottom)} ;",
          f"  SIZE {f(box.width())} BY {f(box.height())} ;", "  SYMMETRY X Y ;"]
    for pin in sorted(directions, key=_natural):
        L += [f"  PIN {pin}", f"    DIRECTION {directions[pin]} ;", f"    USE {use_of(pin)} ;"]
        if use_of(pin) != "SIGNAL":
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for metal, boxes in sorted(g["pins"][pin].items()):
            L.append(f"      LAYER {metal} ;")
            L += [f"        {rect(b)}" for b in boxes]
        L += ["    END", f"  END {pin}"]
    L.append("  OBS")
    for metal, boxes in g["obs"].items():
        L.append(f"    LAYER {metal} ;")
        L += [f"      {rect(b)}" for b in boxes]
    L += ["  END", f"END {name}", "", "END LIBRARY", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(L))
    return dict(name=name, size=(box.width() * dbu, box.height() * dbu), n_pins=len(directions),
                n_obs={m: len(b) for m, b in g["obs"].items()})


def _natural(s):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s)]


def parse_lef(text: str) -> dict:
    """The MACRO blocks of a LEF: {macro: dict(size=(w, h), foreign=(x, y),
    pins={pin: dict(direction, use, rects=[(layer, x0, y0, x1, y1)])}, obs={layer: n_rects})}."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, flags=re.M | re.S):
        name, body = m.group(1), m.group(2)
        sz = re.search(r"SIZE ([-\d.]+) BY ([-\d.]+)", body)
        fo = re.search(r"FOREIGN \S+ ([-\d.]+) ([-\d.]+)", body)
        pins = {}
        for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\s*$", body, flags=re.M | re.S):
            pb = pm.group(2)
            rects, layer = [], None
            for ln in pb.splitlines():
                t = ln.split()
                if t[:1] == ["LAYER"]:
                    layer = t[1]
                elif t[:1] == ["RECT"]:
                    rects.append((layer, *map(float, t[1:5])))
            d = re.search(r"DIRECTION (\w+)", pb)
            u = re.search(r"USE (\w+)", pb)
            pins[pm.group(1)] = dict(direction=d and d.group(1), use=u and u.group(1), rects=rects)
        obs = {}
        om = re.search(r"^  OBS\n(.*?)^  END\s*$", body, flags=re.M | re.S)
        if om:
            layer = None
            for ln in om.group(1).splitlines():
                t = ln.split()
                if t[:1] == ["LAYER"]:
                    layer = t[1]
                    obs[layer] = 0
                elif t[:1] == ["RECT"]:
                    obs[layer] += 1
        out[name] = dict(size=tuple(map(float, sz.groups())) if sz else None,
                         foreign=tuple(map(float, fo.groups())) if fo else None, pins=pins, obs=obs)
    return out


def compare(lef_text: str, gds, top=None, boundary="bbox", tol=0.0005) -> list:
    """Differences between a LEF macro and the layout: SIZE vs the boundary box, every
    LEF pin rectangle vs the pin shapes under the layout's labels of that name (both
    ways), pins present on one side only.  Empty list = in agreement."""
    g = extract(gds, top, boundary)
    mac = parse_lef(lef_text).get(g["top"])
    if mac is None:
        return [f"LEF has no MACRO {g['top']}"]
    dbu, box = g["dbu"], g["box"]
    diffs = []
    w, h = box.width() * dbu, box.height() * dbu
    if mac["size"] is None or abs(mac["size"][0] - w) > tol or abs(mac["size"][1] - h) > tol:
        diffs.append(f"SIZE {mac['size']} vs layout {w:.3f} x {h:.3f}")
    x0, y0 = box.left * dbu, box.bottom * dbu
    gds_rects = {n: sorted((m, round(b.left * dbu - x0, 3), round(b.bottom * dbu - y0, 3),
                            round(b.right * dbu - x0, 3), round(b.top * dbu - y0, 3))
                           for m, bs in ms.items() for b in bs) for n, ms in g["pins"].items()}
    for n in sorted(set(gds_rects) | set(mac["pins"]), key=_natural):
        a = gds_rects.get(n)
        b = mac["pins"].get(n)
        if a is None:
            diffs.append(f"pin {n}: in the LEF, no label/pin shape in the layout")
            continue
        if b is None:
            diffs.append(f"pin {n}: labelled in the layout, not in the LEF")
            continue
        lr = sorted((r[0], *(round(v, 3) for v in r[1:])) for r in b["rects"])
        if len(lr) != len(a) or any(p[0] != q[0] or max(abs(u - v) for u, v in zip(p[1:], q[1:])) > tol
                                    for p, q in zip(lr, a)):
            diffs.append(f"pin {n}: LEF {lr} vs layout {a}")
    return diffs


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="LEF 5.8 of a layout (pins from labels + pin shapes)")
    ap.add_argument("gds")
    ap.add_argument("out")
    ap.add_argument("--top")
    ap.add_argument("--ports", required=True, help="xschem schematic or symbol giving the port directions "
                    "('-' with --check)")
    ap.add_argument("--boundary", choices=["bbox", "prboundary"], default="bbox")
    ap.add_argument("--close", type=float, default=0.0, help="OBS closing distance (um)")
    ap.add_argument("--check", help="compare this LEF with the layout instead of writing one")
    a = ap.parse_args(argv)
    if a.check:
        d = compare(Path(a.check).read_text(), a.gds, a.top, a.boundary)
        print("\n".join(d) if d else f"{a.check}: agrees with {a.gds}")
        return 1 if d else 0
    r = write_lef(a.gds, a.out, port_directions(a.ports), a.top, a.boundary,
                  comment=f"generated by bitcellmargins.views.lef from {a.gds} (ports: {a.ports})"
                  + (f"; OBS gaps < {2 * a.close:g} um filled" if a.close else ""), close=a.close)
    print(f"{a.out}: {r['name']} {r['size'][0]:.3f} x {r['size'][1]:.3f} um, {r['n_pins']} pins, "
          f"OBS rects {r['n_obs']}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
