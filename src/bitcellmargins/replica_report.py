"""cells/replica/datasheet.md: the replica self-timing column from the rows of bitcellmargins.replica.

Input: the signoff study (``results.csv`` of ``replica run --study signoff``: replica_read over
the operating range, the low-VDD series and Monte Carlo, the colsense offset bench, the paired
sense-margin rows, the self-timed patterns on sram16x16rt; the fixed-delay columns) and the
physical reports beside the spec (reports/{drc,lvs,pex,resim}).
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pandas as pd
import yaml

from . import replica as R
from .datasheet import _curves, _md_table, evaluate_spec
from .nbl_report import _cond, _mv, _ps
from .plots import dress, pyplot, save
from .runsafe import atomic_write_text
from .statistics import summarize


def _sel(df, c, t, v):
    return df[(df.corner == c) & np.isclose(df.temp, t) & np.isclose(df.vdd, v)]


def _ms(a, b):
    """'x.xx / y.yy' of two summarize rows' mu/sigma ('-' when absent)."""
    return "-" if a is None or b is None else f"{a.mu_over_sigma:.2f} / {b.mu_over_sigma:.2f}"


def timing_table(nom):
    """Per condition: the replica's SAE timing and differential beside the two fixed delays."""
    rows = []
    for _, r in nom.sort_values(["vdd", "corner", "temp"]).iterrows():
        rows.append({"condition": _cond(r), "WLIN->WL": _ps(r.rt_wl_delay), "WL->SAE": _ps(r.rt_sae_delay),
                     "WL->REQ": _ps(r.rt_t_req), "ratio SAE/REQ": f"{r.rt_ratio:.2f}",
                     "dV at SAE (replica)": _mv(r.rt_dv_sae),
                     "dV fixed, equal at tt": _mv(r.get("fix_eq_dv", np.nan)),
                     "dV fixed, 20 % guard": _mv(r.get("fix_guard_dv", np.nan)),
                     "read": "ok" if r.rt_read_errors == 0 else "WRONG",
                     "SAE reset": _ps(r.rt_sae_reset)})
    return pd.DataFrame(rows)


def fails(nom, col):
    d = nom[nom[col] < R.REQ]
    return [_cond(r) for _, r in d.iterrows()]


