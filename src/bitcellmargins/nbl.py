"""Negative-bit-line (NBL) write assist: benches, level extraction, studies, datasheet.

The drawn block is ``cells/nbl/colnbl`` (xschem, ``tools/draw_nbl.py``): the
column periphery whose write-driver stacks end on NBLN, a footer to VSS, a
WE delay chain and a PMOS boost capacitor (see the drawing script).

Benches (registered in ``benches.BENCHES`` on import):

* ``tran_nbl`` / ``tran_nbl32`` / ``tran_nbl64``: transient write through the
  drawn colnbl on a column of 16 / 32 / 64 cells with the drawn word-line
  driver and the drawn raised-VGND block on the cell ground
  (``benches/tran_nbl*.sch``); ``tran_nbl_off`` (NBL enable held low: no
  assist) and ``tran_nbl_vgnd`` (raised-VGND assist from the drawn block,
  WA = WE) on the same 16-cell bench.  Plan parameters: ``ts`` (time scale of
  the cycle, ``delay_scale``) and ``nblon`` (0 = the enable stuck off).
  Metrics: the transient-write figures of ``tran_write`` (``tw_*``, same
  definitions) and ``nbl_min`` (lowest V(BL) inside the word-line window),
  ``nbl_t`` (its time after the word-line rise), ``nbl_dc`` (mean V(BL) over the
  100 ps from that minimum: the level handed to the DC benches), ``nbl_end``
  (V(BL) when the word line falls), ``bl_min_all`` (lowest V(BL) of the whole
  cycle), ``vg_access_max`` (largest V(WL) - V(BL): gate-to-drain voltage of
  the accessed cell's pass gate), ``unsel_sep_min`` (smallest stored-node
  separation of the unaccessed cells, all holding Q=1 on the negative bit
  line) and ``unsel_flipped``.
* ``write_butterfly_nbl`` / ``wlsweep_wm_nbl``: the DC write butterflies and
  the WL sweep with the 0-side bit line at the plan parameter ``vnbl``
  instead of 0 V; ``hold_butterfly_nbl``: the hold butterfly (WL off) with BL
  at ``vnbl`` and BLB at VDD (an unaccessed cell on the negative bit line).
  The BL-sweep margin with NBL is ``blsweep_wm - vnbl`` (the sweep's flip
  voltage measured against the level the driver delivers).

Every DC figure "with NBL" uses the level the drawn block gave at that corner,
temperature and VDD (``nbl_dc`` of the nominal ``tran_nbl`` run); every
"with VGND" figure the DC level of the drawn vgndassist block
(``assist.block_levels``), as the assist benches on this branch do.
"""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
import yaml

from . import metrics as m
from .benches import BENCH_DIR, BENCHES, ROOT, Bench, SampleError, read_wrdata
from .characterize import characterize_blocks, substitute_block  # noqa: F401  (substitute_block: tests)

# write cycle of the NBL benches (x ts): precharge released at tpre, WE at tpre+50 ps,
# WLIN at tpre+100 ps for tw (the array's 300 ps window), NBLEN from WE to WLIN fall + 75 ps
TRAN = {"tpre": 0.5e-9, "tw": 0.3e-9, "tr": 20e-12, "tstep": 2e-12, "tail": 0.6e-9}
HOLD_WINDOW = 100e-12   # s (x ts): averaging window of nbl_dc after the minimum
NCELLS = {"tran_nbl": 16, "tran_nbl_off": 16, "tran_nbl_vgnd": 16, "tran_nbl32": 32, "tran_nbl64": 64,
          "tran_nbl_stress": 16}
MODES = {"tran_nbl": (1, 0), "tran_nbl_off": (0, 0), "tran_nbl_vgnd": (0, 1),
         "tran_nbl32": (1, 0), "tran_nbl64": (1, 0), "tran_nbl_stress": (1, 0)}
# the kit's thin-oxide (sg13_lv) MOS limits, SG13G2 process specification rev 1.2,
# sections 2.1/2.2 (libs.doc/doc/SG13G2_os_process_spec.pdf): VGS <= 1.65 V at 125 C,
# BVDSS >= 2.0 V (NMOS, 10 x 0.13 um), n+/p-well junction breakdown 12 V
LV_VGS_MAX = 1.65
LV_BVDSS_MIN = 2.0
# forward bias of the n+ bit-line junctions to the substrate kept below this (V):
# 0.1 V under the ~0.4 V at which an n+/p junction conducts at 125 C
JUNCTION_FWD_MAX = 0.30

