"""Runner speed benchmark (make bench): kit runner vs one ngspice per sample, vs workers.

The same Monte Carlo job (N samples x the four butterflies: hold, read, write
both sides) is run
  (a) the way common tools do it: one ngspice process per sample and bench,
      the butterfly swept in 1 mV steps (--base-step), samples parsed in the
      runner's threads;
  (b) with the kit's runner: hold/read/write fused in one deck (one
      mc_source per sample), samples looped inside each ngspice process
      (setseed + mc_source), one process per worker, the sweep step the
      accuracy needs (--kit-step, default 20 mV, curves interpolated by
      monotone cubics to 1 mV; the 0.5 mV check below verifies it on every run).
Both use the same seeds (the same mismatch samples), so the metrics must agree:
checked to 0.5 mV on hold SNM, read SNM and WNM at every worker count.  Both
use the kit's run-time .spiceinit (num_threads=1).

Part 1 measures the per-sample costs in one process (no pool): ngspice start,
mc_source, one DC sweep per step size, the Python parse (old matrix-and-loop
square search vs the bisection one) and the rows' I/O; part 2 prints the
ratio (b)/(a) per worker count with the machine's load average.
"""
import argparse
import json
import math
import os
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from bitcellmargins import metrics  # noqa: E402
from bitcellmargins.benches import BENCHES, squares  # noqa: E402
from bitcellmargins.netlist import bench_netlist, cell_from_schematic, pdk_env  # noqa: E402
from bitcellmargins.plan import load_plan  # noqa: E402
from bitcellmargins.simulate import Job, combine_variants, deck, make_jobs, run_jobs, spiceinit  # noqa: E402

BENCH_SET = ["hold_butterfly", "read_butterfly", "write_butterfly"]   # 4 butterflies
METRICS = ["hold_snm", "read_snm", "wnm"]


def load():
    return os.getloadavg()[0]


def plan_with(out, step, samples):
    f = out / f"plan_{step:g}.yaml"
    f.write_text(f"name: bench\ndc_step: {step}\nbenches: [{', '.join(BENCH_SET)}]\nsets:\n"
                 f"  - {{name: mc, corners: [tt], temperatures: [27], vdd: [1.2], "
                 f"mc: {{samples: {samples}, seed: 1}}}}\n")
    return load_plan(f)


# ---------------------------------------------------------------- part 1
def _old_root(grid, g):
    """The square search before this issue: a len(c) x len(grid) matrix and a
    Python loop over its rows (kept here only to measure it)."""
    n = g.shape[1]
    neg = g <= 0
    idx = np.where(neg.any(axis=1), neg.argmax(axis=1), n)
    out = np.full(g.shape[0], np.nan)
    for r, i in enumerate(idx):
        if 0 < i < n:
            g0, g1 = g[r, i - 1], g[r, i]
            t = g0 / (g0 - g1) if g0 != g1 else 0.0
            out[r] = grid[i - 1] + t * (grid[i] - grid[i - 1])
    return out


def _old_squares(vin, a, b, n_lines=2001):
    a, b = np.minimum.accumulate(a), np.minimum.accumulate(b)
    c = np.linspace(-(vin[-1] - vin[0]), vin[-1] - vin[0], n_lines)
    xa = _old_root(vin, a[None, :] - vin[None, :] - c[:, None])
    yb = _old_root(vin, b[None, :] - vin[None, :] + c[:, None])
    return xa - (yb - c)


def _time_deck(text, wd, reps=3):
    p = wd / "t.sp"
    p.write_text(text)
    ts = []
    for _ in range(reps):
        t = time.perf_counter()
        subprocess.run(["ngspice", "-b", str(p)], cwd=wd, env=pdk_env(), capture_output=True, check=True)
        ts.append(time.perf_counter() - t)
    return statistics.median(ts)


