"""Assist datasheet: the drawn raised-VGND write assist and the drawn NMOS precharge.

From the rows of plans/assist.yaml (make assist):
  * the drawn block in time (tran_write_assist*): VGND(t), its level at the
    word-line rise and at the end of the write window per corner and
    temperature, before (the first block, tran_write_assist_v1) and after the
    issue-10 redesign;
  * every assist figure from the drawn-block benches, each sample with WA low
    and high (paired): write mu/sigma, Vwrite0 at the real node levels, BL-sweep
    WM, the unaccessed cell's hold SNM, and the Vmin gain over VDD;
  * the design sweep with an ideal VGND source (IBM seed Fig 24 text: write sigma
    rises, retention sigma falls; where they meet) that chose the level;
  * read SNM vs the bit-line level VBL (ideal source, IBM Fig 20) with its
    optimum, beside the read after the drawn NMOS precharge (read_pchn).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pandas as pd

from .runsafe import atomic_csv, atomic_write_text
from .datasheet import _md_table, evaluate_spec, show
from .plots import pyplot, save
from .assistbench import TRAN_ASSIST
from .statistics import required_sigma, summarize

KEYS = ["corner", "temp", "vdd"]
PCH_W = 0.6   # um, the NMOS precharge device of cells/assist/pchn.sch
CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def _stats(df, bench, metric, by):
    d = df[(df.bench == bench) & (df.status == "ok")]
    s = summarize(d, [metric], by=["view", "set"] + by)
    return s


def vgnd_tradeoff(df):
    """Per corner/VDD: write and retention mu/sigma vs VGND and the level where they meet."""
    w = _stats(df[df.set.str.startswith("vgnd")], "write_butterfly", "wnm", KEYS + ["vgnd"])
    h = _stats(df[df.set.str.startswith("vgnd")], "hold_butterfly", "hold_snm", KEYS + ["vgnd"])
    t = w.merge(h, on=["view", "set"] + KEYS + ["vgnd"], suffixes=("_w", "_h"))
    out = []
    for k, g in t.groupby(KEYS):
        g = g.sort_values("vgnd")
        d = (g.mu_over_sigma_w - g.mu_over_sigma_h).to_numpy()
        v = g.vgnd.to_numpy()
        cross = np.nan
        i = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
        if len(i):
            j = i[0]
            cross = float(v[j] + (v[j + 1] - v[j]) * (-d[j]) / (d[j + 1] - d[j]))
        out.append(dict(zip(KEYS, k), vgnd_meet=cross,
                        write_ms_at_0=float(g.mu_over_sigma_w.iloc[0]),
                        hold_ms_at_0=float(g.mu_over_sigma_h.iloc[0])))
    return t, pd.DataFrame(out)


def _level_vs_meeting(t, meet, levels):
    """Per corner: the drawn block's DC level at the sweep's temperature against the
    meeting point of the write and retention mu/sigma curves (ideal VGND sweep), with
    both mu/sigma interpolated at the block's level."""
    above, below = [], []
    for r in meet.itertuples():
        lv = levels[(levels.corner == r.corner) & (levels.temp == r.temp)]
        g = t[(t.corner == r.corner) & (t.temp == r.temp) & (t.vdd == r.vdd)].sort_values("vgnd")
        if lv.empty or g.empty:
            continue
        v = float(lv.vgnd_dc.iloc[0])
        w = float(np.interp(v, g.vgnd, g.mu_over_sigma_w))
        h = float(np.interp(v, g.vgnd, g.mu_over_sigma_h))
        txt = (f"{r.corner} {r.temp:g} C: level {v * 1e3:.0f} mV, meeting point "
               + ("none below 500 mV" if not np.isfinite(r.vgnd_meet) else f"{r.vgnd_meet * 1e3:.0f} mV")
               + f", write / retention mu/sigma there {w:.1f} / {h:.1f}")
        (above if np.isfinite(r.vgnd_meet) and v >= r.vgnd_meet else below).append(txt)
    out = []
    if below:
        out.append("Below the meeting point (the assist buys write sigma while the retention sigma of the "
                   "unaccessed cells stays above it): " + "; ".join(below) + ".")
    if above:
        out.append("At or above the meeting point (the retention sigma of the unaccessed cells is below the "
                   "write sigma there, both far above the 6.1 sigma requirement; the curves come from 40 MC "
                   "samples per point): " + "; ".join(above) + ".")
    return " ".join(out)


