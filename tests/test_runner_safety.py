"""No lost results (issue 14): a run killed at a random point and resumed, a
sample whose ngspice is killed (as the OOM killer does), Ctrl-C, two runs on
one --out, the cache key of the simulation environment, atomic writes, and
honest spec verdicts with failed samples."""
import errno
import os
import random
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from bitcellmargins import runsafe
from bitcellmargins.characterize import characterize

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells/sram6t/sram6t.sch"
# 8 ngspice processes: per corner the fused butterflies (nominal, 6 MC) and the N-curve
PLAN = ("benches: [hold_butterfly, read_butterfly, write_butterfly, ncurve]\nsets:\n"
        "  - {name: mc, corners: [tt, ss], temperatures: [27], vdd: [1.2], mc: {samples: 6, seed: 11}}\n")
N_GROUPS = 8


def _cli(out, plan, workers=2):
    return [sys.executable, "-m", "bitcellmargins.cli", "characterize", "--plan", str(plan), "--out", str(out),
            "--schematic", str(CELL), "--workers", str(workers), "--no-datasheet", "--quiet"]


def _env():
    e = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT / "src"))
    return e


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    d = tmp_path_factory.mktemp("clean")
    (d / "plan.yaml").write_text(PLAN)
    r = subprocess.run(_cli(d / "out", d / "plan.yaml"), cwd=ROOT, env=_env(), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return pd.read_csv(d / "out/results.csv"), d / "plan.yaml"


def _rows_done(out):
    return list(out.glob("runs/*/jobs/*/rows.json"))


def _wait(pred, timeout=120):
    t0 = time.time()
    while not pred():
        if time.time() - t0 > timeout:
            raise TimeoutError
        time.sleep(0.02)


def _ngspice_under(out):
    """pids of ngspice processes running in a run folder under ``out``."""
    pids = []
    for p in Path("/proc").iterdir():
        if not p.name.isdigit():
            continue
        try:
            if b"ngspice" in (p / "cmdline").read_bytes() and str(out) in os.readlink(p / "cwd"):
                pids.append(int(p.name))
        except OSError:
            continue
    return pids


def _same_as_clean(out, ref):
    df = pd.read_csv(out / "results.csv")
    pd.testing.assert_frame_equal(df, ref)   # row for row, same seeds, same numbers


def test_killed_at_a_random_point_then_resumed_equals_a_clean_run(clean, tmp_path):
    ref, plan = clean
    rng = random.Random()
    k = rng.randint(1, 4)               # kill after k of the 8 processes wrote their rows...
    delay = rng.uniform(0.0, 0.4)       # ...plus a random delay: often mid-ngspice, sometimes mid-write
    out = tmp_path / "out"
    p = subprocess.Popen(_cli(out, plan), cwd=ROOT, env=_env(), start_new_session=True,
                         stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _wait(lambda: len(_rows_done(out)) >= 3 * min(k, 2) or p.poll() is not None)
    time.sleep(delay)
    os.killpg(p.pid, signal.SIGKILL)
    p.wait()
    assert not (out / "results.csv").exists(), f"the kill (k={k}, delay={delay:.2f}) should land mid-run"
    r = subprocess.run(_cli(out, plan), cwd=ROOT, env=_env(), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    _same_as_clean(out, ref)


def test_a_killed_ngspice_is_retried_not_stored_as_a_failure(clean, tmp_path):
    """SIGKILL of one ngspice (the OOM killer's way): this run reports the
    samples as failed (exit 1), but nothing is cached; the rerun equals a clean run."""
    ref, plan = clean
    out = tmp_path / "out"
    p = subprocess.Popen(_cli(out, plan, workers=1), cwd=ROOT, env=_env(), stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True)
    _wait(lambda: _rows_done(out) and _ngspice_under(out))
    victim = _ngspice_under(out)[0]
    os.kill(victim, signal.SIGKILL)
    _, err = p.communicate(timeout=300)
    assert p.returncode == 1
    assert "killed by signal 9" in err and "not cached" in err
    df = pd.read_csv(out / "results.csv")
    assert 0 < (df.status != "ok").sum() < len(df)
    r = subprocess.run(_cli(out, plan), cwd=ROOT, env=_env(), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    _same_as_clean(out, ref)


def test_a_killed_runner_leaves_no_ngspice_writing_into_its_folder(clean, tmp_path):
    """SIGKILL of the runner alone (the OOM killer picks the biggest process):
    its ngspice processes die with it, and the resumed run equals a clean run."""
    ref, plan = clean
    out = tmp_path / "out"
    p = subprocess.Popen(_cli(out, plan), cwd=ROOT, env=_env(), stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _wait(lambda: _ngspice_under(out))
    os.kill(p.pid, signal.SIGKILL)
    p.wait()
    _wait(lambda: not _ngspice_under(out), timeout=5)
    r = subprocess.run(_cli(out, plan), cwd=ROOT, env=_env(), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    _same_as_clean(out, ref)


def test_ctrl_c_stops_promptly_kills_workers_and_keeps_finished_rows(clean, tmp_path):
    ref, plan = clean
    out = tmp_path / "out"
    p = subprocess.Popen(_cli(out, plan), cwd=ROOT, env=_env(), stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True)
    _wait(lambda: _rows_done(out) and _ngspice_under(out))
    done = {f: f.read_bytes() for f in _rows_done(out)}
    t0 = time.time()
    p.send_signal(signal.SIGINT)
    _, err = p.communicate(timeout=30)
    dt = time.time() - t0
    assert p.returncode == 130 and "interrupted" in err
    assert dt < 5.0, f"Ctrl-C took {dt:.1f} s"
    time.sleep(0.2)
    assert _ngspice_under(out) == [], "ngspice workers left running"
    assert all(f.read_bytes() == b for f, b in done.items())
    assert not (out / "results.csv").exists()
    r = subprocess.run(_cli(out, plan), cwd=ROOT, env=_env(), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    _same_as_clean(out, ref)


def test_two_concurrent_runs_on_one_out_folder(clean, tmp_path):
    ref, plan = clean
    out = tmp_path / "out"
    a = subprocess.Popen(_cli(out, plan), cwd=ROOT, env=_env(), stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                         text=True)
    lock = out / ".bitcellmargins.lock"
    _wait(lambda: lock.exists() and lock.read_text().strip() == str(a.pid))
    b = subprocess.run(_cli(out, plan), cwd=ROOT, env=_env(), capture_output=True, text=True)
    assert b.returncode == 1
    assert f"another run (pid {a.pid})" in b.stderr and str(out) in b.stderr
    a.communicate(timeout=300)
    assert a.returncode == 0
    _same_as_clean(out, ref)


def test_cache_key_follows_models_and_ngspice_version(tmp_path, monkeypatch):
    """A changed model file (also one included by an included file) or another
    ngspice version changes the digest that keys every job."""
    lib = tmp_path / "models"
    lib.mkdir()
    (lib / "top.lib").write_text(".lib tt\n.include inner.lib\n.endl tt\n")
    (lib / "inner.lib").write_text(".model m nmos level=1 vto=0.4\n")
    deck = f".lib {lib / 'top.lib'} tt\nX1 a b c sram6t\n"
    d0 = runsafe.environment_digest(deck, "init")
    assert set(runsafe.included_files(deck)) == {lib / "top.lib", lib / "inner.lib"}
    (lib / "inner.lib").write_text(".model m nmos level=1 vto=0.41\n")
    runsafe.environment_digest.cache_clear()
    d1 = runsafe.environment_digest(deck, "init")
    assert d1 != d0
    monkeypatch.setattr(runsafe, "ngspice_version", lambda: "ngspice-99")
    runsafe.environment_digest.cache_clear()
    assert runsafe.environment_digest(deck, "init") not in (d0, d1)
    runsafe.environment_digest.cache_clear()


def test_atomic_write_keeps_the_old_file_on_a_full_disk(tmp_path, monkeypatch):
    f = tmp_path / "results.csv"
    f.write_text("old,rows\n1,2\n")

    def full(fd):
        raise OSError(errno.ENOSPC, "No space left on device")
    monkeypatch.setattr(runsafe.os, "fsync", full)
    with pytest.raises(runsafe.RunError, match="results.csv.*no space left"):
        runsafe.atomic_csv(pd.DataFrame({"a": range(1000)}), f)
    assert f.read_text() == "old,rows\n1,2\n"
    assert [p.name for p in tmp_path.iterdir()] == ["results.csv"]


# ------------------------------------------------------------------ honest verdicts
def _table(read_fail=0, leak_fail=0, n=20, all_fail=False):
    rng = np.random.default_rng(3)
    rows = []
    for k in range(n + 1):
        rows.append(dict(view="schematic", bench="read_butterfly", set="corners", corner="tt", temp=27.0, vdd=1.2,
                         vgnd=0.0, vbl=1.2, sample=k, seed=k, status="ok", read_snm=0.2 + 0.01 * rng.standard_normal()))
        rows.append(dict(view="schematic", bench="leakage", set="corners", corner="tt", temp=27.0, vdd=1.2,
                         vgnd=0.0, vbl=1.2, sample=k, seed=k, status="ok", leak_total=2e-11))
    df = pd.DataFrame(rows)
    rb = df.index[df.bench == "read_butterfly"]
    bad_r = rb if all_fail else rb[1:1 + read_fail]
    df.loc[bad_r, ["status", "read_snm"]] = ["error", np.nan]
    lk = df.index[df.bench == "leakage"][1:1 + leak_fail]
    df.loc[lk, ["status", "leak_total"]] = ["error", np.nan]
    return df


SPEC = {"specs": [
    {"name": "rsnm", "metric": "read_snm", "limit": {"min": 0.1}, "unit": "V", "where": {"set": "corners"},
     "statistic": "worst"},
    {"name": "rsnm_ms", "metric": "read_snm", "limit": {"min": 5}, "unit": "", "where": {"sample": "mc"},
     "statistic": "mu_over_sigma"},
    {"name": "leak", "metric": "leak_total", "limit": {"max": 1e-9}, "unit": "A", "where": {"set": "corners"},
     "statistic": "worst"}]}


def _verdicts(df):
    from bitcellmargins.datasheet import evaluate_spec
    ev = evaluate_spec(df, SPEC)
    return dict(zip(ev.name, ev.result)), dict(zip(ev.name, ev.value))


def test_a_failed_sample_fails_only_the_rows_it_feeds_and_is_counted():
    res, val = _verdicts(_table())
    assert res == {"rsnm": "PASS", "rsnm_ms": "PASS", "leak": "PASS"}
    res, val = _verdicts(_table(leak_fail=2))          # a leakage failure...
    assert res == {"rsnm": "PASS", "rsnm_ms": "PASS", "leak": "FAIL"}   # ...fails the leakage row only
    assert "2 failed samples" in val["leak"]
    res, val = _verdicts(_table(read_fail=3))
    assert res == {"rsnm": "FAIL", "rsnm_ms": "FAIL", "leak": "PASS"}
    assert "3 failed samples" in val["rsnm"] and "3 failed samples" in val["rsnm_ms"]


def test_all_samples_failed_is_fail_not_not_run():
    res, val = _verdicts(_table(all_fail=True))
    assert res["rsnm"] == "FAIL" and res["rsnm_ms"] == "FAIL"
    assert "21 samples failed" in val["rsnm"]


def test_fused_decks_give_the_separate_decks_numbers(tmp_path):
    """Hold, read and write butterflies in one process (one mc_source per
    sample, sources set by alter) = the three benches in their own decks: the
    same mismatch draws, the same margins."""
    from bitcellmargins.benches import BENCHES
    from bitcellmargins.netlist import bench_netlist, cell_from_schematic
    from bitcellmargins.plan import load_plan
    from bitcellmargins.simulate import combine_variants, fuse, make_jobs, run_jobs, salted
    (tmp_path / "p.yaml").write_text("benches: [hold_butterfly, read_butterfly, write_butterfly, ncurve]\nsets:\n"
                                     "  - {name: mc, corners: [sf], temperatures: [27], vdd: [1.08], "
                                     "mc: {samples: 4, seed: 5}}\n")
    plan = load_plan(tmp_path / "p.yaml")
    cell = cell_from_schematic(CELL, tmp_path / "net")
    bodies = {b: bench_netlist(BENCHES[b].sch, cell, tmp_path / "net" / b) for b in plan.benches}
    jobs = make_jobs(plan)
    groups = fuse(salted(jobs, bodies, plan), bodies, plan)
    assert sorted(len(g.jobs) for g in groups) == [1, 1, 3, 3]   # ncurve alone, butterflies fused
    a = combine_variants(run_jobs(jobs, bodies, plan, tmp_path / "fused", workers=2, progress=False))
    b = combine_variants(run_jobs(jobs, bodies, plan, tmp_path / "sep", workers=2, progress=False, fused=False))
    assert (a.status == "ok").all() and len(a) == len(b) == 4 * 5
    for m in ["hold_snm", "read_snm", "wnm", "vread0_l", "vwrite0_r", "svnm"]:
        assert np.allclose(a[m].astype(float), b[m].astype(float), atol=1e-6, equal_nan=True), m
    assert a.read_snm.nunique() == 5    # and the samples differ from each other
