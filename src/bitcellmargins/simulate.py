"""Run the benches of a plan in ngspice: decks, Monte Carlo loops, a process pool.

One *job* is one bench variant at one condition over a list of seeds; the
seeds loop inside one ngspice process (``setseed`` then ``mc_source`` per
sample; seed 0 is the nominal device from the non-mismatch section).  Every
job writes its rows to ``rows.json`` in its folder as soon as it finishes, so
a run that is stopped keeps what it computed and a rerun skips finished jobs.
A sample the simulator fails (no convergence, a netlist it rejects) becomes a
row with ``status=error`` and its reason; it is never dropped.  A simulation
stopped from outside (Ctrl-C, a signal, the OOM killer, a timeout) is not a
verdict: its rows are reported as errors for this run but never cached, so a
resumed run retries them and equals a clean run.

Jobs of one condition whose bench netlists differ only in the values of their
voltage sources (hold, read and write butterflies) are *fused*: one ngspice
process, one ``mc_source`` per sample (the re-parse of the model library, the
largest per-sample cost after the sweeps), the sources set with ``alter``
before each bench's analyses.  The mismatch draws are the same as in separate
decks (same devices in the same order); each member job keeps its own folder,
rows and cache key.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import shutil
import re
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .benches import BENCH_DIR, BENCHES, SampleError
from .netlist import Cell, bench_netlist, kit_dir, pdk_env
from .runsafe import Interrupted, atomic_write_text, environment_digest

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
    (rundir / ".spiceinit").write_text(_spiceinit_text())


def _deck_parts(job: Job, body: str, plan):
    """(header lines, control text of one sample with output folder {OUT}, params)."""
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
    head = [f".lib cornerMOSlv.lib {lib}", f".temp {job.temp:g}",
            ".param " + " ".join(f"{k}={v:.6g}" for k, v in prm.items()), ".options gmin=1e-15"]
    return head, (lambda out: bench.control(out, vdd, plan, {"q0": q0, **dict(job.params)})), prm, vdd


def deck(job: Job, body: str, plan, outrel: str) -> str:
    head, ctl, _, vdd = _deck_parts(job, body, plan)
    ctl = ctl(outrel)
    # one block per seed (unrolled: ngspice cannot index a one-element vector)
    loop = [".control", "set noaskquit"]
    for seed in job.seeds:
        # destroy all: the previous samples' plots would pile up in memory and
        # slow every later analysis (100 samples in one process: 212 instead of
        # 108 ms per sample)
        loop += ["destroy all", f"let s = {seed}"]
        if job.mismatch:
            loop += ["setseed $&s", "mc_source"]
        loop += ctl.splitlines()
    loop += ["quit", ".endc"]
    return "\n".join([
        f"* bitcellmargins {job.bench}/{job.variant or '-'} {job.corner} {job.temp:g}C "
        f"vdd={vdd:g} seeds={job.seeds}", *head, body, *loop, ".end", ""])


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


# ------------------------------------------------------------------ ngspice processes
_NGSPICE = (["setpriv", "--pdeathsig", "KILL"] if shutil.which("setpriv") else []) + ["ngspice", "-b"]
_PROCS = set()          # running ngspice processes (killed on Ctrl-C)
_PLOCK = threading.Lock()
_STOP = threading.Event()


def _ngspice(deck_path: Path, rundir: Path, timeout, tick=None):
    """Run one deck (its output goes to ngspice.log beside it); returns
    (returncode, log, tail of the log).  ``tick`` is called while ngspice runs
    (the caller parses the samples already written).  Raises Interrupted when
    the process was stopped from outside (signal, timeout, a stop request)."""
    if _STOP.is_set():
        raise Interrupted("run stopped before this job started")
    logf = deck_path.with_name("ngspice.log")
    t0 = last = time.monotonic()
    with open(logf, "w") as fo:
        # own process group: a terminal's Ctrl-C reaches the runner only, which
        # then kills every ngspice itself (a SIGINT'ed ngspice could otherwise
        # exit like a failed simulation and be cached); setpriv --pdeathsig: an
        # ngspice whose runner dies (SIGKILL, OOM) dies too, rather than writing
        # on into a run folder that a resumed run is using
        p = subprocess.Popen(_NGSPICE + [str(deck_path)], cwd=rundir, env=pdk_env(),
                             stdout=fo, stderr=subprocess.STDOUT, process_group=0)
        with _PLOCK:
            _PROCS.add(p)
        try:
            while True:
                try:
                    p.wait(timeout=0.02)
                    break
                except subprocess.TimeoutExpired:
                    if time.monotonic() - t0 > timeout:
                        p.kill()
                        p.wait()
                        raise Interrupted(f"ngspice timeout after {timeout} s") from None
                    if tick and not _STOP.is_set() and time.monotonic() - last > 0.1:
                        tick()
                        last = time.monotonic()
        finally:
            with _PLOCK:
                _PROCS.discard(p)
    if _STOP.is_set():
        raise Interrupted("run stopped (Ctrl-C)")
    if p.returncode < 0:
        raise Interrupted(f"ngspice killed by signal {-p.returncode} ({signal.Signals(-p.returncode).name})")
    log = logf.read_text(errors="replace")
    if len(log) > 40000:
        log = log[:20000] + "\n...\n" + log[-20000:]
        logf.write_text(log)
    return p.returncode, log, log.strip()[-300:]


def stop_all():
    """Stop the run: no new ngspice starts, running ones are killed."""
    _STOP.set()
    with _PLOCK:
        procs = list(_PROCS)
    for p in procs:
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except OSError:
            pass


# ------------------------------------------------------------------ fused groups
_VSRC = re.compile(r"^(v\S*)\s+(\S+)\s+(\S+)\s+(?:dc\s+)?(\S+)\s*$", re.I)
_ALTER = re.compile(r"^\s*alter\s+(@?[^\s=]+)", re.I | re.M)


def _sources(body, prm):
    """(body with source values blanked, {source: value}) or None when a value
    is not a number or a plain parameter."""
    norm, vals = [], {}
    for ln in body.splitlines():
        if ln.startswith("*") or not ln.strip():
            continue
        m = _VSRC.match(ln)
        if m:
            tok = m.group(4).strip("'{}")
            try:
                v = float(tok)
            except ValueError:
                if tok.lower() not in prm:
                    return None
                v = float(prm[tok.lower()])
            vals[m.group(1).lower()] = v
            ln = f"{m.group(1)} {m.group(2)} {m.group(3)} <v>"
        norm.append(ln)
    return "\n".join(norm), vals


@dataclass(frozen=True)
class Group:
    """Jobs simulated in one ngspice process (one member: the plain deck)."""
    jobs: tuple
    alters: tuple = ()   # per member: ((source, value), ...) set before its analyses

    @property
    def key(self):
        if len(self.jobs) == 1:
            return self.jobs[0].key
        return "f" + hashlib.sha1("|".join(j.key for j in self.jobs).encode()).hexdigest()[:15]


def fuse(jobs, bodies, plan):
    """Groups of jobs: jobs of one condition and seed list whose decks differ
    only in voltage-source values share a process, when every element their
    control snippets alter (other than those sources) is altered by each member."""
    cand = {}
    for j in jobs:
        head, ctl, prm, _ = _deck_parts(j, bodies[j.bench], plan)
        src = _sources(bodies[j.bench], prm)
        if src is None:
            cand[("solo", j.key)] = [(j, None, None)]
            continue
        k = (j.set, j.corner, j.temp, j.vdd, j.seeds, j.params, "\n".join(head), src[0])
        cand.setdefault(k, []).append((j, src[1], set(t.lower() for t in _ALTER.findall(ctl("OUT")))))
    groups = []
    for members in cand.values():
        if len(members) == 1 or members[0][1] is None:
            groups.append(Group((members[0][0],)))
            continue
        vsrc = set(members[0][1])
        others = [m[2] - vsrc for m in members]
        if any(t.startswith("@") for o in others for t in o) or any(o != others[0] for o in others):
            groups += [Group((m[0],)) for m in members]
            continue
        groups.append(Group(tuple(m[0] for m in members),
                            tuple(tuple(sorted(m[1].items())) for m in members)))
    return groups


def group_deck(g: Group, bodies, plan, outrels) -> str:
    if len(g.jobs) == 1:
        return deck(g.jobs[0], bodies[g.jobs[0].bench], plan, outrels[0])
    j0 = g.jobs[0]
    head, _, _, vdd = _deck_parts(j0, bodies[j0.bench], plan)
    ctls = [_deck_parts(j, bodies[j.bench], plan)[1](o) for j, o in zip(g.jobs, outrels)]
    loop = [".control", "set noaskquit"]
    for seed in j0.seeds:
        loop += ["destroy all", f"let s = {seed}"]
        if j0.mismatch:
            loop += ["setseed $&s", "mc_source"]
        for alters, ctl in zip(g.alters, ctls):
            loop += [f"alter {s} dc = {v:.9g}" for s, v in alters]
            loop += ctl.splitlines()
    loop += ["quit", ".endc"]
    names = ",".join(f"{j.bench}/{j.variant or '-'}" for j in g.jobs)
    return "\n".join([f"* bitcellmargins fused {names} {j0.corner} {j0.temp:g}C vdd={vdd:g} seeds={j0.seeds}",
                      *head, bodies[j0.bench], *loop, ".end", ""])


def _row_of(job, jdir, plan, seed, reason_all=None):
    """The row and curves of one sample of ``job`` from the files in ``jdir``."""
    bench = BENCHES[job.bench]
    cond = dict(corner=job.corner, temp=job.temp, vdd=job.vdd, retention=plan.retention,
                tran=getattr(plan, "tran", {}), **dict(job.params))
    if bench.vdd_independent:
        cond["vdd"] = plan.retention["vdd_start"]
    row = dict(bench=job.bench, variant=job.variant, set=job.set, corner=job.corner,
               temp=job.temp, vdd=job.vdd, seed=seed, mismatch=job.mismatch,
               status="ok", reason="", job=job.key, **_param_cols(job))
    curves = {}
    try:
        met, cur = bench.parse(jdir, seed, cond, job.variant)
        row.update(met)
        for k, v in cur.items():
            curves[f"{seed}/{k}"] = np.asarray(v)
    except (SampleError, ValueError, IndexError) as e:
        row.update(status="error", reason=(reason_all or "") + ("; " if reason_all else "") + str(e))
    return row, curves


def _rows_of(job, jdir, plan, reason_all):
    rows, curves = [], {}
    for seed in job.seeds:
        r, c = _row_of(job, jdir, plan, seed, reason_all)
        rows.append(r)
        curves.update(c)
    return rows, curves


def _store(jdir: Path, rows, curves):
    """Write a member's rows (atomically: rows.json is what marks a job done)."""
    jdir.mkdir(parents=True, exist_ok=True)
    if curves:
        np.savez_compressed(jdir / "curves.npz", **curves)
    for f in jdir.iterdir():   # the per-sample text files are folded into rows and curves
        if f.is_file() and f.name not in ("rows.json", "curves.npz", "deck.sp", "ngspice.log"):
            f.unlink()
    atomic_write_text(jdir / "rows.json", json.dumps(rows, default=_json_default))


