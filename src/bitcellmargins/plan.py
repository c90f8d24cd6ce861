"""YAML plan of corners, temperatures, VDD points and Monte Carlo seeds.

A plan is a list of *sets*; every (corner, temperature, VDD) of a set is a
condition.  Each condition runs the nominal device (sample 0, no mismatch,
section ``mos_<corner>``) and ``mc.samples`` mismatch samples (section
``mos_<corner>_mismatch``); sample k >= 1 uses ngspice seed ``mc.seed + k - 1``.
The same seeds are reused for every condition of a set, so sample k is the
same cell measured at every corner, temperature and VDD (as a test chip is).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TOP_KEYS = {"name": str, "description": str, "benches": list, "dc_step": float,
            "retention": dict, "sets": list, "tran": dict}
SET_KEYS = {"name": str, "corners": list, "temperatures": list, "vdd": list, "mc": dict,
            "benches": list, "params": dict}
# bench parameters a set may sweep (V): the raised cell ground (write assist) and
# the bit-line level of a read (precharge at VDD - VT)
PARAMS = {"vgnd": (0.0, 0.6), "vbl": (0.0, 1.65),
          # negative-bit-line assist (bitcellmargins.nbl): the 0-side bit-line level (V),
          # the time scale of the NBL write cycle and the NBL enable amplitude (x VDD)
          "vnbl": (-0.5, 0.0), "ts": (1.0, 50.0), "nblon": (0.0, 1.0)}
MC_KEYS = {"samples": int, "seed": int}
MAX_SAMPLES = 100000          # per set: 1e5 x 10 benches is already ~1 day on 8 cores
MAX_SEED = 2 ** 31 - 1        # ngspice setseed: a C int
RET_KEYS = {"vdd_start": float, "vdd_stop": float, "resolution": float}
# timing of the transient benches (s): precharge until tpre, word line for tw (the write
# window of the cell's cycle at its supply), edges tr; defaults: benches.TRAN (the 1.2 V cycle)
TRAN_KEYS = {"tpre": float, "tw": float, "tr": float}


class PlanError(ValueError):
    """A plan that cannot be run; the message names the file and the key."""

    def __init__(self, path, key, msg, allowed=None):
        text = f"{path}: {key}: {msg}"
        if allowed is not None:
            text += f" (allowed: {', '.join(map(str, allowed))})"
        super().__init__(text)
        self.path, self.key = str(path), key


@dataclass(frozen=True)
class Condition:
    set: str
    corner: str
    temp: float
    vdd: float
    seeds: tuple  # (0,) nominal first, then the MC seeds
    benches: tuple
    params: tuple = ()   # ((name, value), ...) bench parameter overrides


@dataclass
class Plan:
    path: str
    name: str
    benches: tuple
    dc_step: float
    retention: dict
    conditions: list = field(default_factory=list)
    tran: dict = field(default_factory=dict)   # plan overrides of benches.TRAN

    @property
    def n_samples(self):
        return sum(len(c.seeds) * len(c.benches) for c in self.conditions)


def _check_keys(path, where, d, allowed):
    if not isinstance(d, dict):
        raise PlanError(path, where or "-", f"expected a mapping, got {type(d).__name__}")
    for k in d:
        if k not in allowed:
            raise PlanError(path, f"{where}.{k}" if where else k, "unknown key", sorted(allowed))


def _num(path, key, v, kind=float):
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise PlanError(path, key, f"expected a number, got {v!r}")
    if kind is int and int(v) != v:
        raise PlanError(path, key, f"expected an integer, got {v!r}")
    return kind(v)


def load_plan(path, known_benches=None) -> Plan:
    from .benches import BENCHES
    known = tuple(known_benches or BENCHES)
    path = Path(path)
    try:
        raw = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise PlanError(path, "-", "plan file not found") from None
    except yaml.YAMLError as e:
        raise PlanError(path, "-", "not valid YAML: " + " ".join(str(e).split())) from None
    _check_keys(path, "", raw, TOP_KEYS)
    if "sets" not in raw or not raw["sets"]:
        raise PlanError(path, "sets", "at least one set of conditions is required")

    def benches_of(key, v):
        if v in (None, "all"):
            return known
        if not isinstance(v, list) or not v:
            raise PlanError(path, key, "expected a list of bench names or 'all'", known)
        for b in v:
            if b not in known:
                raise PlanError(path, key, f"unknown bench {b!r}", known)
        return tuple(v)

    benches = benches_of("benches", raw.get("benches"))
    dc_step = _num(path, "dc_step", raw.get("dc_step", 0.005))
    if not 0 < dc_step <= 0.05:
        raise PlanError(path, "dc_step", f"{dc_step} V out of range (0, 0.05]")
    ret = raw.get("retention", {}) or {}
    _check_keys(path, "retention", ret, RET_KEYS)
    ret = {k: _num(path, f"retention.{k}", ret.get(k, d))
           for k, d in dict(vdd_start=0.6, vdd_stop=0.05, resolution=0.01).items()}
    if not (0 < ret["vdd_stop"] < ret["vdd_start"] <= 2.0) or ret["resolution"] <= 0:
        raise PlanError(path, "retention", "need 0 < vdd_stop < vdd_start <= 2 V and resolution > 0")
    tran = raw.get("tran", {}) or {}
    _check_keys(path, "tran", tran, TRAN_KEYS)
    tran = {k: _num(path, f"tran.{k}", v) for k, v in tran.items()}
    for k, v in tran.items():
        if not 0 < v < 1e-6:
            raise PlanError(path, f"tran.{k}", f"{v} s out of range (0, 1 us): times are in seconds")
    plan = Plan(str(path), str(raw.get("name", path.stem)), benches, dc_step, ret, tran=tran)
    names = set()
    for i, s in enumerate(raw["sets"]):
        where = f"sets[{i}]"
        _check_keys(path, where, s, SET_KEYS)
        sname = str(s.get("name", f"set{i}"))
        if sname in names:
            raise PlanError(path, f"{where}.name", f"duplicate set name {sname!r}")
        names.add(sname)
        for k in ("corners", "temperatures", "vdd"):
            if k not in s:
                raise PlanError(path, f"{where}.{k}", "missing")
            if not isinstance(s[k], list) or not s[k]:
                raise PlanError(path, f"{where}.{k}", "expected a non-empty list")
        for c in s["corners"]:
            if c not in CORNERS:
                raise PlanError(path, f"{where}.corners", f"unknown corner {c!r}", CORNERS)
        temps = [_num(path, f"{where}.temperatures", t) for t in s["temperatures"]]
        for t in temps:
            if not -55 <= t <= 175:
                raise PlanError(path, f"{where}.temperatures", f"{t} C outside the model range -55..175 C")
        vdds = [_num(path, f"{where}.vdd", v) for v in s["vdd"]]
        for v in vdds:
            if not 0 < v <= 1.65:
                raise PlanError(path, f"{where}.vdd", f"{v} V: VDD must be > 0 and <= 1.65 V (lv devices)")
        mc = s.get("mc", {}) or {}
        _check_keys(path, f"{where}.mc", mc, MC_KEYS)
        n = _num(path, f"{where}.mc.samples", mc.get("samples", 0), int)
        seed = _num(path, f"{where}.mc.seed", mc.get("seed", 1), int)
        if n < 0:
            raise PlanError(path, f"{where}.mc.samples", "must be >= 0")
        if n > MAX_SAMPLES:
            raise PlanError(path, f"{where}.mc.samples", f"{n} samples: at most {MAX_SAMPLES} per set "
                            "(split a larger study into sets with disjoint seeds)")
        if seed < 1:
            raise PlanError(path, f"{where}.mc.seed", "ngspice seeds start at 1 (setseed 0 is refused)")
        if seed + max(n, 1) - 1 > MAX_SEED:
            raise PlanError(path, f"{where}.mc.seed", f"seeds {seed}..{seed + max(n, 1) - 1} exceed "
                            f"{MAX_SEED} (ngspice's setseed takes a 32-bit signed integer)")
        seeds = (0,) + tuple(range(seed, seed + n))
        sb = benches_of(f"{where}.benches", s.get("benches")) if "benches" in s else benches
        prm = s.get("params", {}) or {}
        _check_keys(path, f"{where}.params", prm, PARAMS)
        grid = [()]
        for k, vals in prm.items():
            if not isinstance(vals, list) or not vals:
                raise PlanError(path, f"{where}.params.{k}", "expected a non-empty list of values")
            lo, hi = PARAMS[k]
            for x in vals:
                x = _num(path, f"{where}.params.{k}", x)
                if not lo <= x <= hi:
                    raise PlanError(path, f"{where}.params.{k}", f"{x} V outside {lo}..{hi} V")
            grid = [g + ((k, float(x)),) for g in grid for x in vals]
        for c in s["corners"]:
            for t in temps:
                for v in vdds:
                    for g in grid:
                        plan.conditions.append(Condition(sname, c, t, v, seeds, sb, g))
    return plan
