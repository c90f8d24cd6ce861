"""Markdown datasheet with PNG plots from results.csv and spec.yaml."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd
import yaml

from .runsafe import atomic_csv, atomic_write_text
from .spec import failed_rows, load_spec, read_results
from .plots import pyplot, save
from .statistics import required_sigma, summarize

UNITS = {"leak": "A", "sinm": "A", "wti": "A", "area": "um2"}
EXT_TOL_V = 0.0055     # V, extracted vs schematic tolerance (one DC step + R drop)
EXT_TOL_REL = 0.10     # currents
KEY_METRICS = ["hold_snm", "read_snm", "wnm", "tw_margin", "svnm", "sinm", "wtv", "wti", "blsweep_wm",
               "wlsweep_wm", "vcell_rm", "drv", "leak_total", "vread0_l", "vread0_r",
               "vtrip_l", "vtrip_r", "vwrite0_l", "vwrite0_r"]


def _unit(m):
    for k, u in UNITS.items():
        if m.startswith(k):
            return u
    return "V"


def _f(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return float("nan")


def show(v, unit="V"):
    """A value with its unit, in the scale a designer reads."""
    v = _f(v)
    if not np.isfinite(v):
        return "-"
    if unit == "V":
        return f"{v * 1e3:.1f} mV"
    if unit == "A":
        a = abs(v)
        for s, f in (("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12)):
            if a >= f:
                return f"{v / f:.3g} {s}"
        return f"{v * 1e15:.3g} fA"
    return f"{v:.4g} {unit}"


def _where(df, where):
    d = df
    for k, v in (where or {}).items():
        if k == "sample":
            if v == "nominal":
                d = d[d["sample"] == 0]
            elif v == "mc":
                d = d[d["sample"] > 0]
            continue
        vals = v if isinstance(v, list) else [v]
        if k in ("vdd", "temp", "vgnd", "vbl"):
            d = d[np.isclose(d[k].to_numpy(float)[:, None], np.array(vals, float)[None, :]).any(axis=1)]
        else:
            d = d[d[k].isin(vals)]
    return d


def _cond(r):
    vdd = "" if not np.isfinite(r["vdd"]) else f" {r['vdd']:g} V"
    s = f"{r['corner']} {r['temp']:g} C{vdd}"
    if r.get("sample", 0):
        s += f" MC#{int(r['sample'])} (seed {int(r['seed'])})"
    return s


def layout_area(spec_path):
    """Cell area (um2) from the DRC report that `make drc` writes beside the spec
    (reports/drc.txt, line 'cell area: W um x H um = A um2'); None if absent."""
    import re
    p = Path(spec_path).parent / "reports" / "drc.txt"
    if p.exists():
        m = re.search(r"area:.*=\s*([0-9.]+)\s*um2", p.read_text())
        if m:
            return float(m.group(1)), str(p)
    return None


def _default_bias(df, where):
    """Rows at the cell's default bias (VGND = 0, bit lines at VDD) unless the
    spec's filter names that bias itself (the assist specs)."""
    d = df
    if "vgnd" not in where and "vgnd" in d.columns:
        d = d[d.vgnd.fillna(0) == 0]
    if "vbl" not in where and "vbl" in d.columns:
        d = d[d.vbl.isna() | d.vdd.isna() | np.isclose(d.vbl, d.vdd)]
    return d


