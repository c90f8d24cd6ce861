"""Metric functions against independent references (no simulator)."""
import numpy as np
import pytest
import sympy as sp

from bitcellmargins import metrics as m

from refs import brute_force_square, brute_force_write_gap

VDD = 1.2
X = sp.symbols("x")


def inverter(gain, vm, top=VDD, bottom=0.0):
    """Analytic inverter VTC written in sympy: a tanh between bottom and top."""
    expr = bottom + (top - bottom) / 2 * (1 - sp.tanh(gain * (X - vm)))
    return sp.lambdify(X, expr, "numpy")


CASES = [  # (gain_a, vm_a, gain_b, vm_b, top_a, bottom_a)
    (8, 0.60, 8, 0.60, VDD, 0.0),      # symmetric
    (20, 0.60, 20, 0.60, VDD, 0.0),    # high gain
    (4, 0.55, 6, 0.62, VDD, 0.0),      # low gain, asymmetric
    (10, 0.45, 10, 0.70, VDD, 0.0),    # strong asymmetry
    (10, 0.60, 10, 0.60, VDD, 0.25),   # read-like: the '0' level lifted
    (12, 0.30, 12, 0.85, VDD, 0.20),   # small lobe
    (14, 0.18, 14, 0.97, VDD, 0.38),   # nearly closed lobe (~50 mV)
]


@pytest.mark.parametrize("ga,va,gb,vb,top,bot", CASES)
def test_squares_match_brute_force(ga, va, gb, vb, top, bot):
    fa = inverter(ga, va, top, bot)
    fb = inverter(gb, vb)
    v = np.linspace(0, VDD, 601)
    s1, s2 = m.butterfly_squares(v, fa(v), fb(v))
    b1 = brute_force_square(fa, fb, 1)
    b2 = brute_force_square(fa, fb, 2)
    # tolerance: the brute-force grid pitch (4 mV) plus the 2 mV input grid
    assert s1 == pytest.approx(b1, abs=6e-3)
    assert s2 == pytest.approx(b2, abs=6e-3)
    assert min(s1, s2) > 0


def test_nearly_closed_lobe_is_small_but_positive():
    fa = inverter(14, 0.18, VDD, 0.38)
    fb = inverter(14, 0.97)
    v = np.linspace(0, VDD, 601)
    s1, s2 = m.butterfly_squares(v, fa(v), fb(v))
    assert 0.03 < min(s1, s2) < 0.07


WRITE_CASES = [  # (weakened inverter A: gain, vm, top), (inverter B: gain, vm, bottom)
    ((10, 0.60, 0.25), (10, 0.60, 0.0)),    # symmetric cell, waist below the diagonal
    ((6, 0.50, 0.20), (8, 0.65, 0.0)),
    ((12, 0.70, 0.35), (12, 0.55, 0.0)),    # nearly failing write (~190 mV)
    ((10, 0.60, 0.30), (10, 0.60, 0.15)),   # read-disturbed other side
]


@pytest.mark.parametrize("a,b", WRITE_CASES)
def test_write_butterfly_removed_lobe_is_negative_gap(a, b):
    """WNM = the largest square that passes the waist of the write lobe.

    Reference: brute force on the analytic curves (squares moved on a grid from
    the new state's lobe to the old state's side, no rotated coordinates).  The
    old diagonal split read the gap at y = x, up to 21 mV above the waist
    (first case: 350 vs 329 mV)."""
    fa = inverter(a[0], a[1], a[2], 0.0)    # inverter A cannot drive above a[2]: Q=1 lobe gone
    fb = inverter(b[0], b[1], VDD, b[2])
    v = np.linspace(0, VDD, 601)
    s1, s2 = m.butterfly_squares(v, fa(v), fb(v))
    assert brute_force_square(fa, fb, 1) < 5e-3   # no square fits on that side
    assert s1 < 0 and s2 > 0
    # tolerance: the 3 mV brute-force grid plus its 1 mV rail tolerance
    assert -s1 == pytest.approx(brute_force_write_gap(fa, fb, 1), abs=4e-3)
    # the mirror write (lobe 2 removed) gives the same margin
    assert -m.butterfly_squares(v, fb(v), fa(v))[1] == pytest.approx(-s1, abs=1e-9)
    # WNM convention: positive when the write succeeds
    assert m.wnm(v, fa(v), fb(v), lobe=1) == pytest.approx(-s1)


def test_failed_write_gives_negative_wnm():
    # the weakened side still reaches 0.9 V: a residual lobe -> write fails
    fa = inverter(10, 0.6, 0.9, 0.0)
    fb = inverter(10, 0.6)
    v = np.linspace(0, VDD, 601)
    assert m.wnm(v, fa(v), fb(v), lobe=1) < 0


def test_ncurve_metrics_on_cubic():
    # i(v) = k (v - a)(v - b)(v - c) with known roots; SVNM = b - a, WTV = c - b
    a, b, c, k = 0.1, 0.55, 1.15, -2e-4
    v = np.linspace(0, 1.2, 1201)
    i = k * (v - a) * (v - b) * (v - c)
    r = m.ncurve_metrics(v, i)
    assert r["svnm"] == pytest.approx(b - a, abs=1e-3)
    assert r["wtv"] == pytest.approx(c - b, abs=1e-3)
    vv = np.linspace(a, b, 10001)
    assert r["sinm"] == pytest.approx(np.max(np.abs(k * (vv - a) * (vv - b) * (vv - c))), rel=1e-3)


def test_step_collapse_and_flip():
    x = np.linspace(1.2, -0.3, 301)
    i = np.where(x > 0.4, 40e-6 * (0.5 + x / 2.4), 1e-9)   # slow decline, then a jump at 0.4 V
    assert m.step_collapse(x, i) == pytest.approx(0.4, abs=0.005)
    assert np.isnan(m.step_collapse(x, 40e-6 * (0.5 + x / 2.4)))   # a smooth decline is no flip
    q = np.where(x > 0.4, 0.1, 1.1)
    assert m.first_flip(x, q, 1.2 - q) == pytest.approx(0.4, abs=0.005)


def test_retention_voltage():
    vdd = np.arange(0.05, 0.61, 0.01)
    snm = np.where(vdd >= 0.12, 0.3 * (vdd - 0.11), -0.001)
    assert m.retention_voltage(vdd, snm, 0.01) == pytest.approx(0.12)


def test_trip_voltage():
    fa = inverter(10, 0.55)
    v = np.linspace(0, VDD, 1201)
    assert m.trip_voltage(v, fa(v)) == pytest.approx(0.575, abs=0.03)
    # exact: solve fa(x) = x
    xs = sp.nsolve(0.6 * (1 - sp.tanh(10 * (X - 0.55))) - X, X, 0.57)
    assert m.trip_voltage(v, fa(v)) == pytest.approx(float(xs), abs=1e-3)
