"""High-sigma fail rates: importance sampling in the mismatch variables ngspice draws.

The mismatch variables
----------------------
In the kit's ``mos_<corner>_mismatch`` sections every ``sg13_lv_nmos``/``sg13_lv_pmos``
subcircuit instance draws four Gaussians with ``agauss(nominal, sigma, 1)``
(``sg13g2_moslv_mod_mismatch.lib``) for its PSP device ``N<subckt name>``:

=========  ==========  =====================================================
PSP param  nominal     sigma
=========  ==========  =====================================================
w          W           ``sg13g2_lv_<t>_dw_mm``
l          L           ``sg13g2_lv_<t>_dl_mm``
delvto     0           ``sg13g2_lv_<t>_delvto_mm / sqrt(m W L [um^2])``
factuo     1           ``sg13g2_lv_<t>_factuo_mm / sqrt(m W L [um^2])``
=========  ==========  =====================================================

(the ``*_mm`` constants are read in place from ``sg13g2_moslv_mismatch.lib``).  A
sample is a vector z of independent standard normals, one per (device, parameter);
the 6T cell has 6 x 4 = 24.  ``explicit_deck`` loads the nominal section
``mos_<corner>`` and sets every variable of every sample with
``alter @n.x1.<inst>.nsg13_lv_<t>[<param>] = <value>`` before the bench's own control
snippet (``benches/butterfly.ctl``); ngspice applies instance-parameter ``alter`` of
the OSDI PSP device before the next analysis (checked against the kit's own
``setseed``/``mc_source`` samples: identical curves to 1e-12 V, see
``tools/highsigma_validate.py``).

The estimator
-------------
``estimate`` is model-agnostic: ``g(Z) -> (n, k)`` returns k failure components
(for the read SNM: the two lobe squares); a sample fails when the smallest component
is below ``threshold``.  (i) For each component the most probable failure point
(MPFP, the minimum-norm point of ``g_j(z) = threshold``) is found with HL-RF
iterations on finite-difference gradients (FORM); (ii) samples are drawn from the
equal-weight mixture of unit normals centred on the MPFPs; (iii) P is the mean of
``1[fail] * phi(z)/q(z)``, its 95 % CI from the sample variance of those terms; the
sampling stops when the relative CI half-width reaches ``rel_ci`` or the budget is
spent.  Every simulation is counted (search included).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy import stats

from .benches import BENCHES, SampleError, parse_read
from .netlist import kit_dir, pdk_env

PARAMS = ("delvto", "factuo", "w", "l")


# ----------------------------------------------------------------------------- variables

def mismatch_constants(path=None):
    """The ``sg13g2_lv_*_mm`` constants of the kit (read in place)."""
    path = Path(path or kit_dir() / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    out = {}
    for ln in path.read_text().splitlines():
        m = re.match(r"^\s*\.param\s+(sg13g2_lv_\w+_mm)\s*=\s*([-+0-9.eE]+)", ln, re.I)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def _si(v):
    v = v.strip().lower()
    mult = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "f": 1e-15}
    if v and v[-1] in mult:
        return float(v[:-1]) * mult[v[-1]]
    return float(v)


@dataclass(frozen=True)
class Var:
    inst: str       # subcircuit instance in the cell, e.g. XMPDL
    kind: str       # nmos | pmos
    param: str      # delvto | factuo | w | l
    nominal: float
    sigma: float
    path: str       # ngspice device path of the PSP instance

    @property
    def name(self):
        return f"{self.inst}.{self.param}"


def mismatch_variables(cell_text, xname="x1", consts=None):
    """The mismatch variables of every sg13_lv_[np]mos instance of a cell subcircuit."""
    consts = consts or mismatch_constants()
    out = []
    for ln in cell_text.splitlines():
        tok = ln.split()
        if not tok or tok[0][:1].lower() != "x":
            continue
        model = [t for t in tok[1:] if "=" not in t]
        if not model or model[-1].lower() not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        kind = model[-1].lower()[-4:]
        kv = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        w, l = _si(kv.get("w", "0.35u")), _si(kv.get("l", "0.34u"))
        m = float(kv.get("m", "1"))
        area = m * w * l * 1e12
        c = lambda p: consts[f"sg13g2_lv_{kind}_{p}_mm"]  # noqa: E731
        path = f"n.{xname}.{tok[0]}.nsg13_lv_{kind}".lower()
        sig = {"delvto": c("delvto") / math.sqrt(area), "factuo": c("factuo") / math.sqrt(area),
               "w": c("dw"), "l": c("dl")}
        nom = {"delvto": 0.0, "factuo": 1.0, "w": w, "l": l}
        for p in PARAMS:
            out.append(Var(tok[0].upper(), kind, p, nom[p], sig[p], path))
    return out


def physical(vars_, z):
    """Physical values (n, nvar) of standard-normal samples z."""
    z = np.atleast_2d(z)
    return np.array([v.nominal for v in vars_]) + z * np.array([v.sigma for v in vars_])


# ----------------------------------------------------------------------------- simulator

@dataclass
class SnmSimulator:
    """Read SNM of the cell for explicit mismatch-variable vectors (standard normals).

    ``body``: the read-butterfly bench netlist with the cell (``bench_netlist``).
    ``g(Z)`` returns (n, len(fields)) metrics of ``benches.parse_read`` (default the two
    lobe squares read_snm_q1, read_snm_q0), NaN for a sample that did not simulate.  Samples are batched ``chunk`` per ngspice process
    and the processes run on a pool of ``workers``.
    """
    body: str
    vars: list
    corner: str = "tt"
    temp: float = 27.0
    vdd: float = 1.2
    dc_step: float = 0.005
    chunk: int = 100
    workers: int = 2
    workdir: str | None = None
    nsim: int = 0
    nerr: int = 0
    seconds: float = 0.0
    gmin: str = "1e-15"
    fields: tuple = ("read_snm_q1", "read_snm_q0")
    _plan: object = field(default=None, repr=False)

    def __post_init__(self):
        self._plan = SimpleNamespace(dc_step=self.dc_step,
                                     retention={"vdd_start": 0.5, "vdd_stop": 0.05, "resolution": 0.01})
        self.workdir = self.workdir or tempfile.mkdtemp(prefix="highsigma_")
        wd = Path(self.workdir)
        wd.mkdir(parents=True, exist_ok=True)
        src = kit_dir() / "libs.tech/ngspice/.spiceinit"
        (wd / ".spiceinit").write_text(src.read_text() + "\nset num_threads=1\n")

    def deck(self, values, outrel, mismatch_seeds=None):
        """A deck over rows of physical ``values``; or, with ``mismatch_seeds``, the kit's
        own Monte Carlo (``setseed``/``mc_source``) that also prints the drawn values."""
        ctl = BENCHES["read_butterfly"].control(outrel, self.vdd, self._plan, {"q0": 0.0})
        prm = dict(vdd=self.vdd, vcell=self.vdd, vbl=self.vdd, vblb=self.vdd, vgnd=0.0, q0=0.0)
        lib = f"mos_{self.corner}_mismatch" if mismatch_seeds is not None else f"mos_{self.corner}"
        loop = [".control", "set noaskquit", "set numdgt=15"]
        if mismatch_seeds is not None:
            for k, seed in enumerate(mismatch_seeds):
                loop += [f"let s = {k}", f"setseed {int(seed)}", "mc_source",
                         "print " + " ".join(f"@{v.path}[{v.param}]" for v in self.vars)]
                loop += ctl.splitlines()
        else:
            loop += explicit_samples(self.vars, values, ctl)
        loop += ["quit", ".endc"]
        return "\n".join([f"* highsigma read_butterfly {self.corner} {self.temp:g}C vdd={self.vdd:g}",
                          f".lib cornerMOSlv.lib {lib}", f".temp {self.temp:g}",
                          ".param " + " ".join(f"{k}={v:.6g}" for k, v in prm.items()),
                          f".options gmin={self.gmin}", self.body, *loop, ".end", ""])

    def _tasks(self, n, chunk):
        return [(i, min(i + chunk, n)) for i in range(0, n, chunk)]

    def g(self, z):
        z = np.atleast_2d(np.asarray(z, float))
        vals = physical(self.vars, z)
        t0 = time.time()
        out = run_chunks(self, vals, _run_chunk, (len(z), len(self.fields)))
        self.nsim += len(z)
        self.nerr += int(np.isnan(out).any(axis=1).sum())
        self.seconds += time.time() - t0
        return out

    def kit_mc(self, seeds):
        """The kit's own Monte Carlo for ``seeds``: (metrics (n, 2), drawn z (n, nvar))."""
        seeds = list(seeds)
        tasks = [(self, seeds[a:b], a) for a, b in self._tasks(len(seeds), self.chunk)]
        with ProcessPoolExecutor(max_workers=max(1, self.workers)) as ex:
            res = list(ex.map(_run_kit_chunk, tasks))
        g = np.full((len(seeds), len(self.fields)), np.nan)
        zz = np.full((len(seeds), len(self.vars)), np.nan)
        for a, r, v in res:
            g[a:a + len(r)] = r
            zz[a:a + len(r)] = v
        nom = np.array([v.nominal for v in self.vars])
        sig = np.array([v.sigma for v in self.vars])
        return g, (zz - nom) / sig