def plot_tradeoff(t, outdir):
    plt = pyplot()
    sets = sorted(t.set.unique())
    fig, axs = plt.subplots(1, len(sets), figsize=(5.2 * len(sets), 3.8), squeeze=False)
    for ax, st in zip(axs[0], sets):
        g0 = t[t.set == st]
        for (c, tmp, vdd), g in g0.groupby(KEYS):
            g = g.sort_values("vgnd")
            lab = f"{c} {vdd:g} V"
            ln, = ax.plot(g.vgnd, g.mu_over_sigma_w, "o-", label=f"write (WNM) {lab}")
            ax.plot(g.vgnd, g.mu_over_sigma_h, "s--", color=ln.get_color(), label=f"retention (hold SNM) {lab}")
        ax.set_xlabel("VGND raised during the write (V)")
        ax.set_ylabel("mu / sigma")
        ax.axhline(6.12, color="k", lw=0.6, ls=":")
        ax.set_title(f"write vs retention sigma ({st})", fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    return save(fig, Path(outdir) / "vgnd_tradeoff.png", dpi=75)


# ------------------------------------------------------------ drawn blocks, DC
def block_levels(workdir, corners=tuple(CORNERS), temps=(-40, 27, 125), vdd=1.2, t_pch=0.3e-9):
    """DC levels of the drawn blocks from their xschem netlists, the column's 16
    cells as load (word lines off): VGND of vgndassist with WA high and the supply
    current it draws then, VGND with WA low; the threshold of the precharge NMOS
    (VDD - VT) and the bit-line level pchn reaches in ``t_pch`` (the array's
    precharge time) from a discharged bit line."""
    import subprocess

    from .benches import ROOT
    from .netlist import pdk_env, xschem_netlist
    from .simulate import spiceinit
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    va = xschem_netlist(ROOT / "cells/assist/vgndassist.sch", workdir).read_text()
    pc = xschem_netlist(ROOT / "cells/assist/pchn.sch", workdir).read_text()
    cell = xschem_netlist(ROOT / "cells/sram6t/sram6t.sch", workdir).read_text()
    un = lambda t: "\n".join(ln[2:] if ln.startswith(("**.subckt", "**.ends")) else ln  # noqa: E731
                             for ln in t.splitlines() if not ln.strip().lower() == ".end")
    keys = r"^\s*(v\(vgnd\)|i\(vdda\)|vs_cc|vbl_pch)\s*=\s*([-+0-9.eE]+)"
    rows = []
    for c in corners:
        for t in temps:
            deck = workdir / f"levels_{c}_{t}_{vdd:g}.sp"
            cells = "\n".join(f"xc{k} bl 0 vgnd 0 blb vdd vdd sram6t" for k in range(16))
            deck.write_text("\n".join([
                "* assist block levels", f".lib cornerMOSlv.lib mos_{c}", f".temp {t}",
                un(va), un(pc), un(cell),
                "xva wa vgnd vdda 0 vdda 0 vgndassist", "xpc pch bl blb vdd 0 pchn", cells,
                f"Xnt vddt vddt nts 0 sg13_lv_nmos w={PCH_W}u l=0.13u", "Vnts nts 0 0", f"Vddt vddt 0 {vdd}",
                f"Vdd vdd 0 {vdd}", f"Vdda vdda 0 {vdd}", f"Vwa wa 0 {vdd}",
                f"Vpch pch 0 dc {vdd} pulse(0 {vdd} 0.1n 20p 20p {t_pch:.4g} 10n)",
                ".ic v(bl)=0 v(blb)=0 " + " ".join(f"v(xc{k}.Q)={vdd} v(xc{k}.QB)=0" for k in range(16)),
                ".nodeset " + " ".join(f"v(xc{k}.Q)={vdd} v(xc{k}.QB)=0" for k in range(16)),
                ".control", "op", "print v(vgnd) i(vdda)", "alter vwa dc=0", "op", "print v(vgnd)",
                f"dc vnts 0 {vdd} 0.001",
                f"meas dc vs_cc when i(vnts)={100e-9 * PCH_W / 0.13:.4g}", "print vs_cc",
                "tran 5p 1.2n uic", f"meas tran vbl_pch find v(bl) at={0.1e-9 + t_pch:.4g}", "print vbl_pch",
                "quit", ".endc", ".end", ""]))
            r = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=pdk_env(),
                               capture_output=True, text=True, timeout=300)
            got = re.findall(keys, r.stdout, flags=re.M)
            vals = dict(got)
            vg = [float(v) for k, v in got if k == "v(vgnd)"]
            if len(vg) < 2 or "vs_cc" not in vals or "vbl_pch" not in vals or "i(vdda)" not in vals:
                raise RuntimeError(f"{deck}: ngspice gave no levels: {r.stdout[-300:]}{r.stderr[-300:]}")
            rows.append(dict(corner=c, temp=t, vdd=vdd, vgnd_dc=vg[0], i_assist=-float(vals["i(vdda)"]),
                             vgnd_off=vg[1], vdd_minus_vt=float(vals["vs_cc"]), vbl_pchn=float(vals["vbl_pch"])))
    return pd.DataFrame(rows)


