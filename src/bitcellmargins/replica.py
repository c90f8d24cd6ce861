"""Replica-bitline self-timing: benches, metrics, studies, the self-timed pattern test.

The drawn block is ``cells/replica/replcol`` (xschem, ``tools/draw_replica.py``):
16 replica cells (the 6T cell with QB tied to VDD) on the replica bit line RBL,
all on the replica word line RWL (loaded like a word line of the array), the
array's colperiph precharging RBL, a wldrv driving RWL from RWLIN, and one
inverter RBL -> SAE (PMOS 4 x 2.0 um, NMOS 0.5 um) driving the 16 sense
amplifiers.  ``cells/replica/sram16x16rt`` is the hand-over macro with the
replica column beside the array.

Benches (registered in ``benches.BENCHES`` on import):

* ``replica_read`` (``benches/replica_read.sch``): one read of the real column
  (x1 at row 0 holds Q = 0, the 15 other cells Q = 1 -- their access devices
  leak BLB down, the worst data) with the drawn colperiph, wldrv and colsense
  fired by the replica's SAE (15 more colsense and a 16-cell word line load it
  as in the macro), plus a fixed delay chain of 4 kit inverters from WLIN.
  Metrics (times in s, from the 50 % points):
  ``rt_wl_delay`` WLIN -> WL, ``rt_sae_delay`` WL -> SAE, ``rt_sae_from_wlin``,
  ``rt_dv_sae`` the real bit-line differential V(BLB) - V(BL) when SAE rises
  (0 when SAE does not rise before the next precharge), ``rt_t_req`` WL -> the
  differential reaching the sense requirement REQ, ``rt_t_guard`` WLIN -> GUARD x REQ,
  ``rt_ratio`` = rt_sae_delay / rt_t_req (how the replica tracks the real
  column), ``rt_read_errors`` (1 when DOUT, started at 1, does not hold the
  stored 0 at the end of the next precharge, or SAE never rose), ``rt_sae_reset`` next
  precharge -> SAE below 10 % of VDD, ``rt_chain`` WLIN -> the chain output,
  ``rt_rbl_at_sae``.  ``fixed_delay`` adds the fixed-delay comparison.
* ``sa_offset`` (``benches/sa_offset.sch``): the colsense input offset by
  bisection (``sa_offset``, V; BL - BLB at which the decision flips).

The fixed delay chain "timed at tt": a chain whose delay at tt 27 C 1.2 V is D
fires, at another condition or Monte Carlo sample, at D x chain(c) / chain(tt)
after WLIN, where chain is the delay of the bench's 4-inverter kit chain there
(its delay scales with the logic as a real chain's does).  Two timings: D =
the replica's own WLIN -> SAE at tt (equal speed, ``fix_eq``) and D = WLIN ->
GUARD x REQ of differential at tt (a chain timed for the requirement with a
20 % guard band, ``fix_guard``, what a designer without a replica would time).

``sense_margin`` rows pair the Monte Carlo samples of replica_read and sa_offset
of one condition (sample k with sample k: independent draws of the bit-line
path and of an amplifier): ``rt_sm_r0`` = dv + offset (a read of 0 is right
while BL - BLB = -dv stays below the amplifier's flip point) and ``rt_sm_r1`` =
dv - offset (a read of 1, the same differential by the cell's symmetry); a pair
with a failed sample on either side is a failed row (it counts against the rows).
"""
from __future__ import annotations

import json
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
import yaml

from . import metrics as m
from .benches import BENCH_DIR, BENCHES, ROOT, Bench, SampleError, read_wrdata
from .characterize import characterize_blocks
from .runsafe import atomic_write_text

REQ = 0.540                 # V: sense requirement (cells/replica/spec.yaml sense_margin: the colsense
                            # offset tail, |mu| + 6.1 sigma at its worst condition; datasheet)
GUARD = 1.2                 # the fixed delay "timed at tt" with a 20 % guard band: REQ x GUARD at tt
# read cycle of the bench (x ts), the array's 1 ns cycle: precharge until tpre (0.3 T), WLIN
# from tpre + 50 ps (0.35 T) for tw (0.3 T), the next precharge from tpre + tw + 400 ps (1.0 T);
# stop 350 ps later (the SAE reset)
TRAN = {"tpre": 0.5e-9, "tw": 0.3e-9, "tr": 20e-12, "tstep": 5e-12}   # tstep 5 ps: within 0.2 ps / 1.7 mV of 2 ps, 2x faster
NEXT_PRE = 400e-12
SAE_RESET_LEVEL = 0.1       # x VDD
DOUT_ZERO = 0.3             # x VDD: DOUT below it reads 0
OFFSET = {"span": 0.4, "iters": 15, "cm_drop": 0.05}   # bisection of the offset bench (V, halvings, V)


def tstop(ts=1.0):
    return ts * (TRAN["tpre"] + TRAN["tw"] + NEXT_PRE + 0.35e-9)


