"""Runner robustness: a killed run resumes without recomputing or losing rows,
and a Dask cluster (with a worker killed mid-run) gives the local pool's results."""
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from bitcellmargins.characterize import characterize

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells/sram6t/sram6t.sch"
PLAN = ("benches: [hold_butterfly, read_butterfly]\nsets:\n"
        "  - {name: mc, corners: [tt, ss], temperatures: [27], vdd: [1.2], mc: {samples: 14, seed: 3}}\n")
METRICS = ["hold_snm", "read_snm", "vread0_l", "vtrip_r"]


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    d = tmp_path_factory.mktemp("ref")
    (d / "plan.yaml").write_text(PLAN)
    return characterize(CELL, d / "plan.yaml", d / "out", progress=False, workers=2), d / "plan.yaml"


def _same(a, b):
    k = ["bench", "corner", "seed"]
    a = a.sort_values(k).reset_index(drop=True)
    b = b.sort_values(k).reset_index(drop=True)
    assert len(a) == len(b) == 2 * 2 * 15
    assert (a[k].values == b[k].values).all()
    for m in METRICS:
        assert np.allclose(a[m].astype(float), b[m].astype(float), equal_nan=True, atol=1e-12), m


def test_killed_run_resumes_without_recomputing(reference, tmp_path):
    ref, plan = reference
    out = tmp_path / "out"
    cmd = [sys.executable, "-m", "bitcellmargins.cli", "characterize", "--plan", str(plan), "--out", str(out),
           "--schematic", str(CELL), "--workers", "1", "--no-datasheet", "--quiet"]
    p = subprocess.Popen(cmd, cwd=ROOT, start_new_session=True)
    t0 = time.time()
    while not list(out.glob("runs/*/jobs/*/rows.json")) and time.time() - t0 < 120:
        time.sleep(0.2)
    os.killpg(p.pid, signal.SIGKILL)
    p.wait()
    done = {f: f.stat().st_mtime_ns for f in out.glob("runs/*/jobs/*/rows.json")}
    assert 0 < len(done) < 8, "the kill should land mid-run"
    assert not (out / "results.csv").exists()
    df = characterize(CELL, plan, out, progress=False, workers=2)
    assert all(f.stat().st_mtime_ns == t for f, t in done.items())   # finished jobs not recomputed
    _same(df, ref)


def test_dask_cluster_matches_local_pool_with_a_worker_killed(reference, tmp_path):
    import dask.distributed as distributed     # a test dependency (pyproject [test])
    ref, plan = reference
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True,
                                  dashboard_address=None) as cluster, distributed.Client(cluster) as client:
        pids = list(client.run(os.getpid).values())
        out = tmp_path / "dask"

        def killer():
            t0 = time.time()
            while not list(out.glob("runs/*/jobs/*/deck.sp")) and time.time() - t0 < 60:
                time.sleep(0.05)
            time.sleep(0.3)
            os.kill(pids[0], signal.SIGKILL)   # a worker dies mid-run

        import threading
        th = threading.Thread(target=killer)
        th.start()
        df = characterize(CELL, plan, out, progress=False, scheduler=client)
        th.join()
    assert (df.status == "ok").all()
    _same(df, ref)
