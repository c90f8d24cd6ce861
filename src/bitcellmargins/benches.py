"""The DC benches: xschem schematic, ngspice control snippet, variants, metrics.

Each bench is ``benches/<name>.sch`` (drawn around the cell symbol) plus an
ngspice control snippet ``benches/<ctl>.ctl`` holding the analyses of one
sample.  A *variant* is one deck (e.g. the stored state set by ``.nodeset``);
the metrics of a sample combine its variants (worst case reported).
``parse`` turns the files one sample wrote into (metrics, curves).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from . import metrics as m

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "benches"


class SampleError(RuntimeError):
    """A sample whose simulation did not produce a usable result."""


def read_wrdata(path):
    """Columns of an ngspice ``wrdata`` file: (x, [y1, y2, ...])."""
    p = Path(path)
    if not p.exists():
        raise SampleError(f"no output {p.name} (simulation aborted or did not converge)")
    a = np.loadtxt(p, ndmin=2)
    if a.size == 0:
        raise SampleError(f"empty output {p.name}")
    return a[:, 0], [a[:, k] for k in range(1, a.shape[1], 2)]


def _full_sweep(x, start, stop, what):
    if abs(x[0] - start) > 1e-6 or abs(x[-1] - stop) > 1e-6 * max(1, abs(stop)) + 1e-6:
        raise SampleError(f"{what}: sweep stopped at {x[-1]:.4g} V of {start:.4g}..{stop:.4g} V "
                          "(did not converge)")


def _butterfly(d, seed, vdd, prefix=""):
    x1, (qb_of_q,) = read_wrdata(d / f"{prefix}fq_{seed}")
    x2, (q_of_qb,) = read_wrdata(d / f"{prefix}fqb_{seed}")
    _full_sweep(x1, 0, vdd, prefix + "fq")
    _full_sweep(x2, 0, vdd, prefix + "fqb")
    if len(x1) != len(x2):
        raise SampleError("butterfly sweeps of different length")
    return x1, q_of_qb, qb_of_q


FINE_STEP = 0.001   # V: butterflies swept coarser are interpolated (PCHIP) to this grid


def squares(v, a, b):
    """Lobe squares of a butterfly sampled on the sweep grid ``v``.  A grid
    coarser than FINE_STEP is first interpolated to it with monotone cubic
    (PCHIP) curves: on 1 mV reference sweeps subsampled to 10 mV this is within
    0.03 mV of the 1 mV result where straight lines between points are 0.35 mV
    off (at 20 mV: 0.33 mV vs 1.4 mV; tools/bench_runner.py checks it per run)."""
    step = (v[-1] - v[0]) / max(len(v) - 1, 1)
    if step > FINE_STEP * 1.001 and len(v) >= 3:
        from scipy.interpolate import PchipInterpolator
        k = int(np.ceil(step / FINE_STEP))
        f = np.linspace(v[0], v[-1], (len(v) - 1) * k + 1)
        v, a, b = f, PchipInterpolator(v, a)(f), PchipInterpolator(v, b)(f)
    return m.butterfly_squares(v, a, b)


def parse_hold(d, seed, cond, var):
    v, a, b = _butterfly(d, seed, cond["vdd"])
    s1, s2 = squares(v, a, b)
    return {"hold_snm": min(s1, s2), "hold_snm_q1": s1, "hold_snm_q0": s2}, {"vin": v, "q": a, "qb": b}


def parse_read(d, seed, cond, var):
    vdd = cond["vdd"]
    v, a, b = _butterfly(d, seed, vdd)
    s1, s2 = squares(v, a, b)
    return ({"read_snm": min(s1, s2), "read_snm_q1": s1, "read_snm_q0": s2,
             # read-0 level: node voltage of a side holding 0 with the other at VDD
             "vread0_l": float(a[-1]), "vread0_r": float(b[-1]),
             "vtrip_l": m.trip_voltage(v, a), "vtrip_r": m.trip_voltage(v, b)},
            {"vin": v, "q": a, "qb": b})


def parse_write(d, seed, cond, var):
    vdd = cond["vdd"]
    v, a0, b0 = _butterfly(d, seed, vdd, "w0")
    _, a1, b1 = _butterfly(d, seed, vdd, "w1")
    w0 = -squares(v, a0, b0)[0]   # writing 0 into Q removes the Q=1 lobe
    w1 = -squares(v, a1, b1)[1]   # writing 0 into QB removes the Q=0 lobe
    return ({"wnm": min(w0, w1), "wnm_w0q": w0, "wnm_w0qb": w1,
             "vwrite0_l": float(a0[0]), "vwrite0_r": float(b1[0])},
            {"vin": v, "q_w0": a0, "qb_w0": b0, "q_w1": a1, "qb_w1": b1})


def parse_ncurve(d, seed, cond, var):
    x, (ibr,) = read_wrdata(d / f"n_{seed}")
    _full_sweep(x, 0, cond["vdd"], "ncurve")
    i = -ibr  # current delivered into node Q
    r = m.ncurve_metrics(x, i)
    return ({k: r[k] for k in ("svnm", "sinm", "wtv", "wti")}, {"v": x, "i": i})


def _sweep_flip(d, tag, seed, start, stop, what):
    x, (i, q, qb) = read_wrdata(d / f"{tag}_{seed}")
    _full_sweep(x, start, stop, what)
    return x, i, q, qb


def parse_blsweep(d, seed, cond, var):
    vdd = cond["vdd"]
    x, i, q, qb = _sweep_flip(d, "bl", seed, vdd, BL_MIN, "blsweep")
    wm = m.step_collapse(x, i)
    # no collapse down to BL_MIN: the cell cannot be written, margin below BL_MIN
    return ({"blsweep_wm": wm if np.isfinite(wm) else BL_MIN,
             "blsweep_flip": m.first_flip(x, q, qb)}, {"vbl": x, "i": i, "q": q, "qb": qb})


def parse_wlsweep(d, seed, cond, var):
    vdd = cond["vdd"]
    x, i, q, qb = _sweep_flip(d, "wl", seed, 0, WL_MAX * vdd, "wlsweep")
    f = m.first_flip(x, q, qb)
    wm = vdd - f if np.isfinite(f) else vdd - WL_MAX * vdd
    return {"wlsweep_wm": wm}, {"vwl": x, "i": i, "q": q, "qb": qb}


def parse_vcell(d, seed, cond, var):
    vdd = cond["vdd"]
    x, i, q, qb = _sweep_flip(d, "vc", seed, vdd, 0, "vcell")
    # the stored state (variant q0: Q = 0, q1: Q = 1) already lost at VCELL = VDD:
    # the cell is read-unstable at the full supply, no margin (never the best value)
    held = (q - qb) * (1 if var == "q1" else -1) > VCELL_LOST
    if not held[0]:
        return {"vcell_rm": 0.0}, {"vcell": x, "i": i, "q": q, "qb": qb}
    up = m.step_collapse(x, i)
    if not np.isfinite(up):
        # no single-step collapse (at a low supply or a cold slow-NMOS corner the
        # current fades): the upset is where the stored nodes cross, else where
        # the current falls over a few steps.  A crossing counts only above the
        # point where the nodes met (within 1 mV: the DC solution landed on the
        # metastable point and stays there; below it their difference only
        # wobbles around 0, no upset)
        met = m.separation_collapse(x, q, qb)
        before = x > met if np.isfinite(met) else np.ones(len(x), bool)
        up = m.first_flip(x[before], q[before], qb[before]) if before.sum() > 1 else np.nan
    if not np.isfinite(up):
        up = m.step_collapse(x, i, window=VCELL_WINDOW)
    if not np.isfinite(up) and not held.all():
        # the nodes meet (or come close) without crossing (a symmetric cell ends
        # metastable): the state is lost at the first point where they are
        # closer than VCELL_LOST
        up = float(x[np.argmin(held)])
    # no upset down to VCELL = 0 with the state held throughout: the whole supply
    rm = vdd - up if np.isfinite(up) else vdd
    return ({"vcell_rm": rm},
            {"vcell": x, "i": i, "q": q, "qb": qb})


def parse_retention(d, seed, cond, var):
    x1, (b,) = read_wrdata(d / f"rfq_{seed}")
    x2, (a,) = read_wrdata(d / f"rfqb_{seed}")
    r = cond["retention"]
    cut1 = np.nonzero(np.diff(x1) < 0)[0] + 1
    cut2 = np.nonzero(np.diff(x2) < 0)[0] + 1
    vr, snm = [], []
    for k, (xa, aa, xb, bb) in enumerate(zip(np.split(x1, cut1), np.split(b, cut1), np.split(x2, cut2),
                                              np.split(a, cut2))):
        n = min(len(xa), len(xb))
        # the supply of block k is the grid point vdd_start - k * resolution (the .ctl
        # loop), not the last point of its butterfly sweep: ngspice ends the 0..V
        # sweep one step short when V/npts rounds up (0.1388 V for the 0.14 V point)
        vr.append(round(r["vdd_start"] - k * r["resolution"], 9))
        try:
            snm.append(m.snm(xa[:n], aa[:n], bb[:n]))
        except ValueError:      # both curves on one side of the diagonal: one state only (no lobe)
            snm.append(0.0)
    vr, snm = np.array(vr), np.array(snm)
    expected = int(round((r["vdd_start"] - r["vdd_stop"]) / r["resolution"])) + 1
    if len(vr) != expected:
        raise SampleError(f"retention: {len(vr)} of {expected} supply points simulated")
    return ({"drv": m.retention_voltage(vr, snm, r["resolution"]),
             "hold_snm_at_vstop": float(snm[np.argmin(vr)])}, {"vcell": vr, "hold_snm": snm})


def parse_leakage(d, seed, cond, var):
    x, (ivdd, ibl, iblb, q) = read_wrdata(d / f"lk_{seed}")
    lv, lb, lbb = -float(ivdd[0]), -float(ibl[0]), -float(iblb[0])
    return {"leak_vdd": lv, "leak_bl": lb + lbb, "leak_total": lv + lb + lbb}, {}


def write_window(t, wl, vdd, tr=None):
    """Word-line rise and fall at VDD/2 of a transient write.  The window ends
    when the word line falls; a word line that never reaches VDD/2 delivers no
    window (rise NaN): judged at the fall of its driver's input."""
    rise = m.crossing(t, wl, vdd / 2, direction=1)
    fall = m.crossing(t, wl, vdd / 2, direction=-1)
    tr = TRAN if tr is None else tr
    t_r = float(rise[0]) if len(rise) else np.nan
    t_f = float(fall[fall > t_r][0]) if len(rise) and np.any(fall > t_r) else tr["tpre"] + 1e-10 + tr["tw"]
    return t_r, t_f