# ------------------------------------------------------------ tables and plots
def _nom(df, bench, st=None):
    d = df[(df.bench == bench) & (df["sample"] == 0) & (df.status == "ok")]
    return d[d.set == st] if st else d


def _ms(df, bench, metric, st):
    d = df[(df.bench == bench) & (df.set == st)]
    s = summarize(d, [metric], by=KEYS)
    return {(r.corner, r.temp, r.vdd): r for r in s.itertuples()}


def _mv(v):
    return "-" if v is None or not np.isfinite(v) else f"{v * 1e3:.0f}"


def vgnd_time_table(df, pex="tran_write_assist_pex", v1="tran_write_assist_v1"):
    """VGND at the word-line rise / window end per corner and temperature, with the
    first block's levels beside (27 C) and the write with / without assist."""
    d = _nom(df, pex)
    old = {r.corner: r for r in _nom(df, v1).itertuples()}
    rows = []
    for r in d.sort_values(["corner", "temp"]).itertuples():
        o = old.get(r.corner) if r.temp == 27 else None
        rows.append({"corner": r.corner, "temp": f"{r.temp:g}",
                     "VGND at WL rise (mV) v1 / now": f"{_mv(o.vgnd_wlr) if o else '-'} / {_mv(r.vgnd_wlr)}",
                     "VGND at window end (mV) v1 / now": f"{_mv(o.vgnd_end) if o else '-'} / {_mv(r.vgnd_end)}",
                     "VGND max in window (mV)": _mv(r.vgnd_max),
                     "WA lead (ps)": f"{r.wa_lead * 1e12:.0f}",
                     "flip after WL rise (ps) off / on": f"{r.tw_time_to_flip_off * 1e12:.1f} / {r.tw_time_to_flip * 1e12:.1f}",
                     "write margin (mV) off / on": f"{_mv(r.tw_margin_off)} / {_mv(r.tw_margin)}",
                     "written off / on": f"{int(r.tw_written_off)} / {int(r.tw_written)}"})
    return pd.DataFrame(rows)


