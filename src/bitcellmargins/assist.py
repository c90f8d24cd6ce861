"""Assist study: raised-VGND write assist and bit-line precharge at VDD - VT.

From the rows of plans/assist.yaml (DC benches with the cell ground VGND and the
bit-line level VBL swept, 40 MC samples per point):
  * write sigma (mu/sigma of WNM, accessed cell) rises with VGND, retention
    sigma (mu/sigma of the hold SNM of the unaccessed cells on the column,
    WL off, rail-to-rail VDD - VGND) falls; the VGND level is where they meet
    (IBM seed, Fig 24 text);
  * with/without tables at the chosen level, Gaussian write fail rates;
  * read SNM and VCELL RM vs VBL; the optimum against VDD - VT (IBM Fig 20).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pandas as pd

from .runsafe import atomic_csv, atomic_write_text
from .datasheet import _md_table, show
from .plots import pyplot, save
from .statistics import gaussian_fail_probability, summarize

KEYS = ["corner", "temp", "vdd"]
PCH_W = 0.6   # um, the NMOS precharge device of cells/assist/pchn.sch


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


def with_without(df, levels):
    """Table per corner/VDD: metrics at VGND = 0 and at the assist level
    (``levels``: (corner, vdd) -> V, the nearest swept point is used)."""
    d = df[df.set.str.startswith("vgnd") & (df.status == "ok")]
    rows = []
    for (c, t, vdd), g in d.groupby(KEYS):
        lv = g.vgnd.unique()
        at = float(lv[np.argmin(np.abs(lv - levels[(c, vdd)]))])
        r = dict(corner=c, temp=t, vdd=vdd, vgnd_assist=at)
        for bench, m in [("write_butterfly", "wnm"), ("blsweep_wm", "blsweep_wm"), ("read_butterfly", "vtrip_r"),
                         ("write_butterfly", "vwrite0_l"), ("hold_butterfly", "hold_snm")]:
            for tag, v in (("0", 0.0), ("a", at)):
                x = g[(g.bench == bench) & np.isclose(g.vgnd, v)]
                nom = x[x["sample"] == 0][m]
                mc = x[x["sample"] > 0][m].dropna()
                r[f"{m}_{tag}"] = float(nom.iloc[0]) if len(nom) else np.nan
                if len(mc) > 1:
                    r[f"{m}_mu_{tag}"] = float(mc.mean())
                    r[f"{m}_sd_{tag}"] = float(mc.std(ddof=1))
        if f"wnm_mu_0" in r and "wnm_mu_a" in r:
            r["pfail_0"] = float(gaussian_fail_probability(r["wnm_mu_0"], r["wnm_sd_0"]))
            r["pfail_a"] = float(gaussian_fail_probability(r["wnm_mu_a"], r["wnm_sd_a"]))
        rows.append(r)
    return pd.DataFrame(rows)


def vbl_study(df):
    d = df[(df.set == "vbl") & (df.status == "ok")]
    r = summarize(d[d.bench == "read_butterfly"], ["read_snm"], by=["view"] + KEYS + ["vbl"])
    v = summarize(d[d.bench == "vcell_rm"], ["vcell_rm"], by=["view"] + KEYS + ["vbl"])
    w = summarize(d[d.bench == "write_butterfly"], ["wnm"], by=["view"] + KEYS + ["vbl"])
    return pd.concat([r, v, w], ignore_index=True)


def plot_vbl(s, outdir, vdd_minus_vt=None):
    plt = pyplot()
    fig, axs = plt.subplots(1, 3, figsize=(13, 3.6))
    for ax, m, ttl in zip(axs, ["read_snm", "vcell_rm", "wnm"],
                          ["read SNM", "VCELL-sweep RM", "WNM (other BL left at VBL)"]):
        for c, g in s[s.metric == m].groupby("corner"):
            g = g.sort_values("vbl")
            ax.plot(g.vbl, g.mu_over_sigma, "o-", label=c)
        if vdd_minus_vt is not None:
            ax.axvline(vdd_minus_vt, color="k", ls=":", lw=0.8, label="VDD - VT (pchn level)")
        ax.set_xlabel("bit-line level VBL (V)")
        ax.set_ylabel("mu / sigma")
        ax.set_title(ttl, fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    return save(fig, Path(outdir) / "vbl_sweep.png", dpi=75)


# ------------------------------------------------------------ drawn blocks, DC
def block_levels(workdir, corners=("tt", "ss", "ff", "sf", "fs"), temps=(-40, 27, 125), vdd=1.2):
    """DC levels the drawn assist blocks set, from their xschem netlists:
    VGND of vgndassist with WA high (write) and low (read/hold), with the
    column's 16 cells as load (one accessed cell's write current is transient
    only; at DC the load is the cells' leakage), and the bit-line level left by
    pchn (PCH high) with the leakage of 16 cells as load."""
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
    un = lambda t: "\n".join(ln[2:] if ln.startswith(("**.subckt", "**.ends")) else ln
                             for ln in t.splitlines() if not ln.strip().lower() == ".end")
    rows = []
    for c in corners:
        for t in temps:
            deck = workdir / f"levels_{c}_{t}.sp"
            # 16 cells of the column (ports BL WL VSS VSUB BLB VDD VNW), word lines off
            cells = "\n".join(f"xc{k} bl 0 vgnd 0 blb vdd vdd sram6t" for k in range(16))
            deck.write_text("\n".join([
                "* assist block levels", f".lib cornerMOSlv.lib mos_{c}", f".temp {t}",
                un(va), un(pc), un(cell),
                "xva wa vgnd vdd 0 vdd 0 vgndassist", "xpc pch bl blb vdd 0 pchn", cells,
                # the threshold of the precharge device itself, body-biased: the source
                # voltage at which it carries 100 nA * W/L with gate and drain at VDD
                f"Xnt vddt vddt nts 0 sg13_lv_nmos w={PCH_W}u l=0.13u", "Vnts nts 0 0", f"Vddt vddt 0 {vdd}",
                f"Vdd vdd 0 {vdd}", f"Vwa wa 0 {vdd}",
                # precharge pulse of 1 ns from discharged bit lines (after a write of 0)
                f"Vpch pch 0 dc {vdd} pulse(0 {vdd} 0.1n 20p 20p 1n 10n)",
                ".ic v(bl)=0 v(blb)=0 " + " ".join(f"v(xc{k}.Q)={vdd} v(xc{k}.QB)=0" for k in range(16)),
                ".nodeset " + " ".join(f"v(xc{k}.Q)={vdd} v(xc{k}.QB)=0" for k in range(16)),
                ".control", "op", "print v(vgnd) i(vdd)", "alter vwa dc=0", "op", "print v(vgnd)",
                f"dc vnts 0 {vdd} 0.001",
                f"meas dc vs_cc when i(vnts)={100e-9 * PCH_W / 0.13:.4g}",
                "print vs_cc",
                "tran 5p 1.2n uic", "meas tran vbl_1n find v(bl) at=1.1n", "print vbl_1n",
                "quit", ".endc", ".end", ""]))
            r = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=pdk_env(),
                               capture_output=True, text=True, timeout=300)
            vals = dict(re.findall(r"^\s*(v\(vgnd\)|i\(vdd\)|vs_cc|vbl_1n)\s*=\s*([-+0-9.eE]+)", r.stdout, flags=re.M))
            got = re.findall(r"^\s*(v\(vgnd\)|i\(vdd\)|vs_cc|vbl_1n)\s*=\s*([-+0-9.eE]+)", r.stdout, flags=re.M)
            vg = [float(v) for k, v in got if k == "v(vgnd)"]
            if len(vg) < 2 or "vs_cc" not in vals or "vbl_1n" not in vals:
                raise RuntimeError(f"{deck}: ngspice gave no levels: {r.stdout[-300:]}{r.stderr[-300:]}")
            rows.append(dict(corner=c, temp=t, vdd=vdd, vgnd_write=vg[0], i_write_assist=-float(vals["i(vdd)"]),
                             vgnd_read=vg[1], vdd_minus_vt=float(vals["vs_cc"]), vbl_pchn_1ns=float(vals["vbl_1n"])))
    return pd.DataFrame(rows)


def write_assist_datasheet(results, out_md, levels_dir):
    out_md = Path(out_md)
    outdir = out_md.parent
    df = pd.concat([pd.read_csv(r) for r in results], ignore_index=True)
    df = df[df.view == "schematic"] if (df.view == "schematic").any() else df
    t, meet = vgnd_tradeoff(df)
    lv = block_levels(levels_dir)
    low = sorted(v for v in df[df.set == "vgnd_lowvdd"].vdd.unique())
    lvl_low = pd.concat([block_levels(levels_dir, corners=tuple(sorted(df[df.set == "vgnd_lowvdd"].corner.unique())),
                                      temps=(27,), vdd=v) for v in low], ignore_index=True) if low else lv.iloc[:0]
    atomic_csv(lv, outdir / "block_levels.csv")
    L = ["# Assist neighbour datasheet: raised-VGND write assist and NMOS precharge", "",
         f"Generated by `make assist` (`bitcellmargins assist-report`) from {', '.join(f'`{Path(r)}`' for r in results)} "
         f"({len(df)} rows, {int((df.status != 'ok').sum())} failed) and DC/transient runs of the drawn blocks "
         "(`block_levels.csv`). Each mu/sigma is over 40 Monte Carlo samples (seeds 1..40, the same cells at every bias).", ""]
    L += ["## Raised VGND: where write sigma meets retention sigma", "",
          "Write sigma = mu/sigma of the WNM of the accessed cell with its column ground raised to VGND; retention sigma = "
          "mu/sigma of the hold SNM of an unaccessed cell on the same column (WL off) with the same raised VGND "
          "(IBM seed: raise VGND until the falling retention sigma meets the rising write sigma).", "",
          _md_table(meet.assign(vgnd_meet=meet.vgnd_meet.map(lambda v: "-" if not np.isfinite(v) else f"{v * 1e3:.0f} mV"),
                                write_ms_at_0=meet.write_ms_at_0.map("{:.1f}".format),
                                hold_ms_at_0=meet.hold_ms_at_0.map("{:.1f}".format))), "",
          f"![VGND trade-off]({plot_tradeoff(t, outdir)})", ""]
    # the level per VDD: the lowest meeting point over the corners (the assist must not
    # cost retention sigma below write sigma at any corner); where the curves do not
    # meet inside the sweep, the highest swept level (stated)
    levels, notes = {}, []
    for vdd, g in meet.groupby("vdd"):
        f = g.vgnd_meet[np.isfinite(g.vgnd_meet)]
        top = float(t[np.isclose(t.vdd, vdd)].vgnd.max())
        levels[vdd] = float(f.min()) if len(f) else top
        notes.append(f"{vdd:g} V: {levels[vdd] * 1e3:.0f} mV"
                     + ("" if len(f) else " (no meeting inside the sweep: its top)"))
    L += ["Assist level per VDD (lowest meeting point over the corners): " + "; ".join(notes) + ".", ""]
    # drawn block
    L += ["## The drawn raised-VGND block (cells/assist/vgndassist)", "",
          "DC level of VGND with WA high (footer off, raiser on, column of 16 cells as load), the supply current it "
          "draws while a column is written, and VGND with WA low (footer on):", "",
          _md_table(lv.assign(vgnd_write=lv.vgnd_write.map(lambda v: f"{v * 1e3:.1f} mV"),
                              i_write_assist=lv.i_write_assist.map(lambda v: f"{v * 1e6:.1f} uA"),
                              vgnd_read=lv.vgnd_read.map(lambda v: f"{v * 1e6:.2f} uV"))[
              ["corner", "temp", "vdd", "vgnd_write", "i_write_assist", "vgnd_read"]]), ""]
    # with/without at the level the drawn block actually sets (27 C) at each corner and VDD
    blk = pd.concat([lv[lv.temp == 27], lvl_low], ignore_index=True)
    bl = {(r.corner, r.vdd): r.vgnd_write for r in blk.itertuples()}
    L += ["Levels of the drawn block at 27 C for the low-VDD sets: " + "; ".join(
        f"{r.corner} {r.vdd:g} V: {r.vgnd_write * 1e3:.0f} mV" for r in lvl_low.itertuples()) + ".", ""] if len(lvl_low) else []
    ww = with_without(df[df.vdd == 1.2], bl)
    wl = with_without(df[df.vdd < 1.2], bl)
    meet_lv = {(c, v): levels[v] for c in df.corner.unique() for v in levels}
    wm = with_without(df[df.vdd < 1.2], meet_lv)
    for title, w in [("1.2 V, drawn block", ww), ("low VDD, drawn block", wl),
                     ("low VDD, at the IBM-criterion level (sweep top where the curves do not meet)", wm)]:
        if w.empty:
            continue
        tab = pd.DataFrame({
            "corner": w.corner, "VDD": w.vdd.map("{:g} V".format), "VGND": w.vgnd_assist.map(lambda v: f"{v * 1e3:.0f} mV"),
            "WNM nom 0 / assist": [f"{show(a)} / {show(b)}" for a, b in zip(w.wnm_0, w.wnm_a)],
            "WNM mu/sigma 0 / assist": [f"{a / b:.1f} / {c / d:.1f}" for a, b, c, d in
                                        zip(w.wnm_mu_0, w.wnm_sd_0, w.wnm_mu_a, w.wnm_sd_a)],
            "BL-sweep WM 0 / assist": [f"{show(a)} / {show(b)}" for a, b in zip(w.blsweep_wm_0, w.blsweep_wm_a)],
            "Vwrite0 0 / assist": [f"{show(a)} / {show(b)}" for a, b in zip(w.vwrite0_l_0, w.vwrite0_l_a)],
            "hold SNM (unaccessed) 0 / assist": [f"{show(a)} / {show(b)}" for a, b in zip(w.hold_snm_0, w.hold_snm_a)],
            "P(write fail) 0 / assist": [f"{a:.1e} / {b:.1e}" for a, b in zip(w.pfail_0, w.pfail_a)],
        })
        if "vtrip_r_0" in w:
            tab.insert(6, "Vtrip 0 / assist", [f"{show(a)} / {show(b)}" for a, b in zip(w.vtrip_r_0, w.vtrip_r_a)])
        L += [f"### With and without assist, {title}", "",
              ("With assist = VGND at the swept point nearest to the drawn block's level at that corner and VDD (27 C). "
               if "drawn" in title else "With assist = VGND at the per-VDD level above. ") +
              "P(write fail) is the Gaussian estimate Phi(-mu/sigma) of WNM < 0 (IBM Fig 12 method); "
              "values below 1e-300 print as 0.", "", _md_table(tab), ""]
    # VBL
    s = vbl_study(df)
    if not s.empty:
        lvl = float(lv[(lv.corner == "tt") & (lv.temp == 27)].vdd_minus_vt.iloc[0])
        L += ["## Bit-line precharge at VDD - VT (cells/assist/pchn)", "",
              f"![VBL sweep]({plot_vbl(s, outdir, lvl)})", "",
              "Read SNM, VCELL-sweep read margin and WNM (the non-written bit line left at VBL, as with an NMOS "
              "precharge and an NMOS-only write driver) vs the bit-line level VBL, mu/sigma over 40 MC samples.", ""]
        rows = []
        for c, g in s[s.metric == "read_snm"].groupby("corner"):
            g = g.sort_values("vbl")
            best = g.loc[g.mu_over_sigma.idxmax()]
            at_vdd = g[np.isclose(g.vbl, 1.2)].iloc[0]
            lvc = lv[(lv.corner == c) & (lv.temp == 27)]
            wv = s[(s.metric == "wnm") & (s.corner == c)].sort_values("vbl")
            rows.append(dict(corner=c, optimum_VBL=f"{best.vbl:g} V",
                             read_ms_at_opt=f"{best.mu_over_sigma:.1f}", read_ms_at_VDD=f"{at_vdd.mu_over_sigma:.1f}",
                             VDD_minus_VT=f"{float(lvc.vdd_minus_vt.iloc[0]):.3f} V",
                             pchn_BL_after_1ns=f"{float(lvc.vbl_pchn_1ns.iloc[0]):.3f} V",
                             WNM_mu_at_VDD=show(wv.mu.iloc[-1]), WNM_mu_at_opt=show(
                                 float(wv[np.isclose(wv.vbl, best.vbl)].mu.iloc[0]))))
        L += [_md_table(pd.DataFrame(rows)), "",
              "VDD - VT: source voltage at which the precharge NMOS itself (W 0.6 um, body at VSUB) carries "
              "100 nA x W/L with gate and drain at VDD (its body-biased threshold); pchn BL after 1 ns: the level the "
              "drawn precharge reaches in a 1 ns precharge from a discharged bit line.", ""]
    atomic_write_text(out_md, "\n".join(L) + "\n")
    return out_md
