"""Draw the benches of the drawn assist blocks (issue 10): benches/*_assist.sch, read_pchn.sch.

Every bench places the drawn block (cells/assist/vgndassist or pchn) where the
earlier benches had an ideal source; stimulus and supply sources only.

Column of the raised-VGND benches: 16 sram6t cells on one bit-line pair whose
VSS pins are the column's virtual ground ``vgnd``, driven by ``xva``
(vgndassist; WA from the source VWA, VDD and VNW on the quiet supply, VSS on
the true ground ``vss``).  Unaccessed cells have their word line on ``vss``.

* write_butterfly_assist / hold_butterfly_assist (DC butterflies): the cell
  under test x1 has its storage nodes forced (1 ohm / 1e15 ohm as in the
  other butterflies).  The forcing source would push the fighting inverter's
  current (up to ~100 uA) into a finite-impedance VGND, a current no real cell
  draws; so x1's VSS pin is driven by a unity-gain probe of the column's VGND
  (EVG, a VCVS: vgx = v(vgnd)) and does not load it, while the column that
  sets VGND holds the real load: 14 unaccessed cells and xr, the accessed
  cell of the column (same word line and bit lines as x1 in the write bench;
  the cell being written while x1 is the unaccessed one in the hold bench).
  The level x1 sees is the one the drawn block and the column give
  (v(vgnd)); with WA low the footer holds it at ~0.
* blsweep_wm_assist (DC, no forcing): x1 itself sits on vgnd with 15
  unaccessed cells; the whole current of the write goes through the block.
* tran_write_assist: tran_write (drawn write driver, precharge and word-line
  driver on the quiet rails) with the 16 cells on vgnd, the block's WA rising
  at the end of the precharge (tpre; WE at tpre + 50 ps, the word-line driver
  input at tpre + 100 ps) and falling with WE, and the VGND wire capacitance CVG.
* read_pchn (transient): the bit lines, left at 0 / VDD by a write, are
  precharged for the array's 300 ps (0 .. tpre) either by the drawn NMOS
  precharge pchn (PCH high: VDD - VT) or by the PMOS precharge of colperiph
  (PCHB low: VDD); then the word line opens for the 300 ps read window.  Bit
  lines carry the 10 fF wire capacitance of the supply bench.

Wire capacitance CVG = 8 fF on VGND: the VGND Metal2 track over 16 cells
(~40 um x ~0.2 fF/um), as the bit-line wire of tools/draw_supply_benches.py.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from xschem_draw import Sch, sram6t_pinpos  # noqa: E402

HERE = Path(__file__).resolve().parent.parent / "benches"
CVG = "8f"
CBL = "10f"   # bit-line wire, as tools/draw_supply_benches.py
AP = {"WA": (-20, 20, "L"), "VGND": (140, 20, "R"), "VDD": (140, 40, "R"), "VSS": (140, 60, "R"),
      "VNW": (140, 80, "R"), "VSUB": (140, 100, "R")}
PP = {"PCH": (-20, 20, "L"), "BL": (140, 20, "R"), "BLB": (140, 40, "R"), "VDD": (140, 60, "R"),
      "VSUB": (140, 80, "R")}
CP = {"PCHB": (-20, 20, "L"), "WE": (-20, 40, "L"), "DIN": (-20, 60, "L"), "BL": (140, 20, "R"),
      "BLB": (140, 40, "R"), "VDD": (140, 60, "R"), "VSS": (140, 80, "R"), "VNW": (140, 100, "R"),
      "VSUB": (140, 120, "R")}
WP = {"WLIN": (-20, 20, "L"), "WL": (140, 20, "R"), "VDD": (140, 40, "R"), "VSS": (140, 60, "R"),
      "VNW": (140, 80, "R"), "VSUB": (140, 100, "R")}
SUP = {"VDD": "vcell", "VNW": "vcell", "VSUB": "vsub"}


def two(s, sym, inst, x, y, top, bot, value):
    extra = " savecurrent=false" if sym == "vsource" else " m=1"
    s.L.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={inst} value=\"{value}\"{extra}}}")
    s.lab(x, y - 30, top, 3)
    s.lab(x, y + 30, bot, 1)


def sources(s, items, x=-600, y=600):
    for inst, net, val in items:
        two(s, "vsource", inst, x, y, net, "0", val)
        x += 120
    return x


def forcing(s, x, sides=("Q", "QB")):
    for side in sides:
        two(s, "vsource", f"V{side}", x, 600, f"n{side.lower()}", "0", "0")
        s.L.append(f"C {{res.sym}} {x + 60} 400 0 0 {{name=R{side} value=1 m=1}}")
        s.lab(x + 60, 370, f"x1.{side}", 3)
        s.lab(x + 60, 430, f"n{side.lower()}", 1)
        x += 140
    return x


def probe(s, x):
    """EVG: vgx = v(vgnd), the non-loading copy of the column ground for the forced cell."""
    s.L.append(f"C {{vcvs.sym}} {x} 600 0 0 {{name=EVG value=1}}")
    s.lab(x, 570, "vgx", 3)
    s.lab(x, 630, "0", 1)
    s.lab(x - 40, 580, "vgnd")
    s.lab(x - 40, 620, "0")


def column(s, x1_pins, replica=None, n_quiet=15):
    cell = sram6t_pinpos()
    s.inst("cells/sram6t/sram6t.sym", "x1", 400, 200, {**x1_pins, **SUP}, cell)
    k0 = 1
    if replica:
        s.inst("cells/sram6t/sram6t.sym", "xr", 400, 450, {**replica, **SUP}, cell)
        k0 = 2
    for k in range(1, n_quiet + 1):
        s.inst("cells/sram6t/sram6t.sym", f"xo{k}", 400, 200 + 250 * (k + k0 - 1),
               {"BL": "bl", "BLB": "blb", "WL": "vss", "VSS": "vgnd", **SUP}, cell)
    s.inst("cells/assist/vgndassist.sym", "xva", 900, 200,
           {"WA": "wa", "VGND": "vgnd", "VDD": "vdd", "VSS": "vss", "VNW": "vdd", "VSUB": "vsub"}, AP)
    two(s, "capa", "CVG", 1100, 600, "vgnd", "vss", CVG)


def nodeset(quiet=15, replica=False, ic=False):
    """Stored data of the quiet cells (Q=0) and the replica (Q=1, to be written)."""
    head = ".ic" if ic else ".nodeset"
    parts = [f"v(xo{k}.Q)=0 v(xo{k}.QB)='vcell'" for k in range(1, quiet + 1)]
    if replica:
        parts.append("v(xr.Q)='vcell' v(xr.QB)=0")
    return head + " " + " ".join(parts)


def code(s, text):
    s.L.append(f"C {{code_shown.sym}} -600 -200 0 0 {{name=STATE only_toplevel=false value=\"{text}\"}}")


DC_SOURCES = [("VBL", "bl", "'vbl'"), ("VBLB", "blb", "'vblb'"), ("VWL", "wl", "'vdd'"), ("VDD", "vdd", "'vdd'"),
              ("VCELL", "vcell", "'vcell'"), ("VSS", "vss", "0"), ("VSUB", "vsub", "0"), ("VWA", "wa", "'vdd'")]


def forced_bench(name, title, x1_wl):
    """x1 (word line ``x1_wl``) forced on the probe of the column VGND; the column:
    the drawn block, 14 unaccessed cells and the accessed replica xr."""
    s = Sch(title)
    column(s, {"BL": "bl", "BLB": "blb", "WL": x1_wl, "VSS": "vgx"},
           replica={"BL": "bl", "BLB": "blb", "WL": "wl", "VSS": "vgnd"}, n_quiet=14)
    x = sources(s, DC_SOURCES)
    x = forcing(s, x)
    probe(s, x + 60)
    code(s, nodeset(14, True))
    s.write(HERE / f"{name}.sch")


def write_butterfly_assist():
    forced_bench("write_butterfly_assist",
                 "Write butterflies with the drawn raised-VGND assist: x1 forced on a probe of the column VGND "
                 "(vgndassist + 14 unaccessed cells + the accessed replica xr)", "wl")


def hold_butterfly_assist():
    forced_bench("hold_butterfly_assist",
                 "Hold butterfly of an unaccessed cell on a column written with the drawn raised-VGND assist: "
                 "x1 (WL off) forced on a probe of the column VGND", "vss")


def blsweep_wm_assist():
    s = Sch("BL-sweep write margin with the drawn raised-VGND assist: x1 on the column VGND of vgndassist")
    column(s, {"BL": "bl", "BLB": "blb", "WL": "wl", "VSS": "vgnd"}, n_quiet=15)
    sources(s, [(i, n, "'vdd'" if n in ("bl", "blb") else v) for i, n, v in DC_SOURCES])
    code(s, nodeset(15) + " v(x1.Q)='q0' v(x1.QB)='vdd-q0'")
    s.write(HERE / "blsweep_wm_assist.sch")


def drawn_column(s, cell_vss, we, din, more=None):
    """x1 on word line wl0 and 15 unaccessed cells (cell VSS on ``cell_vss``), the
    drawn column periphery (PCHB, ``we``, ``din``), ``more(s)`` and the word-line
    driver on vdd / vss."""
    cell = sram6t_pinpos()
    s.inst("cells/sram6t/sram6t.sym", "x1", 400, 200,
           {"BL": "bl", "BLB": "blb", "WL": "wl0", "VSS": cell_vss, **SUP}, cell)
    for k in range(1, 16):
        s.inst("cells/sram6t/sram6t.sym", f"xo{k}", 400, 200 + 250 * k,
               {"BL": "bl", "BLB": "blb", "WL": "vss", "VSS": cell_vss, **SUP}, cell)
    s.inst("cells/periphery/colperiph.sym", "xcp", 340, 4300,
           {"PCHB": "pchb", "WE": we, "DIN": din, "BL": "bl", "BLB": "blb", "VDD": "vdd", "VSS": "vss",
            "VNW": "vdd", "VSUB": "vsub"}, CP)
    if more:
        more(s)
    s.inst("cells/periphery/wldrv.sym", "xwl", 0, 180, {"WLIN": "wlin", "WL": "wl0", "VDD": "vdd", "VSS": "vss",
                                                         "VNW": "vdd", "VSUB": "vsub"}, WP)


def tran_write_assist():
    s = Sch("Transient write with the drawn raised-VGND assist: tran_write with the 16 cells on the column "
            "VGND of vgndassist, WA rising at the end of the precharge, falling with the write enable")
    drawn_column(s, "vgnd", we="we", din="din")
    s.inst("cells/assist/vgndassist.sym", "xva", 900, 200,
           {"WA": "wa", "VGND": "vgnd", "VDD": "vdd", "VSS": "vss", "VNW": "vdd", "VSUB": "vsub"}, AP)
    two(s, "capa", "CVG", 1100, 600, "vgnd", "vss", CVG)
    x = sources(s, [("VDD", "vdd", "'vdd'"), ("VCELL", "vcell", "'vcell'"), ("VSS", "vss", "0"),
                    ("VSUB", "vsub", "0"), ("VDIN", "din", "0"),
                    ("VPCHB", "pchb", "dc 0 pulse(0 'vdd' 'tpre' 'tr' 'tr' 'tw+4e-10' 1)"),
                    ("VWE", "we", "dc 0 pulse(0 'vdd' 'tpre+5e-11' 'tr' 'tr' 'tw+2e-10' 1)"),
                    ("VWA", "wa", "dc 0 pulse(0 'vdd' 'tpre' 'tr' 'tr' 'tw+2.5e-10' 1)"),
                    ("VWLIN", "wlin", "dc 0 pulse(0 'vdd' 'tpre+1e-10' 'tr' 'tr' 'tw' 1)")])
    two(s, "vsource", "VQ", x, 600, "nq", "0", "0")
    s.L.append(f"C {{res.sym}} {x + 60} 400 0 0 {{name=RQ value=1e15 m=1}}")
    s.lab(x + 60, 370, "x1.Q", 3)
    s.lab(x + 60, 430, "nq", 1)
    ic = ".ic v(x1.Q)='vcell' v(x1.QB)=0 " + " ".join(f"v(xo{k}.Q)=0 v(xo{k}.QB)='vcell'" for k in range(1, 16))
    code(s, ic)
    s.write(HERE / "tran_write_assist.sch")


def read_pchn():
    s = Sch("Read after precharge by the drawn NMOS precharge pchn (to VDD - VT) or by the PMOS precharge of "
            "colperiph (to VDD): 16-cell column, drawn word-line driver, bit-line wire capacitance")
    drawn_column(s, "vss", we="vss", din="vss", more=lambda s: s.inst(
        "cells/assist/pchn.sym", "xpc", 900, 200, {"PCH": "pch", "BL": "bl", "BLB": "blb", "VDD": "vdd",
                                                    "VSUB": "vsub"}, PP))
    two(s, "capa", "CBL", 1100, 600, "bl", "vss", CBL)
    two(s, "capa", "CBLB", 1220, 600, "blb", "vss", CBL)
    sources(s, [("VDD", "vdd", "'vdd'"), ("VCELL", "vcell", "'vcell'"), ("VSS", "vss", "0"), ("VSUB", "vsub", "0"),
                ("VPCHB", "pchb", "dc 'vdd' pulse('vdd' 'vdd' 0 'tr' 'tr' 1e-9 2e-9)"),
                ("VPCH", "pch", "dc 0 pulse(0 0 0 'tr' 'tr' 1e-9 2e-9)"),
                ("VWLIN", "wlin", "dc 0 pulse(0 'vdd' 'tpre+5e-11' 'tr' 'tr' 'tw' 1)")])
    # previous cycle: a write of 0 on BL (the slowest bit line to precharge)
    code(s, ".ic v(bl)=0 v(blb)='vdd' v(x1.Q)='q0' v(x1.QB)='vcell-q0' "
         + " ".join(f"v(xo{k}.Q)=0 v(xo{k}.QB)='vcell'" for k in range(1, 16)))
    s.write(HERE / "read_pchn.sch")


if __name__ == "__main__":
    write_butterfly_assist()
    hold_butterfly_assist()
    blsweep_wm_assist()
    tran_write_assist()
    read_pchn()
    print("wrote benches/{write_butterfly,hold_butterfly,blsweep_wm,tran_write}_assist.sch, read_pchn.sch",
          file=sys.stderr)