@dataclass(frozen=True)
class ReplicaReadBench(Bench):
    def control(self, out, vdd, plan, var_params):
        ts = float(var_params.get("ts", 1.0))
        return (BENCH_DIR / f"{self.ctl}.ctl").read_text().format(
            out=out, tstep=f"{TRAN['tstep'] * ts:.6g}", tstop=f"{tstop(ts):.6g}")


@dataclass(frozen=True)
class SaOffsetBench(Bench):
    def control(self, out, vdd, plan, var_params):
        return (BENCH_DIR / f"{self.ctl}.ctl").read_text().format(
            out=out, span=OFFSET["span"], iters=OFFSET["iters"], vcm=f"{vdd - OFFSET['cm_drop']:.6g}",
            vhalf=f"{vdd / 2:.6g}", tstep="2e-12")


def _first(x, after=-np.inf, before=np.inf):
    x = x[(x > after) & (x < before)]
    return float(x[0]) if len(x) else np.nan


def parse_replica_read(d, seed, cond, var):
    vdd, ts = cond["vdd"], float(cond.get("ts", 1.0))
    t, (wlin, wl, sae, bl, blb, rbl, dout, ch) = read_wrdata(d / f"rr_{seed}")
    if t[-1] < tstop(ts) * (1 - 1e-6):
        raise SampleError(f"replica_read: transient stopped at {t[-1]:.3g} s of {tstop(ts):.3g} s")
    half = vdd / 2
    t_in = _first(m.crossing(t, wlin, half, 1))
    t_wl = _first(m.crossing(t, wl, half, 1), t_in)
    if not np.isfinite(t_in) or not np.isfinite(t_wl):
        raise SampleError("replica_read: the word line did not rise")
    t_pre = ts * (TRAN["tpre"] + TRAN["tw"] + NEXT_PRE)   # the next precharge starts
    dv = blb - bl
    t_sae = _first(m.crossing(t, sae, half, 1), t_in, t_pre)
    fired = np.isfinite(t_sae)
    t_req = _first(m.crossing(t, dv, REQ, 1), t_wl)
    t_guard = _first(m.crossing(t, dv, GUARD * REQ, 1), t_in)
    dout_end = float(dout[-1])      # latched by the colsense SR latch after SAE
    reset = _first(m.crossing(t, sae, SAE_RESET_LEVEL * vdd, -1), t_pre)
    met = {"rt_wl_delay": t_wl - t_in,
           "rt_sae_delay": t_sae - t_wl if fired else np.inf,
           "rt_sae_from_wlin": t_sae - t_in if fired else np.inf,
           "rt_dv_sae": float(np.interp(t_sae, t, dv)) if fired else 0.0,
           "rt_rbl_at_sae": float(np.interp(t_sae, t, rbl)) if fired else np.nan,
           "rt_t_req": t_req - t_wl, "rt_t_guard": t_guard - t_in,
           "rt_ratio": (t_sae - t_wl) / (t_req - t_wl) if fired and np.isfinite(t_req) else 0.0,
           "rt_read_errors": float((not fired) or dout_end > DOUT_ZERO * vdd),
           "rt_dout_end": dout_end,
           "rt_sae_reset": reset - t_pre if np.isfinite(reset) else np.inf,
           "rt_chain": _first(m.crossing(t, ch, half, 1), t_in) - t_in,
           "rt_t_wlin": t_in}
    curves = {"t": t, "dv": dv, "wlin": wlin, "wl": wl, "sae": sae, "bl": bl, "blb": blb, "rbl": rbl,
              "dout": dout}
    return met, curves


def parse_sa_offset(d, seed, cond, var):
    p = Path(d) / f"so_{seed}"
    if not p.exists():
        raise SampleError(f"no output {p.name} (simulation aborted)")
    mm = re.search(r"sa_offset_result\s+(\S+)", p.read_text())
    if not mm:
        raise SampleError(f"{p.name}: no offset")
    off = float(mm.group(1))
    if abs(off) > OFFSET["span"] * (1 - 2 ** -OFFSET["iters"]) - 1e-9:
        raise SampleError(f"sa_offset: the decision does not flip inside +-{OFFSET['span']} V")
    return {"sa_offset": off}, {}


def _register():
    BENCHES["replica_read"] = ReplicaReadBench(
        "replica_read", "replica_read", parse_replica_read, version=3,
        description="Replica self-timing: one read of the real column, SAE from the drawn replica column",
        params={"tpre": TRAN["tpre"], "tw": TRAN["tw"], "tr": TRAN["tr"], "ts": 1.0})
    BENCHES["sa_offset"] = SaOffsetBench(
        "sa_offset", "sa_offset", parse_sa_offset, version=1,
        description="Input offset of the column sense amplifier (bisection)", params={"vid": 0.0, "vcm": 1.15})


_register()


