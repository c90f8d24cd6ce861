"""Handbook per-device worst case (bitcellmargins.worstcase) and the mirror map of the
supply high-sigma variables: pure checks, the sign convention of the kit's delvto in
ngspice, and the worst-case read against the nominal read (tt 27 C 1.2 V)."""
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bitcellmargins import worstcase as W
from bitcellmargins.netlist import pdk_env

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells/sram6t/sram6t.sch"


def test_pair_at_6p1_sigma():
    # two devices shifted apart by s sigma each: their difference at 2 s / sqrt(2) sigma of the pair
    assert 2 * W.SIGMA_DEVICE / math.sqrt(2) == pytest.approx(6.1)


def test_read_worst_assignment_and_values():
    a = W.read_worst_assign("L")
    assert a == {"XMPGL": "strong", "XMPDL": "weak", "XMPUL": "strong",
                 "XMPGR": "weak", "XMPDR": "strong", "XMPUR": "weak"}
    assert W.read_worst_assign("R")["XMPDR"] == "weak"
    pairs = W.shift_values(a)
    assert len(pairs) == 12                                   # 6 devices x (delvto, l)
    for v, x in pairs:
        sgn = 1 if a[v.inst] == "weak" else -1
        assert (x - v.nominal) == pytest.approx(sgn * W.SIGMA_DEVICE * v.sigma)
    lines = W.alter_lines(pairs)
    assert all(ln.startswith("alter @n.x1.xmp") for ln in lines)


def test_positive_delvto_weakens_both_device_types(tmp_path):
    """The sign convention shift_values relies on: +delvto lowers |Id| of NMOS and PMOS."""
    deck = tmp_path / "d.sp"
    deck.write_text("\n".join([
        "* delvto sign", ".lib cornerMOSlv.lib mos_tt",
        "Xp d g 0 0 sg13_lv_pmos w=0.15u l=0.13u", "Xn dn gn 0 0 sg13_lv_nmos w=0.15u l=0.13u",
        "Vd d 0 -1.2", "Vg g 0 -1.2", "Vdn dn 0 1.2", "Vgn gn 0 1.2",
        ".control", "op", "print abs(i(vd)) abs(i(vdn))",
        "alter @n.xp.nsg13_lv_pmos[delvto] = 0.1", "alter @n.xn.nsg13_lv_nmos[delvto] = 0.1",
        "op", "print abs(i(vd)) abs(i(vdn))", "quit", ".endc", ".end", ""]))
    src = Path(pdk_env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (tmp_path / ".spiceinit").write_text(src.read_text())
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=pdk_env(), capture_output=True, text=True)
    import re
    v = [float(x) for x in re.findall(r"=\s*([0-9.eE+-]+)", r.stdout)]
    ip0, in0, ip1, in1 = v[-4:]
    assert ip1 < 0.9 * ip0 and in1 < 0.9 * in0


def test_handbook_worst_read_below_nominal(tmp_path):
    from bitcellmargins.characterize import characterize
    plan = tmp_path / "p.yaml"
    plan.write_text("name: hb\nsets:\n  - {name: a, corners: [tt], temperatures: [27], vdd: [1.2]}\n"
                    "benches: [hb_read_butterfly, read_butterfly]\n")
    df = characterize(CELL, plan, tmp_path / "run", workers=2, progress=False).set_index("bench")
    hb, nom = df.loc["hb_read_butterfly"], df.loc["read_butterfly"]
    nominal_margin = min(nom.vtrip_r - nom.vread0_l, nom.vtrip_l - nom.vread0_r)
    assert 0 < hb.hb_read_margin < nominal_margin - 0.05      # the skew costs tens of mV
    assert 0 < hb.hb_read_snm < nom.read_snm - 0.05
    assert hb.hb_read_margin_rel == pytest.approx(hb.hb_read_margin / 1.2)


def test_mirror_of_the_cell_variables():
    from bitcellmargins.highsigma import Var
    from bitcellmargins.supply_highsigma import mirror_index
    vs = [Var(i, "nmos", p, 0.0, 1.0, f"n.x1.{i.lower()}") for i in ("XMPDL", "XMPGL", "XMPDR", "XMPGR")
          for p in ("delvto", "l")]
    mi = mirror_index(vs)
    assert sorted(mi) == list(range(len(vs)))
    assert np.array_equal(mi[mi], np.arange(len(vs)))          # an involution
    for k, j in enumerate(mi):
        assert vs[k].param == vs[j].param and vs[k].inst[:-1] == vs[j].inst[:-1] and vs[k].inst != vs[j].inst
