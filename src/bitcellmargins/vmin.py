"""Vmin: the lowest VDD at which each operation meets the array requirement.

Requirement: mu/sigma of the operation's margin >= the sigma a 1 Mb array needs
for one failing die in a thousand (statistics.required_sigma, one-sided: a
margin fails on its low tail only).  Operations: hold (hold SNM), read (read
SNM), write (WNM) without and with the raised-VGND assist.  mu/sigma is
interpolated linearly in VDD between the swept points; the limiting operation
at a VDD is the one with the lowest mu/sigma (IBM seed Fig 13-16).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from .runsafe import atomic_csv, atomic_write_text
from .datasheet import _md_table
from .plots import pyplot, save
from .statistics import required_sigma, summarize

OPS = {"hold": ("vmin", "hold_butterfly", "hold_snm"), "read": ("vmin", "read_butterfly", "read_snm"),
       "write": ("vmin", "write_butterfly", "wnm"), "write+assist": ("vmin_assist", "write_butterfly_assist_pex", "wnm")}


def curves(df):
    out = []
    for op, (st, bench, m) in OPS.items():
        d = df[(df.set == st) & (df.bench == bench)]
        s = summarize(d, [m], by=["corner", "temp", "vdd"])
        s["op"] = op
        out.append(s)
    return pd.concat(out, ignore_index=True)


def vmin_table(c, need):
    rows = []
    for (corner, op), g in c.groupby(["corner", "op"]):
        g = g.sort_values("vdd")
        v, r = g.vdd.to_numpy(), g.mu_over_sigma.to_numpy()
        ok = r >= need
        if ok.all():
            vm, note = float(v[0]), "met at the lowest swept VDD (upper bound)"
        elif not ok[-1]:
            vm, note = float("nan"), "not met at the highest swept VDD"
        else:
            k = len(ok) - 1
            while k > 0 and ok[k - 1]:
                k -= 1
            vm = float(v[k - 1] + (v[k] - v[k - 1]) * (need - r[k - 1]) / (r[k] - r[k - 1]))
            note = ""
        rows.append(dict(corner=corner, op=op, vmin=vm, note=note))
    return pd.DataFrame(rows)


def cell_vmin(results, need):
    """(curves, per-corner Vmin table) of one cell's vmin-plan results."""
    df = pd.concat([pd.read_csv(r) for r in results], ignore_index=True)
    c = curves(df[df.status == "ok"])
    return c, vmin_table(c, need)


def plot_comparison(cells, need, png):
    """Vmin per corner of several cells side by side, and their limiting mu/sigma vs VDD."""
    plt = pyplot()
    fig, axs = plt.subplots(1, 2, figsize=(11, 3.8))
    corners = ["tt", "ss", "ff", "sf", "fs"]
    wd = 0.8 / len(cells)
    for k, (label, (c, t)) in enumerate(cells.items()):
        piv = t.pivot(index="corner", columns="op", values="vmin")
        v = piv[[o for o in ("hold", "read", "write") if o in piv]].max(axis=1).reindex(corners)
        x = np.arange(len(corners)) + (k - (len(cells) - 1) / 2) * wd
        axs[0].bar(x, v.to_numpy(), wd, label=label)
        for xi, vi in zip(x, v.to_numpy()):
            if np.isfinite(vi):
                axs[0].text(xi, vi + 0.01, f"{vi:.2f}", ha="center", fontsize=6)
        lim = c[c.op != "write+assist"].groupby(["corner", "vdd"]).mu_over_sigma.min().reset_index()
        for corner, ls in (("sf", "-"), ("fs", "--")):
            g = lim[lim.corner == corner].sort_values("vdd")
            axs[1].plot(g.vdd, g.mu_over_sigma, ls, marker="o", ms=3, color=f"C{k}", label=f"{label} {corner}")
    axs[0].set_xticks(np.arange(len(corners)), corners)
    axs[0].set_ylabel("cell Vmin, no assist (V)")
    axs[0].set_title("Vmin per corner, 27 C (hold, read, write; mu/sigma >= %.2f)" % need, fontsize=9)
    axs[1].axhline(need, color="k", ls=":", lw=0.8)
    axs[1].set_xlabel("VDD (V)")
    axs[1].set_ylabel("lowest mu/sigma of hold/read/write")
    axs[1].set_ylim(bottom=min(0, axs[1].get_ylim()[0]))
    for ax in axs:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    return save(fig, png, dpi=75)