def breakdown(out, bodies, samples, kit_step, base_step):
    wd = (out / "breakdown").resolve()
    wd.mkdir()
    spiceinit(wd)
    plan = plan_with(wd, kit_step, 2)
    job = Job("hold_butterfly", "", "mc", "tt", 27.0, 1.2, (1,))
    head = deck(job, bodies["hold_butterfly"], plan, ".").split(".control")[0]
    t_start = _time_deck(head + ".control\nquit\n.endc\n.end\n", wd, reps=5)

    def per_rep(block, n1=10, n2=40, pre=""):
        """Cost of one repetition of ``block``: difference of two decks (n2 - n1 repetitions)."""
        t1 = _time_deck(head + ".control\n" + pre + "".join(block(i) for i in range(n1)) + "quit\n.endc\n.end\n", wd)
        t2 = _time_deck(head + ".control\n" + pre + "".join(block(i) for i in range(n2)) + "quit\n.endc\n.end\n", wd)
        return (t2 - t1) / (n2 - n1)
    t_mc = per_rep(lambda i: f"setseed {i + 1}\nmc_source\n")
    sweeps = {}
    for step in sorted({base_step, 0.01, kit_step}):
        n1, n2 = (2, 8) if step < 0.005 else (10, 40)
        sweeps[step] = per_rep(lambda i: f"dc vq 0 1.2 {step}\n", n1, n2,
                               pre="setseed 1\nmc_source\nalter rq = 1\nalter rqb = 1e15\n")
    # Python per sample: the four butterflies' squares on curves of each grid
    py = {}
    for step in sorted({base_step, 0.01, kit_step}):
        v = np.arange(0, 1.2 + step / 2, step)
        a = 1.2 / (1 + np.exp((v - 0.55) * 30))
        b = 1.2 / (1 + np.exp((v - 0.6) * 30))
        squares(v, a, b)   # imports (scipy) outside the timing
        t = time.perf_counter()
        for _ in range(20):
            _old_squares(v, a, b)
        old = (time.perf_counter() - t) / 20 * 4
        t = time.perf_counter()
        for _ in range(20):
            squares(v, a, b)
        new = (time.perf_counter() - t) / 20 * 4
        py[step] = (old, new)
    # rows I/O: rows.json of a 25-sample job, written and read back
    rows = [dict(bench="hold_butterfly", seed=s, hold_snm=0.4, hold_snm_q1=0.41, hold_snm_q0=0.42, status="ok")
            for s in range(25)]
    t = time.perf_counter()
    for _ in range(20):
        (wd / "rows.json").write_text(json.dumps(rows))
        json.loads((wd / "rows.json").read_text())
    io = (time.perf_counter() - t) / 20 / 25
    n_sweeps = 8   # hold 2, read 2, write 4
    base = 3 * (t_start + t_mc) + n_sweeps * sweeps[base_step] + py[base_step][1]
    kit = t_mc + n_sweeps * sweeps[kit_step] + py[kit_step][1] + t_start / max(1, samples)
    L = ["Part 1: per-sample costs, one process, no pool (median of 3 runs; ms)",
         f"  ngspice start (OSDI load + deck parse)       : {t_start * 1e3:7.1f} ms per process",
         f"  mc_source (re-parse of the model library)    : {t_mc * 1e3:7.1f} ms per sample and deck"]
    for step, t in sorted(sweeps.items()):
        L.append(f"  one DC sweep 0..1.2 V, {step * 1e3:4g} mV steps         : {t * 1e3:7.1f} ms "
                 f"({int(round(1.2 / step)) + 1} points)")
    for step, (old, new) in sorted(py.items()):
        L.append(f"  Python squares of 4 butterflies at {step * 1e3:4g} mV   : {old * 1e3:7.1f} ms old (matrix + row loop), "
                 f"{new * 1e3:5.2f} ms now (bisection{', after PCHIP to 1 mV' if step > 0.001 else ''})")
    L.append(f"  rows.json write + read                       : {io * 1e3:7.3f} ms per sample")
    L.append(f"  => one-process-per-sample ~ 3 x (start + mc_source) + 8 sweeps at {base_step * 1e3:g} mV + parse "
             f"= {base * 1e3:.0f} ms; kit ~ mc_source + 8 sweeps at {kit_step * 1e3:g} mV + parse = {kit * 1e3:.0f} ms; "
             f"ceiling of the ratio at any worker count ~ {base / kit:.1f}x")
    return L, dict(start=t_start, mc=t_mc, sweeps=sweeps, py=py, base=base, kit=kit)