def _reset(d: Path):
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)


def run_group(g: Group, bodies, plan, rundir: Path, timeout=600):
    """Simulate one group (one ngspice process) and return the rows of all its
    members (also written to each member's rows.json).  Raises Interrupted
    when the process was stopped from outside: nothing is cached then."""
    dirs = [rundir / "jobs" / j.key for j in g.jobs]
    if all((d / "rows.json").exists() for d in dirs):
        return [r for d in dirs for r in json.loads((d / "rows.json").read_text())]
    gdir = rundir / "jobs" / g.key
    if len(g.jobs) == 1:
        _reset(gdir)
        outs = [gdir]
    else:
        _reset(gdir)
        outs = [gdir / str(i) for i in range(len(g.jobs))]
        for o in outs:
            o.mkdir()
    (gdir / "deck.sp").write_text(group_deck(g, bodies, plan, [os.path.relpath(o, rundir) for o in outs]))
    seeds = g.jobs[0].seeds
    done = {}   # (member, seed) -> (row, curves): samples parsed while ngspice runs on

    def tick():
        """Parse every sample whose successor has started writing (its own files
        are complete): the parse overlaps the simulation instead of trailing it."""
        if len(done) >= (len(seeds) - 1) * len(outs):
            return
        started = {n.rpartition("_")[2] for n in os.listdir(outs[0])}   # seeds with output files
        for k in range(len(seeds) - 1):
            if (0, seeds[k]) in done:
                continue
            if str(seeds[k + 1]) not in started:
                break
            for i, (j, o) in enumerate(zip(g.jobs, outs)):
                done[(i, seeds[k])] = _row_of(j, o, plan, seeds[k])
    rc, log, tail = _ngspice(gdir / "deck.sp", rundir, timeout, tick if len(seeds) > 1 else None)
    reason_all = f"ngspice exit {rc}: {tail}" if rc != 0 else None
    rows = []
    for i, (j, o, d) in enumerate(zip(g.jobs, outs, dirs)):
        if (d / "rows.json").exists():   # stored before a kill that stopped the group half-way: keep it
            rows += json.loads((d / "rows.json").read_text())
            continue
        r, c = [], {}
        for seed in j.seeds:
            row, cur = done.get((i, seed)) or _row_of(j, o, plan, seed, reason_all)
            r.append(row)
            c.update(cur)
        if len(g.jobs) > 1:
            _reset(d)
            (d / "fused.txt").write_text(f"simulated in jobs/{g.key}\n")
        _store(d, r, c)
        rows += r
    if len(g.jobs) > 1:
        for o in outs:
            shutil.rmtree(o, ignore_errors=True)
    return rows