def write_vmin_report(results, out_md, title="sram6t Vmin", plan="plans/vmin.yaml", compare=None,
                      compare_label="reference cell", label=None):
    out_md = Path(out_md)
    df = pd.concat([pd.read_csv(r) for r in results], ignore_index=True)
    df = df[df.status == "ok"]
    need = required_sigma(2 ** 20, 1e-3)
    c = curves(df)
    atomic_csv(c, out_md.with_name("vmin_curves.csv"))
    t = vmin_table(c, need)
    # a requirement met at the lowest swept VDD gives only an upper bound: shown as "<="
    t["vmin_txt"] = [("<= " if n.startswith("met at the lowest") else "") + f"{v:.3f} V" if np.isfinite(v) else
                     "> max swept" for v, n in zip(t.vmin, t.note)]
    piv = t.pivot(index="corner", columns="op", values="vmin")
    cols = [o for o in OPS if o in piv.columns]
    piv = piv[cols]
    piv["cell Vmin (no assist)"] = piv[["hold", "read", "write"]].max(axis=1)
    if "write+assist" in piv:
        piv["cell Vmin (write assist)"] = piv[["hold", "read", "write+assist"]].max(axis=1)
    shown = t.pivot(index="corner", columns="op", values="vmin_txt")[cols]
    shown["cell Vmin (no assist)"] = piv["cell Vmin (no assist)"].map(lambda v: f"{v:.3f} V")
    if "cell Vmin (write assist)" in piv:
        shown["cell Vmin (write assist)"] = piv["cell Vmin (write assist)"].map(lambda v: f"{v:.3f} V")
    shown = shown.fillna("-").reset_index()   # an op not run at a corner (fs write+assist)
    lim = []
    for (corner, vdd), g in c.groupby(["corner", "vdd"]):
        g = g[g.op != "write+assist"]
        w = g.loc[g.mu_over_sigma.idxmin()]
        lim.append(dict(corner=corner, vdd=vdd, limiting=w.op, mu_over_sigma=f"{w.mu_over_sigma:.1f}"))
    lim = pd.DataFrame(lim).pivot(index="vdd", columns="corner", values="limiting").reset_index()
    plt = pyplot()
    fig, axs = plt.subplots(1, 2, figsize=(11, 3.8))
    for (op, corner), g in c[c.corner.isin(["tt", "sf", "fs"])].groupby(["op", "corner"]):
        g = g.sort_values("vdd")
        axs[0].plot(g.vdd, g.mu * 1e3, "o-", ms=3, label=f"{op} {corner}")
        axs[1].plot(g.vdd, g.mu_over_sigma, "o-", ms=3, label=f"{op} {corner}")
    axs[1].axhline(need, color="k", ls=":", lw=0.8)
    axs[0].set_ylabel("mean margin (mV)")
    axs[1].set_ylabel("mu / sigma")
    for ax in axs:
        ax.set_xlabel("VDD (V)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, ncol=2)
    save(fig, out_md.with_name("vmin.png"), dpi=75)
    vs = sorted(df.vdd.dropna().unique())
    L = [f"# {title}", "",
         f"Produced from {', '.join(f'`{r}`' for r in results)} ({plan}: 5 corners, 27 C, "
         f"VDD {vs[0]:g}-{vs[-1]:g} V, 40 MC samples per point). Requirement: mu/sigma >= "
         f"{need:.2f} (1 Mb, one failing die in a thousand, one-sided; statistics.required_sigma). "
         "Vmin is interpolated linearly between swept VDD points; write+assist is the write with the column "
         "ground raised by the drawn vgndassist block (extracted; cells/assist/datasheet.md).", "",
         _md_table(shown), "", "Limiting operation (lowest mu/sigma, without assist) per VDD and corner:", "",
         _md_table(lim), "", "![Vmin](vmin.png)", "",
         "Mean margin and mu/sigma vs VDD at tt, sf and fs (dotted: the requirement).", ""]
    if compare:
        ref = cell_vmin(compare, need)
        me = label or title.split()[0]
        png = plot_comparison({me: (c, t), compare_label: ref}, need, out_md.with_name("vmin_compare.png"))
        rows = []
        for corner in ["tt", "ss", "ff", "sf", "fs"]:
            r = dict(corner=corner)
            for lab, tt in ((me, t), (compare_label, ref[1])):
                g = tt[(tt.corner == corner) & tt.op.isin(["hold", "read", "write"])]
                w = g.loc[g.vmin.idxmax()] if g.vmin.notna().all() and len(g) else None
                r[f"{lab} Vmin"] = f"{w.vmin:.3f} V ({w.op})" if w is not None else "> max swept"
            rows.append(r)
        L += [f"## Beside {compare_label}", "",
              f"The same plan and Vmin definition on {', '.join(f'`{r}`' for r in compare)}; cell Vmin without "
              "assist and the operation that sets it:", "", _md_table(pd.DataFrame(rows)), "",
              f"![Vmin comparison]({Path(png).name})", "",
              "Left: cell Vmin per corner; right: the lowest mu/sigma of hold, read and write vs VDD at sf and fs.",
              ""]
    atomic_write_text(out_md, "\n".join(L) + "\n")
    return out_md
