#!/usr/bin/env python3
"""High-sigma supply statement (issue 10): mean-shift importance sampling of
P(a read upsets under 100 mV VDD ripple + 50 mV VGND bounce), DC-like case,
at the read-worst condition (fs 125 C 1.08 V), bitcellmargins.supply_highsigma.

1. most probable failure point of the bisected dynamic read margin (extra VDD
   offset tolerated, 10 mV resolution) by HL-RF on finite differences;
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
    ap.add_argument("--max-sims", type=int, default=800, help="importance samples (each: both stored values)")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    t0 = time.time()
    work = ROOT / "build/supply_highsigma"
    sim = supply_simulator(work, corner=a.corner, temp=a.temp, vdd=a.vdd, workers=a.workers, mode="margin")
    dim = len(sim.vars)
    nom = sim.g(np.zeros((1, dim)))[0]
    print(f"nominal margin {nom} V", flush=True)
    u, spent = hs.mpfp(sim.g, dim, 0.0, 0, iters=a.iters)
    beta = float(np.linalg.norm(u))
    g_at = sim.g(u[None, :])[0]
    print(f"MPFP beta {beta:.2f} after {spent} evaluations, margin there {g_at}", flush=True)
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
    pd.DataFrame([dict(corner=a.corner, temp=a.temp, vdd=a.vdd, case=DC_CASE.name, nominal_margin=nom[0],
                       beta_form=beta, p_upset=p, ci_lo=lo, ci_hi=hi, sigma_equiv=z, n_is=res.n_is,
                       n_fail=res.n_fail, ess=res.ess, rel_halfwidth=res.rel_halfwidth,
                       ngspice_reads=sim.nsim, seconds=secs, required_sigma=need)]).to_csv(
        Path(a.out).with_suffix(".csv"), index=False)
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
         f"| MPFP (FORM) distance beta | {beta:.2f} sigma ({spent} evaluations of the bisected margin, "
         f"{t_search / 60:.0f} min) |",
         f"| margin at the MPFP | {g_at[0] * 1e3:.0f} mV (10 mV bisection) |",
         f"| P(upset) per read, importance sampling | {p:.3g} (95 % CI {lo:.3g} .. {hi:.3g}) |",
         f"| as a one-sided Gaussian sigma | {z:.2f} |",
         f"| importance samples / failing / ESS | {res.n_is} / {res.n_fail} / {res.ess:.0f} |",
         f"| required for 1 Mb at 1e-3 die fails (handbook 6.1 sigma, one-sided) | {need:.2f} sigma |", "",
         ("**The supply statement holds**: " if z >= need else "**Not met**: ")
         + f"P(upset) = {p:.2g} per cell and read, {z:.1f} sigma against the {need:.2f} required.", "",
         "Largest components of the failure point (sigma): " + ", ".join(f"{n} {x:+.2f}" for _, n, x in top) + ".",
         "", "IS history (simulations, P, CI):", "",
         "| n | P | lo | hi |", "|---|---|---|---|"]
    L += [f"| {n} | {q:.3g} | {lo_:.3g} | {hi_:.3g} |" for n, q, lo_, hi_ in res.history]
    Path(a.out).write_text("\n".join(L) + "\n")
    print(f"report -> {a.out}  (P {p:.3g}, {z:.2f} sigma, {secs:.0f} s)")
    return 0 if math.isfinite(p) else 1


if __name__ == "__main__":
    sys.exit(main())