def parse_tran_write(d, seed, cond, var):
    vdd = cond["vdd"]
    x, (qb_of_q,) = read_wrdata(d / f"trip_{seed}")
    _full_sweep(x, 0, vdd, "trip")
    vtrip = m.trip_voltage(x, qb_of_q)
    t, (bl, blb, wl, q, qb) = read_wrdata(d / f"tw_{seed}")
    tr = {**TRAN, **cond.get("tran", {})}
    tstop = tr["tpre"] + tr["tw"] + 0.6e-9
    if t[-1] < tstop * (1 - 1e-6):
        raise SampleError(f"tran_write: transient stopped at {t[-1]:.3g} s of {tstop:.3g} s")
    t_r, t_f = write_window(t, wl, vdd, tr)
    vbl_end = float(np.interp(t_f, t, bl))
    flip = m.crossing(t, q - qb, 0.0, direction=-1)
    written = bool(q[-1] < qb[-1])
    # the write must have flipped the cell by the end of its window: a cell still
    # holding its old value when the word line falls failed, whatever the bit line
    # did; its margin is minus the node separation left, V(Q) - V(QB) at the fall
    in_window = len(flip) > 0 and flip[0] <= t_f
    margin = vtrip - vbl_end if in_window else -float(np.interp(t_f, t, q - qb))
    if not in_window:
        margin = min(margin, -1e-3)     # a node separation of ~0 is a failure too
    return ({"tw_margin": margin, "tw_vtrip": vtrip, "tw_vbl_end": vbl_end,
             "tw_window": t_f - t_r if np.isfinite(t_r) else 0.0,
             "tw_time_to_flip": float(flip[0]) - t_r if len(flip) and np.isfinite(t_r) else np.nan,
             "tw_written": float(written)},
            {"t": t, "bl": bl, "blb": blb, "wl": wl, "q": q, "qb": qb})


