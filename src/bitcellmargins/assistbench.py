"""Benches of the drawn assist blocks (issue 10): the raised-VGND write assist in
DC and in time, and the read with the drawn NMOS precharge.

The schematics are drawn by ``tools/draw_assist_benches.py`` (reasons there).
Every sample of an assist bench runs twice in one ngspice process: first with
the block's enable WA low (footer on, VGND at the true ground: the same cell
without assist, metrics suffixed ``_off``), then with WA high (metrics without
suffix), so each row pairs the same mismatch sample with and without assist.

* ``write_butterfly_assist``: WNM (both sides) with the column ground the drawn
  block sets; ``vgnd_w0``/``vgnd_w1`` are those DC levels (write-0 into Q /
  into QB); the write-0 levels are read where the node's partner sits at the
  real low level, the column ground (``vwrite0_l`` = V(Q) at V(QB) = VGND),
  not at 0 V, which a node on a raised ground never reaches.
* ``hold_butterfly_assist``: hold SNM of an unaccessed cell on a column whose
  accessed cell is written (``vgnd_hold``: the level it sees).
* ``blsweep_wm_assist``: BL-sweep write margin with the cell itself on the
  block's VGND (no forcing), ``vgnd_bls``: VGND at the sweep start (read bias).
* ``tran_write_assist``: the transient write of ``tran_write`` with the
  column on the block; WA rises at the end of the precharge (``TRAN_ASSIST['lead']``
  after it, 0), 50 ps before the write enable.  ``vgnd_wlr`` / ``vgnd_end``: V(VGND) when the
  cell's word line crosses VDD/2 rising / falling (the write window of the
  array, 300 ps), ``wa_lead``: from WA to the word line at VDD/2.  The margin
  (handbook) uses the trip voltage of the same sample with the assist in the
  state of the run (WA high for the assisted run).
* ``read_pchn``: a read after the array's 300 ps precharge by the drawn NMOS
  precharge pchn (suffix ``_n``) and by the PMOS precharge of colperiph
  (``_p``, to VDD), from bit lines a write left at 0 / VDD: ``vbl_wlr`` (the
  lower bit line at the word-line rise), ``vbump`` (peak of the '0' node),
  ``drm_read`` (smallest signed node separation in the window), ``read_flip``.

``*_pex`` variants use the extracted block (``EXTRACTED`` paths, from
``make pex-assist``) in place of the schematic one: ``post_netlist`` swaps the
subcircuit and reorders the call's nets by port name.
"""
from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import metrics as m
from .benches import (BENCH_DIR, BENCHES, BL_MIN, ROOT, STATES, TRAN, Bench, SampleError, _butterfly,
                      _full_sweep, read_wrdata, write_window)

# extracted blocks (make pex-assist); BCM_ASSIST_PEX overrides the folder
PEX_DIR = Path(os.environ.get("BCM_ASSIST_PEX", ROOT / "build/assist/pex"))
EXTRACTED = {"vgndassist": PEX_DIR / "vgndassist_extracted.spice", "pchn": PEX_DIR / "pchn_extracted.spice"}
# WA timing of the transient: WA rises at the end of the precharge (tpre + lead,
# lead 0; the write enable follows 50 ps later, the word-line driver input at
# tpre + 100 ps); WA stays high for the window and 200 ps more
TRAN_ASSIST = {"lead": 0.0, "wa_width": TRAN["tw"] + 2.5e-10}   # falls with the write enable
# read after precharge: the array's precharge (0.3 T of its 1 ns cycle), word
# line from tpre + 50 ps for tw (pattern.py: precharge 0..0.3 T, WL 0.35..0.65 T)
READ_PCH = {"tpre": 0.3e-9, "tw": 0.3e-9}


class BlockNetlistError(RuntimeError):
    pass


