"""Write-and-read pattern test of the 16x16 array (transient, ngspice).

A pattern is a list of word operations on rows: ("w", row, data, mask) writes
the 16-bit ``data`` into the columns whose bit is set in ``mask`` (column
write enables), ("r", row, expected) reads the row.  Every cycle of T ns:
precharge/equalise (PCHB low) 0..0.3 T, word line 0.35..0.65 T, write enables
0.33..0.70 T for a write; with the raised-VGND assist, the written columns'
assist enables WA 0.30..0.70 T (rising at the end of the precharge).  A read is
judged from the bit-line differential v(BLc) - v(BLBc) at 0.66 T against the
sense threshold (a stored 1 keeps BL high and discharges BLB).  A pattern passes when every read returns the
expected word; the final read-back of every row also catches disturbed
half-selected cells (same word line, column not written; same column, word
line off).
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .runsafe import atomic_csv, atomic_write_text
from .benches import BENCH_DIR
from .netlist import NetlistError, pdk_env, xschem_netlist
from .simulate import spiceinit

N = 16
ALL = (1 << N) - 1
T = 1.0e-9          # cycle
TR = 20e-12         # edges
SENSE = 0.10        # V, sense threshold on |v(BL) - v(BLB)|
TSTEP = 20e-12      # print step = largest internal step of the transient
CHECK = 0xAAAA      # checkerboard word of even rows
MARCH_ROWS = 8      # March C- address subset (rows 0..7)


def _readback(data):
    return [("r", r, data[r]) for r in range(N)]


def patterns():
    """The pattern set: name -> list of operations."""
    p = {}
    p["all0"] = [("w", r, 0, ALL) for r in range(N)] + _readback([0] * N)
    p["all1"] = [("w", r, ALL, ALL) for r in range(N)] + _readback([ALL] * N)
    chk = [CHECK if r % 2 == 0 else CHECK ^ ALL for r in range(N)]
    p["checkerboard"] = [("w", r, chk[r], ALL) for r in range(N)] + _readback(chk)
    inv = [w ^ ALL for w in chk]
    p["checkerboard_inv"] = [("w", r, inv[r], ALL) for r in range(N)] + _readback(inv)
    # March C- on words (all-0 / all-1 words), 10 n operations over a subset of
    # addresses: rows 0..MARCH_ROWS-1 (run time: 1 ns per operation of a
    # 1,650-device transient)
    up, down = list(range(MARCH_ROWS)), list(range(MARCH_ROWS - 1, -1, -1))
    m = [("w", r, 0, ALL) for r in up]
    for order, rd, wr in [(up, 0, ALL), (up, ALL, 0), (down, 0, ALL), (down, ALL, 0)]:
        for r in order:
            m += [("r", r, rd), ("w", r, wr, ALL)]
    m += [("r", r, 0) for r in up]
    p["march_c-"] = m
    # half select: write 1s into the even columns of row 5 only, then read all
    hs = [("w", r, 0, ALL) for r in range(N)] + [("w", 5, ALL, 0x5555)]
    exp = [0] * N
    exp[5] = 0x5555
    p["half_select"] = hs + _readback(exp)
    return p


def reduced():
    """The CI-sized pattern: checkerboard on 3 rows, a half-select write, read back."""
    ops = [("w", 0, CHECK, ALL), ("w", 1, CHECK ^ ALL, ALL), ("w", 2, 0, ALL), ("w", 1, ALL, 0x00FF),
           ("r", 0, CHECK), ("r", 1, (CHECK ^ ALL) | 0x00FF), ("r", 2, 0)]
    return {"reduced": ops}


def _pwl(name, node, levels, vdd, t_on, t_off):
    """PWL source: level k (0/1) applies in cycle k between t_on and t_off (fractions of T);
    outside that window the signal rests at its rest level (levels[k] is None -> rest 0)."""
    pts = [(0.0, 0.0)]
    for k, on in enumerate(levels):
        if not on:
            continue
        a, b = (k + t_on) * T, (k + t_off) * T
        pts += [(a, 0.0), (a + TR, vdd), (b, vdd), (b + TR, 0.0)]
    body = " ".join(f"{t:.5g} {'vdd' if v else 0}" for t, v in pts)
    body = body.replace(" vdd", " 'vdd'")
    return f"{name} {node} 0 pwl({body})"


def _level(name, node, values, vdd):
    """A data line holding values[k] during cycle k (changes at the cycle start)."""
    pts, cur = [(0.0, values[0] if values else 0)], values[0] if values else 0
    for k, v in enumerate(values):
        if v != cur:
            pts += [(k * T, cur), (k * T + TR, v)]
            cur = v
    body = " ".join(f"{t:.5g} {'vdd' if v else 0}" for t, v in pts)
    return f"{name} {node} 0 pwl({body.replace(' vdd', ' ' + chr(39) + 'vdd' + chr(39))})"


def stimulus(ops, vdd, rows=N, cols=N, assist=False):
    """PWL sources of a pattern; ``assist``: also the assist enables WA of the
    raised-VGND blocks (array_pattern_assist), high in the columns written in a
    cycle from the end of the precharge (0.3 T, 100 ps before the word-line
    driver's input at T = 1 ns) until the write enable falls (0.7 T)."""
    n = len(ops)
    lines = []
    # PCHB: precharge on (low) during 0..0.3T of every cycle, high otherwise
    pts = []
    for k in range(n):
        a = k * T + 0.3 * T
        b = (k + 1) * T
        pts += [(a, 0), (a + TR, 1), (b - TR, 1), (b, 0)]
    lines.append("VPCHB pchb 0 pwl(0 0 " + " ".join(f"{t:.5g} {'vdd' if v else 0}" for t, v in pts)
                 .replace(" vdd", " 'vdd'") + ")")
    for r in range(rows):
        lines.append(_pwl(f"VWLIN{r}", f"wlin{r}", [op[1] == r for op in ops], vdd, 0.35, 0.65))
    for c in range(cols):
        we = [op[0] == "w" and bool(op[3] >> c & 1) for op in ops]
        lines.append(_pwl(f"VWE{c}", f"we{c}", we, vdd, 0.33, 0.70))
        if assist:
            lines.append(_pwl(f"VWA{c}", f"wa{c}", we, vdd, 0.30, 0.70))
        din = [int(op[0] == "w" and bool(op[2] >> c & 1)) for op in ops]
        lines.append(_level(f"VDIN{c}", f"din{c}", din, vdd))
    return lines


def measures(ops, vdd, cols=N):
    out = [f"let dv{c} = v(bl{c}) - v(blb{c})" for c in range(cols)]
    for k, op in enumerate(ops):
        if op[0] != "r":
            continue
        t = (k + 0.66) * T
        for c in range(cols):
            out.append(f"meas tran rd_{k}_{c} find dv{c} at={t:.5g}")
        sign = 1 if op[2] & 1 else -1
        out.append(f"meas tran trd_{k} when dv0={sign * SENSE:g} td={(k + 0.35) * T:.5g}")
        out.append(f"meas tran twl_{k} when v(xarr.wl{op[1]})={vdd / 2:g} rise=1 td={(k + 0.3) * T:.5g}")
    return out


@dataclass
class PatternResult:
    pattern: str
    corner: str
    temp: float
    vdd: float
    view: str
    passed: bool
    n_reads: int
    n_bad_bits: int
    min_diff: float      # smallest |BL differential| of a correct read (V)
    read_time: float     # worst word-line-rise to |dV| = SENSE on column 0 (s)
    sim_seconds: float
    reason: str = ""


def array_netlist(workdir, array_netlist_file=None, assist=False):
    """The pattern bench netlist; with ``array_netlist_file`` (e.g. extracted) the
    array and its sub-blocks are replaced by that file's subcircuits; ``assist``:
    the bench with the raised-VGND write assist block on every column (its enables WA
    driven by the stimulus, stimulus(assist=True))."""
    text = xschem_netlist(BENCH_DIR / ("array_pattern_assist.sch" if assist else "array_pattern.sch"),
                          workdir).read_text()
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"*\1", text, flags=re.M)
    body = [ln for ln in text.splitlines()[1:] if not re.match(r"^\s*\.end\s*$", ln, flags=re.I)]
    text = "\n".join(body) + "\n"
    if array_netlist_file:
        # the array's own hierarchy goes; other blocks of the bench (the assist) stay
        text = substitute_array(text, array_netlist_file, drop=("array16x16", "sram6t", "colperiph", "wldrv"))
    return text


