"""Characterisation of the sram16x16 macro in ngspice (drawn periphery + array +
column sense, schematic view) for its Liberty view.

Two transients per corner on benches/macro_pattern.sch (the macro with its
supplies; sources written here):

* ``leakage``: DC operating point of the idle macro with every cell's state set.
* ``arcs``: rows 0/1 written with P / ~P (P = 0x5555), then reads that toggle
  every DOUT, one input transition of SAE per pair of reads, and a different
  load on every group of four DOUTs: SAE -> DOUT delay and transition (rise and
  fall) for each (SAE slew, DOUT load) of the NLDM grid; WLIN pin -> |BL - BLB|
  = 100 mV (read development, the WLIN setup to SAE); SAE -> latch switched
  (90 %, the SAE minimum pulse); PCHB low -> the written-low bit line back to
  90 % VDD (precharge, the PCHB minimum low pulse); input pin capacitance from
  the charge a source delivers during its own edge; energy of a read that does
  not toggle DOUT and of a write that flips all 16 bits (VDD supply charge x
  VDD).
* ``timing`` (sweep, repeated with a narrower window): four tests in one
  transient, each on its own row prefilled with P and then written with ~P
  (even columns write 0 = DIN falling, odd columns 1 = DIN rising), the timing
  offset being different in each column pair (8 values per polarity), read
  back through DOUT:
    setup   DIN changes from P to ~P at WE rise - d        (pass: ~P stored)
    hold    DIN returns from ~P to P at WE fall + h        (pass: ~P stored)
    write   WE falls at WLIN rise + w (WLIN stays high)    (pass: ~P stored)
    wlhold  row 6 written, row 5 (P) word line rises at WE fall + g (pass: row 5 keeps P)
  The constraint is the smallest offset from which on every larger one passes.

All edges are linear ramps; times of edges are their 50 % points; slews are
20-80 % (as the kit's standard-cell Liberty).
"""
from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass, field

from .macrosim import N, bit, run_ngspice

P = 0x5555
NP = P ^ 0xFFFF
TR = 20e-12                 # default edge (0-100 %)
TC = 2.0e-9                 # characterisation cycle
# cycle-relative event times (s)
T_PCH_OFF = 0.40e-9         # PCHB rises (precharge ends); falls at the cycle start
T_DIN = 0.05e-9
T_WE_ON, T_WL_ON = 0.45e-9, 0.50e-9
T_WE_OFF, T_WL_OFF = 0.90e-9, 1.00e-9        # write: WE is the strobe, WL falls after it
T_SAE, T_SAE_OFF, T_RWL_OFF = 0.80e-9, 1.40e-9, 0.95e-9
T_SAMPLE = TC + 0.30e-9     # DOUT sampled in the next cycle, before its SAE edge (the latch holds)
SLEWS = (0.02e-9, 0.10e-9, 0.30e-9)          # SAE 20-80 % transition (index_1)
LOADS = (0.002e-12, 0.008e-12, 0.03e-12, 0.1e-12)   # DOUT load (index_2), 4 columns each
SENSE = 0.10                                  # V, bit-line differential at the SAE edge

CORNERS = [("tt", 27.0, 1.2), ("ss", 27.0, 1.2), ("ff", 27.0, 1.2), ("sf", 27.0, 1.2), ("fs", 27.0, 1.2),
           ("ss", -40.0, 1.08), ("ss", 125.0, 1.08), ("ff", 125.0, 1.32)]


def corner_name(corner, temp, vdd) -> str:
    t = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{corner}_{vdd:.2f}V_{t}C".replace(".", "p")