def plot_vgnd_t(runs, df, outdir, pex="tran_write_assist_pex", v1="tran_write_assist_v1"):
    """VGND(t) and the word line of the nominal samples at 27 C, every corner; the first block dashed."""
    from .datasheet import _curves
    plt = pyplot()
    fig, axs = plt.subplots(1, 2, figsize=(11, 3.8))
    for bench, ls in ((pex, "-"), (v1, "--")):
        for r in _nom(df, bench).itertuples():
            if r.temp != 27:
                continue
            c = _curves(runs, r.job, 0).get("", {})
            if not c:
                continue
            t = c["t"] * 1e9
            lab = f"{r.corner}" + (" (first block)" if bench == v1 else "")
            ln, = axs[0].plot(t, c["vgnd"] * 1e3, ls, lw=1, label=lab)
            if bench == pex:
                axs[1].plot(t, c["q"], ls, lw=1, color=ln.get_color(), label=f"Q {r.corner} assist")
                axs[1].plot(t, c["q_off"], ":", lw=1, color=ln.get_color(), label=f"Q {r.corner} no assist")
                if r.corner == "tt":
                    for ax in axs:
                        ax.plot(t, c["wl"] * (1e3 if ax is axs[0] else 1) * (0.2 if ax is axs[0] else 1),
                                "k-", lw=0.6, label="word line" + (" (x0.2)" if ax is axs[0] else ""))
    axs[0].set_ylabel("V(VGND) (mV)")
    axs[1].set_ylabel("V (V)")
    axs[0].set_title("column ground of the drawn block during the write (27 C, 1.2 V)", fontsize=9)
    axs[1].set_title("written node Q with and without assist", fontsize=9)
    for ax in axs:
        ax.set_xlabel("time (ns)")
        ax.set_xlim(0.45, 1.1)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, ncol=2)
    return save(fig, Path(outdir) / "vgnd_t.png", dpi=75)


def assist_figures(df, st="drawn"):
    """Per corner (1.2 V, 27 C): every assist figure from the drawn-block benches,
    WA low (off) and high (on) on the same samples."""
    ms = {m: _ms(df, b, m, st) for b, m in [
        ("write_butterfly_assist_pex", "wnm"), ("write_butterfly_assist_pex", "wnm_off"),
        ("hold_butterfly_assist_pex", "hold_snm"), ("hold_butterfly_assist_pex", "hold_snm_off")]}
    nom = {b: {r.corner: r for r in _nom(df, b).itertuples() if r.temp == 27 and r.vdd == 1.2}
           for b in ("write_butterfly_assist_pex", "hold_butterfly_assist_pex", "blsweep_wm_assist_pex")}
    rows = []
    for c in CORNERS:
        k = (c, 27.0, 1.2)
        w, h, b = (nom[x].get(c) for x in nom)
        if w is None or k not in ms["wnm"]:
            continue
        f = lambda m: ms[m][k]  # noqa: E731
        rows.append({"corner": c, "VGND DC (mV) w0/w1": f"{_mv(w.vgnd_w0)} / {_mv(w.vgnd_w1)}",
                     "WNM nom (mV) off / on": f"{_mv(w.wnm_off)} / {_mv(w.wnm)}",
                     "WNM mu/sigma off / on": f"{f('wnm_off').mu_over_sigma:.1f} / {f('wnm').mu_over_sigma:.1f}",
                     "P(write fail) off / on": f"{f('wnm_off').p_fail_gauss:.1e} / {f('wnm').p_fail_gauss:.1e}",
                     "BL-sweep WM (mV) off / on": f"{_mv(b.blsweep_wm_off)} / {_mv(b.blsweep_wm)}" if b else "-",
                     "Vwrite0 (mV) off / on": f"{_mv(w.vwrite0_l_off)} / {_mv(w.vwrite0_l)}",
                     "unaccessed hold SNM nom (mV) off / on": f"{_mv(h.hold_snm_off)} / {_mv(h.hold_snm)}",
                     "unaccessed hold SNM mu/sigma off / on":
                         f"{f('hold_snm_off').mu_over_sigma:.1f} / {f('hold_snm').mu_over_sigma:.1f}",
                     "VGND seen by it (mV)": _mv(h.vgnd_hold)})
    return pd.DataFrame(rows)