def substitute_array(text, array_file, drop=("array16x16",)):
    """``text`` (a bench netlist) with ``.subckt array16x16`` taken from ``array_file`` (e.g.
    the extracted array of make pex-array; ports matched by name, _order_ports) and the KLU
    solver; the subcircuits ``drop`` are removed from ``text`` first (keep the ones other
    blocks of the bench still use)."""
    ext = Path(array_file).read_text()
    if not re.search(r"^\.subckt\s+array16x16\b", ext, flags=re.I | re.M):
        raise NetlistError(f"{array_file}: no .subckt array16x16")
    sch_ports = _subckt_ports(text, "array16x16")
    text = re.sub(rf"^\.subckt\s+({'|'.join(drop)})\b.*?^\.ends\b[^\n]*\n?", "", text, flags=re.I | re.M | re.S)
    text += _order_ports(re.sub(r"^\s*\.end\s*$", "", ext, flags=re.I | re.M), "array16x16", sch_ports, array_file)
    # the extracted array (~11k nodes, ~54k C, ~10k R) runs >5x faster with KLU than with
    # ngspice's default sparse solver (kpex RC array at tt: 0.4 ns in 52 s vs > 240 s)
    return text + "* extracted array: KLU sparse solver\n.option klu\n"


def _subckt_ports(text, name):
    """Port names of ``.subckt name`` (continuation lines joined), or None."""
    m = re.search(rf"^\.subckt\s+{name}\b((?:[^\n]*)(?:\n\+[^\n]*)*)", text, flags=re.I | re.M)
    if not m:
        return None
    return [t for t in m.group(1).replace("\n+", " ").split() if "=" not in t]


