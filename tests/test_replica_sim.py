"""The replica self-timing column in ngspice (issue 13), against independent references:

* the replica_read metrics on synthetic waveforms whose crossings are known by
  construction (and a read whose SAE never rises scores as a failure, never a
  pass);
* the amplifier-offset bisection shifts by exactly a planted input offset
  (50 mV between BL and BLB, common mode kept);
* the real bench at tt: the replica fires inside the word-line window, the
  amplifier reads the stored 0, the fixed delay timed at tt equals the replica
  there (by construction of the comparison);
* planted fault: the replica word line not driven (RWLIN of the column's wldrv
  tied low) -> SAE never rises and the spec rows sense_margin, sae_in_window
  and read_correct fail;
* the paired sense-margin rows.

About 1 min on 2 cores.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
import yaml

from bitcellmargins import replica as R
from bitcellmargins.benches import BENCHES
from bitcellmargins.characterize import characterize_blocks
from bitcellmargins.datasheet import evaluate_spec
from bitcellmargins.netlist import bench_netlist, cell_from_schematic, pdk_env, xschem_netlist
from bitcellmargins.simulate import spiceinit

REPO = Path(__file__).resolve().parents[1]
SPEC = yaml.safe_load((REPO / "cells/replica/spec.yaml").read_text())


def _row(name):
    return next(s for s in SPEC["specs"] if s["name"] == name)


def _wave(path, t, cols):
    a = np.column_stack([np.column_stack([t, c]) for c in cols])
    np.savetxt(path, a)


def _synthetic(tmp, sae_rises=True, vdd=1.2):
    """WLIN rises at 0.55 ns, WL at 0.60 ns, the differential grows 5 mV/ps from WL,
    SAE rises (50 %) at 0.75 ns and falls (10 %) 100 ps after the next precharge."""
    t = np.arange(0, R.tstop() + 1e-12, 1e-12)
    step = lambda t0: np.clip((t - t0) / 20e-12 + 0.5, 0, 1) * vdd   # noqa: E731  (50 % at t0)
    wlin, wl = step(0.55e-9), step(0.60e-9)
    dv = np.clip((t - 0.60e-9) * 5e9, 0, 1.0)
    t_pre = R.TRAN["tpre"] + R.TRAN["tw"] + R.NEXT_PRE
    sae = step(0.75e-9) * (t < t_pre) + np.clip(1 - (t - t_pre) / 100e-12 * 0.9, 0, 1) * vdd * (t >= t_pre)
    if not sae_rises:
        sae = np.zeros_like(t)
    bl, blb = vdd - dv, np.full_like(t, vdd)
    dout = np.where(t > 0.8e-9, 0.0, vdd) if sae_rises else np.full_like(t, vdd)
    ch = step(0.65e-9)
    _wave(tmp / "rr_0", t, [wlin, wl, sae, bl, blb, bl * 0 + 1.0, dout, ch])
    return R.parse_replica_read(tmp, 0, {"vdd": vdd}, "")[0]


def test_metrics_on_synthetic_waveforms(tmp_path):
    m = _synthetic(tmp_path)
    assert m["rt_wl_delay"] == pytest.approx(50e-12, abs=1e-12)
    assert m["rt_sae_delay"] == pytest.approx(150e-12, abs=1e-12)
    assert m["rt_dv_sae"] == pytest.approx(0.75, abs=0.006)          # 5 mV/ps x 150 ps
    assert m["rt_t_req"] == pytest.approx(R.REQ / 5e9, abs=1e-12)   # 108 ps to 0.54 V
    assert m["rt_ratio"] == pytest.approx(150e-12 / (R.REQ / 5e9), rel=0.02)
    assert m["rt_read_errors"] == 0
    assert m["rt_sae_reset"] == pytest.approx(100e-12, abs=2e-12)
    assert m["rt_chain"] == pytest.approx(100e-12, abs=1e-12)


def test_sae_that_never_rises_is_a_failed_read(tmp_path):
    m = _synthetic(tmp_path, sae_rises=False)
    assert m["rt_dv_sae"] == 0 and m["rt_read_errors"] == 1 and m["rt_sae_delay"] == np.inf
    df = pd.DataFrame([dict(bench="replica_read", corner="tt", temp=27.0, vdd=1.2, sample=0, seed=0, status="ok",
                            set="x", **m)])
    ev = evaluate_spec(df, {"specs": [_row("sense_margin"), _row("sae_in_window"), _row("read_correct")]})
    assert (ev.result == "FAIL").all(), ev[["name", "value", "result"]]


def _offset_deck(tmp, shift):
    """The sa_offset bench deck at tt 27 C 1.2 V (nominal devices), BL - BLB driven `shift` volts
    above what the bisection asks for at the same common mode (a planted input offset of -shift)."""
    cell = cell_from_schematic(REPO / "cells/sram6t/sram6t.sch", tmp / "nl")
    body = bench_netlist(BENCHES["sa_offset"].sch, cell, tmp / "nl" / "b")
    ctl = BENCHES["sa_offset"].control(".", 1.2, None, {})
    ctl = ctl.replace("alter vbl dc = vb", f"alter vbl dc = vb + {shift / 2}")
    ctl = ctl.replace("alter vblb dc = vbb", f"alter vblb dc = vbb - {shift / 2}")   # common mode kept
    spiceinit(tmp)
    deck = tmp / f"off_{shift}.sp"
    deck.write_text("\n".join(["* offset", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
                               ".param vdd=1.2 vcm=1.15 vid=0", body, ".control", "set noaskquit", "let s = 0",
                               *ctl.splitlines(), "quit", ".endc", ".end", ""]))
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp, env=pdk_env(), capture_output=True, text=True,
                       timeout=300)
    assert (tmp / "so_0").exists(), r.stdout[-2000:] + r.stderr[-1000:]
    off = R.parse_sa_offset(tmp, 0, {}, "")[0]["sa_offset"]
    (tmp / "so_0").unlink()
    return off


def test_offset_bisection_finds_a_planted_offset(tmp_path):
    o0 = _offset_deck(tmp_path, 0.0)
    o1 = _offset_deck(tmp_path, 0.05)
    res = 2 * R.OFFSET["span"] / 2 ** R.OFFSET["iters"]
    assert abs(o0) < 0.02, o0                       # nominal devices: a small systematic offset only
    assert o1 - o0 == pytest.approx(-0.05, abs=2 * res + 1e-4), (o0, o1)


def _plan(path, sets):
    path.write_text(yaml.safe_dump({"name": "t", "sets": sets}))
    return path


def _rwl_open(tmp):
    """replcol with its word-line driver's input tied to VSS (the planted fault)."""
    text = xschem_netlist(REPO / "cells/replica/replcol.sch", tmp / "nl_fault").read_text()
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.M)
    new, n = re.subn(r"^(xwl\s+)RWLIN(\s)", r"\1VSS\2", text, flags=re.M | re.I)
    assert n == 1, "no wldrv instance xwl in replcol"
    f = tmp / "replcol_rwl_open.spice"
    f.write_text(new)
    return f


