"""Margin metrics as pure functions on arrays (no simulator needed).

Conventions
-----------
A butterfly is two inverter transfer curves sampled on one input grid ``vin``:
inverter A maps vin -> vout_a, inverter B maps vin -> vout_b.  In the plane
(x, y) curve A is drawn as y = vout_a(x) and curve B mirrored, x = vout_b(y).

Squares are measured along the 45-degree lines y = x + c (Seevinck's rotated
coordinates): on each such line the signed horizontal distance
D(c) = x_B(c) - x_A(c) between the two curves is the side of the square whose
opposite corners sit on the two curves.  Lobe 1 lies above the diagonal
(upper-left, stable point x=0, y=VDD), lobe 2 below it.  In lobe 1 curve B is
to the left of curve A; the lobe's square side is max(-D)... see `_signed_gap`.
A side is positive when a square fits inside the lobe and negative (minus the
narrowest gap between the curves on that side) when the lobe is gone.
"""
from __future__ import annotations

import numpy as np

__all__ = [
    "butterfly_squares", "snm", "wnm", "ncurve_metrics", "crossing",
    "collapse_point", "first_flip", "retention_voltage",
]


def _x_on_line_curve_a(vin, vout, c):
    """x where curve y = vout(x) meets the line y = x + c.

    g(x) = vout(x) - x - c is strictly decreasing for a non-increasing VTC,
    so the root is unique; linear interpolation on the sampled grid.
    """
    return _root_decreasing(vin, vout - vin, c)


def _root_decreasing(grid, f, c):
    """Root of f(x) - c for each level in ``c`` (f strictly decreasing along
    grid), linearly interpolated.  Levels with no sign change give NaN (the
    line misses the curve inside the drawn box).

    The first grid point with f - c <= 0 is found by bisection (searchsorted)
    rather than on a len(c) x len(grid) matrix: this runs twice per butterfly
    on 2001 lines, and the matrix with a Python loop over its rows was most of
    a Monte Carlo sample's parse time (12 ms of it per butterfly at 121 points)."""
    n = len(f)
    # f strictly decreasing: -f increasing; first j with f[j] <= c (sign of f - c is exact)
    idx = np.searchsorted(-f, -c, side="left")
    out = np.full(len(c), np.nan)
    r = np.nonzero((idx > 0) & (idx < n))[0]
    i = idx[r]
    g0, g1 = f[i - 1] - c[r], f[i] - c[r]
    den = g0 - g1
    safe = np.where(den != 0, den, 1.0)
    t = np.where(den != 0, g0 / safe, 0.0)
    out[r] = grid[i - 1] + t * (grid[i] - grid[i - 1])
    return out


def _signed_gap(vin, vout_a, vout_b, c):
    """D(c) = x_A(c) - x_B(c) along the lines y = x + c."""
    xa = _x_on_line_curve_a(vin, vout_a, c)
    # curve B: x = vout_b(y); on y = x + c  ->  h(y) = vout_b(y) - y + c = 0,
    # h decreasing in y; x = y - c.
    yb = _root_decreasing(vin, vout_b - vin, -c)
    xb = yb - c
    return xa - xb