def _order_ports(ext, name, ports, source):
    """``ext`` with the header of ``.subckt name`` in the order ``ports`` (the schematic's,
    which the bench's instance line follows), matched by name, case-insensitively.
    Ports the schematic does not have (labelled internal nets of an extracted layout,
    e.g. the word lines WL0..15) become internal nets of the subcircuit; a missing
    schematic port is an error."""
    if not ports:
        return ext
    have = _subckt_ports(ext, name)
    if [p.upper() for p in have] == [p.upper() for p in ports]:
        return ext
    miss = sorted({p.upper() for p in ports} - {p.upper() for p in have})
    if miss or len(have) != len({p.upper() for p in have}):
        extra = sorted({p.upper() for p in have} - {p.upper() for p in ports})
        raise NetlistError(f"{source}: ports of .subckt {name} differ from the schematic's "
                           f"(missing {miss}, extra {extra})")
    case = {p.upper(): p for p in have}
    return re.sub(rf"^\.subckt\s+{name}\b[^\n]*(?:\n\+[^\n]*)*",
                  lambda m: f".subckt {name} " + " ".join(case[p.upper()] for p in ports),
                  ext, count=1, flags=re.I | re.M)


def run_tag(view, name, corner, temp, vdd) -> str:
    """File stem of one pattern run in the runs folder (.sp, .wave)."""
    return f"{view}_{name}_{corner}_{float(temp):g}_{float(vdd):g}"