def evaluate_spec(df, spec, extra=None):
    """Rows of the spec table: limit, worst value, worst condition, PASS/FAIL.

    ``extra``: metric -> (value, source) for metrics that are not rows of the
    table (the layout area)."""
    out = []
    extra = extra or {}
    for s in spec["specs"]:
        lim = s.get("limit", {})
        kind, limit = ("min", lim.get("min")) if "min" in lim else ("max", lim.get("max"))
        try:
            limit = float(limit)
        except (TypeError, ValueError):
            raise ValueError(f"spec {s.get('name')}: limit {lim!r} is not a number") from None
        unit = s.get("unit", _unit(s["metric"]))
        r = dict(name=s["name"], metric=s["metric"], description=s.get("description", ""),
                 limit=("≥ " if kind == "min" else "≤ ") + (show(limit, unit) if s.get("statistic") != "mu_over_sigma" else f"{limit:g}"),
                 value="-", condition="-", result="NOT RUN", reason=s.get("reason", ""))
        if s.get("status") == "later":
            r["result"] = f"later ({s.get('issue', 'a later issue')})"
            out.append(r)
            continue
        m = s["metric"]
        if m in extra:
            val, src = extra[m]
            ok = val >= limit if kind == "min" else val <= limit
            r.update(value=show(val, unit), condition=f"layout ({src})", result="PASS" if ok else "FAIL")
            out.append(r)
            continue
        where = dict(s.get("where") or {})
        d = _where(_default_bias(df, where), where)
        stat = s.get("statistic", "worst")
        # a failed sample counts against every row it feeds (the benches that
        # produce this metric), and only those; mu/sigma counts MC samples
        bad = failed_rows(d if stat != "mu_over_sigma" else d[d["sample"] > 0], m)
        nbad = len(bad)
        if m not in d.columns or d[m].dropna().empty:
            if nbad:
                r.update(value=f"all {nbad} samples failed", condition=_cond(bad.iloc[0]), result="FAIL")
            out.append(r)
            continue
        if stat == "mu_over_sigma":
            st = summarize(d, [m]).dropna(subset=["mu_over_sigma"])
            if st.empty:
                if nbad:
                    r.update(value=f"{nbad} failed samples, too few left for a sigma", result="FAIL")
                out.append(r)
                continue
            i = st["mu_over_sigma"].idxmin()
            w = st.loc[i]
            val = float(w["mu_over_sigma"])
            mu_unit = _unit(m)
            r["value"] = (f"{val:.2f} (mu {show(w['mu'], mu_unit)}, sigma {show(w['sigma'], mu_unit)}, n={int(w['n'])}"
                          + (f"; {nbad} failed samples not in mu/sigma" if nbad else "") + ")")
            r["condition"] = _cond(dict(w, sample=0))
        elif stat == "mu_plus_k_sigma":
            # the tail of the population a MC set stands for: mu + k sigma (max limit)
            # or mu - k sigma (min limit), worst condition; k from the row
            st = summarize(d, [m])
            if st.empty:
                out.append(r)
                continue
            k = float(s.get("k", 0)) * (1 if kind == "max" else -1)
            tail = st["mu"] + k * st["sigma"]
            w = st.loc[tail.idxmax() if kind == "max" else tail.idxmin()]
            val = float(w["mu"] + k * w["sigma"])
            r["value"] = (f"{show(val, unit)} (mu {show(w['mu'], unit)} {'+' if k >= 0 else '-'} {abs(k):g} x "
                          f"sigma {show(w['sigma'], unit)}, n={int(w['n'])})")
            r["condition"] = _cond(dict(w, sample=0))
        else:
            dd = d[d.status == "ok"].dropna(subset=[m])
            i = dd[m].idxmin() if kind == "min" else dd[m].idxmax()
            val = float(dd.loc[i, m])
            r["value"] = show(val, unit) + (f" ({nbad} failed samples)" if nbad else "")
            r["condition"] = _cond(dd.loc[i])
        ok = (val >= limit if kind == "min" else val <= limit) and nbad == 0
        r["result"] = "PASS" if ok else "FAIL"
        out.append(r)
    return pd.DataFrame(out)


# ---------------------------------------------------------------- plots
def _curves(rundir, job_field, seed):
    out = {}
    for part in str(job_field).split(";"):
        var, _, key = part.rpartition(":")
        p = Path(rundir) / "jobs" / key / "curves.npz"
        if p.exists():
            z = np.load(p)
            pre = f"{int(seed)}/"
            out[var] = {k[len(pre):]: z[k] for k in z.files if k.startswith(pre)}
    return out


