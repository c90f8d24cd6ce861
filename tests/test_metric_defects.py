"""The six metric defects of issue 9, each against an independent reference.

Every test here failed on the code before the fix (numbers in the docstrings):
a metric that scores a broken cell as good is worse than no metric.  The
broken cells are test inputs of the project (tests/cases/): the 6T cell with
both pull-ups drawn 4x (does not write at weak-write conditions) and with both
access devices drawn 16x (read-unstable at the full supply).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bitcellmargins import benches as B
from bitcellmargins import metrics as m
from bitcellmargins.characterize import characterize

from refs import brute_force_write_gap

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells/sram6t/sram6t.sch"
CASES = ROOT / "tests/cases"


def _plan(tmp, name, benches, corner, temp, vdd):
    p = tmp / f"{name}.yaml"
    p.write_text(f"name: {name}\nbenches: [{', '.join(benches)}]\n"
                 f"sets:\n  - {{name: c, corners: [{corner}], temperatures: [{temp}], vdd: [{vdd}]}}\n")
    return p


def _run(tmp, cell, benches, corner, temp, vdd):
    out = tmp / f"{Path(cell).stem}_{corner}"
    df = characterize(cell, _plan(tmp, "p", benches, corner, temp, vdd), out, progress=False, workers=1)
    assert (df.status == "ok").all(), df[df.status != "ok"].reason.tolist()
    return df.drop_duplicates("bench").set_index("bench"), out


# ---------------------------------------------------------------- 1. transient write
def test_tran_write_of_a_cell_that_does_not_flip_is_a_failing_margin(tmp_path):
    """Pull-up drawn 4x, sf 125 C 1.08 V: the cell still holds its old value when the
    word line falls.  Old code: tw_margin +571 mV (PASS, the bit line alone was judged)."""
    bad, _ = _run(tmp_path, CASES / "sram6t_pu4x.sch", ["tran_write"], "sf", 125, 1.08)
    good, _ = _run(tmp_path, CELL, ["tran_write"], "sf", 125, 1.08)
    b, g = bad.loc["tran_write"], good.loc["tran_write"]
    print(f"pu 4x: written {b.tw_written:g}, margin {b.tw_margin * 1e3:.1f} mV (old: V_trip - V_BL = "
          f"{(b.tw_vtrip - b.tw_vbl_end) * 1e3:.1f} mV); "
          f"drawn cell: margin {g.tw_margin * 1e3:.1f} mV, flip after {g.tw_time_to_flip * 1e12:.0f} ps")
    assert b.tw_written == 0 and np.isnan(b.get("tw_time_to_flip", np.nan))
    assert b.tw_margin < 0
    assert g.tw_written == 1 and g.tw_margin > 0.12
    assert g.tw_time_to_flip < g.tw_window          # flipped inside its window


# ---------------------------------------------------------------- 2. VCELL-sweep RM
def test_vcell_rm_of_a_read_unstable_cell_is_no_margin(tmp_path):
    """Access devices drawn 16x, tt 125 C 1.08 V: read-unstable at VCELL = VDD (the read
    butterfly is monostable: the read-0 level, 458 mV, drives the other side back to '1'
    only up to ~0.95 V; read SNM 0).  Old code: vcell_rm = 1.08 V (= VDD, the best value)."""
    bad, _ = _run(tmp_path, CASES / "sram6t_pg16x.sch", ["read_butterfly", "vcell_rm"], "tt", 125, 1.08)
    print(f"pg 16x: read SNM {bad.loc['read_butterfly'].read_snm * 1e3:.1f} mV, "
          f"vcell_rm {bad.loc['vcell_rm'].vcell_rm * 1e3:.1f} mV")
    assert bad.loc["read_butterfly"].read_snm <= 0
    assert bad.loc["vcell_rm"].vcell_rm <= 0


def _vcell_files(d, seed, x, q, qb, i):
    np.savetxt(d / f"vc_{seed}", np.column_stack([x, i, x, q, x, qb]))


def test_vcell_rm_synthetic_sweeps(tmp_path):
    """parse_vcell on written sweeps: a state lost at the start scores 0, nodes that meet
    without crossing (a symmetric cell going metastable) score where they meet, a state
    held to VCELL = 0 scores the whole supply.  Old code: VDD for the first two."""
    x = np.linspace(1.2, 0, 241)
    cond = {"vdd": 1.2}
    # stored Q = 0 (variant q0) but Q is already the high node at VCELL = VDD
    _vcell_files(tmp_path, 0, x, x * 0.9, x * 0.1, np.full_like(x, -1e-7))
    assert B.parse_vcell(tmp_path, 0, cond, "q0")[0]["vcell_rm"] == 0.0
    # the nodes converge and stay equal below 0.70 V, the current fades over 60 steps (no
    # single-step or 4-step collapse)
    sep = np.clip((x - 0.70) / 0.5, 0, 1) * x * 0.8
    mid = x / 2
    i = -40e-6 * np.clip((x - 0.45) / 0.3, 0, 1) * x
    _vcell_files(tmp_path, 1, x, mid - sep / 2, mid + sep / 2, i)
    rm = B.parse_vcell(tmp_path, 1, cond, "q0")[0]["vcell_rm"]
    # reference: separation falls below VCELL_LOST (50 mV) at x(x-0.7)/0.5*0.8 = 0.05
    xl = max(r for r in np.roots([1.6, -1.12, -0.05]).real if r > 0.7)
    assert rm == pytest.approx(1.2 - xl, abs=0.006)
    # held all the way (an ideal cell): the whole supply is margin
    _vcell_files(tmp_path, 2, x, 0.1 * x, 0.9 * x + 0.06, np.full_like(x, -1e-5))
    assert B.parse_vcell(tmp_path, 2, cond, "q0")[0]["vcell_rm"] == pytest.approx(1.2)


# ---------------------------------------------------------------- 3. WNM square
def test_wnm_matches_brute_force_on_simulated_write_curves_at_fs(tmp_path):
    """fs 27 C 1.2 V, the drawn cell: the write lobe's waist lies below the diagonal.
    Brute force (squares moved through the lobe, tests/refs.py) 468 mV; old code 484.0 mV
    (the gap on the diagonal)."""
    df, out = _run(tmp_path, CELL, ["write_butterfly"], "fs", 27, 1.2)
    z = np.load(next(out.glob("runs/*/jobs/*/curves.npz")))
    v = z["0/vin"]
    ref = []
    for tag, lobe in (("w0", 1), ("w1", 2)):
        a, b = z[f"0/q_{tag}"], z[f"0/qb_{tag}"]
        ref.append(brute_force_write_gap(lambda x: np.interp(x, v, a), lambda y: np.interp(y, v, b), lobe))
    r = df.loc["write_butterfly"]
    print(f"fs 27 C 1.2 V: kit WNM {r.wnm_w0q * 1e3:.1f} / {r.wnm_w0qb * 1e3:.1f} mV, "
          f"brute force {ref[0] * 1e3:.1f} / {ref[1] * 1e3:.1f} mV")
    # tolerance: the 3 mV brute-force grid plus its 1 mV rail tolerance
    assert r.wnm_w0q == pytest.approx(ref[0], abs=4e-3)
    assert r.wnm_w0qb == pytest.approx(ref[1], abs=4e-3)


# ---------------------------------------------------------------- 4. retention grid
def _butterfly_block(vr, npts, stable):
    """One supply point of the retention bench as ngspice writes it: the 0..vr sweep
    with step vr/npts, ending one step short (as ngspice does when vr/npts rounds up)."""
    x = np.arange(npts) * (vr / npts)
    gain = 20.0 if stable else 0.5
    y = vr / 2 * (1 - np.tanh(gain * 2 / vr * (x - vr / 2)))
    return x, y


def test_retention_drv_is_the_lowest_passing_grid_point(tmp_path):
    """A synthetic retention run on the 0.50..0.05 V grid (10 mV): bistable at and
    above 0.14 V.  Old code: DRV 138.8 mV (the last point of the 0.14 V butterfly sweep,
    one step short of it), not the grid point 140 mV."""
    r = {"vdd_start": 0.5, "vdd_stop": 0.05, "resolution": 0.01}
    grid = np.round(np.arange(0.5, 0.05 - 1e-9, -0.01), 9)
    npts = 120
    blocks = [_butterfly_block(v, npts, v >= 0.14 - 1e-9) for v in grid]
    x = np.concatenate([b[0] for b in blocks])
    y = np.concatenate([b[1] for b in blocks])
    np.savetxt(tmp_path / "rfq_0", np.column_stack([x, y]))
    np.savetxt(tmp_path / "rfqb_0", np.column_stack([x, y]))
    met, cur = B.parse_retention(tmp_path, 0, {"retention": r, "vdd": float("nan")}, "")
    assert met["drv"] == pytest.approx(0.14, abs=1e-9)
    assert np.allclose(cur["vcell"], grid)
    # the metric itself on a grid that fails in between: the lowest point with every
    # point above it passing
    assert m.retention_voltage(grid, np.where((grid >= 0.14) & ~np.isclose(grid, 0.3), 1, -1), 0.01) \
        == pytest.approx(0.31)
    # a cell that holds nowhere on the grid: above the grid, not NaN (old code: NaN,
    # which dropped out of the spec's worst case)
    assert m.retention_voltage(grid, -np.ones_like(grid), 0.01) == pytest.approx(0.51)


# ---------------------------------------------------------------- 5. netlisting from a pipe
SCHEMATICS = sorted([*ROOT.glob("cells/*/*.sch"), *ROOT.glob("benches/*.sch")])


def test_symbol_pins_match_their_schematics():
    """Every block symbol's pin directions are its schematic's port directions (xschem
    aborts on a mismatch when stdin is not a terminal).  Old: WL input in sram6t.sch,
    inout in the symbol; likewise WA, PCH, PCHB/WE/DIN, WLIN/WL, the array inputs."""
    kinds = {"ipin": "in", "opin": "out", "iopin": "inout"}
    checked = 0
    for sch in ROOT.glob("cells/*/*.sch"):
        sym = sch.with_suffix(".sym")
        if not sym.exists():
            continue
        ports = dict((lab, kinds[k]) for k, lab in
                     re.findall(r"^C \{(ipin|opin|iopin)\.sym\}[^{]*\{[^}]*lab=(\S+?)\}", sch.read_text(), re.M))
        pins = dict(re.findall(r"\{name=(\S+) dir=(\w+)\}", sym.read_text()))
        assert ports == pins, sch
        checked += 1
    assert checked >= 6


def test_netlisting_with_stdin_not_a_terminal(tmp_path):
    """Every cell and bench netlists when stdin is an open pipe (`make test | tee`, CI)
    and when it is closed (`< /dev/null`)."""
    script = ("import sys\nfrom bitcellmargins.netlist import xschem_netlist\n"
              "for i, s in enumerate(sys.argv[2:]):\n    xschem_netlist(s, f'{sys.argv[1]}/{i}')\n")
    args = [sys.executable, "-c", script, str(tmp_path)] + [str(s) for s in SCHEMATICS]
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.Popen(args, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                         text=True, env=env)
    out, err = p.communicate(timeout=600)      # stdin stays open (a pipe) until the end
    assert p.returncode == 0, err[-1500:]
    r = subprocess.run(args, stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env, timeout=600)
    assert r.returncode == 0, r.stderr[-1500:]


# ---------------------------------------------------------------- 6. rank correlation per set
def test_rank_correlation_is_judged_per_mc_set():
    """The old test pooled the MC rows of a run (one set in the quick plan): a set whose
    RSNM-RM relation is broken hides behind a good one.  rank_by_set (used by the
    quick-run and gate-run tests) judges each set: here the pooled rho is 0.75 while one
    set has rho -0.98.  (On the drawn cell the old and new vcell_rm agree in all 2050 rows
    of the sign-off (50 nominal, 2000 MC) and every one of the 50 sets has rho 0.94-0.99.)"""
    from scipy import stats
    from refs import rank_by_set
    rng = np.random.default_rng(1)
    rows = []
    for s, sign, off in (("good", 1, 0.0), ("broken", -1, 0.15)):
        rsnm = 0.2 + off + 0.012 * rng.standard_normal(40)
        rm = 0.3 + off + sign * 1.5 * (rsnm - rsnm.mean()) + 0.002 * rng.standard_normal(40)
        for k in range(40):
            base = dict(view="schematic", set=s, corner="tt", temp=27.0, vdd=1.2, seed=k + 1, sample=k + 1,
                        status="ok")
            rows += [dict(base, bench="read_butterfly", read_snm=rsnm[k]), dict(base, bench="vcell_rm", vcell_rm=rm[k])]
    import pandas as pd
    df = pd.DataFrame(rows)
    pooled = stats.spearmanr(df[df.bench == "read_butterfly"].read_snm, df[df.bench == "vcell_rm"].vcell_rm)[0]
    per_set = {k[1]: rho for k, n, rho, p in rank_by_set(df)}
    assert pooled > 0.5                      # what the old test asserted
    assert per_set["good"] > 0.9 and per_set["broken"] < 0
