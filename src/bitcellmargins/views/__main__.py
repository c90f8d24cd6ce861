"""``python -m bitcellmargins.views <command>``: the hand-over views of the sram16x16 macro.

  lib        Liberty files from the characterisation JSONs (tools/characterize_views.py)
  verilog    the behavioural model from a Liberty file
  patterns   the write-and-read patterns on the transistor-level macro (ngspice) -> reads CSV
  compare    iverilog on the same patterns vs the reads CSV, word for word (+ verilator lint)
  sta        OpenSTA register -> macro -> register report for every Liberty file
  direct     the Liberty read access vs a direct ngspice measurement per corner (5 %)
  datasheet  the hand-over section of cells/array16x16/datasheet.md
"""
from __future__ import annotations

import argparse
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
VIEWS = ROOT / "cells/array16x16/views"


def read_reads(path) -> dict:
    """reads CSV -> {(pattern, corner): [(op, row, word)]}"""
    out = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            out.setdefault((r["pattern"], r["corner"]), []).append((int(r["op"]), int(r["row"]), r["word"]))
    return out


def cmd_lib(a):
    from .liberty import write_liberty
    files = sorted(Path(a.char).glob("*.json"))
    if not files:
        print(f"error: no characterisation results in {a.char} (run tools/characterize_views.py)", file=sys.stderr)
        return 2
    from .lef import parse_lef
    if a.area:
        area = float(a.area)
    else:
        w, h = parse_lef(Path(a.lef).read_text())["sram16x16"]["size"]
        area = w * h
    for f in files:
        res = json.loads(f.read_text())
        out = write_liberty(res, Path(a.out) / f"sram16x16_{res['tag']}.lib", area,
                           source=f"from {f.name} (refine {res.get('refine')})")
        print(f"wrote {out}")
    return 0


def cmd_verilog(a):
    from .verilog import write_model
    print(f"wrote {write_model(a.lib, a.out)}")
    return 0


def cmd_patterns(a):
    from concurrent.futures import ThreadPoolExecutor

    from .. import pattern as P
    from . import macrosim as M
    out = Path(a.out)
    body = M.macro_body(out / "netlists")
    pats = {**P.patterns(), **P.reduced()}
    todo = [(n, c) for n in (a.patterns or list(P.patterns())) for c in a.corners]
    with ThreadPoolExecutor(max_workers=a.workers) as ex:
        res = list(ex.map(lambda t: M.run_macro_pattern(t[0], pats[t[0]], t[1], 27.0, 1.2, out / "runs", body),
                          todo))
    rows = [dict(pattern=r["pattern"], corner=r["corner"], op=k, row=row, word=w, seconds=round(r["seconds"]))
            for r in res for k, row, w in r["words"]]
    path = Path(a.csv)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    for r in res:
        exp = [(k, op[1], format(op[2], "016b")) for k, op in enumerate(pats[r["pattern"]]) if op[0] == "r"]
        bad = sum(a_ != b_ for a_, b_ in zip([x[2] for x in r["words"]], [x[2] for x in exp]))
        print(f"{r['pattern']:16s} {r['corner']}: {len(r['words'])} reads, {bad} differ from the expected words, "
              f"{r['seconds']:.0f} s")
    print(f"wrote {path}")
    return 0


def cmd_compare(a):
    from .. import pattern as P
    from .verilog import compare_words, run_iverilog, testbench, verilator_lint
    pats = {**P.patterns(), **P.reduced()}
    fails = 0
    for (name, corner), words in sorted(read_reads(a.reads).items()):
        v = run_iverilog(a.model, testbench(pats[name]), Path(a.work) / name)
        verilator_lint(a.model, Path(a.work) / name / "tb.v")
        d = compare_words(v, words)
        fails += bool(d)
        print(f"{name:16s} {corner}: {len(words)} reads, {'identical' if not d else str(len(d)) + ' differ: ' + d[0]}")
    return 1 if fails else 0