def swap_block(body: str, name: str, path) -> str:
    """Replace subcircuit ``name`` of a bench netlist by the one in ``path``
    and rewrite every call of it by port name."""
    path = Path(path)
    if not path.exists():
        raise BlockNetlistError(f"{path}: extracted {name} not found (make pex-assist)")
    new = path.read_text()
    mh = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", new, flags=re.I | re.M)
    if not mh:
        raise BlockNetlistError(f"{path}: no .subckt {name}")
    new_ports = [p.upper() for p in mh.group(1).split() if "=" not in p]
    mo = re.search(rf"^\*?\.subckt\s+{name}\s+([^\n]*)\n.*?^\*?\.ends[^\n]*\n?", body, flags=re.I | re.M | re.S)
    if not mo:
        raise BlockNetlistError(f"bench netlist has no subcircuit {name}")
    old_ports = [p.upper() for p in mo.group(1).split() if "=" not in p]
    if sorted(old_ports) != sorted(new_ports):
        raise BlockNetlistError(f"{path}: ports {new_ports} differ from the schematic's {old_ports}")
    body = body[:mo.start()] + body[mo.end():]
    out = []
    for ln in body.splitlines():
        tok = ln.split()
        if tok and tok[0][:1] in "xX" and tok[-1].lower() == name.lower() and len(tok) == len(old_ports) + 2:
            nets = dict(zip(old_ports, tok[1:-1]))
            ln = " ".join([tok[0]] + [nets[p] for p in new_ports] + [tok[-1]])
        out.append(ln)
    block = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends[^\n]*", new, flags=re.I | re.M | re.S).group(0)
    return "\n".join(out) + "\n" + block + "\n"


@dataclass(frozen=True)
class AssistBench(Bench):
    sch_name: str = ""
    block: str = ""           # subcircuit swapped for its extracted view ("" = schematic)
    block_path: str = ""      # ... or for this netlist (relative to the repository)
    on_only: bool = False     # only the WA-high half of each sample (the CI gate's short form)

    @property
    def sch(self):
        return BENCH_DIR / f"{self.sch_name or self.name}.sch"

    def post_netlist(self, body):
        if not self.block:
            return body
        return swap_block(body, self.block, ROOT / self.block_path if self.block_path else EXTRACTED[self.block])

    def control(self, out, vdd, plan, var_params):
        text = super().control(out, vdd, plan, var_params)
        # own keys (the ctl writes them as {{key}}): the WA pulse of the
        # transient write, the precharge time of the read
        ta = TRAN["tpre"] + TRAN_ASSIST["lead"]
        own = {"wa_on": f"[ 0 {vdd:.6g} {ta:.6g} {TRAN['tr']:.6g} {TRAN['tr']:.6g} {TRAN_ASSIST['wa_width']:.6g} 1 ]",
               "tpre": f"{READ_PCH['tpre']:.6g}", "tr": f"{TRAN['tr']:.6g}"}
        for k, v in own.items():
            text = text.replace("{" + k + "}", v)
        return wa_high_only(text, vdd) if self.on_only else text


def wa_high_only(text, vdd):
    """The control text without its WA-low half: the lines from the first one
    that sets WA low up to the first that sets it high are dropped."""
    lines = text.splitlines()
    low = ("alter vwa dc = 0", "alter @vwa[pulse] = [ 0 0 ")
    high = (f"alter vwa dc = {vdd:.6g}", f"alter @vwa[pulse] = [ 0 {vdd:.6g} ")
    a = next(i for i, ln in enumerate(lines) if ln.strip().startswith(low))
    b = next(i for i, ln in enumerate(lines) if i > a and ln.strip().startswith(high))
    return "\n".join(lines[:a] + lines[b:]) + "\n"


# ------------------------------------------------------------------ parsers
def _vg(d, name):
    _, (v,) = read_wrdata(d / name)
    return float(np.mean(v))


BOTH = (("off", "_off"), ("on", ""))
ON = (("on", ""),)


def parse_write_assist(d, seed, cond, var, tags=BOTH):
    vdd = cond["vdd"]
    met, cur = {}, {}
    for tag, sfx in tags:
        v, a0, b0 = _butterfly(d, seed, vdd, f"{tag}w0")
        _, a1, b1 = _butterfly(d, seed, vdd, f"{tag}w1")
        vg0, vg1 = _vg(d, f"{tag}vg0_{seed}"), _vg(d, f"{tag}vg1_{seed}")
        w0 = -m.butterfly_squares(v, a0, b0)[0]
        w1 = -m.butterfly_squares(v, a1, b1)[1]
        met.update({f"wnm{sfx}": min(w0, w1), f"wnm_w0q{sfx}": w0, f"wnm_w0qb{sfx}": w1,
                    f"vwrite0_l{sfx}": float(np.interp(vg0, v, a0)), f"vwrite0_r{sfx}": float(np.interp(vg1, v, b1)),
                    f"vgnd_w0{sfx}": vg0, f"vgnd_w1{sfx}": vg1})
        if tag == "on":
            cur = {"vin": v, "q_w0": a0, "qb_w0": b0, "q_w1": a1, "qb_w1": b1}
    return met, cur


