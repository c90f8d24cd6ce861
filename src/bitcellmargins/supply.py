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

import dataclasses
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
FREQS = {"1m": 1e6, "100m": 1e8, "1g": 1e9, "2g": 2e9, "5g": 5e9}
# phases tried at spec amplitude: a 1 MHz period is >= 100x the 1.2 ns transient
# (the wave is a DC offset there): the two signs suffice; from 100 MHz up four
# phases (the read window is 0.4 ns, the word-line pulse rate 1 GHz)
NPH = {"1m": 2, "100m": 4, "1g": 4, "2g": 4, "5g": 4}
A_BOUNCE_LONG = A_BOUNCE   # V, VGND step over the whole read / sine / square bounce
@dataclass(frozen=True)
class Case:
    name: str
    asin: float = 0.0     # VDD sine amplitude
    freq: float = 1e6     # of the sine / square waves (VDD and VGND)
    astep: float = 0.0    # VDD step down over the read
    abounce: float = 0.0  # VGND pulses (50 ps) at both word-line edges
    nph: int = 1
    acap: float = ACAP   # cap of the bisection; = the primary amplitude: spec run only
    asq: float = 0.0      # VDD square amplitude (+-)
    bstep: float = 0.0    # VGND step up over the whole read (from 60 ps before the word-line rise)
    bsin: float = 0.0     # VGND sine amplitude, anti-phase to the VDD wave
    bsq: float = 0.0      # VGND square amplitude, anti-phase to the VDD wave
    inphase: bool = False  # VGND wave in phase with the VDD wave (both low together) instead
    scale_bounce: bool = True  # False: the VGND parts stay at their amplitude while k scales VDD
    atol: float = ATOL    # bisection resolution of the primary amplitude

    @property
    def aprim(self):
        vdd_part = self.asin or self.asq or self.astep
        if not self.scale_bounce:
            return vdd_part
        return vdd_part or self.bsin or self.bsq or self.bstep or self.abounce

    @property
    def sqedge(self):
        """Edge time of the square waves: 20 ps, or a tenth of the period."""
        return min(20e-12, 0.1 / self.freq)


def ripple_cases(bounce=0.0, which=FREQS):
    """VDD sine ripple at spec amplitude (with ``bounce``: the VGND sine of that
    amplitude in anti-phase, both at once)."""
    tag = "_b" if bounce else ""
    return [Case(f"sin{k}{tag}", asin=A_RIPPLE, freq=FREQS[k], bsin=bounce, nph=NPH[k]) for k in which]


def square_cases(bounce=0.0, which=("100m", "1g", "2g", "5g")):
    tag = "_b" if bounce else ""
    return [Case(f"sq{k}{tag}", asq=A_RIPPLE, freq=FREQS[k], bsq=bounce, nph=NPH[k]) for k in which]


def bounce_cases():
    """VGND bounce alone: the edge pulses, one step over the whole read, sine and square."""
    return ([Case("bounce", abounce=A_BOUNCE), Case("bounce_long", bstep=A_BOUNCE_LONG)]
            + [Case(f"bsin{k}", bsin=A_BOUNCE_LONG, freq=FREQS[k], nph=NPH[k]) for k in ("1m", "100m", "1g", "5g")]
            + [Case(f"bsq{k}", bsq=A_BOUNCE_LONG, freq=FREQS[k], nph=NPH[k]) for k in ("1g", "5g")])


# the DC-like combined case (the VCELL idea of the Berkeley seed): the cell VDD
# offset down (a 1 MHz wave: constant over the read) with the VGND offset up by
# the spec bounce (anti-phase: worse than in phase, tests/test_supply.py); the
# bisection scales the VDD offset only: its tolerated extra is the dynamic read margin
DC_CASE = Case("sin1m_b", asin=A_RIPPLE, freq=FREQS["1m"], bsin=A_BOUNCE_LONG, nph=2, scale_bounce=False)


