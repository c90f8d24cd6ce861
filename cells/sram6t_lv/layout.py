#!/usr/bin/env python3
"""Physical view of the sram6t_lv cell (VDD 0.9 V variant, IHP SG13G2, logic rules).

Writes <out> (default build/sram6t_lv/layout/sram6t_lv.gds) with top cell
``sram6t_lv`` and, next to it, sram6t_lv_2x2.gds (mirrored 2x2 tile).

Same thin-cell topology and generator as cells/sram6t/layout.py (rows B0 G1
M G2 B1, columns NL | PL | PR | NR; BL, BLB, VSS, VDD on Metal2, WL on Metal3),
drawn with this cell's devices (hand_analysis.md): pull-down 0.30 / 0.13 um,
access 0.20 / 0.13 um, pull-up 0.15 / 0.26 um.  The long pull-up sets the row
pitch (contact, Activ step Gat.d from the 0.26 um gate edge): 0.35 um instead
of 0.285 um; the pull-up gate line widens to 0.26 um over the PMOS Activ only.

Run with a python that has klayout.db ($PYTHON_EXE), PYTHONPATH=<repo>/src.
Broken variants for tests: --break {contact_shift,sd_contact_shift,open_q,
no_ptap,vss_vsub} (as the 1.2 V cell's).
"""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))


def _generator():
    spec = importlib.util.spec_from_file_location("sram6t_layout", HERE.parent / "sram6t" / "layout.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


gen = _generator()
# device sizes (must match sram6t_lv.sch; LVS checks them)
SIZES = gen.Sizes(w_pd=0.30, w_pg=0.20, w_pu=0.15, l=0.13, l_pu=0.26)
NAME = "sram6t_lv"

if __name__ == "__main__":
    # `klayout -zz -r layout.py -rd png_out=X.png -rd gds=Y.gds [-rd lyp=Z]` renders a PNG
    if "png_out" in globals():
        gen.render_png(globals()["gds"], globals()["png_out"], globals().get("lyp"))
    else:
        gen.main(sz=SIZES, name=NAME)
