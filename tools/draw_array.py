"""Draw the column periphery, the word-line driver and the 16x16 array (xschem).

colperiph: per column a PMOS precharge + equaliser (PCHB, active low) and a
  write driver: two NMOS stacks pulling BL (DIN=0) or BLB (DIN=1) to VSS when
  the column write enable WE is high; DIN is inverted locally.
wldrv: two inverters, WLIN -> WL (the word line is driven by a drawn buffer).
array16x16: 256 cells, 16 colperiph at the column ends, 16 wldrv at the row ends.
  The cells of column c take their NMOS source rail from VGNDc (a port), so a
  column's virtual ground can be raised (write assist) or tied to VSS.
Sizing: cells/periphery/hand_analysis.md.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from xschem_draw import Sch, sram6t_pinpos, symbol  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PER = ROOT / "cells/periphery"
ARR = ROOT / "cells/array16x16"
N = 16
W = dict(pch=0.6, eq=0.3, inv_p=0.5, inv_n=0.3, wd=1.0, wl_p1=0.3, wl_n1=0.15, wl_p2=1.0, wl_n2=0.5)
SUP = ["VDD", "VSS", "VNW", "VSUB"]


def colperiph():
    s = Sch("Column periphery: precharge/equalise (PCHB low) and write driver (WE high)")
    s.mos("pmos", "MPCL", 100, 100, "BL", "PCHB", "VDD", "VNW", W["pch"])
    s.mos("pmos", "MPCR", 300, 100, "BLB", "PCHB", "VDD", "VNW", W["pch"])
    s.mos("pmos", "MPEQ", 500, 100, "BLB", "PCHB", "BL", "VNW", W["eq"])
    s.mos("pmos", "MPI", 700, 100, "DINB", "DIN", "VDD", "VNW", W["inv_p"])
    s.mos("nmos", "MNI", 700, 300, "DINB", "DIN", "VSS", "VSUB", W["inv_n"])
    s.mos("nmos", "MNBL1", 100, 300, "BL", "DINB", "nbl", "VSUB", W["wd"])
    s.mos("nmos", "MNBL2", 100, 500, "nbl", "WE", "VSS", "VSUB", W["wd"])
    s.mos("nmos", "MNBR1", 300, 300, "BLB", "DIN", "nbr", "VSUB", W["wd"])
    s.mos("nmos", "MNBR2", 300, 500, "nbr", "WE", "VSS", "VSUB", W["wd"])
    s.ports([("BL", "iopin"), ("BLB", "iopin"), ("PCHB", "ipin"), ("WE", "ipin"), ("DIN", "ipin")]
            + [(p, "iopin") for p in SUP])
    s.write(PER / "colperiph.sch")
    return symbol(PER / "colperiph.sym", ["PCHB", "WE", "DIN"], ["BL", "BLB"] + SUP, dirs=s.dirs)


def wldrv():
    s = Sch("Word-line driver: two inverters WLIN -> WL")
    s.mos("pmos", "MP1", 100, 100, "WLB", "WLIN", "VDD", "VNW", W["wl_p1"])
    s.mos("nmos", "MN1", 100, 300, "WLB", "WLIN", "VSS", "VSUB", W["wl_n1"])
    s.mos("pmos", "MP2", 300, 100, "WL", "WLB", "VDD", "VNW", W["wl_p2"])
    s.mos("nmos", "MN2", 300, 300, "WL", "WLB", "VSS", "VSUB", W["wl_n2"])
    s.ports([("WLIN", "ipin"), ("WL", "opin")] + [(p, "iopin") for p in SUP])
    s.write(PER / "wldrv.sch")
    return symbol(PER / "wldrv.sym", ["WLIN"], ["WL"] + SUP, dirs=s.dirs)


def array(cp, wp):
    s = Sch("16x16 array: cells/sram6t tiled, column periphery at the column ends, word-line drivers")
    cell = sram6t_pinpos()
    for r in range(N):
        s.inst("cells/periphery/wldrv.sym", f"xwl{r}", -400, 250 * r, {"WLIN": f"WLIN{r}", "WL": f"WL{r}",
               **{p: p for p in SUP}}, wp)
        for c in range(N):
            s.inst("cells/sram6t/sram6t.sym", f"xc{r}_{c}", 300 * c, 250 * r,
                   {"BL": f"BL{c}", "BLB": f"BLB{c}", "WL": f"WL{r}", "VDD": "VDD", "VSS": f"VGND{c}",
                    "VNW": "VNW", "VSUB": "VSUB"}, cell)
    for c in range(N):
        s.inst("cells/periphery/colperiph.sym", f"xcp{c}", 300 * c - 60, 250 * N + 100,
               {"BL": f"BL{c}", "BLB": f"BLB{c}", "PCHB": "PCHB", "WE": f"WE{c}", "DIN": f"DIN{c}",
                **{p: p for p in SUP}}, cp)
    ports = ([(f"BL{c}", "iopin") for c in range(N)] + [(f"BLB{c}", "iopin") for c in range(N)]
             + [(f"WLIN{r}", "ipin") for r in range(N)] + [(f"WE{c}", "ipin") for c in range(N)]
             + [(f"DIN{c}", "ipin") for c in range(N)] + [("PCHB", "ipin")] + [(p, "iopin") for p in SUP]
             + [(f"VGND{c}", "iopin") for c in range(N)])
    s.ports(ports, x=-400, y=-300)
    s.write(ARR / "array16x16.sch")
    left = [f"WLIN{r}" for r in range(N)] + [f"WE{c}" for c in range(N)] + [f"DIN{c}" for c in range(N)] + ["PCHB"]
    right = [f"BL{c}" for c in range(N)] + [f"BLB{c}" for c in range(N)] + SUP + [f"VGND{c}" for c in range(N)]
    symbol(ARR / "array16x16.sym", left, right, width=200, dirs=s.dirs)


if __name__ == "__main__":
    PER.mkdir(exist_ok=True)
    ARR.mkdir(exist_ok=True)
    array(colperiph(), wldrv())
