"""Run the benches of a plan in ngspice: decks, Monte Carlo loops, a process pool.

One *job* is one bench variant at one condition over a list of seeds; the
seeds loop inside one ngspice process (``setseed`` then ``mc_source`` per
sample; seed 0 is the nominal device from the non-mismatch section).  Every
job writes its rows to ``rows.json`` in its folder as soon as it finishes, so
a run that is stopped keeps what it computed and a rerun skips finished jobs.
A sample that fails (no convergence, crash, timeout) becomes a row with
``status=error`` and its reason; it is never dropped.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import BENCHES, SampleError
from .netlist import Cell, bench_netlist, kit_dir, pdk_env

CHUNK = 12   # MC samples per ngspice process


@dataclass(frozen=True)
class Job:
    bench: str
    variant: str
    set: str
    corner: str
    temp: float
    vdd: float
    seeds: tuple
    params: tuple = ()
    salt: str = ""   # digest of the bench netlist and control snippet (a changed bench reruns)

    @property
    def mismatch(self):
        return self.seeds != (0,)

    @property
    def key(self):
        s = f"{self.bench}|{self.variant}|{self.set}|{self.corner}|{self.temp:g}|{self.vdd:g}|{self.seeds}"
        if self.params:
            s += f"|{self.params}"
        if self.salt:
            s += f"|{self.salt}"
        return hashlib.sha1(s.encode()).hexdigest()[:16]


def make_jobs(plan, chunk=None):
    chunk = chunk or CHUNK
    jobs, seen = [], set()
    for c in plan.conditions:
        for b in c.benches:
            bench = BENCHES[b]
            vdd = float("nan") if bench.vdd_independent else c.vdd
            if bench.vdd_independent:
                if (b, c.set, c.corner, c.temp, c.params) in seen:
                    continue
                seen.add((b, c.set, c.corner, c.temp, c.params))
            mc = [s for s in c.seeds if s]
            groups = [(0,)] if 0 in c.seeds else []
            groups += [tuple(mc[i:i + chunk]) for i in range(0, len(mc), chunk)]
            for var in bench.variants:
                for g in groups:
                    jobs.append(Job(b, var, c.set, c.corner, c.temp, vdd, g, c.params))
    return jobs


def spiceinit(rundir: Path):
    """The kit's .spiceinit, copied at run time, with one thread per ngspice."""
    src = kit_dir() / "libs.tech/ngspice/.spiceinit"
    text = src.read_text() + "\nset num_threads=1\n"
    (rundir / ".spiceinit").write_text(text)


def deck(job: Job, body: str, plan, outrel: str) -> str:
    bench = BENCHES[job.bench]
    vdd = plan.retention["vdd_start"] if bench.vdd_independent else job.vdd
    var = dict(bench.variants[job.variant])
    q0 = vdd if var.get("q0") == "vdd" else float(var.get("q0", 0.0))
    lib = f"mos_{job.corner}_mismatch" if job.mismatch else f"mos_{job.corner}"
    prm = dict(vdd=vdd, vcell=vdd, vbl=vdd, vblb=vdd, vgnd=0.0, q0=q0, **bench.params)
    prm.update({k: v for k, v in getattr(plan, "tran", {}).items() if k in bench.params})   # plan timing
    for k, v in job.params:
        prm[k] = v
        if k == "vbl":
            prm["vblb"] = v
    ctl = bench.control(outrel, vdd, plan, {"q0": q0, **dict(job.params)})
    # one block per seed (unrolled: ngspice cannot index a one-element vector)
    loop = [".control", "set noaskquit"]
    for seed in job.seeds:
        loop.append(f"let s = {seed}")
        if job.mismatch:
            loop += ["setseed $&s", "mc_source"]
        loop += ctl.splitlines()
    loop += ["quit", ".endc"]
    return "\n".join([
        f"* bitcellmargins {job.bench}/{job.variant or '-'} {job.corner} {job.temp:g}C "
        f"vdd={vdd:g} seeds={job.seeds}",
        f".lib cornerMOSlv.lib {lib}",
        f".temp {job.temp:g}",
        ".param " + " ".join(f"{k}={v:.6g}" for k, v in prm.items()),
        ".options gmin=1e-15",
        body, *loop, ".end", ""])