CTL = """* NBL transient write: one sample (format fields filled by bitcellmargins.nbl)
tran {tstep} {tstop}
wrdata {out}/tu_$&s {seps}
linearize v(bl) v(blb) v(wl0) v(x1.q) v(x1.qb) v(vgndc)
wrdata {out}/tn_$&s v(bl) v(blb) v(wl0) v(x1.q) v(x1.qb) v(vgndc)
alter vwlin dc = {vdd}
alter vpchb dc = 0
alter vwe dc = 0
alter rq = 1
dc vq 0 {vdd} {step}
wrdata {out}/tt_$&s v(x1.qb)
"""


STRESS_CTL = """wrdata {out}/tx_$&s v(xcp.nbln) v(xcp.kick) v(we) v(pchb) v(bl) v(wl0)
"""


@dataclass(frozen=True)
class NblTranBench(Bench):
    sch_name: str = "tran_nbl"
    ncell: int = 16
    stress: bool = False      # also the internal nodes of the schematic colnbl (device voltages)

    @property
    def sch(self):
        return BENCH_DIR / f"{self.sch_name}.sch"

    def control(self, out, vdd, plan, var_params):
        ts = float(var_params.get("ts", 1.0))
        seps = " ".join(f"v(xo{k}.q)-v(xo{k}.qb)" for k in range(1, self.ncell))
        text = CTL.format(out=out, vdd=f"{vdd:.6g}", step=f"{plan.dc_step:.6g}", seps=seps,
                          tstep=f"{TRAN['tstep'] * ts:.6g}", tstop=f"{tstop(ts):.6g}")
        if self.stress:
            text = text.replace("linearize", STRESS_CTL.format(out=out) + "linearize", 1)
        return text


def tstop(ts=1.0):
    return ts * (TRAN["tpre"] + TRAN["tw"] + TRAN["tail"])


def parse_tran_nbl(d, seed, cond, var):
    vdd, ts = cond["vdd"], float(cond.get("ts", 1.0))
    x, (qb_of_q,) = read_wrdata(d / f"tt_{seed}")
    if abs(x[-1] - vdd) > 1e-6:
        raise SampleError("trip: sweep did not finish")
    vtrip = m.trip_voltage(x, qb_of_q)
    t, (bl, blb, wl, q, qb, vg) = read_wrdata(d / f"tn_{seed}")
    if t[-1] < tstop(ts) * (1 - 1e-6):
        raise SampleError(f"tran_nbl: transient stopped at {t[-1]:.3g} s of {tstop(ts):.3g} s")
    _, seps = read_wrdata(d / f"tu_{seed}")
    rise = m.crossing(t, wl, vdd / 2, direction=1)
    fall = m.crossing(t, wl, vdd / 2, direction=-1)
    t_r = float(rise[0]) if len(rise) else np.nan
    t_f = (float(fall[fall > t_r][0]) if len(rise) and np.any(fall > t_r)
           else ts * (TRAN["tpre"] + 1e-10 + TRAN["tw"]))
    vbl_end = float(np.interp(t_f, t, bl))
    flip = m.crossing(t, q - qb, 0.0, direction=-1)
    met = {"tw_margin": vtrip - vbl_end, "tw_vtrip": vtrip, "tw_vbl_end": vbl_end,
           "tw_window": t_f - t_r if np.isfinite(t_r) else 0.0,
           "tw_time_to_flip": float(flip[0]) - t_r if len(flip) and np.isfinite(t_r) else np.nan,
           "tw_written": float(q[-1] < qb[-1]), "bl_min_all": float(bl.min()),
           "nbl_end": vbl_end, "vgnd_end": float(np.interp(t_f, t, vg))}
    if np.isfinite(t_r):
        win = (t >= t_r) & (t <= t_f)
        k = np.nonzero(win)[0][np.argmin(bl[win])]
        hold = win & (t >= t[k]) & (t <= t[k] + HOLD_WINDOW * ts)
        met.update(nbl_min=float(bl[k]), nbl_t=float(t[k] - t_r), nbl_dc=float(bl[hold].mean()),
                   vgnd_rise=float(np.interp(t_r, t, vg)),
                   vg_access_max=float(np.max(wl[win] - bl[win])))
    else:   # no word-line pulse: no window, the level of the cycle
        met.update(nbl_min=float(bl.min()), nbl_t=np.nan, nbl_dc=float(bl.min()), vg_access_max=np.nan)
    s = np.vstack(seps) if seps else np.full((1, len(t)), vdd)
    met["unsel_sep_min"] = float(s.min())
    met["unsel_flipped"] = float((s[:, -1] < 0).sum())
    curves = {"t": t, "bl": bl, "blb": blb, "wl": wl, "q": q, "qb": qb, "vgnd": vg, "usep": s.min(axis=0)}
    if (d / f"tx_{seed}").exists():
        met.update(_stress(d / f"tx_{seed}"))
    return met, curves