def plot_butterflies(df, rundir, outdir, cond):
    plt = pyplot()
    fig, axs = plt.subplots(1, 3, figsize=(11, 3.8))
    for ax, bench, title in zip(axs, ["hold_butterfly", "read_butterfly", "write_butterfly"],
                                ["Hold", "Read", "Write (both sides)"]):
        d = _where(df, cond)
        d = d[(d.bench == bench) & (d.status == "ok")]
        for _, r in d.sort_values("sample").iterrows():
            c = _curves(rundir, r.job, r.seed).get("", {})
            if not c:
                continue
            nom = r["sample"] == 0
            kw = dict(lw=1.6 if nom else 0.4, alpha=1 if nom else 0.35)
            v = c["vin"]
            if bench == "write_butterfly":
                ax.plot(c["qb_w0"], v, color="C0", **kw)
                ax.plot(v, c["q_w0"], color="C0", ls="--", **kw)
                ax.plot(c["qb_w1"], v, color="C3", **kw)
                ax.plot(v, c["q_w1"], color="C3", ls="--", **kw)
            else:
                ax.plot(c["qb"], v, color="C0", **kw)   # inverter B: QB = f(Q), drawn as x = f(y)
                ax.plot(v, c["q"], color="C1", **kw)
        ax.set_title(f"{title}: {_cond_text(cond)}", fontsize=9)
        ax.set_xlabel("QB (V)")
        ax.set_ylabel("Q (V)")
        ax.set_aspect("equal")
        ax.grid(alpha=0.3)
    return save(fig, Path(outdir) / "butterflies.png", dpi=80)


def _cond_text(cond):
    return " ".join(f"{v}" for k, v in cond.items() if k != "sample")


def plot_ncurve(df, rundir, outdir, cond):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5, 3.6))
    d = _where(df, cond)
    d = d[(d.bench == "ncurve") & (d.status == "ok")]
    for _, r in d.sort_values("sample").iterrows():
        c = _curves(rundir, r.job, r.seed).get("", {})
        if c:
            nom = r["sample"] == 0
            ax.plot(c["v"], c["i"] * 1e6, color="C0" if nom else "0.6", lw=1.6 if nom else 0.4)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("V(Q) forced (V)")
    ax.set_ylabel("current into Q (uA)")
    ax.set_title(f"N-curve: {_cond_text(cond)}", fontsize=9)
    ax.grid(alpha=0.3)
    return save(fig, Path(outdir) / "ncurve.png", dpi=80)


def plot_histograms(df, outdir, metrics):
    plt = pyplot()
    mc = df[(df["sample"] > 0) & (df.status == "ok")]
    metrics = [m for m in metrics if m in mc.columns and mc[m].notna().any()]
    if not metrics:
        return None
    n = len(metrics)
    cols = 4
    rows = (n + cols - 1) // cols
    fig, axs = plt.subplots(rows, cols, figsize=(12, 2.6 * rows), squeeze=False)
    for ax, m in zip(axs.flat, metrics):
        u = _unit(m)
        scale, lab = (1e3, "mV") if u == "V" else (1e12, "pA") if u == "A" else (1, u)
        for (corner, temp, vdd), g in mc.groupby(["corner", "temp", "vdd"], dropna=False):
            v = g[m].dropna().to_numpy() * scale
            if len(v) > 1:
                ax.hist(v, bins=15, alpha=0.5, label=f"{corner} {temp:g}C {vdd:g}V" if np.isfinite(vdd) else f"{corner} {temp:g}C")
        ax.set_title(m, fontsize=9)
        ax.set_xlabel(lab, fontsize=8)
        ax.tick_params(labelsize=7)
    for ax in list(axs.flat)[n:]:
        ax.axis("off")
    h, l = axs.flat[0].get_legend_handles_labels()
    if len(h) <= 12:
        fig.legend(h, l, fontsize=7, loc="lower right")
    return save(fig, Path(outdir) / "histograms.png", dpi=70)


def plot_qq(df, outdir, metrics, cond):
    from .statistics import qq_points
    plt = pyplot()
    mc = _where(df, dict(cond, sample="mc"))
    mc = mc[mc.status == "ok"]
    metrics = [m for m in metrics if m in mc.columns and mc[m].notna().sum() >= 8]
    if not metrics:
        return None
    cols = 4
    rows = (len(metrics) + cols - 1) // cols
    fig, axs = plt.subplots(rows, cols, figsize=(11, 2.7 * rows), squeeze=False)
    for ax, m in zip(axs.flat, metrics):
        q, z = qq_points(mc[m].dropna())
        ax.plot(q, z, ".", ms=3)
        lim = [min(q.min(), z.min()), max(q.max(), z.max())]
        ax.plot(lim, lim, "k-", lw=0.6)
        ax.set_title(m, fontsize=8)
        ax.tick_params(labelsize=7)
    for ax in list(axs.flat)[len(metrics):]:
        ax.axis("off")
    fig.supxlabel("normal quantile", fontsize=8)
    fig.supylabel("standardised sample", fontsize=8)
    return save(fig, Path(outdir) / "qq.png", dpi=70)