# ----------------------------------------------------------------- fixed delay
def fixed_delay(df, rundir):
    """Columns fix_eq_dv / fix_guard_dv (the real differential when a fixed delay chain
    timed at tt 27 C 1.2 V would fire SAE) and fix_eq_t / fix_guard_t (its WLIN ->
    SAE), from each replica_read row's waveform (curves of ``rundir``); the chain's
    delay per row is rt_chain.  The reference is the nominal tt 27 C 1.2 V row."""
    from .datasheet import _curves
    df = df.copy()
    rr = df[(df.bench == "replica_read") & (df.status == "ok")]
    ref = rr[(rr.corner == "tt") & np.isclose(rr.temp, 27) & np.isclose(rr.vdd, 1.2) & (rr["sample"] == 0)]
    if ref.empty:
        raise RuntimeError("fixed_delay: no nominal tt 27 C 1.2 V replica_read row (the timing reference)")
    ref = ref.iloc[0]
    d = {"eq": float(ref.rt_sae_from_wlin), "guard": float(ref.rt_t_guard)}
    for k in d:
        df[f"fix_{k}_t"] = np.nan
        df[f"fix_{k}_dv"] = np.nan
    for i, r in rr.iterrows():
        c = _curves(rundir, r.job, r.seed).get("", {})
        if not c:
            continue
        for k, dd in d.items():
            tf = float(r.rt_t_wlin) + dd * float(r.rt_chain) / float(ref.rt_chain)
            df.loc[i, f"fix_{k}_t"] = tf - float(r.rt_t_wlin)
            df.loc[i, f"fix_{k}_dv"] = float(np.interp(tf, c["t"], c["dv"]))
    df.attrs["fixed_reference"] = dict(D_eq=d["eq"], D_guard=d["guard"], chain_tt=float(ref.rt_chain))
    return df


def sense_margin_rows(df):
    """bench 'sense_margin' rows: rt_sm_r0 / rt_sm_r1 of the paired MC samples (module doc)."""
    key = ["corner", "temp", "vdd", "sample"]
    rr = df[df.bench == "replica_read"]
    so = df[df.bench == "sa_offset"]
    if rr.empty or so.empty or "rt_dv_sae" not in rr or "sa_offset" not in so:
        so = so.assign(sa_offset=so.get("sa_offset", np.nan))
        rr = rr.assign(rt_dv_sae=rr.get("rt_dv_sae", np.nan))
    fixed = [c for c in ("fix_eq_dv", "fix_guard_dv") if c in rr]
    both = rr[key + ["view", "seed", "status", "rt_dv_sae"] + fixed].merge(
        so[key + ["status", "sa_offset"]].rename(columns={"status": "status_so"}), on=key)
    if both.empty:
        return pd.DataFrame()
    # a sample failed on either side is a failed sample of the pair (counted by the spec rows)
    ok = (both.status == "ok") & (both.status_so == "ok")
    both = both.assign(bench="sense_margin", set="sense_margin", status=np.where(ok, "ok", "error"),
                       reason=np.where(ok, "", "replica_read or sa_offset sample failed"),
                       rt_sm_r0=(both.rt_dv_sae + both.sa_offset).where(ok),
                       rt_sm_r1=(both.rt_dv_sae - both.sa_offset).where(ok))
    for c in fixed:     # the same margin had a fixed delay fired SAE (the datasheet's comparison)
        k = c[:-3]
        both[f"{k}_sm_r0"] = (both[c] + both.sa_offset).where(ok)
        both[f"{k}_sm_r1"] = (both[c] - both.sa_offset).where(ok)
    return both.drop(columns=["status_so"] + fixed)


# ----------------------------------------------------------------- studies
CORNERS = ("tt", "ss", "ff", "sf", "fs")
OPER = [(c, t, v) for c in CORNERS for t in (-40.0, 27.0, 125.0) for v in (1.08, 1.2, 1.32)]
GATE = [("tt", 27.0, 1.2), ("sf", -40.0, 1.08), ("fs", 125.0, 1.08), ("ss", -40.0, 1.08)]
# the Monte Carlo condition of the gate: the smallest differential at SAE over the
# operating range (ss -40 C 1.08 V) with a wide amplifier offset (77.7 mV sigma, 40 MC);
# replica_read and sa_offset run there with the same seeds (sense_margin rows)
MC_COND = ("ss", -40.0, 1.08)
MC_SIGNOFF = [("tt", 27.0, 1.2), ("ss", -40.0, 1.08), ("sf", -40.0, 1.08), ("fs", 125.0, 1.08),
              ("fs", 125.0, 1.32), ("ff", 125.0, 1.32)]
# the amplifier's offset: tt and the four skewed / extreme corners at both ends of T and VDD
OFFSET_CONDS = list(dict.fromkeys([("tt", 27.0, 1.2)] + [(c, t, v) for c in ("ss", "sf", "fs", "ff")
                                                          for t in (-40.0, 125.0) for v in (1.08, 1.32)]
                                  + MC_SIGNOFF))
LOWVDD = [(c, t, v) for c in ("tt", "ss", "sf", "fs", "ff") for t in (-40.0, 27.0) for v in (0.7, 0.8, 0.9, 1.0)]
MC = 40
SEED = 1
# the self-timed pattern in the gate: tt, the cell's two extremes and the slowest read (ss -40 C 1.08 V)
PATTERN_GATE = [("tt", 27.0, 1.2), ("sf", -40.0, 1.08), ("fs", 125.0, 1.08), ("ss", -40.0, 1.08)]

