#!/usr/bin/env python3
"""Hand model of the 6T cell: the predicted numbers of cells/sram6t/hand_analysis.md.

Run by `make hand-analysis` after tools/device_iv.py.  Reads the device table
build/hand_analysis/device_iv.csv (per corner: Ioff, Vt, SS, DIBL, alpha-power
fit of PD n0.30, PG n0.15, PU p0.15, plus the divider block) and the mismatch
parameters of sg13g2_moslv_mismatch.lib, and evaluates

  Sec. 2  read SNM: Seevinck's formula, numeric square-law and numeric
          alpha-power (+DIBL) butterflies, per corner; hold SNM (alpha-power)
  Sec. 3  WNM: alpha-power write butterfly; divider gap VM_read - V_write0
  Sec. 4  DRV: subthreshold butterfly, nominal and with k-sigma latch mismatch
  Sec. 5  hold leakage: sum of Ioff plus gate tunnelling (small ngspice .op)
  Sec. 6  mismatch sigma per device, SNM/WNM sensitivities, MC mu and sigma
  Sec. 7  sigma needed for a 1 Mb array, 40-sample confidence factor
  Sec. 8  VCELL read margin (cell supply lowered, WL = BL = 1.2 V)

Outputs: build/hand_analysis/predicted.csv (all quantities) and the committed
summary cells/sram6t/hand_predicted.md.  numpy only (plus the kit's
butterfly_squares); the gate-current check calls ngspice in batch mode.
"""
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from bitcellmargins.metrics import butterfly_squares  # noqa: E402

RUN = ROOT / "build" / "hand_analysis"
DEV_CSV = RUN / "device_iv.csv"
OUT_CSV = RUN / "predicted.csv"
OUT_MD = ROOT / "cells" / "sram6t" / "hand_predicted.md"

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
VDD = 1.2
VT_TH = 0.025852          # kT/q at 27 C
W = dict(pd=0.30, pg=0.15, pu=0.15)
L = 0.13
TYPE = dict(pd="nmos", pg="nmos", pu="pmos")
N_MBIT = 2 ** 20           # Sec. 7: 1 Mb array
P_DIE = 1e-3               # at most one failing die in a thousand
N_MC = 40                  # spec: mu/sigma from 40 MC runs


# ----------------------------------------------------------------- inputs
def read_devices(path=DEV_CSV):
    """device table -> dev[(corner, 'nmos'|'pmos', w)] and the divider block cell[corner]."""
    if not path.exists():
        sys.exit(f"{path} missing: run tools/device_iv.py first (make hand-analysis)")
    with open(path) as f:
        rows = list(csv.reader(f))
    head, dev, cell, i = rows[0], {}, {}, 1
    while i < len(rows) and rows[i] and rows[i][0] != "corner":
        d = dict(zip(head, rows[i]))
        dev[(d["corner"], d["device"][-4:], float(d["w_um"]))] = {
            k: float(v) for k, v in d.items() if k not in ("corner", "device")}
        i += 1
    while i < len(rows) and (not rows[i] or rows[i][0] != "corner"):
        i += 1
    if i < len(rows):
        chead = rows[i]
        for r in rows[i + 1:]:
            if r:
                cell[r[0]] = {k: float(v) for k, v in zip(chead[1:], r[1:])}
    return dev, cell


def cell_devices(dev, c):
    return {k: dev[(c, TYPE[k], W[k])] for k in ("pd", "pg", "pu")}


PER_W = ("idsat", "ilin", "ioff", "k_alpha")     # device-table columns that scale with W