class Stim:
    """Piece-wise linear sources; every edge is a linear ramp around its 50 % time."""

    def __init__(self, vdd, nodes, init=0):
        self.vdd = vdd
        self.pts = {n: [(0.0, init)] for n in nodes}

    def level(self, node):
        return self.pts[node][-1][1]

    def set(self, node, t50, v, ramp=TR):
        """Ramp ``node`` to level v (0/1) with its 50 % point at t50 (no-op if already v)."""
        pts = self.pts[node]
        if pts[-1][1] == v:
            return
        a = t50 - ramp / 2
        if a <= pts[-1][0]:
            raise ValueError(f"{node}: edge at {t50:.4g} s overlaps the previous one at {pts[-1][0]:.4g} s")
        pts += [(a, pts[-1][1]), (t50 + ramp / 2, v)]

    def lines(self):
        out = []
        for n, pts in self.pts.items():
            body = " ".join(f"{t:.6g} {'vdd' if v else 0}" for t, v in pts).replace(" vdd", " 'vdd'")
            out.append(f"V{n} {n} 0 pwl({body})")
        return out


def _nodes():
    return ([f"wlin{r}" for r in range(N)] + [f"we{c}" for c in range(N)] + [f"din{c}" for c in range(N)]
            + ["pchb", "sae"])


def _precharge(s, t0):
    s.set("pchb", t0 + TR / 2 + 1e-12, 0)
    s.set("pchb", t0 + T_PCH_OFF, 1)


def write_cycle(s, t0, row, word, we_off=None, wl_on=T_WL_ON, wl_off=T_WL_OFF, din_at=None, mask=0xFFFF):
    """One write of ``word`` into ``row``; we_off: per-column WE fall (cycle-relative)."""
    _precharge(s, t0)
    for c in range(N):
        s.set(f"din{c}", t0 + (din_at[c] if din_at else T_DIN), word >> c & 1)
        if mask >> c & 1:
            s.set(f"we{c}", t0 + T_WE_ON, 1)
            s.set(f"we{c}", t0 + (we_off[c] if we_off else T_WE_OFF), 0)
    s.set(f"wlin{row}", t0 + wl_on, 1)
    s.set(f"wlin{row}", t0 + wl_off, 0)


def read_cycle(s, t0, row, sae_slew=TR * 0.6):
    _precharge(s, t0)
    s.set(f"wlin{row}", t0 + T_WL_ON, 1)
    s.set("sae", t0 + T_SAE, 1, sae_slew / 0.6)
    s.set(f"wlin{row}", t0 + T_RWL_OFF, 0)
    s.set("sae", t0 + T_SAE_OFF, 0)


def cell_nodesets(vdd):
    """.nodeset lines for the idle macro (inputs low, precharge on): every cell on the
    checkerboard, every sense latch on Q = 1 (DOUT = 1), the sense-amplifier nodes, bit lines,
    DINB and word-line driver nodes at their idle levels (with the cells alone the operating
    point fell back to gmin stepping at ss 27 C and left the cells metastable).
    Without them the operating point can leave cells at their metastable point; at ss -40 C
    1.08 V the transient then crawled (6 ns not done in 15 min)."""
    ns = []
    for r in range(N):
        for c in range(N):
            one = (r + c) % 2
            ns.append(f".nodeset v(xmac.xarr.xc{r}_{c}.q)={vdd if one else 0} "
                      f"v(xmac.xarr.xc{r}_{c}.qb)={0 if one else vdd}")
    ns += [f".nodeset v(xmac.xsa{c}.q)={vdd} v(xmac.xsa{c}.qb)=0 v(xmac.xsa{c}.sl)={vdd} v(xmac.xsa{c}.sr)={vdd}"
           f" v(xmac.xsa{c}.xl)={vdd} v(xmac.xsa{c}.xr)={vdd} v(xmac.xsa{c}.tail)={vdd} v(xmac.xsa{c}.nq)=0"
           f" v(xmac.xsa{c}.nb)=0 v(dout{c})={vdd} v(xmac.bl{c})={vdd} v(xmac.blb{c})={vdd}"
           f" v(xmac.xarr.xcp{c}.dinb)={vdd}" for c in range(N)]
    return ns + [f".nodeset v(xmac.xarr.xwl{r}.wlb)={vdd} v(xmac.xarr.wl{r})=0" for r in range(N)]