STUDIES = {
    # CI spec gate (short form)
    "gate": dict(read=[(GATE, 0), ([MC_COND], MC)], offset=[([MC_COND], MC)],
                 patterns=[("reduced", PATTERN_GATE)]),
    # make replica: the datasheet study
    "signoff": dict(read=[(OPER, 0), (LOWVDD, 0), (MC_SIGNOFF, MC)], offset=[(OFFSET_CONDS, MC)],
                    patterns=[("reduced", [(c, t, v) for c in CORNERS for t, v in ((-40.0, 1.08), (125.0, 1.32))]
                               + [("tt", 27.0, 1.2)]),
                              ("checkerboard", [("tt", 27.0, 1.2)]), ("march_c-", [("tt", 27.0, 1.2)])]),
}


def _tag(c, t, v):
    return f"{c}_{t:g}_{v:g}"


def _write_plan(path, name, sets):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(yaml.safe_dump({"name": name, "sets": sets}, sort_keys=False))
    return path


def study_plan(study, out):
    """The plan of a study's replica_read and sa_offset runs (low-VDD conditions with the
    cycle stretched by the word-line driver's delay ratio, nbl.delay_scale)."""
    from .nbl import delay_scale
    sets = []
    for kind, bench in (("read", "replica_read"), ("offset", "sa_offset")):
        for conds, mc in STUDIES[study][kind]:
            for c, t, v in conds:
                s = {"name": f"{bench}{'_mc' if mc else ''}_{_tag(c, t, v)}", "corners": [c], "temperatures": [t],
                     "vdd": [v], "benches": [bench], "mc": {"samples": mc, "seed": SEED}}
                ts = delay_scale(out / "delay", c, t, v) if bench == "replica_read" else 1.0
                if ts != 1.0:
                    s["params"] = {"ts": [round(ts, 3)]}
                sets.append(s)
    return _write_plan(out / "plan.yaml", f"replica-{study}", sets)


def run_study(study, out, workers=2, block=None, label="schematic", progress=False, patterns=True):
    """The study's benches (replica_read, sa_offset) and its self-timed patterns; writes
    out/results.csv (both tables concatenated, the fixed-delay columns added)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    blocks = {"replcol": block} if block else None
    df = characterize_blocks(study_plan(study, out), out / "bench", label, blocks, workers, progress)
    rundir = (out / "bench" / ("rundir.txt" if label == "schematic" else f"rundir_{label}.txt")).read_text().strip()
    if ((df.bench == "replica_read") & (df.corner == "tt") & (df["sample"] == 0)).any():
        df = fixed_delay(df, rundir)
        (out / "fixed_reference.json").write_text(json.dumps(df.attrs.get("fixed_reference", {}), indent=1))
    frames = [df, sense_margin_rows(df)]
    if patterns and STUDIES[study].get("patterns"):
        frames.append(run_patterns(STUDIES[study]["patterns"], out / "patterns", workers, label))
    res = pd.concat(frames, ignore_index=True)
    res.to_csv(out / "results.csv", index=False)
    return res


# ----------------------------------------------------------------- self-timed patterns
def rt_body(workdir, block=None, array=None):
    """The self-timed macro bench (benches/macro_pattern_rt.sch) as views.macrosim.macro_body
    gives it; ``block``: a SPICE file with .subckt replcol in place of the schematic's;
    ``array``: a SPICE file with .subckt array16x16 (the extracted array of make pex-array)."""
    from .characterize import substitute_block
    from .views import macrosim as MS
    text = MS.macro_body(workdir, "macro_pattern_rt.sch", array)
    return substitute_block(text, "replcol", block) if block else text


def rwlin_source(ops, vdd):
    """The read word-line clock: high with the word line (0.35-0.65 T) in every read cycle."""
    from . import pattern as P
    return P._pwl("VRWLIN", "rwlin", [op[0] == "r" for op in ops], vdd, 0.35, 0.65)


def rt_deck(ops, corner, temp, vdd, body, tag, cload=5e-15):
    """views.macrosim.deck with the read word-line clock in place of the SAE pulse, and the
    waveforms of SAE, the 16 bit-line pairs and the read rows' word lines."""
    from .views import macrosim as MS
    waves = ["v(xmac.sae)"] + [f"v(xmac.xmac.bl{c}) v(xmac.xmac.blb{c})" for c in range(MS.N)] + [
        f"v(xmac.xmac.xarr.wl{r})" for r in sorted({op[1] for op in ops if op[0] == "r"})]
    return MS.deck(ops, corner, temp, vdd, body, cload, f"self-timed pattern {tag}",
                   extra=[f"wrdata {tag}.wave " + " ".join(waves)], strobe=rwlin_source(ops, vdd))


