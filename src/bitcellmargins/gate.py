"""The spec gate (issue 9): every block's spec held against a fresh short run.

``bitcellmargins check`` discovers ``cells/*/gate.yaml``.  A gate file names
the block, its ``spec.yaml`` and the short-form commands of its benches::

    block: sram6t
    spec: spec.yaml                  # relative to the gate file's folder
    runs:                            # from the repo root, in order
      - cmd: "{bcm} characterize --plan plans/gate.yaml --out {out}/cell --no-datasheet"
        results: ["{out}/cell/results.csv"]

(``{bcm}`` the kit's CLI, ``{py}`` its Python, ``{out}`` build/gate/<block>,
``{workers}`` the worker count.)  The result tables are concatenated and every
row of the spec is evaluated on them with ``datasheet.evaluate_spec``.  A row's
``where`` may reach beyond the conditions the gate ran (the spec covers the
whole operating range): the row is evaluated on the gate's conditions inside
it, which the printout lists, and the plan's set names are not matched (a gate
plan names its own sets).  A row that no gate condition reaches is NOT RUN and
fails the gate.

The one list of figures not met yet is ``NOT_MET.md`` (a Markdown table:
block, row, brief figure, limit, measured, reason).  The gate fails on a FAIL
that is not listed, and on a listed row that now passes (a stale list).
"""
from __future__ import annotations

import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd
import yaml

from .benches import ROOT
from .datasheet import _default_bias, _where, evaluate_spec, layout_area

GATE_KEYS = {"block", "spec", "runs", "description"}
RUN_KEYS = {"cmd", "results", "timeout"}
FAULT_PREFIX = "fault:"   # NOT_MET.md rows of planted faults that no spec row catches yet
NOT_MET_COLS = ["block", "row", "brief figure", "limit", "measured", "reason"]
CONDITION_KEYS = ("set",)      # plan-set names: a gate plan has its own


class GateError(ValueError):
    """A gate file or NOT_MET.md that cannot be used; names the file and the field."""


def discover(root=ROOT):
    return sorted(Path(root).glob("cells/*/gate.yaml"))


def load_gate(path):
    path = Path(path)
    try:
        g = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise GateError(f"{path}: gate file not found") from None
    except yaml.YAMLError as e:
        raise GateError(f"{path}: not valid YAML: {e}") from None
    if not isinstance(g, dict):
        raise GateError(f"{path}: expected a mapping with block, spec, runs")
    for k in g:
        if k not in GATE_KEYS:
            raise GateError(f"{path}: {k}: unknown key (allowed: {', '.join(sorted(GATE_KEYS))})")
    for k in ("block", "spec", "runs"):
        if k not in g:
            raise GateError(f"{path}: {k}: missing")
    if not isinstance(g["runs"], list) or not g["runs"]:
        raise GateError(f"{path}: runs: expected a non-empty list of {{cmd, results}}")
    for i, r in enumerate(g["runs"]):
        if not isinstance(r, dict) or "cmd" not in r or "results" not in r:
            raise GateError(f"{path}: runs[{i}]: expected a mapping with cmd and results")
        for k in r:
            if k not in RUN_KEYS:
                raise GateError(f"{path}: runs[{i}].{k}: unknown key (allowed: {', '.join(sorted(RUN_KEYS))})")
        if not isinstance(r["results"], list):
            raise GateError(f"{path}: runs[{i}].results: expected a list of CSV paths")
    spec = path.parent / g["spec"]
    if not spec.exists():
        raise GateError(f"{path}: spec: {spec} not found")
    g["spec_path"] = spec
    g["path"] = path
    return g


# ----------------------------------------------------------------- NOT_MET.md
def read_not_met(path):
    """Rows of the NOT_MET.md table as dicts (keys NOT_MET_COLS); [] if absent."""
    path = Path(path)
    if not path.exists():
        return []
    rows, header = [], None
    for n, ln in enumerate(path.read_text().splitlines(), 1):
        if not ln.strip().startswith("|"):
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if header is None:
            header = [c.lower() for c in cells]
            if header[:len(NOT_MET_COLS)] != NOT_MET_COLS:
                raise GateError(f"{path}:{n}: table header must be | {' | '.join(NOT_MET_COLS)} |")
            continue
        if all(re.fullmatch(r":?-+:?", c) for c in cells if c):
            continue
        if len(cells) < len(NOT_MET_COLS) or not cells[0] or not cells[1]:
            raise GateError(f"{path}:{n}: a row needs {len(NOT_MET_COLS)} cells with block and row named")
        rows.append(dict(zip(NOT_MET_COLS, cells)))
    return rows