def run_pattern(name, ops, corner, temp, vdd, workdir, body, view="schematic", timeout=3600,
                shape=(N, N)):
    """One pattern run; ``shape`` = (rows, cols) of the array in ``body`` (a trimmed
    array has fewer word lines and columns than the 16x16)."""
    import time
    rows, cols = shape
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    tag = run_tag(view, name, corner, temp, vdd)
    deck = workdir / f"{tag}.sp"
    tstop = len(ops) * T
    deck.write_text("\n".join([f"* pattern {name} {corner} {temp}C {vdd}V ({view})",
                               f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp:g}",
                               f".param vdd={vdd:g} vgnd=0", body,
                               *stimulus(ops, vdd, rows, cols, assist=view.endswith("+assist")),
                               ".control", "set noaskquit", f"tran {TSTEP:g} {tstop:.5g}", *measures(ops, vdd, cols),
                               f"wrdata {tag}.wave dv0 dv1 v(xarr.wl0) v(xarr.wl1) v(pchb)",
                               "quit", ".endc", ".end", ""]))
    t0 = time.time()
    try:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=pdk_env(), capture_output=True,
                           text=True, timeout=timeout)
        log = r.stdout + r.stderr
    except subprocess.TimeoutExpired:
        return PatternResult(name, corner, temp, vdd, view, False, 0, 0, np.nan, np.nan, timeout,
                             f"timeout after {timeout} s")
    dt = time.time() - t0
    (workdir / f"{tag}.log").write_text(log[-200000:])
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, flags=re.M)}
    n_reads = bad = 0
    diffs, trd = [], []
    reason = []
    for k, op in enumerate(ops):
        if op[0] != "r":
            continue
        n_reads += 1
        for c in range(cols):
            d = vals.get(f"rd_{k}_{c}")
            want = op[2] >> c & 1
            ok = d is not None and (d > SENSE if want else d < -SENSE)
            if not ok:
                bad += 1
                if len(reason) < 5:
                    reason.append(f"op {k} row {op[1]} col {c}: want {want}, dV={d}")
            elif d is not None:
                diffs.append(abs(d))
        if f"trd_{k}" in vals and f"twl_{k}" in vals:
            trd.append(vals[f"trd_{k}"] - vals[f"twl_{k}"])
    if n_reads and not vals:
        reason.insert(0, "no measurements (simulation failed): " + log.strip()[-300:])
    return PatternResult(name, corner, temp, vdd, view, bad == 0 and n_reads > 0, n_reads, bad,
                         min(diffs) if diffs else np.nan, max(trd) if trd else np.nan, dt, "; ".join(reason))


def run_all(names, corners, temps, vdds, out, array_netlist_file=None, view="schematic", workers=None,
            which=None, assist=False, timeout=3600):
    """Run patterns x corners x temperatures x VDD in parallel; returns a DataFrame."""
    import os
    from concurrent.futures import ThreadPoolExecutor
    from dataclasses import asdict

    import pandas as pd
    out = Path(out)
    body = array_netlist(out / "netlists", array_netlist_file, assist)
    if assist:
        view = view + "+assist"
    pats = which or patterns()
    todo = [(n, c, t, v) for n in names for c in corners for t in temps for v in vdds]
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as ex:
        res = list(ex.map(lambda a: run_pattern(a[0], pats[a[0]], a[1], a[2], a[3], out / "runs", body, view, timeout),
                          todo))
    df = pd.DataFrame([asdict(r) for r in res])
    atomic_csv(df, out / f"patterns_{view}.csv")
    return df


