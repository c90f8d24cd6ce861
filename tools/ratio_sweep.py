#!/usr/bin/env python3
"""Read SNM vs cell ratio and WNM vs pull-up ratio of the 6T cell, simulated and
hand-predicted, and the sizes of the planted spec faults (issue 9).

Run by `make ratio-curves` (after `make hand-analysis`, whose device table the
hand model reads).  Sweeps sized variants of cells/sram6t/sram6t.sch
(bitcellmargins.variants: both halves resized together):

  access PG W (PD 0.30, PU 0.15 fixed)  -> cell ratio    CR = W_PD / W_PG
  pull-up PU W (PD 0.30, PG 0.15 fixed) -> pull-up ratio PR = W_PU / W_PG

on plans/ratio_sweep.yaml (read and write butterflies at the spec gate's
conditions tt 27 C 1.2 V, sf -40 C 1.08 V, fs 125 C 1.08 V, plus fs and sf at
27 C 1.2 V), and evaluates the hand model (tools/hand_model.py, alpha-power
butterflies on the device table interpolated in W) at 27 C 1.2 V.

Fault sizing: on the simulated worst-of-gate-conditions curve, the width where
the margin crosses its spec limit (linear interpolation) is the smallest
change that breaks the limit; the planted fault is the nominal width plus
FACTOR times that change, rounded up to the 5 nm grid.

Writes cells/sram6t/reports/ratio_curves.md, cells/sram6t/ratio_curves.png and
tests/cases/faults.yaml (the fault sizes read by tests/test_faults.py).
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tools"))

from bitcellmargins.characterize import characterize  # noqa: E402
from bitcellmargins.variants import variant_schematic, widths  # noqa: E402

SCH = ROOT / "cells" / "sram6t" / "sram6t.sch"
SPEC = ROOT / "cells" / "sram6t" / "spec.yaml"
PLAN = ROOT / "plans" / "ratio_sweep.yaml"
OUT = ROOT / "build" / "ratio_sweep"
REPORT = ROOT / "cells" / "sram6t" / "reports" / "ratio_curves.md"
PNG = ROOT / "cells" / "sram6t" / "ratio_curves.png"
FAULTS = ROOT / "tests" / "cases" / "faults.yaml"

PG_WS = [0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8]
PU_WS = [0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.8]
FACTOR = 1.25          # planted fault = nominal + FACTOR x (smallest breaking change)
GRID = 0.005
GATE = [("tt", 27.0, 1.2), ("sf", -40.0, 1.08), ("fs", 125.0, 1.08)]
HAND = [("tt", 27.0, 1.2), ("fs", 27.0, 1.2), ("sf", 27.0, 1.2)]


def limit(name):
    spec = yaml.safe_load(SPEC.read_text())
    row = next(s for s in spec["specs"] if s["name"] == name)
    return float(row["limit"]["min"])


def simulate(role, ws, workers):
    """{w: {(corner, temp, vdd): (read_snm, wnm)}} of the sized variants."""
    out = {}
    for w in ws:
        sch = variant_schematic(SCH, OUT / f"{role}{w:g}", **{f"{role}_w": w})
        df = characterize(sch, PLAN, sch.parent / "out", workers=workers, progress=False)
        bad = df[df.status != "ok"]
        if len(bad):
            sys.exit(f"{role} W={w}: {len(bad)} failed rows: {bad[['bench', 'reason']].to_string()}")
        res = {}
        for (c, t, v), g in df.groupby(["corner", "temp", "vdd"]):
            res[(c, float(t), round(float(v), 3))] = (float(g.read_snm.dropna().iloc[0]),
                                                      float(g.wnm.dropna().iloc[0]))
        out[w] = res
        print(f"  {role} W={w:5.3f}  " + "  ".join(
            f"{c}/{t:g}C/{v:g}V rsnm {r * 1e3:5.1f} wnm {m * 1e3:5.1f}" for (c, t, v), (r, m) in
            sorted(res.items()) if (c, t, v) in GATE), flush=True)
    return out


def predict(role, ws):
    import hand_model as hm
    dev, _ = hm.read_devices()
    return {w: {c: hm.ratio_predictions(dev, c, **{role: w}) for c, _, _ in HAND} for w in ws}


def crossing(ws, ys, lim):
    """First width at which the curve ys(ws) drops below lim (linear interpolation)."""
    for i in range(1, len(ws)):
        if ys[i - 1] >= lim > ys[i]:
            return ws[i - 1] + (ys[i - 1] - lim) / (ys[i - 1] - ys[i]) * (ws[i] - ws[i - 1])
    return float("nan")


def fault_size(w0, wx):
    return round(math.ceil(round((w0 + FACTOR * (wx - w0)) / GRID, 6)) * GRID, 3)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=2)
    a = ap.parse_args()
    w0 = widths(SCH)
    lim_r, lim_w = limit("read_snm"), limit("wnm")
    print("access sweep (cell ratio)")
    sim_pg = simulate("pg", PG_WS, a.workers)
    print("pull-up sweep (pull-up ratio)")
    sim_pu = simulate("pu", PU_WS, a.workers)
    pred_pg, pred_pu = predict("pg", PG_WS), predict("pu", PU_WS)

    worst_r = [min(sim_pg[w][g][0] for g in GATE) for w in PG_WS]
    worst_w = [min(sim_pu[w][g][1] for g in GATE) for w in PU_WS]
    x_pg, x_pu = crossing(PG_WS, worst_r, lim_r), crossing(PU_WS, worst_w, lim_w)
    f_pg, f_pu = fault_size(w0["pg"], x_pg), fault_size(w0["pu"], x_pu)
    # the pull-up doubled: the fault, measured here at the gate conditions
    pu2 = 2 * w0["pu"]
    wnm_pu2 = {g: sim_pu[pu2][g][1] for g in GATE} if pu2 in sim_pu else {}
    # hand model vs simulation at the same condition (27 C, 1.2 V, worst corner)
    x27 = dict(pg=(crossing(PG_WS, [sim_pg[w][("fs", 27.0, 1.2)][0] for w in PG_WS], lim_r),
                   crossing(PG_WS, [pred_pg[w]["fs"]["read_snm"] for w in PG_WS], lim_r)),
               pu=(crossing(PU_WS, [sim_pu[w][("sf", 27.0, 1.2)][1] for w in PU_WS], lim_w),
                   crossing(PU_WS, [pred_pu[w]["sf"]["wnm_butterfly"] for w in PU_WS], lim_w)))

    faults = {
        "comment": "written by tools/ratio_sweep.py (make ratio-curves); read by tests/test_faults.py",
        "factor": FACTOR,
        "access_widened": {
            "role": "pg", "nominal_um": w0["pg"], "crossing_um": round(x_pg, 4),
            "crossing_cell_ratio": round(w0["pd"] / x_pg, 3), "fault_um": f_pg,
            "fault_cell_ratio": round(w0["pd"] / f_pg, 3), "row": "read_snm", "limit": lim_r},
        "pullup_widened": {
            "role": "pu", "nominal_um": w0["pu"], "crossing_um": round(x_pu, 4),
            "crossing_pullup_ratio": round(x_pu / w0["pg"], 3), "fault_um": f_pu,
            "fault_pullup_ratio": round(f_pu / w0["pg"], 3), "row": "wnm", "limit": lim_w},
        "pullup_doubled": {
            "role": "pu", "fault_um": pu2, "row": "wnm", "limit": lim_w,
            "caught": bool(wnm_pu2) and min(wnm_pu2.values()) < lim_w,
            "wnm_mV": {f"{c} {t:g} C {v:g} V": round(m * 1e3, 1) for (c, t, v), m in wnm_pu2.items()}},
    }
    FAULTS.parent.mkdir(parents=True, exist_ok=True)
    FAULTS.write_text(yaml.safe_dump(faults, sort_keys=False))
    plot(w0, sim_pg, sim_pu, pred_pg, pred_pu, lim_r, lim_w, f_pg, f_pu, x_pg, x_pu)
    report(w0, sim_pg, sim_pu, pred_pg, pred_pu, lim_r, lim_w, faults, x27)
    print(f"wrote {REPORT.relative_to(ROOT)}, {PNG.relative_to(ROOT)}, {FAULTS.relative_to(ROOT)}")


def cond(g):
    return f"{g[0]} {g[1]:g} C {g[2]:g} V"


def plot(w0, sim_pg, sim_pu, pred_pg, pred_pu, lim_r, lim_w, f_pg, f_pu, x_pg, x_pu):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(11, 4.6))
    cr = [w0["pd"] / w for w in PG_WS]
    pr = [w / w0["pg"] for w in PU_WS]
    # 27 C 1.2 V: simulated (solid) against the hand model (dashed), same colour
    for k, (x, sim, pred, key, worst) in enumerate(((cr, sim_pg, pred_pg, "read_snm", "fs"),
                                                    (pr, sim_pu, pred_pu, "wnm_butterfly", "sf"))):
        for c, col in (("tt", "k"), (worst, "tab:red" if worst == "fs" else "tab:blue")):
            ax[k].plot(x, [sim[w][(c, 27.0, 1.2)][k] * 1e3 for w in sim], "o-", ms=3, color=col,
                       label=f"simulated {c} 27 C 1.2 V")
            ax[k].plot(x, [pred[w][c][key] * 1e3 for w in pred], "--", color=col,
                       label=f"hand model {c} 27 C 1.2 V")
        # the gate's two extreme conditions (simulated)
        for g, col in ((GATE[1], "tab:cyan"), (GATE[2], "tab:purple")):
            ax[k].plot(x, [sim[w][g][k] * 1e3 for w in sim], "s-", ms=3, lw=2, color=col,
                       label=f"simulated {cond(g)} (gate)")
    ax[0].axhline(lim_r * 1e3, color="gray", lw=1)
    ax[0].axvline(w0["pd"] / w0["pg"], color="green", lw=1, ls=":", label="drawn cell")
    ax[0].axvline(w0["pd"] / x_pg, color="gray", lw=1, ls=":", label="limit crossing")
    ax[0].axvline(w0["pd"] / f_pg, color="m", lw=1.5, label=f"planted fault PG {f_pg:g} um")
    ax[0].set(xlabel="cell ratio W_PD / W_PG", ylabel="read SNM (mV)",
              title=f"read SNM vs cell ratio (limit {lim_r * 1e3:g} mV)")
    ax[1].axhline(lim_w * 1e3, color="gray", lw=1)
    ax[1].axvline(1.0, color="green", lw=1, ls=":", label="drawn cell")
    ax[1].axvline(2.0, color="orange", lw=1.5, ls="--", label="pull-up doubled")
    ax[1].axvline(x_pu / w0["pg"], color="gray", lw=1, ls=":", label="limit crossing")
    ax[1].axvline(f_pu / w0["pg"], color="m", lw=1.5, label=f"planted fault PU {f_pu:g} um")
    ax[1].set(xlabel="pull-up ratio W_PU / W_PG", ylabel="WNM (mV)",
              title=f"WNM vs pull-up ratio (limit {lim_w * 1e3:g} mV)")
    for a_ in ax:
        a_.grid(alpha=0.3)
        a_.legend(fontsize=6.5)
    fig.tight_layout()
    fig.savefig(PNG, dpi=110)


def report(w0, sim_pg, sim_pu, pred_pg, pred_pu, lim_r, lim_w, f, x27):
    ap, pu, p2 = f["access_widened"], f["pullup_widened"], f["pullup_doubled"]
    md = ["# sram6t: read SNM vs cell ratio, WNM vs pull-up ratio",
          "",
          "Written by `make ratio-curves` (`tools/ratio_sweep.py`); do not edit by hand. Plot: "
          "`../ratio_curves.png`. Sized variants of `sram6t.sch` (both halves), nominal devices, "
          "`plans/ratio_sweep.yaml`; hand model: `tools/hand_model.py` (alpha-power butterflies, "
          "device table interpolated in W; device data exist at 27 C, 1.2 V only).",
          "",
          f"Drawn cell: PD {w0['pd']:g} um, PG {w0['pg']:g} um, PU {w0['pu']:g} um "
          f"(CR = {w0['pd'] / w0['pg']:.2f}, PR = {w0['pu'] / w0['pg']:.2f}).",
          "",
          "## Read SNM (mV) vs cell ratio (PG widened, PD 0.30 um)",
          "",
          "| PG um | CR | " + " | ".join(f"sim {cond(g)}" for g in GATE) + " | sim fs 27 C 1.2 V | "
          + " | ".join(f"hand {c} 27 C" for c, _, _ in HAND) + " |",
          "|---" * (2 + len(GATE) + 1 + len(HAND)) + "|"]
    for w in PG_WS:
        md.append(f"| {w:g} | {w0['pd'] / w:.2f} | " + " | ".join(
            f"{sim_pg[w][g][0] * 1e3:.1f}" for g in GATE) + f" | {sim_pg[w][('fs', 27.0, 1.2)][0] * 1e3:.1f} | "
            + " | ".join(f"{pred_pg[w][c]['read_snm'] * 1e3:.1f}" for c, _, _ in HAND) + " |")
    md += ["",
           "## WNM (mV) vs pull-up ratio (PU widened, PG 0.15 um)",
           "",
           "| PU um | PR | " + " | ".join(f"sim {cond(g)}" for g in GATE) + " | sim sf 27 C 1.2 V | "
           + " | ".join(f"hand {c} 27 C" for c, _, _ in HAND) + " |",
           "|---" * (2 + len(GATE) + 1 + len(HAND)) + "|"]
    for w in PU_WS:
        md.append(f"| {w:g} | {w / w0['pg']:.2f} | " + " | ".join(
            f"{sim_pu[w][g][1] * 1e3:.1f}" for g in GATE) + f" | {sim_pu[w][('sf', 27.0, 1.2)][1] * 1e3:.1f} | "
            + " | ".join(f"{pred_pu[w][c]['wnm_butterfly'] * 1e3:.1f}" for c, _, _ in HAND) + " |")
    md += ["",
           "## Fault sizes (tests/cases/faults.yaml, tests/test_faults.py)",
           "",
           f"Rule: on the simulated worst-of-gate-conditions curve, the width where the margin crosses "
           f"the spec limit is the smallest breaking change; the fault is nominal + {f['factor']:g} x that "
           f"change, rounded up to the 5 nm grid.",
           "",
           "| fault | limit | crossing at the gate conditions (simulated, worst) | crossing at 27 C 1.2 V "
           "worst corner: simulated / hand model | planted |",
           "|---|---|---|---|---|",
           f"| access widened (PG) | read SNM >= {lim_r * 1e3:g} mV | PG {ap['crossing_um']:.3f} um, "
           f"CR {ap['crossing_cell_ratio']:.2f} | fs: PG {x27['pg'][0]:.3f} / {x27['pg'][1]:.3f} um | "
           f"**PG {ap['fault_um']:g} um, CR {ap['fault_cell_ratio']:.2f}** |",
           f"| pull-up widened (PU) | WNM >= {lim_w * 1e3:g} mV | PU {pu['crossing_um']:.3f} um, "
           f"PR {pu['crossing_pullup_ratio']:.2f} | sf: PU {x27['pu'][0]:.3f} / {x27['pu'][1]:.3f} um | "
           f"**PU {pu['fault_um']:g} um, PR {pu['fault_pullup_ratio']:.2f}** |",
           "",
           f"Pull-up doubled (PU {p2['fault_um']:g} um, PR 2.0): WNM "
           + ", ".join(f"{v:.1f} mV at {k}" for k, v in p2["wnm_mV"].items())
           + (f": {'caught' if p2['caught'] else 'NOT caught'} by the WNM row (limit {lim_w * 1e3:g} mV)."),
           ""]
    REPORT.write_text("\n".join(md))


if __name__ == "__main__":
    main()