def run_rt_pattern(name, ops, corner, temp, vdd, workdir, body, label="schematic", timeout=7200, reuse=False):
    """One self-timed pattern run: DOUT words vs the expected ones, and per read the
    word line -> SAE delay and the smallest bit-line differential (towards the
    expected bit) over the 16 columns when SAE rises."""
    from . import pattern as P
    from .views import macrosim as MS
    workdir = Path(workdir)
    tag = f"rt_{label}_{name}_{corner}_{float(temp):g}_{float(vdd):g}"
    vals, log, dt = MS.run_ngspice(rt_deck(ops, corner, temp, vdd, body, tag), workdir, tag, timeout, reuse=reuse)
    row = dict(bench="macro_pattern_rt", view=label, pattern=name, set=name, corner=corner, temp=float(temp),
               vdd=float(vdd), sample=0, seed=0, status="ok", reason="", seconds=dt)
    wave = workdir / f"{tag}.wave"
    if not vals or not wave.exists():
        row.update(status="error", reason=f"no measurements (simulation failed): {log.strip()[-300:]}")
        return row
    words = MS.read_words(ops, vals, vdd)
    bad = MS.bad_bits(ops, words)
    reads = [op for op in ops if op[0] == "r"]
    a = np.loadtxt(wave, ndmin=2)
    t = a[:, 0]
    col = {n: a[:, 2 * i + 1] for i, n in enumerate(
        ["sae"] + [f"{p}{c}" for c in range(P.N) for p in ("bl", "blb")]
        + [f"wl{r}" for r in sorted({op[1] for op in reads})])}
    dvs, dly = [], []
    for k, op in enumerate(ops):
        if op[0] != "r":
            continue
        t0 = (k + 0.3) * P.T
        t_sae = _first(m.crossing(t, col["sae"], vdd / 2, 1), t0, (k + 1) * P.T)
        t_wl = _first(m.crossing(t, col[f"wl{op[1]}"], vdd / 2, 1), t0, (k + 1) * P.T)
        if not np.isfinite(t_sae):
            dvs.append(0.0)
            dly.append(np.inf)
            continue
        dly.append(t_sae - t_wl)
        for c in range(P.N):
            sign = 1 if op[2] >> c & 1 else -1
            dvs.append(sign * float(np.interp(t_sae, t, col[f"bl{c}"] - col[f"blb{c}"])))
    row.update(rt_bad_bits=float(bad), rt_reads=len(reads), rt_min_dv=min(dvs) if dvs else np.nan,
               rt_max_sae_delay=max(dly) if dly else np.nan,
               words=";".join(f"{r}:{w}" for _, r, w in words))
    return row


def run_patterns(which, out, workers=2, label="schematic", block=None, array=None, reuse=False):
    """[(pattern name, [(corner, temp, vdd), ...]), ...] on the self-timed macro;
    writes out/patterns_<label>.csv."""
    from concurrent.futures import ThreadPoolExecutor

    from . import pattern as P
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    body = rt_body(out / "netlists", block, array)
    pats = {**P.patterns(), **P.reduced()}
    todo = [(n, c) for n, conds in which for c in conds]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        rows = list(ex.map(lambda a: run_rt_pattern(a[0], pats[a[0]], *a[1], out / "runs", body, label,
                                                    reuse=reuse), todo))
    df = pd.DataFrame(rows)
    df.to_csv(out / f"patterns_{label}.csv", index=False)
    return df


# ----------------------------------------------------------------- extracted view
RESIM_METRICS = [("rt_sae_delay", "WL -> SAE", 1e12, "ps"), ("rt_dv_sae", "differential at SAE", 1e3, "mV"),
                 ("rt_ratio", "SAE / requirement time", 1, ""), ("rt_rbl_at_sae", "RBL at SAE", 1e3, "mV"),
                 ("rt_sae_reset", "SAE reset", 1e12, "ps"), ("rt_read_errors", "read errors", 1, "")]


