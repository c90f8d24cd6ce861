"""End to end: cell + plan -> results table (pandas) -> results.csv."""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from .benches import BENCHES
from .netlist import bench_netlist, cell_from_schematic, cell_from_spice
from .plan import load_plan
from .simulate import combine_variants, make_jobs, run_jobs


def characterize(schematic=None, plan="plans/quick.yaml", out="build/sram6t", cell_netlist=None,
                 workers=None, progress=True, label="schematic", scheduler=None) -> pd.DataFrame:
    """Characterise a cell on a plan; returns the table and writes ``out/results.csv``.

    ``schematic``: xschem cell schematic; or ``cell_netlist``: a SPICE file with
    the cell subcircuit (e.g. an extracted netlist).  ``label`` tags the rows
    (schematic / extracted) so both views can share one table.
    """
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    p = load_plan(plan)
    work = out / "netlists"
    if cell_netlist:
        cell = cell_from_spice(cell_netlist)
    else:
        cell = cell_from_schematic(schematic or "cells/sram6t/sram6t.sch", work)
    benches = sorted({b for c in p.conditions for b in c.benches})
    bodies = {b: bench_netlist(BENCHES[b].sch, cell, work / b) for b in benches}
    # a bench may swap a block for another view of it (the extracted assist blocks)
    bodies = {b: getattr(BENCHES[b], "post_netlist", lambda t: t)(t) for b, t in bodies.items()}
    rundir = out / "runs" / f"{label}-{cell.digest}"
    jobs = make_jobs(p)
    rows = run_jobs(jobs, bodies, p, rundir, workers=workers, progress=progress, scheduler=scheduler)
    df = combine_variants(rows)
    df.insert(0, "view", label)
    df.insert(1, "cell", cell.name)
    df.insert(2, "cell_digest", cell.digest)
    df.insert(3, "plan", p.name)
    df = df.sort_values(["bench", "set", "corner", "temp", "vdd", "vgnd", "vbl", "sample"]).reset_index(drop=True)
    df.to_csv(out / f"results{'' if label == 'schematic' else '_' + label}.csv", index=False)
    (out / ("rundir.txt" if label == "schematic" else f"rundir_{label}.txt")).write_text(str(rundir.resolve()) + "\n")
    return df
