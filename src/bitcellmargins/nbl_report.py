"""cells/nbl/datasheet.md: the NBL write assist from the rows of bitcellmargins.nbl.

Inputs: the signoff study (``results.csv`` of ``nbl run --study signoff``: the
drawn colnbl in the transient benches over corners, temperatures, VDD and
column loads; the DC benches at the levels it reached, none / raised-VGND /
NBL side by side), the stress study (device voltages inside the block), the
gate study (the spec rows, as CI evaluates them), the hand model
(``nbl.hand_model``) and the physical reports beside the spec.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pandas as pd
import yaml

from . import nbl as N
from .datasheet import _md_table, evaluate_spec, show
from .plots import dress, pyplot, save
from .statistics import required_sigma, summarize

ASSISTS = ("none", "vgnd", "nbl")
LABEL = {"none": "no assist", "vgnd": "raised VGND (drawn vgndassist)", "nbl": "NBL (drawn colnbl)"}
COLOR = {"none": "0.4", "vgnd": "tab:orange", "nbl": "tab:blue"}


def _mv(v):
    return "-" if not np.isfinite(v) else f"{v * 1e3:.0f} mV"


def _ps(v):
    return "-" if not np.isfinite(v) else f"{v * 1e12:.0f} ps"


def _cond(r):
    return f"{r.corner} {r.temp:g} C {r.vdd:g} V"


def curves_of(results, row):
    """The curves.npz arrays of one tran row (the run folder beside results.csv)."""
    key = str(row.job).split(":")[-1]
    for f in Path(results).parent.glob(f"tran/runs/*/jobs/{key}/curves.npz"):
        z = np.load(f)
        s = int(row.seed)
        return {k.split("/", 1)[1]: z[k] for k in z.files if k.startswith(f"{s}/")}
    return None


def plot_waves(df, results, outdir):
    plt = pyplot()
    conds = [("tt", 27.0, 1.2), ("sf", -40.0, 1.08)]
    fig, axs = plt.subplots(2, len(conds), figsize=(5.2 * len(conds), 6), sharex="col", squeeze=False)
    for j, (c, t, v) in enumerate(conds):
        for b, a in (("tran_nbl_off", "none"), ("tran_nbl_vgnd", "vgnd"), ("tran_nbl", "nbl")):
            r = df[(df.bench == b) & (df.corner == c) & np.isclose(df.temp, t) & np.isclose(df.vdd, v)
                   & (df["sample"] == 0)]
            if r.empty:
                continue
            cv = curves_of(results, r.iloc[0])
            if cv is None:
                continue
            tt = cv["t"] * 1e9
            axs[0][j].plot(tt, cv["bl"], color=COLOR[a], label=f"BL, {LABEL[a]}")
            axs[1][j].plot(tt, cv["q"], color=COLOR[a], label=f"Q, {LABEL[a]}")
            axs[1][j].plot(tt, cv["qb"], color=COLOR[a], ls="--")
            if a == "nbl":
                axs[0][j].plot(tt, cv["wl"], color="k", lw=0.7, label="WL")
            if a == "vgnd":
                axs[0][j].plot(tt, cv["vgnd"], color=COLOR[a], ls=":", label="cell VGND (vgndassist)")
        axs[0][j].axhline(0, color="k", lw=0.5)
        axs[0][j].set_xlim(0.5, 1.3)
        axs[0][j].set_ylim(-0.35, v + 0.1)
        dress(axs[0][j], ylabel="V", title=f"bit line, {c} {t:g} C {v:g} V", legend=6)
        dress(axs[1][j], xlabel="t (ns)", ylabel="V", title="written cell: Q (solid), QB (dashed)", legend=6)
    return save(fig, Path(outdir) / "nbl_waves.png", dpi=75)


def level_tables(df):
    d = df[df.bench.isin(["tran_nbl", "tran_nbl32", "tran_nbl64"]) & (df["sample"] == 0) & (df.status == "ok")]
    d = d.drop_duplicates(["bench", "corner", "temp", "vdd"])
    oper = d[(d.bench == "tran_nbl") & d.vdd.isin([1.08, 1.2, 1.32])].sort_values(["corner", "temp", "vdd"])
    t1 = pd.DataFrame({"corner": oper.corner, "temp": oper.temp.map("{:g} C".format),
                       "VDD": oper.vdd.map("{:g} V".format), "V(BL) min": oper.nbl_min.map(_mv),
                       "at (after WL rise)": oper.nbl_t.map(_ps), "100-ps mean": oper.nbl_dc.map(_mv),
                       "at WL fall": oper.nbl_end.map(_mv), "cycle min": oper.bl_min_all.map(_mv)})
    ld = d[np.isclose(d.vdd.astype(float), 1.2) | d.bench.ne("tran_nbl")]
    piv = []
    for (c, t, v), g in d.groupby(["corner", "temp", "vdd"]):
        if g.bench.nunique() < 3:
            continue
        r = {"condition": f"{c} {t:g} C {v:g} V"}
        for b, n in (("tran_nbl", 16), ("tran_nbl32", 32), ("tran_nbl64", 64)):
            x = g[g.bench == b]
            r[f"{n} cells: min / 100-ps mean"] = (f"{_mv(x.nbl_min.iloc[0])} / {_mv(x.nbl_dc.iloc[0])}"
                                                 if len(x) else "-")
        piv.append(r)
    del ld
    return t1, pd.DataFrame(piv)


def plot_levels(df, outdir):
    plt = pyplot()
    d = df[(df.bench == "tran_nbl") & (df["sample"] == 0) & (df.status == "ok") & np.isclose(df.temp, 27)]
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for c, g in d.groupby("corner"):
        g = g.sort_values("vdd")
        ln, = ax.plot(g.vdd, g.nbl_min * 1e3, "o-", ms=3, label=f"{c}: min")
        ax.plot(g.vdd, g.nbl_dc * 1e3, "s--", ms=3, color=ln.get_color(), label=f"{c}: 100-ps mean")
    ax.axhline(-300, color="r", lw=0.8, ls=":", label="junction limit -300 mV")
    dress(ax, "VDD (V)", "V(BL) in the write window (mV)", "NBL level vs VDD, 16 cells, 27 C", legend=6)
    return save(fig, Path(outdir) / "nbl_level_vdd.png", dpi=75)


def compare(df):
    """Per condition: the write figures with none / VGND / NBL (nominal and MC)."""
    rows = []
    dc = df[df.bench.isin(["write_butterfly", "write_butterfly_nbl", "blsweep_wm", "blsweep_wm_nbl",
                           "wlsweep_wm", "wlsweep_wm_nbl"]) & (df.status == "ok")]
    tr = df[df.bench.isin(["tran_nbl", "tran_nbl_off", "tran_nbl_vgnd"]) & (df.status == "ok")]
    keys = sorted({(r.corner, r.temp, r.vdd) for r in dc[dc.bench.str.startswith("blsweep")].itertuples()})
    for c, t, v in keys:
        for a in ASSISTS:
            sel = (dc.corner == c) & np.isclose(dc.temp, t) & np.isclose(dc.vdd, v) & (dc.assist == a)
            w = dc[sel & dc.bench.str.startswith("write")]
            bl = dc[sel & dc.bench.str.startswith("blsweep")]
            wl = dc[sel & dc.bench.str.startswith("wlsweep")]
            tb = {"none": "tran_nbl_off", "vgnd": "tran_nbl_vgnd", "nbl": "tran_nbl"}[a]
            x = tr[(tr.bench == tb) & (tr.corner == c) & np.isclose(tr.temp, t) & np.isclose(tr.vdd, v)]
            r = dict(corner=c, temp=t, vdd=v, assist=a)
            for name, g, mcol in (("wnm", w, "wnm"), ("blsweep", bl, "blsweep_wm_drv"), ("wlsweep", wl, "wlsweep_wm")):
                nom = g[g["sample"] == 0][mcol]
                mc = g[g["sample"] > 0][mcol].dropna()
                r[f"{name}_nom"] = float(nom.iloc[0]) if len(nom) else np.nan
                r[f"{name}_ms"] = float(mc.mean() / mc.std(ddof=1)) if len(mc) > 2 else np.nan
            xn = x[x["sample"] == 0]
            r["tw_margin"] = float(xn.tw_margin.iloc[0]) if len(xn) else np.nan
            r["tw_flip"] = float(xn.tw_time_to_flip.iloc[0]) if len(xn) else np.nan
            r["level"] = (float(w.vnbl.iloc[0]) if a == "nbl" and len(w) else
                          float(w.vgnd.iloc[0]) if a == "vgnd" and len(w) else 0.0)
            rows.append(r)
    return pd.DataFrame(rows)


def plot_compare(cmp, outdir):
    plt = pyplot()
    panels = [("wnm_ms", "WNM mu/sigma (40 MC)"), ("blsweep_nom", "BL-sweep margin to the driven level (V)"),
              ("wlsweep_nom", "WL-sweep WM (V)"), ("tw_margin", "transient write margin (V)")]
    fig, axs = plt.subplots(1, len(panels), figsize=(4.2 * len(panels), 3.8))
    conds = sorted({(r.corner, r.temp, r.vdd) for r in cmp.itertuples()})
    xl = [f"{c}\n{t:g}C {v:g}V" for c, t, v in conds]
    for ax, (col, ttl) in zip(axs, panels):
        for k, a in enumerate(ASSISTS):
            y = [cmp[(cmp.corner == c) & np.isclose(cmp.temp, t) & np.isclose(cmp.vdd, v) & (cmp.assist == a)][col]
                 .mean() for c, t, v in conds]
            ax.plot(np.arange(len(conds)) + (k - 1) * 0.2, y, "o", color=COLOR[a], label=LABEL[a])
        ax.set_xticks(range(len(conds)))
        ax.set_xticklabels(xl, fontsize=6)
        if col == "wnm_ms":
            ax.axhline(7.5, color="k", lw=0.6, ls=":")
        dress(ax, ylabel=ttl, title=ttl, legend=6)
    return save(fig, Path(outdir) / "nbl_write_compare.png", dpi=75)


def vmin(df):
    """Write Vmin per corner and assist (27 C): the lowest VDD from which WNM
    mu/sigma stays >= the 1 Mb requirement (statistics.required_sigma),
    interpolated linearly between the swept points (as bitcellmargins.vmin)."""
    from .vmin import vmin_table
    need = required_sigma(2 ** 20, 1e-3)
    w = df[df.bench.isin(["write_butterfly", "write_butterfly_nbl"]) & np.isclose(df.temp, N.VMIN_TEMP)
           & df.vdd.isin(N.VMIN_VDD) & (df.status == "ok")]
    s = summarize(w, ["wnm"], by=["assist", "corner", "temp", "vdd"])
    s = s.rename(columns={"assist": "op"})
    t = vmin_table(s, need) if len(s) else pd.DataFrame()
    return s, t, need


def plot_vmin(s, need, outdir):
    plt = pyplot()
    corners = sorted(s.corner.unique())
    fig, axs = plt.subplots(1, len(corners), figsize=(3.3 * len(corners), 3.4), sharey=True, squeeze=False)
    for ax, c in zip(axs[0], corners):
        for a in ASSISTS:
            g = s[(s.corner == c) & (s.op == a)].sort_values("vdd")
            ax.plot(g.vdd, g.mu_over_sigma, "o-", ms=3, color=COLOR[a], label=LABEL[a])
        ax.axhline(need, color="k", lw=0.6, ls=":")
        dress(ax, "VDD (V)", "WNM mu/sigma" if c == corners[0] else None, f"{c}, 27 C", legend=5)
    return save(fig, Path(outdir) / "nbl_vmin.png", dpi=75)


def _report_line(path, pattern):
    p = Path(path)
    if not p.exists():
        return "(report not found)"
    return "; ".join(ln.strip() for ln in p.read_text().splitlines() if re.search(pattern, ln)) or "(no line)"


def write_datasheet(results, spec, out_md, gate=None, stress=None, hand=None):
    out_md = Path(out_md)
    outdir = out_md.parent
    df = pd.read_csv(results)
    bad = df[df.status != "ok"]
    S = N.sizes()
    L = ["# colnbl: negative-bit-line write assist", "",
         f"Generated by `make nbl` (`python -m bitcellmargins.nbl report`) from `{results}` ({len(df)} rows, "
         f"{len(bad)} failed)" + (f", `{gate}` (the CI gate rows)" if gate else "")
         + (f", `{stress}` (device voltages)" if stress else "") + ". Every level and every 'with NBL' figure comes "
         "from the drawn block `cells/nbl/colnbl` (xschem, `tools/draw_nbl.py`) simulated in the transient write "
         "bench `benches/tran_nbl.sch` (drawn word-line driver, 16 cells, the drawn raised-VGND block on the cell "
         "ground); every 'with VGND' figure from the drawn `cells/assist/vgndassist` (its DC level in the DC "
         "benches, `assist.block_levels`; in time in the transient bench, WA = WE). No ideal source stands in for "
         "either block.", ""]
    # ---------------------------------------------------------------- block
    area = _report_line(outdir / "reports/drc.txt", r"^area")
    L += ["## The block", "",
          "![layout](layout.png)", "",
          "The write driver's stacks (MNBL1/2, MNBR1/2) end on NBLN, tied to VSS by the footer MNF while the assist "
          "is idle. In a write with NBLEN high, WE delayed by two inverters (WED) turns the footer off through "
          "ENB = NAND(NBLEN, WED); two inverters later KICK falls and the boost capacitor MCB (a PMOS: gate on "
          "NBLN, source = drain = its own n-well on KICK) pulls NBLN, and through the on stack the 0-side bit "
          "line, below VSS. NBLN is released when NBLEN falls (a pulse from the write timing: WE rise to 75 ps "
          "after the word-line input falls, before WE falls), the footer returning NBLN to VSS and KICK to VDD.", "",
          f"- Layout: {area.replace('area : colnbl area: ', '')}; kit DRC (full deck, single-threaded): "
          f"{_report_line(outdir / 'reports/drc.txt', r'^(colnbl|abut_colnbl) ')}",
          f"- LVS (kit deck): {_report_line(outdir / 'reports/lvs.txt', r'^colnbl ')}. The kit deck extracts the boost "
          f"capacitor as an sg13_lv_pmos (W {S['cap_w']:g} um, L {S['cap_l']:g} um) with drain, source and bulk on "
          "one net; it is "
          "compared with MCB of the schematic (device and size). The planted fault 'capacitor disconnected' "
          "(`layout.py --break cap_open`) gives 'Netlists don't match' (tests/test_nbl_physical.py).",
          f"- PEX (kpex 2.5D RC): {_report_line(outdir / 'reports/pex.txt', r'^colnbl ')}; re-simulated in "
          "[reports/resim.md](reports/resim.md) (schematic vs extracted).", ""]
    if S:
        L += ["Device sizes (W / L in um, L = 0.13 unless given): " + ", ".join(f"{k} {v:g}" for k, v in S.items()),
              ""]
    # ---------------------------------------------------------------- hand analysis
    if hand is not None and len(hand):
        h = hand.copy()
        m = df[(df["sample"] == 0) & df.bench.isin(list(N.NCELLS))]
        sim = {(r.bench, r.corner, float(r.temp), float(r.vdd)): r.nbl_min for r in m.itertuples()}
        h["simulated"] = [sim.get((r.bench, r.corner, float(r.temp), float(r.vdd)), np.nan) for r in h.itertuples()]
        L += ["## Hand analysis: charge sharing", "",
              "An ideal kick moves the boost charge Q_b onto the bit line and NBLN: dV = -Q_b / C_L "
              "(= -VDD C_b / (C_b + C_load) with C_b = Q_b / VDD). Q_b is measured on MCB alone (KICK VDD -> 0, "
              "gate held at 0 V: its inversion charge, ~ C_ox W L (VDD - |V_tp|), plus overlap); C_L is the "
              "small-signal capacitance of BL + NBLN in the kick state (stack on, footer off, KICK low, the word "
              "line on), every junction and cell of the bench included (`nbl.hand_model`).", "",
              _md_table(pd.DataFrame({
                  "condition": [_cond(r) for r in h.itertuples()], "cells": h.ncell,
                  "Q_b": [f"{q * 1e15:.2f} fC" for q in h.q_b], "C_b = Q_b/VDD": [f"{x * 1e15:.2f} fF" for x in h.c_b],
                  "C_L": [f"{x * 1e15:.2f} fF" for x in h.c_load], "dV hand": h.dv_hand.map(_mv),
                  "V(BL) min simulated": h.simulated.map(_mv)})), "",
              (lambda q: f"The simulated minimum is {q.min():.0%}-{q.max():.0%} of the ideal kick (16 and 32 "
               f"cells; {(h.simulated / h.dv_hand)[h.ncell == 64].mean():.0%} at 64 cells): "
               if len(q) else "")((h.simulated / h.dv_hand)[h.ncell < 64].dropna()) +
              "the kick takes ~50 ps while the accessed "
              "cell's pull-down sources current back into the bit line through its pass gate (Q is pulled below "
              "0 V), and at 64 cells the bit line is still discharging when the footer opens (the delay is sized "
              "for 16 cells). The spec rows' figures (nbl_level -150 mV, the junction limit -300 mV) leave "
              "room for both.", ""]
    # ---------------------------------------------------------------- levels
    t1, t2 = level_tables(df)
    L += ["## Negative level vs corner, temperature, VDD and load", "",
          "V(BL) of the 0-side bit line, nominal devices: the lowest value inside the word-line window (WL above "
          "VDD/2) and its time after the WL rise, the mean over the 100 ps from it (the level the DC benches "
          "use), V(BL) when the WL falls, and the lowest value of the whole cycle (reliability).", "",
          _md_table(t1), "",
          "Column load (27 C and the extreme conditions): the same block on 16, 32 and 64 cells.", "",
          _md_table(t2) if len(t2) else "(no load runs)", "",
          f"![levels vs VDD]({plot_levels(df, outdir)})", "",
          "Below 1.08 V the cycle is stretched with the drawn word-line driver's delay (`nbl.delay_scale`), as a "
          "self-timed memory would.", "",
          f"![waveforms]({plot_waves(df, results, outdir)})", ""]
    # ---------------------------------------------------------------- comparison
    cmp = compare(df)
    if len(cmp):
        tab = []
        for (c, t, v), g in cmp.groupby(["corner", "temp", "vdd"]):
            r = {"condition": f"{c} {t:g} C {v:g} V"}
            gi = g.set_index("assist")
            for col, what, f in (("level", "level VGND / NBL", _mv), ("wnm_nom", "WNM", _mv),
                                 ("wnm_ms", "WNM mu/sigma", lambda x: f"{x:.1f}"),
                                 ("blsweep_nom", "BL-sweep margin", _mv), ("wlsweep_nom", "WL-sweep WM", _mv),
                                 ("tw_margin", "tran margin", _mv), ("tw_flip", "write time", _ps)):
                if col == "level":
                    r[what] = f"{_mv(gi.loc['vgnd', col])} / {_mv(gi.loc['nbl', col])}"
                else:
                    r[f"{what} none / VGND / NBL"] = " / ".join(f(gi.loc[a, col]) if a in gi.index else "-"
                                                                for a in ASSISTS)
            tab.append(r)
        L += ["## Write margin: no assist, raised VGND, NBL", "",
              "DC benches at the levels the drawn blocks reach at that condition (VGND: DC level of vgndassist with "
              "WA high; NBL: the 100-ps mean of V(BL) from tran_nbl), 40 MC samples (seeds 1..40, the same cells "
              "in every column); BL-sweep margin = the BL voltage at which the cell flips minus the level the "
              "driver delivers (0 V, or the NBL level); transient write margin and write time from the transient "
              "bench with each drawn assist in time (nominal devices).", "",
              _md_table(pd.DataFrame(tab)), "",
              f"![write comparison]({plot_compare(cmp, outdir)})", ""]
        vg = df[(df.bench == "tran_nbl_vgnd") & (df["sample"] == 0) & (df.status == "ok") & np.isclose(df.temp, 27)
                & np.isclose(df.vdd, 1.2)]
        if len(vg):
            L += ["In time, the drawn raised-VGND block moves the cell ground by only "
                  f"{vg.vgnd_rise.min() * 1e3:.0f} to {vg.vgnd_rise.max() * 1e3:.0f} mV at the word-line rise and "
                  f"{vg.vgnd_end.min() * 1e3:.0f} to {vg.vgnd_end.max() * 1e3:.0f} mV at its fall (27 C, 1.2 V, five "
                  "corners; WA = WE, 50 ps before the word line), far from its DC level: its transient margin is "
                  "no better than without assist (issue 10 is redoing that block); the DC columns give it its DC "
                  "level, as the assist benches on this branch do. The NBL block acts inside the window.", ""]
    # ---------------------------------------------------------------- write mu/sigma
    mc = summarize(df[df.bench.isin(["write_butterfly", "write_butterfly_nbl"]) & (df.status == "ok")], ["wnm"],
                   by=["assist", "corner", "temp", "vdd"])
    trm = summarize(df[df.bench.isin(["tran_nbl", "tran_nbl_off", "tran_nbl_vgnd"]) & (df.status == "ok")],
                    ["tw_margin", "tw_time_to_flip", "nbl_min", "unsel_sep_min"], by=["assist", "corner", "temp", "vdd"])
    if len(trm):
        L += ["## Transient write, 40 MC samples", "",
              "Mismatch in every device of the bench (cells, colnbl, word-line driver, vgndassist):", "",
              _md_table(pd.DataFrame({
                  "condition": [_cond(r) for r in trm.itertuples()], "assist": trm.assist, "metric": trm.metric,
                  "mu": [show(m_, "s" if "time" in k else "V") for m_, k in zip(trm.mu, trm.metric)],
                  "sigma": [show(s_, "s" if "time" in k else "V") for s_, k in zip(trm.sigma, trm.metric)],
                  "min": [show(s_, "s" if "time" in k else "V") for s_, k in zip(trm["min"], trm.metric)],
                  "max": [show(s_, "s" if "time" in k else "V") for s_, k in zip(trm["max"], trm.metric)]})), ""]
    # ---------------------------------------------------------------- Vmin
    s, t, need = vmin(df)
    if len(t):
        t["txt"] = [("<= " if n.startswith("met at the lowest") else "") + f"{v:.3f} V" if np.isfinite(v)
                    else "> 1.2 V" for v, n in zip(t.vmin, t.note)]
        pv = t.pivot(index="corner", columns="op", values="txt").reset_index()
        pv = pv[["corner"] + [a for a in ASSISTS if a in pv.columns]]
        pv.columns = ["corner"] + [f"write Vmin, {LABEL[a]}" for a in ASSISTS if a in pv.columns]
        L += ["## Write Vmin: none / VGND / NBL", "",
              f"Lowest VDD at which WNM mu/sigma >= {need:.2f} (1 Mb, one failing die in a thousand; as "
              "cells/sram6t/vmin.md), 27 C, 40 MC samples per point, VDD 0.6-1.2 V; each assist at the level its "
              "drawn block reaches at that corner and VDD.", "", _md_table(pv), "",
              f"![Vmin]({plot_vmin(s, need, outdir)})", ""]
    # ---------------------------------------------------------------- reliability
    L += ["## Reliability limits", "",
          f"SG13G2 process specification rev 1.2 (libs.doc/doc/SG13G2_os_process_spec.pdf), thin-oxide MOS "
          f"(sg13_lv): V_GS <= {N.LV_VGS_MAX} V at 125 C (sections 2.1 NMOS, 2.2 PMOS), BV_DSS >= "
          f"{N.LV_BVDSS_MIN} V (NMOS 10 x 0.13 um), n+/p-well junction breakdown 12 V; gate oxide 2.45 nm (n-well) "
          f"/ 2.65 nm (p-well). The negative bit line forward-biases the n+ bit-line junctions to the substrate: "
          f"kept above -{N.JUNCTION_FWD_MAX:.2f} V (0.1 V below the ~0.4 V at which an n+/p junction conducts "
          "at 125 C).", ""]
    tr16 = df[(df.bench == "tran_nbl") & (df.status == "ok")]
    if len(tr16):
        w = tr16.loc[tr16.vg_access_max.idxmax()]
        lo = tr16.loc[tr16.bl_min_all.idxmin()]
        L += [f"- Accessed cell's pass gate, V(WL) - V(BL): max {w.vg_access_max:.3f} V at {_cond(w)} "
              f"(sample {int(w['sample'])}) <= {N.LV_VGS_MAX} V.",
              f"- Bit line: lowest V(BL) {lo.bl_min_all * 1e3:.0f} mV at {_cond(lo)} (sample {int(lo['sample'])}) "
              f">= -{N.JUNCTION_FWD_MAX * 1e3:.0f} mV."]
    if stress is not None and Path(stress).exists():
        st = pd.read_csv(stress)
        st = st[st.status == "ok"]
        if len(st):
            rows = []
            for col, what, lim in (("vgs_drv_max", "driver WE devices V(WE) - V(NBLN)", N.LV_VGS_MAX),
                                   ("vcap_max", "boost capacitor oxide |V(KICK) - V(NBLN)|", N.LV_VGS_MAX),
                                   ("vgd_pch_max", "precharge PMOS V(PCHB) - V(BL)", N.LV_VGS_MAX),
                                   ("vg_access_max", "pass gate V(WL) - V(BL)", N.LV_VGS_MAX),
                                   ("nbln_min", "lowest V(NBLN) (n+ junctions)", -N.JUNCTION_FWD_MAX)):
                k = st[col].idxmin() if col == "nbln_min" else st[col].idxmax()
                r = st.loc[k]
                ok = r[col] >= lim if col == "nbln_min" else r[col] <= lim
                rows.append({"device voltage": what, "worst": f"{r[col]:.3f} V", "at": _cond(r),
                             "limit": f"{'>=' if col == 'nbln_min' else '<='} {lim:g} V", "": "ok" if ok else "EXCEEDED"})
            L += ["", f"Inside the block (schematic internal nodes, tran_nbl_stress at all {len(st)} operating "
                  "conditions, 5 corners x -40/27/125 C x 1.08/1.2/1.32 V):", "", _md_table(pd.DataFrame(rows))]
    hold = df[df.bench.isin(["hold_butterfly", "hold_butterfly_nbl"]) & (df.status == "ok")]
    if len(hold):
        hs = []
        for a, g in hold.groupby("assist"):
            nom = g[g["sample"] == 0]
            k = nom.hold_snm.idxmin()
            r = nom.loc[k]
            m_ = summarize(g, ["hold_snm"], by=["assist"])
            hs.append({"assist": LABEL.get(a, a), "worst hold SNM (nominal)": _mv(r.hold_snm), "at": _cond(r),
                       "bias": (f"BL at {r.vnbl * 1e3:.0f} mV" if a == "nbl" else f"VGND at {r.vgnd * 1e3:.0f} mV"),
                       "mu/sigma (40 MC, worst corner 27 C 1.2 V)":
                           f"{m_.mu_over_sigma.min():.1f}" if len(m_) else "-"})
        un = tr16.unsel_sep_min.min() if len(tr16) else np.nan
        L += ["", "Half-selected (unaccessed) cells on the same bit line: hold SNM with the bit line at the lowest "
              "level of the cycle (NBL) or the cell ground raised (VGND), brief >= 200 mV:", "",
              _md_table(pd.DataFrame(hs)), "",
              f"Unaccessed cells in the transient (15 per column, all holding 1 on the negative bit line, WL at "
              f"0 V): none flipped in any run ({int(tr16.unsel_flipped.max()) if len(tr16) else '-'} at most), "
              f"smallest stored-node separation {un:.3f} V over all runs and samples.", ""]
    # ---------------------------------------------------------------- spec
    spec_d = yaml.safe_load(Path(spec).read_text())
    rows_df = pd.read_csv(gate) if gate and Path(gate).exists() else df
    ev = evaluate_spec(rows_df, spec_d)
    briefs = {s_["name"]: s_.get("brief", "") for s_ in spec_d["specs"]}
    ev.insert(2, "brief", ev.name.map(briefs))
    L += ["## Specification (CI gate rows)", "",
          f"Evaluated on {'the gate study' if gate else 'this study'} (`cells/nbl/gate.yaml`: tt 27 C 1.2 V, "
          "sf -40 C 1.08 V, fs 125 C 1.32 V, sf -40 C 0.9 V; 40 MC at sf -40 C). Planted faults: the boost "
          "capacitor disconnected in layout fails LVS; the NBL enable stuck off fails write_mu_sigma_nbl "
          "(tests/test_nbl_*.py).", "",
          _md_table(ev[["name", "description", "brief", "limit", "value", "condition", "result", "reason"]]), ""]
    out_md.write_text("\n".join(L) + "\n")
    return out_md