def resim(pex, out, report, workers=2):
    """replica_read at the gate's conditions with the schematic and the extracted replcol
    side by side -> report (Markdown)."""
    out = Path(out)
    plan = _write_plan(out / "plan.yaml", "replica-resim", [
        {"name": f"replica_read_{_tag(c, t, v)}", "corners": [c], "temperatures": [t], "vdd": [v],
         "benches": ["replica_read"], "mc": {"samples": 0, "seed": SEED}} for c, t, v in GATE])
    sch = characterize_blocks(plan, out, "schematic", None, workers)
    ext = characterize_blocks(plan, out, "extracted", {"replcol": pex}, workers)
    pats = [run_patterns([("reduced", PATTERN_GATE)], out / "patterns", workers, lab, blk)
            for lab, blk in (("schematic", None), ("extracted", pex))]
    rows = []
    for (c, t, v) in GATE:
        sel = lambda d: d[(d.corner == c) & np.isclose(d.temp, t) & np.isclose(d.vdd, v)]   # noqa: E731
        a, b = sel(sch), sel(ext)
        if a.empty or b.empty:
            continue
        a, b = a.iloc[0], b.iloc[0]
        for k, what, sc, u in RESIM_METRICS:
            rows.append(dict(condition=f"{c} {t:g} C {v:g} V", metric=f"{what} ({k})",
                             schematic=f"{a[k] * sc:.1f} {u}".strip(), extracted=f"{b[k] * sc:.1f} {u}".strip(),
                             delta=f"{(b[k] - a[k]) * sc:+.1f} {u}".strip()))
    from .datasheet import _md_table
    pt = pd.concat(pats, ignore_index=True)
    pt["min dV at SAE"] = (pt.rt_min_dv * 1e3).round(1).astype(str) + " mV"
    pt["max WL->SAE"] = (pt.rt_max_sae_delay * 1e12).round(1).astype(str) + " ps"
    L = ["# replcol: schematic vs extracted (kpex RC)", "",
         f"Produced by `make resim-replica` (bitcellmargins.replica resim) from `{pex}`: the replica_read bench "
         "(one read of a schematic 16-cell column, SAE from the replica column under test) and the reduced "
         "self-timed pattern on the macro, at the gate's conditions, nominal devices. The extracted replica column "
         "carries the wire capacitance of its own bit line and SAE output; the real column of the bench is the "
         "schematic one.", "",
         _md_table(pd.DataFrame(rows)), "", "Self-timed reduced pattern (macro sram16x16rt, DOUT):", "",
         _md_table(pt, ["view", "pattern", "corner", "temp", "vdd", "rt_bad_bits", "min dV at SAE", "max WL->SAE"]),
         ""]
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text("\n".join(L))
    return pd.concat([sch, ext], ignore_index=True)


# ----------------------------------------------------------------- extracted gate
PEX_GATE = [("tt", 27.0, 1.2), ("fs", 125.0, 1.08)]


def pex_gate(out, workers=2):
    """The CI check of the extracted replica column: a fresh kpex RC extraction of replcol
    (the generic physical step, into ``out``: the committed reports are not touched) and the
    reduced self-timed pattern on sram16x16rt with it at PEX_GATE -> out/results.csv."""
    from .physical import Tools, main_physical
    out = Path(out)
    kpex = ROOT / "build" / "pexvenv" / "bin" / "kpex"
    if not kpex.exists():
        raise RuntimeError(f"{kpex} missing: run `make install` (mk/pex.mk builds build/pexvenv)")
    rc = main_physical(str(ROOT / "cells/replica"), ["pex"], Tools(kpex=str(kpex)), build=out / "phys",
                       reports=out / "reports")
    net = out / "phys" / "pex" / "replcol_extracted.spice"
    if rc != 0 or not net.exists():
        raise RuntimeError(f"replcol extraction failed (exit {rc}); see {out / 'reports'}")
    df = run_patterns([("reduced", PEX_GATE)], out / "patterns", workers, "extracted", block=net)
    df.to_csv(out / "results.csv", index=False)
    return df


PEX_MACRO = [("tt", 27.0, 1.2), ("sf", -40.0, 1.08), ("fs", 125.0, 1.08)]


def pex_macro(out, report, workers=2, array=ROOT / "build/array16x16/pex/array16x16_extracted.spice",
              block=ROOT / "build/replica/pex/replcol_extracted.spice"):
    """The reduced pattern on the whole extracted read path: the extracted 16x16 array (make
    pex-array) with the extracted replica column (self-timed, sram16x16rt) and, for comparison,
    with the fixed SAE strobe of the hand-over macro (sram16x16, SAE 0.55-0.90 T: the Liberty's
    timing) -> report (Markdown).  ~12 min per run (KLU)."""
    from concurrent.futures import ThreadPoolExecutor

    from . import pattern as P
    from .datasheet import _md_table
    from .views import macrosim as MS
    out = Path(out)
    for f, how in ((array, "make pex-array"), (block, "make pex-replica")):
        if not Path(f).exists():
            raise RuntimeError(f"{f} missing: run {how}")
    ops = P.reduced()["reduced"]
    rt = run_patterns([("reduced", PEX_MACRO)], out / "selftimed", workers, "extracted", block=block, array=array,
                      reuse=True)
    body = MS.macro_body(out / "fixed" / "netlists", array=array)

    def fixed(c):
        t0 = time.time()
        vals, log, _ = MS.run_ngspice(MS.deck(ops, *c, body, title="fixed strobe, extracted array"),
                                      out / "fixed" / "runs", f"fixed_{_tag(*c)}", 7200, reuse=True)
        words = MS.read_words(ops, vals, c[2])
        return dict(corner=c[0], temp=c[1], vdd=c[2], bad=MS.bad_bits(ops, words) if vals else np.nan,
                    seconds=time.time() - t0,
                    words=";".join(f"{r}:{w}" for _, r, w in words))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        fx = pd.DataFrame(list(ex.map(fixed, PEX_MACRO)))
    rows = []
    for (_, a), (_, b) in zip(rt.iterrows(), fx.iterrows()):
        rows.append({"condition": f"{a.corner} {a.temp:g} C {a.vdd:g} V",
                     "self-timed (replica): wrong bits": int(a.rt_bad_bits) if a.status == "ok" else "run failed",
                     "WL -> SAE (worst read)": f"{a.rt_max_sae_delay * 1e12:.0f} ps",
                     "dV at SAE (worst column)": f"{a.rt_min_dv * 1e3:.0f} mV",
                     "fixed strobe (SAE at 0.55 T): wrong bits": b.bad, "words (self-timed)": a.words,
                     "words (fixed)": b.words})
    L = ["# The whole read path extracted: self-timed vs fixed strobe", "",
         "Produced by `make replica-pex-macro` (bitcellmargins.replica pex-macro): the reduced pattern (3 rows "
         "written, read back; 1 ns cycle, DOUT sampled at 0.98 T into 5 fF) on the macro with the extracted 16x16 "
         "array (`make pex-array`: kpex RC, flattened) and the schematic sense amplifiers; self-timed: the extracted "
         "replica column (`make pex-replica`) fires SAE; fixed: SAE from the stimulus at 0.55-0.90 T, the timing the "
         "Liberty views characterise. Expected words of the reads: 1010101010101010, 0101010111111111, "
         "0000000000000000.", "", _md_table(pd.DataFrame(rows)), ""]
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    atomic_write_text(report, "\n".join(L))
    return rt, fx