def _json_default(o):
    if isinstance(o, (np.floating,)):
        return float(o)
    if isinstance(o, np.integer):
        return int(o)
    raise TypeError(type(o))


def _param_cols(job):
    """The bias of the row: the cell ground and the bit-line level (defaults 0 and VDD)."""
    p = dict(job.params)
    return {"vgnd": p.get("vgnd", 0.0), "vbl": p.get("vbl", job.vdd)}


def run_job(job: Job, body: str, plan, rundir: Path, timeout=600):
    """Simulate one job and return its rows (also written to rows.json)."""
    jdir = rundir / "jobs" / job.key
    done = jdir / "rows.json"
    if done.exists():
        return json.loads(done.read_text())
    jdir.mkdir(parents=True, exist_ok=True)
    for f in jdir.iterdir():
        f.unlink()
    outrel = os.path.relpath(jdir, rundir)
    (jdir / "deck.sp").write_text(deck(job, body, plan, outrel))
    reason_all = None
    try:
        r = subprocess.run(["ngspice", "-b", str(jdir / "deck.sp")], cwd=rundir, env=pdk_env(),
                           capture_output=True, text=True, timeout=timeout)
        (jdir / "ngspice.log").write_text(r.stdout[-20000:] + r.stderr[-20000:])
        if r.returncode != 0:
            reason_all = f"ngspice exit {r.returncode}: {(r.stderr or r.stdout).strip()[-300:]}"
    except subprocess.TimeoutExpired:
        reason_all = f"ngspice timeout after {timeout} s"
    bench = BENCHES[job.bench]
    cond = dict(corner=job.corner, temp=job.temp, vdd=job.vdd, retention=plan.retention,
                tran=getattr(plan, "tran", {}), **dict(job.params))
    if bench.vdd_independent:
        cond["vdd"] = plan.retention["vdd_start"]
    rows, curves = [], {}
    for seed in job.seeds:
        row = dict(bench=job.bench, variant=job.variant, set=job.set, corner=job.corner,
                   temp=job.temp, vdd=job.vdd, seed=seed, mismatch=job.mismatch,
                   status="ok", reason="", job=job.key, **_param_cols(job))
        try:
            met, cur = bench.parse(jdir, seed, cond, job.variant)
            row.update(met)
            for k, v in cur.items():
                curves[f"{seed}/{k}"] = np.asarray(v)
        except (SampleError, ValueError, IndexError) as e:
            row.update(status="error", reason=(reason_all or "") + ("; " if reason_all else "") + str(e))
        rows.append(row)
    if curves:
        np.savez_compressed(jdir / "curves.npz", **curves)
    for f in jdir.iterdir():   # the per-sample text files are folded into rows and curves
        if f.name not in ("rows.json", "curves.npz", "deck.sp", "ngspice.log"):
            f.unlink()
    tmp = jdir / "rows.json.tmp"
    tmp.write_text(json.dumps(rows, default=_json_default))
    tmp.replace(done)
    return rows


def salted(jobs, bodies, plan):
    """Jobs keyed also by what their deck is made of: the bench netlist (with the
    cell) and the bench's rendered control text (all its variants), so a changed
    bench is never served from the cache; the cell digest is already in the run
    folder's name."""
    from dataclasses import replace
    dig = {}
    for j in jobs:
        if j.bench not in dig:
            b = BENCHES[j.bench]
            ctl = "".join(b.control("OUT", 1.2, plan, {"q0": 0.0, **{k: v for k, v in var.items() if k != "q0"}})
                          for var in b.variants.values())
            ver = f"v{b.version}" if b.version > 1 else ""
            tim = {k: v for k, v in getattr(plan, "tran", {}).items() if k in b.params}
            ver += repr(tim) if tim else ""   # plan timing (none: the same key as before it existed)
            dig[j.bench] = hashlib.sha1((bodies[j.bench] + ctl + repr(b.params) + ver).encode()).hexdigest()[:10]
    return [replace(j, salt=dig[j.bench]) for j in jobs]