def parse_hold_assist(d, seed, cond, var, tags=BOTH):
    vdd = cond["vdd"]
    met, cur = {}, {}
    for tag, sfx in tags:
        v, a, b = _butterfly(d, seed, vdd, tag)
        s1, s2 = m.butterfly_squares(v, a, b)
        met.update({f"hold_snm{sfx}": min(s1, s2), f"hold_snm_q1{sfx}": s1, f"hold_snm_q0{sfx}": s2,
                    f"vgnd_hold{sfx}": _vg(d, f"{tag}vg_{seed}")})
        if tag == "on":
            cur = {"vin": v, "q": a, "qb": b}
    return met, cur


def parse_blsweep_assist(d, seed, cond, var):
    vdd = cond["vdd"]
    met, cur = {}, {}
    for tag, sfx in (("off", "_off"), ("on", "")):
        x, (i, q, qb, vg) = read_wrdata(d / f"{tag}bl_{seed}")
        _full_sweep(x, vdd, BL_MIN, f"{tag} blsweep")
        wm = m.step_collapse(x, i)
        met.update({f"blsweep_wm{sfx}": wm if np.isfinite(wm) else BL_MIN, f"vgnd_bls{sfx}": float(vg[0])})
        if tag == "on":
            cur = {"vbl": x, "i": i, "q": q, "qb": qb, "vgnd": vg}
    return met, cur


def _tran_metrics(d, seed, vdd, tag):
    x, (qb_of_q,) = read_wrdata(d / f"{tag}trip_{seed}")
    _full_sweep(x, 0, vdd, f"{tag} trip")
    vtrip = m.trip_voltage(x, qb_of_q)
    t, (bl, blb, wl, q, qb, vg, wa) = read_wrdata(d / f"{tag}tw_{seed}")
    tstop = TRAN["tpre"] + TRAN["tw"] + 0.6e-9
    if t[-1] < tstop * (1 - 1e-6):
        raise SampleError(f"tran_write_assist ({tag}): transient stopped at {t[-1]:.3g} s of {tstop:.3g} s")
    t_r, t_f = write_window(t, wl, vdd)
    ta = TRAN["tpre"] + TRAN_ASSIST["lead"] + TRAN["tr"] / 2
    vbl_end = float(np.interp(t_f, t, bl))
    flip = m.crossing(t, q - qb, 0.0, direction=-1)
    win = (t >= (t_r if np.isfinite(t_r) else ta)) & (t <= t_f)
    met = {"tw_margin": vtrip - vbl_end, "tw_vtrip": vtrip, "tw_vbl_end": vbl_end,
           "tw_window": t_f - t_r if np.isfinite(t_r) else 0.0,
           "tw_time_to_flip": float(flip[0]) - t_r if len(flip) and np.isfinite(t_r) else np.nan,
           "tw_written": float(q[-1] < qb[-1]),
           "vgnd_wlr": float(np.interp(t_r, t, vg)) if np.isfinite(t_r) else np.nan,
           "vgnd_end": float(np.interp(t_f, t, vg)), "vgnd_min": float(vg[win].min()),
           "vgnd_max": float(vg[win].max()), "wa_lead": t_r - ta if np.isfinite(t_r) else np.nan}
    return met, {"t": t, "bl": bl, "wl": wl, "q": q, "qb": qb, "vgnd": vg, "wa": wa}


def parse_tran_assist(d, seed, cond, var, tags=BOTH):
    vdd = cond["vdd"]
    on, cur = _tran_metrics(d, seed, vdd, "on")
    if tags == ON:
        return on, cur
    off, cur_off = _tran_metrics(d, seed, vdd, "off")
    met = dict(on)
    met.update({f"{k}_off": v for k, v in off.items()})
    cur.update({"vgnd_off": cur_off["vgnd"], "q_off": cur_off["q"], "bl_off": cur_off["bl"]})
    return met, cur