def _stress(path):
    """Largest device voltages of the drawn block over the cycle (schematic
    internal nodes): gate-source of the driver stack's WE devices (WE - NBLN),
    gate oxide of the boost capacitor (|KICK - NBLN|), gate-drain of the
    precharge PMOS (PCHB - BL), lowest NBLN (forward bias of its n+ junctions)."""
    _, (nbln, kick, we, pchb, bl, wl) = read_wrdata(path)
    return {"nbln_min": float(nbln.min()), "vgs_drv_max": float(np.max(we - nbln)),
            "vcap_max": float(np.max(np.abs(kick - nbln))), "vgd_pch_max": float(np.max(pchb - bl)),
            "vstress_max": float(max(np.max(we - nbln), np.max(np.abs(kick - nbln)), np.max(pchb - bl),
                                     np.max(wl - bl)))}


@dataclass(frozen=True)
class NblDcBench(Bench):
    """A DC bench of the kit with the 0-side bit line at ``vnbl`` (the base
    bench's ``alter v<bl> dc = 0`` lines rewritten), or with BL at ``vnbl``
    before a hold butterfly (``prefix``)."""
    base: str = "write_butterfly"
    prefix: bool = False

    @property
    def sch(self):
        return BENCHES[self.base].sch

    def control(self, out, vdd, plan, var_params):
        text = BENCHES[self.base].control(out, vdd, plan, var_params)
        v = f"{float(var_params.get('vnbl', 0.0)):.6g}"
        if self.prefix:
            return f"alter vbl dc = {v}\n" + text
        new, n = re.subn(r"^(\s*alter vblb? dc = )0$", rf"\g<1>{v}", text, flags=re.M)
        if not n:
            raise ValueError(f"{self.base}: no 0-side bit-line line to set to vnbl")
        if self.base == "write_butterfly":   # the forced node swept from vnbl (parse_write_nbl)
            new = re.sub(r"^(dc vqb? )0 ", rf"\g<1>{v} ", new, flags=re.M)
        return new


def parse_write_nbl(d, seed, cond, var):
    """The write butterflies of ``benches.parse_write`` on the box [vnbl, VDD]:
    with the 0-side bit line below VSS the written node follows it below 0 V,
    so the forced node is swept from vnbl (``NblDcBench``) and the squares are
    measured in that box (the same Seevinck squares, the box moved down)."""
    vdd, lo = cond["vdd"], float(cond.get("vnbl", 0.0))
    sides = []
    for pre in ("w0", "w1"):
        x1, (qb_of_q,) = read_wrdata(d / f"{pre}fq_{seed}")
        x2, (q_of_qb,) = read_wrdata(d / f"{pre}fqb_{seed}")
        for x, tag in ((x1, "fq"), (x2, "fqb")):
            if abs(x[0] - lo) > 1e-6 or abs(x[-1] - vdd) > 1e-6:
                raise SampleError(f"{pre}{tag}: sweep {x[0]:.4g}..{x[-1]:.4g} V, expected {lo:.4g}..{vdd:.4g} V")
        if len(x1) != len(x2):
            raise SampleError("butterfly sweeps of different length")
        sides.append((x1, q_of_qb, qb_of_q))
    (v, a0, b0), (_, a1, b1) = sides
    w0 = -m.butterfly_squares(v, a0, b0)[0]   # writing 0 into Q removes the Q=1 lobe
    w1 = -m.butterfly_squares(v, a1, b1)[1]   # writing 0 into QB removes the Q=0 lobe
    return ({"wnm": min(w0, w1), "wnm_w0q": w0, "wnm_w0qb": w1,
             "vwrite0_l": float(a0[0]), "vwrite0_r": float(b1[0])},
            {"vin": v, "q_w0": a0, "qb_w0": b0, "q_w1": a1, "qb_w1": b1})


def _register():
    for name, n in NCELLS.items():
        on, va = MODES[name]
        BENCHES[name] = NblTranBench(
            name, "tran_nbl", parse_tran_nbl, version=1,
            description=f"NBL transient write, {n}-cell column, "
                        + {(1, 0): "NBL assist", (0, 0): "no assist", (0, 1): "raised-VGND assist"}[(on, va)],
            params={"tpre": TRAN["tpre"], "tw": TRAN["tw"], "tr": TRAN["tr"], "ts": 1.0, "nblon": on, "vgaon": va},
            sch_name="tran_nbl" if n == 16 else f"tran_nbl{n}", ncell=n, stress=name == "tran_nbl_stress")
    for name, base, prefix in [("write_butterfly_nbl", "write_butterfly", False),
                               ("wlsweep_wm_nbl", "wlsweep_wm", False),
                               ("hold_butterfly_nbl", "hold_butterfly", True)]:
        b = BENCHES[base]
        parse = parse_write_nbl if base == "write_butterfly" else b.parse
        BENCHES[name] = NblDcBench(name, b.ctl, parse, b.variants, b.combine,
                                   description=b.description + " with the 0-side bit line at vnbl (NBL)",
                                   base=base, prefix=prefix)


