"""Independent references shared by the tests."""
import numpy as np
from scipy import stats


def brute_force_square(fa, fb, lobe, n=300, vdd=1.2):
    """Largest square between y = fa(x) and x = fb(y) found by scanning squares.

    lobe 1: region y <= fa(x) and x >= fb(y) (upper-left lobe); lobe 2: the
    mirror region y >= fa(x) and x <= fb(y).  For each lower-left corner
    (x0, y0) of a grid the largest side s is found by bisection on the
    binding corner (both curves are decreasing).  Independent of the rotated
    coordinates used by butterfly_squares.
    """
    g = np.linspace(0, vdd, n)
    x0, y0 = np.meshgrid(g, g)
    x0, y0 = x0.ravel(), y0.ravel()
    if lobe == 1:
        ok = x0 >= fb(y0)           # bottom-left corner right of curve B

        def fits(s):                # top-right corner below curve A, inside the box
            return (y0 + s <= fa(x0 + s)) & (x0 + s <= vdd) & (y0 + s <= vdd)
    else:
        ok = y0 >= fa(x0)           # bottom-left corner above curve A

        def fits(s):                # top-right corner left of curve B
            return (x0 + s <= fb(y0 + s)) & (x0 + s <= vdd) & (y0 + s <= vdd)
    lo = np.zeros_like(x0)
    hi = np.full_like(x0, vdd)
    for _ in range(40):
        mid = (lo + hi) / 2
        f = fits(mid)
        lo = np.where(f, mid, lo)
        hi = np.where(f, hi, mid)
    s = np.where(ok & fits(0.0), lo, 0.0)
    return float(s.max())


def brute_force_write_gap(fa, fb, lobe, n=400, vdd=1.2):
    """Write margin of a successful write butterfly by brute force (no rotated coordinates).

    ``lobe`` is the overwritten state's lobe (1: upper-left, old state at x = 0,
    y = vdd; 2: its mirror).  After the write the curves leave one region R
    between them: the new state's lobe below the diagonal, joined to the side of
    the old state, which ends on the left edge x = 0 of the box.  The write
    margin is the side of the largest square that can travel inside R from the
    new state's largest square (the largest one with its lower-left corner below
    the diagonal) to the left edge: squares of side s are placed on a grid of
    lower-left corners, the placements that fit are labelled into connected sets
    (4-neighbour) and s is bisected on whether that square's set touches the edge.
    0 when none travels (a residual lobe closes R: a failed write).
    """
    from scipy import ndimage
    if lobe == 2:            # mirror image of lobe 1: swap the axes and the curves
        fa, fb = fb, fa
    g = np.linspace(0, vdd, n)
    x0, y0 = np.meshgrid(g, g)          # [iy, ix]

    def fits(s):
        # R (lobe 1 removed): above curve A, y >= fa(x), and left of curve B,
        # x <= fb(y); the binding corners of an axis-parallel square (both curves
        # decreasing) are the lower-left and the upper-right one (1 mV tolerance:
        # a simulated curve reaches its rail only to within nV)
        return (y0 >= fa(x0) - 1e-3) & (x0 + s <= fb(y0 + s) + 1e-3) & (x0 + s <= vdd) & (y0 + s <= vdd)

    lo, hi = np.zeros_like(x0), np.full_like(x0, vdd)
    for _ in range(30):                 # largest square at every placement
        mid = (lo + hi) / 2
        f = fits(mid)
        lo, hi = np.where(f, mid, lo), np.where(f, hi, mid)
    size = np.where(fits(0.0), lo, 0.0)
    below = np.where(y0 < x0, size, -1.0)
    iy, ix = np.unravel_index(np.argmax(below), below.shape)

    def travels(s):
        lab, _ = ndimage.label(fits(s))
        return lab[iy, ix] > 0 and bool(np.any(lab[:, 0] == lab[iy, ix]))

    lo, hi = 0.0, float(size[iy, ix])
    for _ in range(30):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if travels(mid) else (lo, mid)
    return lo


def rank_by_set(df):
    """[(set key, n, Spearman rho, p)] of read SNM vs VCELL-sweep RM over the MC samples
    of every (view, set, corner, temperature, VDD) set of a results table that ran both."""
    keys = ["view", "set", "corner", "temp", "vdd", "seed"]
    mc = df[(df["sample"] > 0) & (df.status == "ok")]
    both = (mc[mc.bench == "read_butterfly"][keys + ["read_snm"]]
            .merge(mc[mc.bench == "vcell_rm"][keys + ["vcell_rm"]], on=keys))
    out = []
    for k, g in both.groupby(keys[:-1]):
        rho, p = stats.spearmanr(g.read_snm, g.vcell_rm)
        out.append((k, len(g), float(rho), float(p)))
    return out