# ----------------------------------------------------------------- evaluation
def normalise(df, source=""):
    """Result tables of other shapes (the array pattern CSV) in the spec's columns."""
    df = df.copy()
    if "bench" not in df.columns and "pattern" in df.columns:
        df["bench"] = "array_pattern"
        df["set"] = df["pattern"]
        df["sample"] = 0
        df["seed"] = 0
        # a pattern run that did not finish has a reason; one that read wrong bits has none
        reason = df["reason"].fillna("").astype(str) if "reason" in df.columns else pd.Series("", df.index)
        df["status"] = np.where(reason.str.len() > 0, "error", "ok")
    for k, v in dict(view="schematic", set="", sample=0, seed=0, status="ok").items():
        if k not in df.columns:
            df[k] = v
    for k in ("corner", "temp", "vdd", "bench"):
        if k not in df.columns:
            raise GateError(f"{source}: result table lacks the column {k}")
    return df


def gate_spec(spec):
    """The spec with the plan-set names dropped from every row's filter."""
    out = dict(spec)
    out["specs"] = []
    for s in spec.get("specs", []):
        s = dict(s)
        s["where"] = {k: v for k, v in (s.get("where") or {}).items() if k not in CONDITION_KEYS}
        out["specs"].append(s)
    return out


def _covered(df, s):
    """The conditions a row was evaluated on: 'tt 27 C 1.2 V; ... (+n MC)'."""
    where = dict(s.get("where") or {})
    m = s.get("metric")
    if m not in df.columns:
        return "-"
    d = _where(_default_bias(df, where), where).dropna(subset=[m])
    if d.empty:
        return "-"
    parts = []
    for (c, t, v), g in d.groupby(["corner", "temp", "vdd"], dropna=False, sort=False):
        txt = f"{c} {t:g} C" + (f" {v:g} V" if np.isfinite(v) else "")
        n = int((g["sample"] > 0).sum())
        parts.append(txt + (f" (+{n} MC)" if n else ""))
    return "; ".join(dict.fromkeys(parts))


def evaluate(frames, spec_path, gate=True):
    """evaluate_spec on the concatenated tables (schematic view, or the view a row's
    ``where`` names), with the layout area beside the spec; gate=True drops the
    plan-set names from the filters."""
    df = pd.concat(frames, ignore_index=True)
    spec = yaml.safe_load(Path(spec_path).read_text())
    if gate:
        spec = gate_spec(spec)
    if "view" in df.columns and (df.view == "schematic").any():
        # a row is held on the schematic view unless it names its view (the extracted replica
        # column's self-timed pattern, cells/replica/spec.yaml)
        spec = dict(spec, specs=[dict(s, where={"view": "schematic", **(s.get("where") or {})})
                                 for s in spec.get("specs", [])])
    area = layout_area(spec_path)
    ev = evaluate_spec(df, spec, {"area_um2": area} if area else None)
    ev["condition"] = ev["condition"].astype(str).str.replace(f"{ROOT}/", "", regex=False)
    ev["brief"] = [str(s.get("brief", "-")) for s in spec["specs"]]
    ev["covered"] = [f"layout" if s.get("metric") == "area_um2" else _covered(df, s) for s in spec["specs"]]
    return ev


def spec_failures(results, spec_path):
    """Spec rows that FAIL on result CSVs (characterize's exit status)."""
    frames = [pd.read_csv(p) for p in results if Path(p).exists()]
    if not frames:
        return []
    ev = evaluate(frames, spec_path, gate=False)
    return list(ev.loc[ev.result == "FAIL", "name"])


# ----------------------------------------------------------------- running
def _fill(text, block_out, workers):
    bcm = Path(sys.executable).with_name("bitcellmargins")
    return text.format(bcm=str(bcm), py=sys.executable, out=str(block_out), workers=workers, root=str(ROOT))