def device_at(dev, c, typ, w):
    """Device parameters of (corner, type) at any width w (um): linear
    interpolation in W between the measured widths of device_iv.csv (0.15-1.0 um)
    of the per-micron currents (idsat, ilin, ioff, K of the alpha-power law) and of
    the other parameters (Vt, alpha, Vdsat, DIBL, SS); above the widest measured
    device the per-micron values of that device are kept.  The narrow-width effect
    is thus carried by the measured points, not by a W/L scaling."""
    ws = sorted(k[2] for k in dev if k[0] == c and k[1] == typ)
    if not ws:
        raise KeyError(f"no {typ} devices at corner {c} in {DEV_CSV}")
    if w in ws:
        return dict(dev[(c, typ, w)])
    wq = min(max(w, ws[0]), ws[-1])
    hi = next(x for x in ws if x >= wq)
    lo = ws[max(ws.index(hi) - 1, 0)]
    t = 0.0 if hi == lo else (wq - lo) / (hi - lo)
    a, b = dev[(c, typ, lo)], dev[(c, typ, hi)]
    out = {}
    for k in a:
        if k in PER_W:
            out[k] = ((1 - t) * a[k] / lo + t * b[k] / hi) * w
        else:
            out[k] = (1 - t) * a[k] + t * b[k]
    out["w_um"] = w
    return out


def sized_cell(dev, c, pd=None, pg=None, pu=None):
    """{pd, pg, pu} device parameters of a cell with the given widths (um)."""
    ws = dict(pd=pd or W["pd"], pg=pg or W["pg"], pu=pu or W["pu"])
    return {k: device_at(dev, c, TYPE[k], ws[k]) for k in ("pd", "pg", "pu")}


def divider_gap(d, vdd=VDD):
    """Write voltage margin VM_read - V_write0 of a cell (alpha-power devices):
    V_write0 = node '1' pulled by PG to BL = 0 against PU; VM_read = trip point of
    the read-loaded inverter (Sec. 3)."""
    pg, pu = alpha_power(d["pg"]), alpha_power(d["pu"])
    v = np.array([0.0])
    v = node_solve(lambda x, o: pg(vdd + 0 * o, o) - pu(vdd + 0 * o, vdd - o), v, vdd, 60)[0]
    vin, vout = vtc_alpha(d, "read", vdd=vdd)
    k = np.nonzero(vout - vin <= 0)[0]
    vm = float(vin[k[0]]) if len(k) else float("nan")
    return vm - float(v)


def ratio_predictions(dev, c, pd=None, pg=None, pu=None):
    """Predicted read SNM, WNM (write butterfly) and the divider gap of a sized cell."""
    d = sized_cell(dev, c, pd, pg, pu)
    rd = vtc_alpha(d, "read")
    return dict(read_snm=min_square(rd, rd), wnm_butterfly=write_lobe(d), wnm_gap=divider_gap(d))