def plot_vs_vdd(stats, outdir, corner="tt", temp=27):
    plt = pyplot()
    s = stats[(stats.corner == corner) & np.isclose(stats.temp, temp)]
    ms = [m for m in ["hold_snm", "read_snm", "wnm", "blsweep_wm", "wlsweep_wm", "vcell_rm"]
          if m in set(s.metric)]
    if s.empty or s.vdd.nunique() < 2 or not ms:
        return None
    fig, axs = plt.subplots(1, 2, figsize=(10, 3.6))
    for m in ms:
        g = s[s.metric == m].sort_values("vdd")
        axs[0].errorbar(g.vdd, g.mu * 1e3, yerr=g.sigma * 1e3, label=m, capsize=2)
        axs[1].plot(g.vdd, g.mu_over_sigma, "o-", label=m)
    axs[0].set_ylabel("mu ± sigma (mV)")
    axs[1].set_ylabel("mu / sigma")
    for k, th in [(6.0, "6 sigma")]:
        axs[1].axhline(k, color="k", ls=":", lw=0.8)
    for ax in axs:
        ax.set_xlabel("VDD (V)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    fig.suptitle(f"Margins vs VDD, {corner} {temp} C, Monte Carlo", fontsize=9)
    return save(fig, Path(outdir) / "margins_vs_vdd.png", dpi=80)


def plot_retention(df, rundir, outdir):
    plt = pyplot()
    d = df[(df.bench == "retention") & (df.status == "ok")]
    if d.empty:
        return None
    fig, ax = plt.subplots(figsize=(5, 3.6))
    for _, r in d.iterrows():
        c = _curves(rundir, r.job, r.seed).get("", {})
        if c:
            nom = r["sample"] == 0
            col = f"C{['tt', 'ss', 'ff', 'sf', 'fs'].index(r.corner)}"
            ax.plot(c["vcell"], c["hold_snm"] * 1e3, color=col if nom else "0.7", lw=1.4 if nom else 0.3,
                    label=f"{r.corner} {r.temp:g}C" if nom else None)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("cell supply (V)")
    ax.set_ylabel("hold SNM (mV)")
    ax.set_title("Retention: hold SNM vs supply (grey: MC)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    return save(fig, Path(outdir) / "retention.png", dpi=80)


# ---------------------------------------------------------------- markdown
def _md_table(df, cols=None):
    cols = cols or list(df.columns)
    lines = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for _, r in df.iterrows():
        lines.append("| " + " | ".join(str(r[c]) for c in cols) + " |")
    return "\n".join(lines)


def write_datasheet(results, spec_path, out_md, title=None):
    out_md = Path(out_md)
    outdir = out_md.parent
    outdir.mkdir(parents=True, exist_ok=True)
    frames = []
    rundirs = {}
    for r in results:
        r = Path(r)
        d = read_results(r)
        frames.append(d)
        for v in d["view"].unique():
            rd = r.parent / ("rundir.txt" if v == "schematic" else f"rundir_{v}.txt")
            if rd.exists():
                rundirs.setdefault(v, rd.read_text().strip())
    df = pd.concat(frames, ignore_index=True)
    # no spec (a user's --cell-netlist without one): no spec table, and no
    # other cell's spec or layout area borrowed
    spec = load_spec(spec_path, df.columns) if spec_path else {"specs": []}
    sch_all = df[df.view == "schematic"] if (df.view == "schematic").any() else df
    # the tables and plots show the cell at its default bias (VGND = 0, bit lines at
    # VDD) and the DC/transient benches; the spec may also use the assist and supply rows
    for k in ("vgnd", "vbl"):
        if k not in df.columns:
            df[k] = np.nan
    default = (df.vgnd.fillna(0) == 0) & (np.isclose(df.vbl.fillna(df.vdd), df.vdd) | df.vdd.isna())
    df = df[default & ~df.bench.str.endswith("_read")]
    sch = df[df.view == "schematic"] if (df.view == "schematic").any() else df
    vnom = float(spec.get("vdd_nominal", 1.2))
    L = [f"# {title or spec.get('block', 'cell')} datasheet", "",
         f"Generated by `bitcellmargins datasheet` from {', '.join(f'`{Path(r).name}`' for r in results)} "
         f"(plan{'s' if df.plan.nunique() > 1 else ''} {', '.join(sorted(df.plan.unique()))}; "
         f"{len(df)} rows, {int((df.status != 'ok').sum())} failed samples). "
         "Every number below is a row or an aggregate of rows of that table; "
         "MC sample k uses ngspice seed `seed` (column), rerun alone with the same seed.", ""]
    # spec table
    area = layout_area(spec_path) if spec_path else None
    ev = evaluate_spec(sch_all, spec, {"area_um2": area} if area else None)
    L += (["## Specification", "", _md_table(ev, ["name", "description", "limit", "value", "condition", "result"]), ""]
          if spec["specs"] else ["## Specification", "", "No spec.yaml given (--spec): no limits checked.", ""])
    # nominal corner table
    nom = sch[(sch["sample"] == 0) & np.isclose(sch.vdd.fillna(vnom), vnom) & (sch.status == "ok")]
    ms = [m for m in KEY_METRICS if m in nom.columns and nom[m].notna().any()]
    if not nom.empty:
        L += [f"## Corners (nominal devices, {vnom:g} V)", ""]
        for temp, g in nom.groupby("temp"):
            t = {"metric": ms}
            for c in ["tt", "ss", "ff", "sf", "fs"]:
                gc = g[g.corner == c]
                if not gc.empty:
                    t[c] = [show(gc[m].dropna().iloc[0], _unit(m)) if gc[m].notna().any() else "-" for m in ms]
            L += [f"{temp:g} C:", "", _md_table(pd.DataFrame(t)), ""]
    # statistics
    st = summarize(sch, ms)
    st = st.dropna(subset=["sigma"]) if not st.empty else st   # one MC sample (a seed rerun alone) has no sigma
    if not st.empty:
        atomic_csv(st, outdir / "statistics.csv")
        L += ["## Monte Carlo statistics", "",
              "mu, sigma, mu/sigma of every metric per condition are in `statistics.csv` beside this file; "
              "the table shows, per metric, the condition with the lowest mu/sigma (the designer's worst case) "
              "and the Gaussian fail-probability estimate P(metric < 0) = Phi(-mu/sigma) there.", ""]
        rows = []
        for m, g in st.groupby("metric", sort=False):
            if m.startswith(("vread", "vtrip", "vwrite", "leak", "drv")):
                i = g["sigma"].idxmax()
            else:
                i = g["mu_over_sigma"].idxmin()
            w = g.loc[i]
            u = _unit(m)
            rows.append(dict(metric=m, condition=_cond(dict(w, sample=0)), n=int(w.n), mu=show(w.mu, u),
                             sigma=show(w.sigma, u), mu_over_sigma=f"{w.mu_over_sigma:.2f}",
                             min=show(w["min"], u),
                             p_fail=f"{w.p_fail_gauss:.2e}" if not m.startswith(("vread", "vtrip", "vwrite", "leak", "drv")) else "-",
                             shapiro_p=f"{w.shapiro_p:.2g}", tail=f"{w.tail_departure:+.2f}",
                             failed=int(w.failed_samples)))
        L += [_md_table(pd.DataFrame(rows)), "",
              "Normality: shapiro_p is the Shapiro-Wilk p-value of the samples (below 0.01: not Gaussian at that "
              "condition, so the Gaussian fail estimate p_fail is only indicative); tail = the smallest sample's "
              "distance from the Gaussian expectation of the smallest of n, in sigmas (negative: a longer lower tail).",
              ""]
        nong = st[(st.shapiro_p < 0.01)]
        if not nong.empty:
            L += ["Conditions where a metric departs from Gaussian (Shapiro-Wilk p < 0.01): " + "; ".join(
                f"{r.metric} at {_cond(dict(r, sample=0))} (tail {r.tail_departure:+.1f} sigma)"
                for _, r in nong.sort_values("shapiro_p").head(12).iterrows()) + ".", ""]
        s1 = required_sigma(2 ** 20, 1e-3, two_sided=False)
        s2 = required_sigma(2 ** 20, 1e-3, two_sided=True)
        L += [f"Array requirement (handbook seed): a 1 Mb array (2^20 cells) failing on one die in a thousand "
              f"needs mu/sigma ≥ {s1:.2f} (one-sided) or {s2:.2f} (two-sided); the handbook quotes 6.1.", ""]
    # extracted side by side
    if (df.view == "extracted").any() and (df.view == "schematic").any():
        L += ["## Schematic vs extracted", ""]
        a = df[(df["sample"] == 0) & (df.status == "ok")]
        keys = ["bench", "corner", "temp", "vdd"]
        rows = []
        for m in ms:
            pv = a.dropna(subset=[m]).pivot_table(index=keys, columns="view", values=m, aggfunc="first")
            if {"schematic", "extracted"} <= set(pv.columns):
                dlt = (pv.extracted - pv.schematic)
                i = dlt.abs().idxmax()
                ref = [k for k in pv.index if k[1] == "tt" and np.isclose(k[2], 27) and np.isclose(k[3], vnom)]
                base = pv.schematic.loc[i]
                tol_ok = (abs(dlt.loc[i]) <= EXT_TOL_V) if _unit(m) == "V" else (abs(dlt.loc[i]) <= EXT_TOL_REL * abs(base))
                rows.append(dict(metric=m, schematic_tt=show(pv.schematic.loc[ref[0]] if ref else np.nan, _unit(m)),
                                 worst_delta=show(dlt.loc[i], _unit(m)), at=" ".join(map(str, i[1:])),
                                 within_tolerance="yes" if tol_ok else "NO"))
        if rows:
            xplan = ", ".join(sorted(df[df.view == "extracted"].plan.unique()))
            L += [f"Nominal devices at every sign-off condition (plan {xplan}); worst delta = extracted - "
                  f"schematic over all conditions. Tolerance: {EXT_TOL_V * 1e3:g} mV for voltages (one 5 mV DC sweep "
                  f"step plus the ~1 mV the ~20 ohm contact and wire resistance moves a read-disturb divider of "
                  f"kilo-ohm transistors, reports/pex.txt), {EXT_TOL_REL:.0%} for currents.", "",
                  _md_table(pd.DataFrame(rows)), ""]
    # plots
    cond = {"corner": "tt", "temp": 27, "vdd": vnom}
    rd = rundirs.get("schematic")
    L += ["## Plots", ""]
    if rd:
        for fn, cap in [(plot_butterflies(sch, rd, outdir, cond), "Butterflies at tt 27 C (thick: nominal, thin: MC samples); write: blue = write 0 into Q, red = into QB"),
                        (plot_ncurve(sch, rd, outdir, cond), "N-curve at tt 27 C"),
                        (plot_retention(sch, rd, outdir), "Hold SNM vs supply (retention)")]:
            if fn:
                L += [f"![{cap}]({fn})", "", cap, ""]
    q = plot_qq(sch, outdir, ["hold_snm", "read_snm", "wnm", "blsweep_wm", "wlsweep_wm", "vcell_rm", "svnm", "wtv",
                              "drv", "leak_total", "tw_margin"], cond)
    if q:
        L += [f"![QQ]({q})", "", "QQ plots of the Monte Carlo samples at tt 27 C (straight line: Gaussian)", ""]
    h = plot_histograms(sch, outdir, ["hold_snm", "read_snm", "wnm", "blsweep_wm", "wlsweep_wm", "vcell_rm",
                                       "svnm", "wtv", "drv", "leak_total"])
    if h:
        L += [f"![histograms]({h})", "", "Monte Carlo histograms per condition", ""]
    if not st.empty:
        v = plot_vs_vdd(st, outdir)
        if v:
            L += [f"![margins vs VDD]({v})", "", "Margins and mu/sigma vs VDD (IBM Fig 13-16)", ""]
    rel = [f"[{n}]({n})" for n in ("hand_analysis.md", "vmin.md", "supply.md", "reports/highsigma.md",
                                      "reports/pex.txt", "reports/drc.txt", "reports/lvs.txt")
           if (outdir / n).exists()]
    if rel:
        L += ["## Related reports", "", " · ".join(rel), ""]
    atomic_write_text(out_md, "\n".join(L) + "\n")
    return out_md