def test_replica_fires_in_window_and_fault_is_caught(tmp_path):
    plan = _plan(tmp_path / "p.yaml", [{"name": "a", "corners": ["tt"], "temperatures": [27], "vdd": [1.2],
                                         "benches": ["replica_read"]}])
    good = characterize_blocks(plan, tmp_path / "good", "schematic", None, 2)
    r = good.iloc[0]
    assert r.status == "ok", r.reason
    assert 30e-12 < r.rt_sae_delay < 300e-12 and r.rt_read_errors == 0, r
    assert R.REQ < r.rt_dv_sae < 1.2, r.rt_dv_sae
    assert r.rt_sae_reset < 250e-12
    # the fixed delay timed at tt fires there when the replica does (its reference)
    rundir = (tmp_path / "good" / "rundir.txt").read_text().strip()
    fx = R.fixed_delay(good, rundir).iloc[0]
    assert fx.fix_eq_dv == pytest.approx(r.rt_dv_sae, abs=1e-3)
    assert fx.fix_guard_dv == pytest.approx(R.GUARD * R.REQ, abs=5e-3)
    rows = [_row(n) for n in ("sense_margin", "sae_in_window", "read_correct")]
    assert (evaluate_spec(good, {"specs": rows}).result == "PASS").all()
    bad = characterize_blocks(plan, tmp_path / "bad", "fault", {"replcol": _rwl_open(tmp_path)}, 2)
    b = bad.iloc[0]
    assert b.rt_dv_sae == 0 and b.rt_read_errors == 1, b
    ev = evaluate_spec(bad, {"specs": rows})
    assert (ev.result == "FAIL").all(), ev[["name", "value", "result"]]


def test_sense_margin_rows_pair_samples():
    rr = pd.DataFrame(dict(bench="replica_read", view="schematic", corner="ss", temp=-40.0, vdd=1.08,
                           sample=[0, 1, 2], seed=[0, 1, 2], status="ok", rt_dv_sae=[0.6, 0.55, 0.65]))
    so = pd.DataFrame(dict(bench="sa_offset", view="schematic", corner="ss", temp=-40.0, vdd=1.08,
                           sample=[0, 1, 2], seed=[0, 1, 2], status=["ok", "ok", "error"],
                           sa_offset=[0.01, -0.05, np.nan]))
    sm = R.sense_margin_rows(pd.concat([rr, so], ignore_index=True)).set_index("sample")
    assert list(sm.index) == [0, 1, 2] and sm.loc[2, "status"] == "error"   # a failed side fails the pair
    assert sm.loc[1, "rt_sm_r0"] == pytest.approx(0.50) and sm.loc[1, "rt_sm_r1"] == pytest.approx(0.60)
    assert (sm.bench == "sense_margin").all()


def test_requirement_is_the_spec_limit():
    """replica.REQ (the differential the t_req / ratio / fixed-delay metrics use) is the
    sense_margin limit of the spec, and the self-timed pattern holds the same one."""
    assert R.REQ == _row("sense_margin")["limit"]["min"] == _row("self_timed_pattern_margin")["limit"]["min"]
