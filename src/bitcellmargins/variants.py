"""Sized variants of the 6T cell schematic (planted faults, ratio sweeps).

A variant is the committed cells/sram6t/sram6t.sch with some device widths
changed, written as a new xschem schematic (same cell name, ``sram6t.sch`` in
its own folder) so that the kit netlists it exactly as the real cell:

    variant_schematic("cells/sram6t/sram6t.sch", "build/v/pg0.45", pg_w=0.45)

The roles: ``pd`` = MPDL/MPDR (pull-downs), ``pg`` = MPGL/MPGR (access),
``pu`` = MPUL/MPUR (pull-ups); both halves change together (a sizing change,
not a mismatch).  Widths are in um.
"""
from __future__ import annotations

import re
from pathlib import Path

ROLES = {"pd": ("MPDL", "MPDR"), "pg": ("MPGL", "MPGR"), "pu": ("MPUL", "MPUR")}


class VariantError(ValueError):
    """A variant that cannot be made; names the file and the device."""


def _block(text: str, name: str, path) -> re.Match:
    m = re.search(r"\{name=" + re.escape(name) + r"\n(.*?)\}", text, flags=re.S)
    if not m:
        raise VariantError(f"{path}: no device {name} in the schematic")
    return m


def widths(sch) -> dict:
    """Drawn widths (um) of the cell's devices by role: {'pd': 0.3, 'pg': 0.15, 'pu': 0.15}.
    Both devices of a role must agree."""
    text = Path(sch).read_text()
    out = {}
    for role, names in ROLES.items():
        ws = set()
        for n in names:
            m = re.search(r"^w=([0-9.]+)u$", _block(text, n, sch).group(1), flags=re.M)
            if not m:
                raise VariantError(f"{sch}: device {n} has no w=<number>u line")
            ws.add(float(m.group(1)))
        if len(ws) != 1:
            raise VariantError(f"{sch}: {role} devices {names} differ in width: {sorted(ws)}")
        out[role] = ws.pop()
    return out


def variant_text(text: str, path="sram6t.sch", **w) -> str:
    """``text`` with the widths of the named roles (pd_w=, pg_w=, pu_w=) replaced."""
    for key, val in w.items():
        if val is None:
            continue
        role = key[:-2] if key.endswith("_w") else key
        if role not in ROLES:
            raise VariantError(f"{path}: unknown device role {key!r} (pd_w, pg_w, pu_w)")
        if not 0.15 <= float(val) <= 10.0:
            raise VariantError(f"{path}: {key}={val} um outside 0.15-10 um")
        for n in ROLES[role]:
            m = _block(text, n, path)
            body = re.sub(r"^w=[0-9.]+u$", f"w={float(val):g}u", m.group(1), count=1, flags=re.M)
            text = text[:m.start(1)] + body + text[m.end(1):]
    return text


def variant_schematic(sch, outdir, **w) -> Path:
    """Write ``outdir``/sram6t.sch: ``sch`` with widths pd_w / pg_w / pu_w (um)."""
    sch = Path(sch)
    out = Path(outdir) / sch.name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(variant_text(sch.read_text(), sch, **w))
    return out