def mismatch_params():
    """delvto / factuo sigma coefficients (and the absolute dW / dL sigmas, m) of the lv MOS mismatch library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT not set")
    lib = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    p = dict(re.findall(r"\.param\s+sg13g2_lv_(\w+_mm)\s*=\s*([-+0-9.eE]+)", lib.read_text()))
    return {t: dict(delvto=float(p[f"{t}_delvto_mm"]), factuo=float(p[f"{t}_factuo_mm"]),
                    dw=float(p[f"{t}_dw_mm"]), dl=float(p[f"{t}_dl_mm"]))
            for t in ("nmos", "pmos")}


# ----------------------------------------------------------------- device models
def alpha_power(p, dvt=0.0, eta_scale=1.0):
    """Sakurai-Newton alpha-power current with DIBL; |Vgs|, |Vds| >= 0."""
    K, a, va, vds0 = p["k_alpha"], p["alpha"], p["vt_alpha"] + dvt, p["vdsat"]
    eta = eta_scale * p["dibl"]
    vov0 = VDD - p["vt_alpha"]

    def I(vgs, vds):
        vov = np.maximum(vgs - va - eta * (VDD - vds), 0.0)
        vdsat = np.maximum(vds0 * (vov / vov0) ** (a / 2), 1e-6)
        x = np.clip(vds / vdsat, 0, 1)
        return K * vov ** a * (2 - x) * x
    return I


def subthreshold(p, dvt=0.0):
    """I0 exp((Vgs - dVt + eta (Vds - 1.2)) / (n kT/q)) (1 - exp(-Vds q/kT)), I0 = Ioff."""
    n = p["ss_mv_dec"] / 1e3 / (VT_TH * np.log(10))
    I0, eta = p["ioff"], p["dibl"]
    return lambda vgs, vds: I0 * np.exp((vgs - dvt + eta * (vds - VDD)) / (n * VT_TH)) * (1 - np.exp(-vds / VT_TH))


def square_law(beta, vt):
    def I(vgs, vds):
        vov = np.maximum(vgs - vt, 0)
        return np.where(vds >= vov, beta / 2 * vov ** 2, beta * (vov - vds / 2) * vds)
    return I


# ----------------------------------------------------------------- transfer curves
def node_solve(net, x, vmax, n):
    """Output node voltage o in [0, vmax] where net(x, o) = 0 (net increasing in o)."""
    lo, hi = np.zeros_like(x), np.full_like(x, vmax)
    for _ in range(n):
        m = (lo + hi) / 2
        pos = net(x, m) > 0
        hi, lo = np.where(pos, m, hi), np.where(pos, lo, m)
    return (lo + hi) / 2


def vtc_alpha(d, mode, vdd=VDD, dvt=(0, 0, 0), npts=601):
    """Half-cell VTC, alpha-power devices d = {pd, pg, pu}; mode hold | read | write0."""
    pd, pg, pu = (alpha_power(d[k], dvt[i]) for i, k in enumerate(("pd", "pg", "pu")))
    vin = np.linspace(0, vdd, npts)

    def net(x, o):   # current out of the node: pull-down minus pull-up
        i = pd(x, o) - pu(vdd - x, vdd - o)
        if mode == "read":
            i = i - pg(vdd - o, vdd - o)       # WL = BL = VDD
        elif mode == "write0":
            i = i + pg(vdd, o)                 # WL = VDD, BL = 0
        return i
    return vin, node_solve(net, vin, vdd, 60)


def vtc_vcell(d, vc, npts=601):
    """Read VTC with the cell supply lowered to vc, WL = BL = 1.2 V."""
    pd, pg, pu = (alpha_power(d[k]) for k in ("pd", "pg", "pu"))
    vin = np.linspace(0, vc, npts)
    out = node_solve(lambda x, o: pd(x, o) - pu(vc - x, vc - o) - pg(VDD - o, VDD - o), vin, VDD, 60)
    return vin, np.minimum(out, vc)


def vtc_sub(d, v, dvt=(0, 0, 0), npts=801):
    """Hold VTC in subthreshold at supply v (WL = 0, BL = v: the off PG leaks into the node)."""
    pd, pg, pu = (subthreshold(d[k], dvt[i]) for i, k in enumerate(("pd", "pg", "pu")))
    vin = np.linspace(0, v, npts)
    return vin, node_solve(lambda x, o: pd(x, o) - pu(v - x, v - o) - pg(0.0, v - o), vin, v, 80)


def vtc_square(vt, r, q, npts=1201):
    """Seevinck's read VTC: square-law PD (beta r), PG (1), PU (q), one Vt."""
    pd, pg, pu = square_law(r, vt), square_law(1, vt), square_law(q, vt)
    vin = np.linspace(0, VDD, npts)
    return vin, node_solve(lambda x, o: pd(x, o) - pu(VDD - x, VDD - o) - pg(VDD - o, VDD - o), vin, VDD, 60)


def squares(a, b):
    return butterfly_squares(a[0], a[1], b[1])


def min_square(a, b):
    try:
        return min(squares(a, b))
    except ValueError:
        return -1.0


