"""Draw the assist neighbours (xschem): raised-VGND write assist and NMOS precharge.

vgndassist (one per column): while the column is written (WA high) the footer
  MNF (VGND -> VSS) turns off and the raiser MNR (an NMOS from VDD to VGND with
  its gate on WA) lifts the column's cell ground against the clamp MNC (an
  always-on NMOS, gate at VDD); otherwise the footer holds VGND at VSS.
  Redesign (issue 10): the first version (raiser PMOS 0.15/0.5 on WAB against a
  0.15/0.8 clamp, 0.3/0.15 inverter) reached its 0.2 V only after ~1 ns and was
  kicked below VSS by the footer's gate coupling: VGND -76 mV at the word-line
  rise, +47 mV at the end of the 300 ps window (tt 27 C, WA leading WL by
  ~100 ps).  Now both legs of the divider are NMOS (the level tracks the NMOS
  corner, not the N/P skew), ~15x stronger, the raiser is on WA itself (no
  inverter delay, and it counters the footer's negative kick) and the inverter
  driving the 2 um footer is 0.6/0.6: VGND reaches 50 mV ~40 ps after WA and
  sits at 0.16-0.22 V at the word-line rise over the corners (tt 0.19 V), at a
  static current of 60-90 uA while WA is high (cells/assist/datasheet.md).
pchn (one per column): NMOS precharge and equaliser (PCH high) leaving the bit
  lines one threshold below VDD (IBM seed Fig 20: optimal read bias).
Sizes: W/L in um below. The raiser (0.4/0.13) against the clamp (0.35/0.13) sets
  VGND to 0.18-0.26 V at DC over the corners and -40..125 C (1.2 V), below the
  lowest VGND where write sigma meets retention sigma (make assist).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from xschem_draw import Sch, symbol  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "cells/assist"
SUP = ["VDD", "VSS", "VNW", "VSUB"]
W = dict(inv_p=0.6, inv_n=0.6, footer=2.0, raiser_w=0.4, raiser_l=0.13, clamp_w=0.35, clamp_l=0.13, pch=0.6, eq=0.3)


def vgndassist():
    s = Sch("Raised-VGND write assist of one column: footer off and raiser on while WA is high")
    s.mos("pmos", "MPI", 100, 100, "WAB", "WA", "VDD", "VNW", W["inv_p"])
    s.mos("nmos", "MNI", 100, 300, "WAB", "WA", "VSS", "VSUB", W["inv_n"])
    s.mos("nmos", "MNF", 300, 300, "VGND", "WAB", "VSS", "VSUB", W["footer"])
    s.mos("nmos", "MNR", 500, 100, "VDD", "WA", "VGND", "VSUB", W["raiser_w"], W["raiser_l"])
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