# ----------------------------------------------------------------- design sweep
SWEEP_CAP = (0.0, 1.0, 2.0, 3.0, 4.0)    # MCR width (um, L as drawn); 3.0 is the drawn block
SWEEP_NOM = [("ss", -40.0, 1.08), ("sf", 125.0, 1.08), ("tt", 27.0, 1.2), ("ff", 125.0, 1.32)]


def variant_netlist(workdir, cap_w):
    """replcol's netlist with the RBL capacitor MCR at width ``cap_w`` (0: removed)."""
    from .netlist import xschem_netlist
    workdir = Path(workdir)
    text = xschem_netlist(ROOT / "cells/replica/replcol.sch", workdir / "nl").read_text()
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.M)
    pat = r"^(XMCR\s.*\bw=)[0-9.]+u(.*)$"
    if not re.search(pat, text, flags=re.M):
        raise RuntimeError("replcol has no MCR")
    text = (re.sub(r"^XMCR\s.*\n", "", text, flags=re.M) if cap_w == 0
            else re.sub(pat, rf"\g<1>{cap_w:g}u\2", text, flags=re.M))
    f = workdir / f"replcol_mcr{cap_w:g}.spice"
    f.write_text(text)
    return f


def sweep(out, report, workers=2):
    """The RBL load (MCR width) against the sense margin: per width the nominal worst
    differential and WL -> SAE over SWEEP_NOM, and at MC_COND 40 MC of replica_read
    paired with 40 MC of sa_offset (the margin's mu/sigma) -> report (Markdown)."""
    from .datasheet import _md_table
    from .statistics import summarize
    out = Path(out)
    sets = [{"name": f"nom_{_tag(c, t, v)}", "corners": [c], "temperatures": [t], "vdd": [v],
             "benches": ["replica_read"]} for c, t, v in SWEEP_NOM]
    c, t, v = MC_COND
    sets.append({"name": "mc", "corners": [c], "temperatures": [t], "vdd": [v], "benches": ["replica_read"],
                 "mc": {"samples": MC, "seed": SEED}})
    plan = _write_plan(out / "plan.yaml", "replica-sweep", sets)
    oplan = _write_plan(out / "plan_offset.yaml", "replica-sweep-offset", [
        {"name": "mc", "corners": [c], "temperatures": [t], "vdd": [v], "benches": ["sa_offset"],
         "mc": {"samples": MC, "seed": SEED}}])
    off = characterize_blocks(oplan, out / "offset", "schematic", None, workers)
    rows = []
    for w in SWEEP_CAP:
        df = characterize_blocks(plan, out / f"mcr{w:g}", "schematic", {"replcol": variant_netlist(out, w)}, workers)
        nom = df[(df["sample"] == 0) & (df.status == "ok")]
        sm = sense_margin_rows(pd.concat([df[df.set == "mc"], off], ignore_index=True))
        st = summarize(pd.concat([df[df.set == "mc"], sm], ignore_index=True), ["rt_dv_sae", "rt_sm_r0", "rt_sm_r1"])
        get = lambda k, col: float(st.loc[st.metric == k, col].iloc[0]) if (st.metric == k).any() else np.nan  # noqa: E731
        w_ = nom.loc[nom.rt_dv_sae.idxmin()] if len(nom) else None
        rows.append({"MCR W (um)": f"{w:g}" + (" (drawn)" if w == 3.0 else ""),
                     "nominal worst dV at SAE": f"{w_.rt_dv_sae * 1e3:.0f} mV ({w_.corner} {w_.temp:g} C {w_.vdd:g} V)"
                     if w_ is not None else "-",
                     "max WL->SAE": f"{nom.rt_sae_delay.max() * 1e12:.0f} ps",
                     "max SAE reset": f"{nom.rt_sae_reset.max() * 1e12:.0f} ps",
                     f"dV at SAE mu / sigma ({c} {t:g} C {v:g} V, 40 MC)":
                         f"{get('rt_dv_sae', 'mu') * 1e3:.0f} / {get('rt_dv_sae', 'sigma') * 1e3:.1f} mV",
                     "margin mu/sigma (read 0 / read 1)":
                         f"{get('rt_sm_r0', 'mu_over_sigma'):.2f} / {get('rt_sm_r1', 'mu_over_sigma'):.2f}",
                     "failed samples": int((df.status != "ok").sum())})
    so = off[(off["sample"] > 0) & (off.status == "ok")].sa_offset
    L = ["# replcol design sweep: the replica bit line's load (MCR)", "",
         f"Produced by `make replica-sweep` (bitcellmargins.replica sweep): the drawn replcol with its RBL capacitor "
         f"MCR (NMOS, gate on RBL, L 1.2 um) at the widths below, in replica_read at {len(SWEEP_NOM)} conditions "
         f"(nominal devices) and with 40 MC samples at {c} {t:g} C {v:g} V paired with 40 MC samples of the "
         f"colsense offset there (mu {so.mean() * 1e3:.1f} mV, sigma {so.std() * 1e3:.1f} mV). Requirement: margin "
         f"mu/sigma >= 7.5 (spec sense_margin_mu_sigma_*), nominal differential >= {REQ * 1e3:.0f} mV, WL -> SAE "
         "<= 300 ps, SAE reset <= 250 ps. Without the load the replica fires while the read bit line is still "
         "falling fast, and the read cell's current mismatch moves the differential as much as the amplifier's "
         "offset; loaded, SAE waits until the bit line is nearly discharged, where the weak cells have caught up.",
         "", _md_table(pd.DataFrame(rows)), ""]
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    atomic_write_text(report, "\n".join(L))
    return pd.DataFrame(rows)


