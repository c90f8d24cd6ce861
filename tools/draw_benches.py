"""Draw the DC bench schematics (xschem .sch) around the cell symbol.

Run once when the bench topology changes; the .sch files are the sources the
kit netlists with xschem.  Every bench instantiates the cell symbol as x1 and
places stimulus sources only (ideal sources live in benches, never in a block).
Source values are SPICE parameters ({vdd}, {vbl}, ...) that the runner sets
per condition; node forcing of the storage nodes goes through the hierarchical
node names x1.Q / x1.QB (ngspice flattens subcircuit nodes to x1.q).
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent.parent / "benches"

BENCHES = {
    # name: (description, sources, forcing, extra spice lines)
    "hold_butterfly": ("Hold butterfly: WL=0, BL=BLB=VDD, storage nodes forced in turn",
                       dict(vbl="'vdd'", vblb="'vdd'", vwl="0"), True, []),
    "read_butterfly": ("Read butterfly: WL=VDD, BL=BLB=VDD (precharged), storage nodes forced in turn",
                       dict(vbl="'vbl'", vblb="'vblb'", vwl="'vdd'"), True, []),
    "write_butterfly": ("Write butterflies: WL=VDD, one bit line at 0 (both sides), storage nodes forced in turn",
                        dict(vbl="'vbl'", vblb="'vblb'", vwl="'vdd'"), True, []),
    "ncurve": ("N-curve: read condition, Q forced and swept, injected current measured",
               dict(vbl="'vdd'", vblb="'vdd'", vwl="'vdd'"), "q", []),
    "blsweep_wm": ("BL-sweep write margin (Berkeley Fig 1b): WL=BL(0 side)=VDD, the 1-side BL ramps down",
                   dict(vbl="'vdd'", vblb="'vdd'", vwl="'vdd'"), False,
                   [".nodeset v(x1.Q)='q0' v(x1.QB)='vdd-q0'"]),
    "wlsweep_wm": ("WL-sweep write margin (Berkeley Fig 1c): BL(0 side)=VDD, other BL=0, WL swept up",
                   dict(vbl="'vbl'", vblb="'vblb'", vwl="0"), False,
                   [".nodeset v(x1.Q)='q0' v(x1.QB)='vdd-q0'"]),
    "vcell_rm": ("VCELL-sweep read margin (Berkeley Fig 1d): BLs at the precharge level VBL (default VDD), WL at VDD, cell supply ramped down",
                 dict(vbl="'vbl'", vblb="'vblb'", vwl="'vdd'"), False,
                 [".nodeset v(x1.Q)='q0' v(x1.QB)='vdd-q0'"]),
    "retention": ("Retention: hold butterfly repeated over a falling cell supply (data retention voltage)",
                  dict(vbl="'vdd'", vblb="'vdd'", vwl="0"), True, []),
    "leakage": ("Leakage at hold: WL=0, BL=BLB=VDD, Q=0 stored; currents of VDD and both bit lines",
                dict(vbl="'vdd'", vblb="'vdd'", vwl="0"), False,
                [".nodeset v(x1.Q)='q0' v(x1.QB)='vdd-q0'"]),
}


def sch(name, desc, src, forcing, extra):
    L = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
         f"T {{{desc}}} -200 -620 0 0 0.35 0.35 {{}}",
         "T {values are parameters set by bitcellmargins per corner/temperature/VDD/MC sample} -200 -580 0 0 0.25 0.25 {}"]
    n = [0]

    def lab(x, y, net, rot=0):
        n[0] += 1
        L.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{n[0]} sig_type=std_logic lab={net}}}")

    # the cell under test
    L.append("C {cells/sram6t/sram6t.sym} 300 -300 0 0 {name=x1}")
    for k, p in enumerate(["bl", "wl", "vss", "vsub"]):
        y = -360 + 40 * k
        L.append(f"N 200 {y} 220 {y} {{lab={p}}}")
        lab(200, y, p)
    for k, p in enumerate(["blb", "vcell", "vcell"]):
        y = -360 + 40 * k
        L.append(f"N 380 {y} 400 {y} {{lab={p}}}")
        lab(400, y, p, 2)

    def vsrc(inst, x, plus, value, minus="0"):
        L.append(f"C {{vsource.sym}} {x} -100 0 0 {{name={inst} value=\"{value}\" savecurrent=false}}")
        lab(x, -130, plus, 3)
        lab(x, -70, minus, 1)

    x = -200
    for inst, net, val in [("VBL", "bl", src["vbl"]), ("VBLB", "blb", src["vblb"]), ("VWL", "wl", src["vwl"]),
                           ("VCELL", "vcell", "'vcell'"), ("VGND", "vss", "'vgnd'"), ("VSUB", "vsub", "0")]:
        vsrc(inst, x, net, val)
        x += 120
    if forcing:
        # forcing sources for the storage nodes: through a switchable bench
        # resistor (1 ohm when forcing, 1e15 ohm when released)
        sides = ["Q", "QB"] if forcing is True else ["Q"]
        for s in sides:
            vsrc(f"V{s}", x, f"n{s.lower()}", "0")
            L.append(f"C {{res.sym}} {x+60} -260 0 0 {{name=R{s} value=1 m=1}}")
            lab(x + 60, -290, f"x1.{s}", 3)
            lab(x + 60, -230, f"n{s.lower()}", 1)
            x += 140
    code = "\n".join(extra)
    if code:
        L.append(f"C {{code_shown.sym}} -200 -520 0 0 {{name=STATE only_toplevel=false value=\"{code}\"}}")
    return "\n".join(L) + "\n"


if __name__ == "__main__" and len(sys.argv) == 1:
    for name, (desc, src, forcing, extra) in BENCHES.items():
        (HERE / f"{name}.sch").write_text(sch(name, desc, src, forcing, extra))
        print("wrote", HERE / f"{name}.sch", file=sys.stderr)


def tran_write():
    """Transient write bench (handbook seed): write driver + bit line + cell.

    A column of 16 cells (x1 under test on word line wl0, 15 unaccessed cells
    loading the bit lines), the drawn column periphery (precharge, write
    driver) and a drawn word-line driver.  Stimulus (pulses) and supplies are
    the only sources.  RQ/VQ force x1.Q for the read-side trip measurement of
    the same sample after the transient (released: 1e15 ohm).
    """
    sys.path.insert(0, str(Path(__file__).parent))
    from xschem_draw import Sch, sram6t_pinpos
    cp = {"PCHB": (-20, 20, "L"), "WE": (-20, 40, "L"), "DIN": (-20, 60, "L"), "BL": (140, 20, "R"),
          "BLB": (140, 40, "R"), "VDD": (140, 60, "R"), "VSS": (140, 80, "R"), "VNW": (140, 100, "R"),
          "VSUB": (140, 120, "R")}
    wp = {"WLIN": (-20, 20, "L"), "WL": (140, 20, "R"), "VDD": (140, 40, "R"), "VSS": (140, 60, "R"),
          "VNW": (140, 80, "R"), "VSUB": (140, 100, "R")}
    s = Sch("Transient write: drawn write driver + 16-cell bit line + cell x1; margin = Vtrip - V(BL) at the end of the window")
    cell = sram6t_pinpos()
    sup = {"VDD": "vcell", "VNW": "vcell", "VSUB": "vsub"}
    s.inst("cells/sram6t/sram6t.sym", "x1", 400, 200, {"BL": "bl", "BLB": "blb", "WL": "wl0", "VSS": "vss", **sup}, cell)
    for k in range(1, 16):
        s.inst("cells/sram6t/sram6t.sym", f"xo{k}", 400, 200 + 250 * k,
               {"BL": "bl", "BLB": "blb", "WL": "vss", "VSS": "vss", **sup}, cell)
    s.inst("cells/periphery/colperiph.sym", "xcp", 340, 4300,
           {"PCHB": "pchb", "WE": "we", "DIN": "din", "BL": "bl", "BLB": "blb", "VDD": "vdd", "VSS": "vss",
            "VNW": "vdd", "VSUB": "vsub"}, cp)
    s.inst("cells/periphery/wldrv.sym", "xwl", 0, 180, {"WLIN": "wlin", "WL": "wl0", "VDD": "vdd", "VSS": "vss",
                                                          "VNW": "vdd", "VSUB": "vsub"}, wp)
    x = -600
    for inst, net, val in [("VDD", "vdd", "'vdd'"), ("VCELL", "vcell", "'vcell'"), ("VGND", "vss", "'vgnd'"),
                           ("VSUB", "vsub", "0"), ("VDIN", "din", "0"),
                           ("VPCHB", "pchb", "dc 0 pulse(0 'vdd' 'tpre' 'tr' 'tr' 'tw+4e-10' 1)"),
                           ("VWE", "we", "dc 0 pulse(0 'vdd' 'tpre+5e-11' 'tr' 'tr' 'tw+2e-10' 1)"),
                           ("VWLIN", "wlin", "dc 0 pulse(0 'vdd' 'tpre+1e-10' 'tr' 'tr' 'tw' 1)")]:
        s.L.append(f"C {{vsource.sym}} {x} 600 0 0 {{name={inst} value=\"{val}\" savecurrent=false}}")
        s.lab(x, 570, net, 3)
        s.lab(x, 630, "0", 1)
        x += 120
    s.L.append(f"C {{vsource.sym}} {x} 600 0 0 {{name=VQ value=0 savecurrent=false}}")
    s.lab(x, 570, "nq", 3)
    s.lab(x, 630, "0", 1)
    s.L.append(f"C {{res.sym}} {x+60} 400 0 0 {{name=RQ value=1e15 m=1}}")
    s.lab(x + 60, 370, "x1.Q", 3)
    s.lab(x + 60, 430, "nq", 1)
    ic = ".ic v(x1.Q)='vcell' v(x1.QB)=0 " + " ".join(f"v(xo{k}.Q)=0 v(xo{k}.QB)='vcell'" for k in range(1, 16))
    s.L.append(f"C {{code_shown.sym}} -600 -200 0 0 {{name=STATE only_toplevel=false value=\"{ic}\"}}")
    s.write(HERE / "tran_write.sch")


if __name__ == "__main__" and len(sys.argv) > 1 and sys.argv[1] == "tran":
    tran_write()


def array_pattern(assist=False):
    """Write-and-read pattern bench: the 16x16 array with its supplies.

    The digital stimulus (PCHB, WLINr, WEc, DINc as PWL) is generated per
    pattern by bitcellmargins.pattern and appended to this bench's netlist;
    only sources are added, never a device.  VGNDc (column virtual grounds)
    are tied to vss here (no assist).
    """
    sys.path.insert(0, str(Path(__file__).parent))
    from xschem_draw import Sch
    n = 16
    left = [f"WLIN{r}" for r in range(n)] + [f"WE{c}" for c in range(n)] + [f"DIN{c}" for c in range(n)] + ["PCHB"]
    right = ([f"BL{c}" for c in range(n)] + [f"BLB{c}" for c in range(n)] + ["VDD", "VSS", "VNW", "VSUB"]
             + [f"VGND{c}" for c in range(n)])
    pos = {p: (-20, 20 + 20 * k, "L") for k, p in enumerate(left)}
    pos.update({p: (220, 20 + 20 * k, "R") for k, p in enumerate(right)})
    net = {p: p.lower() for p in left + right}
    net.update(VDD="vdd", VNW="vdd", VSS="vss", VSUB="vsub",
               **{f"VGND{c}": (f"vgnd{c}" if assist else "vss") for c in range(n)})
    s = Sch("Pattern bench: 16x16 array" + (" with the raised-VGND write assist on every column (WA = WE)"
                                            if assist else "")
            + "; stimulus PWL sources appended per pattern by bitcellmargins.pattern")
    s.inst("cells/array16x16/array16x16.sym", "xarr", 400, 0, net, pos)
    # the stimulus nets are the bench's inputs (the PWL sources come with the pattern):
    # ipin marks them driven, as the array's input pins require
    s.ports([(net[p], "ipin") for p in left], x=-300, y=-400)
    if assist:
        ap = {"WA": (-20, 20, "L"), "VGND": (140, 20, "R"), "VDD": (140, 40, "R"), "VSS": (140, 60, "R"),
              "VNW": (140, 80, "R"), "VSUB": (140, 100, "R")}
        for c in range(n):
            s.inst("cells/assist/vgndassist.sym", f"xva{c}", 900, 200 * c,
                   {"WA": f"we{c}", "VGND": f"vgnd{c}", "VDD": "vdd", "VSS": "vss", "VNW": "vdd", "VSUB": "vsub"}, ap)
    x = -300
    for inst, nt, val in [("VDD", "vdd", "'vdd'"), ("VGND", "vss", "'vgnd'"), ("VSUB", "vsub", "0")]:
        s.L.append(f"C {{vsource.sym}} {x} 600 0 0 {{name={inst} value=\"{val}\" savecurrent=false}}")
        s.lab(x, 570, nt, 3)
        s.lab(x, 630, "0", 1)
        x += 120
    s.write(HERE / ("array_pattern_assist.sch" if assist else "array_pattern.sch"))


if __name__ == "__main__" and len(sys.argv) > 1 and sys.argv[1] == "array":
    array_pattern()
    array_pattern(assist=True)