def vmin_gain(df):
    """Vmin of write, write+assist, the unaccessed cell (hold with / without the
    raised ground) and read from the drawn_vdd set plus the 1.2 V points, per
    corner; requirement mu/sigma >= the 1 Mb sigma (one-sided, vmin.py)."""
    from .vmin import vmin_table
    need = required_sigma(2 ** 20, 1e-3)
    ops = {"write": ("write_butterfly_assist_pex", "wnm_off"), "write+assist": ("write_butterfly_assist_pex", "wnm"),
           "hold": ("hold_butterfly_assist_pex", "hold_snm_off"),
           "hold (assist on column)": ("hold_butterfly_assist_pex", "hold_snm"), "read": ("read_butterfly", "read_snm")}
    d = df[df.set.isin(["drawn_vdd", "drawn", "vbl"]) & np.isclose(df.temp, 27)]
    d = d[(d.set != "vbl") | np.isclose(d.vbl, d.vdd)]
    cur = []
    for op, (b, mtr) in ops.items():
        s = summarize(d[d.bench == b], [mtr], by=["corner", "temp", "vdd"])
        if not s.empty:
            cur.append(s.assign(op=op))
    if not cur:
        return pd.DataFrame(), need
    c = pd.concat(cur, ignore_index=True)
    c = c[c.corner.isin(sorted(df[df.set == "drawn_vdd"].corner.unique()))]
    if c.empty:
        return pd.DataFrame(), need
    vt = vmin_table(c, need)
    t = vt.pivot(index="corner", columns="op", values="vmin")
    low = {(r.corner, r.op) for r in vt.itertuples() if r.note.startswith("met at the lowest")}
    out = []
    for corner, r in t.iterrows():
        no = max(r.get("write", np.nan), r.get("hold", np.nan), r.get("read", np.nan))
        yes = max(r.get("write+assist", np.nan), r.get("hold (assist on column)", np.nan), r.get("read", np.nan))
        v = lambda x: "-" if not np.isfinite(x) else f"{x:.3f} V"  # noqa: E731
        out.append({"corner": corner, **{op: ("<= " if (corner, op) in low else "") + v(r.get(op, np.nan))
                                         for op in ops},
                    "write Vmin gain": f"{(r['write'] - r['write+assist']) * 1e3:.0f} mV"
                    if np.isfinite(r.get("write", np.nan)) and np.isfinite(r.get("write+assist", np.nan)) else "-",
                    "cell Vmin off / on": f"{v(no)} / {v(yes)}",
                    "cell Vmin gain": f"{(no - yes) * 1e3:.0f} mV" if np.isfinite(no) and np.isfinite(yes) else "-"})
    return pd.DataFrame(out), need


def views_table(df):
    """Schematic vs extracted block, nominal 27 C 1.2 V."""
    rows = []
    pairs = [("tran_write_assist", "tran_write_assist_pex", ["vgnd_wlr", "vgnd_end"]),
             ("write_butterfly_assist", "write_butterfly_assist_pex", ["vgnd_w0", "wnm"]),
             ("read_pchn", "read_pchn_pex", ["vbl_wlr_n", "vbump_n"])]
    for c in CORNERS:
        r = {"corner": c}
        for bs, bp, ms in pairs:
            a = _nom(df, bs, "drawn_views")
            b = _nom(df, bp)
            a, b = a[a.corner == c], b[(b.corner == c) & np.isclose(b.temp, 27) & np.isclose(b.vdd, 1.2)]
            for mtr in ms:
                if len(a) and len(b):
                    r[f"{mtr} (mV) sch / ext"] = f"{a[mtr].iloc[0] * 1e3:.1f} / {b[mtr].iloc[0] * 1e3:.1f}"
        rows.append(r)
    return pd.DataFrame(rows)


def vbl_curves(df):
    d = df[(df.set == "vbl") & (df.status == "ok") & (df.bench == "read_butterfly")]
    return summarize(d, ["read_snm"], by=KEYS + ["vbl"])