def run_job(job: Job, body: str, plan, rundir: Path, timeout=600):
    """Simulate one job and return its rows (also written to rows.json)."""
    return run_group(Group((job,)), {job.bench: body}, plan, Path(rundir), timeout)


def salted(jobs, bodies, plan):
    """Jobs keyed also by what their deck is made of: the bench netlist (with the
    cell), the bench's rendered control text (all its variants), and the
    simulation environment (ngspice version, .spiceinit with its OSDI binaries,
    every model file the deck includes), so neither a changed bench nor a model
    or simulator update is ever served from the cache; the cell digest is
    already in the run folder's name."""
    dig = {}
    init = _spiceinit_text()
    for j in jobs:
        if j.bench not in dig:
            b = BENCHES[j.bench]
            ctl = "".join(b.control("OUT", 1.2, plan, {"q0": 0.0, **{k: v for k, v in var.items() if k != "q0"}})
                          for var in b.variants.values())
            ver = f"v{b.version}" if b.version > 1 else ""
            tim = {k: v for k, v in getattr(plan, "tran", {}).items() if k in b.params}
            ver += repr(tim) if tim else ""   # plan timing (none: the same key as before it existed)
            env = environment_digest(".lib cornerMOSlv.lib mos_tt\n" + bodies[j.bench], init)
            dig[j.bench] = hashlib.sha1((bodies[j.bench] + ctl + repr(b.params) + ver + env).encode()).hexdigest()[:10]
    return [replace(j, salt=dig[j.bench]) for j in jobs]