BL_MIN = -0.3     # V, lowest bit-line voltage of the BL sweep
VCELL_WINDOW = 4  # steps (20 mV): the collapse window when no single step shows it
VCELL_LOST = 0.05  # V: stored nodes closer than this hold no value (the supply benches' upset criterion)
WL_MAX = 1.5      # x VDD, highest word-line voltage of the WL sweep


@dataclass(frozen=True)
class Bench:
    name: str
    ctl: str
    parse: Callable
    variants: dict = field(default_factory=lambda: {"": {}})
    combine: dict = field(default_factory=dict)  # metric -> "min" | "max" over variants
    vdd_independent: bool = False
    description: str = ""
    params: dict = field(default_factory=dict)   # extra .param of the deck (timing)
    version: int = 1   # of the parser: part of the cache key, bumped when the metric changes

    @property
    def sch(self) -> Path:
        return BENCH_DIR / f"{self.name}.sch"

    def control(self, out, vdd, plan, var_params):
        tran = {**TRAN, **getattr(plan, "tran", {})}
        p = dict(out=out, vdd=f"{vdd:.6g}", step=f"{plan.dc_step:.6g}", blmin=BL_MIN,
                 wlmax=f"{WL_MAX * vdd:.6g}", q0=var_params.get("q0", 0),
                 vstart=plan.retention["vdd_start"], vstop=plan.retention["vdd_stop"],
                 res=plan.retention["resolution"], npts=int(round(0.6 / plan.dc_step)),
                 vhalf=f"{vdd / 2:.6g}", vblhi=f"{var_params.get('vbl', vdd):.6g}", tstep=tran["tstep"],
                 tstop=f"{tran['tpre'] + tran['tw'] + 0.6e-9:.6g}")
        return (BENCH_DIR / f"{self.ctl}.ctl").read_text().format(**p)


