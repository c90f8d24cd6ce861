"""Draw the replica-bitline self-timing column and its benches (xschem).

replcell: the replica cell -- the 6T cell of cells/sram6t with its storage node
  QB tied to VDD (PD_L gate at VDD: Q held at 0), so that an access always
  discharges its bit line through PG_L + PD_L, the same stack as a read of a
  stored 0.  Same devices, sizes and ports as sram6t (QB merged into VDD).
replcol (one per macro, beside the 16x16 array):
  16 replcell on the replica bit line RBL (RBLB on their other side), all on the
  replica word line RWL: RWL is loaded like a word line of the array (16 cells)
  and RBL like a bit line (16 access devices, a colperiph), so RBL falls 16 x
  faster than a read bit line and its delay follows the cell read current;
  colperiph (WE and DIN on VSS) precharges RBL/RBLB with the array's PCHB;
  wldrv drives RWL from RWLIN (the read word-line clock: high with every read
  word line);
  the detector/driver MPS1-4 + MNS1-2: one inverter RBL -> SAE, PMOS 4 x 2.0 um
  (its trip point high: SAE rises once RBL has fallen by ~|Vtp|), NMOS 2 x 2.0 um
  (holds SAE low while RBL is precharged and resets SAE within the precharge);
  MCR, an NMOS capacitor W 3.0 L 1.2 um (~50 fF) on RBL: the replica bit line is
  loaded so that SAE fires when the read bit line has swung ~0.9 V, the
  differential the sense amplifier's offset and the cells' read-current mismatch
  need (cells/replica/datasheet.md); MPR1-3 (PMOS 3 x 2.0 um, gate PCHB) precharge
  that load within the precharge, beside the colperiph's own device.
  SAE drives the 16 column sense amplifiers of the macro (cells/colsense).
  Sizes and their reasons: cells/replica/datasheet.md, "Hand analysis".

Benches:
  replica_read.sch -- one read of the real column (x1 at row 0 holds Q = 0, the
    15 other cells Q = 1: their access devices leak BLB, the worst data) with the
    drawn colperiph, wldrv and colsense (SAE from the replica; the SAE-gated
    devices of 15 more colsense load SAE as in the macro; 15 more cells load the
    word line as the row of the array), the replcol under test on the same PCHB and WLIN, and a fixed
    delay chain of 4 inverters from WLIN (kit devices: its delay per condition
    scales the fixed-delay comparison, bitcellmargins.replica).
  sa_offset.sch -- the colsense alone, BL/BLB from sources: input offset by
    bisection per Monte Carlo sample (the sense requirement).
  macro_pattern_rt.sch -- the self-timed macro sram16x16rt (cells/replica:
    sram16x16 + replcol, SAE from the replica), RWLIN from the stimulus (the
    self-timed pattern test).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from draw_colsense import array_pinpos, set_dirs  # noqa: E402
from xschem_draw import Sch, sram6t_pinpos, symbol  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "cells/replica"
BENCH = ROOT / "benches"
N = 16
SUP = ["VDD", "VSS", "VNW", "VSUB"]
CELL = dict(pd=0.30, pg=0.15, pu=0.15)     # cells/sram6t/sram6t.sch
W = dict(sae_p=2.0, sae_pf=4, sae_n=2.0, sae_nf=2, pre=2.0, pre_f=3, cap_w=3.0, cap_l=1.2, chp=0.6, chn=0.3)
NCHAIN = 4
PORTS_L = ["RWLIN", "PCHB"]
PORTS_R = ["SAE", "RBL"] + SUP


def replcell():
    s = Sch("Replica cell: the 6T cell with QB tied to VDD (Q held at 0); an access discharges BL through PG_L + PD_L")
    s.mos("pmos", "MPUL", 100, 100, "Q", "VDD", "VDD", "VNW", CELL["pu"])
    s.mos("nmos", "MPDL", 100, 300, "Q", "VDD", "VSS", "VSUB", CELL["pd"])
    s.mos("nmos", "MPGL", 300, 300, "BL", "WL", "Q", "VSUB", CELL["pg"])
    s.mos("pmos", "MPUR", 500, 100, "VDD", "Q", "VDD", "VNW", CELL["pu"])
    s.mos("nmos", "MPDR", 500, 300, "VDD", "Q", "VSS", "VSUB", CELL["pd"])
    s.mos("nmos", "MPGR", 700, 300, "BLB", "WL", "VDD", "VSUB", CELL["pg"])
    s.ports([("BL", "iopin"), ("WL", "ipin"), ("VSS", "iopin"), ("VSUB", "iopin"), ("BLB", "iopin"),
             ("VDD", "iopin"), ("VNW", "iopin")])
    s.write(OUT / "replcell.sch")
    # the sram6t symbol's pin layout (x = -80 / +80), so benches place either
    text = (ROOT / "cells/sram6t/sram6t.sym").read_text()
    (OUT / "replcell.sym").write_text(text)
    return sram6t_pinpos()


def replcol(cellpos, cp, wp):
    s = Sch("Replica column: 16 replica cells on RBL / RWL, colperiph precharge, wldrv for RWL, "
            "detector/driver RBL -> SAE")
    for r in range(N):
        s.inst("cells/replica/replcell.sym", f"xr{r}", 400, 250 * r,
               {"BL": "RBL", "BLB": "RBLB", "WL": "RWL", "VSS": "VSS", "VSUB": "VSUB", "VDD": "VDD",
                "VNW": "VNW"}, cellpos)
    s.inst("cells/periphery/colperiph.sym", "xcp", 800, 0,
           {"PCHB": "PCHB", "WE": "VSS", "DIN": "VSS", "BL": "RBL", "BLB": "RBLB", **{p: p for p in SUP}}, cp)
    s.inst("cells/periphery/wldrv.sym", "xwl", 0, 0, {"WLIN": "RWLIN", "WL": "RWL", **{p: p for p in SUP}}, wp)
    for k in range(W["sae_pf"]):
        s.mos("pmos", f"MPS{k + 1}", 1200 + 200 * k, 100, "SAE", "RBL", "VDD", "VDD", W["sae_p"])
    for k in range(W["sae_nf"]):
        s.mos("nmos", f"MNS{k + 1}", 1200 + 200 * k, 300, "SAE", "RBL", "VSS", "VSUB", W["sae_n"])
    for k in range(W["pre_f"]):
        s.mos("pmos", f"MPR{k + 1}", 1200 + 200 * k, 500, "RBL", "PCHB", "VDD", "VDD", W["pre"])
    # the replica bit line's added load: an NMOS capacitor (gate on RBL, in inversion while
    # RBL is above its threshold, i.e. over the whole swing the detector sees)
    s.mos("nmos", "MCR", 1200, 700, "VSS", "RBL", "VSS", "VSUB", W["cap_w"], W["cap_l"])
    s.ports([(p, "ipin") for p in PORTS_L] + [("SAE", "opin"), ("RBL", "iopin")] + [(p, "iopin") for p in SUP])
    s.write(OUT / "replcol.sch")
    return symbol(OUT / "replcol.sym", PORTS_L, PORTS_R, dirs=s.dirs)


def _sources(s, srcs, x=-600, y=600):
    for name, net, val in srcs:
        s.L.append(f'C {{vsource.sym}} {x} {y} 0 0 {{name={name} value="{val}" savecurrent=false}}')
        s.lab(x, y - 30, net, 3)
        s.lab(x, y + 30, "0", 1)
        x += 120


def read_bench(rp, cp, wp, csp):
    """benches/replica_read.sch (see the module docstring)."""
    s = Sch("Replica timing: one read of the real column (x1, Q = 0) with SAE from the replica column "
            "(replcol), 16 sense-amp loads on SAE, a 16-cell word-line load, a fixed 4-inverter delay chain from WLIN")
    cell = sram6t_pinpos()
    sup = {"VDD": "vdd", "VNW": "vdd", "VSUB": "vsub", "VSS": "vss"}
    s.inst("cells/sram6t/sram6t.sym", "x1", 400, 200, {"BL": "bl", "BLB": "blb", "WL": "wl0", **sup}, cell)
    for k in range(1, N):      # the rest of the column, word lines off
        s.inst("cells/sram6t/sram6t.sym", f"xo{k}", 400, 200 + 250 * k, {"BL": "bl", "BLB": "blb", "WL": "vss", **sup},
               cell)
    for k in range(1, N):      # the rest of the row: the word line's load (their bit lines precharged)
        s.inst("cells/sram6t/sram6t.sym", f"xw{k}", 700, 200 + 250 * k, {"BL": "vdd", "BLB": "vdd", "WL": "wl0", **sup},
               cell)
    s.inst("cells/periphery/colperiph.sym", "xcp", 1000, 200,
           {"PCHB": "pchb", "WE": "vss", "DIN": "vss", "BL": "bl", "BLB": "blb", "VDD": "vdd", "VSS": "vss",
            "VNW": "vdd", "VSUB": "vsub"}, cp)
    s.inst("cells/periphery/wldrv.sym", "xwl", 0, 180, {"WLIN": "wlin", "WL": "wl0", "VDD": "vdd", "VSS": "vss",
                                                          "VNW": "vdd", "VSUB": "vsub"}, wp)
    s.inst("cells/colsense/colsense.sym", "xsa", 1300, 200, {"BL": "bl", "BLB": "blb", "SAE": "sae", "DOUT": "dout",
                                                             "VDD": "vdd", "VSS": "vss", "VSUB": "vsub"}, csp)
    # the other 15 sense amplifiers of the macro on SAE: their SAE-gated devices (per amplifier
    # the tail 2 x 0.6 um NMOS and the output precharge 2 x 0.3 um PMOS, cells/colsense), m = 30
    s.mos("nmos", "MLT", 2200, 100, "vss", "sae", "vss", "vsub", 0.6, m=2 * (N - 1))
    s.mos("pmos", "MLP", 2200, 300, "vdd", "sae", "vdd", "vdd", 0.3, m=2 * (N - 1))
    s.inst("cells/replica/replcol.sym", "xrep", 1000, 900,
           {"RWLIN": "wlin", "PCHB": "pchb", "SAE": "sae", "RBL": "rbl", "VDD": "vdd", "VSS": "vss", "VNW": "vdd",
            "VSUB": "vsub"}, rp)
    chain = ["wlin"] + [f"ch{k + 1}" for k in range(NCHAIN)]
    for k in range(NCHAIN):
        s.mos("pmos", f"MPC{k + 1}", 3000 + 200 * k, 100, chain[k + 1], chain[k], "vdd", "vdd", W["chp"])
        s.mos("nmos", f"MNC{k + 1}", 3000 + 200 * k, 300, chain[k + 1], chain[k], "vss", "vsub", W["chn"])
    # read cycle (x ts, the time scale of a low-VDD cycle) as the array's 1 ns cycle: precharge
    # until tpre (0.3 T), WLIN from tpre + 50 ps (0.35 T) for tw (0.3 T), precharge again from
    # tpre + tw + 400 ps (the next cycle at 1.0 T: the sense must be done, SAE must reset)
    _sources(s, [("VDD", "vdd", "'vdd'"), ("VGND", "vss", "0"), ("VSUB", "vsub", "0"),
                 ("VPCHB", "pchb", "pwl(0 0 'ts*tpre' 0 'ts*tpre+tr' 'vdd' 'ts*(tpre+tw+4e-10)' 'vdd' "
                                   "'ts*(tpre+tw+4e-10)+tr' 0)"),
                 ("VWLIN", "wlin", "pulse(0 'vdd' 'ts*(tpre+5e-11)' 'tr' 'tr' 'ts*tw' 1)")])
    # the sense latch starts holding 1 (DOUT high): the read of the stored 0 must flip it
    ic = (".ic v(x1.Q)=0 v(x1.QB)='vdd' " + " ".join(f"v(xo{k}.Q)='vdd' v(xo{k}.QB)=0" for k in range(1, N))
          + " v(xsa.Q)='vdd' v(xsa.QB)=0")
    s.L.append(f"C {{code_shown.sym}} -600 -200 0 0 {{name=STATE only_toplevel=false value=\"{ic}\"}}")
    s.write(BENCH / "replica_read.sch")


def offset_bench(csp):
    """benches/sa_offset.sch: colsense with BL = vcm + vid/2, BLB = vcm - vid/2."""
    s = Sch("Sense-amplifier input offset: colsense with its bit lines from sources (vcm, vid), SAE pulse")
    s.inst("cells/colsense/colsense.sym", "xsa", 400, 200, {"BL": "bl", "BLB": "blb", "SAE": "sae", "DOUT": "dout",
                                                            "VDD": "vdd", "VSS": "vss", "VSUB": "vsub"}, csp)
    _sources(s, [("VDD", "vdd", "'vdd'"), ("VGND", "vss", "0"), ("VSUB", "vsub", "0"),
                 ("VBL", "bl", "'vcm+vid/2'"), ("VBLB", "blb", "'vcm-vid/2'"),
                 ("VSAE", "sae", "pulse(0 'vdd' 2e-10 2e-11 2e-11 4e-10 1)")])
    # a 1 fF load on DOUT (the macro's DOUT pins carry more: not part of the offset)
    s.L.append("C {capa.sym} 700 400 0 0 {name=CL m=1 value=1f}")
    s.lab(700, 370, "dout", 3)
    s.lab(700, 430, "0", 1)
    # a cell symbol is required by the kit's bench netlister (x1): an idle cell
    s.inst("cells/sram6t/sram6t.sym", "x1", 400, 700, {"BL": "vdd", "BLB": "vdd", "WL": "vss", "VDD": "vdd",
                                                        "VSS": "vss", "VNW": "vdd", "VSUB": "vsub"}, sram6t_pinpos())
    s.write(BENCH / "sa_offset.sch")


MAC_L = [f"WLIN{r}" for r in range(N)] + [f"WE{c}" for c in range(N)] + [f"DIN{c}" for c in range(N)] + ["PCHB", "RWLIN"]
MAC_R = [f"DOUT{c}" for c in range(N)] + SUP + [f"VGND{c}" for c in range(N)]


def macro_rt(rp):
    """cells/replica/sram16x16rt.sch: the hand-over macro cells/sram16x16 with the replica
    column beside the array: SAE is an internal net driven by replcol, RWLIN (the read
    word-line clock) replaces the SAE input."""
    s = Sch("sram16x16rt: self-timed macro = sram16x16 (array + periphery + sense) + replcol driving SAE")
    left = [f"WLIN{r}" for r in range(N)] + [f"WE{c}" for c in range(N)] + [f"DIN{c}" for c in range(N)] + ["PCHB", "SAE"]
    right = [f"DOUT{c}" for c in range(N)] + SUP + [f"VGND{c}" for c in range(N)]
    pos = {p: (-20, 20 + 20 * k, "L") for k, p in enumerate(left)}
    pos.update({p: (220, 20 + 20 * k, "R") for k, p in enumerate(right)})
    s.inst("cells/sram16x16/sram16x16.sym", "xmac", 0, 0, {p: p for p in pos}, pos)
    s.inst("cells/replica/replcol.sym", "xrep", 600, 0,
           {"RWLIN": "RWLIN", "PCHB": "PCHB", "SAE": "SAE", "RBL": "RBL", **{p: p for p in SUP}}, rp)
    s.ports([(p, "ipin") for p in MAC_L] + [(p, "opin") for p in MAC_R[:N]] + [(p, "iopin") for p in MAC_R[N:]],
            x=-400, y=-300)
    s.write(OUT / "sram16x16rt.sch")
    pos = symbol(OUT / "sram16x16rt.sym", MAC_L, MAC_R, width=200)
    set_dirs(OUT / "sram16x16rt.sym", MAC_L, MAC_R[:N])
    return pos


def macro_rt_bench(mp):
    """benches/macro_pattern_rt.sch: the self-timed macro with its supplies and a 0 V source
    on every input; bitcellmargins.replica replaces those by the run's stimulus (RWLIN: the
    read word-line clock) and adds the DOUT loads."""
    s = Sch("Self-timed macro bench: sram16x16rt (SAE from the replica column); stimulus appended by "
            "bitcellmargins.replica")
    nets = {p: p.lower() for p in mp}
    nets.update({"VNW": "vdd", "VSUB": "vsub", **{f"VGND{c}": "vss" for c in range(N)}})
    s.inst("cells/replica/sram16x16rt.sym", "xmac", 400, 0, nets, mp)
    srcs = [("VDD", "vdd", "'vdd'"), ("VGND", "vss", "'vgnd'"), ("VSUB", "vsub", "0")] + [
        (f"V{p}", p.lower(), "0") for p in MAC_L]
    _sources(s, srcs, x=-300)
    s.write(BENCH / "macro_pattern_rt.sch")


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    cellpos = replcell()
    cp = {p: (-20, 20 + 20 * k, "L") for k, p in enumerate(["PCHB", "WE", "DIN"])}
    cp.update({p: (140, 20 + 20 * k, "R") for k, p in enumerate(["BL", "BLB"] + SUP)})
    wp = {"WLIN": (-20, 20, "L"), **{p: (140, 20 + 20 * k, "R") for k, p in enumerate(["WL"] + SUP)}}
    csp = {p: (-20, 20 + 20 * k, "L") for k, p in enumerate(["BL", "BLB", "SAE"])}
    csp.update({p: (140, 20 + 20 * k, "R") for k, p in enumerate(["DOUT", "VDD", "VSS", "VSUB"])})
    rp = replcol(cellpos, cp, wp)
    read_bench(rp, cp, wp, csp)
    offset_bench(csp)
    macro_rt_bench(macro_rt(rp))