def both_cases():
    """Ripple and bounce at once: the DC offsets together (DC_CASE), the droop with the
    bounce step, and the waves in anti-phase (the cell rail squeezed from both sides)."""
    return ([DC_CASE, Case("droop_b", astep=A_RIPPLE, bstep=A_BOUNCE_LONG)]
            + ripple_cases(A_BOUNCE_LONG, ("1g", "5g")) + square_cases(A_BOUNCE_LONG, ("1g", "5g")))


def spec_only(cases):
    """The cases at spec amplitude only (upset verdict and margin, no bisection)."""
    return [dataclasses.replace(c, acap=c.aprim) for c in cases]


@dataclass(frozen=True)
class SupplyBench(Bench):
    cases: tuple = ()
    sch_name: str = "ripple_read"
    pre: tuple = ()       # control lines before the reads (the planted fault of the calibration bench)

    @property
    def sch(self):
        return BENCH_DIR / f"{self.sch_name}.sch"

    def control(self, out, vdd, plan, var_params):
        t = SUP_TIMING
        base = dict(out=out, vdd=f"{vdd:.6g}", vhalf=f"{vdd / 2:.6g}", tstep=f"{t['tstep']:.6g}", tstop=f"{t['tstop']:.6g}", tmax=f"{t['tmax']:.6g}")
        text = "".join(ln + "\n" for ln in self.pre) + (BENCH_DIR / "supply_read.ctl").read_text().format(**base)
        tmpl = (BENCH_DIR / "supply_case.ctl").read_text()
        for c in self.cases:
            text += tmpl.format(case=c.name, asin=f"{c.asin:.6g}", freq=f"{c.freq:.6g}",
                                astep=f"{c.astep:.6g}", abounce=f"{c.abounce:.6g}", nph=c.nph,
                                asq=f"{c.asq:.6g}", bstep=f"{c.bstep:.6g}", bsin=f"{c.bsin:.6g}",
                                bsq=f"{c.bsq:.6g}", sqedge=f"{c.sqedge:.6g}",
                                kb="$kk" if c.scale_bounce else "1", bph=0 if c.inphase else 180,
                                bsgn=1 if c.inphase else -1,
                                bphname="in phase" if c.inphase else "in anti-phase (VGND high where VDD is low)",
                                kbname="with it" if c.scale_bounce else "fixed",
                                aprim=f"{c.aprim:.6g}", kcap=f"{c.acap / c.aprim:.6g}",
                                acap=f"{c.acap:.6g}", atol=f"{c.atol:.6g}", seplost=f"{SEP_LOST:.6g}", **base)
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


def _bench(name, cases, desc, variants=STATES, sch_name="ripple_read", pre=()):
    cases = tuple(cases)
    return SupplyBench(name, "supply_read", make_parse(cases), dict(variants), _combine(cases),
                       description=desc, params={k: SUP_TIMING[k] for k in ("tpre", "tw", "tr")},
                       cases=cases, sch_name=sch_name, pre=tuple(pre))


_FAMILIES = [
    ("ripple_read", ripple_cases() + square_cases() + [Case("droop", astep=A_RIPPLE)],
     "Read under 100 mV VDD ripple (sine 1 MHz..5 GHz, square 100 MHz..5 GHz, worst phase) and a 100 mV droop"),
    ("bounce_read", bounce_cases(),
     "Read under 50 mV VGND bounce: edge pulses, a step over the whole read, sine and square (worst phase)"),
    ("ripple_bounce_read", both_cases(),
     "Read under VDD ripple and VGND bounce at once (DC offsets, droop + step, waves in anti-phase)"),
]
SUPPLY_BENCHES = {}
for _n, _c, _d in _FAMILIES:
    # full: tolerated amplitude by bisection; _spec: the upset verdict at spec amplitude only
    SUPPLY_BENCHES[_n] = _bench(_n, _c, _d)
    SUPPLY_BENCHES[_n + "_spec"] = _bench(_n + "_spec", spec_only(_c), _d + "; spec amplitude only")
