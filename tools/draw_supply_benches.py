"""Draw the supply-rejection read bench (benches/ripple_read.sch).

One schematic serves every supply bench of bitcellmargins.supply: only the
control snippets differ, they set the stimulus waveforms with ``alter``:
VDD ripple as a sine or a square (pulse) wave, a VDD step (droop), and VGND
bounce as edge pulses, one step over the whole read, a sine or a square.

Topology (like tran_write, tools/draw_benches.py): cell x1 on word line wl0,
15 unaccessed cells (word line at the periphery ground) on the same bit-line
pair, the drawn column periphery (precharge PCHB; write driver off: WE=0) and
the drawn word-line driver.  The periphery runs on the quiet supply vdd / 0;
the 16 cells of the column sit on their own rails, each drawn as

    ideal stimulus (DC + gated sine + pulse sources in series) -- R_rail -- L_rail -- cell pin

with a decoupling capacitor C_dec between the cell VDD pin (vcp) and the cell
VSS pin (vgp).  Values (stated, per column of 16 cells):

* R_rail = 2 ohm: the column's M1/M2 power strap over 16 cells plus its vias to
  the grid (~0.1 ohm/sq, ~20 squares), the resistance the column current sees
  behind the local grid node where the ripple is specified.
* L_rail = 50 pH: ~50 um of strap over its return (~1 pH/um).
* C_dec = 100 fF: local MOS/MIM decoupling per column at the array edge, of
  the order of the 16 cells' own rail capacitance times 10.
* C_BL = 10 fF per bit line (drawn, to 0): the bit-line wire of 16 cells
  (~40 um x ~0.2 fF/um) plus the sense/mux input.  Without it the floating
  bit line would be coupled by the word line above VDD.
These place the rail pole (R*C_dec = 0.2 ps) and resonance (1/(2 pi sqrt(L C))
= 71 GHz) far above 5 GHz: the cell sees essentially the whole ripple at every
frequency of the sweep, the conservative choice.  The stimulus sources are the
noise of the grid node; they are bench elements only.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from xschem_draw import Sch, sram6t_pinpos  # noqa: E402

HERE = Path(__file__).resolve().parent.parent / "benches"
RAIL = {"r": "2", "l": "50p", "c": "100f"}
CBL = "10f"   # bit-line wire: 16 cells x ~2.5 um x ~0.2 fF/um + sense/mux input ~2 fF


def two(s, sym, inst, x, y, top, bot, value):
    """A two-pin device (vsource, res, ind, capa) with labels on both pins."""
    extra = " savecurrent=false" if sym == "vsource" else " m=1"
    s.L.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={inst} value=\"{value}\"{extra}}}")
    s.lab(x, y - 30, top, 3)
    s.lab(x, y + 30, bot, 1)


def ripple_read(pchn=False):
    """``pchn``: the bit lines precharged by the drawn NMOS precharge (cells/assist/pchn, PCH high
    until tpre: VDD - VT) instead of colperiph's PMOS (held off): ripple_read_pchn.sch."""
    cp = {"PCHB": (-20, 20, "L"), "WE": (-20, 40, "L"), "DIN": (-20, 60, "L"), "BL": (140, 20, "R"),
          "BLB": (140, 40, "R"), "VDD": (140, 60, "R"), "VSS": (140, 80, "R"), "VNW": (140, 100, "R"),
          "VSUB": (140, 120, "R")}
    wp = {"WLIN": (-20, 20, "L"), "WL": (140, 20, "R"), "VDD": (140, 40, "R"), "VSS": (140, 60, "R"),
          "VNW": (140, 80, "R"), "VSUB": (140, 100, "R")}
    s = Sch("Supply rejection during a read: 16-cell column, drawn precharge and word-line driver; "
            "cell rails vcp/vgp through R=2 ohm, L=50 pH, C_dec=100 fF from the ripple/bounce stimulus")
    cell = sram6t_pinpos()
    sup = {"VDD": "vcp", "VNW": "vcp", "VSS": "vgp", "VSUB": "vsub"}
    s.inst("cells/sram6t/sram6t.sym", "x1", 400, 200, {"BL": "bl", "BLB": "blb", "WL": "wl0", **sup}, cell)
    for k in range(1, 16):
        s.inst("cells/sram6t/sram6t.sym", f"xo{k}", 400, 200 + 250 * k,
               {"BL": "bl", "BLB": "blb", "WL": "0", **sup}, cell)
    s.inst("cells/periphery/colperiph.sym", "xcp", 340, 4300,
           {"PCHB": "pchb", "WE": "we", "DIN": "din", "BL": "bl", "BLB": "blb", "VDD": "vdd", "VSS": "0",
            "VNW": "vdd", "VSUB": "vsub"}, cp)
    s.inst("cells/periphery/wldrv.sym", "xwl", 0, 180, {"WLIN": "wlin", "WL": "wl0", "VDD": "vdd", "VSS": "0",
                                                          "VNW": "vdd", "VSUB": "vsub"}, wp)
    x = -600
    for inst, net, val in [("VDD", "vdd", "'vdd'"), ("VSUB", "vsub", "0"), ("VDIN", "din", "0"),
                           ("VWE", "we", "0"),
                           ("VPCHB", "pchb", "'vdd'" if pchn else "dc 0 pulse(0 'vdd' 'tpre' 'tr' 'tr' 'tw+2e-10' 1)"),
                           ("VWLIN", "wlin", "dc 0 pulse(0 'vdd' 'tpre+1e-10' 'tr' 'tr' 'tw' 1)")]:
        two(s, "vsource", inst, x, 600, net, "0", val)
        x += 120
    # bit-line wire capacitance (not in the cell or periphery symbols)
    two(s, "capa", "CBL", 120, 600, "bl", "0", CBL)
    two(s, "capa", "CBLB", 240, 600, "blb", "0", CBL)
    # cell VDD rail: DC + sine ripple + step (droop) in series, then R, L; decap at the pins
    y = 900
    two(s, "vsource", "VRDD", -600, y, "ndd1", "0", "'vcell'")
    s.L.append(f"C {{bsource.sym}} -480 {y} 0 0 {{name=BRIP VAR=V FUNC=\"(v(nsin)+v(nsq))*v(ngate)\" m=1}}")
    s.lab(-480, y - 30, "ndd2", 3)
    s.lab(-480, y + 30, "ndd1", 1)
    # ripple generator (unit-free sine, amplitude set by alter) and its gate: the
    # ripple fades in over the first 100 ps (the cell starts from a consistent
    # state at the nominal rail; a slow sine is then a DC offset before and during
    # the read) and out 100 ps after the word line falls, so that the end state
    # is judged on restored rails
    two(s, "vsource", "VRSIN", -480, 1300, "nsin", "0", "dc 0 sin(0 0 1e6 0 0 0)")
    # square ripple generator (a pulse between -a and +a, set by alter) and the
    # VGND bounce generators (sine, square) of the same kind, gated alike
    two(s, "vsource", "VRSQ", -600, 1300, "nsq", "0", "dc 0 pulse(0 0 0 2e-11 2e-11 1e-6 2e-6)")
    two(s, "vsource", "VGSIN", -240, 1300, "ngsin", "0", "dc 0 sin(0 0 1e6 0 0 0)")
    two(s, "vsource", "VGSQ", -120, 1300, "ngsq", "0", "dc 0 pulse(0 0 0 2e-11 2e-11 1e-6 2e-6)")
    two(s, "vsource", "VGATE", -360, 1300, "ngate", "0", "dc 0 pulse(0 1 0 1e-10 5e-11 6e-10 2e-9)")
    two(s, "vsource", "VRSTEP", -360, y, "vdds", "ndd2", "dc 0 pulse(0 0 1e-9 2e-11 2e-11 1e-6 2e-6)")
    two(s, "res", "RDD", -240, y, "vdds", "nddr", RAIL["r"])
    two(s, "ind", "LDD", -120, y, "nddr", "vcp", RAIL["l"])
    two(s, "capa", "CDEC", 0, y, "vcp", "vgp", RAIL["c"])
    # cell VSS rail: DC + two pulses (at the word-line edges, or one step over
    # the whole read) + the gated sine/square bounce in series, then R, L
    y = 1100
    two(s, "vsource", "VRGND", -600, y, "ngg1", "0", "'vgnd'")
    two(s, "vsource", "VBR", -480, y, "ngg2", "ngg1", "dc 0 pulse(0 0 1e-9 2e-11 2e-11 5e-11 2e-6)")
    two(s, "vsource", "VBF", -360, y, "ngg3", "ngg2", "dc 0 pulse(0 0 1e-9 2e-11 2e-11 5e-11 2e-6)")
    s.L.append(f"C {{bsource.sym}} -300 {y + 100} 0 0 {{name=BGB VAR=V FUNC=\"(v(ngsin)+v(ngsq))*v(ngate)\" m=1}}")
    s.lab(-300, y + 70, "vgs", 3)
    s.lab(-300, y + 130, "ngg3", 1)
    two(s, "res", "RGND", -240, y, "vgs", "nggr", RAIL["r"])
    two(s, "ind", "LGND", -120, y, "nggr", "vgp", RAIL["l"])
    ic = (".ic v(x1.Q)='q0' v(x1.QB)='vcell-q0' "
          + " ".join(f"v(xo{k}.Q)='vcell-q0' v(xo{k}.QB)='q0'" for k in range(1, 16)))
    s.L.append(f"C {{code_shown.sym}} -600 -200 0 0 {{name=STATE only_toplevel=false value=\"{ic}\"}}")
    if pchn:
        s.inst("cells/assist/pchn.sym", "xpc", 900, 4300, {"PCH": "pch", "BL": "bl", "BLB": "blb", "VDD": "vdd",
                                                             "VSUB": "vsub"},
               {"PCH": (-20, 20, "L"), "BL": (140, 20, "R"), "BLB": (140, 40, "R"), "VDD": (140, 60, "R"),
                "VSUB": (140, 80, "R")})
        two(s, "vsource", "VPCH", 1100, 4600, "pch", "0", "dc 'vdd' pulse('vdd' 0 'tpre' 'tr' 'tr' 'tw+2e-10' 1)")
    name = "ripple_read_pchn.sch" if pchn else "ripple_read.sch"
    s.write(HERE / name)
    print("wrote", HERE / name, file=sys.stderr)


if __name__ == "__main__":
    ripple_read()
    ripple_read(pchn=True)