def write_array_datasheet(pattern_csvs, signoff_results, out_md, area_report=None):
    """cells/array16x16/datasheet.md: area, patterns per corner, BL differential vs
    time, transient write (margin over the sign-off plan), schematic vs extracted."""
    import pandas as pd

    from .datasheet import _curves, _md_table, show
    from .plots import pyplot, save
    out_md = Path(out_md)
    outdir = out_md.parent
    pt = pd.concat([pd.read_csv(p) for p in pattern_csvs if Path(p).exists()], ignore_index=True)
    L = ["# 16x16 array datasheet", "",
         "Produced by `make array-signoff` from the pattern runs "
         f"({', '.join(f'`{p}`' for p in pattern_csvs)}) and the transient-write rows of `{signoff_results}`.", ""]
    if area_report and Path(area_report).exists():
        area = [ln.strip() for ln in Path(area_report).read_text().splitlines() if "area" in ln.lower()]
        L += ["## Area", "", *[f"- {a}" for a in area[:3]], ""]
    L += ["## Write-and-read patterns", "",
          f"Cycle {T * 1e9:g} ns: precharge/equalise 0-0.3 T, word line 0.35-0.65 T, column write enables "
          f"0.33-0.70 T (with the assist, its enables WA 0.30-0.70 T on the written columns); a read is judged from v(BL) - v(BLB) at 0.66 T against the sense threshold "
          f"{SENSE * 1e3:.0f} mV. Read time: word line (50 %) to |dV| = {SENSE * 1e3:.0f} mV on column 0, worst read. "
          "half_select writes 1s into the even columns of row 5 only (WE of the odd columns low) after all-0, then "
          "reads every row: the half-selected cells on the same word line and on the same columns keep their data.", ""]
    if not pt.empty:
        t = pt.assign(result=pt.passed.map({True: "PASS", False: "FAIL"}),
                      min_dV=pt.min_diff.map(lambda v: show(v)), read_time=pt.read_time.map(
                          lambda v: "-" if v != v else f"{v * 1e12:.0f} ps"),
                      sim=pt.sim_seconds.map(lambda v: f"{v:.0f} s"))
        L += [_md_table(t, ["view", "pattern", "corner", "temp", "vdd", "result", "n_reads", "n_bad_bits",
                            "min_dV", "read_time", "sim"]), ""]
        # BL differential plot from a checkerboard wave
        plt = pyplot()
        fig, ax = plt.subplots(figsize=(8, 3.2))
        for _, r in pt[(pt.pattern.isin(["checkerboard", "reduced"])) & (pt.corner == "tt")].iterrows():
            from .benches import ROOT
            w = ROOT / "build/array16x16/runs" / (run_tag(r["view"], r.pattern, r.corner, r.temp, r.vdd) + ".wave")
            if w.exists():
                a = np.loadtxt(w)
                ax.plot(a[:, 0] * 1e9, a[:, 1], label=f"BL0-BLB0 ({r['view']}, {r.pattern})", lw=0.8)
                ax.plot(a[:, 0] * 1e9, a[:, 5], label="WL0", lw=0.6, color="0.5")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("V")
        ax.set_xlim(left=0)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
        save(fig, outdir / "bl_differential.png", dpi=75)
        L += ["![BL differential](bl_differential.png)", "", "Bit-line differential of column 0 during the pattern at tt.", ""]
    sr = Path(signoff_results)
    if sr.exists():
        df = pd.read_csv(sr)
        ext = sr.with_name("results_extracted.csv")
        if ext.exists():
            df = pd.concat([df, pd.read_csv(ext)], ignore_index=True)
        tw = df[df.bench == "tran_write"]
        if not tw.empty:
            L += ["## Transient write (handbook seed)", "",
                  "Drawn write driver + 16-cell bit line + cell under test (benches/tran_write.sch); write window = word-line "
                  "pulse; margin = Vtrip (read-side trip of the same sample) - V(BL) when the word line falls. The weak "
                  "access device is the slow-NMOS corners (ss, sf) and the worst Monte Carlo sample.", ""]
            rows = []
            for (view, st, c), g in tw.groupby(["view", "set", "corner"]):
                i = g.tw_margin.idxmin()
                w = g.loc[i]
                rows.append(dict(view=view, set=st, corner=c, rows=len(g), failed=int((g.status != "ok").sum()),
                                 all_written=bool((g.tw_written == 1).all()),
                                 window=f"{g.tw_window.mean() * 1e12:.0f} ps",
                                 worst_margin=show(w.tw_margin), at=f"{w.temp:g} C {w.vdd:g} V sample {int(w['sample'])}",
                                 worst_time_to_flip=f"{g.tw_time_to_flip.max() * 1e12:.0f} ps"))
            L += [_md_table(pd.DataFrame(rows)), ""]
            rd = sr.with_name("rundir.txt")
            if rd.exists():
                nom = tw[(tw.view == "schematic") & (tw.corner == "tt") & (tw["sample"] == 0) & np.isclose(tw.vdd, 1.2)
                         & np.isclose(tw.temp, 27)]
                if not nom.empty:
                    c = _curves(rd.read_text().strip(), nom.job.iloc[0], 0).get("", {})
                    if c:
                        plt = pyplot()
                        fig, ax = plt.subplots(figsize=(7, 3.2))
                        for k in ("wl", "bl", "blb", "q", "qb"):
                            ax.plot(c["t"] * 1e9, c[k], label=k)
                        ax.axhline(float(nom.tw_vtrip.iloc[0]), ls=":", color="k", lw=0.8, label="Vtrip")
                        ax.set_xlabel("time (ns)")
                        ax.set_ylabel("V")
                        ax.legend(fontsize=7)
                        ax.grid(alpha=0.3)
                        save(fig, outdir / "tran_write.png", dpi=75)
                        L += ["![transient write](tran_write.png)", "", "Transient write at tt 27 C 1.2 V (schematic).", ""]
    rel = [f"[{n}]({n})" for n in ("reports/drc.txt", "reports/lvs.txt", "reports/pex.txt", "layout.png")
           if (outdir / n).exists()]
    if rel:
        L += ["## Physical", "", "DRC (kit deck, full rule set), LVS and the RC extraction of the array: " + " · ".join(rel), ""]
    if (outdir / "reports/extracted_patterns.md").exists():
        L += ["Full-length patterns (checkerboard, half_select at tt and ss) on the extracted array beside the "
              "schematic: [reports/extracted_patterns.md](reports/extracted_patterns.md) (make array-pex-patterns).", ""]
    from .replica_report import carry as carry_timing   # the read-timing / write-Vmin section (issue 13)
    from .views.report import carry_section     # the hand-over section (issue 11) is kept
    old = out_md.read_text() if out_md.exists() else ""
    keep = "".join(f"\n{k}\n" for k in (carry_timing(old), carry_section(old)) if k)
    atomic_write_text(out_md, "\n".join(L) + "\n" + keep)
    return out_md