def butterfly_squares(vin, vout_a, vout_b, n_lines: int = 2001):
    """Sides of the largest squares in the two lobes of a butterfly.

    Parameters
    ----------
    vin : increasing input grid (V)
    vout_a, vout_b : outputs of inverters A and B on that grid (V), both
        non-increasing (a VTC).

    Returns
    -------
    (side_1, side_2): side of the largest square in the upper-left lobe
    (curve A high, i.e. node driven by A at '1') and in the lower-right lobe.
    A side is <= 0 when the curves leave no room for a square on that side;
    its magnitude is then the narrowest gap between the curves on that side
    (the square a write margin measures).
    """
    vin = np.asarray(vin, float)
    a = np.asarray(vout_a, float)
    b = np.asarray(vout_b, float)
    if vin.ndim != 1 or a.shape != vin.shape or b.shape != vin.shape:
        raise ValueError("vin, vout_a and vout_b must be 1-D arrays of one length")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("vin must be strictly increasing")
    # enforce monotone curves (simulated VTCs can wiggle by nV)
    a = np.minimum.accumulate(a)
    b = np.minimum.accumulate(b)
    span = vin[-1] - vin[0]
    c = np.linspace(-span, span, n_lines)
    d = _signed_gap(vin, a, b, c)
    # In lobe 1 (c > c_mid) curve A lies right of curve B: D > 0 inside a lobe.
    # Split the two lobes at the middle crossing (metastable point) if the
    # curves cross three times, else at the diagonal c = 0.
    s = np.sign(np.nan_to_num(d))
    zc = np.nonzero(s[:-1] * s[1:] < 0)[0]
    c_mid = 0.0
    if len(zc) >= 3:
        k = zc[len(zc) // 2]
        c_mid = c[k] - d[k] * (c[k + 1] - c[k]) / (d[k + 1] - d[k])
    ok = np.isfinite(d)
    if len(zc) < 3 and ok.any():
        c_mid = _waist(c, d, ok)
    up = ok & (c >= c_mid)
    lo = ok & (c <= c_mid)
    if not up.any() or not lo.any():
        raise ValueError("butterfly curves do not span both sides of the diagonal")
    side_1 = float(np.max(d[up]))
    side_2 = float(np.max(-d[lo]))
    return side_1, side_2


def _waist(c, d, ok):
    """Split line of a butterfly with one lobe left (a write): its waist.

    The lobe that is left (sign of D at its largest |D|) has its square on its
    own side of the diagonal; towards the removed lobe's side the gap between
    the curves narrows to a waist and may widen again into the corner where the
    old state was.  The split is the narrowest gap between the lobe's largest
    square and the end of the curves on the removed side (the analogue of the
    metastable crossing that splits a bistable butterfly), so the removed lobe's
    side is minus the largest square that passes the waist.  The diagonal split
    missed a waist below the diagonal (up to 20 mV optimistic at fs).
    """
    cc, dd = c[ok], d[ok]
    left_is_lobe2 = dd[np.argmax(np.abs(dd))] < 0
    g = -dd if left_is_lobe2 else dd            # > 0 inside the lobe that is left
    own = cc <= 0 if left_is_lobe2 else cc >= 0
    if not own.any():
        return 0.0
    kp = np.flatnonzero(own)[np.argmax(g[own])]
    rest = np.arange(kp, len(cc)) if left_is_lobe2 else np.arange(0, kp + 1)
    kw = rest[np.argmin(g[rest])]
    span = g[min(kp, kw):max(kp, kw) + 1]
    if g[kp] <= 0 or np.any(span <= 0):
        return 0.0      # no lobe left, or the curves cross on the way: bistable-like, diagonal
    return float(cc[kw])


def snm(vin, vout_a, vout_b) -> float:
    """Static noise margin: the smaller lobe square (hold or read)."""
    return min(butterfly_squares(vin, vout_a, vout_b))


def wnm(vin, vout_a, vout_b, lobe: int) -> float:
    """Write noise margin of one write butterfly.

    ``lobe`` (1 or 2) is the lobe of the state being overwritten.  When the
    write succeeds that lobe is gone and the margin is the narrowest gap
    between the curves on its side (positive); a residual lobe (failed write)
    gives minus its square.
    """
    sides = butterfly_squares(vin, vout_a, vout_b)
    return -sides[lobe - 1]


def crossing(x, y, level=0.0, direction=0):
    """All x where y crosses ``level`` (linear interpolation).

    direction > 0: rising only, < 0: falling only, 0: both.
    """
    x = np.asarray(x, float)
    y = np.asarray(y, float) - level
    s0, s1 = y[:-1], y[1:]
    if direction > 0:
        m = (s0 < 0) & (s1 >= 0)
    elif direction < 0:
        m = (s0 > 0) & (s1 <= 0)
    else:
        m = ((s0 < 0) & (s1 >= 0)) | ((s0 > 0) & (s1 <= 0))
    i = np.nonzero(m)[0]
    t = s0[i] / (s0[i] - s1[i])
    return x[i] + t * (x[i + 1] - x[i])


def ncurve_metrics(v, i):
    """N-curve metrics (Grossar et al., JSSC 2006).

    ``v`` is the forced storage-node voltage (increasing from 0), ``i`` the
    current the source injects into the node.  With the node at '0' initially
    the curve starts at 0, goes positive... The three zero crossings A < B < C
    are the stable '0', the trip point and the stable '1'.

    SVNM = V_B - V_A, SINM = max current between A and B,
    WTV = V_C - V_B, WTI = -(min current between B and C) (write-trip current,
    positive: the current needed to write).
    Returns dict with keys svnm, sinm, wtv, wti, v_a, v_b, v_c (NaN where the
    curve has fewer than three crossings: a monostable cell).
    """
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    z = crossing(v, i)
    out = dict(svnm=np.nan, sinm=np.nan, wtv=np.nan, wti=np.nan,
               v_a=np.nan, v_b=np.nan, v_c=np.nan)
    if len(z) < 3:
        return out
    va, vb, vc = z[0], z[len(z) // 2], z[-1]
    ab = (v >= va) & (v <= vb)
    bc = (v >= vb) & (v <= vc)
    out.update(v_a=va, v_b=vb, v_c=vc, svnm=vb - va, wtv=vc - vb,
               sinm=float(np.max(np.abs(i[ab]))) if ab.any() else np.nan,
               wti=float(np.max(np.abs(i[bc]))) if bc.any() else np.nan)
    return out


def collapse_point(x, y, frac=0.5):
    """x where |y| first falls below ``frac`` of its starting magnitude.

    Used for the Berkeley bitline-current margins: the current on the '0'
    side collapses when the cell flips.  ``x`` is the swept voltage in sweep
    order (it may decrease).  Returns NaN when no collapse happens.
    """
    x = np.asarray(x, float)
    y = np.abs(np.asarray(y, float))
    ref = y[0]
    if ref <= 0:
        return np.nan
    below = np.nonzero(y < frac * ref)[0]
    if len(below) == 0:
        return np.nan
    k = below[0]
    if k == 0:
        return float(x[0])
    y0, y1 = y[k - 1] - frac * ref, y[k] - frac * ref
    t = y0 / (y0 - y1)
    return float(x[k - 1] + t * (x[k] - x[k - 1]))


def first_flip(x, q, qb):
    """x (sweep order) where the stored state first inverts (q - qb changes sign)."""
    x = np.asarray(x, float)
    d = np.asarray(q, float) - np.asarray(qb, float)
    s = np.sign(d)
    k = np.nonzero(s[1:] * s[0] < 0)[0]
    if len(k) == 0:
        return np.nan
    k = k[0]
    t = d[k] / (d[k] - d[k + 1])
    return float(x[k] + t * (x[k + 1] - x[k]))


def separation_collapse(x, q, qb, tol=1e-3):
    """x (sweep order) where the stored nodes first come within ``tol`` of each other
    (a DC sweep that lands on the metastable point q = qb has lost the state without
    the nodes crossing); NaN if they never do."""
    d = np.abs(np.asarray(q, float) - np.asarray(qb, float))
    k = np.nonzero(d < tol)[0]
    return float(np.asarray(x, float)[k[0]]) if len(k) else np.nan


def retention_voltage(vdd, hold_snm, resolution):
    """Data retention voltage: the lowest grid point at which the hold SNM is > 0
    and stays > 0 at every grid point above it.

    If the SNM is positive at every point the answer is an upper bound at the
    lowest point.  A cell that does not hold at the top of the grid gets the top
    plus one ``resolution`` step (a lower bound above the grid, never NaN: a NaN
    would drop out of the spec's worst case).
    """
    vdd = np.asarray(vdd, float)
    s = np.asarray(hold_snm, float)
    order = np.argsort(vdd)
    vdd, s = vdd[order], s[order]
    ok = s > 0
    if not ok[-1]:
        return float(vdd[-1] + resolution)
    k = len(ok) - 1
    while k > 0 and ok[k - 1]:
        k -= 1
    return float(vdd[k])


def step_collapse(x, i, min_drop=0.2, window=1):
    """Sweep value at which a current collapses in one step (a cell flip).

    In a DC continuation sweep the flip of a bistable cell is a discontinuity:
    the current of the bit line on the '0' side drops in a single step, while
    the slow decline before it spreads over many steps.  Returns the midpoint
    of the step with the largest drop of |i| if that drop exceeds ``min_drop``
    of the largest |i| in the sweep, else NaN (no flip in the sweep range).
    ``window`` > 1 looks for the drop over that many steps (a cell that is no
    longer bistable at a low supply loses its current over a few steps).
    """
    x = np.asarray(x, float)
    a = np.abs(np.asarray(i, float))
    w = int(window)
    if len(a) < w + 1 or a.max() <= 0:
        return np.nan
    drop = (a[:-w] - a[w:]) / a.max()
    k = int(np.argmax(drop))
    if drop[k] < min_drop:
        return np.nan
    return float(0.5 * (x[k] + x[k + w]))


def trip_voltage(vin, vout):
    """Switching threshold of an inverter: where vout(vin) = vin."""
    z = crossing(vin, np.asarray(vout, float) - np.asarray(vin, float))
    return float(z[0]) if len(z) else np.nan
