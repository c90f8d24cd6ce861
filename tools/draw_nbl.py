"""Draw the negative-bit-line (NBL) write-assist column periphery and its benches (xschem).

colnbl (one per column, replaces colperiph where the assist is wanted):
  precharge/equaliser and DIN inverter as colperiph; the write driver stacks
  (MNBL1/2, MNBR1/2) end on the node NBLN instead of VSS.  NBLN is tied to VSS
  by the footer MNF while the assist is idle.  During a write (NBLEN and WE
  high) the block
    1. delays WE by two inverters (WED) -- the bit line is discharged to ~0 V
       through the footer in that time (16-cell column),
    2. turns the footer off (ENB = NAND(NBLEN, WED) falls), NBLN floats at 0,
    3. two inverters later pulls KICK low (KB = NOT ENB, KICK = NOT KB): the boost
       capacitor MCB (a PMOS capacitor: gate = NBLN, source = drain = n-well =
       KICK) couples NBLN, and through the on driver stack the 0-side bit line,
       below VSS by dV = Q/C = C_b,eff (VDD - |Vtp|) / (C_b + C_BL + C_NBLN).
  NBLEN falling ends the assist at once (through the NAND): the footer returns
  NBLN to VSS and KICK to VDD before WE falls (NBLEN is a pulse from the write
  timing: WE rise to 75 ps after the word-line input falls).
  The logic PMOS sit in their own n-well tied to VDD (bulk VDD); the
  precharge PMOS in the column's n-well (VNW), as colperiph.
  Sizes (W/L in um) are in W below; the reasons are in cells/nbl/datasheet.md
  (hand analysis).

Benches (benches/tran_nbl{,32,64}.sch): transient write of the accessed cell
x1 through colnbl on a column of N cells (16, 32, 64; the N-1 unaccessed
cells hold Q=1, the worst data for a negative bit line on their access
device), with the drawn word-line driver and the drawn raised-VGND assist
(cells/assist/vgndassist, WA = WE) on the column's cell ground.  Parameters:
nblon (NBLEN pulse amplitude x VDD: 1 = NBL assist, 0 = enable stuck off /
no assist), vgaon (WA amplitude: 1 = raised-VGND assist), ts (time scale of
the whole write cycle: 1 in the operating range; > 1 at low VDD so that the
cycle keeps the same number of gate delays, bitcellmargins.nbl.delay_scale).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from xschem_draw import Sch, sram6t_pinpos, symbol  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "cells/nbl"
BENCH = ROOT / "benches"
SUP = ["VDD", "VSS", "VNW", "VSUB"]
# W, L in um; L = 0.13 unless given
W = dict(pch=0.6, eq=0.3, dinp=0.5, dinn=0.3, drv=1.0, foot=2.0, chp=0.3, chn=0.3,
         nandp=0.6, nandn=1.0, kp=0.6, kn=1.0, cap_w=1.0, cap_l=0.55)
NCHAIN = 2   # inverters of the WE delay (extracted: the kick ~70 ps after the schematic's, reports/resim.md)
PORTS_L = ["PCHB", "WE", "DIN", "NBLEN"]
PORTS_R = ["BL", "BLB"] + SUP


def devices():
    """(kind, name, d, g, s, b, w, l) of every device of colnbl."""
    d = [("pmos", "MPCL", "BL", "PCHB", "VDD", "VNW", W["pch"]),
         ("pmos", "MPCR", "BLB", "PCHB", "VDD", "VNW", W["pch"]),
         ("pmos", "MPEQ", "BLB", "PCHB", "BL", "VNW", W["eq"]),
         ("pmos", "MPI", "DINB", "DIN", "VDD", "VDD", W["dinp"]),
         ("nmos", "MNI", "DINB", "DIN", "VSS", "VSUB", W["dinn"]),
         ("nmos", "MNBL1", "BL", "DINB", "nbl", "VSUB", W["drv"]),
         ("nmos", "MNBL2", "nbl", "WE", "NBLN", "VSUB", W["drv"]),
         ("nmos", "MNBR1", "BLB", "DIN", "nbr", "VSUB", W["drv"]),
         ("nmos", "MNBR2", "nbr", "WE", "NBLN", "VSUB", W["drv"]),
         ("nmos", "MNF", "NBLN", "ENB", "VSS", "VSUB", W["foot"])]
    chain = ["WE", "D1", "WED"]
    for k in range(NCHAIN):
        d += [("pmos", f"MPD{k + 1}", chain[k + 1], chain[k], "VDD", "VDD", W["chp"]),
              ("nmos", f"MND{k + 1}", chain[k + 1], chain[k], "VSS", "VSUB", W["chn"])]
    d += [("pmos", "MPA", "ENB", "NBLEN", "VDD", "VDD", W["nandp"]),
          ("pmos", "MPB", "ENB", "WED", "VDD", "VDD", W["nandp"]),
          ("nmos", "MNA", "ENB", "NBLEN", "nx", "VSUB", W["nandn"]),
          ("nmos", "MNB", "nx", "WED", "VSS", "VSUB", W["nandn"]),
          ("pmos", "MPK1", "KB", "ENB", "VDD", "VDD", W["kp"]),
          ("nmos", "MNK1", "KB", "ENB", "VSS", "VSUB", W["kn"]),
          ("pmos", "MPK2", "KICK", "KB", "VDD", "VDD", W["kp"]),
          ("nmos", "MNK2", "KICK", "KB", "VSS", "VSUB", W["kn"])]
    out = [(k, n, dd, g, s, b, w, 0.13) for k, n, dd, g, s, b, w in d]
    # the boost capacitor: PMOS, gate on NBLN, source = drain = bulk (its own n-well) on KICK
    out.append(("pmos", "MCB", "KICK", "NBLN", "KICK", "KICK", W["cap_w"], W["cap_l"]))
    return out


def colnbl():
    s = Sch("NBL write assist column periphery: precharge, write driver on NBLN, footer, WE delay, boost capacitor")
    for i, (kind, name, d, g, src, b, w, l) in enumerate(devices()):
        s.mos(kind, name, 100 + 200 * (i % 6), 100 + 200 * (i // 6), d, g, src, b, w, l)
    s.ports([(p, "ipin") for p in PORTS_L] + [(p, "iopin") for p in PORTS_R])
    s.write(OUT / "colnbl.sch")
    return symbol(OUT / "colnbl.sym", PORTS_L, PORTS_R, dirs=s.dirs)


def tran_bench(n, cp):
    """Transient write bench of a column of n cells with colnbl and vgndassist."""
    ap = {"WA": (-20, 20, "L"), "VGND": (140, 20, "R"), "VDD": (140, 40, "R"), "VSS": (140, 60, "R"),
          "VNW": (140, 80, "R"), "VSUB": (140, 100, "R")}
    wp = {"WLIN": (-20, 20, "L"), "WL": (140, 20, "R"), "VDD": (140, 40, "R"), "VSS": (140, 60, "R"),
          "VNW": (140, 80, "R"), "VSUB": (140, 100, "R")}
    s = Sch(f"Transient write with the NBL assist (colnbl) on a {n}-cell column; raised-VGND assist "
            "(vgndassist) on the cell ground; nblon / vgaon select the assist, ts scales the cycle")
    cell = sram6t_pinpos()
    sup = {"VDD": "vcell", "VNW": "vcell", "VSUB": "vsub"}
    s.inst("cells/sram6t/sram6t.sym", "x1", 400, 200, {"BL": "bl", "BLB": "blb", "WL": "wl0", "VSS": "vgndc", **sup},
           cell)
    for k in range(1, n):
        s.inst("cells/sram6t/sram6t.sym", f"xo{k}", 400, 200 + 250 * k,
               {"BL": "bl", "BLB": "blb", "WL": "vss", "VSS": "vgndc", **sup}, cell)
    s.inst("cells/nbl/colnbl.sym", "xcp", 900, 200,
           {"PCHB": "pchb", "WE": "we", "DIN": "din", "NBLEN": "nblen", "BL": "bl", "BLB": "blb", "VDD": "vdd",
            "VSS": "vss", "VNW": "vdd", "VSUB": "vsub"}, cp)
    s.inst("cells/periphery/wldrv.sym", "xwl", 0, 180, {"WLIN": "wlin", "WL": "wl0", "VDD": "vdd", "VSS": "vss",
                                                          "VNW": "vdd", "VSUB": "vsub"}, wp)
    s.inst("cells/assist/vgndassist.sym", "xva", 900, 600, {"WA": "wa", "VGND": "vgndc", "VDD": "vdd", "VSS": "vss",
                                                             "VNW": "vdd", "VSUB": "vsub"}, ap)
    # the write cycle (tpre, tw, tr of bitcellmargins.nbl.TRAN), scaled by ts
    we = "pulse(0 'vdd' 'ts*(tpre+5e-11)' 'ts*tr' 'ts*tr' 'ts*(tw+2e-10)' 1)"
    x = -600
    for inst, net, val in [("VDD", "vdd", "'vdd'"), ("VCELL", "vcell", "'vcell'"), ("VGND", "vss", "'vgnd'"),
                           ("VSUB", "vsub", "0"), ("VDIN", "din", "0"),
                           ("VPCHB", "pchb", "dc 0 pulse(0 'vdd' 'ts*tpre' 'ts*tr' 'ts*tr' 'ts*(tw+4e-10)' 1)"),
                           ("VWE", "we", "dc 0 " + we),
                           ("VWLIN", "wlin", "dc 0 pulse(0 'vdd' 'ts*(tpre+1e-10)' 'ts*tr' 'ts*tr' 'ts*tw' 1)"),
                           ("VNBLEN", "nblen",
                            "dc 0 pulse(0 'vdd*nblon' 'ts*(tpre+5e-11)' 'ts*tr' 'ts*tr' 'ts*(tw+1.25e-10)' 1)"),
                           ("VWA", "wa", "dc 0 " + we.replace("'vdd'", "'vdd*vgaon'"))]:
        s.L.append(f"C {{vsource.sym}} {x} 600 0 0 {{name={inst} value=\"{val}\" savecurrent=false}}")
        s.lab(x, 570, net, 3)
        s.lab(x, 630, "0", 1)
        x += 120
    s.L.append(f"C {{vsource.sym}} {x} 600 0 0 {{name=VQ value=0 savecurrent=false}}")
    s.lab(x, 570, "nq", 3)
    s.lab(x, 630, "0", 1)
    s.L.append(f"C {{res.sym}} {x + 60} 400 0 0 {{name=RQ value=1e15 m=1}}")
    s.lab(x + 60, 370, "x1.Q", 3)
    s.lab(x + 60, 430, "nq", 1)
    ic = ".ic v(x1.Q)='vcell' v(x1.QB)=0 " + " ".join(f"v(xo{k}.Q)='vcell' v(xo{k}.QB)=0" for k in range(1, n))
    s.L.append(f"C {{code_shown.sym}} -600 -200 0 0 {{name=STATE only_toplevel=false value=\"{ic}\"}}")
    s.write(BENCH / f"tran_nbl{'' if n == 16 else n}.sch")


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    pos = colnbl()
    for n in (16, 32, 64):
        tran_bench(n, pos)
