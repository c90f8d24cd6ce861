"""Transistor-level runs of the sram16x16 macro (array + periphery + column sense).

The write-and-read patterns of bitcellmargins.pattern are applied with the same
stimulus (same cycle, precharge, word-line and write-enable windows); the macro
adds the sense strobe SAE, high from SAE_ON to SAE_OFF of every read cycle, and
a load capacitor on every DOUT.  A read returns the DOUT word sampled at the end
of its cycle: '1' above 0.7 VDD, '0' below 0.3 VDD, 'x' in between.
"""
from __future__ import annotations

import re
import subprocess
import time
from pathlib import Path

from .. import pattern as P
from ..benches import BENCH_DIR
from ..netlist import pdk_env, xschem_netlist
from ..simulate import spiceinit

N = P.N
T = P.T
SAE_ON, SAE_OFF = 0.55, 0.90       # sense strobe window, fractions of the cycle
SAMPLE = 0.98                      # DOUT sampled at (k + SAMPLE) T
CLOAD = 5e-15                      # default DOUT load (F)


def macro_body(workdir, bench="macro_pattern.sch", array=None) -> str:
    """The macro bench netlist body (``benches/<bench>`` through xschem: the hand-over macro, or
    macro_pattern_rt.sch, the self-timed one) without its input sources and .end; ``array``: a
    SPICE file with .subckt array16x16 in place of the schematic array (pattern.substitute_array)."""
    text = xschem_netlist(BENCH_DIR / bench, workdir).read_text()
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"*\1", text, flags=re.M)
    # the bench's 0 V input sources make way for the run's stimulus
    text = re.sub(r"^V(WLIN|WE|DIN)\d+ .*\n|^V(PCHB|SAE|RWLIN) .*\n", "", text, flags=re.M | re.I)
    if array:
        text = P.substitute_array(re.sub(r"^\s*\.end\s*$", "", text, flags=re.I | re.M), array)
    body = [ln for ln in text.splitlines()[1:] if not re.match(r"^\s*\.end\s*$", ln, flags=re.I)]
    return "\n".join(body) + "\n"


def sae_source(ops, vdd, on=SAE_ON, off=SAE_OFF, tr=P.TR):
    """SAE pulse in every read cycle."""
    pts = [(0.0, 0)]
    for k, op in enumerate(ops):
        if op[0] == "r":
            a, b = (k + on) * T, (k + off) * T
            pts += [(a, 0), (a + tr, 1), (b, 1), (b + tr, 0)]
    body = " ".join(f"{t:.6g} {'vdd' if v else 0}" for t, v in pts).replace(" vdd", " 'vdd'")
    return f"VSAE sae 0 pwl({body})"


def loads(cload):
    c = cload if isinstance(cload, (list, tuple)) else [cload] * N
    return [f"CL{k} dout{k} 0 {c[k]:.4g}" for k in range(N)]


def deck(ops, corner, temp, vdd, body, cload=CLOAD, title="macro pattern", extra=(), strobe=None):
    """The pattern deck; ``strobe``: the source line that times the sense (default the SAE
    pulse of sae_source; the self-timed macro takes its read word-line clock instead)."""
    tstop = len(ops) * T
    meas = []
    for k, op in enumerate(ops):
        if op[0] == "r":
            for c in range(N):
                meas.append(f"meas tran do_{k}_{c} find v(dout{c}) at={(k + SAMPLE) * T:.6g}")
    return "\n".join([f"* {title} {corner} {temp}C {vdd}V", f".lib cornerMOSlv.lib mos_{corner}",
                      f".temp {temp:g}", f".param vdd={vdd:g} vgnd=0",
                      # 1 Tohm from every node to ground: with WE = DIN = 0 at the start the node between
                      # a column's off write-driver devices floats on junction leakage; at ss -40 C the
                      # transient stalled at its first steps without it (1 pA/V)
                      ".option rshunt=1e12", body, *P.stimulus(ops, vdd),
                      strobe or sae_source(ops, vdd), *loads(cload), ".control", "set noaskquit",
                      f"tran {P.TSTEP:g} {tstop:.6g}", *meas, *extra, "quit", ".endc", ".end", ""])


def _measures(log):
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, flags=re.M)}


def run_ngspice(text, workdir, tag, timeout=3600, reuse=False):
    """Write <tag>.sp in workdir, run ngspice in batch; returns ({measure: value}, log, seconds).
    reuse: a finished run of the identical deck (same .sp text, .log with measures) is read back."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    sp, lg = workdir / f"{tag}.sp", workdir / f"{tag}.log"
    if reuse and sp.exists() and lg.exists() and sp.read_text() == text:
        log = lg.read_text()
        vals = _measures(log)
        if vals:
            return vals, log, 0.0
    sp.write_text(text)
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", sp.name], cwd=workdir, env=pdk_env(), capture_output=True,
                       text=True, timeout=timeout)
    log = r.stdout + r.stderr
    lg.write_text(log[-400000:])
    return _measures(log), log, time.time() - t0


def bit(v, vdd):
    if v is None:
        return "x"
    return "1" if v > 0.7 * vdd else "0" if v < 0.3 * vdd else "x"


def read_words(ops, vals, vdd):
    """[(op index, row, word string MSB = column 15)] of every read."""
    out = []
    for k, op in enumerate(ops):
        if op[0] == "r":
            out.append((k, op[1], "".join(bit(vals.get(f"do_{k}_{c}"), vdd) for c in reversed(range(N)))))
    return out


def bad_bits(ops, words):
    """Bits of the reads that differ from the written words (read_words' output; 'x' counts)."""
    exp = [format(op[2], f"0{N}b") for op in ops if op[0] == "r"]
    return sum(a != b for (_, _, got), want in zip(words, exp) for a, b in zip(got, want))


def run_macro_pattern(name, ops, corner, temp, vdd, workdir, body, cload=CLOAD, timeout=7200):
    tag = f"macro_{name}_{corner}_{float(temp):g}_{float(vdd):g}"
    vals, log, dt = run_ngspice(deck(ops, corner, temp, vdd, body, cload, f"pattern {name}"), workdir, tag,
                                timeout)
    words = read_words(ops, vals, vdd)
    if not vals:
        raise RuntimeError(f"{workdir}/{tag}.log: no measurements (simulation failed): {log.strip()[-300:]}")
    return dict(pattern=name, corner=corner, temp=temp, vdd=vdd, words=words, seconds=dt)
