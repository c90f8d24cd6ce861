"""High-sigma estimator: exact analytic limit states (no simulator) and the explicit
mismatch-variable mechanism in ngspice (one tiny run)."""
import shutil
import subprocess

import numpy as np
import pytest
from scipy import stats

from bitcellmargins import highsigma as hs

DIM = 24


def _dirs(seed):
    rng = np.random.default_rng(seed)
    a = rng.standard_normal(DIM)
    a /= np.linalg.norm(a)
    b = rng.standard_normal(DIM)
    b -= (b @ a) * a
    b /= np.linalg.norm(b)
    return a, b


@pytest.mark.parametrize("beta", [3.7, 6.1])
def test_linear_one_mode(beta):
    a, _ = _dirs(1)
    calls = []

    def g(z):
        calls.append(len(z))
        return (beta - z @ a)[:, None]
    r = hs.estimate(g, DIM, 0.0, comps=(0,), seed=7, rel_ci=0.2, max_sims=10_000)
    exact = stats.norm.sf(beta)
    assert r.ci[0] <= exact <= r.ci[1]
    assert r.rel_halfwidth <= 0.2
    assert r.n_total == sum(calls) <= 10_000
    assert abs(r.betas[0] - beta) < 1e-6          # linear: FORM finds the exact MPFP


@pytest.mark.parametrize("beta", [3.7, 6.1])
def test_linear_two_modes(beta):
    """Two failure regions (like the two lobes of a read butterfly): mixture IS."""
    a, b = _dirs(2)

    def g(z):
        return np.column_stack([beta - z @ a, beta + 0.5 - z @ b])
    r = hs.estimate(g, DIM, 0.0, comps=(0, 1), seed=11, rel_ci=0.2, max_sims=10_000)
    exact = 1 - stats.norm.cdf(beta) * stats.norm.cdf(beta + 0.5)   # orthogonal directions
    # within the 99 % CI (the sequential stop makes the 95 % CI cover ~90 % of runs here)
    assert abs(r.p - exact) <= 2.576 / 1.96 * (r.ci[1] - r.p)
    assert r.rel_halfwidth <= 0.2


def test_coverage_of_ci():
    """The 95 % CI covers the exact answer in about 95 % of independent runs."""
    a, _ = _dirs(3)
    beta = 6.1

    def g(z):
        return (beta - z @ a)[:, None]
    u = beta * a
    exact = stats.norm.sf(beta)
    hits = 0
    for s in range(200):
        r = hs.estimate(g, DIM, 0.0, seed=s, shifts=u[None], min_is=400, batch=400, rel_ci=1.0)
        hits += r.ci[0] <= exact <= r.ci[1]
    assert 0.88 <= hits / 200 <= 0.99


def test_quadratic_limit_state():
    """Curved boundary: g = beta - z1 + k (z2^2 - 1)/2; reference by 1-D quadrature."""
    beta, k = 4.5, 0.1

    def g(z):
        return (beta - z[:, 0] + 0.5 * k * (z[:, 1] ** 2 - 1))[:, None]
    x = np.linspace(-12, 12, 200_001)
    exact = np.trapezoid(stats.norm.pdf(x) * stats.norm.sf(beta + 0.5 * k * (x ** 2 - 1)), x)
    r = hs.estimate(g, DIM, 0.0, seed=5, rel_ci=0.1, max_sims=10_000)
    assert r.ci[0] <= exact <= r.ci[1]


