"""End to end: cell + plan -> results table (pandas) -> results.csv."""
from __future__ import annotations

import hashlib
import re
from pathlib import Path

import pandas as pd

from .benches import BENCHES, ROOT
from .netlist import NetlistError, bench_netlist, cell_from_schematic, cell_from_spice, check_cell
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
        atomic_csv(df, out / results_name(label))
        atomic_write_text(out / ("rundir.txt" if label == "schematic" else f"rundir_{label}.txt"),
                          str(rundir.resolve()) + "\n")
    return df


def substitute_block(text, name, spice):
    """The bench netlist ``text`` with the subcircuit ``name`` replaced by the
    one in the file ``spice`` (e.g. the extracted colnbl); instances are
    rewritten by port name (the extracted port order differs)."""
    blk = Path(spice).read_text()
    blk = re.sub(r"\n\+", " ", blk)
    mm = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n.*?^\.ends[^\n]*", blk, flags=re.I | re.M | re.S)
    if not mm:
        raise NetlistError(f"{spice}: no .subckt {name}")
    new_ports = [p for p in mm.group(1).split() if "=" not in p]
    old = re.search(rf"^\*?\.subckt\s+{name}\s+([^\n]*)\n.*?^\*?\.ends[^\n]*\n?", text, flags=re.I | re.M | re.S)
    if not old:
        raise NetlistError(f"bench has no subcircuit {name}")
    old_ports = [p.upper() for p in old.group(1).split() if "=" not in p]
    if sorted(old_ports) != sorted(p.upper() for p in new_ports):
        raise NetlistError(f"{spice}: ports {new_ports} differ from the schematic's {old_ports}")
    text = text[:old.start()] + text[old.end():]
    lines = []
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][:1] in "xX" and tok[-1] == name and len(tok) == len(old_ports) + 2:
            nets = dict(zip(old_ports, tok[1:-1]))
            ln = " ".join([tok[0]] + [nets[p.upper()] for p in new_ports] + [name])
        lines.append(ln)
    return "\n".join(lines) + "\n" + mm.group(0) + "\n"


def characterize_blocks(plan, out, label="schematic", blocks=None, workers=2, progress=False,
                        cell_sch=ROOT / "cells/sram6t/sram6t.sch"):
    """characterize() for the benches of a block study (NBL, replica) on the default
    cell, with ``blocks`` ({subcircuit: SPICE file}, e.g. an extracted view) in
    place of the schematic subcircuits in every bench that holds them; writes
    out/results[_label].csv and returns the table."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    p = load_plan(plan)
    work = out / "netlists"
    cell = cell_from_schematic(cell_sch, work)
    bodies = {}
    for b in sorted({b for c in p.conditions for b in c.benches}):
        body = bench_netlist(BENCHES[b].sch, cell, work / b)
        for name, spice in (blocks or {}).items():
            if re.search(rf"^\.subckt\s+{name}\b", body, flags=re.I | re.M):
                body = substitute_block(body, name, spice)
        bodies[b] = body
    tag = cell.digest + "".join("-" + hashlib.sha256(Path(f).read_bytes()).hexdigest()[:8]
                                for _, f in sorted((blocks or {}).items()))
    rows = run_jobs(make_jobs(p), bodies, p, out / "runs" / f"{label}-{tag}", workers=workers, progress=progress)
    df = combine_variants(rows)
    df.insert(0, "view", label)
    atomic_csv(df, out / results_name(label))
    atomic_write_text(out / ("rundir.txt" if label == "schematic" else f"rundir_{label}.txt"),
                      str((out / "runs" / f"{label}-{tag}").resolve()) + "\n")
    return df
