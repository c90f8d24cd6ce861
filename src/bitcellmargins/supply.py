"""Supply-rejection benches: a read under VDD ripple/droop and VGND bounce.

The bench (``benches/ripple_read.sch``, drawn by ``tools/draw_supply_benches.py``)
is a 16-cell column with the drawn precharge and word-line driver on a quiet
supply; the cells' VDD (vcp) and VSS (vgp) pins are fed from stimulus sources
through R_rail = 2 ohm and L_rail = 50 pH each, with C_dec = 100 fF between the
pins (values and reasons in the drawing script).  One sample runs a reference
read (zero noise, ``supply_read.ctl``) and then each *case* of its bench
(``supply_case.ctl`` formatted once per case): the noise at spec amplitude (the
worst of several sine phases), then a bisection of a common scale factor k of
the case's amplitudes up to the upset.

Metrics per case ``<c>`` (V unless said):

* ``drm_<c>``: dynamic read margin, the minimum over the read window (word line
  above VDD/2) of the storage-node separation signed by the stored value,
  ``sgn * (V(Q) - V(QB))`` (= |Q - QB| while the nodes have not crossed;
  negative once they crossed).
* ``upset_<c>``: 1 if at spec amplitude the signed separation fell below
  ``SEP_LOST`` after the word-line rise (crossed or nearly), or the value is not
  clearly held at the end on restored rails (separation below half the rail).
* ``tol_<c>``: the largest primary amplitude (VDD sine / step amplitude; the
  VGND pulse for bounce alone) verified without upset, within ``ATOL``; capped
  at ``ACAP`` (``capped_<c>`` = 1 then).  ``extra_<c>`` = tol - spec amplitude.
* ``phase_<c>``: the worst sine phase in degrees (0: VDD minimum at the word-line rise).

Summaries: ``drm_ref`` (no noise), ``drm_min``, ``upset_any``, ``extra_min``.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .runsafe import atomic_csv, atomic_write_text
from .benches import BENCH_DIR, BENCHES, Bench, SampleError, STATES, read_wrdata

# read timing: precharge until tpre, word line from tpre+0.1 ns for tw (read window),
# edges tr; precharge back 0.2 ns after the window; end state checked at tstop
SUP_TIMING = {"tpre": 0.2e-9, "tw": 0.4e-9, "tr": 20e-12, "tstep": 5e-12, "tmax": 20e-12, "tstop": 1.2e-9}
RAIL = {"r_ohm": 2.0, "l_h": 50e-12, "c_dec_f": 100e-15, "c_bl_f": 10e-15}
A_RIPPLE = 0.100    # V, VDD sine amplitude and step depth (spec)
A_BOUNCE = 0.050    # V, VGND pulse (spec)
ACAP = 1.2          # V, cap of the primary amplitude in the bisection
ATOL = 0.010        # V, bisection resolution of the primary amplitude
# V, separation below which the stored value counts as lost: the nodes have (nearly)
# crossed; 50 mV = 2.5 sigma of the pull-down Vt mismatch (19.7 mV, test_sim_cell),
# below it mismatch or noise, not the stored charge, decides how the cell resolves
SEP_LOST = 0.050
FREQS = {"1m": 1e6, "10m": 1e7, "100m": 1e8, "1g": 1e9, "2g": 2e9, "5g": 5e9}
# phases tried at spec amplitude: the sine periods of 1 and 10 MHz are >= 100x the
# 1 ns transient (the ripple is a DC offset there): the two signs suffice; from
# 100 MHz up four phases
NPH = {"1m": 2, "10m": 2, "100m": 4, "1g": 4, "2g": 4, "5g": 4}


@dataclass(frozen=True)
class Case:
    name: str
    asin: float = 0.0
    freq: float = 1e6
    astep: float = 0.0
    abounce: float = 0.0
    nph: int = 1
    acap: float = ACAP   # cap of the bisection; = the primary amplitude: spec run only

    @property
    def aprim(self):
        return self.asin or self.astep or self.abounce


def ripple_cases(bounce=0.0, which=FREQS):
    tag = "_b" if bounce else ""
    return [Case(f"sin{k}{tag}", asin=A_RIPPLE, freq=FREQS[k], abounce=bounce, nph=NPH[k]) for k in which]


@dataclass(frozen=True)
class SupplyBench(Bench):
    cases: tuple = ()

    @property
    def sch(self):
        return BENCH_DIR / "ripple_read.sch"

    def control(self, out, vdd, plan, var_params):
        t = SUP_TIMING
        base = dict(out=out, vdd=f"{vdd:.6g}", vhalf=f"{vdd / 2:.6g}", tstep=f"{t['tstep']:.6g}", tstop=f"{t['tstop']:.6g}", tmax=f"{t['tmax']:.6g}")
        text = (BENCH_DIR / "supply_read.ctl").read_text().format(**base)
        tmpl = (BENCH_DIR / "supply_case.ctl").read_text()
        for c in self.cases:
            text += tmpl.format(case=c.name, asin=f"{c.asin:.6g}", freq=f"{c.freq:.6g}",
                                astep=f"{c.astep:.6g}", abounce=f"{c.abounce:.6g}", nph=c.nph,
                                aprim=f"{c.aprim:.6g}", kcap=f"{c.acap / c.aprim:.6g}",
                                acap=f"{c.acap:.6g}", atol=f"{ATOL:.6g}", seplost=f"{SEP_LOST:.6g}", **base)
        return text


def _scalars(d, name):
    _, cols = read_wrdata(d / name)
    return [float(c[0]) for c in cols]


def make_parse(cases):
    def parse(d, seed, cond, var):
        twr, twf, ms0, se0, sgn = _scalars(d, f"supref_{seed}")
        met = {"sup_twl_r": twr, "sup_window": twf - twr, "drm_ref": ms0}
        for c in cases:
            try:
                ms, up, ph, klo, khi = _scalars(d, f"sup_{c.name}_{seed}")
            except SampleError as e:
                raise SampleError(f"case {c.name}: {e}") from None
            tol = klo * c.aprim
            met.update({f"drm_{c.name}": ms, f"upset_{c.name}": float(up > 0.5),
                        f"phase_{c.name}": ph, f"tol_{c.name}": tol,
                        f"extra_{c.name}": tol - c.aprim, f"tolhi_{c.name}": khi * c.aprim,
                        f"capped_{c.name}": float(klo * c.aprim >= c.acap - 1e-9)})
        met["drm_min"] = min(met[f"drm_{c.name}"] for c in cases)
        met["upset_any"] = max(met[f"upset_{c.name}"] for c in cases)
        met["extra_min"] = min(met[f"extra_{c.name}"] for c in cases)
        try:
            t, (wl, bl, blb, q, qb, vcp, vgp) = read_wrdata(d / f"supwave_{seed}")
            cur = {"t": t, "wl": wl, "bl": bl, "blb": blb, "q": q, "qb": qb, "vcp": vcp, "vgp": vgp}
        except SampleError:
            cur = {}
        return met, cur
    return parse


def _combine(cases):
    comb = {"drm_ref": "min", "drm_min": "min", "upset_any": "max", "extra_min": "min"}
    for c in cases:
        comb.update({f"drm_{c.name}": "min", f"upset_{c.name}": "max", f"tol_{c.name}": "min",
                     f"extra_{c.name}": "min", f"tolhi_{c.name}": "min", f"capped_{c.name}": "min"})
    return comb


def _bench(name, cases, desc, variants=STATES):
    cases = tuple(cases)
    return SupplyBench(name, "supply_read", make_parse(cases), dict(variants), _combine(cases),
                       description=desc, params={k: SUP_TIMING[k] for k in ("tpre", "tw", "tr")},
                       cases=cases)


SUPPLY_BENCHES = {b.name: b for b in [
    _bench("ripple_read", ripple_cases(),
           "Read under 100 mV VDD sine ripple, 1 MHz..5 GHz, worst phase; margin and tolerated amplitude"),
    _bench("droop_read", [Case("droop", astep=A_RIPPLE)],
           "Read under a 100 mV VDD step down at the word-line rise"),
    _bench("bounce_read", [Case("bounce", abounce=A_BOUNCE)],
           "Read under 50 mV VGND pulses at both word-line edges"),
    _bench("ripple_bounce_read",
           [Case("droop_b", astep=A_RIPPLE, abounce=A_BOUNCE)] + ripple_cases(A_BOUNCE, ("1m", "1g")),
           "Read under VDD droop or ripple together with the VGND bounce (amplitudes scaled together)"),
]}

BENCHES.update(SUPPLY_BENCHES)


def expected_min_z(n: int) -> float:
    """Expected smallest of n standard normal samples (Blom's approximation)."""
    from scipy import stats
    return float(stats.norm.ppf((1 - 0.375) / (n + 0.25)))


def supply_statistics(df):
    """Monte Carlo statistics of the supply-rejection margins, per MC condition.

    Margins against failure (fail when < 0):
    * ``drm_min - SEP_LOST``: the smallest dynamic read margin over all cases
      at spec amplitude, above the separation at which the value counts as lost;
    * ``extra_min``: tolerated minus spec amplitude, smallest over the cases;
    * ``extra_<c>`` for every case whose bisection never reached the cap in the
      MC rows (a capped value is a bound, not a sample).
    Returns summarize() rows (mu, sigma, mu/sigma, Gaussian fail probability,
    normality) plus ``capped`` (MC samples at the cap) per metric; a sample
    with a failed bench is left out of every metric and counted as failed."""
    import pandas as pd

    from .statistics import summarize
    d = df[df.bench.isin(list(SUPPLY_BENCHES)) & (df["sample"] > 0)].copy()
    if d.empty:
        return pd.DataFrame()
    by = ["corner", "temp", "vdd", "sample"]
    ok = d[d.status == "ok"]
    # one row per sample: every bench contributes its own cases
    cols = {"drm_min": "min", "extra_min": "min"}
    per = ok.groupby(by).agg(cols)
    metrics = ["drm_margin", "extra_min"]
    caps = {}
    for b in SUPPLY_BENCHES.values():
        for c in b.cases:
            e, cap = f"extra_{c.name}", f"capped_{c.name}"
            if e not in ok:
                continue
            x = ok[ok.bench == b.name].groupby(by)[[e, cap]].min()
            per = per.join(x, how="left")
            metrics.append(e)
            caps[e] = cap
    per["drm_margin"] = per["drm_min"] - SEP_LOST
    # a sample counts only when every bench ran: a minimum over fewer benches
    # would be optimistic; a failed sample is counted in failed_samples
    bad = d[d.status != "ok"].groupby(by).size()
    per = per.reindex(per.index.union(bad.index)).reset_index()
    per["status"] = ["error" if k in bad.index else "ok" for k in zip(*(per[c] for c in by))]
    st = summarize(per, metrics, by=["corner", "temp", "vdd"])
    if st.empty:
        return st
    ncap = per.groupby(["corner", "temp", "vdd"])[list(caps.values())].sum()
    st["capped"] = [int(ncap.loc[(r.corner, r.temp, r.vdd), caps[r.metric]]) if r.metric in caps else 0
                    for r in st.itertuples()]
    # a capped case carries no statistics (its sigma is that of a bound)
    st = st[st.capped == 0].reset_index(drop=True)
    return st


def write_supply_report(results, out_md, dc_statistics=None):
    """cells/sram6t/supply.md: upset verdict, dynamic read margin and tolerated
    amplitude per case over the plan, and the margin vs ripple frequency plot."""
    from pathlib import Path

    import pandas as pd

    from .datasheet import _md_table
    from .plots import pyplot, save
    out_md = Path(out_md)
    out_md.parent.mkdir(parents=True, exist_ok=True)
    df = pd.concat([pd.read_csv(r, low_memory=False) for r in results], ignore_index=True)
    sup = df[df.bench.isin(list(SUPPLY_BENCHES))]
    ok = sup[sup.status == "ok"]
    rows = []
    for b in SUPPLY_BENCHES.values():
        d = ok[ok.bench == b.name]
        for c in b.cases:
            m = f"drm_{c.name}"
            if m not in d or d[m].dropna().empty:
                continue
            dd = d.dropna(subset=[m])
            w = dd.loc[dd[m].idxmin()]
            t = dd.loc[dd[f"tol_{c.name}"].idxmin()]
            rows.append({"case": c.name, "bench": b.name, "rows": len(dd),
                         "upsets at spec": int(dd[f"upset_{c.name}"].sum()),
                         "worst DRM": f"{w[m] * 1e3:.0f} mV",
                         "at": f"{w.corner} {w.temp:g} C {w.vdd:g} V #{int(w['sample'])}",
                         "min tolerated amplitude": f"{t[f'tol_{c.name}'] * 1e3:.0f} mV"
                         + (" (cap)" if t[f"capped_{c.name}"] >= 1 else ""),
                         "at ": f"{t.corner} {t.temp:g} C {t.vdd:g} V #{int(t['sample'])}"})
    tab = pd.DataFrame(rows)
    n_up = int(tab["upsets at spec"].sum()) if not tab.empty else 0
    failed = int((sup.status != "ok").sum())
    plt = pyplot()
    fig, axs = plt.subplots(1, 2, figsize=(10, 3.6))
    fr = [k for k in FREQS if f"drm_sin{k}" in ok]
    f = [FREQS[k] for k in fr]
    rr = ok[ok.bench == "ripple_read"]
    for lab, g in [("nominal, all corners/T/VDD (min)", rr[rr["sample"] == 0]), ("MC (min)", rr[rr["sample"] > 0])]:
        if not g.empty:
            axs[0].plot(f, [g[f"drm_sin{k}"].min() for k in fr], "o-", label=lab)
            axs[1].plot(f, [g[f"tol_sin{k}"].min() for k in fr], "o-", label=lab)
    tt = rr[(rr.corner == "tt") & (rr["sample"] == 0) & np.isclose(rr.vdd, 1.2) & np.isclose(rr.temp, 27)]
    if not tt.empty:
        axs[0].plot(f, [tt[f"drm_sin{k}"].iloc[0] for k in fr], "k.-", label="tt 27 C 1.2 V")
    axs[1].axhline(A_RIPPLE, color="r", ls="--", lw=0.8, label="spec 100 mV")
    for ax, yl in zip(axs, ["dynamic read margin (V)", "tolerated ripple amplitude (V)"]):
        ax.set_xscale("log")
        ax.set_xlabel("ripple frequency (Hz)")
        ax.set_ylabel(yl)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    save(fig, out_md.with_name("supply_drm_vs_freq.png"), dpi=75)
    L = ["# sram6t supply rejection (read under VDD ripple and VGND bounce)", "",
         f"Produced by `make supply` from {', '.join(f'`{r}`' for r in results)} (plans/supply.yaml). "
         f"Rail model in the bench: R {RAIL['r_ohm']:g} ohm and L {RAIL['l_h'] * 1e12:g} pH per rail, "
         f"{RAIL['c_dec_f'] * 1e15:g} fF decoupling between the cell VDD and VGND pins, "
         f"{RAIL['c_bl_f'] * 1e15:g} fF wire capacitance per bit line (reasons: reports/supply.txt). "
         f"Spec amplitudes: {A_RIPPLE * 1e3:g} mV on VDD (sine or step), {A_BOUNCE * 1e3:g} mV on VGND.", "",
         f"**Verdict: {'no upset' if n_up == 0 else f'{n_up} upsets'} at the spec amplitudes** over "
         f"{sup[['corner', 'temp', 'vdd', 'sample']].drop_duplicates().shape[0]} conditions x samples "
         f"({len(sup)} rows, {failed} failed samples).", "",
         "DRM = the minimum storage-node separation during the read window (signed by the stored value); "
         "tolerated amplitude = the largest primary amplitude without upset (bisection, 10 mV, capped at 1.2 V).", "",
         _md_table(tab) if not tab.empty else "(no rows)", "",
         "![DRM vs frequency](supply_drm_vs_freq.png)", ""]
    st = supply_statistics(df)
    if not st.empty:
        tab2 = st.assign(**{"mu (mV)": (st.mu * 1e3).round(1), "sigma (mV)": (st.sigma * 1e3).round(1),
                            "min (mV)": (st["min"] * 1e3).round(1), "mu/sigma": st.mu_over_sigma.round(1),
                            "P_fail (Gauss)": st.p_fail_gauss.map(lambda v: "< 1e-15" if v < 1e-15 else f"{v:.1e}"),
                            "Shapiro p": st.shapiro_p.round(3),
                            "min at (sigma)": ((st["min"] - st.mu) / st.sigma).round(2),
                            "Gauss expects": st.n.map(lambda n: round(expected_min_z(n), 2))})
        tab2 = tab2[["corner", "temp", "vdd", "metric", "n", "failed_samples", "mu (mV)", "sigma (mV)",
                     "min (mV)", "mu/sigma", "P_fail (Gauss)", "Shapiro p", "min at (sigma)", "Gauss expects"]]
        atomic_csv(st, out_md.with_name("supply_statistics.csv"))
        L += ["## Monte Carlo statistics of the margins", "",
              f"Per MC condition, over the mismatch samples (nominal row excluded). Margins that fail below 0: "
              f"`drm_margin` = smallest DRM over the cases at spec amplitude minus the {SEP_LOST * 1e3:g} mV "
              "separation at which the value counts as lost; `extra_min` = smallest tolerated-minus-spec "
              "amplitude over the cases; `extra_<case>` per case. Cases whose bisection reached the "
              f"{ACAP:g} V cap in any sample are left out (the capped value is a bound, not a sample). "
              "P_fail (Gauss) = Phi(-mu/sigma), an extrapolation: read it with the Shapiro-Wilk p "
              "(small p: the tail is not Gaussian); 'min at (sigma)' is the smallest sample in sigma units "
              "next to the expected smallest of n Gaussian samples (Blom). Full table: supply_statistics.csv.", "",
              _md_table(tab2), ""]
        worst = st[st.metric == "extra_min"].sort_values("mu_over_sigma").head(1)
        if not worst.empty:
            w = worst.iloc[0]
            short = (w["min"] - w.mu) / w.sigma > expected_min_z(w.n)
            L += [f"The tolerated-amplitude headroom spreads widely (sigma {w.sigma * 1e3:.0f} mV at "
                  f"{w.corner} {w.temp:g} C {w.vdd:g} V, mu/sigma {w.mu_over_sigma:.1f}): near the upset amplitude "
                  "the outcome of a 0.4 ns read is a race, so the headroom is not linear in the mismatch. "
                  + ("Its smallest sample lies above the Gaussian expectation (a short low tail in 40 samples, "
                     "weak evidence), so Phi(-mu/sigma) more likely over-states the rate than under-states it; "
                     if short else
                     "Its low tail is not shorter than a Gaussian's; ")
                  + "the table is a statistic of 40 samples, not a high-sigma fail rate.", ""]
    if dc_statistics and Path(dc_statistics).exists() and not st.empty:
        dc = pd.read_csv(dc_statistics)
        dc = dc[(dc.metric == "vcell_rm") & (dc.view == "schematic")]
        rows = []
        for (c, t, v), _ in st.groupby(["corner", "temp", "vdd"]):
            g = dc[(dc.corner == c) & np.isclose(dc.temp, t) & np.isclose(dc.vdd, v)]
            if g.empty:
                continue
            g = g.iloc[0]
            rows.append({"corner": c, "temp": t, "vdd": v, "n": int(g.n),
                         "VCELL RM mu (mV)": round(g.mu * 1e3, 1), "sigma (mV)": round(g.sigma * 1e3, 1),
                         f"mu/sigma of RM - {A_RIPPLE * 1e3:g} mV": round((g.mu - A_RIPPLE) / g.sigma, 1),
                         f"mu/sigma of RM - {(A_RIPPLE + A_BOUNCE) * 1e3:g} mV":
                             round((g.mu - A_RIPPLE - A_BOUNCE) / g.sigma, 1)})
        if rows:
            L += ["## DC bound from the VCELL-sweep read margin", "",
                  f"A 1 MHz ripple is a DC offset over the read (tests/test_supply.py), and it moves only the cell "
                  "supply while the bit lines and word line stay on the quiet rail: that is the VCELL sweep of the "
                  "Berkeley paper, measured as a DC read with the word line held on. Its margin minus the spec "
                  "amplitude bounds the low-frequency case from below (a DC read never ends; the transient read "
                  "above tolerates more); counting the 50 mV VGND bounce as DC as well is more pessimistic still "
                  f"(in the bench it is two 90 ps pulses). Source: `{dc_statistics}` (make signoff, "
                  "40 MC samples per condition).", "", _md_table(pd.DataFrame(rows)), ""]
            from .statistics import required_sigma
            k = required_sigma(1 << 20, 1e-3)
            both = f"mu/sigma of RM - {(A_RIPPLE + A_BOUNCE) * 1e3:g} mV"
            lo = min(rows, key=lambda r: r[both])
            one = f"mu/sigma of RM - {A_RIPPLE * 1e3:g} mV"
            L += [f"Against the {k:.2f} sigma a 1 Mb array needs (1e-3 die fail, handbook): the ripple alone holds "
                  f"{min(r[one] for r in rows):.1f} sigma even as DC; with the bounce counted as DC the bound drops to "
                  f"{lo[both]:.1f} sigma at {lo['corner']} {lo['temp']:g} C {lo['vdd']:g} V"
                  + (", below the requirement: at the high-sigma level the cell relies on the bounce being short, "
                     "which the 40-sample transient statistics above show but do not prove." if lo[both] < k else "."), ""]
    atomic_write_text(out_md, "\n".join(L) + "\n")
    return out_md