_register()


# ----------------------------------------------------------------- studies
CORNERS = ("tt", "ss", "ff", "sf", "fs")
OPER = [(c, t, v) for c in CORNERS for t in (-40.0, 27.0, 125.0) for v in (1.08, 1.2, 1.32)]
GATE = [("tt", 27.0, 1.2), ("sf", -40.0, 1.08), ("fs", 125.0, 1.32)]
# the Vmin row's condition: sf (the write-limited corner) at -40 C, 0.9 V (below the
# no-assist write Vmin of sf, cells/sram6t/vmin.md)
GATE_VMIN = ("sf", -40.0, 0.9)
# the largest kick and the strongest devices: the device-voltage (reliability) condition
GATE_STRESS = ("ff", -40.0, 1.32)
VMIN_VDD = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
VMIN_TEMP = 27.0
MC = 40
SEED = 1
DC_STEP = 0.005   # V, dc_step of the generated plans

STUDIES = {
    # CI spec gate: <= ~3 min on 2 cores
    "gate": dict(
        tran=[(("tran_nbl", "tran_nbl_off"), GATE + [GATE_VMIN], 0),
              (("tran_nbl_stress",), GATE + [GATE_STRESS], 0)],
        dc=[(("none", "nbl"), ("write_butterfly",), GATE, 0),
            (("none", "nbl"), ("write_butterfly",), [("sf", -40.0, 1.08), GATE_VMIN], MC),
            (("nbl",), ("hold_butterfly",), GATE, 0)]),
    # the planted fault of the tests: the write mu/sigma row's condition only
    "gate_write": dict(tran=[(("tran_nbl",), [GATE[1]], 0)],
                       dc=[(("nbl",), ("write_butterfly",), [GATE[1]], MC)]),
    # device voltages inside the drawn block (schematic), every operating condition
    "stress": dict(tran=[(("tran_nbl_stress",), OPER, 0)], dc=[]),
    # make nbl: the datasheet study
    "signoff": dict(
        tran=[(("tran_nbl", "tran_nbl_off", "tran_nbl_vgnd"), OPER, 0),
              (("tran_nbl32", "tran_nbl64"), [(c, 27.0, 1.2) for c in CORNERS] + GATE[1:], 0),
              (("tran_nbl", "tran_nbl_off", "tran_nbl_vgnd"),
               [(c, VMIN_TEMP, v) for c in CORNERS for v in VMIN_VDD if v < 1.2], 0),
              (("tran_nbl", "tran_nbl_off", "tran_nbl_vgnd"), [("tt", 27.0, 1.2), ("sf", -40.0, 1.08)], MC)],
        dc=[(("none", "vgnd", "nbl"), ("write_butterfly", "blsweep_wm", "wlsweep_wm"),
             [(c, 27.0, 1.2) for c in CORNERS] + GATE[1:], MC),
            (("none", "vgnd", "nbl"), ("write_butterfly",), [(c, VMIN_TEMP, v) for c in CORNERS for v in VMIN_VDD], MC),
            (("nbl", "vgnd"), ("hold_butterfly",), OPER, 0),
            (("nbl", "vgnd"), ("hold_butterfly",), [(c, 27.0, 1.2) for c in CORNERS], MC)]),
}


def _tag(c, t, v):
    return f"{c}_{t:g}_{v:g}"


def _cond_of(tag):
    c, t, v = tag.split("_")[-3:]
    return c, float(t), float(v)