STATES = {"q0": {"q0": 0.0}, "q1": {"q0": "vdd"}}
# timing of the transient write: precharge until tpre, word line for tw
# (the write window, from cells/periphery/hand_analysis.md), edges tr
TRAN = {"tpre": 0.5e-9, "tw": 0.3e-9, "tr": 20e-12, "tstep": 2e-12}
BENCHES = {b.name: b for b in [
    Bench("hold_butterfly", "butterfly", parse_hold, version=3, description="Hold butterfly and hold SNM"),
    Bench("read_butterfly", "butterfly", parse_read, version=3, description="Read butterfly and read SNM"),
    Bench("write_butterfly", "write_butterfly", parse_write, version=3,
          description="Write butterflies (both sides) and WNM"),
    Bench("ncurve", "ncurve", parse_ncurve, description="N-curve: SVNM, SINM, WTV, WTI"),
    Bench("blsweep_wm", "blsweep_wm", parse_blsweep, STATES,
          {"blsweep_wm": "min", "blsweep_flip": "min"}, description="BL-sweep write margin"),
    Bench("wlsweep_wm", "wlsweep_wm", parse_wlsweep, STATES, {"wlsweep_wm": "min"},
          description="WL-sweep write margin"),
    Bench("vcell_rm", "vcell_rm", parse_vcell, STATES, {"vcell_rm": "min"}, version=6,
          description="VCELL-sweep read margin"),
    Bench("retention", "retention", parse_retention, vdd_independent=True, version=3,
          description="Hold SNM vs supply and data retention voltage"),
    Bench("leakage", "leakage", parse_leakage, STATES,
          {"leak_vdd": "max", "leak_bl": "max", "leak_total": "max"}, description="Hold leakage"),
    Bench("tran_write", "tran_write", parse_tran_write,
          description="Transient write: driver + 16-cell bit line, margin = Vtrip - V(BL) at window end "
          "(minus the node separation left when the cell has not flipped by then)",
          params={k: TRAN[k] for k in ("tpre", "tw", "tr")}, version=2),
]}


# the supply-rejection benches (issue 5) share the framework; the module adds
# them to BENCHES itself (whichever of the two modules is imported first)
from . import supply as _supply  # noqa: E402,F401
from . import assistbench as _assistbench  # noqa: E402,F401  (issue 10: benches of the drawn assist blocks)
from . import worstcase as _worstcase  # noqa: E402,F401  (issue 10: handbook per-device worst case)