def main(argv=None):
    """One sub-command per study; each takes its own paths (``opts``: option -> default)."""
    import argparse
    from . import replica_report as RR
    cmds = {   # name: (help, {option: default}, run(args) -> message)
        "run": ("run a study (replica_read, sa_offset, self-timed patterns)",
                {"--study": "gate", "--out": "build/replica", "--workers": 2, "--block": None, "--label": "schematic"},
                lambda a: (lambda df: f"{len(df)} rows, {int((df.status != 'ok').sum())} failed -> "
                                      f"{Path(a.out) / 'results.csv'}")(
                    run_study(a.study, a.out, a.workers, a.block, a.label))),
        "resim": ("schematic vs extracted replcol",
                  {"--pex": "build/replica/pex/replcol_extracted.spice", "--out": "build/replica/resim",
                   "--report": "cells/replica/reports/resim.md", "--workers": 2},
                  lambda a: f"{len(resim(a.pex, a.out, a.report, a.workers))} rows -> {a.report}"),
        "report": ("cells/replica/datasheet.md from the signoff study",
                   {"--results": "build/replica/signoff/results.csv", "--out": "cells/replica/datasheet.md",
                    "--spec": "cells/replica/spec.yaml"},
                   lambda a: f"datasheet -> {RR.write_datasheet(a.results, a.spec, a.out)}"),
        "pex-gate": ("extract replcol and run the self-timed pattern with it (CI)",
                     {"--out": "build/gate/replica/pex", "--workers": 2},
                     lambda a: pex_gate(a.out, a.workers)[["corner", "temp", "vdd", "status", "rt_bad_bits",
                                                           "rt_max_sae_delay"]].to_string()),
        "pex-macro": ("the reduced pattern on the extracted array: replica vs fixed strobe",
                      {"--out": "build/replica/pexmacro", "--report": "cells/replica/reports/pex_macro.md",
                       "--workers": 3},
                      lambda a: (pex_macro(a.out, a.report, a.workers), f"-> {a.report}")[1]),
        "sweep": ("design sweep of the RBL load (MCR width) -> reports/design_sweep.md",
                  {"--out": "build/replica/sweep", "--report": "cells/replica/reports/design_sweep.md",
                   "--workers": 2},
                  lambda a: sweep(a.out, a.report, a.workers).to_string()),
        "array-section": ("the read-timing / write-Vmin section of the array datasheet",
                          {"--results": "build/replica/signoff/results.csv", "--nbl": "cells/nbl/datasheet.md",
                           "--out": "cells/array16x16/datasheet.md"},
                          lambda a: f"section -> {RR.write_array_section(a.out, a.results, a.nbl)}"),
    }
    ap = argparse.ArgumentParser(prog="python -m bitcellmargins.replica", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, (hlp, opts, _) in cmds.items():
        p = sub.add_parser(name, help=hlp)
        for o, dflt in opts.items():
            p.add_argument(o, default=dflt, type=type(dflt) if dflt is not None else str,
                           **({"choices": sorted(STUDIES)} if o == "--study" else {}))
    a = ap.parse_args(argv)
    t0 = time.time()
    print(f"{cmds[a.cmd][2](a)} ({time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