def delay_scale(workdir, corner, temp, vdd):
    """Time scale of the write cycle at ``vdd``: the drawn word-line driver's
    delay (WLIN -> WL, one cell as load) at vdd over its delay at 1.2 V, same
    corner and temperature; 1 in the operating range (>= 1.08 V), where the
    array's cycle is kept.  A self-timed memory stretches its cycle so; the
    NBL level at low VDD is measured on the stretched cycle."""
    if vdd >= 1.08 - 1e-9:
        return 1.0
    workdir = Path(workdir)
    cache = workdir / "delay_scale.json"
    got = json.loads(cache.read_text()) if cache.exists() else {}
    key = _tag(corner, temp, vdd)
    if key in got:
        return got[key]
    from .netlist import pdk_env, xschem_netlist
    from .simulate import spiceinit
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    un = lambda t: "\n".join(ln[2:] if ln.startswith(("**.subckt", "**.ends")) else ln   # noqa: E731
                             for ln in t.splitlines() if ln.strip().lower() != ".end")
    wl = un(xschem_netlist(ROOT / "cells/periphery/wldrv.sch", workdir).read_text())
    cell = un(xschem_netlist(ROOT / "cells/sram6t/sram6t.sch", workdir).read_text())
    d = {}
    for v in (vdd, 1.2):
        deck = (workdir / f"delay_{_tag(corner, temp, v)}.sp").resolve()
        deck.write_text("\n".join([
            "* word-line driver delay", f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp:g}", wl, cell,
            "xwl wlin wl vdd 0 vdd 0 wldrv", "xc bl wl 0 0 blb vdd vdd sram6t",
            f"Vdd vdd 0 {v}", f"Vbl bl 0 {v}", f"Vblb blb 0 {v}",
            f"Vin wlin 0 pulse(0 {v} 100p 20p 20p 20n 40n)",
            ".control", "tran 1p 10n", f"meas tran td trig v(wlin) val={v / 2} rise=1 targ v(wl) val={v / 2} rise=1",
            "print td", "quit", ".endc", ".end", ""]))
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=pdk_env(), capture_output=True,
                           text=True, timeout=300)
        mm = re.search(r"^\s*td\s*=\s*([-+0-9.eE]+)", r.stdout, flags=re.M)
        if not mm:
            raise RuntimeError(f"{deck}: no word-line delay: {r.stdout[-300:]}{r.stderr[-300:]}")
        d[v] = float(mm.group(1))
    got[key] = max(1.0, d[vdd] / d[1.2])
    cache.write_text(json.dumps(got, indent=1))
    return got[key]


def _write_plan(path, name, sets):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(yaml.safe_dump({"name": name, "dc_step": DC_STEP, "sets": sets}, sort_keys=False))
    return path


def tran_plan(study, out, fault=None):
    """Plan of the transient benches of a study; ``fault='enable-stuck-off'``
    holds the NBL enable low (nblon = 0) in every tran_nbl* bench."""
    sets = []
    for benches, conds, mc in STUDIES[study]["tran"]:
        for c, t, v in conds:
            prm = {}
            ts = delay_scale(out / "delay", c, t, v)
            if ts != 1.0:
                prm["ts"] = [round(ts, 3)]
            for b in benches:
                p = dict(prm)
                if fault == "enable-stuck-off" and MODES[b][0]:
                    p["nblon"] = [0.0]
                s = {"name": f"{b}{'_mc' if mc else ''}_{_tag(c, t, v)}", "corners": [c], "temperatures": [t],
                     "vdd": [v], "benches": [b], "mc": {"samples": mc, "seed": SEED}}
                if p:
                    s["params"] = p
                sets.append(s)
    return _write_plan(out / "plan_tran.yaml", f"nbl-{study}-tran", sets)


def levels(df):
    """Per condition the NBL level of the nominal 16-cell run (tran_nbl):
    nbl_dc (the DC benches' level), nbl_min, bl_min_all (the hold benches' level)."""
    d = df[(df.bench == "tran_nbl") & (df["sample"] == 0) & (df.status == "ok")]
    return {(r.corner, float(r.temp), float(r.vdd)): dict(nbl_dc=min(0.0, r.nbl_dc), nbl_min=r.nbl_min,
                                                          bl_min_all=min(0.0, r.bl_min_all))
            for r in d.itertuples()}


def vgnd_levels(workdir, conds):
    """DC level of the drawn vgndassist block (WA high, 16 cells) per condition
    (assist.block_levels, cached in workdir/vgnd_levels.csv)."""
    from .assist import block_levels
    workdir = Path(workdir)
    f = workdir / "vgnd_levels.csv"
    have = pd.read_csv(f) if f.exists() else pd.DataFrame(columns=["corner", "temp", "vdd", "vgnd_dc"])
    new = []
    for c, t, v in sorted(set(conds)):
        if not ((have.corner == c) & np.isclose(have.temp.astype(float), t) & np.isclose(have.vdd.astype(float), v)).any():
            new.append(block_levels(workdir / "vgnd", corners=(c,), temps=(t,), vdd=v))
    if new:
        have = pd.concat(([have] if len(have) else []) + new, ignore_index=True)
        workdir.mkdir(parents=True, exist_ok=True)
        have.to_csv(f, index=False)
    return {(r.corner, float(r.temp), float(r.vdd)): float(r.vgnd_dc) for r in have.itertuples()}


