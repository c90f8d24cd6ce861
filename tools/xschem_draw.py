"""Tiny writer of xschem schematics and symbols (devices with labelled pins).

Used by draw_periphery.py and draw_array.py; the .sch/.sym files it writes are
the committed sources (xschem opens and netlists them like hand-drawn ones).
"""
from pathlib import Path

HDR = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]


class Sch:
    def __init__(self, title):
        self.L = list(HDR) + [f"T {{{title}}} 0 -80 0 0 0.4 0.4 {{}}"]
        self.n = 0
        self.dirs = {}   # pin -> symbol direction (in/out/inout), from the port symbols

    def lab(self, x, y, net, rot=0, flip=0):
        self.n += 1
        self.L.append(f"C {{lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{self.n} sig_type=std_logic lab={net}}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l=0.13, m=1):
        """sg13_lv_{kind} at (x, y) with wire stubs and labels on its four pins."""
        sym = f"sg13_lv_{kind}"
        self.L.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\nl={l}u\nw={w}u\nng=1\nm={m}\n"
                      f"model={sym}\nspiceprefix=X\n}}")
        top, bot = (d, s) if kind == "nmos" else (s, d)
        self.L.append(f"N {x+20} {y-50} {x+20} {y-30} {{lab={top}}}")
        self.lab(x + 20, y - 50, top, 3)
        self.L.append(f"N {x+20} {y+30} {x+20} {y+50} {{lab={bot}}}")
        self.lab(x + 20, y + 50, bot, 1)
        self.L.append(f"N {x-60} {y} {x-20} {y} {{lab={g}}}")
        self.lab(x - 60, y, g)
        self.L.append(f"N {x+20} {y} {x+50} {y} {{lab={b}}}")
        self.lab(x + 50, y, b, 2)

    def inst(self, sym, name, x, y, pins, pinpos):
        """A subcircuit symbol with a label on each pin (pinpos: name -> (dx, dy, side))."""
        self.L.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}}}")
        for p, net in pins.items():
            dx, dy, side = pinpos[p]
            self.lab(x + dx, y + dy, net, 0 if side == "L" else 2)

    def ports(self, ports, x=0, y=-140):
        for i, (p, kind) in enumerate(ports):
            self.dirs[p] = {"ipin": "in", "opin": "out"}.get(kind, "inout")
            self.L.append(f"C {{{kind}.sym}} {x + 110 * i} {y} 0 0 {{name=p{i} lab={p}}}")

    def write(self, path):
        Path(path).write_text("\n".join(self.L) + "\n")


def symbol(path, left, right, width=120, dirs=None):
    """A box symbol: pins on the left and right edges, 20 units apart.

    ``dirs``: pin -> direction (Sch.dirs of the block's schematic), so the symbol's
    pins match the schematic's (xschem refuses a mismatch when stdin is not a tty).

    Returns pinpos {name: (dx, dy, side)} for Sch.inst.
    """
    h = 20 * max(len(left), len(right)) + 20
    L = list(HDR[:2]) + ['K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                         "V {}", "S {}", "E {}",
                         f"B 4 0 0 {width} {h} {{}}", f"T {{@symname}} 5 {h + 5} 0 0 0.2 0.2 {{}}",
                         f"T {{@name}} 5 -15 0 0 0.2 0.2 {{}}"]
    pos = {}
    for k, p in enumerate(left):
        y = 20 + 20 * k
        L += [f"B 5 -22.5 {y-2.5} -17.5 {y+2.5} {{name={p} dir={(dirs or {}).get(p, 'inout')}}}", f"L 7 -20 {y} 0 {y} {{}}",
              f"T {{{p}}} 4 {y-5} 0 0 0.15 0.15 {{}}"]
        pos[p] = (-20, y, "L")
    for k, p in enumerate(right):
        y = 20 + 20 * k
        L += [f"B 5 {width+17.5} {y-2.5} {width+22.5} {y+2.5} {{name={p} dir={(dirs or {}).get(p, 'inout')}}}",
              f"L 7 {width} {y} {width+20} {y} {{}}", f"T {{{p}}} {width-4} {y-5} 0 1 0.15 0.15 {{}}"]
        pos[p] = (width + 20, y, "R")
    Path(path).write_text("\n".join(L) + "\n")
    return pos


def sram6t_pinpos():
    """Pin positions of cells/sram6t/sram6t.sym (pins at x = -80 / +80)."""
    return {"BL": (-80, -60, "L"), "WL": (-80, -20, "L"), "VSS": (-80, 20, "L"), "VSUB": (-80, 60, "L"),
            "BLB": (80, -60, "R"), "VDD": (80, -20, "R"), "VNW": (80, 20, "R")}
