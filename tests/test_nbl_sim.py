"""The NBL write assist in ngspice (issue 13), against independent references:

* the NBL DC benches reduce to the kit's benches when the bit line is at 0 V,
  and a negative bit line widens the WNM by about the NBL level (the written
  node follows the bit line through the on pass gate);
* the drawn block's level in the transient bench is bounded by the ideal
  charge-sharing kick measured on its own capacitances (nbl.hand_model), and
  reaches a good part of it;
* planted fault: the NBL enable stuck off makes the write mu/sigma-with-NBL row
  (sf -40 C 1.08 V) fail, while the enabled block passes it.

About 1.5 min on 2 cores.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest
import yaml

from bitcellmargins import nbl as N
from bitcellmargins.datasheet import evaluate_spec

REPO = Path(__file__).resolve().parents[1]
SPEC = yaml.safe_load((REPO / "cells/nbl/spec.yaml").read_text())


def _plan(path, sets):
    path.write_text(yaml.safe_dump({"name": "t", "dc_step": 0.005, "sets": sets}))
    return path


def test_substitute_block_rewrites_instances_by_port_name(tmp_path):
    bench = ("xcp pchb we din nblen bl blb vdd vss vdd vsub colnbl\n"
             ".subckt colnbl PCHB WE DIN NBLEN BL BLB VDD VSS VNW VSUB\nXM1 BL WE VSS VSUB sg13_lv_nmos\n.ends\n")
    ext = tmp_path / "x.spice"
    ext.write_text(".subckt colnbl VDD VSS NBLEN WE DIN BL BLB\n+ VNW PCHB VSUB\nXM1 BL_P0 WE VSS VSUB sg13_lv_nmos\n"
                   ".ends\n")
    out = N.substitute_block(bench, "colnbl", ext)
    assert "xcp vdd vss nblen we din bl blb vdd pchb vsub colnbl" in out
    assert out.count(".subckt colnbl") == 1 and "BL_P0" in out
    ext.write_text(".subckt colnbl VDD VSS\n.ends\n")
    with pytest.raises(Exception, match="ports"):
        N.substitute_block(bench, "colnbl", ext)


def test_nbl_dc_benches(tmp_path):
    sets = [{"name": f"v{k}", "corners": ["tt"], "temperatures": [27], "vdd": [1.2],
             "benches": ["write_butterfly", "write_butterfly_nbl", "wlsweep_wm", "wlsweep_wm_nbl",
                         "hold_butterfly", "hold_butterfly_nbl"], "params": {"vnbl": [v]}}
            for k, v in enumerate((0.0, -0.1))]
    df = N.characterize_nbl(_plan(tmp_path / "p.yaml", sets), tmp_path / "run", workers=2)
    assert (df.status == "ok").all(), df[df.status != "ok"].reason.tolist()
    g = {(r.set, r.bench): r for r in df.itertuples()}
    # at 0 V the NBL benches are the kit's benches
    # (10 uV: the kit runs hold/read/write fused in one deck, the NBL bench alone; same circuit, solver rounding)
    assert g[("v0", "write_butterfly_nbl")].wnm == pytest.approx(g[("v0", "write_butterfly")].wnm, abs=1e-5)
    assert g[("v0", "wlsweep_wm_nbl")].wlsweep_wm == pytest.approx(g[("v0", "wlsweep_wm")].wlsweep_wm, abs=1e-5)
    # (hold: BL at 0 V instead of VDD; with WL off it reaches the cell only through
    # the pass gate's leakage)
    assert g[("v0", "hold_butterfly_nbl")].hold_snm == pytest.approx(g[("v0", "hold_butterfly")].hold_snm, abs=1e-4)
    # -100 mV on the bit line: the written node follows it through the on pass gate
    # (WNM +0.06..0.15 V); the WL sweep flips at a lower word line (WM up); the
    # unaccessed cell's hold SNM barely moves (its pass gate only leaks)
    dw = g[("v1", "write_butterfly_nbl")].wnm - g[("v0", "write_butterfly")].wnm
    assert 0.06 < dw < 0.15, dw
    assert g[("v1", "wlsweep_wm_nbl")].wlsweep_wm > g[("v0", "wlsweep_wm")].wlsweep_wm + 0.03
    assert abs(g[("v1", "hold_butterfly_nbl")].hold_snm - g[("v0", "hold_butterfly")].hold_snm) < 0.03


def test_level_bounded_by_charge_sharing(tmp_path):
    cond = [("tt", 27.0, 1.2)]
    hand = N.hand_model(tmp_path / "hand", cond, benches=("tran_nbl",))
    dv = float(hand.dv_hand.iloc[0])
    # hand numbers: C_b ~ C_ox W L of a 1 x 0.7 um PMOS (~12 fF) at most; C_L of a
    # 16-cell bit line + NBLN tens of fF
    assert 2e-15 < hand.c_b.iloc[0] < 15e-15 and 5e-15 < hand.c_load.iloc[0] < 60e-15, hand
    sets = [{"name": "a", "corners": ["tt"], "temperatures": [27], "vdd": [1.2], "benches": ["tran_nbl"]}]
    df = N.characterize_nbl(_plan(tmp_path / "p.yaml", sets), tmp_path / "run", workers=2)
    r = df.iloc[0]
    assert r.status == "ok", r.reason
    assert dv <= r.nbl_min <= 0.3 * dv, (dv, r.nbl_min)
    assert r.tw_written == 1 and r.unsel_flipped == 0


@pytest.mark.parametrize("fault", [None, "enable-stuck-off"])
def test_enable_stuck_off_fails_the_write_row(tmp_path, fault):
    df = N.run_study("gate_write", tmp_path / "gate", workers=2, fault=fault)
    assert (df.status == "ok").all(), df[df.status != "ok"].reason.tolist()
    row = [s for s in SPEC["specs"] if s["name"] == "write_mu_sigma_nbl"]
    ev = evaluate_spec(df, {"specs": row}).iloc[0]
    lv = df[df.bench == "tran_nbl"].nbl_min.iloc[0]
    if fault is None:
        assert ev.result == "PASS", ev.value
        assert lv < -0.1
    else:
        assert ev.result == "FAIL", ev.value
        assert lv > -0.02          # no boost: the bit line stays at the driver's 0 V
    assert np.isfinite(lv)