DC_BENCH = {("none", "write_butterfly"): "write_butterfly", ("nbl", "write_butterfly"): "write_butterfly_nbl",
            ("vgnd", "write_butterfly"): "write_butterfly", ("none", "blsweep_wm"): "blsweep_wm",
            ("vgnd", "blsweep_wm"): "blsweep_wm", ("nbl", "blsweep_wm"): "blsweep_wm",
            ("none", "wlsweep_wm"): "wlsweep_wm", ("vgnd", "wlsweep_wm"): "wlsweep_wm",
            ("nbl", "wlsweep_wm"): "wlsweep_wm_nbl", ("none", "hold_butterfly"): "hold_butterfly",
            ("vgnd", "hold_butterfly"): "hold_butterfly", ("nbl", "hold_butterfly"): "hold_butterfly_nbl"}


def dc_plan(study, out, lv, vg):
    """Plan of the DC benches: one set per assist x bench group x condition, the
    NBL level (``lv``) and the VGND level (``vg``) of the drawn blocks there.
    The BL sweep 'with NBL' is the no-assist sweep (the margin is read against
    the driven level), so it is not rerun."""
    sets, meta = [], {}
    for assists, benches, conds, mc in STUDIES[study]["dc"]:
        for c, t, v in conds:
            for a in assists:
                bl = [DC_BENCH[(a, b)] for b in benches if not (a == "nbl" and b == "blsweep_wm")]
                if not bl:
                    continue
                prm = {}
                if a == "nbl":
                    if (c, t, v) not in lv:
                        raise RuntimeError(f"no NBL level at {c} {t:g} C {v:g} V (tran_nbl failed?)")
                    key = "bl_min_all" if benches == ("hold_butterfly",) else "nbl_dc"
                    # on the 5 mV grid of the DC sweeps, rounded towards 0 V (the weaker level)
                    prm["vnbl"] = [-float(np.floor(-lv[(c, t, v)][key] / DC_STEP + 1e-9)) * DC_STEP]
                elif a == "vgnd":
                    prm["vgnd"] = [round(vg[(c, t, v)], 4)]
                name = f"{a}_{'hold' if benches == ('hold_butterfly',) else 'w'}{'_mc' if mc else ''}_{_tag(c, t, v)}"
                if name in meta:          # the same condition in two groups: one set, the benches of both
                    old = next(x for x in sets if x["name"] == name)
                    old["benches"] += [x for x in bl if x not in old["benches"]]
                    continue
                s = {"name": name, "corners": [c], "temperatures": [t], "vdd": [v], "benches": bl,
                     "mc": {"samples": mc, "seed": SEED}}
                if prm:
                    s["params"] = prm
                sets.append(s)
                meta[name] = dict(assist=a, **{k: vals[0] for k, vals in prm.items()})
    (out / "dc_sets.json").write_text(json.dumps(meta, indent=0))
    return _write_plan(out / "plan_dc.yaml", f"nbl-{study}-dc", sets)


def characterize_nbl(plan, out, label="schematic", block=None, workers=2, progress=False):
    """bitcellmargins.characterize for the NBL plans, with ``block`` (a SPICE
    file holding .subckt colnbl, e.g. the extracted view) in place of the
    schematic colnbl in every bench that uses it."""
    return characterize_blocks(plan, out, label, {"colnbl": block} if block else None, workers, progress)


def run_study(study, out, workers=2, fault=None, progress=False):
    """Transients of the drawn block, then the DC benches at its levels.
    Writes out/results.csv (both, with the columns assist and vnbl added)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    tr = characterize_nbl(tran_plan(study, out, fault), out / "tran", workers=workers, progress=progress)
    tr["assist"] = [{(1, 0): "nbl", (0, 0): "none", (0, 1): "vgnd"}[MODES[b]] for b in tr.bench]
    tr["vnbl"] = 0.0
    if not STUDIES[study]["dc"]:
        tr.to_csv(out / "results.csv", index=False)
        return tr
    lv = levels(tr)
    vg = vgnd_levels(out, [cd for a, _, conds, _ in STUDIES[study]["dc"] if "vgnd" in a for cd in conds]) \
        if any("vgnd" in a for a, *_ in STUDIES[study]["dc"]) else {}
    dc = characterize_nbl(dc_plan(study, out, lv, vg), out / "dc", workers=workers, progress=progress)
    meta = json.loads((out / "dc_sets.json").read_text())
    dc["assist"] = [meta.get(s, {}).get("assist", "none") for s in dc.set]
    dc["vnbl"] = [meta.get(s, {}).get("vnbl", 0.0) for s in dc.set]
    if "blsweep_wm" in dc:   # the BL sweep margin against the level the driver delivers
        dc["blsweep_wm_drv"] = dc["blsweep_wm"]
        nb = dc[(dc.bench == "blsweep_wm") & (dc.assist == "none")].copy()
        for (c, t, v), g in nb.groupby(["corner", "temp", "vdd"]):
            if (c, float(t), float(v)) in lv:
                g = g.copy()
                g["assist"] = "nbl"
                g["vnbl"] = lv[(c, float(t), float(v))]["nbl_dc"]
                g["blsweep_wm_drv"] = g["blsweep_wm"] - g["vnbl"]
                g["bench"] = "blsweep_wm_nbl"
                dc = pd.concat([dc, g], ignore_index=True)
    df = pd.concat([tr, dc], ignore_index=True)
    df.to_csv(out / "results.csv", index=False)
    return df


def sizes():
    """Device widths / the capacitor's W, L (um) of colnbl: tools/draw_nbl.py's W."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("draw_nbl", ROOT / "tools/draw_nbl.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return dict(mod.W)


