"""End to end: cell + plan -> results table (pandas) -> results.csv."""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from .benches import BENCHES
from .netlist import bench_netlist, cell_from_schematic, cell_from_spice, check_cell
from .plan import load_plan
from .runsafe import OutLock, atomic_csv, atomic_write_text, preflight
from .simulate import combine_variants, make_jobs, run_jobs


def results_name(label):
    return f"results{'' if label == 'schematic' else '_' + label}.csv"


def characterize(schematic=None, plan="plans/quick.yaml", out="build/sram6t", cell_netlist=None,
                 workers=None, progress=True, label="schematic", scheduler=None, subckt=None) -> pd.DataFrame:
    """Characterise a cell on a plan; returns the table and writes ``out/results.csv``.

    ``schematic``: xschem cell schematic; or ``cell_netlist``: a SPICE file with
    the cell subcircuit (e.g. an extracted netlist; ``subckt`` names it when the
    file holds several).  ``label`` tags the rows (schematic / extracted) so
    both views can share one table.

    Checks before any job: the plan, ngspice and the PDK, the cell's structure
    (runsafe.RunError / PlanError / NetlistError).  One run at a time per
    ``out`` folder (a second gets a RunError naming the holder's pid).
    results.csv is replaced atomically, so a failed write keeps the old one.
    """
    out = Path(out)
    p = load_plan(plan)
    preflight(need_xschem=not cell_netlist)
    with OutLock(out):
        work = out / "netlists"
        if cell_netlist:
            cell = cell_from_spice(cell_netlist, subckt)
        else:
            cell = cell_from_schematic(schematic or "cells/sram6t/sram6t.sch", work)
        check_cell(cell)
        benches = sorted({b for c in p.conditions for b in c.benches})
        bodies = {b: bench_netlist(BENCHES[b].sch, cell, work / b) for b in benches}
        rundir = out / "runs" / f"{label}-{cell.digest}"
        jobs = make_jobs(p)
        rows = run_jobs(jobs, bodies, p, rundir, workers=workers, progress=progress, scheduler=scheduler)
        df = combine_variants(rows)
        df.insert(0, "view", label)
        df.insert(1, "cell", cell.name)
        df.insert(2, "cell_digest", cell.digest)
        df.insert(3, "plan", p.name)
        df = df.sort_values(["bench", "set", "corner", "temp", "vdd", "vgnd", "vbl", "sample"]).reset_index(drop=True)
        atomic_csv(df, out / results_name(label))
        atomic_write_text(out / ("rundir.txt" if label == "schematic" else f"rundir_{label}.txt"),
                          str(rundir.resolve()) + "\n")
    return df