def cmd_sta(a):
    from .sta import parse_report, run_sta
    L = ["# OpenSTA: register -> sram16x16 -> register, every corner", "",
         "Produced by `make views-sta` (`python -m bitcellmargins.views sta`): OpenSTA reads the kit's standard-cell "
         "Liberty nearest to the corner and the macro's Liberty, links the gate-level netlist "
         "(bitcellmargins.views.sta.netlist: registers, and2 clock gates for SAE/WE, PCHB = !clk), clock 4 ns, "
         "propagated clock.", ""]
    for lib in sorted(Path(a.libs).glob("sram16x16_*.lib")):
        out = run_sta(lib, Path(a.work) / lib.stem)
        rep = parse_report(out)
        L.append(f"## {lib.name}")
        L.append("")
        for p in rep["paths"][:3]:
            L.append(f"- {p['title']} | {p['start']} -> {p['end']} | slack {p['slack']} ns ({p['status']})")
        L += ["", "```", rep["paths"][0]["text"].strip(), "```", ""]
    Path(a.out).write_text("\n".join(L) + "\n")
    print(f"wrote {a.out}")
    return 0


def cmd_direct(a):
    from . import charlib as C
    from . import macrosim as M
    from .liberty import read_access, read_liberty
    body = M.macro_body(Path(a.work) / "netlists")
    rows = []
    for corner, temp, vdd in C.CORNERS:
        tag = C.corner_name(corner, temp, vdd)
        lib = read_liberty(Path(a.libs) / f"sram16x16_{tag}.lib")
        lr, lf = read_access(lib, a.slew, a.load)
        sr, sf = C.slice_access(corner, temp, vdd, a.slew * 1e-9, a.load * 1e-12, Path(a.work) / "runs", body)
        rows.append((tag, lr, sr * 1e9, lf, sf * 1e9))
        print(f"{tag}: liberty rise {lr * 1e3:.1f} ps fall {lf * 1e3:.1f} ps; ngspice rise {sr * 1e12:.1f} ps "
              f"fall {sf * 1e12:.1f} ps; error {100 * (lr / (sr * 1e9) - 1):+.2f} % / {100 * (lf / (sf * 1e9) - 1):+.2f} %")
    worst = max(max(abs(r[1] / r[2] - 1), abs(r[3] / r[4] - 1)) for r in rows)
    print(f"worst {100 * worst:.2f} % (limit 5 %)")
    return 0 if worst <= 0.05 else 1


GATE = [("tt", 27.0, 1.2), ("ss", -40.0, 1.08), ("ff", 125.0, 1.32)]