# the dynamic read margin of the DC-like combined case (VCELL idea), with the PMOS
# precharge to VDD and with the drawn NMOS precharge to VDD - VT (cells/assist/pchn)
SUPPLY_BENCHES["dc_read"] = _bench("dc_read", [DC_CASE], "Read with the cell rails offset by -100 mV / +50 mV "
                                   "(DC): tolerated amplitude")
SUPPLY_BENCHES["dc_read_pchn"] = _bench("dc_read_pchn", [DC_CASE], "As dc_read, bit lines precharged by the drawn "
                                        "NMOS precharge (VDD - VT)", sch_name="ripple_read_pchn")
SUPPLY_BENCHES["dc_read_q1"] = _bench("dc_read_q1", [DC_CASE], "As dc_read, stored Q = 1 only (gate MC)",
                                      variants={"q1": STATES["q1"]})
# calibration: the bench must be able to fail.  Stored Q = 1, the pull-down that holds
# QB low (XMPDR) has its threshold raised by CAL_DVT (a planted weak device, set like
# a mismatch variable): it reads without noise and upsets under the spec stimulus
# (tests/test_supply.py brackets the planted shift)
CAL_DVT = 0.45
SUPPLY_BENCHES["dc_read_cal"] = _bench(
    "dc_read_cal", spec_only([DC_CASE]), f"Calibration: dc_read at spec amplitude, pull-down XMPDR threshold "
    f"+{CAL_DVT:g} V", variants={"q1": STATES["q1"]},
    pre=(f"alter @n.x1.xmpdr.nsg13_lv_nmos[delvto] = {CAL_DVT:g}",))
# the CI gate's short form: a case per kind of stimulus at spec amplitude (the VDD sine at
# the word-line rate, the bounce over the whole read, both as DC offsets, the droop with
# the bounce step, both as squares), and the DC-like margin at phase 0 (the worst one in
# every make supply run) to 40 mV
GATE_CASES = ("sin1g", "bounce_long", "sin1m_b", "droop_b", "sq1g_b")
_all = {c.name: c for _n, _c, _d in _FAMILIES for c in _c}
# (stored Q = 1 only: nominal devices make the two stored values the same read; a cap of
# 1.0 V, the cell rail at 0.08 V at 1.08 V: the slowest transients lie beyond)
SUPPLY_BENCHES["supply_gate_spec"] = _bench("supply_gate_spec", spec_only([_all[n] for n in GATE_CASES]),
                                            "Gate: one case per stimulus kind at spec amplitude, stored Q = 1",
                                            variants={"q1": STATES["q1"]})
GATE_DC_CASE = dataclasses.replace(DC_CASE, nph=1, atol=0.04, acap=1.0)
SUPPLY_BENCHES["dc_read_gate"] = _bench("dc_read_gate", [GATE_DC_CASE],
                                        "Gate: dc_read at phase 0, 40 mV resolution, 1 V cap, stored Q = 1",
                                        variants={"q1": STATES["q1"]})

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
    names = list(dict.fromkeys(c.name for b in SUPPLY_BENCHES.values() for c in b.cases))
    for n in names:
        e, cap = f"extra_{n}", f"capped_{n}"
        if e not in ok or ok[e].dropna().empty:
            continue
        # a case run by several benches (spec-only and bisected): the smallest per sample
        x = ok.dropna(subset=[e]).groupby(by)[[e, cap]].min()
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


def stats_isf(p):
    from scipy import stats
    return float(stats.norm.isf(p)) if p > 0 else float("inf")