# ----------------------------------------------------------------- Sec. 2 / 3
def seevinck(vt, r, q, vdd=VDD):
    """Seevinck, List, Lohstroh (JSSC 1987) read SNM; nan where k has no real value."""
    vs = vdd - vt
    vr = vs - r / (r + 1) * vt
    arg = (r + 1) / (r + 1 - vs ** 2 / vr ** 2)
    if arg < 0:
        return float("nan")
    k = r / (r + 1) * (math.sqrt(arg) - 1)
    return (vt - 1 / (k + 1) * ((vdd - (2 * r + 1) / (r + 1) * vt) / (1 + r / (k * (r + 1)))
            - (vdd - 2 * vt) / (1 + k * r / q + math.sqrt(r / q * (1 + 2 * k + r / q * k ** 2)))))


def beta_ratios(d):
    """Square-law beta = 2 Idsat / (VDD - Vt_lin)^2 per device (own Vt); r = PD/PG, q = PU/PG."""
    b = {k: 2 * p["idsat"] / (VDD - p["vt_cc_lin"]) ** 2 for k, p in d.items()}
    vt = float(np.mean([p["vt_cc_lin"] for p in d.values()]))
    return vt, b["pd"] / b["pg"], b["pu"] / b["pg"]


def write_lobe(d, dvt_w=(0, 0, 0), dvt_o=(0, 0, 0)):
    """Write margin of one butterfly (node A written to 0): minus the lobe-1 side."""
    return -squares(vtc_alpha(d, "write0", dvt=dvt_w), vtc_alpha(d, "read", dvt=dvt_o))[0]


# ----------------------------------------------------------------- Sec. 4
def drv_nominal(d):
    vs = np.arange(0.03, 0.5, 0.005)
    for v in vs:
        a = vtc_sub(d, v)
        if min_square(a, a) > 0:
            return float(v)
    return float("nan")


def drv_mismatch(d, k, sig_pd, sig_pu):
    """DRV with the four latch devices shifted by k*sigma/2 each towards the other state
    (PD_A +, PU_A -, PD_B -, PU_B +); first VDD (10 mV grid) with SNM > 0 on it and the next 3 points."""
    f = k / 2.0
    d1, d2 = (f * sig_pd, 0, -f * sig_pu), (-f * sig_pd, 0, f * sig_pu)
    vs = np.arange(0.03, 0.6, 0.01)
    ok = np.array([min_square(vtc_sub(d, v, d1), vtc_sub(d, v, d2)) > 0 for v in vs])
    for i in range(len(vs)):
        if ok[i] and ok[i + 1:i + 4].all():
            return float(vs[i])
    return float("nan")


