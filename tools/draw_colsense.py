"""Draw the column sense block and the 16x16 macro with sense path (xschem).

colsense: per column a StrongARM latch sense amplifier on BL/BLB (inputs on the
  gates, so the bit lines see gate load only), fired by SAE (high); its two
  outputs SL/SR are precharged high while SAE is low.  A NAND2 set/reset latch
  holds the sensed bit between sense strobes (Q = 1 when SL falls = a stored 1,
  BL high), and an output inverter drives DOUT from QB (DOUT = Q).
sram16x16: the hand-over macro = cells/array16x16 + one colsense per column;
  bit lines become internal nets, DOUT0..15 and SAE are new ports.
Sizing: cells/colsense/hand_analysis.md.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from xschem_draw import Sch, symbol  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CS = ROOT / "cells/colsense"
MAC = ROOT / "cells/sram16x16"
N = 16
# device widths (um); L = 0.13 everywhere.  The tail is two parallel halves
# (one per strip of the layout).
W = dict(tail=0.6, inp=0.6, crossn=0.45, crossp=0.3, pre=0.3, nandn=0.45, nandp=0.3,
         outn=0.5, outp=1.0)
SUP = ["VDD", "VSS", "VNW", "VSUB"]
CS_SUP = ["VDD", "VSS", "VSUB"]   # colsense: PMOS bodies on VDD (its NWell is tied to VDD)


def colsense():
    s = Sch("Column sense: StrongARM latch (SAE high) + NAND2 SR latch + DOUT driver")
    s.mos("nmos", "MTL", 100, 100, "tail", "SAE", "VSS", "VSUB", W["tail"])
    s.mos("nmos", "MTR", 300, 100, "tail", "SAE", "VSS", "VSUB", W["tail"])
    s.mos("nmos", "MIL", 500, 100, "XL", "BL", "tail", "VSUB", W["inp"])
    s.mos("nmos", "MIR", 700, 100, "XR", "BLB", "tail", "VSUB", W["inp"])
    s.mos("nmos", "MNL", 900, 100, "SL", "SR", "XL", "VSUB", W["crossn"])
    s.mos("nmos", "MNR", 1100, 100, "SR", "SL", "XR", "VSUB", W["crossn"])
    s.mos("pmos", "MPL", 100, 300, "SL", "SR", "VDD", "VDD", W["crossp"])
    s.mos("pmos", "MPR", 300, 300, "SR", "SL", "VDD", "VDD", W["crossp"])
    s.mos("pmos", "MPPL", 500, 300, "SL", "SAE", "VDD", "VDD", W["pre"])
    s.mos("pmos", "MPPR", 700, 300, "SR", "SAE", "VDD", "VDD", W["pre"])
    # NAND2 SR latch: Q = !(SL & QB), QB = !(SR & Q)
    s.mos("nmos", "MNQ1", 100, 500, "Q", "SL", "nq", "VSUB", W["nandn"])
    s.mos("nmos", "MNQ2", 300, 500, "nq", "QB", "VSS", "VSUB", W["nandn"])
    s.mos("pmos", "MPQ1", 500, 500, "Q", "SL", "VDD", "VDD", W["nandp"])
    s.mos("pmos", "MPQ2", 700, 500, "Q", "QB", "VDD", "VDD", W["nandp"])
    s.mos("nmos", "MNB1", 100, 700, "QB", "SR", "nb", "VSUB", W["nandn"])
    s.mos("nmos", "MNB2", 300, 700, "nb", "Q", "VSS", "VSUB", W["nandn"])
    s.mos("pmos", "MPB1", 500, 700, "QB", "SR", "VDD", "VDD", W["nandp"])
    s.mos("pmos", "MPB2", 700, 700, "QB", "Q", "VDD", "VDD", W["nandp"])
    # output driver: two fingers each
    s.mos("nmos", "MNO1", 100, 900, "DOUT", "QB", "VSS", "VSUB", W["outn"])
    s.mos("nmos", "MNO2", 300, 900, "DOUT", "QB", "VSS", "VSUB", W["outn"])
    s.mos("pmos", "MPO1", 500, 900, "DOUT", "QB", "VDD", "VDD", W["outp"])
    s.mos("pmos", "MPO2", 700, 900, "DOUT", "QB", "VDD", "VDD", W["outp"])
    s.ports([("BL", "ipin"), ("BLB", "ipin"), ("SAE", "ipin"), ("DOUT", "opin")]
            + [(p, "iopin") for p in CS_SUP])
    s.write(CS / "colsense.sch")
    pos = symbol(CS / "colsense.sym", ["BL", "BLB", "SAE"], ["DOUT"] + CS_SUP)
    set_dirs(CS / "colsense.sym", ["BL", "BLB", "SAE"], ["DOUT"])
    return pos


def set_dirs(sym, ins, outs):
    """Pin directions of a symbol written by xschem_draw.symbol (all inout) set to the
    schematic's ipin/opin, so that xschem's pin-direction check agrees."""
    import re
    text = Path(sym).read_text()
    for p in ins:
        text = re.sub(rf"\{{name={p} dir=inout\}}", f"{{name={p} dir=in}}", text)
    for p in outs:
        text = re.sub(rf"\{{name={p} dir=inout\}}", f"{{name={p} dir=out}}", text)
    Path(sym).write_text(text)


def array_pinpos():
    """Pin positions of cells/array16x16/array16x16.sym (written by tools/draw_array.py)."""
    left = [f"WLIN{r}" for r in range(N)] + [f"WE{c}" for c in range(N)] + [f"DIN{c}" for c in range(N)] + ["PCHB"]
    right = [f"BL{c}" for c in range(N)] + [f"BLB{c}" for c in range(N)] + SUP + [f"VGND{c}" for c in range(N)]
    pos = {p: (-20, 20 + 20 * k, "L") for k, p in enumerate(left)}
    pos.update({p: (220, 20 + 20 * k, "R") for k, p in enumerate(right)})
    return pos


def macro(cs):
    s = Sch("sram16x16 macro: 16x16 array with periphery + one colsense per column")
    pins = {p: p for p in array_pinpos()}
    for c in range(N):
        pins[f"BL{c}"], pins[f"BLB{c}"] = f"bl{c}", f"blb{c}"
    s.inst("cells/array16x16/array16x16.sym", "xarr", 0, 0, pins, array_pinpos())
    for c in range(N):
        s.inst("cells/colsense/colsense.sym", f"xsa{c}", 600, 200 * c,
               {"BL": f"bl{c}", "BLB": f"blb{c}", "SAE": "SAE", "DOUT": f"DOUT{c}", **{p: p for p in CS_SUP}}, cs)
    ports = ([(f"WLIN{r}", "ipin") for r in range(N)] + [(f"WE{c}", "ipin") for c in range(N)]
             + [(f"DIN{c}", "ipin") for c in range(N)] + [("PCHB", "ipin"), ("SAE", "ipin")]
             + [(f"DOUT{c}", "opin") for c in range(N)] + [(p, "iopin") for p in SUP]
             + [(f"VGND{c}", "iopin") for c in range(N)])
    s.ports(ports, x=-400, y=-300)
    s.write(MAC / "sram16x16.sch")
    left = [f"WLIN{r}" for r in range(N)] + [f"WE{c}" for c in range(N)] + [f"DIN{c}" for c in range(N)] + ["PCHB", "SAE"]
    right = [f"DOUT{c}" for c in range(N)] + SUP + [f"VGND{c}" for c in range(N)]
    pos = symbol(MAC / "sram16x16.sym", left, right, width=200)
    set_dirs(MAC / "sram16x16.sym", left, [f"DOUT{c}" for c in range(N)])
    bench(pos)


def bench(pos):
    """benches/macro_pattern.sch: the macro with its supplies and a 0 V source on every input
    (so that no input is undriven); bitcellmargins.views replaces those sources by the run's
    stimulus and adds the DOUT loads."""
    s = Sch("Macro bench: sram16x16 (array + periphery + sense); stimulus appended by bitcellmargins.views")
    nets = {p: p.lower() for p in pos}
    nets.update({"VNW": "vdd", "VSUB": "vsub", **{f"VGND{c}": "vss" for c in range(N)}})
    s.inst("cells/sram16x16/sram16x16.sym", "xmac", 400, 0, nets, pos)
    ins = [p.lower() for p in pos if p.startswith(("WLIN", "WE", "DIN")) or p in ("PCHB", "SAE")]
    srcs = [("VDD", "'vdd'", "vdd"), ("VGND", "'vgnd'", "vss"), ("VSUB", "0", "vsub")] + [
        (f"V{n.upper()}", "0", n) for n in ins]
    for k, (name, val, net) in enumerate(srcs):
        x = -300 + 120 * k
        s.L.append(f'C {{vsource.sym}} {x} 600 0 0 {{name={name} value="{val}" savecurrent=false}}')
        s.lab(x, 570, net, 3)
        s.lab(x, 630, "0", 1)
    s.write(ROOT / "benches/macro_pattern.sch")


if __name__ == "__main__":
    CS.mkdir(exist_ok=True)
    MAC.mkdir(exist_ok=True)
    macro(colsense())