def test_variables_of_the_cell():
    text = "\n".join(["XMPDL Q QB VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
                      "XMPUL Q QB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1"])
    c = {"sg13g2_lv_nmos_delvto_mm": 0.0039, "sg13g2_lv_nmos_factuo_mm": 0.005,
         "sg13g2_lv_nmos_dw_mm": 4e-9, "sg13g2_lv_nmos_dl_mm": 2e-9,
         "sg13g2_lv_pmos_delvto_mm": 0.0022, "sg13g2_lv_pmos_factuo_mm": 0.0033,
         "sg13g2_lv_pmos_dw_mm": 4e-9, "sg13g2_lv_pmos_dl_mm": 2e-9}
    v = hs.mismatch_variables(text, consts=c)
    assert [x.name for x in v][:4] == ["XMPDL.delvto", "XMPDL.factuo", "XMPDL.w", "XMPDL.l"]
    assert v[0].path == "n.x1.xmpdl.nsg13_lv_nmos"
    assert v[0].sigma == pytest.approx(0.0039 / np.sqrt(0.3 * 0.13))
    assert v[5].sigma == pytest.approx(0.0033 / np.sqrt(0.15 * 0.13))
    assert hs.physical(v, np.zeros(8))[0, 2] == pytest.approx(0.3e-6)


@pytest.mark.sim
def test_explicit_variables_in_ngspice(tmp_path):
    """All-zero variables = the kit's nominal deck; +3 sigma delvto on XMPDL raises Vread0(Q)."""
    from bitcellmargins.benches import BENCHES, parse_read
    from bitcellmargins.simulate import Job, deck
    from types import SimpleNamespace
    sim = hs.read_snm_simulator(workdir=tmp_path, workers=1,
                                fields=("read_snm_q1", "read_snm_q0", "vread0_l", "vread0_r"))
    k = [v.name for v in sim.vars].index("XMPDL.delvto")
    z = np.zeros((2, len(sim.vars)))
    z[1, k] = 3.0
    v = sim.g(z)
    # the kit's own nominal deck (seed 0, section mos_tt), run as the kit's runner does
    plan = SimpleNamespace(dc_step=0.005, retention={"vdd_start": 0.5, "vdd_stop": 0.05, "resolution": 0.01})
    job = Job("read_butterfly", "", "t", "tt", 27.0, 1.2, (0,))
    jd = tmp_path / "kit"
    jd.mkdir()
    (jd / "deck.sp").write_text(deck(job, sim.body, plan, "kit"))
    shutil.copy(tmp_path / "runs/.spiceinit", tmp_path / ".spiceinit")
    subprocess.run(["ngspice", "-b", str(jd / "deck.sp")], cwd=tmp_path,
                   env=hs.pdk_env(), capture_output=True, timeout=120, check=True)
    met, _ = parse_read(jd, 0, {"vdd": 1.2}, "")
    nominal = min(met["read_snm_q1"], met["read_snm_q0"])
    assert abs(min(v[0, 0], v[0, 1]) - nominal) < 1e-6
    assert abs(v[0, 2] - met["vread0_l"]) < 1e-6
    assert v[1, 2] > v[0, 2] + 0.005          # weaker pull-down: higher read-0 level at Q
    assert v[1, 1] < v[0, 1]                  # and a smaller Q=0 lobe


@pytest.mark.parametrize("beta", [3.0, 8.7])
def test_limit_radius_on_a_quantised_margin(beta):
    """The radius of the limit state along a direction, on a margin quantised as the
    bisected dynamic read margin is (10 mV steps): within the quantisation of the
    exact crossing, from a start 30 % short of it (HL-RF on finite differences)."""
    a, _ = _dirs(3)
    slope = 0.1                                   # V per sigma along a

    def g(z):
        m = slope * (beta - z @ a)
        return np.column_stack([np.floor(m / 0.01) * 0.01, np.full(len(z), np.nan)])
    r, n, table = hs.limit_radius(g, a, 0.0, 0, 0.7 * beta)
    assert abs(r - beta) <= 0.01 / slope + 0.01 * beta
    assert n <= 7 + 6 * 3
    # a start past the crossing brackets it from the other side
    r2, _, _ = hs.limit_radius(g, a, 0.0, 0, 1.8 * beta)
    assert abs(r2 - beta) <= 0.01 / slope + 0.01 * beta
