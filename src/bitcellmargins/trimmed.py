"""Trimmed arrays: the first R rows x C columns of the 16x16 array, same cells and
periphery, for the extraction that CI can afford (issue 9).

The layout comes from cells/array16x16/layout.py --rows R --cols C (top cell
arrayRxC).  Its reference netlist is cut from the xschem LVS netlist of
cells/array16x16/array16x16.sch by ``trim_array_netlist`` (instances xc<r>_<c>,
xcp<c>, xwl<r> of the kept rows/columns, and their ports), so the trimmed
schematic is the drawn 16x16 schematic, not a second drawing.
``pattern_bench`` wraps an array netlist (trimmed schematic or extracted) as the
pattern bench of bitcellmargins.pattern (supplies as in benches/array_pattern.sch:
VNW on VDD, every VGNDc on VSS); ``reduced_pattern`` is the CI pattern of a C-column
array: checkerboard on 3 rows, a half-select write, read back.
"""
from __future__ import annotations

import re

from .netlist import NetlistError
from .pattern import _order_ports, _subckt_ports

FULL = "array16x16"
_IDX = {"WLIN": "row", "WE": "col", "DIN": "col", "BL": "col", "BLB": "col", "VGND": "col"}


def name_of(rows: int, cols: int) -> str:
    return f"array{rows}x{cols}"


def _keep_port(p: str, rows: int, cols: int) -> bool:
    m = re.fullmatch(r"([A-Za-z]+?)(\d+)", p)
    if not m or m.group(1).upper() not in _IDX:
        return True
    return int(m.group(2)) < (rows if _IDX[m.group(1).upper()] == "row" else cols)


def _keep_inst(tok: str, rows: int, cols: int) -> bool:
    t = tok.lower()
    if m := re.fullmatch(r"xc(\d+)_(\d+)", t):
        return int(m.group(1)) < rows and int(m.group(2)) < cols
    if m := re.fullmatch(r"xcp(\d+)", t):
        return int(m.group(1)) < cols
    if m := re.fullmatch(r"xwl(\d+)", t):
        return int(m.group(1)) < rows
    return True


def trim_array_netlist(text: str, rows: int, cols: int, source: str = "array netlist") -> str:
    """The ``.subckt array16x16`` of ``text`` cut to ``rows`` x ``cols`` and renamed
    arrayRxC; the other subcircuits (sram6t, colperiph, wldrv) are kept."""
    ports = _subckt_ports(text, FULL)
    if ports is None:
        raise NetlistError(f"{source}: no .subckt {FULL}")
    m = re.search(rf"^\.subckt\s+{FULL}\b.*?^\.ends\b[^\n]*\n?", text, flags=re.I | re.M | re.S)
    lines = m.group(0).replace("\n+", " ").splitlines()
    name = name_of(rows, cols)
    keep = [p for p in ports if _keep_port(p, rows, cols)]
    out, n_inst = [], {"xc": 0, "xcp": 0, "xwl": 0}
    for ln in lines[1:]:
        tok = ln.split()
        if tok and tok[0][:1] in "xX":
            if not _keep_inst(tok[0], rows, cols):
                continue
            for k in ("xcp", "xwl", "xc"):
                if tok[0].lower().startswith(k):
                    n_inst[k] += 1
                    break
        out.append(ln)
    if n_inst != {"xc": rows * cols, "xcp": cols, "xwl": rows}:
        raise NetlistError(f"{source}: expected {rows * cols} cells, {cols} colperiph, {rows} wldrv "
                           f"in .subckt {FULL}, found {n_inst}")
    head = [f".subckt {name}"]
    for p in keep:
        if len(head[-1]) > 90:
            head.append("+")
        head[-1] += " " + p
    sub = "\n".join(head + out) + "\n"
    return text[:m.start()] + sub + text[m.end():]


def pattern_bench(array_text: str, rows: int, cols: int, ports=None, source: str = "array",
                  extracted: bool = False) -> str:
    """Pattern bench body around ``.subckt arrayRxC`` of ``array_text``: the instance
    xarr on the nets the pattern stimulus drives (wlin<r>, we<c>, din<c>, pchb, bl<c>,
    blb<c>), VDD = 'vdd', VSS = VGND<c> = 'vgnd', VSUB = 0.  ``ports``: the port order
    to use (the trimmed schematic's); an extracted netlist's extra labelled nets (the
    word lines) become internal."""
    name = name_of(rows, cols)
    have = _subckt_ports(array_text, name)
    if have is None:
        raise NetlistError(f"{source}: no .subckt {name}")
    text = re.sub(r"^\s*\.end\s*$", "", array_text, flags=re.I | re.M)
    if ports:
        text = _order_ports(text, name, ports, source)
        have = ports

    def net(p):
        u = p.upper()
        if u == "VNW":
            return "vdd"
        if re.fullmatch(r"VGND\d+", u):
            return "vss"
        return p.lower()

    inst = f"xarr {' '.join(net(p) for p in have)} {name}"
    lines = [inst, "VDD vdd 0 'vdd'", "VGND vss 0 'vgnd'", "VSUB vsub 0 0", text]
    if extracted:
        lines.append("* extracted array: KLU sparse solver\n.option klu")
    return "\n".join(lines) + "\n"


def reduced_pattern(cols: int) -> dict:
    """The reduced pattern of bitcellmargins.pattern on a ``cols``-column array."""
    full = (1 << cols) - 1
    chk = int("10" * cols, 2) >> cols if cols > 1 else 0      # ...1010 (column 0 = 0)
    half = (1 << (cols // 2)) - 1                               # the lower half of the columns
    ops = [("w", 0, chk, full), ("w", 1, chk ^ full, full), ("w", 2, 0, full), ("w", 1, full, half),
           ("r", 0, chk), ("r", 1, (chk ^ full) | half), ("r", 2, 0)]
    return {"reduced": ops}


def schematic_netlist(workdir, rows: int, cols: int, lvs: bool = False):
    """Netlist cells/array16x16/array16x16.sch with xschem (simulation or LVS form),
    trim it to rows x cols and write ``workdir``/arrayRxC[_lvs].spice; returns the path."""
    from pathlib import Path

    from .netlist import ROOT, xschem_netlist

    sch = ROOT / "cells" / "array16x16" / f"{FULL}.sch"
    out = xschem_netlist(sch, workdir, name=f"{FULL}{'_lvs' if lvs else ''}.spice", lvs=lvs)
    # the simulation netlist comments the top subcircuit out (**.subckt ... **.ends)
    text = re.sub(r"^\*\*(\.subckt[^\n]*(?:\n\*\+[^\n]*)*)", lambda m: m.group(1).replace("\n*+", "\n+"),
                  out.read_text(), flags=re.M)
    text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
    p = Path(workdir) / f"{name_of(rows, cols)}{'_lvs' if lvs else ''}.spice"
    p.write_text(trim_array_netlist(text, rows, cols, str(sch)))
    return p