# ----------------------------------------------------------------- Sec. 5
def gate_currents(corner):
    """Gate tunnelling of the hold state (ngspice .op): on PD 0.30 (Vgs = 1.2, Vds = 0),
    on PU 0.15 (Vgs = -1.2, Vds = 0), off PG 0.15 on the '1' side (WL = 0, both ends 1.2 V)."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    net = RUN / f"ig_{corner}.cir"
    net.write_text("\n".join([
        f"* hold-state gate currents, corner {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{corner}", ".temp 27",
        "vg1 g1 0 1.2", "xpd 0 g1 0 0 sg13_lv_nmos w=0.3u l=0.13u",
        "vs2 s2 0 1.2", "vg2 g2 0 0", "xpu s2 g2 s2 s2 sg13_lv_pmos w=0.15u l=0.13u",
        "vd3 d3 0 1.2", "vg3 g3 0 0", "xpg d3 g3 d3 0 sg13_lv_nmos w=0.15u l=0.13u",
        ".control", "op", "print i(vg1) i(vg2) i(vg3)", ".endc", ".end", ""]))
    r = subprocess.run(["ngspice", "-b", net.name], cwd=RUN, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    got = dict(re.findall(r"i\((vg\d)\)\s*=\s*([-+0-9.eE]+)", r.stdout))
    if r.returncode != 0 or len(got) != 3:
        sys.stderr.write(r.stdout[-2000:] + r.stderr[-2000:])
        sys.exit(f"ngspice failed on {net}")
    return dict(pd_on=abs(float(got["vg1"])), pu_on=abs(float(got["vg2"])), pg_off=abs(float(got["vg3"])))


# ----------------------------------------------------------------- Sec. 6 / 7
def sigma_vt(d, mm):
    """Equivalent Vt sigma per device: delvto and factuo (x Vov/alpha) in quadrature (V)."""
    out = {}
    for k, p in d.items():
        m = mm[TYPE[k]]
        area = W[k] * L
        s_dvt = m["delvto"] / math.sqrt(area)
        s_fu = m["factuo"] / math.sqrt(area)
        s_as_vt = s_fu * (VDD - p["vt_alpha"]) / p["alpha"]
        out[k] = dict(area=area, delvto=s_dvt, factuo=s_fu, factuo_vt=s_as_vt, total=math.hypot(s_dvt, s_as_vt))
    return out


def sensitivities(fun, base, e=0.01):
    """d fun / d Vt for the 6 devices [A: PD PG PU, B: PD PG PU] by forward difference."""
    s = []
    for side in range(2):
        for i in range(3):
            dd = [0, 0, 0]
            dd[i] = e
            args = (tuple(dd), (0, 0, 0)) if side == 0 else ((0, 0, 0), tuple(dd))
            s.append((fun(*args) - base) / e)
    return np.array(s)


def min_of_two(mu, s_own, s_mirror, sig):
    """mu, sigma of min(X1, X2): X1 = mu + s.dv, X2 its mirror image (A <-> B)
    (bivariate normal, equal variances: E = mu - sigma sqrt((1-rho)/pi),
    var = sigma^2 (1 - (1-rho)/pi))."""
    var = float(np.sum((s_own * sig) ** 2))
    cov = float(np.sum(s_own * s_mirror * sig ** 2))
    sg = math.sqrt(var)
    rho = cov / var
    return dict(sigma_lobe=sg, rho=rho, mu=mu - sg * math.sqrt((1 - rho) / math.pi),
                sigma=sg * math.sqrt(1 - (1 - rho) / math.pi))


def z_of_q(p):
    lo, hi = 0.0, 40.0
    for _ in range(200):
        m = (lo + hi) / 2
        if 0.5 * math.erfc(m / math.sqrt(2)) > p:
            lo = m
        else:
            hi = m
    return (lo + hi) / 2


# ----------------------------------------------------------------- main
def main():
    dev, cell = read_devices()
    mm = mismatch_params()
    res = []   # (section, quantity, corner, value, unit, note)

    def put(sec, q, c, v, unit, note=""):
        res.append((sec, q, c, float(v), unit, note))
        print(f"  {q:28s} {c:6s} {v:12.5g} {unit:5s} {note}")

    print("Sec. 1  beta ratios (square law, own Vt)")
    for c in CORNERS:
        vt, r, q = beta_ratios(cell_devices(dev, c))
        put(1, "vt_mean_lin", c, vt, "V")
        put(1, "beta_r_pd_pg", c, r, "")
        put(1, "beta_q_pu_pg", c, q, "")

    print("Sec. 2  read SNM (alpha-power + DIBL predicted), hold SNM, Seevinck check")
    for c in CORNERS:
        d = cell_devices(dev, c)
        rd = vtc_alpha(d, "read")
        put(2, "read_snm", c, min(squares(rd, rd)), "V", "alpha-power butterfly")
        hd = vtc_alpha(d, "hold")
        put(2, "hold_snm", c, min(squares(hd, hd)), "V", "alpha-power butterfly")
        vt, r, q = beta_ratios(d)
        put(2, "read_snm_seevinck", c, seevinck(vt, r, q), "V", "formula (valid for Vt/VDD < ~0.37)")
        sq = vtc_square(vt, r, q)
        put(2, "read_snm_squarelaw", c, min(squares(sq, sq)), "V", "numeric square-law butterfly")
    for vt, r, q in [(0.4, 2, 1), (0.3, 3, 1), (0.5, 1.5, 0.6)]:
        sq = vtc_square(vt, r, q)
        tag = f"vt{vt}_r{r}_q{q}"
        put(2, "seevinck_check_formula", tag, seevinck(vt, r, q), "V")
        put(2, "seevinck_check_numeric", tag, min(squares(sq, sq)), "V")

    print("Sec. 3  write")
    for c in CORNERS:
        d = cell_devices(dev, c)
        put(3, "wnm_butterfly", c, write_lobe(d), "V", "alpha-power write butterfly")
        if c in cell:
            put(3, "wnm_divider_gap", c, cell[c]["vm_read"] - cell[c]["v_write0"], "V", "VM_read - V_write0")

    print("Sec. 4  retention")
    tt = cell_devices(dev, "tt")
    n_tt = np.mean([tt[k]["ss_mv_dec"] / 1e3 / (VT_TH * np.log(10)) for k in ("pd", "pu")])
    put(4, "n_subthreshold", "tt", n_tt, "", "mean of PD and PU")
    put(4, "vdd_min_balanced", "tt", 2 * VT_TH * math.log(1 + n_tt), "V", "2 kT/q ln(1+n)")
    for c in CORNERS:
        d = cell_devices(dev, c)
        put(4, "ioff_pu_over_pd", c, d["pu"]["ioff"] / d["pd"]["ioff"], "")
        put(4, "drv", c, drv_nominal(d), "V", "nominal, subthreshold butterfly, 5 mV grid")
    sv = sigma_vt(tt, mm)
    for k in (3.0, 6.1):
        for c in ("tt", "sf", "fs"):
            put(4, f"drv_mm_{k:.1f}sigma", c, drv_mismatch(cell_devices(dev, c), k, sv["pd"]["delvto"], sv["pu"]["delvto"]),
                "V", "latch shifted k*sigma_delvto/2 per device, 10 mV grid")

    print("Sec. 5  hold leakage")
    for c in CORNERS:
        d = cell_devices(dev, c)
        ioff = d["pd"]["ioff"] + d["pu"]["ioff"] + d["pg"]["ioff"]
        ig = gate_currents(c)
        put(5, "leak_ioff_sum", c, ioff, "A", "Ioff PD + PU + PG")
        put(5, "ig_pd_on", c, ig["pd_on"], "A")
        put(5, "ig_pu_on", c, ig["pu_on"], "A")
        put(5, "ig_pg_off", c, ig["pg_off"], "A")
        put(5, "leak_total", c, ioff + sum(ig.values()), "A", "Ioff sum + gate tunnelling")

    print("Sec. 6  mismatch")
    for k in ("pd", "pg", "pu"):
        s = sv[k]
        put(6, f"sigma_delvto_{k}", "tt", s["delvto"], "V")
        put(6, f"sigma_factuo_{k}", "tt", s["factuo"], "")
        put(6, f"sigma_factuo_as_vt_{k}", "tt", s["factuo_vt"], "V")
        put(6, f"sigma_vt_total_{k}", "tt", s["total"], "V")
    sig = np.array([sv[k]["total"] for k in ("pd", "pg", "pu")] * 2)
    sig_dvt = np.array([sv[k]["delvto"] for k in ("pd", "pg", "pu")] * 2)

    def mirror(s):
        return np.concatenate([s[3:], s[:3]])

    names = ["A_pd", "A_pg", "A_pu", "B_pd", "B_pg", "B_pu"]
    stats = {}
    for mode in ("read", "hold"):
        def lobe(da, db, mode=mode):
            return squares(vtc_alpha(tt, mode, dvt=da), vtc_alpha(tt, mode, dvt=db))[0]
        b0 = lobe((0, 0, 0), (0, 0, 0))
        s = sensitivities(lobe, b0)
        for n_, v in zip(names, s):
            put(6, f"dS_dVt_{mode}_{n_}", "tt", v, "V/V")
        st = min_of_two(b0, s, mirror(s), sig)
        put(6, f"{mode}_sigma_lobe", "tt", st["sigma_lobe"], "V")
        put(6, f"{mode}_sigma_lobe_delvto_only", "tt", math.sqrt(np.sum((s * sig_dvt) ** 2)), "V")
        put(6, f"{mode}_rho_lobes", "tt", st["rho"], "")
        put(6, f"{mode}_mc_mu", "tt", st["mu"], "V", "min of two lobes")
        put(6, f"{mode}_mc_sigma", "tt", st["sigma"], "V")
        put(6, f"{mode}_mc_mu_over_sigma", "tt", st["mu"] / st["sigma"], "")
        put(6, f"{mode}_lobe_over_sigma_lobe", "tt", b0 / st["sigma_lobe"], "")
        stats[mode] = st
    w0 = write_lobe(tt)
    s = sensitivities(lambda dw, do: write_lobe(tt, dw, do), w0)
    for n_, v in zip(["w_pd", "w_pg", "w_pu", "o_pd", "o_pg", "o_pu"], s):
        put(6, f"dW_dVt_{n_}", "tt", v, "V/V", "w = written side, o = other side")
    st = min_of_two(w0, s, mirror(s), sig)
    put(6, "write_sigma_butterfly", "tt", st["sigma_lobe"], "V")
    put(6, "write_rho", "tt", st["rho"], "")
    put(6, "write_mc_mu", "tt", st["mu"], "V", "min of write-0 / write-1")
    put(6, "write_mc_sigma", "tt", st["sigma"], "V")
    put(6, "write_mc_mu_over_sigma", "tt", st["mu"] / st["sigma"], "")

    print("Sec. 7  array sigma")
    for n_cells, tag in ((N_MBIT, "1Mb"), (10 ** 6, "1e6")):
        p = -math.log(1 - P_DIE) / n_cells
        put(7, "p_cell", tag, p, "")
        put(7, "z_one_sided", tag, z_of_q(p), "")
        put(7, "z_two_sided", tag, z_of_q(p / 2), "")
    dof = N_MC - 1
    chi2 = dof * (1 - 2 / (9 * dof) - 1.645 * math.sqrt(2 / (9 * dof))) ** 3
    fac = math.sqrt(dof / chi2)
    put(7, "chi2_0.05", f"dof{dof}", chi2, "", "Wilson-Hilferty")
    put(7, "sigma_upper_factor", f"n{N_MC}", fac, "", "95 % upper bound of sigma")
    z2 = z_of_q(-math.log(1 - P_DIE) / N_MBIT / 2)
    put(7, "required_mu_over_sigma", f"n{N_MC}", round(z2, 1) * fac, "", "6.1 x upper factor")

    print("Sec. 8  VCELL read margin")
    for c in CORNERS:
        d = cell_devices(dev, c)
        vc = VDD
        for vc in np.arange(VDD, 0.3, -0.01):
            a = vtc_vcell(d, vc)
            if min_square(a, a) <= 0.0:
                break
        put(8, "vcell_flip", c, vc, "V", "first VCELL (10 mV steps) with no read square")
        put(8, "vcell_rm", c, VDD - vc, "V")

    write_outputs(res)


def write_csv(res, path, where="corner"):
    """The (section, quantity, where, value, unit, note) rows of a hand model as CSV."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["section", "quantity", where, "value", "unit", "note"])
        for r in res:
            w.writerow([r[0], r[1], r[2], f"{r[3]:.6g}", r[4], r[5]])