def run_block(g, out_root, workers=2, run=True, log=print):
    """Run a block's short forms (unless run=False) and return (frames, notes)."""
    block_out = Path(out_root) / g["block"]
    block_out.mkdir(parents=True, exist_ok=True)
    frames, notes = [], []
    for i, r in enumerate(g["runs"]):
        cmd = _fill(r["cmd"], block_out, workers)
        if run:
            t0 = time.time()
            logf = block_out / f"run{i}.log"
            with open(logf, "w") as fh:
                p = subprocess.run(cmd, shell=True, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=fh,
                                   stderr=subprocess.STDOUT, timeout=float(r.get("timeout", 3600)),
                                   executable="/bin/bash")
            log(f"  [{g['block']}] {cmd}  ({time.time() - t0:.0f} s, exit {p.returncode})")
            if p.returncode != 0:
                notes.append(f"{g['block']}: run {i} exited {p.returncode} (log {logf})")
        for res in r["results"]:
            f = Path(_fill(res, block_out, workers))
            f = f if f.is_absolute() else ROOT / f
            if not f.exists():
                notes.append(f"{g['block']}: result {f} missing")
                continue
            frames.append(normalise(pd.read_csv(f), f))
    return frames, notes


def _md_row(cells):
    return "| " + " | ".join(str(c).replace("|", "/") for c in cells) + " |"


def check(gates=None, not_met="NOT_MET.md", out_root="build/gate", workers=2, run=True, blocks=None,
          log=print):
    """Run and evaluate every gate; print the table and NOT_MET.md; return the exit status."""
    paths = [Path(p) for p in gates] if gates else discover()
    if not paths:
        raise GateError(f"no cells/*/gate.yaml under {ROOT}")
    gs = [load_gate(p) for p in paths]
    if blocks:
        gs = [g for g in gs if g["block"] in blocks]
    nm_path = Path(not_met) if Path(not_met).is_absolute() else ROOT / not_met
    listed = read_not_met(nm_path)
    out_root = Path(out_root) if Path(out_root).is_absolute() else ROOT / out_root
    tables, notes = [], []
    t0 = time.time()
    for g in gs:
        log(f"gate {g['block']}: {g['path'].relative_to(ROOT) if g['path'].is_relative_to(ROOT) else g['path']}")
        frames, n = run_block(g, out_root, workers, run, log)
        notes += n
        if not frames:
            ev = evaluate([pd.DataFrame(columns=["bench", "corner", "temp", "vdd", "sample", "seed",
                                                 "status"])], g["spec_path"])
        else:
            ev = evaluate(frames, g["spec_path"])
        ev.insert(0, "block", g["block"])
        tables.append(ev)
    ev = pd.concat(tables, ignore_index=True)
    key = {(r["block"], r["row"]) for r in listed}
    verdict, problems = [], []
    for _, r in ev.iterrows():
        failing = r.result != "PASS"
        if failing and (r.block, r["name"]) in key:
            verdict.append(f"{r.result} (NOT_MET)")
        elif failing:
            verdict.append(r.result)
            problems.append(f"{r.block} {r['name']}: {r.result} and not in NOT_MET.md")
        else:
            verdict.append("PASS")
    ev["verdict"] = verdict
    rows_by_key = {(b, n): res for b, n, res in zip(ev.block, ev["name"], ev.result)}
    for r in listed:
        k = (r["block"], r["row"])
        if r["row"].startswith(FAULT_PREFIX):
            continue   # a planted fault no honest row catches: held by tests/test_faults.py
        if k not in rows_by_key:
            if not blocks or r["block"] in blocks:
                problems.append(f"NOT_MET.md lists {k[0]} {k[1]}, which no gate evaluates (stale list)")
        elif rows_by_key[k] == "PASS":
            problems.append(f"NOT_MET.md lists {k[0]} {k[1]}, which now passes (stale list)")
    cols = ["block", "name", "brief", "limit", "reason", "value", "condition", "covered", "verdict"]
    heads = ["block", "row", "brief figure", "limit", "limit reason", "measured", "at", "gate conditions",
             "verdict"]
    log("")
    log(f"## Spec gate ({time.time() - t0:.0f} s): every spec row on the gate's short runs")
    log("")
    log(_md_row(heads))
    log("|" + "---|" * len(heads))
    for _, r in ev.iterrows():
        log(_md_row([r[c] for c in cols]))
    log("")
    log(f"## {nm_path.name}")
    log("")
    log(nm_path.read_text().strip() if nm_path.exists() else "(no NOT_MET.md)")
    log("")
    for n in notes:
        log(f"note: {n}")
    if problems:
        log("GATE FAILED:")
        for p in problems:
            log(f"  - {p}")
        return 1
    log(f"gate passed: {int((ev.result == 'PASS').sum())} rows pass, {len(ev) - int((ev.result == 'PASS').sum())} "
        f"listed in {nm_path.name}")
    return 0


def not_met_count(path="NOT_MET.md"):
    path = Path(path) if Path(path).is_absolute() else ROOT / path
    return len(read_not_met(path))
