"""Netlisting with xschem, and substitution of the cell under test.

Benches instantiate the default cell symbol as ``x1``.  Any cell with the same
port names (BL BLB WL VDD VSS VNW VSUB, any order) can replace it: the bench's
``x1`` line is rewritten by port name and the cell's subcircuit replaces the
default one.  That is how a user's schematic and an extracted netlist are
simulated in the very same benches.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .benches import ROOT

PORTS = ("BL", "BLB", "WL", "VDD", "VSS", "VNW", "VSUB")


class NetlistError(RuntimeError):
    pass


def pdk_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def kit_dir():
    d = Path(pdk_env()["PDK_ROOT"]) / "ihp-sg13g2"
    if not d.is_dir():
        raise NetlistError(f"PDK not found: {d} (set PDK_ROOT)")
    return d


def _rcfile(workdir: Path) -> Path:
    rc = workdir / "xschemrc"
    rc.write_text(f"source {kit_dir() / 'libs.tech/xschem/xschemrc'}\n"
                  f"append XSCHEM_LIBRARY_PATH :{ROOT}\n")
    return rc


def _symbol_dirs(sch: Path):
    share = Path(shutil.which("xschem") or "/usr/local/bin/xschem").resolve().parent.parent / "share/xschem"
    return [sch.parent, ROOT, kit_dir() / "libs.tech/xschem", share / "xschem_library/devices",
            share / "xschem_library"]


def check_symbols(sch: Path):
    """Every symbol a schematic places must exist: xschem would silently drop it."""
    dirs = _symbol_dirs(sch)
    for n, ln in enumerate(sch.read_text().splitlines(), 1):
        m = re.match(r"^C \{([^}]+)\}", ln)
        if m and not any((d / m.group(1)).exists() for d in dirs):
            raise NetlistError(f"{sch}:{n}: symbol {m.group(1)} not found in the xschem library path")


def xschem_netlist(sch, workdir, name=None, lvs=False) -> Path:
    """Netlist ``sch`` with xschem itself (kit xschemrc); returns the .spice path."""
    sch = Path(sch).resolve()
    if not sch.exists():
        raise NetlistError(f"{sch}: schematic not found")
    if sch.is_dir():
        raise NetlistError(f"{sch}: is a folder, not an xschem schematic (.sch)")
    head = sch.read_bytes()[:200]
    if not head.lstrip().startswith(b"v {xschem"):
        raise NetlistError(f"{sch}: not an xschem schematic (it does not start with 'v {{xschem version=...}}')")
    if shutil.which("xschem") is None:
        raise NetlistError(f"{sch}: xschem not found on PATH (needed to netlist the schematic; "
                           "or give the cell as --cell-netlist FILE.spice)")
    check_symbols(sch)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or sch.stem + ".spice"
    out = workdir / name
    if out.exists():
        out.unlink()
    tcl = "set top_subckt 1" + ("; set lvs_netlist 1" if lvs else "")
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(_rcfile(workdir)), "--tcl", tcl,
           "-o", str(workdir), "-N", name, str(sch)]
    # stdin closed: xschem reads a piped stdin as commands (a here-document script failed
    # with "Unmatched subcircuit schematic pin direction")
    r = subprocess.run(cmd, cwd=workdir, env=pdk_env(), capture_output=True, text=True, timeout=120,
                       stdin=subprocess.DEVNULL)
    text = out.read_text() if out.exists() else ""
    # xschem 3.4 exits 10 after a successful batch netlist (-q); 1 on failure
    if r.returncode not in (0, 10) or not text.strip():
        raise NetlistError(f"{sch}: xschem could not netlist it (exit {r.returncode}): "
                           f"{(r.stderr or r.stdout).strip()[-400:]}")
    # xschem leaves unresolved symbols as comments or errors in the log
    bad = [ln for ln in (r.stderr + r.stdout).splitlines()
           if re.search(r"error|not found|cannot|unable", ln, re.I)]
    if bad:
        raise NetlistError(f"{sch}: xschem reported: {bad[0].strip()}")
    return out


@dataclass(frozen=True)
class Cell:
    """A cell under test as a subcircuit."""
    name: str
    ports: tuple
    text: str       # the .subckt ... .ends block(s)
    source: str     # where it came from

    @property
    def digest(self):
        return hashlib.sha256(self.text.encode()).hexdigest()[:12]


def _subckts(text):
    return re.findall(r"^\.subckt\s+(\S+)([^\n]*)\n", text, flags=re.I | re.M)


def cell_from_spice(path, name=None) -> Cell:
    """A cell from a SPICE file holding its subcircuit (e.g. an extracted netlist)."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path}: cell netlist not found")
    if path.is_dir():
        raise NetlistError(f"{path}: is a folder, not a SPICE netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text SPICE netlist (binary file)") from None
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.I | re.M)
    # join continuation lines of subckt headers
    text = re.sub(r"\n\+", " ", text)
    subs = _subckts(text)
    if not subs:
        raise NetlistError(f"{path}: no .subckt in the cell netlist")
    names = [s[0] for s in subs]
    used = set()
    for ln in text.splitlines():
        if ln[:1] in "xX":
            tok = [t for t in ln.split()[1:] if "=" not in t]
            if tok:
                used.add(tok[-1])
    def has_ports(n):
        hp = {p.upper() for p in dict(subs)[n].split() if "=" not in p}
        return all(p in hp for p in PORTS)
    if name is None:
        tops = [n for n in names if n not in used]
        cands = [n for n in tops if has_ports(n)] or tops or names[-1:]
        if len(cands) > 1:
            raise NetlistError(f"{path}: {len(cands)} subcircuits could be the cell ({', '.join(cands)}); "
                               "name one with --subckt NAME")
        name = cands[0]
    if name not in names:
        raise NetlistError(f"{path}: --subckt {name}: no such subcircuit (the file has: {', '.join(names)})")
    top = name
    header = dict(subs)[top]
    ports = tuple(p for p in header.split() if "=" not in p)
    missing = [p for p in PORTS if p.upper() not in {q.upper() for q in ports}]
    if missing:
        raise NetlistError(f"{path}: cell {top} lacks port(s) {', '.join(missing)} "
                           f"(a bitcell needs {' '.join(PORTS)})")
    blocks = re.findall(r"^\.subckt\b.*?^\.ends\b[^\n]*", text, flags=re.I | re.M | re.S)
    body = "\n".join(blocks)
    body = re.sub(r"^\s*\.end\s*$", "", body, flags=re.I | re.M)
    return Cell(top, ports, body + "\n", str(path))


