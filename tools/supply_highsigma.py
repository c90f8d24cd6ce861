#!/usr/bin/env python3
"""High-sigma supply statement (issue 10): mean-shift importance sampling of
P(a read upsets under 100 mV VDD ripple + 50 mV VGND bounce), DC-like case,
at the read-worst condition (fs 125 C 1.08 V), bitcellmargins.supply_highsigma.

1. most probable failure point of the bisected dynamic read margin (extra VDD
   offset tolerated, 10 mV resolution) by HL-RF on finite differences (step
   --fd sigma: wide enough that the 10 mV quantisation does not set the
   gradient), then the limit state on that direction by a radial bracket and
   bisection (highsigma.limit_radius): HL-RF alone stopped 77 mV short of it;
2. mixture importance sampling around it and its mirror (the other stored
   value), verdict at the spec amplitude only, until the 95 % CI half-width is
   below 30 % of P or the budget is spent.

Writes cells/sram6t/reports/supply_highsigma.md and .csv (read by make supply's
report).   .venv/bin/python tools/supply_highsigma.py [--workers 2]
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy import stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from bitcellmargins import highsigma as hs  # noqa: E402
from bitcellmargins.statistics import required_sigma  # noqa: E402
from bitcellmargins.supply import DC_CASE  # noqa: E402
from bitcellmargins.supply_highsigma import supply_simulator  # noqa: E402

OUT = ROOT / "cells/sram6t/reports/supply_highsigma.md"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--corner", default="fs")
    ap.add_argument("--temp", type=float, default=125.0)
    ap.add_argument("--vdd", type=float, default=1.08)
    ap.add_argument("--iters", type=int, default=3)
    ap.add_argument("--fd", type=float, default=1.0, help="finite-difference step of HL-RF (sigma)")
    ap.add_argument("--max-sims", type=int, default=1200, help="importance samples (each: both stored values)")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    t0 = time.time()
    work = ROOT / "build/supply_highsigma"
    sim = supply_simulator(work, corner=a.corner, temp=a.temp, vdd=a.vdd, workers=a.workers, mode="margin")
    dim = len(sim.vars)
    nom = sim.g(np.zeros((1, dim)))[0]
    print(f"nominal margin {nom} V", flush=True)
    u_form, spent = hs.mpfp(sim.g, dim, 0.0, 0, iters=a.iters, fd=a.fd)
    beta_form = float(np.linalg.norm(u_form))
    g_form = sim.g(u_form[None, :])[0]
    print(f"HL-RF beta {beta_form:.2f} after {spent} evaluations, margin there {g_form}", flush=True)
    r, n_line, line = hs.limit_radius(sim.g, u_form, 0.0, 0, beta_form)
    spent += n_line + 1
    if not math.isfinite(r):
        r = beta_form
    u = r * u_form / beta_form
    beta = float(r)
    g_at = sim.g(u[None, :])[0]
    spent += 1
    print(f"limit state on that direction: beta {beta:.2f} ({n_line} evaluations), margin there {g_at}", flush=True)
    t_search = time.time() - t0
    n_search = sim.nsim
    shifts = np.array([u, u[sim._mirror]])
    sim.mode = "spec"
    res = hs.estimate(sim.g, dim, 0.0, comps=(0, 1), seed=1, rel_ci=0.3, max_sims=a.max_sims, batch=100,
                      min_is=200, shifts=shifts)
    secs = time.time() - t0
    p = res.p
    z = float(stats.norm.isf(p)) if p > 0 else float("inf")
    lo, hi = res.ci
    need = required_sigma(2 ** 20, 1e-3)
    top = sorted(zip(np.abs(u), [v.name for v in sim.vars], u), reverse=True)[:6]
    import pandas as pd
    from bitcellmargins.runsafe import atomic_csv, atomic_write_text
    frac = res.n_fail / max(res.n_is, 1)
    atomic_csv(pd.DataFrame([dict(corner=a.corner, temp=a.temp, vdd=a.vdd, case=DC_CASE.name, nominal_margin=nom[0],
                       beta_hlrf=beta_form, beta_form=beta, p_upset=p, ci_lo=lo, ci_hi=hi, sigma_equiv=z, n_is=res.n_is,
                       n_fail=res.n_fail, ess=res.ess, rel_halfwidth=res.rel_halfwidth,
                       ngspice_reads=sim.nsim, seconds=secs, required_sigma=need)]),
               Path(a.out).with_suffix(".csv"))
    L = ["# High-sigma supply statement (mean-shift importance sampling)", "",
         f"Produced by `tools/supply_highsigma.py` (`make supply`) in {secs / 60:.0f} min on {a.workers} workers "
         f"({sim.nsim} transient reads, {sim.nerr} failed). Condition: {a.corner} {a.temp:g} C {a.vdd:g} V, the "
         "read-worst corner of the supply plan (fast NMOS access against its pull-down, hot, low supply).", "",
         f"Stimulus: `{DC_CASE.name}` of bitcellmargins.supply: the cell VDD offset down by 100 mV and its VGND up "
         "by 50 mV (1 MHz waves in anti-phase at their worst phase: constant over the 1.2 ns read), through the "
         "bench's rail R/L/C. Fail: the read upsets (signed node separation below 50 mV after the word-line rise, "
         "or the value not held at the end on restored rails). Variables: the 24 mismatch variables (delvto, "
         "factuo, w, l of each device) of the read cell; the other 15 cells and the periphery nominal.", "",
         "| quantity | value |", "|---|---|",
         f"| nominal dynamic read margin (extra VDD offset tolerated) | {nom[0] * 1e3:.0f} mV |",
         f"| HL-RF point (finite differences, step {a.fd:g} sigma, {a.iters} iterations) | beta {beta_form:.2f}, "
         f"margin there {g_form[0] * 1e3:.0f} mV |",
         f"| MPFP on that direction (limit state, radial bisection) | beta {beta:.2f} sigma, margin there "
         f"{g_at[0] * 1e3:.0f} mV (10 mV bisection); search {spent} evaluations, {t_search / 60:.0f} min |",
         f"| P(upset) per read, importance sampling | {p:.3g} (95 % CI {lo:.3g} .. {hi:.3g}) |",
         f"| as a one-sided Gaussian sigma | {z:.2f} |",
         f"| importance samples / failing (fraction) / ESS of the failing weights (Kish) | {res.n_is} / "
         f"{res.n_fail} ({frac:.0%}) / {res.ess:.0f} |",
         f"| relative 95 % CI half-width | {res.rel_halfwidth:.0%} |",
         f"| required for 1 Mb at 1e-3 die fails (handbook 6.1 sigma, one-sided) | {need:.2f} sigma |", "",
         ("**The supply statement holds**: " if z >= need else "**Not met**: ")
         + f"P(upset) = {p:.2g} per cell and read, {z:.1f} sigma against the {need:.2f} required.", "",
         "Largest components of the failure point (sigma): " + ", ".join(f"{n} {x:+.2f}" for _, n, x in top) + ".",
         "", "One failure region (and its mirror, the other stored value) is sampled: a second region, far from "
         "this one, would add to P and is not searched (multi-start search costs ~100 evaluations a start).", "",
         "Radial search (r in sigma, margin in mV): " + ", ".join(f"{rr:.2f}: {gg * 1e3:.0f}" for rr, gg in line) + ".",
         "", "IS history (simulations, P, CI):", "",
         "| n | P | lo | hi |", "|---|---|---|---|"]
    L += [f"| {n} | {q:.3g} | {lo_:.3g} | {hi_:.3g} |" for n, q, lo_, hi_ in res.history]
    atomic_write_text(Path(a.out), "\n".join(L) + "\n")
    print(f"report -> {a.out}  (P {p:.3g}, {z:.2f} sigma, {secs:.0f} s)")
    return 0 if math.isfinite(p) else 1


if __name__ == "__main__":
    sys.exit(main())