def _deck(corner, temp, vdd, body, stim, ncyc, meas, loads, title, nodesets=False):
    ld = [f"CL{c} dout{c} 0 {loads[c]:.4g}" for c in range(N)]
    return "\n".join([f"* {title} {corner} {temp}C {vdd}V", f".lib cornerMOSlv.lib mos_{corner}",
                      f".temp {temp:g}", f".param vdd={vdd:g} vgnd=0", body, *stim.lines(), *ld,
                      *(cell_nodesets(vdd) if nodesets else []),
                      ".control", "set noaskquit", f"tran 10p {ncyc * TC:.6g}", *meas, "quit", ".endc",
                      ".end", ""])


# ---------------------------------------------------------------------------
@dataclass
class ArcsPlan:
    reads: list = field(default_factory=list)   # (cycle, row, slew)
    ncyc: int = 0


def arcs_deck(corner, temp, vdd, body, slews=SLEWS, loads=LOADS):
    s = Stim(vdd, _nodes())
    write_cycle(s, 0, 0, P)
    write_cycle(s, TC, 1, NP)
    plan = ArcsPlan()
    k = 2
    read_cycle(s, k * TC, 1)                       # warm-up: DOUT = ~P
    k += 1
    for sl in slews:
        for row in (0, 1):
            read_cycle(s, k * TC, row, sl)
            plan.reads.append((k, row, sl))
            k += 1
    k_rd = k                                       # read row 1 again: DOUT does not toggle
    read_cycle(s, k * TC, 1)
    k += 1
    k_wr = k                                       # write P into row 1 (holds ~P): all 16 bits flip
    write_cycle(s, k * TC, 1, P)
    k += 1
    k_idle = k                                     # idle, precharge on (PCHB low)
    s.set("pchb", k * TC + TR, 0)
    k += 1
    plan.ncyc = k
    col_load = [loads[c // (N // len(loads))] for c in range(N)]
    m = [f"let dv{c} = abs(v(xmac.bl{c}) - v(xmac.blb{c}))" for c in range(N)]
    h = vdd / 2
    for (k, row, sl) in plan.reads:
        t0 = k * TC
        for c in range(N):
            td = t0 + T_SAE - sl / 0.6 / 2
            for tag, v in (("d", h), ("a", 0.2 * vdd), ("b", 0.8 * vdd)):
                m.append(f"meas tran {tag}_{k}_{c} when v(dout{c})={v:.6g} cross=1 td={td:.6g}")
            m.append(f"meas tran do_{k}_{c} find v(dout{c}) at={t0 + T_SAMPLE:.6g}")
            m.append(f"meas tran dev_{k}_{c} when dv{c}={SENSE} rise=1 td={t0 + T_WL_ON:.6g}")
        for n in ("q", "qb"):
            for v in (0.1 * vdd, 0.9 * vdd):
                m.append(f"meas tran lat{n}_{k}_{round(v / vdd * 10)} when v(xmac.xsa0.{n})={v:.6g} cross=1 "
                         f"td={t0 + T_SAE - sl / 0.6 / 2:.6g}")
    t0 = k_wr * TC
    m += [f"meas tran q_rd integ i(VDD) from={k_rd * TC:.6g} to={(k_rd + 1) * TC:.6g}",
          f"meas tran q_wr integ i(VDD) from={t0:.6g} to={t0 + TC:.6g}",
          f"meas tran i_leak avg i(VDD) from={(k_idle + 0.5) * TC:.6g} to={(k_idle + 1) * TC:.6g}"]
    # precharge after the write (P bit 0 = 1: BLB0 was pulled low) back to 90 % VDD
    m.append(f"meas tran pch_blb0 when v(xmac.blb0)={0.9 * vdd:.6g} rise=1 td={k_idle * TC:.6g}")
    # input charge during the pin's own edge (windows where nothing else switches)
    k3 = plan.reads[0][0]
    edges = {"wlin0": k3 * TC + T_WL_ON, "pchb": k3 * TC + T_PCH_OFF, "sae": k3 * TC + T_SAE,
             "we0": k_wr * TC + T_WE_ON, "din0": k_wr * TC + T_DIN}
    for n, te in edges.items():
        m.append(f"meas tran qin_{n} integ i(V{n}) from={te - 30e-12:.6g} to={te + 150e-12:.6g}")
    return _deck(corner, temp, vdd, body, s, plan.ncyc, m, col_load, "arcs", nodesets=True), plan, col_load


def parse_arcs(vals, plan, col_load, vdd, slews=SLEWS, loads=LOADS):
    """NLDM tables and scalars from the arcs measurements (SI units)."""
    delay = {e: [[[] for _ in loads] for _ in slews] for e in ("rise", "fall")}
    trans = {e: [[[] for _ in loads] for _ in slews] for e in ("rise", "fall")}
    dev, lat, bad = [], [], []
    for (k, row, sl) in plan.reads:
        t_sae = k * TC + T_SAE
        i = slews.index(sl)
        for c in range(N):
            want = ((P if row == 0 else NP) >> c) & 1
            got = bit(vals.get(f"do_{k}_{c}"), vdd)
            if got != str(want):
                bad.append(f"read cycle {k} row {row} col {c}: DOUT {got}, want {want}")
                continue
            e = "rise" if want else "fall"
            j = loads.index(col_load[c])
            d, a, b = (vals.get(f"{t}_{k}_{c}") for t in "dab")
            if None in (d, a, b):
                bad.append(f"read cycle {k} col {c}: DOUT edge not measured")
                continue
            delay[e][i][j].append(d - t_sae)
            trans[e][i][j].append(abs(b - a))
            if f"dev_{k}_{c}" in vals:
                dev.append(vals[f"dev_{k}_{c}"] - (k * TC + T_WL_ON))
        ts = [vals[x] for x in (f"latq_{k}_{1 if row else 9}", f"latqb_{k}_{9 if row else 1}") if x in vals]
        if ts:
            lat.append(max(ts) - t_sae)
    if bad:
        raise RuntimeError("arcs run: " + "; ".join(bad[:4]))

    def avg(t):
        return [[sum(v) / len(v) for v in row] for row in t]
    t_pch = vals["pch_blb0"] - (plan.ncyc - 1) * TC - TR if "pch_blb0" in vals else math.nan
    return dict(delay={e: avg(t) for e, t in delay.items()}, trans={e: avg(t) for e, t in trans.items()},
                t_develop=max(dev) if dev else math.nan, t_latch=max(lat) if lat else math.nan,
                e_read=abs(vals["q_rd"]) * vdd, e_write=abs(vals["q_wr"]) * vdd,
                p_leak=abs(vals["i_leak"]) * vdd, t_precharge=t_pch,
                cap={n[4:]: abs(vals[n]) / vdd for n in vals if n.startswith("qin_")})


def leakage(corner, temp, vdd, workdir, body):
    """Static supply power of the whole macro (W): DC operating point, every input low
    (precharge on, SAE low, no word line), every cell holding the checkerboard (node sets
    on its storage nodes, the sense latches on Q = 1).  A transient's idle current is no
    leakage here: floating sense-amplifier nodes keep charging through subthreshold
    currents for >100 ns (the one-column idle current fell from 44 to 2 nA over 100 ns at
    tt while its DC leakage is 0.6 nA)."""
    src = [f"V{n} {n} 0 0" for n in _nodes()]
    text = "\n".join([f"* leakage {corner} {temp}C {vdd}V", f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp:g}",
                      f".param vdd={vdd:g} vgnd=0", body, *src, *cell_nodesets(vdd),
                      ".control", "op", "print i(VDD) v(xmac.xarr.xc0_1.q) v(xmac.xarr.xc0_0.q)", "quit",
                      ".endc", ".end", ""])
    vals, log, _ = run_ngspice(text, workdir, f"leak_{corner_name(corner, temp, vdd)}", reuse=True)
    import re
    m = re.search(r"^i\(vdd\)\s*=\s*([-+0-9.eE]+)", log, flags=re.M | re.I)
    q1 = re.search(r"^v\(xmac.xarr.xc0_1.q\)\s*=\s*([-+0-9.eE]+)", log, flags=re.M | re.I)
    if not m or not q1 or float(q1.group(1)) < 0.9 * vdd:
        raise RuntimeError(f"leakage op at {corner} {temp} C {vdd} V failed or lost the cell states: "
                           f"{log.strip()[-300:]}")
    return abs(float(m.group(1))) * vdd


# ---------------------------------------------------------------------------
TESTS = ("setup", "hold", "write", "wlhold")
TEST_ROWS = dict(setup=2, hold=3, write=4, wlhold=5)
T_WL5 = 1.00e-9             # wlhold: row 5 word line rises here (cycle-relative)


def timing_deck(corner, temp, vdd, body, offsets):
    """offsets: {test: {"rise": [8 values], "fall": [8 values]}} (s)."""
    s = Stim(vdd, _nodes())
    k = 0
    for t in TESTS:                                  # prefill rows 2..5 with P
        write_cycle(s, k * TC, TEST_ROWS[t], P)
        k += 1

    def per_col(test):
        o = offsets[test]
        return [o["fall" if (P >> c) & 1 else "rise"][c // 2] for c in range(N)]

    # setup: DIN P -> ~P at WE rise - d (a DIN change while WE is high leaves the bit line the
    # driver had pulled low floating low: both bit lines low, the write is not defined)
    d = per_col("setup")
    t0 = k * TC
    for c in range(N):
        s.set(f"din{c}", t0 + T_DIN, P >> c & 1)
    write_cycle(s, t0, TEST_ROWS["setup"], NP, din_at=[T_WE_ON - d[c] for c in range(N)])
    k += 1
    # hold: DIN ~P from the cycle start, back to P at WE fall + h
    h = per_col("hold")
    t0 = k * TC
    write_cycle(s, t0, TEST_ROWS["hold"], NP)
    for c in range(N):
        s.set(f"din{c}", t0 + T_WE_OFF + h[c], P >> c & 1)
    k += 1
    # write time: WE falls at WLIN rise + w, WLIN high until 1.3 ns
    w = per_col("write")
    t0 = k * TC
    write_cycle(s, t0, TEST_ROWS["write"], NP, we_off=[T_WL_ON + w[c] for c in range(N)], wl_off=1.30e-9)
    k += 1
    # WLIN hold: row 6 written (WL6 0.50-0.75 ns), WE falls at T_WL5 - g, row 5's WL rises at T_WL5
    g = per_col("wlhold")
    t0 = k * TC
    write_cycle(s, t0, 6, NP, we_off=[T_WL5 - g[c] for c in range(N)], wl_off=0.75e-9)
    s.set("wlin5", t0 + T_WL5, 1)
    s.set("wlin5", t0 + 1.30e-9, 0)
    k += 1
    reads = {}
    for t in TESTS:
        read_cycle(s, k * TC, TEST_ROWS[t])
        reads[t] = k
        k += 1
    m = [f"meas tran do_{k}_{c} find v(dout{c}) at={k * TC + T_SAMPLE:.6g}" for k in reads.values()
         for c in range(N)]
    # one more cycle: the last read's DOUT is sampled in it
    return _deck(corner, temp, vdd, body, s, k + 1, m, [LOADS[0]] * N, "timing", nodesets=True), reads


def parse_timing(vals, reads, offsets, vdd):
    """{test: {edge: [(offset, passed)]}}; edge = DIN edge of the written bit."""
    out = {}
    for t, k in reads.items():
        want = P if t == "wlhold" else NP
        o = offsets[t]
        res = defaultdict(list)
        for c in range(N):
            e = "fall" if (P >> c) & 1 else "rise"
            got = bit(vals.get(f"do_{k}_{c}"), vdd)
            res[e].append((o[e][c // 2], got == str(want >> c & 1)))
        out[t] = dict(res)
    return out


def threshold(results):
    """(last failing, first passing) offset: the smallest offset from which all larger pass."""
    pts = sorted(results)
    first = None
    for i in range(len(pts)):
        if all(p for _, p in pts[i:]):
            first = i
            break
    if first is None:
        return pts[-1][0], math.inf
    lo = pts[first - 1][0] if first > 0 else -math.inf
    return lo, pts[first][0]


COARSE = dict(setup=(-0.14e-9, 0.14e-9), hold=(-0.50e-9, 0.20e-9), write=(0.0, 0.70e-9),
              wlhold=(-0.40e-9, 0.30e-9))
FLOOR = dict(setup=-0.40e-9, hold=-0.80e-9, write=0.0)   # the deck's timing allows no smaller offset
REFINED = ("setup", "hold", "write")      # wlhold: a check (floating bit lines), not a constraint


def characterize(corner, temp, vdd, workdir, body, refine=2, log=print):
    """Both runs at one corner; returns the numbers the Liberty writer needs (SI units).

    The constraint sweeps: a coarse run over COARSE, then ``refine`` runs over the
    (last fail, first pass) interval of the run before (8 offsets each).  A window that
    passes everywhere is widened downwards (not below FLOOR); a refined window that passes
    nowhere (a marginal outcome the finer grid does not reproduce) keeps the earlier,
    larger constraint and its step as the resolution."""
    tag = corner_name(corner, temp, vdd)
    text, plan, col_load = arcs_deck(corner, temp, vdd, body)
    vals, _, dt = run_ngspice(text, workdir, f"arcs_{tag}", reuse=True)
    try:
        arcs = parse_arcs(vals, plan, col_load, vdd)
    except (RuntimeError, KeyError) as e:
        raise RuntimeError(f"{tag}: {e} (see {workdir}/arcs_{tag}.log)") from None
    arcs["p_leak"] = leakage(corner, temp, vdd, workdir, body)
    log(f"{tag}: arcs run {dt:.0f} s, leakage {arcs['p_leak'] * 1e9:.2f} nW (DC, cells set)")
    win = {t: {e: COARSE[t] for e in ("rise", "fall")} for t in TESTS}
    cons, step, done, wlhold = {}, {}, set(), None
    for it in range(refine + 1):
        offs = {t: {e: [a + (b - a) * i / 7 for i in range(8)] for e, (a, b) in win[t].items()} for t in TESTS}
        text, reads = timing_deck(corner, temp, vdd, body, offs)
        vals, _, dt = run_ngspice(text, workdir, f"timing{it}_{tag}", reuse=True)
        res = parse_timing(vals, reads, offs, vdd)
        log(f"{tag}: timing run {it} {dt:.0f} s")
        if wlhold is None:
            wlhold = res["wlhold"]
        for t in REFINED:
            for e in ("rise", "fall"):
                if (t, e) in done:
                    continue
                a, b = win[t][e]
                lo, hi = threshold(res[t][e])
                if not math.isfinite(hi):
                    if (t, e) not in cons:
                        raise RuntimeError(f"{tag}: {t} {e}: no passing offset in {win[t][e]} "
                                           f"(see {workdir}/timing{it}_{tag}.log)")
                    log(f"{tag}: {t} {e}: refinement in {win[t][e]} passes nowhere; kept {cons[(t, e)]:.3g} s")
                    done.add((t, e))
                    continue
                cons[(t, e)], step[(t, e)] = hi, (b - a) / 7
                if math.isfinite(lo):
                    win[t][e] = (lo, hi)
                elif a - (b - a) >= FLOOR[t]:      # passes over the whole window: widen downwards
                    win[t][e] = (a - (b - a), a)
                else:                               # passes down to the floor of the deck's timing
                    done.add((t, e))
    return dict(corner=corner, temp=temp, vdd=vdd, tag=tag, arcs=arcs,
                constraints={f"{t}_{e}": v for (t, e), v in cons.items()},
                resolution={f"{t}_{e}": step[(t, e)] for t in REFINED for e in ("rise", "fall")},
                wlhold={e: [(o, p) for o, p in sorted(v)] for e, v in wlhold.items()})


# ---------------------------------------------------------------------------
def subckt_ports(text) -> dict:
    """{subckt name (lower): [ports]} of every .subckt in a netlist (continuations joined)."""
    import re
    t = re.sub(r"\n\+", " ", text)
    return {m.group(1).lower(): [p for p in m.group(2).split() if "=" not in p]
            for m in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)", t, flags=re.I | re.M)}


def slice_netlist(body) -> str:
    """One column of the macro, built from the macro's own subcircuits: 16 sram6t on
    bl/blb (rows 0 and 1 through their word-line drivers, rows 2..15 with WL low),
    colperiph and colsense of column 0, supplies as the macro bench."""
    import re
    subs = "\n".join(re.findall(r"^\.subckt\b.*?^\.ends\b[^\n]*", body, flags=re.I | re.M | re.S))
    ports = subckt_ports(subs)
    for need in ("sram6t", "wldrv", "colperiph", "colsense"):
        if need not in ports:
            raise RuntimeError(f"macro netlist lacks .subckt {need}")

    def inst(name, sub, nets):
        return f"{name} " + " ".join(nets[p.upper()] for p in ports[sub]) + f" {sub}"
    sup = dict(VDD="vdd", VSS="vss", VNW="vdd", VSUB="vsub")
    lines = [subs]
    for r in range(N):
        wl = f"wl{r}" if r < 2 else "vss"
        if r < 2:
            lines.append(inst(f"xwl{r}", "wldrv", dict(WLIN=f"wlin{r}", WL=wl, **sup)))
        lines.append(inst(f"xc{r}", "sram6t", dict(BL="bl0", BLB="blb0", WL=wl, **sup)))
    lines.append(inst("xcp", "colperiph", dict(BL="bl0", BLB="blb0", PCHB="pchb", WE="we0", DIN="din0", **sup)))
    lines.append(inst("xsa", "colsense", dict(BL="bl0", BLB="blb0", SAE="sae", DOUT="dout0", **sup)))
    lines += ["VDD vdd 0 'vdd'", "VGND vss 0 'vgnd'", "VSUB vsub 0 0"]
    return "\n".join(lines) + "\n"


def slice_access(corner, temp, vdd, slew, load, workdir, body):
    """Direct ngspice measurement of SAE -> DOUT (rise, fall) on one column at one
    (SAE slew, DOUT load) point (s, F); returns (rise, fall) in s."""
    s = Stim(vdd, _nodes())
    write_cycle(s, 0, 0, P)
    write_cycle(s, TC, 1, NP)
    read_cycle(s, 2 * TC, 1)
    read_cycle(s, 3 * TC, 0, slew)        # bit 0 of P = 1: DOUT0 rises
    read_cycle(s, 4 * TC, 1, slew)        # falls
    m = []
    for k in (3, 4):
        m.append(f"meas tran d_{k} when v(dout0)={vdd / 2:.6g} cross=1 td={k * TC + T_SAE - slew / 0.6 / 2:.6g}")
    text = "\n".join([f"* slice SAE->DOUT {corner} {temp}C {vdd}V", f".lib cornerMOSlv.lib mos_{corner}",
                      f".temp {temp:g}", f".param vdd={vdd:g} vgnd=0", slice_netlist(body), *s.lines(),
                      f"CL0 dout0 0 {load:.4g}", ".control", "set noaskquit", f"tran 10p {5 * TC:.6g}", *m,
                      "quit", ".endc", ".end", ""])
    vals, log, _ = run_ngspice(text, workdir, f"slice_{corner_name(corner, temp, vdd)}")
    if "d_3" not in vals or "d_4" not in vals:
        raise RuntimeError(f"{workdir}: slice run at {corner}: DOUT edge not measured: {log.strip()[-300:]}")
    return vals["d_3"] - (3 * TC + T_SAE), vals["d_4"] - (4 * TC + T_SAE)