def plot_compare(nom, low, outdir):
    plt = pyplot()
    fig, axs = plt.subplots(1, 2, figsize=(11, 3.6), gridspec_kw={"width_ratios": [2.2, 1]})
    for ax, d, title in ((axs[0], nom, "operating range (1.08-1.32 V)"), (axs[1], low, "below it (cycle stretched)")):
        if d.empty:
            continue
        d = d.sort_values("rt_dv_sae").reset_index(drop=True)
        x = np.arange(len(d))
        ax.plot(x, d.rt_dv_sae * 1e3, "o-", ms=3, color="tab:blue", label="replica")
        if "fix_eq_dv" in d:
            ax.plot(x, d.fix_eq_dv * 1e3, "s", ms=3, color="tab:orange", label="fixed delay, equal to the replica at tt")
            ax.plot(x, d.fix_guard_dv * 1e3, "^", ms=3, color="tab:red", label="fixed delay, REQ + 20 % at tt")
        ax.axhline(R.REQ * 1e3, color="k", ls="--", lw=0.8, label=f"sense requirement {R.REQ * 1e3:.0f} mV")
        ax.set_xticks(x[::max(1, len(x) // 12)])
        ax.set_xticklabels([_cond(r) for _, r in d.iloc[::max(1, len(x) // 12)].iterrows()], rotation=70, fontsize=6)
        dress(ax, ylabel="bit-line differential at SAE (mV)", title=title, legend=6)
    return save(fig, Path(outdir) / "replica_vs_fixed.png", dpi=75)


def plot_ratio(nom, outdir):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.5, 3.4))
    d = nom.sort_values("rt_t_req")
    t_req = (d.rt_t_req + d.rt_wl_delay) * 1e12       # WLIN -> REQ
    ax.plot(t_req, (d.rt_sae_from_wlin * 1e12), "o", ms=3, label="replica SAE")
    if "fix_eq_t" in d:
        ax.plot(t_req, d.fix_eq_t * 1e12, "s", ms=3, label="fixed delay (equal at tt)")
    lim = [t_req.min() * 0.9, max(t_req.max(), d.rt_sae_from_wlin.max() * 1e12) * 1.05]
    ax.plot(lim, lim, "k--", lw=0.8, label="SAE = the differential reaches REQ")
    dress(ax, xlabel="WLIN -> differential = REQ (ps)", ylabel="WLIN -> SAE (ps)",
          title="tracking: SAE against the time the column needs, 45 conditions", legend=7)
    return save(fig, Path(outdir) / "replica_tracking.png", dpi=75)


def plot_waves(df, rundir, outdir):
    r = df[(df.bench == "replica_read") & (df.corner == "tt") & np.isclose(df.temp, 27) & np.isclose(df.vdd, 1.2)
           & (df["sample"] == 0)]
    if r.empty or not rundir:
        return None
    c = _curves(rundir, r.iloc[0].job, 0).get("", {})
    if not c:
        return None
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(7.5, 3.4))
    t = c["t"] * 1e9
    for k, lab in (("wl", "WL"), ("rbl", "RBL (replica)"), ("sae", "SAE"), ("bl", "BL"), ("blb", "BLB"),
                   ("dout", "DOUT")):
        ax.plot(t, c[k], label=lab, lw=1.0 if k in ("sae", "rbl") else 0.8)
    ax.set_xlim(0.45, 1.4)
    dress(ax, "t (ns)", "V", "one read at tt 27 C 1.2 V (schematic): the replica fires SAE", legend=7)
    return save(fig, Path(outdir) / "replica_waves.png", dpi=75)


def plot_mc(df, outdir):
    plt = pyplot()
    fig, axs = plt.subplots(1, 2, figsize=(10, 3.2))
    mc = df[(df.bench == "replica_read") & (df["sample"] > 0) & (df.status == "ok")]
    for (c, t, v), g in mc.groupby(["corner", "temp", "vdd"]):
        axs[0].hist(g.rt_dv_sae * 1e3, bins=15, histtype="step", label=f"{c} {t:g} C {v:g} V")
    axs[0].axvline(R.REQ * 1e3, color="k", ls="--", lw=0.8)
    dress(axs[0], "differential at SAE (mV)", "samples", "replica_read, 40 MC per condition", legend=6)
    so = df[(df.bench == "sa_offset") & (df["sample"] > 0) & (df.status == "ok")]
    axs[1].hist(so.sa_offset * 1e3, bins=30, color="0.5")
    dress(axs[1], "colsense input offset (mV)", "samples", f"sa_offset, {len(so)} MC over "
          f"{so.groupby(['corner', 'temp', 'vdd']).ngroups} conditions")
    return save(fig, Path(outdir) / "replica_mc.png", dpi=75)


def _physical(outdir):
    L = []
    rel = [f"[{n}]({n})" for n in ("reports/drc.txt", "reports/lvs.txt", "reports/pex.txt", "reports/resim.md",
                                   "reports/pex_macro.md", "layout.png") if (outdir / n).exists()]
    if rel:
        L += ["## Physical", "", "Layout `layout.py` (klayout.db): replcol and the self-timed macro sram16x16rt. "
              "Kit DRC (full deck, no density), LVS against the schematics, kpex RC of replcol, the extracted "
              "column re-simulated: " + " · ".join(rel), ""]
        for n in ("reports/drc.txt", "reports/lvs.txt"):
            p = outdir / n
            if p.exists():
                keep = [ln.strip() for ln in p.read_text().splitlines()
                        if any(k in ln.lower() for k in ("area", "violation", "match", "verdict"))][:8]
                L += [f"- `{n}`: " + "; ".join(keep)] if keep else []
        L += [""]
        if (outdir / "layout.png").exists():
            L += ["![replcol layout](layout.png)", ""]
        for n, head in (("reports/resim.md", "Schematic vs extracted replica column"),
                        ("reports/pex_macro.md", "The whole read path extracted: self-timed vs fixed strobe")):
            p = outdir / n
            if p.exists():
                body = p.read_text().split("\n", 2)[-1]
                L += [f"### {head}", "", body.strip(), ""]
    return L


def write_datasheet(results, spec_path, out_md):
    results = Path(results)
    out_md = Path(out_md)
    outdir = out_md.parent
    df = pd.read_csv(results)
    # the extracted replica column's self-timed patterns (make resim-replica) for the row that names the view
    ext = results.parent.parent / "resim" / "patterns" / "patterns_extracted.csv"
    if ext.exists():
        df = pd.concat([df, pd.read_csv(ext)], ignore_index=True)
    if "view" in df.columns:
        df["view"] = df["view"].fillna("schematic")
    spec = yaml.safe_load(Path(spec_path).read_text())
    spec = dict(spec, specs=[dict(s, where={"view": "schematic", **(s.get("where") or {})}) for s in spec["specs"]])
    rundir = None
    rd = results.parent / "bench" / "rundir.txt"
    if rd.exists():
        rundir = rd.read_text().strip()
    ref = results.parent / "fixed_reference.json"
    fref = json.loads(ref.read_text()) if ref.exists() else {}
    rr = df[(df.bench == "replica_read") & (df.status == "ok")]
    one = rr[rr["sample"] == 0].drop_duplicates(["corner", "temp", "vdd"])   # MC sets repeat their sample 0
    nom = one[one.vdd >= 1.08 - 1e-9]
    low = one[one.vdd < 1.08 - 1e-9]
    ev = evaluate_spec(df, spec)
    L = ["# replcol: replica-bitline self-timing column", "",
         f"Produced by `make replica` (bitcellmargins.replica run --study signoff, then report) from `{results}`: "
         f"{len(df)} rows, {int((df.status != 'ok').sum())} failed samples. Schematic view unless stated; the "
         "extracted column is compared at the end.", "",
         "## What it is", "",
         "A replica column beside the 16x16 array (`sram16x16rt.sch`: the hand-over macro `cells/sram16x16` with "
         "this column; its SAE port becomes an internal net, a read word-line clock RWLIN replaces it). On every read "
         "RWLIN rises with the row's word-line input: the column's own word-line driver (the array's wldrv) opens the "
         "16 replica cells together, each a 6T cell with QB tied to VDD, so that each sinks a read current through the "
         "same PG + PD stack as a cell storing 0. RBL carries the load of a bit line (16 access devices, the array's "
         "colperiph) plus the detector, and falls ~16x faster than a read bit line; the detector/driver (one inverter) "
         "raises SAE for the 16 sense amplifiers. The precharge (PCHB low) restores RBL and SAE returns low.", "",
         "| device | W/L (um) | role and sizing reason |", "|---|---|---|",
         "| replcell x 16 | PD 0.30, PG 0.15, PU 0.15 / 0.13 | the array cell's devices and layout: the read current "
         "and its corner / temperature / VDD behaviour are the real cell's |",
         "| xwl (wldrv) | the array's | RWL loaded by 16 cells x 2 access gates: the same load as a row word line, so "
         "RWL rises with WL |",
         "| xcp (colperiph), WE = DIN = VSS | the array's | precharge/equaliser of RBL/RBLB and the bit-line junction "
         "load of a real column |",
         "| MPS1-4 | 4 x 2.0 / 0.13 | the SAE pull-up: 16 colsense x (2 x 0.6 um tail + 2 x 0.3 um precharge gates) "
         "plus the rail; its size sets the SAE edge and, against MNS, a high trip point (SAE starts once RBL has "
         "fallen ~|Vtp|) |",
         "| MNS1-2 | 2 x 2.0 / 0.13 | holds SAE low during the precharge and pulls it down within the precharge "
         "(against the 16 amplifiers' SAE load) |",
         "| MCR | 3.0 / 1.2 (NMOS capacitor, gate on RBL) | the replica bit line's load: SAE waits until the read bit "
         "line has swung ~0.9 V, the differential the amplifier's offset and the cells' read-current mismatch need "
         "(reports/design_sweep.md: the margin mu/sigma at ss -40 C 1.08 V is 6.05 without it, 7.33 at W 1.0, 9.81 at the drawn W 3.0) |",
         "| MPR1-3 | 3 x 2.0 / 0.13 | precharge of RBL with its load beside the colperiph device, so that SAE "
         "resets inside the precharge (the SAE reset column of the design sweep, the sae_reset row) |", ""]
    # ------------------------------------------------------------ sense requirement
    so = df[(df.bench == "sa_offset") & (df.status == "ok")]
    if not so.empty:
        st = summarize(so, ["sa_offset"])
        st = st.sort_values("sigma")
        w = st.iloc[-1]
        mu_max = st.mu.abs().max()
        nfail = int((df[df.bench == "sa_offset"].status != "ok").sum())
        L += ["## Sense requirement (from the sense amplifier)", "",
              "`benches/sa_offset.sch`: the drawn colsense alone, BL/BLB from sources at a common mode 50 mV under "
              f"VDD, SAE fired once per trial; the input offset (BL - BLB at which DOUT flips) by bisection "
              f"({R.OFFSET['iters']} halvings of +-{R.OFFSET['span'] * 1e3:.0f} mV), 40 MC samples per condition:", "",
              _md_table(pd.DataFrame([{"condition": _cond(r), "mu": _mv(r.mu), "sigma": _mv(r.sigma),
                                        "min": _mv(r["min"]), "max": _mv(r["max"]), "n": int(r.n)}
                                       for _, r in st.iterrows()])), "",
              f"Widest: sigma {w.sigma * 1e3:.1f} mV at {_cond(w)}; largest |mu| {mu_max * 1e3:.1f} mV"
              + (f"; {nfail} samples did not flip inside +-{R.OFFSET['span'] * 1e3:.0f} mV (failed rows, counted)"
                 if nfail else "") + ". "
              f"The requirement of the `sense_margin` row is |mu| + 6.1 sigma = "
              f"{(mu_max + 6.1 * w.sigma) * 1e3:.1f} mV, written as {R.REQ * 1e3:.0f} mV. The issue's example (100 mV) "
              "would be crossed by about one amplifier in six: the StrongARM has no reset of its internal nodes "
              "(XL/XR) and small latch devices, and near VDD its input pair is deep in strong inversion, so the latch's "
              "mismatch reaches the input almost undivided (XL/XR reset switches and larger latch devices are the "
              "known remedies, not measured here). A better amplifier is the lever for a faster read; with this one "
              "the replica must deliver ~0.5 V.", ""]
    # ------------------------------------------------------------ hand analysis
    t0 = _sel(nom, "tt", 27, 1.2)
    if not t0.empty:
        r = t0.iloc[0]
        L += ["## Hand analysis (timing at tt 27 C 1.2 V, read off the run)", "",
              f"- WLIN -> WL {_ps(r.rt_wl_delay)} (wldrv); RWL is the same driver with the same 16-cell load.",
              f"- WL -> SAE {_ps(r.rt_sae_delay)}: RBL discharged by 16 cells to the detector's trip point, then the "
              f"driver's edge into the 16 amplifiers (RBL at SAE {_mv(r.rt_rbl_at_sae)}).",
              f"- The real column needs {_ps(r.rt_t_req)} after WL to develop REQ = {R.REQ * 1e3:.0f} mV "
              f"(one cell's read current into one bit line); SAE comes {r.rt_ratio:.2f} x that time later and finds "
              f"{_mv(r.rt_dv_sae)}.",
              "- Why it tracks: the RBL part of the delay is C_RBL (VDD - V_M) / (16 I_cell) and the column needs "
              "C_BL REQ / I_cell, so their ratio does not depend on the cell current (corner, temperature, VDD, the "
              "replica cells' own mismatch averaged over 16); the driver's part scales with the logic, like a fixed "
              "chain. In a 16-cell column both parts are of the same size (the bit line is short), so the ratio "
              "still moves with the corner; the table below shows by how much.", ""]
    # ------------------------------------------------------------ spec
    L += ["## Specification", "", "Evaluated on this study, the extracted row on make resim-replica's patterns (the CI "
          "gate runs the short form, cells/replica/gate.yaml; failing rows are listed in NOT_MET.md).", "",
          _md_table(ev.assign(brief=[str(s.get("brief", "-")) for s in spec["specs"]]),
                    ["name", "brief", "limit", "value", "condition", "result"]), ""]
    # ------------------------------------------------------------ timing table
    if not nom.empty:
        fe, fg, fr = fails(nom, "fix_eq_dv"), fails(nom, "fix_guard_dv"), fails(nom, "rt_dv_sae")
        fe_l, fg_l, fr_l = fails(low, "fix_eq_dv"), fails(low, "fix_guard_dv"), fails(low, "rt_dv_sae")
        png = plot_compare(nom, low, outdir)
        L += ["## Replica against a fixed delay chain timed at tt", "",
              "Each replica_read run also carries a chain of 4 kit inverters from WLIN; a fixed delay chain timed "
              "at tt 27 C 1.2 V to D fires, at a condition or MC sample, D x chain(c) / chain(tt) after WLIN (its "
              "delay scales with the logic, as a real chain's does) and the real differential is read off the same "
              "waveform at that time. Two timings: **equal** to the replica at tt (D = "
              f"{_ps(fref.get('D_eq', np.nan))}: the same read speed) and **REQ + 20 %** at tt (D = "
              f"{_ps(fref.get('D_guard', np.nan))}: what a designer without a replica would time with a guard band).", "",
              f"Operating range ({len(nom)} conditions): below the requirement with the replica at {len(fr)}"
              + (f" ({', '.join(fr)})" if fr else "") + f"; fixed, equal at tt, at {len(fe)}"
              + (f" ({', '.join(fe)})" if fe else "") + f"; fixed, REQ + 20 %, at {len(fg)}"
              + (f" ({', '.join(fg)})" if fg else "") + ".", "",
              f"Below the operating range ({len(low)} conditions at 0.7-1.0 V, the cycle stretched by the word-line "
              f"driver's delay ratio): replica below at {len(fr_l)}" + (f" ({', '.join(fr_l)})" if fr_l else "")
              + f"; fixed equal at {len(fe_l)}" + (f" ({', '.join(fe_l)})" if fe_l else "")
              + f"; fixed REQ + 20 % at {len(fg_l)}" + (f" ({', '.join(fg_l)})" if fg_l else "") + ".", "",
              f"![replica vs fixed delay]({png})", ""]
        rat = nom.rt_ratio
        fratio = (nom.fix_eq_t - nom.rt_wl_delay) / nom.rt_t_req if "fix_eq_t" in nom else pd.Series(dtype=float)
        L += ["**Tracking** (WL -> SAE over WL -> REQ, 45 conditions): replica "
              f"{rat.min():.2f}-{rat.max():.2f} (spread {rat.max() / rat.min():.2f}x); fixed, equal at tt, "
              + (f"{fratio.min():.2f}-{fratio.max():.2f} (spread {fratio.max() / fratio.min():.2f}x)." if len(fratio)
                 else "-"), "", f"![tracking]({plot_ratio(nom, outdir)})", "",
              "### Every condition of the operating range (nominal devices)", "",
              _md_table(timing_table(nom)), ""]
        if not low.empty:
            L += ["### Below the operating range (0.7-1.0 V, cycle x the word-line driver's delay ratio)", "",
                  _md_table(timing_table(low)), ""]
    # ------------------------------------------------------------ Monte Carlo
    mc = df[(df["sample"] > 0)]
    if not mc.empty:
        st = summarize(mc[mc.bench.isin(["replica_read", "sense_margin", "sa_offset"])],
                       ["rt_dv_sae", "rt_sae_delay", "sa_offset", "rt_sm_r0", "rt_sm_r1", "fix_eq_sm_r0",
                        "fix_eq_sm_r1", "fix_guard_sm_r0", "fix_guard_sm_r1"])
        rows = []
        for (c, t, v), g in st.groupby(["corner", "temp", "vdd"]):
            get = lambda k: g[g.metric == k].iloc[0] if (g.metric == k).any() else None   # noqa: E731
            dv, off, s0, s1, dl = (get(k) for k in ("rt_dv_sae", "sa_offset", "rt_sm_r0", "rt_sm_r1", "rt_sae_delay"))
            if dv is None:
                continue
            errs = int(rr[(rr["sample"] > 0) & (rr.corner == c) & np.isclose(rr.temp, t)
                          & np.isclose(rr.vdd, v)].rt_read_errors.sum())
            rows.append({"condition": f"{c} {t:g} C {v:g} V", "dV at SAE mu / sigma": f"{_mv(dv.mu)} / {_mv(dv.sigma)}",
                         "WL->SAE mu / sigma": f"{_ps(dl.mu)} / {dl.sigma * 1e12:.1f} ps" if dl is not None else "-",
                         "offset mu / sigma": f"{_mv(off.mu)} / {_mv(off.sigma)}" if off is not None else "-",
                         "margin mu/sigma read 0": f"{s0.mu_over_sigma:.2f}" if s0 is not None else "-",
                         "read 1": f"{s1.mu_over_sigma:.2f}" if s1 is not None else "-",
                         "fixed equal at tt (read 0 / 1)": _ms(get("fix_eq_sm_r0"), get("fix_eq_sm_r1")),
                         "fixed REQ + 20 % (read 0 / 1)": _ms(get("fix_guard_sm_r0"), get("fix_guard_sm_r1")),
                         "wrong reads": errs})
        L += ["## Monte Carlo", "",
              "40 samples per condition (seeds 1-40, `setseed` + `mc_source`), every device of the bench with its "
              "mismatch: the read cell, the 16 replica cells, the detector, the amplifier. The margin pairs sample k "
              "of replica_read with sample k of sa_offset (dv +- offset); the fixed-delay columns are the same margin "
              "read off each sample's waveform at the time the fixed chain (its own mismatch included) would fire. "
              "Requirement: mu/sigma >= 7.5 (spec).", "",
              _md_table(pd.DataFrame(rows)), "", f"![Monte Carlo]({plot_mc(df, outdir)})", ""]
    # ------------------------------------------------------------ patterns
    pt = df[df.bench == "macro_pattern_rt"]
    if not pt.empty:
        t = pt.assign(result=np.where((pt.status == "ok") & (pt.rt_bad_bits == 0), "PASS", "FAIL"),
                      min_dv=pt.rt_min_dv.map(_mv), max_wl_sae=pt.rt_max_sae_delay.map(_ps),
                      sim=pt.seconds.map(lambda v: f"{v:.0f} s"))
        L += ["## Self-timed pattern test (macro sram16x16rt)", "",
              "The array's write-and-read patterns (bitcellmargins.pattern, 1 ns cycle) on the transistor-level macro "
              "with the replica column beside the array: SAE comes from the replica, RWLIN pulses with the word line "
              "of every read; DOUT (5 fF) is read at 0.98 T. min dV: the smallest differential towards the stored bit "
              "over the 16 columns and all reads when SAE rises. View extracted: the freshly extracted replica column "
              "beside the schematic array (make resim-replica).", "",
              _md_table(t, ["view", "pattern", "corner", "temp", "vdd", "result", "rt_reads", "rt_bad_bits", "min_dv",
                            "max_wl_sae", "sim"]), ""]
    w = plot_waves(df, rundir, outdir)
    if w:
        L += [f"![waves]({w})", ""]
    if (outdir / "reports/design_sweep.md").exists():
        body = (outdir / "reports/design_sweep.md").read_text().split("\n", 2)[-1].strip()
        L += ["## Design sweep: the replica bit line's load", "", body, ""]
    L += _physical(outdir)
    L += ["## Open", "",
          "- WL shut-off: SAE is the signal to end the word line, but the macro takes its word-line inputs WLIN0..15 "
          "from outside (no decoder in the block); the self-timed pattern keeps the 300 ps word-line pulse.",
          "- The self-timed read does not fit the 1 ns cycle at -40 C 1.08 V (schematic) nor, extracted, at sf -40 C / "
          "fs 125 C 1.08 V, where the hand-over macro's fixed strobe fails too (reports/pex_macro.md): the colsense's "
          "SAE -> DOUT (0.40-0.49 ns there) leaves too little of the cycle (NOT_MET.md).",
          "- The sense amplifier's offset sets the requirement (above); the fix is in cells/colsense.", ""]
    atomic_write_text(out_md, "\n".join(L) + "\n")
    return out_md


# ---------------------------------------------------------------- the array datasheet's sections
BEGIN = "<!-- timing:begin (written by python -m bitcellmargins.replica array-section) -->"
END = "<!-- timing:end -->"


def carry(text):
    """The marked read-timing / write-Vmin section of a datasheet text ('' if none)."""
    import re
    m = re.search(re.escape(BEGIN) + r".*?" + re.escape(END), text, flags=re.S)
    return m.group(0) if m else ""


def _md_section(path, heading):
    """The body of the section ``heading`` (## ...) of a Markdown file, up to the next ## heading."""
    text = Path(path).read_text() if Path(path).exists() else ""
    import re
    m = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, flags=re.S | re.M)
    return m.group(1).strip() if m else ""


def array_section(results, nbl_datasheet):
    """Read timing with the replica vs a fixed delay across corners (from the replica study) and
    the write Vmin with none / raised VGND / NBL assist (the NBL datasheet's table, make nbl)."""
    L = [BEGIN, "", "## Read timing: replica self-timing vs a fixed delay (cells/replica)", ""]
    results = Path(results)
    if results.exists():
        df = pd.read_csv(results)
        rr = df[(df.bench == "replica_read") & (df.status == "ok") & (df["sample"] == 0)]
        nom = rr[rr.vdd >= 1.08 - 1e-9]
        rows = []
        for c, g in nom.groupby("corner"):
            w = g.loc[g.rt_dv_sae.idxmin()]
            rows.append({"corner": c, "WL->SAE (replica, range)": f"{_ps(g.rt_sae_delay.min())} - {_ps(g.rt_sae_delay.max())}",
                         "dV at SAE, replica (worst)": f"{_mv(w.rt_dv_sae)} ({w.temp:g} C {w.vdd:g} V)",
                         "fixed, equal at tt (worst)": _mv(g.fix_eq_dv.min()) if "fix_eq_dv" in g else "-",
                         "fixed, REQ + 20 % at tt (worst)": _mv(g.fix_guard_dv.min()) if "fix_guard_dv" in g else "-",
                         "wrong reads": int(g.rt_read_errors.sum())})
        L += [f"One read of a 16-cell column, SAE from the drawn replica column (cells/replica) or from a fixed delay "
              f"chain timed at tt 27 C 1.2 V, at 5 corners x -40/27/125 C x 1.08/1.2/1.32 V (nominal devices; worst "
              f"of each corner shown). The sense requirement is {R.REQ * 1e3:.0f} mV (the colsense offset tail, "
              f"../replica/datasheet.md). Source: `{results}` (make replica).", "",
              _md_table(pd.DataFrame(rows)), "",
              "![replica vs fixed](../replica/replica_vs_fixed.png)", ""]
        pt = df[df.bench == "macro_pattern_rt"]
        if not pt.empty:
            ok = int(((pt.status == "ok") & (pt.rt_bad_bits == 0)).sum())
            L += [f"Self-timed pattern test on the macro with the replica column (sram16x16rt): {ok} of {len(pt)} runs "
                  "read every bit right (" + ", ".join(sorted({f'{r.pattern} {r.corner} {r.temp:g} C {r.vdd:g} V'
                                                              for _, r in pt.iterrows()})) + ").", ""]
    body = _md_section(nbl_datasheet, "Write Vmin: none / VGND / NBL")
    if body:
        L += ["## Write Vmin: none / raised VGND / NBL assist (cells/nbl)", "",
              "From the NBL datasheet (make nbl): " + body.replace("](nbl_vmin.png)", "](../nbl/nbl_vmin.png)"), ""]
    return "\n".join(L + [END])


def write_array_section(md, results, nbl_datasheet):
    md = Path(md)
    text = md.read_text() if md.exists() else ""
    new = array_section(results, nbl_datasheet)
    old = carry(text)
    text = text.replace(old, new) if old else text.rstrip("\n") + "\n\n" + new + "\n"
    atomic_write_text(md, text)
    return md