def _pdk_models():
    """Names of the subcircuits and models the kit's MOS library defines."""
    from .runsafe import included_files, kit_models
    subs, models = set(), set()
    lib = kit_models() / "cornerMOSlv.lib"
    if lib.is_file():
        for f in [lib] + included_files(f".lib {lib} mos_tt\n"):
            t = f.read_text(errors="replace")
            subs |= {n.lower() for n in re.findall(r"^\s*\.subckt\s+(\S+)", t, flags=re.I | re.M)}
            models |= {n.lower() for n in re.findall(r"^\s*\.model\s+(\S+)", t, flags=re.I | re.M)}
    return subs, models


_MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)


def check_cell(cell: Cell):
    """Structural checks before any simulation; a NetlistError names the instance.

    - every X instance calls a subcircuit of the cell file or of the PDK;
    - an M instance of a PDK MOS (they are subcircuits: the call must be X...);
    - no MOS gate on a net that reaches no source/drain/bulk, resistor, source
      or port (a floating gate: DC-undefined, ngspice would 'converge' anyway);
    - every port of the cell reaches at least one device.
    Capacitors are no DC path; other elements (R, L, V, I, D, other X) are."""
    pdk_subs, pdk_models = _pdk_models()
    blocks = re.findall(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", cell.text, flags=re.I | re.M | re.S)
    local = {b[0].lower() for b in blocks}
    known = local | pdk_subs
    for name, header, body in blocks:
        ports = {p.lower() for p in header.split() if "=" not in p}
        gates, dc = {}, set(ports)
        used = set()
        for ln in body.splitlines():
            tok = ln.split()
            if not tok or tok[0][0] in "*.+$":
                continue
            inst, kind = tok[0], tok[0][0].lower()
            nets = [t for t in tok[1:] if "=" not in t]
            if kind == "x":
                model, nodes = nets[-1], nets[:-1]
                if model.lower() not in known:
                    hint = ", ".join(sorted(n for n in pdk_subs if _MOS.match(n)))
                    raise NetlistError(f"{cell.source}: instance {inst} in {name}: subcircuit {model} not found "
                                       f"in the netlist or the PDK (MOS devices: {hint})")
                if _MOS.match(model) and len(nodes) == 4:
                    gates.setdefault(nodes[1].lower(), inst)
                    dc |= {nodes[0].lower(), nodes[2].lower(), nodes[3].lower()}
                else:
                    dc |= {n.lower() for n in nodes}
                used |= {n.lower() for n in nodes}
            elif kind == "m":
                if len(nets) < 5:
                    raise NetlistError(f"{cell.source}: instance {inst} in {name}: a MOSFET needs d g s b and a model")
                model = nets[4]
                if model.lower() in pdk_subs:
                    raise NetlistError(f"{cell.source}: instance {inst} in {name}: {model} is a subcircuit in the "
                                       f"PDK, so the instance name must start with X (X{inst[1:]})")
                if model.lower() not in pdk_models and not re.search(rf"^\s*\.model\s+{re.escape(model)}\b",
                                                                      cell.text, flags=re.I | re.M):
                    raise NetlistError(f"{cell.source}: instance {inst} in {name}: model {model} not found")
                gates.setdefault(nets[1].lower(), inst)
                dc |= {nets[0].lower(), nets[2].lower(), nets[3].lower()}
                used |= {n.lower() for n in nets[:4]}
            elif kind == "c":
                used |= {n.lower() for n in nets[:2]}
            elif kind in "rlvideghfbsw":
                n = {"d": 2, "r": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "h": 2, "f": 2, "b": 2}.get(kind, 2)
                dc |= {x.lower() for x in nets[:n]}
                used |= {x.lower() for x in nets[:n]}
        for g, inst in gates.items():
            if g not in dc and g not in ("0", "gnd"):
                raise NetlistError(f"{cell.source}: instance {inst} in {name}: gate net {g} is floating "
                                   "(it reaches no drain, source, bulk, port or DC element)")
        if name.lower() == cell.name.lower():
            for p in header.split():
                if "=" not in p and p.lower() not in used:
                    raise NetlistError(f"{cell.source}: port {p} of cell {name} is not connected to any device")


def cell_from_schematic(sch, workdir) -> Cell:
    out = xschem_netlist(sch, workdir, name=Path(sch).stem + "_cell.spice")
    return cell_from_spice(out)


DEFAULT_CELL = "sram6t"   # the cell symbol the benches place (cells/sram6t/sram6t.sym)


def bench_netlist(bench_sch, cell: Cell, workdir) -> str:
    """The bench netlist body (no title, no .end) with ``cell`` as the cell under test.

    Every instance of the default cell (x1 and any loading cells) is rewritten
    by port name to ``cell``; other subcircuits (periphery) are kept.
    """
    out = xschem_netlist(bench_sch, workdir)
    text = out.read_text()
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"*\1", text, flags=re.M)  # keep the top level flat
    m = re.search(rf"^\.subckt\s+{DEFAULT_CELL}\s+([^\n]*)\n.*?^\.ends[^\n]*\n?", text,
                  flags=re.I | re.M | re.S)
    if not m:
        raise NetlistError(f"{bench_sch}: the bench does not instantiate the cell {DEFAULT_CELL}")
    default_ports = [p.upper() for p in m.group(1).split() if "=" not in p]
    text = text[:m.start()] + text[m.end():]
    lines = text.splitlines()
    found = False
    for k, ln in enumerate(lines):
        tok = ln.split()
        if tok and tok[0][:1] in "xX" and tok[-1] == DEFAULT_CELL and len(tok) == len(default_ports) + 2:
            nets = dict(zip(default_ports, tok[1:-1]))
            try:
                new = [nets[p.upper()] for p in cell.ports]
            except KeyError as e:
                raise NetlistError(f"{cell.source}: port {e.args[0]} of cell {cell.name} "
                                   f"has no net in bench {bench_sch}") from None
            lines[k] = " ".join([tok[0]] + new + [cell.name])
            found = found or tok[0].lower() == "x1"
    if not found:
        raise NetlistError(f"{bench_sch}: no instance x1 of the cell")
    body = [ln for ln in lines[1:] if not re.match(r"^\s*\.end\s*$", ln, flags=re.I)]
    return "\n".join(body) + "\n" + cell.text
