"""Supply-rejection benches (bitcellmargins.supply) in ngspice on a tiny plan
(tt, 27 C, 1.2 V, nominal devices, stored Q=1), against independent references:

* no noise: the minimum node separation of the transient read equals the DC read
  separation VDD - Vread0 of the kit's read butterfly (same corner);
* a 1 MHz sine is a DC offset over the 1.2 ns transient: its margin equals the
  reference read with the cell rail lowered by the amplitude as a DC value;
* the bisection is consistent: a spec-only run just below the tolerated amplitude
  keeps the value, one just above loses it;
* the spec amplitudes (100 mV ripple/step, 50 mV bounce) do not upset the cell and
  a VDD-lowering noise costs margin, a VDD-raising phase does not.
"""
import dataclasses
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bitcellmargins import supply as S
from bitcellmargins.benches import BENCHES, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells/sram6t/sram6t.sch"
Q1 = {"q1": {"q0": "vdd"}}


def _small(base, cases, name=None):
    """The bench with fewer cases and one stored state (CI time); same schematic and ctl."""
    b = S.SUPPLY_BENCHES[base]
    cases = tuple(cases)
    return dataclasses.replace(b, name=f"t_{name or base}", variants=Q1, cases=cases, parse=S.make_parse(cases),
                               combine=S._combine(cases))


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    from bitcellmargins.characterize import characterize
    out = tmp_path_factory.mktemp("supply")
    C = S.Case
    benches = [
        _small("ripple_read", [C("sin1m", asin=0.1, freq=1e6, nph=2), C("sin1g", asin=0.1, freq=1e9, nph=4)]),
        _small("ripple_read", [C("droop", astep=0.1)], name="droop_read"),
        _small("bounce_read", [C("bounce", abounce=0.05)]),
        _small("ripple_bounce_read", [C("droop_b", astep=0.1, abounce=0.05)]),
    ]
    saved = dict(BENCHES)
    BENCHES.update({b.name: b for b in benches})
    try:
        plan = out / "tiny.yaml"
        plan.write_text("name: supply_tiny\nsets:\n  - {name: nom, corners: [tt], temperatures: [27], vdd: [1.2]}\n"
                        f"benches: [read_butterfly, {', '.join(b.name for b in benches)}]\n")
        df = characterize(CELL, plan, out / "run", workers=2, progress=False)
        r = df.set_index("bench")
        # consistency runs at fixed amplitudes around the bisected 1 MHz limit
        tol, tolhi = r.loc["t_ripple_read", "tol_sin1m"], r.loc["t_ripple_read", "tolhi_sin1m"]
        lo, hi = tol - 0.005, tolhi + 0.005
        probe = _small("ripple_read", [C("below", asin=lo, freq=1e6, nph=1, acap=lo),
                                       C("above", asin=hi, freq=1e6, nph=1, acap=hi)])
        BENCHES[probe.name] = probe
        plan2 = out / "probe.yaml"
        plan2.write_text("sets:\n  - {corners: [tt], temperatures: [27], vdd: [1.2]}\nbenches: [t_ripple_read]\n")
        p = characterize(CELL, plan2, out / "probe", workers=2, progress=False).iloc[0]
    finally:
        BENCHES.clear()
        BENCHES.update(saved)
    return r, p, out


def test_supply_benches_run(tiny):
    r, p, _ = tiny
    assert (r.status == "ok").all(), r[r.status != "ok"].reason
    assert p.status == "ok", p.reason


def test_no_noise_separation_equals_dc_read(tiny):
    """Zero amplitude: min |Q-QB| in the read window = VDD - Vread0 (DC read butterfly).

    The read bump peaks ~70 ps after the word-line rise, while the bit line is still
    within a few mV of VDD (10 fF discharged by ~50 uA): 5 mV tolerance."""
    r, _, _ = tiny
    dc = 1.2 - r.loc["read_butterfly", "vread0_r"]   # Q=1 stored: QB is the read-0 node
    for b in ["t_ripple_read", "t_droop_read", "t_bounce_read", "t_ripple_bounce_read"]:
        assert r.loc[b, "drm_ref"] == pytest.approx(dc, abs=5e-3), b


def _static_rail_read(out, r, vcell):
    """The bench's reference read with the cell rail at a DC value (hand-edited deck)."""
    deck = next(d for d in (out / "run").glob("runs/*/jobs/*/deck.sp") if "VRDD" in d.read_text()
                and "supply case droop:" in d.read_text())
    text = deck.read_text()
    head, ctl = text.split(".control", 1)
    head = head.replace("vcell=1.2 ", f"vcell={vcell:.6g} ")
    ref_ctl = ctl.split("* ---- supply case")[0]
    rundir = deck.parents[2]
    d = rundir / "static"
    d.mkdir(exist_ok=True)
    ref_ctl = ref_ctl.replace(str(deck.parent.relative_to(rundir)), "static")
    (d / "deck.sp").write_text(head + ".control" + ref_ctl + "\nquit\n.endc\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", "static/deck.sp"], cwd=rundir, env=env, check=True, capture_output=True)
    _, cols = read_wrdata(d / "supref_0")
    return float(cols[2][0])


def test_1mhz_ripple_is_a_dc_offset(tiny):
    """1 MHz over a 1.2 ns transient changes by < 1 mV: the worst phase (VDD minimum
    at the read) gives the margin of a read on a cell rail lowered by 100 mV DC."""
    r, _, out = tiny
    ref = _static_rail_read(out, r, 1.1)
    assert r.loc["t_ripple_read", "phase_sin1m"] == 0          # the VDD-low sign is the worse one
    assert r.loc["t_ripple_read", "drm_sin1m"] == pytest.approx(ref, abs=3e-3)
    # and the offset costs margin: the '1' node loses the 100 mV, the '0' node bump
    # grows a little (pull-down gate 100 mV lower against the same access device)
    assert 0.09 < r.loc["t_ripple_read", "drm_ref"] - ref < 0.16


def test_bisection_is_consistent(tiny):
    """Spec-only runs around the bisected limit: no upset just below, upset just above."""
    r, p, _ = tiny
    t = r.loc["t_ripple_read"]
    assert t.capped_sin1m == 0, "1 MHz limit at the cap: the probe would prove nothing"
    assert 0 < t.tolhi_sin1m - t.tol_sin1m <= S.ATOL + 1e-9
    assert p.upset_below == 0 and p.drm_below >= S.SEP_LOST
    assert p.upset_above == 1 and p.drm_above < S.SEP_LOST


def test_spec_noise_does_not_upset_and_costs_margin(tiny):
    r, _, _ = tiny
    for b in ["t_ripple_read", "t_droop_read", "t_bounce_read", "t_ripple_bounce_read"]:
        assert r.loc[b, "upset_any"] == 0, b
        assert S.SEP_LOST < r.loc[b, "drm_min"] < r.loc[b, "drm_ref"], b
        assert r.loc[b, "extra_min"] > 0, b
    # the VGND bounce raises the '0' node: it costs margin, less than the 100 mV droop
    rb = r.loc["t_bounce_read"]
    assert rb.drm_ref - rb.drm_bounce < r.loc["t_droop_read", "drm_ref"] - r.loc["t_droop_read", "drm_droop"]
    # droop and bounce together cost at least as much as the droop alone
    assert r.loc["t_ripple_bounce_read", "drm_droop_b"] <= r.loc["t_droop_read", "drm_droop"] + 1e-3