def _spiceinit_text():
    return (kit_dir() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"


def _analyses(bench):
    """Analyses per sample of a bench's control snippet (its cost weight); a bench
    whose control text is generated in code (no .ctl file) counts as one."""
    f = BENCH_DIR / f"{BENCHES[bench].ctl}.ctl"
    if not f.is_file():
        return 1
    return max(1, len(re.findall(r"^\s*(?:dc|tran|op)\b", f.read_text(), flags=re.I | re.M)))


def balance(groups):
    """Longest first (cost ~ samples x analyses; a write butterfly costs twice a
    hold butterfly): the pool's tail is short."""
    return sorted(groups, key=lambda g: sum(len(j.seeds) * _analyses(j.bench) for j in g.jobs), reverse=True)


def run_jobs(jobs, bodies, plan, rundir: Path, workers=None, progress=True, scheduler=None, fused=True):
    """Run jobs on a local pool of ngspice processes (default), or hand them to a
    Dask distributed scheduler (``scheduler``: an address such as
    tcp://host:8786, or a dask Client); returns all rows.

    ``fused``: jobs that can share one ngspice process do (see ``fuse``).
    Ctrl-C (KeyboardInterrupt) stops the pool at once: running ngspice
    processes are killed, finished jobs keep their rows.json, and the
    KeyboardInterrupt is raised again.

    With Dask the run folder must be on a file system the workers share; a job
    is idempotent (its folder is reset and rows.json is written atomically), so
    a task that Dask reschedules after a worker died gives the same rows."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    spiceinit(rundir)
    workers = workers or os.cpu_count() or 1
    jobs = salted(jobs, bodies, plan)
    groups = fuse(jobs, bodies, plan) if fused else [Group((j,)) for j in jobs]
    groups = balance(groups)
    if scheduler is not None:
        return _run_dask(groups, bodies, plan, rundir, scheduler, progress)
    _STOP.clear()
    rows = []
    bar = None
    if progress:
        try:
            from tqdm import tqdm
            bar = tqdm(total=sum(len(j.seeds) for j in jobs), unit="sample", desc="ngspice (sample x bench)", leave=False)
        except ImportError:
            bar = None
    ex = ThreadPoolExecutor(max_workers=workers)
    try:
        futs = {ex.submit(run_group, g, bodies, plan, rundir): g for g in groups}
        for f in as_completed(futs):
            g = futs[f]
            try:
                rows.extend(f.result())
            except Exception as e:  # noqa: BLE001  a broken job must not lose the others
                rows.extend(r for j in g.jobs for r in _error_rows(j, e))
            if bar:
                bar.update(sum(len(j.seeds) for j in g.jobs))
    except BaseException:
        stop_all()
        ex.shutdown(wait=True, cancel_futures=True)
        raise
    finally:
        ex.shutdown(wait=True)
        if bar:
            bar.close()
    return rows


def _error_rows(j, e):
    why = f"interrupted ({e}); not cached, a rerun retries it" if isinstance(e, Interrupted) else f"{type(e).__name__}: {e}"
    return [dict(bench=j.bench, variant=j.variant, set=j.set, corner=j.corner, temp=j.temp, vdd=j.vdd, seed=s,
                 mismatch=j.mismatch, **_param_cols(j), status="error", reason=why,
                 job=j.key) for s in j.seeds]


def _run_dask(groups, bodies, plan, rundir, scheduler, progress):
    from dask.distributed import Client, as_completed as dask_completed
    client = scheduler if isinstance(scheduler, Client) else Client(scheduler)
    own = client is not scheduler
    try:
        client.run(spiceinit, rundir)   # every worker sees the same run folder
        futs = [client.submit(run_group, g, bodies, plan, rundir, pure=False, key=f"job-{g.key}")
                for g in groups]
        by_key = {f.key: g for f, g in zip(futs, groups)}
        rows = []
        for f in dask_completed(futs):
            try:
                rows.extend(f.result())
            except Exception as e:  # noqa: BLE001  (e.g. a task that killed its worker too often)
                rows.extend(r for j in by_key[f.key].jobs for r in _error_rows(j, e))
        return rows
    finally:
        if own:
            client.close()


def combine_variants(rows):
    """One row per (bench, condition, seed): metrics combined over variants
    (the bench's combine rule: min, max, else the first variant's value).
    Vectorised per bench (a 500-sample run has ~10^4 rows); the variants are
    sorted first, so the table does not depend on the order jobs finished in."""
    import pandas as pd
    df = pd.DataFrame(rows)
    if df.empty:
        return df
    keys = ["bench", "set", "corner", "temp", "vdd", "vgnd", "vbl", "seed"]
    for k in ("vgnd", "vbl"):
        if k not in df.columns:
            df[k] = float("nan")
    df = df.sort_values(keys + ["variant"], kind="stable").reset_index(drop=True)
    df["_bad"] = df.status != "ok"
    df["_vj"] = df.variant.astype(str) + ":" + df.job.astype(str)
    df["_why"] = np.where(df._bad, df.variant.where(df.variant != "", "variant").astype(str) + ": "
                          + df.reason.astype(str), "")
    skip = set(keys) | {"variant", "status", "reason", "mismatch", "job", "_bad", "_vj", "_why"}
    parts = []
    for name, gb in df.groupby("bench", sort=True):
        bench = BENCHES[name]
        cols = [c for c in gb.columns if c not in skip and gb[c].notna().any()]
        g = gb.groupby(keys, dropna=False, sort=True)
        r = g.agg({**{c: bench.combine.get(c) if bench.combine.get(c) in ("min", "max") else "first" for c in cols},
                   "mismatch": "first", "_bad": "any", "_vj": ";".join,
                   "_why": lambda w: "; ".join(x for x in w if x)})
        r = r.reset_index()
        r["mismatch"] = r.mismatch.astype(bool)
        r["status"] = np.where(r._bad, "error", "ok")
        r = r.rename(columns={"_vj": "job", "_why": "reason"}).drop(columns="_bad")
        parts.append(r)
    df = pd.concat(parts, ignore_index=True)
    df["sample"] = 0
    # sample index: 0 nominal, k = position of the seed in the set's MC list
    for (_, _), g in df.groupby(["set", "bench"]):
        seeds = sorted(s for s in g.seed.unique() if s)
        idx = {s: i + 1 for i, s in enumerate(seeds)}
        df.loc[g.index, "sample"] = [idx.get(s, 0) for s in g.seed]
    front = keys + ["sample", "mismatch", "status", "reason", "job"]
    return df[front + [c for c in df.columns if c not in front]]