def _case_table(ok):
    import pandas as pd
    rows = []
    for b in SUPPLY_BENCHES.values():
        d = ok[ok.bench == b.name]
        for c in b.cases:
            m = f"drm_{c.name}"
            if m not in d or d[m].dropna().empty:
                continue
            dd = d.dropna(subset=[m])
            w = dd.loc[dd[m].idxmin()]
            spec = b.name.endswith("_spec") or b.name == "dc_read_cal"
            r = {"case": c.name, "bench": b.name, "rows": len(dd), "upsets at spec": int(dd[f"upset_{c.name}"].sum()),
                 "worst DRM": f"{w[m] * 1e3:.0f} mV", "at": f"{w.corner} {w.temp:g} C {w.vdd:g} V #{int(w['sample'])}",
                 "worst phase": f"{w[f'phase_{c.name}']:g}", "min tolerated amplitude": "spec only", "at ": ""}
            if not spec:
                t = dd.loc[dd[f"tol_{c.name}"].idxmin()]
                r["min tolerated amplitude"] = (f"{t[f'tol_{c.name}'] * 1e3:.0f} mV"
                                                + (" (cap)" if t[f"capped_{c.name}"] >= 1 else ""))
                r["at "] = f"{t.corner} {t.temp:g} C {t.vdd:g} V #{int(t['sample'])}"
            rows.append(r)
    return pd.DataFrame(rows)


def _stim_text(c):
    parts = []
    if c.asin:
        parts.append(f"VDD sine {c.asin * 1e3:g} mV")
    if c.asq:
        parts.append(f"VDD square {c.asq * 1e3:g} mV")
    if c.astep:
        parts.append(f"VDD step -{c.astep * 1e3:g} mV")
    if c.abounce:
        parts.append(f"VGND +{c.abounce * 1e3:g} mV pulses (50 ps) at the WL edges")
    if c.bstep:
        parts.append(f"VGND +{c.bstep * 1e3:g} mV over the whole read")
    if c.bsin or c.bsq:
        parts.append(f"VGND {'sine' if c.bsin else 'square'} {(c.bsin or c.bsq) * 1e3:g} mV"
                     + ((" in phase" if c.inphase else " in anti-phase") if (c.asin or c.asq) else ""))
    f = f" at {c.freq:.3g} Hz" if (c.asin or c.asq or c.bsin or c.bsq) else ""
    return ", ".join(parts) + f + ("" if c.scale_bounce else " (bisection scales the VDD part only)")