def hand_model(workdir, conds=GATE, benches=("tran_nbl", "tran_nbl32", "tran_nbl64")):
    """The charge-sharing estimate of the NBL level, from two small-signal /
    charge measurements on the drawn circuit (nominal devices):

    * Q_b: the charge the boost capacitor MCB (W, L of the schematic) delivers
      into its gate node held at 0 V when KICK falls VDD -> 0 (its channel
      inversion charge plus overlap), integrated from a transient; C_b = Q_b / VDD;
    * C_L: the capacitance of the bit line plus NBLN during the kick (WE, NBLEN
      and the word line high, footer off, KICK low, the precharge off): a 1 V AC
      source on BL (DC 0 V), C_L = |Im I| / (2 pi f) at 1 MHz -- every junction,
      gate and cell load of the bench, C_b's end-state capacitance included.

    dV = -Q_b / C_L is the level of an ideal kick (instantaneous, nothing
    draining it); the simulated minimum is smaller because the accessed cell's
    pull-down drains the charge back through its pass gate while KICK falls."""
    from .netlist import bench_netlist, cell_from_schematic, pdk_env
    from .simulate import spiceinit
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    cw, cl = sizes()["cap_w"], sizes()["cap_l"]
    cell = cell_from_schematic(ROOT / "cells/sram6t/sram6t.sch", workdir)
    rows = []
    def run(name, text):
        (workdir / name).write_text(text)
        return subprocess.run(["ngspice", "-b", str(workdir / name)], cwd=workdir, env=pdk_env(),
                              capture_output=True, text=True, timeout=300)

    for c, t, v in conds:
        r = run(f"qb_{_tag(c, t, v)}.sp", "\n".join([
            "* boost charge", f".lib cornerMOSlv.lib mos_{c}", f".temp {t:g}",
            f"Xcb kick g kick kick sg13_lv_pmos w={cw}u l={cl}u", "Vg g 0 0",
            f"Vk kick 0 pulse({v} 0 100p 20p 20p 10n 20n)", ".control", "tran 1p 1n",
            "let q = integ(-i(vg))", "meas tran qb find q at=0.9n", "print qb", "quit", ".endc", ".end", ""]))
        mm = re.search(r"^\s*qb\s*=\s*([-+0-9.eE]+)", r.stdout, flags=re.M)
        if not mm:
            raise RuntimeError(f"boost charge: {r.stdout[-300:]}{r.stderr[-300:]}")
        qb = abs(float(mm.group(1)))
        for b in benches:
            body = bench_netlist(BENCHES[b].sch, cell, workdir / f"net_{b}")
            deck = "\n".join([
                "* NBL load capacitance", f".lib cornerMOSlv.lib mos_{c}", f".temp {t:g}",
                f".param vdd={v} vcell={v} vgnd=0 tpre=0.5n tw=0.3n tr=20p ts=1 nblon=1 vgaon=0",
                ".options gmin=1e-15", body, "Vprobe bl 0 dc 0 ac 1", ".control",
                f"alter vwe dc = {v}", f"alter vnblen dc = {v}", f"alter vpchb dc = {v}", f"alter vwlin dc = {v}",
                "ac lin 1 1e6 1e6", "let cl = abs(imag(i(vprobe)))/(2*pi*1e6)", "print cl",
                "quit", ".endc", ".end", ""])
            r = run(f"cl_{b}_{_tag(c, t, v)}.sp", deck)
            mm = re.search(r"^\s*cl\s*=\s*([-+0-9.eE]+)", r.stdout, flags=re.M)
            if not mm:
                raise RuntimeError(f"load capacitance {b}: {r.stdout[-300:]}{r.stderr[-300:]}")
            cload = float(mm.group(1))
            rows.append(dict(corner=c, temp=t, vdd=v, bench=b, ncell=NCELLS[b], q_b=qb, c_b=qb / v, c_load=cload,
                             dv_hand=-qb / cload))
    return pd.DataFrame(rows)


