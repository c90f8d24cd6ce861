"""supply_statistics (pure, no simulator) against a brute-force recomputation
on a synthetic results table with known per-bench margins."""
import numpy as np
import pandas as pd
import pytest

from bitcellmargins import supply as S

# the bisected benches of the three stimulus families (case names unique among them)
FAMILIES = [S.SUPPLY_BENCHES[n] for n in ("ripple_read", "bounce_read", "ripple_bounce_read")]


def _table(n=30, seed=3, cap_case="sin5g"):
    rng = np.random.default_rng(seed)
    rows, truth = [], {}
    for s in range(0, n + 1):
        for b in FAMILIES:
            r = dict(bench=b.name, corner="fs", temp=125.0, vdd=1.08, sample=s, status="ok")
            for c in b.cases:
                r[f"extra_{c.name}"] = rng.normal(0.4, 0.1)
                r[f"capped_{c.name}"] = float(c.name == cap_case and s % 7 == 3)
                truth[(s, c.name)] = r[f"extra_{c.name}"]
            r["extra_min"] = min(r[f"extra_{c.name}"] for c in b.cases)
            r["drm_min"] = rng.normal(0.75, 0.02)
            truth[(s, b.name, "drm")] = r["drm_min"]
            rows.append(r)
    return pd.DataFrame(rows), truth


def test_statistics_match_brute_force():
    df, truth = _table()
    st = S.supply_statistics(df).set_index("metric")
    cases = [c.name for b in FAMILIES for c in b.cases]
    mc = range(1, 31)
    # drm margin: min over the benches of each sample, minus the lost-value separation
    drm = np.array([min(truth[(s, b, "drm")] for b in (f.name for f in FAMILIES)) - S.SEP_LOST for s in mc])
    assert st.loc["drm_margin", "mu"] == pytest.approx(drm.mean(), abs=1e-12)
    assert st.loc["drm_margin", "sigma"] == pytest.approx(drm.std(ddof=1), abs=1e-12)
    ext = np.array([min(truth[(s, c)] for c in cases) for s in mc])
    assert st.loc["extra_min", "mu"] == pytest.approx(ext.mean(), abs=1e-12)
    assert st.loc["extra_min", "min"] == pytest.approx(ext.min(), abs=1e-12)
    one = np.array([truth[(s, "droop")] for s in mc])
    assert st.loc["extra_droop", "mu_over_sigma"] == pytest.approx(one.mean() / one.std(ddof=1), rel=1e-12)
    # the nominal sample (0) is not a mismatch sample
    assert (st.n == 30).all()
    # a case that reached the cap in some MC sample carries no statistics
    assert "extra_sin5g" not in st.index
    assert "extra_sin1m" in st.index


def test_failed_samples_counted_not_averaged():
    df, _ = _table(n=10)
    df.loc[(df["sample"] == 4) & (df.bench == "ripple_read"), "status"] = "error: no convergence"
    st = S.supply_statistics(df).set_index("metric")
    # a minimum over the benches that ran would be optimistic: the sample is left
    # out of every metric and counted as failed
    assert (st.n == 9).all()
    assert (st.failed_samples == 1).all()


@pytest.mark.parametrize("n", [10, 40])
def test_expected_min_matches_brute_force(n):
    z = np.random.default_rng(7).standard_normal((40000, n)).min(axis=1)
    assert S.expected_min_z(n) == pytest.approx(z.mean(), abs=0.02)


def test_cell_read_rows_ignore_the_handbook_worst_case_read():
    """The sram6t gate concatenates the cell run and the supply run; the supply
    plan's hb_read_butterfly (every device at its read-worst corner) also reports
    read_snm. The cell's read_snm / read_mu_sigma rows take the nominal read
    butterfly only: 150 mV worst there, while the skewed read is at 28 mV (the
    value the gate saw at fs 125 C 1.08 V before the rows named their bench)."""
    from bitcellmargins.gate import evaluate
    rng = np.random.default_rng(1)
    base = dict(view="schematic", set="gate", corner="fs", temp=125.0, vdd=1.08, seed=1, status="ok")
    cell = pd.DataFrame([dict(base, bench="read_butterfly", sample=0, read_snm=0.150)]
                        + [dict(base, bench="read_butterfly", sample=k, read_snm=0.150 + 0.01 * rng.normal())
                           for k in range(1, 41)])
    hb = pd.DataFrame([dict(base, bench="hb_read_butterfly", sample=0, read_snm=0.028, hb_read_margin_rel=0.18)])
    ev = evaluate([cell, hb], "cells/sram6t/spec.yaml").set_index("name")
    assert ev.loc["read_snm", "result"] == "PASS"
    assert ev.loc["read_snm", "value"] == "150.0 mV"
    assert ev.loc["read_mu_sigma", "result"] == "PASS"
    # planted: the same low read from the nominal bench fails the row
    bad = evaluate([cell.assign(read_snm=np.where(cell["sample"] == 0, 0.028, cell.read_snm))],
                   "cells/sram6t/spec.yaml").set_index("name")
    assert bad.loc["read_snm", "result"] == "FAIL"