def write_supply_report(results, out_md, dc_statistics=None, highsigma=None):
    """cells/sram6t/supply.md: upset verdict, dynamic read margin and tolerated
    amplitude per case over the plan, the margin vs ripple frequency plot, the
    Monte Carlo statistics of the dynamic read margin (PMOS and NMOS precharge),
    the calibration, the high-sigma statement and the handbook worst-case read."""
    from pathlib import Path

    import pandas as pd

    from .datasheet import _md_table
    from .plots import pyplot, save
    from .statistics import required_sigma
    out_md = Path(out_md)
    out_md.parent.mkdir(parents=True, exist_ok=True)
    df = pd.concat([pd.read_csv(r, low_memory=False) for r in results], ignore_index=True)
    sup = df[df.bench.isin(list(SUPPLY_BENCHES))]
    ok = sup[sup.status == "ok"]
    tab = _case_table(ok[ok.bench != "dc_read_cal"])
    n_up = int(tab["upsets at spec"].sum()) if not tab.empty else 0
    failed = int((sup.status != "ok").sum())
    need = required_sigma(2 ** 20, 1e-3)
    plt = pyplot()
    fig, axs = plt.subplots(1, 2, figsize=(10, 3.6))
    for ax, fam, lab in ((axs[0], "ripple_read", "VDD ripple"), (axs[1], "ripple_bounce_read", "ripple + bounce")):
        b = SUPPLY_BENCHES[fam]
        for kind in ("sin", "sq"):
            cs = [c for c in b.cases if c.name.startswith(kind)]
            for bench, style in ((fam + "_spec", "o-"), (fam, "s--")):
                g = ok[ok.bench == bench]
                xs = [c.freq for c in cs if f"drm_{c.name}" in g]
                ys = [g[f"drm_{c.name}"].min() for c in cs if f"drm_{c.name}" in g]
                if xs:
                    ax.plot(xs, ys, style, ms=3, label=f"{kind} ({'all corners' if bench.endswith('_spec') else 'margin sets'})")
        ax.set_xscale("log")
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("worst DRM at spec amplitude (V)")
        ax.set_title(lab, fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    save(fig, out_md.with_name("supply_drm_vs_freq.png"), dpi=75)
    cases = {c.name: c for b in SUPPLY_BENCHES.values() for c in b.cases}
    L = ["# sram6t supply rejection (read under VDD ripple and VGND bounce)", "",
         f"Produced by `make supply` from {', '.join(f'`{r}`' for r in results)} (plans/supply.yaml). "
         f"Rail model in the bench: R {RAIL['r_ohm']:g} ohm and L {RAIL['l_h'] * 1e12:g} pH per rail, "
         f"{RAIL['c_dec_f'] * 1e15:g} fF decoupling between the cell VDD and VGND pins, "
         f"{RAIL['c_bl_f'] * 1e15:g} fF wire capacitance per bit line (reasons: tools/draw_supply_benches.py). "
         f"Spec amplitudes: {A_RIPPLE * 1e3:g} mV on VDD (sine, square or step), {A_BOUNCE * 1e3:g} mV on VGND "
         "(edge pulses, or lasting the whole read: a step, a sine, a square). Read: precharge to 0.2 ns, word "
         "line 0.4 ns (the read window), end state judged at 1.2 ns on restored rails.", "",
         f"**Verdict: {'no upset' if n_up == 0 else f'{n_up} upsets'} at the spec amplitudes** over "
         f"{sup[['corner', 'temp', 'vdd', 'sample']].drop_duplicates().shape[0]} conditions x samples "
         f"({len(sup)} rows, {failed} failed samples); the calibration below shows the same stimulus upsetting a "
         "cell that should fail.", "",
         "DRM = the minimum storage-node separation during the read window (signed by the stored value); "
         "tolerated amplitude = the largest primary amplitude without upset (bisection, 10 mV, capped at 1.2 V); "
         "'spec only': the case was run at its spec amplitude only (every corner, temperature and VDD of the "
         "plan). Worst phase: of the wave against the word line (0: VDD minimum, resp. the low half of a square, "
         "at the word-line rise).", "",
         "Cases: " + "; ".join(f"`{n}`: {_stim_text(c)}" for n, c in cases.items() if n in set(tab["case"])) + ".",
         "", _md_table(tab) if not tab.empty else "(no rows)", "",
         "![DRM vs frequency](supply_drm_vs_freq.png)", ""]
    # ---- calibration
    cal = sup[sup.bench == "dc_read_cal"]
    if not cal.empty:
        r = cal.iloc[0]
        L += ["## Calibration: the bench can fail", "",
              f"`dc_read_cal`: the stimulus of `{DC_CASE.name}` at its spec amplitude on a cell whose pull-down "
              f"holding the '0' node (XMPDR, stored Q = 1) has its threshold raised by {CAL_DVT:g} V (a planted "
              f"weak device, set as its mismatch variable), {r.corner} {r.temp:g} C {r.vdd:g} V: separation without "
              f"noise {r.drm_ref * 1e3:.0f} mV (it reads), with the stimulus {r[f'drm_{DC_CASE.name}'] * 1e3:.0f} mV, "
              f"**upset = {int(r[f'upset_{DC_CASE.name}'])}**. tests/test_supply_cases.py brackets the planted shift: "
              "a smaller one survives the stimulus, this one does not.", ""]
    # ---- MC statistics of the dynamic read margin, per precharge
    from .statistics import normality
    rows = []
    e, cap = f"extra_{DC_CASE.name}", f"capped_{DC_CASE.name}"
    for bench, pre in (("dc_read", "PMOS to VDD"), ("dc_read_pchn", "drawn NMOS to VDD - VT")):
        d = df[(df.bench == bench) & (df["sample"] > 0)]
        if d.empty or e not in d:
            continue
        for (c, t, v), g in d.groupby(["corner", "temp", "vdd"]):
            x = g[g.status == "ok"].groupby("sample")[[e, cap]].min()   # both stored values: the worse
            mu, sd = float(x[e].mean()), float(x[e].std(ddof=1))
            rows.append({"precharge": pre, "corner": c, "temp": t, "vdd": v, "n": len(x),
                         "failed": int((g.status != "ok").sum()), "at the cap": int(x[cap].sum()),
                         "mu (mV)": round(mu * 1e3, 1), "sigma (mV)": round(sd * 1e3, 1),
                         "min (mV)": round(float(x[e].min()) * 1e3, 1), "mu/sigma": round(mu / sd, 2),
                         "Shapiro p": round(normality(x[e].to_numpy())["shapiro_p"], 3),
                         "min at (sigma)": round((float(x[e].min()) - mu) / sd, 2),
                         "Gauss expects": round(expected_min_z(len(x)), 2)})
    if rows:
        L += ["## Dynamic read margin: Monte Carlo statistics", "",
              f"The dynamic read margin (VCELL idea of the Berkeley seed, in a transient read) = the extra DC offset "
              f"of the cell VDD tolerated before upset beyond the spec 100 mV, with the 50 mV VGND offset on "
              f"(`{DC_CASE.name}`), 40 mismatch samples (seeds 1..40; both stored values, the worse per sample). "
              "'at the cap': samples that kept their value up to the 1.2 V cap of the bisection (their margin is at "
              "least the cap; they enter at it). 'min at (sigma)': the smallest sample in sigma units beside the "
              "expected smallest of n Gaussian samples (Blom): a low tail shorter than a Gaussian's makes "
              f"Phi(-mu/sigma) pessimistic. Requirement: {need:.2f} sigma (1 Mb, 1e-3 die fails, handbook 6.1); the "
              "rate itself is the importance-sampling estimate below. The NMOS precharge here starts the read from "
              "the bit-line level of a long (DC) precharge, VDD - VT.", "",
              _md_table(pd.DataFrame(rows)), ""]
    # ---- high-sigma
    pm = [r for r in rows if r["precharge"].startswith("PMOS")]
    mc_w = min(pm, key=lambda r: r["mu/sigma"]) if pm else None
    hp = Path(highsigma) if highsigma else out_md.parent / "reports/supply_highsigma.csv"
    if hp.exists():
        h = pd.read_csv(hp).iloc[0]
        L += ["## High-sigma statement (importance sampling)", "",
              f"Mean-shift importance sampling of P(upset) per read under the same stimulus at {h.corner} "
              f"{h.temp:g} C {h.vdd:g} V (reports/supply_highsigma.md, `tools/supply_highsigma.py`): MPFP at "
              f"beta = {h.beta_form:.2f} sigma, P(upset) = {h.p_upset:.3g} (95 % CI {h.ci_lo:.3g} .. {h.ci_hi:.3g}) "
              f"= **{h.sigma_equiv:.2f} sigma** against the {h.required_sigma:.2f} required ("
              + ("met" if h.sigma_equiv >= h.required_sigma else "NOT met") + f"; {int(h.n_is)} importance samples, "
              f"{int(h.ngspice_reads)} transient reads, {h.seconds / 60:.0f} min)."
              + (f" Convergence is poor ({int(h.n_fail)} failing samples, effective sample size {h.ess:.0f}): the "
                 "estimate carries a wide interval, and a mean-shift around one FORM point (found on a margin "
                 "quantised to the 10 mV bisection) samples one failure region; its 95 % upper bound "
                 f"({h.ci_hi:.2g}) is still {stats_isf(h.ci_hi):.1f} sigma." if h.ess < 30 else ""), "",
              (f"The 40-sample mu/sigma above ({mc_w['mu/sigma']} at {mc_w['corner']} {mc_w['temp']:g} C "
               f"{mc_w['vdd']:g} V) and this estimate disagree because the tolerated offset is not Gaussian: near its "
               "limit a 0.4 ns read is a race, the distribution has a short low tail (smallest sample at "
               f"{mc_w['min at (sigma)']} sigma where {mc_w['Gauss expects']} is expected), and Phi(-mu/sigma) "
               "extrapolates a tail that is not there. The spec row on mu/sigma stays as measured (NOT_MET.md)."
               if mc_w else ""), ""]
    # ---- handbook worst case
    hb = df[(df.bench == "hb_read_butterfly") & (df.status == "ok")]
    if not hb.empty:
        from .worstcase import SIGMA_DEVICE
        w = hb.loc[hb.hb_read_margin_rel.idxmin()]
        s_ = hb.loc[hb.hb_read_snm.idxmin()]
        piv = hb.pivot_table(index=["temp", "vdd"], columns="corner", values="hb_read_margin", aggfunc="min") * 1e3
        L += ["## Handbook worst-case read (every device at its own corner)", "",
              f"bitcellmargins.worstcase: on top of the global corner, each device of the cell shifted by "
              f"{SIGMA_DEVICE:.2f} sigma of its own (delvto and L, the kit's mismatch sigmas; a pair at 6.1 sigma of "
              "its difference, handbook): on the side storing 0 the access device strong, the pull-down weak, the "
              "pull-up strong; on the other side the pull-down strong, the pull-up and the access weak; both stored "
              "values, the worse reported. Handbook read margin = trip voltage of the other inverter minus the read "
              "level of the '0' node (the handbook asks 5-10 % of VCC).", "",
              f"Worst handbook read margin {w.hb_read_margin * 1e3:.0f} mV = {w.hb_read_margin_rel * 100:.1f} % of "
              f"VDD at {w.corner} {w.temp:g} C {w.vdd:g} V; worst read SNM in that condition "
              f"{s_.hb_read_snm * 1e3:.0f} mV at {s_.corner} {s_.temp:g} C {s_.vdd:g} V. Handbook read margin (mV):",
              "", _md_table(piv.round(0).reset_index()), ""]
    if dc_statistics and Path(dc_statistics).exists():
        dc = pd.read_csv(dc_statistics)
        dc = dc[(dc.metric == "vcell_rm") & (dc.view == "schematic")]
        rows = []
        for (c, t, v), g in dc.groupby(["corner", "temp", "vdd"]):
            if not ((c, t, v) in {("tt", 27.0, 1.2), ("fs", 125.0, 1.08)}):
                continue
            g = g.iloc[0]
            rows.append({"corner": c, "temp": t, "vdd": v, "n": int(g.n),
                         "VCELL RM mu (mV)": round(g.mu * 1e3, 1), "sigma (mV)": round(g.sigma * 1e3, 1),
                         f"mu/sigma of RM - {(A_RIPPLE + A_BOUNCE) * 1e3:g} mV":
                             round((g.mu - A_RIPPLE - A_BOUNCE) / g.sigma, 1)})
        if rows:
            L += ["## DC bound from the VCELL-sweep read margin", "",
                  "The DC read (word line held on for ever, Berkeley VCELL sweep) with the 150 mV of ripple + bounce "
                  f"counted as a DC rail loss: a lower bound of the transient read above. Source: `{dc_statistics}` "
                  "(make signoff, 40 MC samples per condition).", "", _md_table(pd.DataFrame(rows)), ""]
    atomic_write_text(out_md, "\n".join(L) + "\n")
    return out_md