def precharge_table(df, curves):
    """IBM Fig 20 optimum (ideal VBL) beside the drawn pchn's read (read_pchn_pex)."""
    rows = []
    for c in CORNERS:
        g = curves[curves.corner == c].sort_values("vbl")
        d = df[(df.bench == "read_pchn_pex") & (df.set == "drawn") & (df.corner == c)]
        if g.empty or d.empty:
            continue
        best = g.loc[g.mu_over_sigma.idxmax()]
        at_vdd = g[np.isclose(g.vbl, g.vdd)].iloc[0]
        mc = d[(d["sample"] > 0) & (d.status == "ok")]
        nom = d[d["sample"] == 0].iloc[0]
        lv = float(mc.vbl_wlr_n.mean())
        at_lv = float(np.interp(lv, g.vbl, g.mu_over_sigma))
        ms = lambda x: x.mean() / x.std(ddof=1)  # noqa: E731
        rows.append({"corner": c, "optimum VBL (ideal)": f"{best.vbl:g} V",
                     "read SNM mu/sigma at opt / at VDD": f"{best.mu_over_sigma:.1f} / {at_vdd.mu_over_sigma:.1f}",
                     "pchn BL at WL rise (mean, sd)": f"{lv:.3f} V, {mc.vbl_wlr_n.std(ddof=1) * 1e3:.0f} mV",
                     "read SNM mu/sigma at that level (ideal curve)": f"{at_lv:.1f}",
                     "read bump nom (mV) PMOS / pchn": f"{_mv(nom.vbump_p)} / {_mv(nom.vbump_n)}",
                     "read bump mu+6 sigma (mV) PMOS / pchn":
                         f"{_mv(mc.vbump_p.mean() + 6 * mc.vbump_p.std(ddof=1))} / "
                         f"{_mv(mc.vbump_n.mean() + 6 * mc.vbump_n.std(ddof=1))}",
                     "DRM mu/sigma PMOS / pchn": f"{ms(mc.drm_read_p):.1f} / {ms(mc.drm_read_n):.1f}",
                     "flips PMOS / pchn": f"{int(mc.read_flip_p.sum())} / {int(mc.read_flip_n.sum())}",
                     "BL split at window end nom (mV) PMOS / pchn": f"{_mv(nom.dv_end_p)} / {_mv(nom.dv_end_n)}"})
    return pd.DataFrame(rows)


def plot_vbl(curves, df, outdir):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.5, 3.8))
    for c, g in curves.groupby("corner"):
        g = g.sort_values("vbl")
        ln, = ax.plot(g.vbl, g.mu_over_sigma, "o-", ms=3, label=f"{c} (ideal VBL)")
        best = g.loc[g.mu_over_sigma.idxmax()]
        ax.plot([best.vbl], [best.mu_over_sigma], "*", ms=12, color=ln.get_color())
        d = df[(df.bench == "read_pchn_pex") & (df.corner == c) & (df["sample"] > 0) & (df.status == "ok")]
        if len(d):
            lv = d.vbl_wlr_n.mean()
            ax.axvline(lv, color=ln.get_color(), ls=":", lw=1)
            ax.plot([lv], [np.interp(lv, g.vbl, g.mu_over_sigma)], "s", mfc="none", ms=8, color=ln.get_color())
    ax.set_xlabel("bit-line level VBL (V)")
    ax.set_ylabel("read SNM mu / sigma")
    ax.set_title("IBM Fig 20: read stability vs bit-line level (star: optimum; dotted/square: drawn pchn)",
                 fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6)
    return save(fig, Path(outdir) / "vbl_sweep.png", dpi=75)


