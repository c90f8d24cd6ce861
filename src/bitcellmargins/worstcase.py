"""Per-device corners of the cell (handbook seed, Fig 10.80/10.81): every
transistor of the cell at its own worst corner for the operation.

The handbook models a mismatched cell by drawing each device "weak"
(W/(L+dL), +dVt) or "strong" (W/(L-dL), -dVt) and takes dVt at the sigma the
array needs: 1 Mb with 1/1000 dies failing is 6.1 sigma, "mismatching between
two supposedly matched transistors".  A pair difference at 6.1 sigma of the
pair is each device shifted by 6.1/sqrt(2) = 4.31 sigma of its own, in
opposite directions; that is the shift here (``SIGMA_DEVICE``), applied to the
kit's own mismatch parameters of each device (``delvto`` and ``l``, sigma from
sg13g2_moslv_mismatch.lib via ``highsigma.mismatch_variables``), on top of the
global corner of the run (the nominal section ``mos_<corner>``).  The values
are set with ``alter @n.x1.<inst>.nsg13_lv_<t>[param]`` before the bench's own
analyses (checked against the kit's Monte Carlo in tools/highsigma_validate.py).

Worst case for read stability (the stored '0' node X is pushed up by its
access device and must stay below the trip point of the other inverter Y):
X side: access strong, pull-down weak, pull-up strong; Y side: pull-down
strong (its inverter trips at a lower input), pull-up weak, access weak.  The
benches run it for both stored values (X = Q and X = QB) and report the worse.

``hb_read_butterfly``: the read butterfly (read SNM) in that condition, and
the handbook read margin = trip voltage of inverter Y minus the read level of
node X (``hb_read_margin``), also relative to VDD (``hb_read_margin_rel``: the
handbook asks 5-10 % of VCC).  Nominal samples only (the shifts replace the
random draw).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

from .benches import BENCHES, Bench, parse_read

SIGMA_DEVICE = 6.1 / math.sqrt(2)   # per-device shift of a pair at 6.1 sigma of its difference
PARAMS = ("delvto", "l")
# device roles of cells/sram6t: side L holds Q, side R holds QB
ROLES = {"L": {"pg": "XMPGL", "pd": "XMPDL", "pu": "XMPUL"}, "R": {"pg": "XMPGR", "pd": "XMPDR", "pu": "XMPUR"}}
# read stability: X = the side storing 0, Y = the other
READ_WORST = {"X": {"pg": "strong", "pd": "weak", "pu": "strong"},
              "Y": {"pg": "weak", "pd": "strong", "pu": "weak"}}


@lru_cache(maxsize=1)
def _cell_vars():
    import tempfile

    from .benches import ROOT
    from .highsigma import mismatch_variables
    from .netlist import xschem_netlist
    d = tempfile.mkdtemp(prefix="worstcase_")
    text = xschem_netlist(ROOT / "cells/sram6t/sram6t.sch", d, name="sram6t_wc.spice").read_text()
    return tuple(mismatch_variables(text))


def shift_values(assign, sigma=SIGMA_DEVICE, vars_=None):
    """{inst: 'weak'|'strong'} -> [(Var, value)] for the shifted parameters.

    weak: delvto + s*sigma (PSP: a positive delvto lowers the current of NMOS
    and PMOS alike, checked in tests/test_worstcase.py), l + s*sigma (longer);
    strong the opposite."""
    vars_ = vars_ or _cell_vars()
    out = []
    for v in vars_:
        if v.inst not in assign or v.param not in PARAMS:
            continue
        sgn = 1.0 if assign[v.inst] == "weak" else -1.0
        out.append((v, v.nominal + sgn * sigma * v.sigma))
    return out


def alter_lines(pairs, xname="x1"):
    return [f"alter @{v.path.replace('n.x1.', f'n.{xname}.')}[{v.param}] = {x:.9e}" for v, x in pairs]


def read_worst_assign(x_side):
    y_side = "R" if x_side == "L" else "L"
    out = {}
    for side, role in ((x_side, "X"), (y_side, "Y")):
        for dev, inst in ROLES[side].items():
            out[inst] = READ_WORST[role][dev]
    return out


@dataclass(frozen=True)
class WorstCaseBench(Bench):
    """A bench whose control first sets every device of x1 to its own corner;
    the variant names the side storing 0 ('L': Q = 0, 'R': QB = 0)."""
    base: str = "read_butterfly"

    @property
    def sch(self):
        return BENCHES[self.base].sch

    def control(self, out, vdd, plan, var_params):
        side = "L" if float(var_params.get("q0", 0)) < 0.5 * vdd else "R"
        head = [f"* handbook worst case for read, '0' stored on side {side}: "
                f"each device at {SIGMA_DEVICE:.2f} sigma of its own (delvto, l)"]
        head += alter_lines(shift_values(read_worst_assign(side)))
        return "\n".join(head) + "\n" + BENCHES[self.base].control(out, vdd, plan, var_params)


def parse_hb_read(d, seed, cond, var):
    met, cur = parse_read(d, seed, cond, var)
    vdd = cond["vdd"]
    # the variant's X side: q0 (the '0' on Q) -> X = Q, Y = the QB inverter
    if var == "x_q":
        mg = met["vtrip_r"] - met["vread0_l"]
    else:
        mg = met["vtrip_l"] - met["vread0_r"]
    met.update({"hb_read_snm": met["read_snm"], "hb_read_margin": mg, "hb_read_margin_rel": mg / vdd})
    return met, cur


HB_BENCHES = {b.name: b for b in [
    WorstCaseBench("hb_read_butterfly", "butterfly", parse_hb_read,
                   {"x_q": {"q0": 0.0}, "x_qb": {"q0": "vdd"}},
                   {k: "min" for k in ("hb_read_snm", "hb_read_margin", "hb_read_margin_rel", "read_snm")},
                   description="Read butterfly with every device at its own worst corner for read (handbook, "
                               f"{SIGMA_DEVICE:.2f} sigma per device)", base="read_butterfly"),
]}
BENCHES.update(HB_BENCHES)