# ---------------------------------------------------------------- part 2
def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--samples", type=int, default=200, help="kit runner samples")
    ap.add_argument("--base-samples", type=int, default=64, help="one-process-per-sample runner samples")
    ap.add_argument("--repeat", type=int, default=2, help="(a)/(b) pairs per worker count")
    ap.add_argument("--workers", type=int, nargs="+", default=None,
                    help="worker counts (default 1 2 4 8, capped at the cores)")
    ap.add_argument("--out", default="build/bench")
    ap.add_argument("--base-step", type=float, default=0.001)
    ap.add_argument("--kit-step", type=float, default=0.020)
    a = ap.parse_args()
    cores = os.cpu_count() or 1
    workers = a.workers or [w for w in (1, 2, 4, 8) if w <= cores]
    out = Path(a.out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    cell = cell_from_schematic(ROOT / "cells/sram6t/sram6t.sch", out / "net")
    bodies = {b: bench_netlist(BENCHES[b].sch, cell, out / "net" / b) for b in BENCH_SET}
    print(f"MC job: {a.samples} samples x 4 butterflies (hold, read, write x2), tt 27 C 1.2 V; {cores} cores; "
          f"load average at start {load():.1f}", flush=True)
    lines, model = breakdown(out, bodies, a.samples, a.kit_step, a.base_step)
    print("\n".join(lines), flush=True)
    # why the ratio used to fall with workers: the parse ran serially (GIL) in the runner's threads
    old_parse = model["py"][0.01][0]
    ng10 = model["mc"] * 3 + 8 * model["sweeps"][0.01]
    print(f"  Why the ratio fell with workers before (6.0x at 2, 3.4x at 6): the old runner parsed in its threads "
          f"under the GIL, {model['py'][a.base_step][0] * 1e3:.0f} ms (1 mV) and ~{old_parse * 1e3:.0f} ms (10 mV) of "
          f"serial Python per sample, against ~{ng10 * 1e3:.0f} ms of ngspice per sample and core for the old kit "
          f"(3 decks: 3 mc_source + 8 sweeps at 10 mV): from ~{ng10 / old_parse:.0f} workers on the kit was "
          "parse-bound while the baseline (more ngspice per sample) still scaled; 18 unequal jobs (a write job "
          "costs 2 hold jobs) on 6 workers added a tail. Now: bisection squares (part 1), the parse overlaps the "
          "simulation, one equal fused process per worker, longest first.", flush=True)

    def timed(tag, chunk, plan, w, fused):
        jobs = [j for j in make_jobs(plan, chunk=chunk) if j.mismatch]
        t = time.perf_counter()
        rows = run_jobs(jobs, bodies, plan, out / tag, workers=w, progress=False, fused=fused)
        return combine_variants(rows), time.perf_counter() - t

    print(f"\nPart 2: (a) one ngspice per sample and bench, {a.base_step * 1e3:g} mV steps, {a.base_samples} samples "
          f"(its samples/s do not depend on the count); (b) kit runner, fused decks, {a.kit_step * 1e3:g} mV steps + "
          f"PCHIP, {a.samples} samples, one process per worker; (a) and (b) alternate {a.repeat}x per worker count "
          "(pairing keeps the ratio meaningful while the shared machine's load drifts), the median ratio is quoted; "
          "max |(b)-(a)| over hold SNM, read SNM, WNM of every common sample")
    print(f"{'workers':>7} {'load':>5} {'(a) s':>8} {'(a) /s':>7} {'(b) s':>7} {'(b) /s':>7} {'ratios':>14} {'median':>7} "
          f"{'max diff':>9}  ok")
    ok_all = True
    table = []
    for w in workers:
        l0 = load()
        ratios, errs, ta, tb = [], [], [], []
        for rep in range(a.repeat):
            base, t_a = timed(f"per_sample_{w}_{rep}", 1, plan_with(out, a.base_step, a.base_samples), w, False)
            kit, t_b = timed(f"kit_{w}_{rep}", math.ceil(a.samples / w), plan_with(out, a.kit_step, a.samples), w, True)
            m = base.merge(kit, on=["bench", "seed"], suffixes=("_a", "_b"))
            errs.append(max(float(np.nanmax(np.abs(m[f"{c}_a"] - m[f"{c}_b"]))) for c in METRICS))
            ok_all &= bool((base.status == "ok").all() and (kit.status == "ok").all())
            ratios.append((a.samples / t_b) / (a.base_samples / t_a))
            ta.append(t_a)
            tb.append(t_b)
            shutil.rmtree(out / f"per_sample_{w}_{rep}", ignore_errors=True)
            shutil.rmtree(out / f"kit_{w}_{rep}", ignore_errors=True)
        err = max(errs)
        ok = err <= 5e-4
        ok_all &= ok
        r = float(np.median(ratios))
        table.append((w, r))
        t_a, t_b = float(np.median(ta)), float(np.median(tb))
        print(f"{w:7d} {max(l0, load()):5.1f} {t_a:8.1f} {a.base_samples / t_a:7.2f} {t_b:7.1f} {a.samples / t_b:7.2f} "
              f"{' '.join(f'{x:.1f}' for x in ratios):>14} {r:6.2f}x {err * 1e3:6.3f} mV  {'yes' if ok else 'NO'}",
              flush=True)
    print(f"\nload average at the end {load():.1f} on {cores} cores (the machine is shared: other jobs inflate (a) "
          "and (b) alike, the ratio less than the times)")
    print("ratio vs workers: " + ", ".join(f"{w}: {r:.1f}x" for w, r in table)
          + f"; all within 0.5 mV: {ok_all}")
    return 0 if ok_all else 1


if __name__ == "__main__":
    sys.exit(main())