def explicit_samples(vars_, values, ctl):
    """Control lines of one sample per row of physical ``values``: the mismatch
    variables set by ``alter``, then the bench's control snippet ``ctl``."""
    loop = []
    for k, row in enumerate(values):
        loop.append(f"let s = {k}")
        loop += [f"alter @{v.path}[{v.param}] = {x:.15e}" for v, x in zip(vars_, row)]
        loop += ctl.splitlines()
    return loop


def run_chunks(sim, vals, runner, shape):
    """Rows of ``vals`` in chunks of ``sim.chunk`` (split over ``sim.workers``
    processes) through ``runner((sim, rows, first_index)) -> (first_index,
    results)``; returns an array of ``shape`` (NaN where a row gave nothing)."""
    n = len(vals)
    chunk = max(1, min(sim.chunk, -(-n // max(1, sim.workers))))
    tasks = [(sim, vals[a:a + chunk], a) for a in range(0, n, chunk)]
    out = np.full(shape, np.nan)
    if sim.workers > 1 and len(tasks) > 1:
        with ProcessPoolExecutor(max_workers=sim.workers) as ex:
            res = list(ex.map(runner, tasks))
    else:
        res = [runner(t) for t in tasks]
    for a, r in res:
        out[a:a + len(r)] = r
    return out


def _run_chunk(task):
    sim, vals, a = task
    d = Path(tempfile.mkdtemp(prefix="j", dir=sim.workdir))
    rel = os.path.relpath(d, sim.workdir)
    _, _, out = _run_deck_in(sim, d, sim.deck(vals, rel), len(vals))
    shutil.rmtree(d, ignore_errors=True)
    return a, out


def _run_deck_in(sim, d, text, n):
    (d / "deck.sp").write_text(text)
    try:
        r = subprocess.run(["ngspice", "-b", str(d / "deck.sp")], cwd=sim.workdir, env=pdk_env(),
                           capture_output=True, text=True, timeout=60 + 5 * n)
        stdout = r.stdout
    except subprocess.TimeoutExpired:
        stdout = ""
    out = np.full((n, len(sim.fields)), np.nan)
    cond = {"vdd": sim.vdd}
    for k in range(n):
        try:
            met, _ = parse_read(d, k, cond, "")
            out[k] = [met[f] for f in sim.fields]
        except (SampleError, ValueError, IndexError):
            pass
    return d, stdout, out


def _run_kit_chunk(task):
    sim, seeds, a = task
    d = Path(tempfile.mkdtemp(prefix="k", dir=sim.workdir))
    rel = os.path.relpath(d, sim.workdir)
    _, stdout, out = _run_deck_in(sim, d, sim.deck(None, rel, mismatch_seeds=seeds), len(seeds))
    vals = {}
    for m in re.finditer(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)", stdout, re.M):
        vals.setdefault((m.group(1), m.group(2)), []).append(float(m.group(3)))
    z = np.full((len(seeds), len(sim.vars)), np.nan)
    for j, v in enumerate(sim.vars):
        col = vals.get((v.path, v.param), [])
        z[:len(col), j] = col[:len(seeds)]
    shutil.rmtree(d, ignore_errors=True)
    return a, out, z


def read_snm_simulator(schematic=None, workdir=None, **kw):
    """An ``SnmSimulator`` for a cell schematic (default: the kit's 6T cell)."""
    from .benches import ROOT
    from .netlist import bench_netlist, cell_from_schematic
    wd = Path(workdir or tempfile.mkdtemp(prefix="highsigma_"))
    cell = cell_from_schematic(schematic or ROOT / "cells/sram6t/sram6t.sch", wd / "cell")
    body = bench_netlist(BENCHES["read_butterfly"].sch, cell, wd / "bench")
    return SnmSimulator(body=body, vars=mismatch_variables(cell.text), workdir=str(wd / "runs"), **kw)


# ----------------------------------------------------------------------------- estimator

@dataclass
class Result:
    p: float
    ci: tuple          # 95 % confidence interval
    rel_halfwidth: float
    n_search: int      # simulations spent finding the shifts
    n_is: int          # importance samples
    ess: float         # effective sample size of the failing weights (Kish)
    n_fail: int
    shifts: np.ndarray
    betas: np.ndarray  # norm of each shift
    seed: int
    history: list = field(default_factory=list)   # (n, p, lo, hi) after each batch

    @property
    def n_total(self):
        return self.n_search + self.n_is


def mpfp(g, dim, threshold, comp, u0=None, fd=0.25, iters=4, tol=0.02, nominal=None):
    """Most probable failure point of component ``comp`` by HL-RF on finite differences.

    Returns (u*, g-evaluations spent).  Each iteration evaluates g at u and at
    u + fd e_i (one batch of dim + 1 points).
    """
    u = np.zeros(dim) if u0 is None else np.array(u0, float)
    spent = 0
    beta_old = None
    for _ in range(iters):
        pts = np.vstack([u, u + fd * np.eye(dim)])
        v = g(pts)[:, comp]
        spent += len(pts)
        if not np.all(np.isfinite(v)):
            v = np.nan_to_num(v, nan=threshold - 1.0)
        gu = v[0] - threshold
        grad = (v[1:] - v[0]) / fd
        nrm2 = grad @ grad
        if nrm2 <= 0:
            break
        u = ((grad @ u - gu) / nrm2) * grad
        beta = np.linalg.norm(u)
        if beta_old is not None and abs(beta - beta_old) < tol * max(beta, 1):
            break
        beta_old = beta
    # refine the radius along the final direction (secant on g(r d) = threshold)
    d = u / max(np.linalg.norm(u), 1e-12)
    r = np.array([np.linalg.norm(u) * 0.97, np.linalg.norm(u) * 1.03])
    vv = g(np.outer(r, d))[:, comp] - threshold
    spent += 2
    if np.all(np.isfinite(vv)) and vv[0] != vv[1]:
        rs = r[0] - vv[0] * (r[1] - r[0]) / (vv[1] - vv[0])
        if 0.5 * r[0] < rs < 2 * r[1]:
            u = rs * d
    return u, spent


def limit_radius(g, d, threshold, comp, r0, factors=(0.7, 0.85, 1.0, 1.15, 1.3, 1.6, 2.0), points=3,
                 tol=0.01, max_rounds=6):
    """Radius r at which g(r d) crosses ``threshold`` along the unit direction ``d``
    (the limit state on the FORM direction, where a finite-difference HL-RF on a
    quantised margin stops short of it).  One batch at r0 x ``factors`` brackets
    the crossing; each further round evaluates ``points`` radii inside the
    bracket, until its width is below ``tol`` x r.  A non-finite value counts as
    a failure.  Returns (r, evaluations, table of (r, g))."""
    d = np.asarray(d, float) / max(np.linalg.norm(d), 1e-12)
    seen = {}

    def ev(rs):
        rs = [float(r) for r in rs if float(r) not in seen]
        if rs:
            v = np.asarray(g(np.outer(rs, d)), float)[:, comp]
            seen.update(zip(rs, np.nan_to_num(v, nan=threshold - 1.0)))

    def bracket():
        rs = sorted(seen)
        ok = [r for r in rs if seen[r] >= threshold]
        bad = [r for r in rs if seen[r] < threshold]
        return (max([0.0] + [r for r in ok if not bad or r < min(bad)]), min(bad) if bad else None)

    ev([r0 * f for f in factors])
    lo, hi = bracket()
    rounds = 0
    while hi is None and rounds < max_rounds:        # no failure yet: go further out
        ev([max(seen) * f for f in (1.3, 1.7, 2.2)])
        lo, hi = bracket()
        rounds += 1
    if hi is None:
        return float("inf"), len(seen), sorted(seen.items())
    rounds = 0
    while hi - lo > tol * hi and rounds < max_rounds:
        ev(np.linspace(lo, hi, points + 2)[1:-1])
        lo, hi = bracket()
        rounds += 1
    # linear interpolation of g inside the final bracket
    glo, ghi = seen.get(lo, None), seen[hi]
    r = hi if glo is None or glo == ghi else lo + (glo - threshold) * (hi - lo) / (glo - ghi)
    return float(r), len(seen), sorted(seen.items())


def mixture_log_weights(z, shifts):
    """log(phi(z) / q(z)) for the equal mixture of N(shift_j, I)."""
    a = z @ shifts.T - 0.5 * np.sum(shifts ** 2, axis=1)[None, :]
    return -(np.logaddexp.reduce(a, axis=1) - math.log(len(shifts)))


def is_estimate(ind, logw, conf=0.95):
    """P, CI, relative half-width and Kish ESS from indicators and log-weights."""
    n = len(ind)
    terms = np.where(ind, np.exp(logw), 0.0)
    p = terms.mean()
    se = terms.std(ddof=1) / math.sqrt(n) if n > 1 else np.inf
    zq = stats.norm.isf((1 - conf) / 2)
    wf = terms[ind]
    ess = (wf.sum() ** 2 / (wf ** 2).sum()) if wf.size else 0.0
    rel = zq * se / p if p > 0 else np.inf
    return p, (max(p - zq * se, 0.0), p + zq * se), rel, ess


def estimate(g, dim, threshold, comps=(0,), seed=1, rel_ci=0.2, max_sims=10_000, batch=500,
             min_is=1000, shifts=None, fd=0.25, iters=4):
    """P(min_j g_j(z) < threshold), z ~ N(0, I_dim), by mixture mean-shift IS.

    ``g(Z)`` maps (n, dim) standard normals to (n, k) component values.  Sampling
    stops when the 95 % CI half-width is below ``rel_ci`` x P (after at least
    ``min_is`` samples) or when ``max_sims`` simulations (search included) are spent.
    """
    rng = np.random.default_rng(seed)
    n_search = 0
    if shifts is None:
        us = []
        for c in comps:
            u, k = mpfp(g, dim, threshold, c, fd=fd, iters=iters)
            us.append(u)
            n_search += k
        shifts = np.array(us)
    shifts = np.atleast_2d(shifts)
    inds, logws, hist = [], [], []
    n_is = 0
    while n_search + n_is < max_sims:
        m = min(batch, max_sims - n_search - n_is)
        j = rng.integers(len(shifts), size=m)
        z = rng.standard_normal((m, dim)) + shifts[j]
        v = np.asarray(g(z), float).reshape(m, -1)
        # a sample that did not simulate counts as a failure (conservative)
        fail = np.any(np.nan_to_num(v, nan=-np.inf) < threshold, axis=1)
        inds.append(fail)
        logws.append(mixture_log_weights(z, shifts))
        n_is += m
        p, ci, rel, ess = is_estimate(np.concatenate(inds), np.concatenate(logws))
        hist.append((n_search + n_is, p, ci[0], ci[1]))
        if n_is >= min_is and rel <= rel_ci:
            break
    ind, lw = np.concatenate(inds), np.concatenate(logws)
    p, ci, rel, ess = is_estimate(ind, lw)
    return Result(p, ci, rel, n_search, n_is, ess, int(ind.sum()), shifts,
                  np.linalg.norm(shifts, axis=1), seed, hist)


def brute_force(g, dim, threshold, n, seed=1, batch=2000):
    """Plain Monte Carlo: (fails, n, values (n, k))."""
    rng = np.random.default_rng(seed)
    vals = []
    for a in range(0, n, batch):
        m = min(batch, n - a)
        vals.append(np.asarray(g(rng.standard_normal((m, dim))), float).reshape(m, -1))
    v = np.vstack(vals)
    fail = np.any(np.nan_to_num(v, nan=-np.inf) < threshold, axis=1)
    return int(fail.sum()), n, v


def clopper_pearson(k, n, conf=0.95):
    a = 1 - conf
    lo = stats.beta.ppf(a / 2, k, n - k + 1) if k > 0 else 0.0
    hi = stats.beta.ppf(1 - a / 2, k + 1, n - k) if k < n else 1.0
    return float(lo), float(hi)