def write_outputs(res):
    RUN.mkdir(parents=True, exist_ok=True)
    write_csv(res, OUT_CSV)
    v = {(r[1], r[2]): r[3] for r in res}

    def rng(q, cs=CORNERS, scale=1.0, fmt="{:.3f}"):
        xs = [v[(q, c)] * scale for c in cs]
        return fmt.format(min(xs)) + " - " + fmt.format(max(xs))

    md = ["# sram6t: hand-model predictions",
          "",
          "Written by `make hand-analysis` (`python tools/hand_model.py`, from "
          "`build/hand_analysis/device_iv.csv`); do not edit by hand. "
          "Derivations: `hand_analysis.md`. All quantities: `build/hand_analysis/predicted.csv`.",
          "",
          "| corner | read SNM V | hold SNM V | WNM butterfly V | WNM divider gap V | VCELL RM V | DRV nominal V | leak_total pA |",
          "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        md.append(f"| {c} | {v[('read_snm', c)]:.3f} | {v[('hold_snm', c)]:.3f} | {v[('wnm_butterfly', c)]:.3f} | "
                  f"{v.get(('wnm_divider_gap', c), float('nan')):.3f} | {v[('vcell_rm', c)]:.2f} | "
                  f"{v[('drv', c)]:.3f} | {v[('leak_total', c)] * 1e12:.1f} |")
    md += ["",
           "| quantity (tt unless stated) | predicted |",
           "|---|---|",
           f"| read SNM, Seevinck formula / square-law numeric (ff) | {v[('read_snm_seevinck', 'ff')]:.3f} / {v[('read_snm_squarelaw', 'ff')]:.3f} V |",
           f"| DRV with latch mismatch, 3 sigma (tt, sf, fs) | {rng('drv_mm_3.0sigma', ('tt', 'sf', 'fs'))} V |",
           f"| DRV with latch mismatch, 6.1 sigma (tt, sf, fs) | {rng('drv_mm_6.1sigma', ('tt', 'sf', 'fs'))} V |",
           f"| balanced-latch VDD_min 2 kT/q ln(1+n) | {v[('vdd_min_balanced', 'tt')] * 1e3:.0f} mV |",
           f"| sigma Vt equiv. PD / PG / PU | {v[('sigma_vt_total_pd', 'tt')] * 1e3:.1f} / "
           f"{v[('sigma_vt_total_pg', 'tt')] * 1e3:.1f} / {v[('sigma_vt_total_pu', 'tt')] * 1e3:.1f} mV |",
           f"| read SNM lobe sigma (delvto only), rho | {v[('read_sigma_lobe', 'tt')] * 1e3:.1f} "
           f"({v[('read_sigma_lobe_delvto_only', 'tt')] * 1e3:.1f}) mV, {v[('read_rho_lobes', 'tt')]:.2f} |",
           f"| read SNM MC mu / sigma (mu/sigma) | {v[('read_mc_mu', 'tt')]:.3f} V / "
           f"{v[('read_mc_sigma', 'tt')] * 1e3:.1f} mV ({v[('read_mc_mu_over_sigma', 'tt')]:.1f}) |",
           f"| WNM MC mu / sigma (mu/sigma) | {v[('write_mc_mu', 'tt')]:.3f} V / "
           f"{v[('write_mc_sigma', 'tt')] * 1e3:.1f} mV ({v[('write_mc_mu_over_sigma', 'tt')]:.1f}) |",
           f"| hold SNM lobe / lobe sigma | {v[('hold_snm', 'tt')]:.3f} V / {v[('hold_sigma_lobe', 'tt')] * 1e3:.1f} mV "
           f"({v[('hold_lobe_over_sigma_lobe', 'tt')]:.0f}) |",
           f"| z for 1 Mb, one- / two-sided | {v[('z_one_sided', '1Mb')]:.2f} / {v[('z_two_sided', '1Mb')]:.2f} |",
           f"| required sample mu/sigma from {N_MC} MC runs | {v[('required_mu_over_sigma', f'n{N_MC}')]:.1f} |",
           ""]
    OUT_MD.write_text("\n".join(md))
    print(f"wrote {OUT_CSV} and {OUT_MD}")


if __name__ == "__main__":
    main()