def write_view_comparison(pattern_csvs, out_md, rundir):
    """Schematic vs extracted array on the same patterns and corners: pass,
    bad bits, smallest read differential and worst read time side by side, and
    the column-0 bit-line differential of both views (waves in rundir)."""
    import pandas as pd

    from .datasheet import _md_table
    from .plots import dress, pyplot, save
    out_md = Path(out_md)
    out_md.parent.mkdir(parents=True, exist_ok=True)
    pt = pd.concat([pd.read_csv(p) for p in pattern_csvs], ignore_index=True)
    key = ["pattern", "corner", "temp", "vdd"]
    views = sorted(pt["view"].unique(), key=lambda v: v != "schematic")
    rows = []
    for k, g in pt.groupby(key):
        r = dict(zip(key, k))
        for v in views:
            x = g[g["view"] == v]
            if x.empty:
                continue
            x = x.iloc[0]
            r[f"{v} result"] = "PASS" if x.passed else "FAIL"
            r[f"{v} bad bits"] = int(x.n_bad_bits)
            r[f"{v} min dV (mV)"] = round(x.min_diff * 1e3, 1)
            r[f"{v} read time (ps)"] = round(x.read_time * 1e12)
            r[f"{v} sim (s)"] = round(x.sim_seconds)
        if len(views) == 2 and all(f"{v} min dV (mV)" in r for v in views):
            r["read time ratio"] = round(r[f"{views[1]} read time (ps)"] / r[f"{views[0]} read time (ps)"], 2)
        rows.append(r)
    tab = pd.DataFrame(rows)
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(8, 3.2))
    for v, ls in zip(views, ["-", "--"]):
        w = Path(rundir) / (run_tag(v, "checkerboard", "tt", 27, 1.2) + ".wave")
        if w.exists():
            a = np.loadtxt(w)
            ax.plot(a[:, 0] * 1e9, a[:, 1], ls, lw=0.8, label=f"BL0-BLB0 {v}")
    dress(ax, "time (ns)", "V", "checkerboard, tt 27 C 1.2 V", legend=7)
    png = save(fig, out_md.with_name("extracted_patterns.png"), dpi=75)
    n_fail = int((~pt.passed.astype(bool)).sum())
    L = ["# 16x16 array: schematic vs extracted RC, full patterns", "",
         "Produced by `make array-pex-patterns` from " + ", ".join(f"`{p}`" for p in pattern_csvs) + ". "
         "Extracted view: the flattened array with klayout-pex 2.5D RC (make pex-array), kit models; "
         "same drawn periphery, stimulus and sense threshold as the schematic view (../datasheet.md). "
         "checkerboard writes all 16 rows with alternating data and reads them back (neighbour coupling); "
         "half_select writes one row through the even columns only and reads every row. "
         "The schematic bit lines carry device capacitance only: a read swings them almost to the rail within the "
         "word-line pulse and the word-line edges couple them past it (|dV| above VDD in the plot); the extracted "
         "wire capacitance and resistance halve the differential at the sense point and stretch the read time, "
         "which is the number to design the sense timing with.", "",
         f"**{len(pt)} runs, {n_fail} failed.**", "", _md_table(tab), "", f"![BL differential]({png})", ""]
    atomic_write_text(out_md, "\n".join(L) + "\n")
    return out_md