def run_jobs(jobs, bodies, plan, rundir: Path, workers=None, progress=True, scheduler=None):
    """Run jobs on a local pool of ngspice processes (default), or hand them to a
    Dask distributed scheduler (``scheduler``: an address such as
    tcp://host:8786, or a dask Client); returns all rows.

    With Dask the run folder must be on a file system the workers share; a job
    is idempotent (its folder is reset and rows.json is written atomically), so
    a task that Dask reschedules after a worker died gives the same rows."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    spiceinit(rundir)
    workers = workers or os.cpu_count() or 1
    jobs = salted(jobs, bodies, plan)
    rows = []
    if scheduler is not None:
        return _run_dask(jobs, bodies, plan, rundir, scheduler, progress)
    bar = None
    if progress:
        try:
            from tqdm import tqdm
            bar = tqdm(total=len(jobs), unit="job", desc="ngspice", leave=False)
        except ImportError:
            bar = None
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(run_job, j, bodies[j.bench], plan, rundir): j for j in jobs}
        for f in as_completed(futs):
            j = futs[f]
            try:
                rows.extend(f.result())
            except Exception as e:  # noqa: BLE001  a broken job must not lose the others
                rows.extend(_error_rows(j, e))
            if bar:
                bar.update(1)
    if bar:
        bar.close()
    return rows




def _error_rows(j, e):
    return [dict(bench=j.bench, variant=j.variant, set=j.set, corner=j.corner, temp=j.temp, vdd=j.vdd, seed=s,
                 mismatch=j.mismatch, **_param_cols(j), status="error", reason=f"{type(e).__name__}: {e}",
                 job=j.key) for s in j.seeds]


def _run_dask(jobs, bodies, plan, rundir, scheduler, progress):
    from dask.distributed import Client, as_completed as dask_completed
    client = scheduler if isinstance(scheduler, Client) else Client(scheduler)
    own = client is not scheduler
    try:
        client.run(spiceinit, rundir)   # every worker sees the same run folder
        futs = [client.submit(run_job, j, bodies[j.bench], plan, rundir, pure=False, key=f"job-{j.key}")
                for j in jobs]
        by_key = {f.key: j for f, j in zip(futs, jobs)}
        rows = []
        for f in dask_completed(futs):
            try:
                rows.extend(f.result())
            except Exception as e:  # noqa: BLE001  (e.g. a task that killed its worker too often)
                rows.extend(_error_rows(by_key[f.key], e))
        return rows
    finally:
        if own:
            client.close()


def combine_variants(rows):
    """One row per (bench, condition, seed): metrics combined over variants."""
    import pandas as pd
    df = pd.DataFrame(rows)
    if df.empty:
        return df
    keys = ["bench", "set", "corner", "temp", "vdd", "vgnd", "vbl", "seed"]
    for k in ("vgnd", "vbl"):
        if k not in df.columns:
            df[k] = float("nan")
    out = []
    for k, g in df.groupby(keys, dropna=False, sort=True):
        bench = BENCHES[k[0]]
        r = dict(zip(keys, k))
        r["mismatch"] = bool(g["mismatch"].iloc[0])
        bad = g[g.status != "ok"]
        r["status"] = "ok" if bad.empty else "error"
        r["reason"] = "; ".join(f"{v or 'variant'}: {why}" for v, why in zip(bad.variant, bad.reason))
        r["job"] = ";".join(f"{v}:{j}" for v, j in zip(g.variant, g.job))
        cols = [c for c in g.columns if c not in keys + ["variant", "status", "reason", "mismatch", "job"]]
        for c in cols:
            vals = g[c].dropna()
            if vals.empty:
                continue
            how = bench.combine.get(c)
            r[c] = vals.max() if how == "max" else vals.min() if how == "min" else vals.iloc[0]
        out.append(r)
    df = pd.DataFrame(out)
    df["sample"] = 0
    # sample index: 0 nominal, k = position of the seed in the set's MC list
    for (_, _), g in df.groupby(["set", "bench"]):
        seeds = sorted(s for s in g.seed.unique() if s)
        idx = {s: i + 1 for i, s in enumerate(seeds)}
        df.loc[g.index, "sample"] = [idx.get(s, 0) for s in g.seed]
    front = keys + ["sample", "mismatch", "status", "reason", "job"]
    return df[front + [c for c in df.columns if c not in front]]