RESIM_METRICS = [("nbl_min", "V(BL) min in window", 1e3, "mV"), ("nbl_t", "at (after WL rise)", 1e12, "ps"),
                 ("nbl_dc", "100-ps mean (DC level)", 1e3, "mV"), ("nbl_end", "V(BL) at WL fall", 1e3, "mV"),
                 ("bl_min_all", "V(BL) min of the cycle", 1e3, "mV"), ("tw_time_to_flip", "write time", 1e12, "ps"),
                 ("tw_margin", "transient write margin", 1e3, "mV")]


def resim(pex, out, report, workers=2):
    """tran_nbl and tran_nbl_off at the gate conditions with the schematic and
    the extracted colnbl (nominal devices); a Markdown comparison."""
    out = Path(out)
    sets = [{"name": f"{b}_{_tag(c, t, v)}", "corners": [c], "temperatures": [t], "vdd": [v], "benches": [b]}
            for b in ("tran_nbl", "tran_nbl_off") for c, t, v in GATE]
    plan = _write_plan(out / "plan_resim.yaml", "nbl-resim", sets)
    sch = characterize_nbl(plan, out, "schematic", workers=workers)
    ext = characterize_nbl(plan, out, "extracted", block=pex, workers=workers)
    from .datasheet import _md_table
    rows = []
    for (b, c, t, v), g in pd.concat([sch, ext]).groupby(["bench", "corner", "temp", "vdd"], sort=False):
        for key, what, k, u in RESIM_METRICS:
            vals = {r.view: getattr(r, key) for r in g.itertuples()}
            rows.append({"bench": b, "condition": f"{c} {t:g} C {v:g} V", "metric": f"{what} ({key})",
                         "schematic": f"{vals.get('schematic', np.nan) * k:.1f} {u}",
                         "extracted": f"{vals.get('extracted', np.nan) * k:.1f} {u}"})
    bad = pd.concat([sch, ext])
    bad = bad[bad.status != "ok"]
    L = ["# colnbl: schematic vs extracted (kpex 2.5D RC)", "",
         f"Produced by `make resim-nbl` (`python -m bitcellmargins.nbl resim`): the 16-cell transient write bench "
         f"`benches/tran_nbl.sch` with the schematic colnbl and with `{pex}` (kpex RC extraction of "
         "`cells/nbl/layout.py`, instances rewritten by port name), nominal devices, the gate's three conditions; "
         "tran_nbl = NBL enabled, tran_nbl_off = NBL enable held low (the same driver without the assist). "
         f"Failed runs: {len(bad)}.", "", _md_table(pd.DataFrame(rows)), ""]
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text("\n".join(L))
    return pd.concat([sch, ext], ignore_index=True)


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m bitcellmargins.nbl", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="run a study (transients of the drawn block, then the DC benches)")
    r.add_argument("--study", choices=sorted(STUDIES), default="gate")
    r.add_argument("--out", default="build/nbl")
    r.add_argument("--workers", type=int, default=2)
    r.add_argument("--fault", choices=["enable-stuck-off"], default=None,
                   help="planted fault: the NBL enable held low in the NBL benches")
    x = sub.add_parser("resim", help="schematic vs extracted colnbl in the transient write bench")
    x.add_argument("--pex", default="build/nbl/pex/colnbl_extracted.spice")
    x.add_argument("--out", default="build/nbl/resim")
    x.add_argument("--report", default="cells/nbl/reports/resim.md")
    x.add_argument("--workers", type=int, default=2)
    d = sub.add_parser("report", help="cells/nbl/datasheet.md from a signoff study")
    d.add_argument("--results", default="build/nbl/signoff/results.csv")
    d.add_argument("--out", default="cells/nbl/datasheet.md")
    d.add_argument("--spec", default="cells/nbl/spec.yaml")
    d.add_argument("--gate", default="build/nbl/gate/results.csv", help="the gate study's rows (spec table)")
    d.add_argument("--stress", default="build/nbl/stress/results.csv", help="the stress study's rows")
    d.add_argument("--hand", default="build/nbl/hand", help="work folder of the hand model")
    a = ap.parse_args(argv)
    if a.cmd == "resim":
        df = resim(a.pex, a.out, a.report, a.workers)
        print(f"{len(df)} rows -> {a.report}")
        return 0
    if a.cmd == "run":
        df = run_study(a.study, a.out, a.workers, a.fault)
        print(f"{len(df)} rows, {int((df.status != 'ok').sum())} failed -> {Path(a.out) / 'results.csv'}")
    else:
        from .nbl_report import write_datasheet
        hf = Path(a.hand) / "hand_model.csv"
        if not hf.exists():
            hand_model(a.hand).to_csv(hf, index=False)
        print(f"datasheet -> {write_datasheet(a.results, a.spec, a.out, a.gate, a.stress, pd.read_csv(hf))}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