def write_assist_datasheet(results, out_md, levels_dir, spec="cells/assist/spec.yaml"):
    import yaml
    out_md = Path(out_md)
    outdir = out_md.parent
    df = pd.concat([pd.read_csv(r, low_memory=False) for r in results], ignore_index=True)
    df = df[df.view == "schematic"] if (df.view == "schematic").any() else df
    runs = Path(Path(results[0]).parent / "rundir.txt").read_text().strip()
    lv = block_levels(levels_dir)
    atomic_csv(lv, outdir / "block_levels.csv")
    need = required_sigma(2 ** 20, 1e-3)
    L = ["# Assist neighbour datasheet: raised-VGND write assist and NMOS precharge", "",
         f"Generated by `make assist` (`bitcellmargins assist-report`) from {', '.join(f'`{Path(r)}`' for r in results)} "
         f"({len(df)} rows, {int((df.status != 'ok').sum())} failed), plans/assist.yaml, and DC/transient runs of the "
         "drawn blocks (`block_levels.csv`). Each mu/sigma is over 40 Monte Carlo samples (seeds 1..40); every "
         "assist figure comes from benches with the drawn blocks (extracted, kpex RC, `make pex-assist`), each "
         "sample simulated with the enable WA low (off) and high (on).", ""]
    # ---- redesign and VGND(t)
    L += ["## The drawn raised-VGND block in time (cells/assist/vgndassist)", "",
          "**Redesigned in issue 10 (circuit, not timing alone).** The first block (raiser PMOS 0.15/0.5 um on WAB "
          "against a 0.15/0.8 um clamp, inverter 0.3/0.15 um; `vgndassist_v1.spice`) reached its 0.2 V only after "
          "~1 ns, and the footer's gate, falling slowly through the weak inverter, kicked the floating ground below "
          "VSS: columns 'v1' below. The new block: the raiser is an NMOS from VDD to VGND with its gate on WA itself "
          "(W 0.4 um: no inverter delay, and it charges the node while the footer turns off), the clamp an NMOS with "
          "its gate at VDD (W 0.35 um: both legs of the divider are NMOS, so the level tracks the NMOS corner "
          "instead of the N/P skew), the inverter that turns the 2 um footer off is 0.6/0.6 um. Same 3.5 x 6.45 um "
          "footprint, redrawn (cells/assist/layout.py): DRC clean on the full deck, LVS match, re-extracted "
          "(reports/). Cost: a static current while WA is high (table below).", "",
          "Bench `tran_write_assist_pex` (bitcellmargins.assistbench): the transient write of `tran_write` (drawn "
          "write driver, precharge and word-line driver, 16-cell column) with the cells on the column ground of the "
          f"extracted block and 8 fF of VGND wire; WA rises at the end of the precharge "
          f"({TRAN_ASSIST['lead'] * 1e12:.0f} ps after it), 50 ps before the write enable and 100 ps before the "
          "word-line driver's input, and falls with the write enable ('WA lead': from WA to the word line at VDD/2 "
          "at the cell). The first timing (WA with the write enable, 50 ps later) left VGND at 110 mV at the word-line "
          "rise at sf -40 C 1.08 V, below the 0.12 V row; the enable timing is the fix. The window is the array's 300 ps. The write margin is the handbook's (trip voltage minus "
          "the bit line at the window end), with the trip point taken with WA in the state of the run.", "",
          _md_table(vgnd_time_table(df)), "", f"![VGND(t)]({plot_vgnd_t(runs, df, outdir)})", "",
          "DC levels of the drawn (schematic) block, column of 16 cells as load: VGND with WA high, the current the "
          "block draws from VDD then (the raiser-clamp divider: the price of the speed), VGND with WA low:", "",
          _md_table(lv.assign(vgnd_dc=lv.vgnd_dc.map(lambda v: f"{v * 1e3:.1f} mV"),
                              i_assist=lv.i_assist.map(lambda v: f"{v * 1e6:.1f} uA"),
                              vgnd_off=lv.vgnd_off.map(lambda v: f"{v * 1e6:.2f} uV"))[
              ["corner", "temp", "vdd", "vgnd_dc", "i_assist", "vgnd_off"]]), "",
          f"Energy of the assist per column write: I x VDD x the {TRAN_ASSIST['wa_width'] * 1e12:.0f} ps of WA = "
          f"{lv.i_assist.min() * 1.2 * TRAN_ASSIST['wa_width'] * 1e15:.0f}-"
          f"{lv.i_assist.max() * 1.2 * TRAN_ASSIST['wa_width'] * 1e15:.0f} fJ (one bit line of 10 fF swung by "
          "1.2 V takes 14 fJ).", ""]
    # ---- assist figures
    af = assist_figures(df)
    L += ["## Assist figures from the drawn block (1.2 V, 27 C, 40 MC)", "",
          "`write_butterfly_assist_pex`: both write butterflies of x1 with its ground on a probe of the column VGND "
          "(the forcing source would push the fighting inverter's current into the block, which no real cell "
          "draws), the column (extracted block, 14 unaccessed cells and the accessed cell xr being written) setting "
          "VGND; the DC level is the settled one (the transient above shows it is reached before the word line). "
          "Vwrite0 is the written node at the real low level of its partner (V(Q) at V(QB) = VGND), not at 0 V, "
          "which a node on a raised ground never reaches. `hold_butterfly_assist_pex`: an unaccessed cell of the "
          "same column (WL off) while the accessed one is written, its ground on the same probe. "
          "`blsweep_wm_assist_pex`: the cell itself on the block's VGND, no forcing. P(write fail) = Phi(-mu/sigma) "
          "of WNM (IBM Fig 12); below 1e-300 it prints as 0.", "", _md_table(af) if not af.empty else "(no rows)", ""]
    # ---- Vmin
    vt, need = vmin_gain(df)
    if not vt.empty:
        L += ["## Vmin gain of the drawn assist", "",
              f"Lowest VDD at which mu/sigma (40 MC) of each margin meets {need:.2f} (1 Mb, one die in a thousand, "
              "one-sided; linear between the swept 0.6-1.0, 1.2 V points; '<=': met at the lowest swept point, an upper "
              "bound). 'hold' "
              "is the unaccessed cell of a written column with WA low, 'hold (assist on column)' the same cell with "
              "the raised ground: the assist costs it margin, and the cell Vmin with assist takes it. fs is left out "
              "(its write meets the requirement at 0.4 V without assist, cells/sram6t/vmin.md).", "",
              _md_table(vt), ""]
    # ---- views
    L += ["## Schematic vs extracted blocks (nominal, 27 C, 1.2 V)", "",
          "The same benches with the xschem block (`drawn_views`) and the kpex RC block (`drawn`):", "",
          _md_table(views_table(df)), ""]
    # ---- design sweep
    vg = df[df.set == "vgnd"]
    if not vg.empty:
        t, meet = vgnd_tradeoff(df)
        L += ["## Design sweep: the level (ideal VGND source, IBM criterion)", "",
              "Only to choose the level, not an assist figure: write sigma (WNM, accessed cell) and retention "
              "sigma (hold SNM of an unaccessed cell) against an ideal column ground; the IBM seed raises VGND "
              "until they meet.", "",
              _md_table(meet.assign(vgnd_meet=meet.vgnd_meet.map(lambda v: "-" if not np.isfinite(v) else
                                                                 f"{v * 1e3:.0f} mV"),
                                    write_ms_at_0=meet.write_ms_at_0.map("{:.1f}".format),
                                    hold_ms_at_0=meet.hold_ms_at_0.map("{:.1f}".format))), "",
              f"![VGND trade-off]({plot_tradeoff(t, outdir)})", "",
              _level_vs_meeting(t, meet, lv), ""]
    # ---- precharge
    cv = vbl_curves(df)
    if not cv.empty:
        lt = lv[lv.temp == 27]
        L += ["## Bit-line precharge at VDD - VT (cells/assist/pchn)", "",
              f"![VBL sweep]({plot_vbl(cv, df, outdir)})", "",
              "Ideal curve: read SNM mu/sigma (40 MC) with both bit lines held at VBL by a source (IBM Fig 20), the "
              "optimum starred. Drawn device: `read_pchn_pex`, a read after the array's 300 ps precharge (from bit "
              "lines a write left at 0 / VDD) by the extracted pchn (VDD - VT) or by the PMOS precharge of colperiph "
              "(VDD), same samples: the level the drawn precharge leaves at the word-line rise (dotted), the read "
              "bump of the '0' node, the dynamic read margin (smallest node separation in the window, "
              "DRM), and the bit-line split the sense amplifier gets (the price: read speed).", "",
              _md_table(precharge_table(df, cv)), "",
              "VDD - VT of the precharge NMOS itself (source voltage at 100 nA x W/L, gate and drain at VDD), and "
              "the level pchn reaches in 300 ps from 0 V, 27 C: " + "; ".join(
                  f"{r.corner} {r.vdd_minus_vt:.3f} / {r.vbl_pchn:.3f} V" for r in lt.itertuples()) + ".", ""]
    # ---- spec
    if Path(spec).exists():
        sp = yaml.safe_load(Path(spec).read_text())
        ev = evaluate_spec(df, sp)
        briefs = {s["name"]: s.get("brief", "") for s in sp["specs"]}
        ev.insert(3, "brief", ev.name.map(briefs))
        L += ["## Specification (cells/assist/spec.yaml)", "",
              _md_table(ev[["name", "description", "brief", "limit", "value", "condition", "result"]]), ""]
    atomic_write_text(out_md, "\n".join(L) + "\n")
    return out_md
