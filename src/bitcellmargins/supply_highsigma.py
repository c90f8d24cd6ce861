"""High-sigma supply statement: P(a read upsets under the ripple + bounce stimulus).

The limit state is the dynamic read margin of the DC-like combined case of
``supply.DC_CASE`` (the cell VDD offset down, VGND up by the spec bounce; the
tolerated extra VDD offset, found by bisection): a sample fails when it upsets
at the spec amplitude (extra < 0).  The variables are the 24 mismatch
variables of the cell under test x1 (``highsigma.mismatch_variables``; the 15
other cells of the column and the periphery stay nominal); they are set with
``alter`` on the nominal corner section, as in ``highsigma``.

The stored value: the bench reads a stored Q = 0; the other stored value with
mismatch z is the same read of the mirrored cell (left and right devices
swapped), so ``g`` returns two components, [extra(z), extra(mirror(z))], and
a sample fails when either does (the two read upsets of one cell).  The
most probable failure point is searched on the first component only (HL-RF on
the bisected margin, ``highsigma.mpfp``); the second component's is its
mirror image.  Mixture importance sampling (``highsigma.estimate``) then needs
only the verdict at the spec amplitude (one transient per component).
"""
from __future__ import annotations

import dataclasses
import os
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .benches import SampleError
from .highsigma import explicit_samples, mismatch_variables, physical, run_chunks
from .netlist import bench_netlist, cell_from_schematic, kit_dir, pdk_env
from .supply import DC_CASE, SUPPLY_BENCHES, make_parse, spec_only


def mirror_index(vars_):
    """Permutation taking each variable to its mirror device (L <-> R)."""
    names = [v.name for v in vars_]
    swap = {"L": "R", "R": "L"}
    out = []
    for v in vars_:
        inst = v.inst[:-1] + swap[v.inst[-1]]
        out.append(names.index(f"{inst}.{v.param}"))
    return np.array(out)


@dataclass
class SupplySimulator:
    """Evaluates the DC-like supply case for explicit mismatch vectors.

    ``mode``: "margin" (bisected extra VDD offset, V) or "spec" (+1 kept / -1
    upset at the spec amplitude)."""
    body: str
    vars: list
    corner: str = "fs"
    temp: float = 125.0
    vdd: float = 1.08
    chunk: int = 8
    workers: int = 2
    workdir: str | None = None
    mode: str = "margin"
    nsim: int = 0
    nerr: int = 0
    seconds: float = 0.0
    _mirror: np.ndarray = field(default=None, repr=False)

    def __post_init__(self):
        self.workdir = self.workdir or tempfile.mkdtemp(prefix="suphs_")
        wd = Path(self.workdir)
        wd.mkdir(parents=True, exist_ok=True)
        src = kit_dir() / "libs.tech/ngspice/.spiceinit"
        (wd / ".spiceinit").write_text(src.read_text() + "\nset num_threads=1\n")
        self._mirror = mirror_index(self.vars)

    def bench(self):
        case = dataclasses.replace(DC_CASE, nph=1)
        case = spec_only([case])[0] if self.mode == "spec" else case
        return dataclasses.replace(SUPPLY_BENCHES["dc_read"], cases=(case,), parse=make_parse((case,)))

    def deck(self, values, outrel):
        b = self.bench()
        plan = SimpleNamespace(dc_step=0.005, retention={"vdd_start": 0.5, "vdd_stop": 0.05, "resolution": 0.01})
        ctl = b.control(outrel, self.vdd, plan, {"q0": 0.0})
        prm = dict(vdd=self.vdd, vcell=self.vdd, vbl=self.vdd, vblb=self.vdd, vgnd=0.0, q0=0.0, **b.params)
        loop = [".control", "set noaskquit", *explicit_samples(self.vars, values, ctl), "quit", ".endc"]
        return "\n".join([f"* supply high-sigma {self.corner} {self.temp:g}C vdd={self.vdd:g} mode={self.mode}",
                          f".lib cornerMOSlv.lib mos_{self.corner}", f".temp {self.temp:g}",
                          ".param " + " ".join(f"{k}={v:.6g}" for k, v in prm.items()),
                          ".options gmin=1e-15", self.body, *loop, ".end", ""])

    def g(self, z):
        """(n, 2): the first component (stored Q = 0 with z) and the mirror (the
        other stored value); in "margin" mode (the MPFP search, which follows the
        first component) the second column is not simulated (NaN)."""
        z = np.atleast_2d(np.asarray(z, float))
        n = len(z)
        rows = z if self.mode == "margin" else np.vstack([z, z[:, self._mirror]])
        t0 = time.time()
        out = run_chunks(self, physical(self.vars, rows), _run_chunk, len(rows))
        self.nsim += len(rows)
        self.nerr += int(np.isnan(out).sum())
        self.seconds += time.time() - t0
        second = np.full(n, np.nan) if self.mode == "margin" else out[n:]
        return np.column_stack([out[:n], second])


def _run_chunk(task):
    sim, vals, a = task
    d = Path(tempfile.mkdtemp(prefix="j", dir=sim.workdir))
    rel = os.path.relpath(d, sim.workdir)
    (d / "deck.sp").write_text(sim.deck(vals, rel))
    try:
        subprocess.run(["ngspice", "-b", str(d / "deck.sp")], cwd=sim.workdir, env=pdk_env(),
                       capture_output=True, text=True, timeout=120 + 60 * len(vals))
    except subprocess.TimeoutExpired:
        pass
    b = sim.bench()
    c = b.cases[0]
    out = np.full(len(vals), np.nan)
    for k in range(len(vals)):
        try:
            met, _ = b.parse(d, k, {"vdd": sim.vdd}, "")
            out[k] = met[f"extra_{c.name}"] if sim.mode == "margin" else (-1.0 if met[f"upset_{c.name}"] else 1.0)
        except (SampleError, ValueError, IndexError):
            pass
    shutil.rmtree(d, ignore_errors=True)
    return a, out


def supply_simulator(workdir=None, schematic=None, **kw):
    from .benches import ROOT
    wd = Path(workdir or tempfile.mkdtemp(prefix="suphs_"))
    cell = cell_from_schematic(schematic or ROOT / "cells/sram6t/sram6t.sch", wd / "cell")
    body = bench_netlist(SUPPLY_BENCHES["dc_read"].sch, cell, wd / "bench")
    return SupplySimulator(body=body, vars=mismatch_variables(cell.text), workdir=str(wd / "runs"), **kw)