def parse_read_pchn(d, seed, cond, var):
    """Run "n" (drawn NMOS precharge) and "p" (PMOS precharge to VDD): bit-line
    level at the word-line rise, read bump of the '0' node, dynamic read margin
    (smallest signed node separation in the window), flip, and the bit-line
    differential at the window end."""
    vdd = cond["vdd"]
    met, cur = {}, {}
    for tag in ("n", "p"):
        t, (bl, blb, wl, q, qb) = read_wrdata(d / f"{tag}rd_{seed}")
        rise = m.crossing(t, wl, vdd / 2, direction=1)
        fall = m.crossing(t, wl, vdd / 2, direction=-1)
        if not len(rise) or not np.any(fall > rise[0]):
            raise SampleError(f"read_pchn ({tag}): no word-line pulse")
        t_r, t_f = float(rise[0]), float(fall[fall > rise[0]][0])
        sgn = 1.0 if q[0] > qb[0] else -1.0
        sep = sgn * (q - qb)
        low = qb if sgn > 0 else q
        win = (t >= t_r) & (t <= t_f)
        met.update({f"vbl_wlr_{tag}": float(min(np.interp(t_r, t, bl), np.interp(t_r, t, blb))),
                    f"drm_read_{tag}": float(sep[win].min()), f"vbump_{tag}": float(low[win].max()),
                    f"read_flip_{tag}": float(sep[-1] < 0),
                    f"dv_end_{tag}": float(abs(np.interp(t_f, t, bl) - np.interp(t_f, t, blb)))})
        cur.update({f"t_{tag}": t, f"bl_{tag}": bl, f"blb_{tag}": blb, f"q_{tag}": q, f"qb_{tag}": qb})
    return met, cur


def _mk(name, ctl, parse, desc, variants=None, combine=None, block="", sch_name="", params=None, block_path="",
        on_only=False):
    return AssistBench(name, ctl, parse, dict(variants or {"": {}}), dict(combine or {}), description=desc,
                       params=dict(params or {}), sch_name=sch_name, block=block, block_path=block_path,
                       on_only=on_only)


def _benches():
    out = []
    tran_params = {k: TRAN[k] for k in ("tpre", "tw", "tr")}
    for sfx, blk in (("", ""), ("_pex", "vgndassist")):
        view = " (extracted vgndassist)" if blk else ""
        out += [
            _mk(f"write_butterfly_assist{sfx}", "write_butterfly_assist", parse_write_assist,
                "Write butterflies with the drawn raised-VGND block (WA low / high)" + view,
                block=blk, sch_name="write_butterfly_assist"),
            _mk(f"hold_butterfly_assist{sfx}", "hold_butterfly_assist", parse_hold_assist,
                "Hold butterfly of an unaccessed cell on a column written with the drawn raised-VGND block" + view,
                block=blk, sch_name="hold_butterfly_assist"),
            _mk(f"blsweep_wm_assist{sfx}", "blsweep_wm_assist", parse_blsweep_assist,
                "BL-sweep write margin of a cell on the drawn raised-VGND block" + view, STATES,
                {k: "min" for k in ("blsweep_wm", "blsweep_wm_off")} | {"vgnd_bls": "max", "vgnd_bls_off": "max"},
                block=blk, sch_name="blsweep_wm_assist"),
            _mk(f"tran_write_assist{sfx}", "tran_write_assist", parse_tran_assist,
                "Transient write with the drawn raised-VGND block, WA from the end of the precharge" + view,
                block=blk, sch_name="tran_write_assist", params=tran_params),
        ]
    # the CI gate's short form: the schematic block, WA high only
    for base, parse in (("write_butterfly_assist", parse_write_assist), ("hold_butterfly_assist", parse_hold_assist),
                        ("tran_write_assist", parse_tran_assist)):
        out.append(_mk(f"{base}_gate", base, functools.partial(parse, tags=ON),
                       f"{base}, WA high only (CI gate)", sch_name=base, on_only=True,
                       params=tran_params if base.startswith("tran") else None))
    # the first drawn vgndassist (issue 5), for the before/after comparison
    out.append(_mk("tran_write_assist_v1", "tran_write_assist", parse_tran_assist,
                   "Transient write with the first vgndassist (before the issue-10 redesign)", block="vgndassist",
                   block_path="cells/assist/vgndassist_v1.spice", sch_name="tran_write_assist", params=tran_params))
    comb = {f"{k}_{t}": h for t in "np" for k, h in (("drm_read", "min"), ("vbump", "max"), ("read_flip", "max"),
                                                      ("vbl_wlr", "min"), ("dv_end", "min"))}
    rp = {"tpre": READ_PCH["tpre"], "tw": READ_PCH["tw"], "tr": TRAN["tr"]}
    out += [_mk("read_pchn", "read_pchn", parse_read_pchn,
                "Read after a 300 ps precharge by the drawn NMOS precharge (VDD - VT) and by the PMOS one (VDD)",
                STATES, comb, params=rp),
            _mk("read_pchn_pex", "read_pchn", parse_read_pchn,
                "Read after a 300 ps precharge by the extracted NMOS precharge and by the PMOS one", STATES, comb,
                block="pchn", sch_name="read_pchn", params=rp)]
    return {b.name: b for b in out}


ASSIST_BENCHES = _benches()
BENCHES.update(ASSIST_BENCHES)
