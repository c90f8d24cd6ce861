#!/usr/bin/env python3
"""Hand model of a 6T cell at a low supply: the sizing of cells/sram6t_lv.

Sizes a 6T cell for VDD 0.9 V (operating range 0.81-0.99 V, -40/27/125 C, 5
corners) the way tools/hand_model.py analysed the 1.2 V cell, but on
tabulated single-device curves instead of an alpha-power fit: at 0.81 V and
-40 C the devices run at Vgs - Vt ~ 0.3 V, where the alpha-power fit of
device_iv.py (0.6-1.2 V) is not valid.

  tables  one ngspice DC sweep per corner and temperature of every candidate
          device alone (NMOS W x L = 0.13, PMOS W = 0.15 x L): Id(Vgs, Vds),
          10 mV grid on -0.2..1.05 V, and a 2 mV grid on 0..0.3 V for retention.
          Source and bulk at 0 (no body effect on the access device; its
          source sits at V_read0 ~ 0.1 V in a read, ~10 mV on the SNM).
  latch   each half-cell transfer curve is the node voltage where the
          pull-down, pull-up and access currents balance (bisection on the
          table, bilinear interpolation), as hand_model.vtc_alpha does;
          SNM / WNM = the kit's butterfly squares (metrics.butterfly_squares).
  MC      delvto and factuo of sg13g2_moslv_mismatch.lib (sigma = A/sqrt(WL))
          per device; the margin's sigma from its 12 linear sensitivities
          (6 devices x Vt, mobility), the min of the two lobes / two write
          butterflies as in hand_model.min_of_two; plus a first-order
          reliability check: the lobe evaluated at 6.1 sigma (the array requirement) along its
          gradient (nonlinearity included).
  area    the row pitch and cell width of the thin-cell layout
          (cells/sram6t/layout.py) from the kit rule table, with the long
          pull-up and the wide pull-down.

Writes build/hand_analysis_lv/predicted.csv and cells/sram6t_lv/hand_predicted.md
(`make hand-analysis-lv`); cells/sram6t_lv/hand_analysis.md cites its numbers.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tools"))
from hand_model import mismatch_params, node_solve, write_csv  # noqa: E402
from bitcellmargins.metrics import butterfly_squares  # noqa: E402

RUN = ROOT / "build" / "hand_analysis_lv"
OUT_CSV = RUN / "predicted.csv"
OUT_MD = ROOT / "cells" / "sram6t_lv" / "hand_predicted.md"

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 125]
VDDS = [0.81, 0.9, 0.99]
VNOM = 0.9
L_N = 0.13
W_PU = 0.15
# candidate sizes: pull-down width, access width (L = 0.13), pull-up length (W = 0.15)
PD_W = [0.30, 0.35, 0.40]
PG_W = [0.15, 0.20]
PU_L = [0.13, 0.20, 0.26]
STEP, VLO, VHI = 0.01, -0.2, 1.05          # main table (V)
FSTEP, FLO, FHI = 0.002, -0.1, 0.3         # retention table (V)
REQ = 7.5          # mu/sigma of 40 samples (hand_analysis.md sec 7 of the 1.2 V cell)
MODEL_MARGIN = 1.2  # design target = REQ x this (model error, 40-sample noise)
K_FORM = 6.1       # the array requirement (two-sided, 1 Mb): the lobe must stay > 0 there


# ----------------------------------------------------------------- device tables
def _grid(lo, hi, step):
    return np.round(np.arange(lo, hi + step / 2, step), 6)


DGEO = 0.01      # um: the W and L steps of the derivative tables (d ln Id / dW, dL)


def base_devices():
    n = sorted({w for w in PD_W + PG_W})
    return [("nmos", w, L_N) for w in n] + [("pmos", W_PU, l) for l in PU_L]


def devices():
    """every candidate device and its two neighbours W + DGEO, L + DGEO."""
    out = []
    for t, w, l in base_devices():
        out += [(t, w, l), (t, round(w + DGEO, 4), l), (t, w, round(l + DGEO, 4))]
    return out


def dev_key(t, w, l):
    return f"{t}_w{w:g}_l{l:g}"


def _netlist(corner, temp, models, fine):
    """All candidate devices on a common gate and drain; PMOS through unity VCVS
    (source and bulk at 0, gate -g, drain -d) so one sweep covers both types."""
    lo, hi, st = (FLO, FHI, FSTEP) if fine else (VLO, VHI, STEP)
    dlo = 0.0
    L = [f"* device tables, corner {corner}, {temp} C", f".lib {models}/cornerMOSlv.lib mos_{corner}",
         f".temp {temp}", "vg g 0 0", "vd d 0 0", "eg gp 0 g 0 -1", "ed dp 0 d 0 -1"]
    vecs = []
    for i, (t, w, l) in enumerate(devices()):
        if t == "nmos":
            L += [f"vi{i} d d{i} 0", f"x{i} d{i} g 0 0 sg13_lv_nmos w={w}u l={l}u"]
            vecs.append(f"i(vi{i})")
        else:
            L += [f"vi{i} d{i} dp 0", f"x{i} d{i} gp 0 0 sg13_lv_pmos w={w}u l={l}u"]
            vecs.append(f"i(vi{i})")
    tag = "fine" if fine else "main"
    L += [".control", "set wr_singlescale", "option numdgt=12",
          f"dc vd {dlo} {hi} {st} vg {lo} {hi} {st}",
          f"wrdata {tag}_{corner}_{temp}.dat {' '.join(vecs)}", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def build_tables(run=RUN):
    """ngspice sweeps -> {(corner, temp, fine): {dev_key: I[vg, vd]}} cached as .npz."""
    run.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    keys = [dev_key(*d) for d in devices()]
    cache = run / "tables.npz"
    sig = json.dumps([keys, STEP, VLO, VHI, FSTEP, FLO, FHI, CORNERS, TEMPS])
    if cache.exists():
        z = np.load(cache, allow_pickle=False)
        if str(z["sig"]) == sig:
            return {tuple(k.split("|")): z[k] for k in z.files if k != "sig"}, keys
    out = {}
    env = dict(os.environ, PDK="ihp-sg13g2")
    init = (models.parent / ".spiceinit").read_text()
    (run / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    for corner, temp, fine in itertools.product(CORNERS, TEMPS, (False, True)):
        net = run / f"{'fine' if fine else 'main'}_{corner}_{temp}.cir"
        net.write_text(_netlist(corner, temp, models, fine))
        r = subprocess.run(["ngspice", "-b", net.name], cwd=run, capture_output=True, text=True, env=env)
        dat = run / f"{'fine' if fine else 'main'}_{corner}_{temp}.dat"
        if r.returncode != 0 or not dat.exists():
            sys.exit(f"ngspice failed on {net}:\n{r.stdout[-1500:]}{r.stderr[-1500:]}")
        a = np.loadtxt(dat, ndmin=2)
        vg = _grid(FLO, FHI, FSTEP) if fine else _grid(VLO, VHI, STEP)
        vd = _grid(0.0, FHI, FSTEP) if fine else _grid(0.0, VHI, STEP)
        if a.shape[0] != len(vg) * len(vd):
            sys.exit(f"{dat}: {a.shape[0]} rows, expected {len(vg) * len(vd)}")
        for k, key in enumerate(keys):
            out[(corner, str(temp), "fine" if fine else "main", key)] = np.abs(a[:, k + 1]).reshape(len(vg), len(vd))
    np.savez_compressed(cache, sig=np.array(sig), **{"|".join(k): v for k, v in out.items()})
    return {k: v for k, v in out.items()}, keys


class Device:
    """Id(|Vgs|, |Vds|) of one device by bilinear interpolation of its table;
    dvt shifts the gate (delvto), fu scales the current (factuo), dw / dl (um)
    change W / L through the tabulated d ln Id / dW and d ln Id / dL."""

    def __init__(self, tab, fine, tab_w=None, tab_l=None):
        self.t = tab
        with np.errstate(divide="ignore", invalid="ignore"):
            lw = np.log(tab_w / tab) / DGEO if tab_w is not None else np.zeros_like(tab)
            ll = np.log(tab_l / tab) / DGEO if tab_l is not None else np.zeros_like(tab)
        self.gw, self.gl = np.nan_to_num(lw), np.nan_to_num(ll)
        if fine:
            self.g0, self.d0, self.st = FLO, 0.0, FSTEP
        else:
            self.g0, self.d0, self.st = VLO, 0.0, STEP
        self.ng, self.nd = tab.shape

    def _interp(self, t, i, j, fx, fy):
        return (t[i, j] * (1 - fx) * (1 - fy) + t[i + 1, j] * fx * (1 - fy)
                + t[i, j + 1] * (1 - fx) * fy + t[i + 1, j + 1] * fx * fy)

    def __call__(self, vgs, vds, dvt=0.0, fu=0.0, dw=0.0, dl=0.0):
        x = np.clip((np.asarray(vgs, float) - dvt - self.g0) / self.st, 0, self.ng - 1.000001)
        y = np.clip((np.asarray(vds, float) - self.d0) / self.st, 0, self.nd - 1.000001)
        i, j = x.astype(int), y.astype(int)
        fx, fy = x - i, y - j
        v = self._interp(self.t, i, j, fx, fy) * (1 + fu)
        if dw or dl:
            v = v * np.exp(dw * self._interp(self.gw, i, j, fx, fy) + dl * self._interp(self.gl, i, j, fx, fy))
        return v


def cell_devices(tabs, corner, temp, size, fine=False):
    pdw, pgw, pul = size
    kind = "fine" if fine else "main"

    def dev(t, w, l):
        def tab(w_, l_):
            return tabs[(corner, str(temp), kind, dev_key(t, round(w_, 4), round(l_, 4)))]
        return Device(tab(w, l), fine, tab(w + DGEO, l), tab(w, l + DGEO))
    return {"pd": dev("nmos", pdw, L_N), "pg": dev("nmos", pgw, L_N), "pu": dev("pmos", W_PU, pul)}


ORDER = ("pd", "pg", "pu")


def vtc(d, mode, vdd, p=None, npts=241, vcell=None, vmax=None):
    """Half-cell transfer curve; p = {dev: (dvt, fu)}; mode hold | read | write0 | vcell
    (vcell: cell supply vcell, WL = BL = vdd)."""
    p = p or {}
    def dev(k):
        shift = p.get(k, ())
        return lambda vgs, vds: d[k](vgs, vds, *shift)
    pd, pg, pu = dev("pd"), dev("pg"), dev("pu")
    vs = vcell if mode == "vcell" else vdd
    vin = np.linspace(0, vs, npts)

    def net(x, o):      # current out of the node: pull-down minus pull-up (increasing in o)
        i = pd(x, o) - pu(vs - x, vs - o)
        if mode in ("read", "vcell"):
            i = i - pg(np.maximum(vdd - o, 0), np.maximum(vdd - o, 0))   # WL = BL = VDD
        elif mode == "write0":
            i = i + pg(vdd, o)                                           # WL = VDD, BL = 0
        elif mode == "hold":
            i = i - pg(-o, np.maximum(vs - o, 0))                        # WL = 0, BL = VDD
        return i
    out = node_solve(net, vin, vs if mode != "vcell" else vdd, 36)
    return vin, np.minimum(out, vs)


def squares(a, b):
    return butterfly_squares(a[0], a[1], b[1])


def lobe(d, mode, vdd, pa=None, pb=None):
    """One lobe (side A holding '1' against side B) of the butterfly; may be negative."""
    try:
        if mode == "write":
            return -squares(vtc(d, "write0", vdd, pa), vtc(d, "read", vdd, pb))[0]
        return squares(vtc(d, mode, vdd, pa), vtc(d, mode, vdd, pb))[0]
    except ValueError:
        return -1.0


def sigmas(size, mm):
    """sigma of (delvto V, factuo relative, dW um, dL um) per device: delvto and
    factuo scale with 1/sqrt(WL), dW and dL are absolute (agauss(w, dw_mm, 1))."""
    pdw, pgw, pul = size
    geo = {"pd": ("nmos", pdw, L_N), "pg": ("nmos", pgw, L_N), "pu": ("pmos", W_PU, pul)}
    return {k: (mm[t]["delvto"] / math.sqrt(w * l), mm[t]["factuo"] / math.sqrt(w * l),
                mm[t]["dw"] * 1e6, mm[t]["dl"] * 1e6)
            for k, (t, w, l) in geo.items()}


NPAR = 4
PARAMS = [(side, dev, j) for side in "AB" for dev in ORDER for j in range(NPAR)]


def _pp(vec):
    """parameter vector (12) -> per-side dicts."""
    pa, pb = {}, {}
    for (side, dev, j), v in zip(PARAMS, vec):
        tgt = pa if side == "A" else pb
        cur = list(tgt.get(dev, (0.0,) * NPAR))
        cur[j] = v
        tgt[dev] = tuple(cur)
    return pa, pb


def mc_stats(d, mode, vdd, sig):
    """MC prediction of min(lobe A, lobe B): the 12 linear sensitivities give the
    direction u (in sigma units) in which the lobe falls fastest and the lobes'
    correlation; along u the lobe is evaluated at the 7 Gauss-Hermite nodes, so its
    mean and sigma include the nonlinearity (at a cold sf write the lobe collapses
    faster than linearly: a long lower tail); then min of the two lobes as in
    hand_model.min_of_two.  Also the lobe at K_FORM sigma along u."""
    s = np.array([sig[dev][j] for (_, dev, j) in PARAMS])
    b0 = lobe(d, mode, vdd)
    grad = np.zeros(len(PARAMS))
    for k in range(len(PARAMS)):
        e = np.zeros(len(PARAMS))
        e[k] = 0.5 * s[k]
        grad[k] = (lobe(d, mode, vdd, *_pp(e)) - lobe(d, mode, vdd, *_pp(-e))) / s[k]
    half = len(PARAMS) // 2
    mirror = np.concatenate([grad[half:], grad[:half]])
    var = float(np.sum((grad * s) ** 2))
    sg_lin = math.sqrt(var) if var > 0 else 1e-9
    rho = float(np.sum(grad * mirror * s ** 2)) / max(var, 1e-30)
    u = -(grad * s) / sg_lin                    # unit direction in sigma space that lowers the lobe
    x, w = np.polynomial.hermite_e.hermegauss(7)
    w = w / w.sum()
    f = np.array([lobe(d, mode, vdd, *_pp(-k * u * s)) for k in x])
    m1 = float(np.sum(w * f))
    sg = math.sqrt(max(float(np.sum(w * (f - m1) ** 2)), 1e-18))
    mu = m1 - sg * math.sqrt(max(1 - rho, 0) / math.pi)
    sigma = sg * math.sqrt(max(1 - (1 - rho) / math.pi, 1e-9))
    form = lobe(d, mode, vdd, *_pp(K_FORM * u * s))
    return dict(nominal=b0, sigma_lobe=sg, sigma_lobe_linear=sg_lin, rho=rho, mu=mu, sigma=sigma,
                mu_over_sigma=mu / sigma, form=form, grad=grad)


def mc_sample(d, mode, vdd, sig, n=200, seed=1):
    """Monte Carlo on the table model: n cells with the 12 mismatch parameters drawn
    (fixed seed); the cell's margin = min of the two lobes (read) or of the two
    write butterflies (write), as the kit measures it.  Returns (mu, sigma, mu/sigma)."""
    rng = np.random.default_rng(seed)
    s = np.array([sig[dev][j] for (_, dev, j) in PARAMS])
    out = []
    for z in rng.standard_normal((n, len(PARAMS))):
        pa, pb = _pp(z * s)
        if mode == "write":
            out.append(min(lobe(d, "write", vdd, pa, pb), lobe(d, "write", vdd, pb, pa)))
        else:
            try:
                out.append(min(squares(vtc(d, mode, vdd, pa), vtc(d, mode, vdd, pb))))
            except ValueError:
                out.append(-1.0)
    out = np.array(out)
    return float(out.mean()), float(out.std(ddof=1)), float(out.mean() / out.std(ddof=1))


def drv(dfine, sig_latch=None, k=0.0, grid=0.005):
    """Lowest supply (grid) with a hold square at it and above, subthreshold table; with k,
    the four latch devices shifted k*sigma/2 towards the other state."""
    pa = pb = None
    if k:
        f = k / 2
        pa = {"pd": (f * sig_latch["pd"][0], 0.0), "pu": (-f * sig_latch["pu"][0], 0.0)}
        pb = {"pd": (-f * sig_latch["pd"][0], 0.0), "pu": (f * sig_latch["pu"][0], 0.0)}
    vs = np.arange(0.03, FHI - 1e-9, grid)
    ok = np.array([_hold_square(dfine, v, pa, pb) > 0 for v in vs])
    for i in range(len(vs)):
        if ok[i:].all():
            return float(vs[i])
    return float("nan")


def _hold_square(d, v, pa, pb):
    try:
        return min(squares(vtc(d, "hold", v, pa), vtc(d, "hold", v, pb)))
    except ValueError:
        return -1.0


def vcell_rm(d, vdd):
    """VDD - the highest cell supply at which the read butterfly (WL = BL = VDD) has no square."""
    for vc in np.arange(vdd, 0.2, -0.01):
        a = vtc(d, "vcell", vdd, vcell=vc)
        try:
            s = min(squares(a, a))
        except ValueError:
            s = -1
        if s <= 0:
            return float(vdd - vc)
    return float("nan")


def leakage(d, vdd):
    """Hold leakage, Q = 0: off PD ('1' side), off PU ('0' side), off PG (BL = VDD to '0')."""
    return float(d["pd"](0.0, vdd) + d["pu"](0.0, vdd) + d["pg"](0.0, vdd))


def vtrip(d, vdd):
    """Read-side trip point of one inverter (input where the read VTC crosses the diagonal)."""
    x, y = vtc(d, "read", vdd)
    k = np.nonzero(np.diff(np.sign(y - x)))[0]
    return float(x[k[0]]) if len(k) else float("nan")


# ----------------------------------------------------------------- area
def area(size):
    """Cell area (um2) of the thin-cell layout with these devices: the rows
    B0 G1 M G2 B1 at pitch p = max(c/2 + Cnt.c + Gat.d + L/2) over the gates
    (the Activ narrows to the device width Gat.d from the gate edge), the width
    of cells/sram6t/layout.py plus what the pull-down strips widen beyond the
    contact width (Cnt.a + 2 Cnt.c), both strips."""
    pdw, pgw, pul = size
    r = json.loads((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
                    "/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    g = r["grid"]

    def up(v):
        return math.ceil(round(v / g, 6)) * g
    wc = r["Cnt_a"] + 2 * r["Cnt_c"]
    p = up(max(r["Cnt_a"] / 2 + r["Cnt_c"] + r["Gat_d"] + max(L_N, pul) / 2,
               r["Cnt_a"] / 2 + r["Cnt_f"] + max(L_N, pul) / 2))
    width = 3.5 + 2 * max(pdw - wc, 0)
    # the access gate's poly end and the QB contact sit in the NL-PL gap (sram6t: 40 mm spare)
    width += max(0.0, up(pgw - 0.15 - 0.04))
    return 4 * p * width, 4 * p, width


# ----------------------------------------------------------------- main
def analyse(tabs, size, mm, conds, with_mc=True):
    rows = []
    sig = sigmas(size, mm)
    for corner, temp, vdd in conds:
        d = cell_devices(tabs, corner, temp, size)
        r = dict(size=size, corner=corner, temp=temp, vdd=vdd)
        r["hold_snm"] = min(lobe(d, "hold", vdd), lobe(d, "hold", vdd))
        r["read_snm"] = lobe(d, "read", vdd)
        r["wnm"] = lobe(d, "write", vdd)
        if with_mc:
            for mode in ("read", "write"):
                st = mc_stats(d, mode, vdd, sig)
                r[f"{mode}_mu"], r[f"{mode}_sigma"] = st["mu"], st["sigma"]
                r[f"{mode}_mos"], r[f"{mode}_form"] = st["mu_over_sigma"], st["form"]
        rows.append(r)
    return rows


def kit_reference(run=RUN):
    """The kit's own 40-sample MC of the 1.2 V cell (cells/sram6t/sram6t.sch) at the two
    reference conditions: the calibration of the table model's MC (bitcellmargins
    characterize, plans written here)."""
    plan = run / "calibration_plan.yaml"
    plan.write_text("name: lv_calibration\ndc_step: 0.005\nsets:\n"
                    f"  - {{name: w, corners: [{REF_WRITE[0]}], temperatures: [{REF_WRITE[1]}], vdd: [{REF_WRITE[2]}], "
                    "benches: [write_butterfly], mc: {samples: 40, seed: 1}}\n"
                    f"  - {{name: r, corners: [{REF_READ[0]}], temperatures: [{REF_READ[1]}], vdd: [{REF_READ[2]}], "
                    "benches: [read_butterfly], mc: {samples: 40, seed: 1}}\n")
    from bitcellmargins.characterize import characterize
    df = characterize(str(ROOT / "cells/sram6t/sram6t.sch"), plan, run / "calibration", workers=2, progress=False)
    df = df[(df["sample"] > 0) & (df.status == "ok")]
    w, r = df[df.set == "w"].wnm, df[df.set == "r"].read_snm
    return dict(write=(w.mean(), w.std(), w.mean() / w.std()), read=(r.mean(), r.std(), r.mean() / r.std()))


REF_WRITE = ("sf", -40, 0.81)    # the worst write and read conditions of the operating range
REF_READ = ("fs", 125, 0.81)
N_MC_MODEL = 200


DOC = ROOT / "cells" / "sram6t_lv" / "hand_analysis.md"
BEGIN, END = "<!-- simulated:begin -->", "<!-- simulated:end -->"


def compare(results, doc=DOC, predicted=OUT_CSV):
    """Fill section 10 of hand_analysis.md (between the markers): predicted (predicted.csv)
    against simulated (a sign-off results.csv, schematic view, 0.81-0.99 V)."""
    import pandas as pd
    pr = pd.read_csv(predicted)
    df = pd.concat([pd.read_csv(r) for r in results], ignore_index=True)
    df = df[(df.view == "schematic") & (df.status == "ok")]
    rng = df[df.vdd.isna() | df.vdd.round(3).isin(VDDS)]
    nom = rng[rng["sample"] == 0]

    def p(sec, q, cond=None, how=min):
        g = pr[(pr.section == sec) & (pr.quantity == q)]
        if cond is not None:
            g = g[g.condition == cond]
        return how(g.value)

    def worst(m, how=min, d=nom):
        g = d.dropna(subset=[m])
        r = g.loc[g[m].idxmin()] if how is min else g.loc[g[m].idxmax()]
        vdd = "" if pd.isna(r.vdd) else f" {r.vdd:g} V"
        return float(r[m]), f"{r.corner} {r.temp:g} C{vdd}"

    def mos(m):
        mc = rng[rng["sample"] > 0].dropna(subset=[m])
        g = mc.groupby(["corner", "temp", "vdd"])[m].agg(["mean", "std", "count"])
        g["r"] = g["mean"] / g["std"]
        k = g.r.idxmin()
        return g.loc[k], f"{k[0]} {k[1]:g} C {k[2]:g} V"
    # the chosen candidate: the one whose area is the chosen cell's (section 8)
    tag = next(c for c in pr[pr.section == 1].condition.unique()
               if abs(p(1, "cand_area", c) - p(8, "area")) < 1e-6)
    rows = []

    def add(metric, stat, pred, sim, unit="mV"):
        f = (lambda v: f"{v * 1e3:.0f} mV") if unit == "mV" else (lambda v: f"{v * 1e12:.3g} pA") \
            if unit == "pA" else (lambda v: f"{v:.2f}")
        rows.append(f"| {metric} | {stat} | {f(pred) if isinstance(pred, float) else pred} | "
                    f"{f(sim[0])} ({sim[1]}) |")
    add("read_snm", "worst nominal, 0.81-0.99 V", p(2, "read_snm"), worst("read_snm"))
    add("hold_snm", "worst nominal", p(2, "hold_snm"), worst("hold_snm"))
    add("wnm", "worst nominal", p(2, "wnm"), worst("wnm"))
    add("wnm", "sf -40 C 0.81 V", p(2, "wnm", "sf -40 0.81"),
        (float(nom[(nom.corner == "sf") & (nom.temp == -40) & (nom.vdd.round(2) == 0.81)].wnm.dropna().iloc[0]),
         "nominal"))
    add("vcell_rm", "worst nominal", p(3, "vcell_rm"), worst("vcell_rm"))
    add("drv", "worst, nominal", p(3, "drv", how=max), worst("drv", max))
    for c in ("tt", "ff"):
        g = nom[(nom.corner == c) & (nom.temp == 27) & (nom.vdd.round(2) == 0.9)].leak_total.dropna()
        add("leak_total", f"{c} 27 C 0.9 V", p(3, "leak", f"{c} 27"), (float(g.iloc[0]), "nominal"), "pA")
    add("tw_margin", "worst nominal", f"~ trip {p(3, 'vtrip') * 1e3:.0f} mV", worst("tw_margin"))
    for m, q, label in (("read_snm", "read", "read"), ("wnm", "write", "write")):
        st, at = mos(m)
        rows.append(f"| {m} mu/sigma | worst, 40 MC | {p(1, f'cand_{q}_cal', tag):.1f} (calibrated) | "
                    f"{st.r:.2f} (mu {st['mean'] * 1e3:.0f} mV, sigma {st['std'] * 1e3:.1f} mV, n={int(st['count'])}, "
                    f"{at}) |")
    table = ["| metric | condition / statistic | predicted | simulated (kit run, where) |", "|---|---|---|---|", *rows,
             "", f"Simulated: {', '.join(f'`{Path(r).name}`' for r in results)} (schematic view, 5 corners x "
             "-40/27/125 C x 0.81/0.9/0.99 V, nominal devices and 40 MC samples per condition); predicted: "
             "`build/hand_analysis_lv/predicted.csv`. Filled by `tools/hand_model_lv.py --compare`."]
    text = Path(doc).read_text()
    a, b = text.index(BEGIN) + len(BEGIN), text.index(END)
    Path(doc).write_text(text[:a] + "\n" + "\n".join(table) + "\n" + text[b:])
    print("\n".join(table))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--choose", default=None, help="force a size PD_W,PG_W,PU_L (um); default: the smallest "
                    "candidate meeting the target")
    ap.add_argument("--compare", nargs="+", default=None, metavar="RESULTS_CSV",
                    help="fill hand_analysis.md sec 10 from sign-off results instead of running the model")
    a = ap.parse_args(argv)
    if a.compare:
        return compare(a.compare)
    tabs, _ = build_tables()
    mm = mismatch_params()
    res = []

    def put(sec, q, cond, v, unit, note=""):
        res.append((sec, q, cond, float(v), unit, note))

    # calibration: table-model MC vs the kit's MC, both on the 1.2 V cell's sizes
    ref = kit_reference()
    s6 = (0.30, 0.15, 0.13)
    model = {m: mc_sample(cell_devices(tabs, *c[:2], s6), m, c[2], sigmas(s6, mm), N_MC_MODEL)
             for m, c in (("write", REF_WRITE), ("read", REF_READ))}
    calib = {m: ref[m][2] / model[m][2] for m in ("write", "read")}
    for m in ("write", "read"):
        put(6, f"calib_kit_mu_over_sigma_{m}", "sram6t", ref[m][2], "")
        put(6, f"calib_model_mu_over_sigma_{m}", "sram6t", model[m][2], "")
        put(6, f"calib_factor_{m}", "sram6t", calib[m], "")
    print(f"calibration (sram6t sizes): write kit {ref['write'][2]:.2f} model {model['write'][2]:.2f}; "
          f"read kit {ref['read'][2]:.2f} model {model['read'][2]:.2f}", flush=True)
    # 1. every candidate at 0.81 V (the lowest supply: worst read and write), 5 corners x -40/125 C
    screen = [(c, t, 0.81) for c in CORNERS for t in (-40, 125)]
    cands = [(pd, pg, pu) for pd in PD_W for pg in PG_W for pu in PU_L]
    table = []
    for size in cands:
        rows = analyse(tabs, size, mm, screen, with_mc=False)
        sig = sigmas(size, mm)
        t = dict(size=size, area=area(size)[0], read_snm=min(r["read_snm"] for r in rows),
                 wnm=min(r["wnm"] for r in rows), hold_snm=min(r["hold_snm"] for r in rows))
        for m, c in (("write", REF_WRITE), ("read", REF_READ)):
            mu, sd, mos = mc_sample(cell_devices(tabs, *c[:2], size), m, c[2], sig, N_MC_MODEL)
            t[f"{m}_mu"], t[f"{m}_sigma"], t[f"{m}_mos"] = mu, sd, mos
            t[f"{m}_cal"] = mos * calib[m]
        table.append(t)
        tag = "PD%.2f_PG%.2f_PUL%.2f" % size
        for k in ("area", "read_snm", "wnm", "hold_snm", "read_mos", "write_mos", "read_cal", "write_cal"):
            put(1, f"cand_{k}", tag, t[k], "")
        print(f"  {tag}: area {t['area']:.2f} um2  read SNM {t['read_snm']*1e3:.0f} mV  WNM {t['wnm']*1e3:.0f} mV  "
              f"MC read {t['read_mos']:.1f} (cal {t['read_cal']:.1f})  write {t['write_mos']:.1f} "
              f"(cal {t['write_cal']:.1f})", flush=True)
    target = REQ * MODEL_MARGIN
    ok = [t for t in table if t["read_cal"] >= target and t["write_cal"] >= target]
    best = min(ok, key=lambda t: t["area"]) if ok else None
    chosen = tuple(float(x) for x in a.choose.split(",")) if a.choose else best["size"]
    # 2. the chosen cell (and the 1.2 V cell's sizes) over the whole operating range
    full = [(c, t, v) for c in CORNERS for t in TEMPS for v in VDDS]
    rows = analyse(tabs, chosen, mm, full)
    sram6t = analyse(tabs, s6, mm, full, with_mc=False)
    sig = sigmas(chosen, mm)
    for r in rows:
        cond = f"{r['corner']} {r['temp']} {r['vdd']}"
        for k in ("hold_snm", "read_snm", "wnm", "read_mu", "read_sigma", "read_mos", "write_mu", "write_sigma",
                  "write_mos", "read_form", "write_form"):
            put(2, k, cond, r[k], "V" if "mos" not in k else "")
    for r in sram6t:
        cond = f"{r['corner']} {r['temp']} {r['vdd']}"
        for k in ("hold_snm", "read_snm", "wnm"):
            put(9, f"sram6t_{k}", cond, r[k], "V")
    # 3. VCELL read margin, trip point, leakage at VNOM; DRV
    extra = []
    for c in CORNERS:
        for t in TEMPS:
            d = cell_devices(tabs, c, t, chosen)
            e = dict(corner=c, temp=t)
            e["vcell_rm"] = min(vcell_rm(d, v) for v in VDDS)
            e["vtrip"] = min(vtrip(d, v) for v in VDDS)
            e["leak"] = leakage(d, VNOM)
            df_ = cell_devices(tabs, c, t, chosen, fine=True)
            e["drv"] = drv(df_)
            e["drv_6sigma"] = drv(df_, sig, 6.1, grid=0.01)
            e["leak_sram6t"] = leakage(cell_devices(tabs, c, t, s6), VNOM)
            extra.append(e)
            cond = f"{c} {t}"
            for k in ("vcell_rm", "vtrip", "leak", "drv", "drv_6sigma", "leak_sram6t"):
                put(3, k, cond, e[k], "A" if k.startswith("leak") else "V")
    for k, sv in sig.items():
        for name, v in zip(("delvto", "factuo", "dw_um", "dl_um"), sv):
            put(6, f"sigma_{name}_{k}", "-", v, "")
    ar, h, w = area(chosen)
    put(8, "area", "chosen", ar, "um2", f"{w:.3f} x {h:.3f} um")
    put(8, "area_sram6t", "-", area(s6)[0], "um2")
    write_outputs(res, table, best, chosen, rows, sram6t, extra, ref, model, calib)


def write_outputs(res, table, best, chosen, rows, sram6t, extra, ref, model, calib):
    write_csv(res, OUT_CSV, where="condition")

    def mv(v):
        return f"{v * 1e3:.0f}"
    fc = lambda c: f"{c[0]} {c[1]} C {c[2]} V"  # noqa: E731
    L = ["# sram6t_lv — hand model predictions", "",
         "Written by `tools/hand_model_lv.py` (`make hand-analysis-lv`): tabulated single-device curves "
         "(ngspice DC per corner and temperature, with d ln Id/dW and d ln Id/dL tables), the latch solved on "
         "them. All quantities: `build/hand_analysis_lv/predicted.csv`.", "",
         "## 0. Calibration of the model's Monte Carlo", "",
         f"Table-model MC ({N_MC_MODEL} cells, delvto, factuo, dW, dL of every device) against the kit's 40-sample "
         "MC, both on the 1.2 V cell's sizes (PD 0.30 / PG 0.15 / PU 0.15 x 0.13):", "",
         "| margin | condition | kit mu / sigma (mu/sigma) | model mu / sigma (mu/sigma) | factor kit/model |",
         "|---|---|---|---|---|"]
    for m, c in (("write", REF_WRITE), ("read", REF_READ)):
        L.append(f"| {'WNM' if m == 'write' else 'read SNM'} | {fc(c)} | {mv(ref[m][0])} / {ref[m][1] * 1e3:.1f} mV "
                 f"({ref[m][2]:.2f}) | {mv(model[m][0])} / {model[m][1] * 1e3:.1f} mV ({model[m][2]:.2f}) | "
                 f"{calib[m]:.2f} |")
    L += ["", "## 1. Candidates (PD W / PG W at L = 0.13 um, PU W = 0.15 um x L)", "",
          f"Nominal margins: worst of 5 corners x -40/125 C at 0.81 V. MC: mu/sigma of the model at "
          f"{fc(REF_WRITE)} (write) and {fc(REF_READ)} (read), and x the calibration factor (cal). Target: "
          f"cal >= {REQ} x {MODEL_MARGIN} = {REQ * MODEL_MARGIN:.1f} for both; the smallest such cell is chosen.", "",
          "| PD W | PG W | PU L | area um2 | hold SNM mV | read SNM mV | WNM mV | read mu/sigma (cal) | write mu/sigma (cal) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for t in table:
        s = t["size"]
        mark = " **chosen**" if s == chosen else ""
        L.append(f"| {s[0]:.2f} | {s[1]:.2f} | {s[2]:.2f}{mark} | {t['area']:.2f} | {mv(t['hold_snm'])} | "
                 f"{mv(t['read_snm'])} | {mv(t['wnm'])} | {t['read_mos']:.1f} ({t['read_cal']:.1f}) | "
                 f"{t['write_mos']:.1f} ({t['write_cal']:.1f}) |")
    L += ["", f"## 2. Chosen cell PD {chosen[0]:.2f} / PG {chosen[1]:.2f} / PU 0.15 x {chosen[2]:.2f} um vs the 1.2 V "
          "cell's sizes", "",
          "Nominal devices, worst over 5 corners x -40/27/125 C per VDD; MC columns (chosen cell): the linear + "
          "1-D Gauss-Hermite estimate (optimistic for the cold sf write, section 0), worst condition:", "",
          "| VDD | cell | hold SNM mV | read SNM mV | WNM mV | read mu/sigma | write mu/sigma |", "|---|---|---|---|---|---|---|"]
    for v in VDDS:
        for name, rr in (("sram6t_lv", rows), ("sram6t sizes", sram6t)):
            g = [r for r in rr if r["vdd"] == v]
            mc = (f"{min(r['read_mos'] for r in g):.1f} | {min(r['write_mos'] for r in g):.1f}"
                  if "read_mos" in g[0] else "- | -")
            L.append(f"| {v} | {name} | {mv(min(r['hold_snm'] for r in g))} | {mv(min(r['read_snm'] for r in g))} | "
                     f"{mv(min(r['wnm'] for r in g))} | {mc} |")
    L += ["", "## 3. Chosen cell per corner, 27 C, 0.9 V (nominal)", "",
          "| corner | hold SNM mV | read SNM mV | WNM mV |", "|---|---|---|---|"]
    for r in rows:
        if r["temp"] == 27 and r["vdd"] == VNOM:
            L.append(f"| {r['corner']} | {mv(r['hold_snm'])} | {mv(r['read_snm'])} | {mv(r['wnm'])} |")
    L += ["", "## 4. Chosen cell: VCELL read margin (worst of 0.81-0.99 V), read trip point, retention, hold "
          "leakage at 0.9 V", "",
          "| corner | temp C | VCELL RM mV | trip mV | DRV nominal mV | DRV 6.1 sigma mV | leakage pA (1.2 V cell's sizes) |",
          "|---|---|---|---|---|---|---|"]
    for e in extra:
        L.append(f"| {e['corner']} | {e['temp']} | {mv(e['vcell_rm'])} | {mv(e['vtrip'])} | {mv(e['drv'])} | "
                 f"{mv(e['drv_6sigma'])} | {e['leak'] * 1e12:.3g} ({e['leak_sram6t'] * 1e12:.3g}) |")
    ar, h, w = area(chosen)
    L += ["", f"## 5. Area: {ar:.3f} um2 ({w:.3f} x {h:.3f} um) against {area((0.30, 0.15, 0.13))[0]:.3f} um2 "
          "for the 1.2 V cell's sizes (same formula; the drawn sram6t is 3.99 um2).", ""]
    OUT_MD.parent.mkdir(parents=True, exist_ok=True)
    OUT_MD.write_text("\n".join(L) + "\n")
    print(f"wrote {OUT_CSV} and {OUT_MD}")


if __name__ == "__main__":
    main()
