"""Draw the assist neighbours (xschem): raised-VGND write assist and NMOS precharge.

vgndassist (one per column): while the column is written (WA high) the footer
  MNF (VGND -> VSS) turns off and the raiser MPR (VDD -> VGND, long channel)
  lifts the column's cell ground against the clamp MNC (an always-on long NMOS)
  to the level chosen in cells/assist/datasheet.md (IBM seed Fig 21-24);
  otherwise the footer holds VGND at VSS.
pchn (one per column): NMOS precharge and equaliser (PCH high) leaving the bit
  lines one threshold below VDD (IBM seed Fig 20: optimal read bias).
Sizes: W/L in um below. The raiser (0.15/0.5) against the clamp (0.15/0.8) sets VGND
  to 0.16-0.28 V over the corners and -40..125 C (0.20 V at tt 27 C), below the
  lowest VGND where write sigma meets retention sigma (0.345 V at 1.2 V, make assist).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from xschem_draw import Sch, symbol  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "cells/assist"
SUP = ["VDD", "VSS", "VNW", "VSUB"]
W = dict(inv_p=0.3, inv_n=0.15, footer=2.0, raiser_w=0.15, raiser_l=0.5, clamp_w=0.15, clamp_l=0.8, pch=0.6, eq=0.3)


def vgndassist():
    s = Sch("Raised-VGND write assist of one column: footer off and raiser on while WA is high")
    s.mos("pmos", "MPI", 100, 100, "WAB", "WA", "VDD", "VNW", W["inv_p"])
    s.mos("nmos", "MNI", 100, 300, "WAB", "WA", "VSS", "VSUB", W["inv_n"])
    s.mos("nmos", "MNF", 300, 300, "VGND", "WAB", "VSS", "VSUB", W["footer"])
    s.mos("pmos", "MPR", 500, 100, "VGND", "WAB", "VDD", "VNW", W["raiser_w"], W["raiser_l"])
    s.mos("nmos", "MNC", 500, 300, "VGND", "VDD", "VSS", "VSUB", W["clamp_w"], W["clamp_l"])
    s.ports([("WA", "ipin"), ("VGND", "iopin")] + [(p, "iopin") for p in SUP])
    s.write(OUT / "vgndassist.sch")
    symbol(OUT / "vgndassist.sym", ["WA"], ["VGND"] + SUP, dirs=s.dirs)


def pchn():
    s = Sch("NMOS precharge/equalise (PCH high): bit lines at VDD - VT")
    s.mos("nmos", "MNPL", 100, 100, "VDD", "PCH", "BL", "VSUB", W["pch"])
    s.mos("nmos", "MNPR", 300, 100, "VDD", "PCH", "BLB", "VSUB", W["pch"])
    s.mos("nmos", "MNEQ", 500, 100, "BL", "PCH", "BLB", "VSUB", W["eq"])
    s.ports([("PCH", "ipin"), ("BL", "iopin"), ("BLB", "iopin"), ("VDD", "iopin"), ("VSUB", "iopin")])
    s.write(OUT / "pchn.sch")
    symbol(OUT / "pchn.sym", ["PCH"], ["BL", "BLB", "VDD", "VSUB"], dirs=s.dirs)


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    vgndassist()
    pchn()