def cmd_gate(a):
    """The CI spec gate's short form (cells/sram16x16/gate.yaml): the committed Liberty read
    access vs a direct ngspice measurement at tt and the two extreme sign-off corners, and the
    reduced pattern on the transistor-level macro vs the expected words and the Verilog model at
    the same three conditions -> results.csv."""
    import pandas as pd

    from .. import pattern as P
    from . import charlib as C
    from . import macrosim as M
    from .liberty import read_access, read_liberty
    from .verilog import compare_words, run_iverilog, testbench
    out = Path(a.out)
    body = M.macro_body(out / "netlists")
    rows = []
    base = dict(set="gate", sample=0, seed=0)
    for corner, temp, vdd in GATE:
        tag = C.corner_name(corner, temp, vdd)
        r = dict(bench="liberty_read_access", corner=corner, temp=temp, vdd=vdd, **base)
        try:
            lr, lf = read_access(read_liberty(Path(a.libs) / f"sram16x16_{tag}.lib"), 0.05, 0.015)
            sr, sf = C.slice_access(corner, temp, vdd, 0.05e-9, 0.015e-12, out / "runs", body)
            r.update(status="ok", t_sae_dout=max(sr, sf),
                     liberty_read_error=max(abs(lr / (sr * 1e9) - 1), abs(lf / (sf * 1e9) - 1)))
        except Exception as e:          # a failed run is a row with its reason, not a lost table
            r.update(status="error", reason=str(e)[:300])
        rows.append(r)
    ops = P.reduced()["reduced"]

    def pattern(cond):
        """The reduced pattern on the transistor-level macro at a gate condition, against the
        expected words and the behavioural Verilog (timing-free: the same words at every corner)."""
        corner, temp, vdd = cond
        r = dict(bench="macro_pattern", corner=corner, temp=temp, vdd=vdd, **base)
        try:
            w = M.run_macro_pattern("reduced", ops, corner, temp, vdd, out / "runs", body)["words"]
            v = run_iverilog(Path(a.model), testbench(ops), out / "iverilog" / C.corner_name(corner, temp, vdd))
            bits = M.bad_bits(ops, w)
            r.update(status="ok", macro_bad_bits=bits, verilog_mismatch_words=len(compare_words(v, w)),
                     words=";".join(f"{row}:{word}" for _, row, word in w))
        except Exception as e:
            r.update(status="error", reason=str(e)[:300])
        return r
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as ex:
        rows += list(ex.map(pattern, GATE))
    out.mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows).to_csv(out / "results.csv", index=False)
    print(pd.DataFrame(rows).to_string(index=False))
    return 0


def cmd_datasheet(a):
    from .report import write_section
    print(f"updated {write_section(a.md, a.libs, a.reads, a.sta, a.lef)}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m bitcellmargins.views", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("lib")
    p.add_argument("--char", default="build/views/char")
    p.add_argument("--out", default="build/views")
    p.add_argument("--area", help="macro area (um2); default: SIZE of --lef")
    p.add_argument("--lef", default="build/views/sram16x16.lef")
    p = sub.add_parser("verilog")
    p.add_argument("--lib", required=True)
    p.add_argument("--out", default="build/views/sram16x16.v")
    p = sub.add_parser("patterns")
    p.add_argument("--patterns", nargs="+")
    p.add_argument("--corners", nargs="+", default=["tt"])
    p.add_argument("--out", default="build/views/patterns")
    p.add_argument("--csv", default=str(VIEWS / "macro_reads.csv"))
    p.add_argument("--workers", type=int, default=2)
    p = sub.add_parser("compare")
    p.add_argument("--model", required=True)
    p.add_argument("--reads", default=str(VIEWS / "macro_reads.csv"))
    p.add_argument("--work", default="build/views/iverilog")
    p = sub.add_parser("sta")
    p.add_argument("--libs", default="build/views")
    p.add_argument("--work", default="build/views/sta")
    p.add_argument("--out", default=str(VIEWS / "sta_report.md"))
    p = sub.add_parser("direct")
    p.add_argument("--libs", default="build/views")
    p.add_argument("--work", default="build/views/direct")
    p.add_argument("--slew", type=float, default=0.05, help="SAE transition (ns)")
    p.add_argument("--load", type=float, default=0.015, help="DOUT load (pF)")
    p = sub.add_parser("gate")
    p.add_argument("--out", default="build/gate/sram16x16")
    p.add_argument("--libs", default=str(VIEWS))
    p.add_argument("--model", default=str(VIEWS / "sram16x16.v"))
    p = sub.add_parser("datasheet")
    p.add_argument("--md", default="cells/array16x16/datasheet.md")
    p.add_argument("--libs", default=str(VIEWS))
    p.add_argument("--reads", default=str(VIEWS / "macro_reads.csv"))
    p.add_argument("--sta", default=str(VIEWS / "sta_report.md"))
    p.add_argument("--lef", default=str(VIEWS / "sram16x16.lef"))
    a = ap.parse_args(argv)
    return globals()[f"cmd_{a.cmd}"](a)


if __name__ == "__main__":
    sys.exit(main())
