"""Physical sign-off of any block folder: layout script -> GDS, kit DRC, LVS, kpex.

One implementation for every block (cells/<block>/): the Make pattern rules
of mk/signoff.mk (``make drc-<block>``, ``lvs-<block>``, ``pex-<block>``) and
``bitcellmargins signoff`` call it.

* layout: ``$PYTHON_EXE <layout.py> build/<block>/layout/<block>.gds [args]``
  (a python with klayout.db); every GDS the script writes beside that file is a
  layout view whose top cell is named as the file.
* DRC: the kit's run_drc.py, deep, the full rule set (the extra / maximal
  rules on, never --disable_extra_rules), density off (chip-level fill), one
  thread (the multithreaded maximal deck crashed or hung on a loaded
  machine).  A crash (exit 11) or a hang is no DRC result: that run is
  repeated, at most twice.
* LVS: the kit's run_lvs.py, deep, against the xschem LVS netlist
  (top_subckt, lvs_netlist) of the same-named schematic in the block folder.
  The verdict is the comparator's own line ("Congratulations! Netlists
  match." and no "Netlists don't match"): run_lvs.py exits 0, and its summary
  said PASS on a mismatch caused by a missing port label.  Device sizes are
  compared by the deck (a W or L mismatch is a netlist mismatch); the layout's
  ports are compared with the schematic's by name, with a clear error.
* PEX: kpex 2.5D (``$KPEX``, klayout-pex in its own Python 3.12 venv), whose
  own LVS must match, converted for ngspice by bitcellmargins.extracted
  (bit-cell mode for a cell with the bit-cell ports, block mode otherwise).

A block may add ``cells/<block>/physical.yaml`` (all keys optional)::

    layout_args: [--abut]          # extra arguments of the layout script
    drc: [top, ...]                # GDS views to DRC (default: every GDS written)
    lvs:                           # per view: other schematic, flags, subcircuit renames
      sram6t_2x2: {flags: [--implicit_nets=VDD,VNW], rename: {sram6t: sram6t_ref}}
    pex: [top, ...]                # views to extract (default: none)
    pex_cc: true                   # also a C-only extraction, <top>_extracted_cc.spice

Reports: cells/<block>/reports/{drc,lvs,pex}.txt; runs and logs under build/<block>/.
"""
from __future__ import annotations

import datetime
import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .benches import ROOT
from .netlist import PORTS, NetlistError

PDK = "ihp-sg13g2"
DRC_FLAGS = ("--run_mode=deep", "--no_density", "--density_thr=1")
LVS_FLAGS = ("--run_mode=deep",)
CONFIG_KEYS = {"layout_args": list, "drc": list, "lvs": dict, "pex": list, "pex_cc": bool}
LVS_KEYS = {"flags": list, "rename": dict, "schematic": str}


class PhysicalError(NetlistError):
    """A physical step that cannot run or did not pass; names the file and field."""


# ----------------------------------------------------------------- tools and environment
@dataclass
class Tools:
    python_exe: str = field(default_factory=lambda: os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"))
    kpex: str | None = None
    pdk_root: Path = field(default_factory=lambda: Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    pex_threads: int = 2

    @property
    def tech(self) -> Path:
        return self.pdk_root / PDK / "libs.tech" / "klayout" / "tech"

    def env(self) -> dict:
        e = dict(os.environ)
        e["PDK"] = PDK                   # the machine default points elsewhere
        e["PDK_ROOT"] = str(self.pdk_root)
        e["PYTHONPATH"] = str(ROOT / "src") + (os.pathsep + e["PYTHONPATH"] if e.get("PYTHONPATH") else "")
        return e


def run(cmd, tools: Tools | None = None, cwd=None, timeout=300):
    """Run cmd in its own process group; on timeout the whole group (the kit
    runners start klayout children) is killed and TimeoutExpired raised."""
    tools = tools or Tools()
    p = subprocess.Popen([str(c) for c in cmd], cwd=cwd, env=tools.env(), stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        out, err = p.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGKILL)
        p.communicate()
        raise
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)


def klayout_version(tools: Tools) -> str:
    try:
        r = run([tools.python_exe, "-c", "import klayout.db as k; print(k.__version__)"], tools, timeout=60)
        return r.stdout.strip() or "?"
    except (OSError, subprocess.TimeoutExpired):
        return "?"


# ----------------------------------------------------------------- block configuration
def load_config(block_dir) -> dict:
    p = Path(block_dir) / "physical.yaml"
    if not p.exists():
        return {}
    try:
        raw = yaml.safe_load(p.read_text()) or {}
    except yaml.YAMLError as e:
        raise PhysicalError(f"{p}: not valid YAML: {e}") from None
    if not isinstance(raw, dict):
        raise PhysicalError(f"{p}: expected a mapping")
    for k, v in raw.items():
        if k not in CONFIG_KEYS:
            raise PhysicalError(f"{p}: {k}: unknown key (allowed: {', '.join(CONFIG_KEYS)})")
        if not isinstance(v, CONFIG_KEYS[k]):
            raise PhysicalError(f"{p}: {k}: expected a {CONFIG_KEYS[k].__name__}")
    for top, o in (raw.get("lvs") or {}).items():
        if not isinstance(o, dict):
            raise PhysicalError(f"{p}: lvs.{top}: expected a mapping")
        for k in o:
            if k not in LVS_KEYS:
                raise PhysicalError(f"{p}: lvs.{top}.{k}: unknown key (allowed: {', '.join(LVS_KEYS)})")
    return raw


# ----------------------------------------------------------------- layout
def run_layout(script, gds, tools: Tools, args=(), timeout=600, require=True) -> tuple[list, str]:
    """Run the klayout.db layout script -> (GDS files written beside ``gds``, stdout);
    ``require``: the script must write ``gds`` itself (else any GDS beside it will do)."""
    script, gds = Path(script), Path(gds)
    if not script.is_file():
        raise PhysicalError(f"{script}: layout script not found")
    gds.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.time() - 1
    r = run([tools.python_exe, script, gds, *args], tools, timeout=timeout)
    if r.returncode != 0:
        raise PhysicalError(f"{script}: layout script failed (exit {r.returncode}): "
                            f"{(r.stderr or r.stdout).strip()[-600:]}")
    written = sorted(p for p in gds.parent.glob("*.gds") if p.stat().st_mtime >= t0)
    if (require and not gds.exists()) or not written:
        raise PhysicalError(f"{script}: the layout script wrote no {gds.name} "
                            f"(called as: {script.name} {gds}; wrote: {', '.join(p.name for p in written) or 'nothing'})")
    return written, r.stdout


def gds_top_cells(gds, tools: Tools) -> list:
    """Top cell names of a GDS (klayout.db under $PYTHON_EXE)."""
    r = run([tools.python_exe, "-c", "import sys, klayout.db as k\nly = k.Layout(); ly.read(sys.argv[1])\n"
             "print(' '.join(c.name for c in ly.top_cells()))", gds], tools, timeout=120)
    if r.returncode != 0:
        raise PhysicalError(f"{gds}: not a readable GDS: {r.stderr.strip()[-300:]}")
    return r.stdout.split()


def check_top(gds, top, tools: Tools, script=None):
    tops = gds_top_cells(gds, tools)
    src = f"{script} (wrote {gds})" if script else str(gds)
    if not tops:
        raise PhysicalError(f"{src}: no top cell in the layout (empty layout)")
    if top not in tops:
        raise PhysicalError(f"{src}: top cell: no top cell {top!r} (top cells: {', '.join(tops)}); "
                            f"the layout's top cell must be named as the schematic's subcircuit")
    return tops


# ----------------------------------------------------------------- DRC
def run_drc(gds, top, rundir, tools: Tools | None = None, timeout=900, flags=DRC_FLAGS):
    """Kit run_drc.py; returns (returncode, n_violations or None, set_of_rules, log)."""
    tools = tools or Tools()
    rundir = Path(rundir)
    for attempt in range(3):
        shutil.rmtree(rundir, ignore_errors=True)
        try:
            r = run([tools.python_exe, tools.tech / "drc" / "run_drc.py", f"--path={gds}", f"--topcell={top}",
                     f"--run_dir={rundir}", *flags], tools, timeout=timeout)
        except subprocess.TimeoutExpired:
            if attempt == 2:
                raise
            continue
        log = r.stdout + r.stderr
        rdbs = list(rundir.glob("*_full.lyrdb"))
        if rdbs or "returned non-zero exit status 11" not in log:   # a finding is never retried
            break
    n = sum(p.read_text().count("<item>") for p in rdbs) if rdbs else None
    m = re.search(r"Violated rules are : \{(.*)\}", log)
    rules = set(re.findall(r"'([^']+)'", m.group(1))) if m else set()
    return r.returncode, n, rules, log


# ----------------------------------------------------------------- LVS
def xschem_rc(d: Path) -> Path:
    """An xschemrc in d: the kit's plus the repo on XSCHEM_LIBRARY_PATH (project symbols)."""
    rc = Path(d) / "xschemrc"
    rc.write_text(f"source $env(PDK_ROOT)/{PDK}/libs.tech/xschem/xschemrc\nappend XSCHEM_LIBRARY_PATH :{ROOT}\n")
    return rc


def lvs_netlist(sch, outdir, name, tools: Tools | None = None, rename=None, timeout=300) -> Path:
    """xschem LVS netlist (top subckt, lvs_netlist) of sch -> outdir/<name>.spice; subcircuit
    names in ``rename`` are replaced (outside comments)."""
    tools = tools or Tools()
    sch, outdir = Path(sch).resolve(), Path(outdir).resolve()
    if not sch.is_file():
        raise PhysicalError(f"{sch}: schematic not found")
    outdir.mkdir(parents=True, exist_ok=True)
    net = outdir / f"{name}.spice"
    if net.exists():
        net.unlink()
    r = run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", xschem_rc(outdir), "--tcl",
             "set top_subckt 1; set lvs_netlist 1", "-o", outdir, "-N", net.name, sch], tools, cwd=outdir,
            timeout=timeout)
    if not net.is_file() or not net.read_text().strip():
        raise PhysicalError(f"{sch}: xschem wrote no LVS netlist: {(r.stderr or r.stdout).strip()[-400:]}")
    if rename:
        lines = net.read_text().splitlines()
        for a, b in rename.items():
            lines = [ln if ln.startswith("*") else re.sub(rf"\b{re.escape(a)}\b", b, ln) for ln in lines]
        net.write_text("\n".join(lines) + "\n")
    return net


def subckt_ports(text, name) -> list | None:
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b([^\n]*)", text, flags=re.I | re.M)
    return None if m is None else [p for p in m.group(1).split() if "=" not in p]


def mos_count(text, top) -> int | None:
    """MOS devices of subcircuit ``top`` with its hierarchy expanded (a SPICE netlist: M lines, or
    X lines calling a kit MOS model, count 1 x m=; X lines calling another subcircuit of the file
    count that one's devices); None if ``top`` is not defined."""
    text = re.sub(r"\n\+", " ", text)
    body, cur = {}, None
    for ln in text.splitlines():
        w = ln.split()
        if not w or ln.startswith("*"):
            continue
        k = w[0].lower()
        if k == ".subckt":
            cur = w[1].lower()
            body[cur] = []
        elif k == ".ends":
            cur = None
        elif cur is not None:
            body[cur].append(w)

    def count(name, seen=()):
        n = 0
        for w in body.get(name, []):
            m = next((float(t[2:]) for t in w if t.lower().startswith("m=")), 1.0)
            args = [t for t in w[1:] if "=" not in t]
            if w[0][0] in "Mm" or (w[0][0] in "Xx" and args and re.match(r"sg13_(?:lv|hv)_[np]mos$", args[-1])):
                n += m
            elif w[0][0] in "Xx" and args and args[-1].lower() in body and args[-1].lower() not in seen:
                n += m * count(args[-1].lower(), seen + (name,))
        return n

    return None if top.lower() not in body else int(round(count(top.lower())))


def run_lvs(gds, top, netlist, rundir, tools: Tools | None = None, flags=(), timeout=600):
    """Kit run_lvs.py; returns (match, log), match from the comparator."""
    tools = tools or Tools()
    r = run([tools.python_exe, tools.tech / "lvs" / "run_lvs.py", f"--layout={gds}", f"--netlist={netlist}",
             f"--topcell={top}", f"--run_dir={rundir}", *LVS_FLAGS, *flags], tools, timeout=timeout)
    log = r.stdout + r.stderr
    return ("Congratulations! Netlists match" in log and "Netlists don't match" not in log), log


def compare_ports(layout_ports, sch_ports, layout_src, sch_src):
    """Clear error when the layout's pins are not the schematic's."""
    a, b = {p.upper() for p in layout_ports}, {p.upper() for p in sch_ports}
    if a != b:
        miss, extra = sorted(b - a), sorted(a - b)
        parts = ([f"missing {', '.join(miss)}"] if miss else []) + ([f"extra {', '.join(extra)}"] if extra else [])
        raise PhysicalError(f"{layout_src}: ports: the layout's pins differ from {sch_src}: {'; '.join(parts)} "
                            f"(layout: {' '.join(layout_ports)}; schematic: {' '.join(sch_ports)})")


# ----------------------------------------------------------------- PEX
def run_pex(gds, top, lvsnet, outdir, tools: Tools, mode="RC", timeout=3600):
    """kpex 2.5D extraction; its own LVS must match.  Returns the kpex netlist path."""
    if not tools.kpex or not Path(tools.kpex).exists():
        raise PhysicalError(f"kpex: {tools.kpex or '(not given)'} not found: build the klayout-pex venv (make pexvenv)")
    d = Path(outdir) / f"{top}_{mode.lower()}"
    shutil.rmtree(d, ignore_errors=True)
    r = run([tools.kpex, "extract", "--pdk", PDK, "--2.5D", "--mode", mode, "--threads", tools.pex_threads,
             "--gds", gds, "--schematic", lvsnet, "--cell", top, "--out-dir", d], tools, timeout=timeout)
    (Path(outdir) / f"{top}_{mode.lower()}.log").write_text(r.stdout + r.stderr)
    res = d / f"{Path(gds).stem}__{top}"
    lvslog = res / f"{top}_lvs.log"
    if r.returncode != 0:
        raise PhysicalError(f"{gds}: kpex failed (exit {r.returncode}): {(r.stderr or r.stdout).strip()[-600:]}")
    text = lvslog.read_text() if lvslog.exists() else ""
    if "Congratulations! Netlists match" not in text or "Netlists don't match" in text:
        raise PhysicalError(f"{gds}: kpex's LVS of {top} did not match {lvsnet} (log {lvslog})")
    net = res / f"{top}_k25d_pex_netlist.spice"
    if not net.exists():
        raise PhysicalError(f"{gds}: kpex wrote no {net}")
    return net


def c_per_net(text) -> dict:
    """Total capacitance (F) per net of a converted extracted netlist: every C element
    counted on both of its nets; sub-nodes (``Q_P1_GatPoly``) belong to their net."""
    unit = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    out = {}
    for ln in text.splitlines():
        t = ln.split()
        if len(t) < 4 or not t[0][:1] in "cC":
            continue
        m = re.match(r"^([0-9.eE+-]+)([fapn]?)", t[3])
        if not m:
            continue
        v = float(m.group(1)) * unit.get(m.group(2).lower(), 1.0)
        for n in {t[1].split("_")[0], t[2].split("_")[0]}:
            out[n] = out.get(n, 0.0) + v
    return out


def is_bitcell(ports) -> bool:
    return {p.upper() for p in ports} == set(PORTS)


# ----------------------------------------------------------------- a block folder
@dataclass
class Result:
    step: str
    top: str
    ok: bool
    text: str


def _stamp():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")


def _rel(p):
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


class Block:
    """The physical views of one block folder (cells/<block>/)."""

    def __init__(self, block_dir, tools: Tools | None = None, build=None, reports=None, layout=None):
        self.dir = Path(block_dir)
        if not self.dir.is_dir():
            raise PhysicalError(f"{block_dir}: no such block folder")
        self.name = self.dir.resolve().name
        self.tools = tools or Tools()
        self.cfg = load_config(self.dir)
        self.build = Path(build) if build else ROOT / "build" / self.name
        self.reports = Path(reports) if reports else self.dir / "reports"
        self.script = Path(layout) if layout else self.dir / "layout.py"
        self.gds = self.build / "layout" / f"{self.name}.gds"
        self.views: list = []
        self.area_lines: list = []

    # layout ----------------------------------------------------------
    def layout(self):
        written, out = run_layout(self.script, self.gds, self.tools, self.cfg.get("layout_args", []),
                                  require=False)
        self.area_lines = [ln.strip() for ln in out.splitlines() if "area" in ln.lower()]
        self.views = written
        for p in written:       # each view's top cell is named as its file
            check_top(p, p.stem, self.tools, self.script)
        return written

    def _gds_of(self, top):
        return self.build / "layout" / f"{top}.gds"

    def drc_tops(self):
        tops = self.cfg.get("drc") or [p.stem for p in self.views] or [self.name]
        for t in tops:
            if not self._gds_of(t).exists():
                raise PhysicalError(f"{self.dir / 'physical.yaml'}: drc: no {self._gds_of(t)} written by {self.script}")
        return tops

    def lvs_tops(self):
        """(top, schematic, options) of the views with a schematic."""
        out = []
        opts = self.cfg.get("lvs") or {}
        for t in [p.stem for p in self.views] or [self.name]:
            o = opts.get(t, {})
            sch = self.dir / o.get("schematic", f"{t}.sch")
            if sch.exists():
                out.append((t, sch, o))
            elif t in opts:
                raise PhysicalError(f"{self.dir / 'physical.yaml'}: lvs.{t}.schematic: {sch} not found")
        return out

    def drc(self):
        rd = self.build / "drc"
        rd.mkdir(parents=True, exist_ok=True)
        res = []
        for top in self.drc_tops():
            t0 = time.time()
            rc, n, rules, log = run_drc(self._gds_of(top), top, rd / top, self.tools)
            (rd / f"{top}.log").write_text(log)
            ok = rc == 0 and n == 0
            res.append(Result("drc", top, ok, f"{top:<16s} violations={'NA' if n is None else n}  "
                                              f"result={'PASS' if ok else 'FAIL'}  time={time.time() - t0:.1f}s "
                                              f"{' '.join(sorted(rules))}".rstrip()))
        self._report("drc", res, [
            f"tool : KLayout {klayout_version(self.tools)}, kit run_drc.py",
            f"deck : {self.tools.tech / 'drc'} (sg13g2 main deck + sg13g2_maximal extra rules)",
            f"rules: full set, --disable_extra_rules NOT used; flags: {' '.join(DRC_FLAGS)}",
            "       (density/fill coverage rules are chip-level: --no_density)",
            *[f"area : {a}" for a in self.area_lines]],
            [f"logs : {_rel(rd)}/<top>.log, results {_rel(rd)}/<top>/*_full.lyrdb"])
        return res

    def netlists(self):
        nd = self.build / "lvs" / "netlists"
        return {t: lvs_netlist(sch, nd, t, self.tools, o.get("rename")) for t, sch, o in self.lvs_tops()}

    def lvs(self):
        nets = self.netlists()
        rd = self.build / "lvs"
        res = []
        for t, sch, o in self.lvs_tops():
            t0 = time.time()
            shutil.rmtree(rd / t, ignore_errors=True)
            ok, log = run_lvs(self._gds_of(t), t, nets[t], rd / t, self.tools, o.get("flags", []))
            (rd / f"{t}.log").write_text(log)
            ext = rd / t / f"{t}_extracted.cir"
            etext = ext.read_text() if ext.exists() else ""
            lports = subckt_ports(etext, t) or []
            sports = subckt_ports(nets[t].read_text(), t) or []
            # devices with the hierarchy expanded (parallel devices the deck merges count once in the layout)
            nmos = mos_count(etext, t) if etext else 0
            nsch = mos_count(nets[t].read_text(), t)
            pl = " ".join(lports) if len(lports) <= 12 else f"{len(lports)} ({' '.join(lports[:6])} ...)"
            line = (f"{t:<16s} result={'MATCH' if ok else 'MISMATCH'}  time={time.time() - t0:.1f}s  "
                    f"MOS: layout {nmos}, schematic {nsch}  ports: {pl}")
            res.append(Result("lvs", t, ok, line))
            if ok is False and lports and sports and not o.get("flags"):
                try:
                    compare_ports(lports, sports, self._gds_of(t), sch)
                except PhysicalError as e:
                    res[-1] = Result("lvs", t, False, line + f"\n       {e}")
        self._report("lvs", res, [
            f"tool : KLayout {klayout_version(self.tools)}, kit run_lvs.py {' '.join(LVS_FLAGS)}",
            f"deck : {self.tools.tech / 'lvs' / 'sg13g2.lvs'}",
            f"ref  : {_rel(self.build / 'lvs' / 'netlists')}/<top>.spice (xschem -N, top_subckt=1, lvs_netlist=1)",
            "check: comparator line 'Congratulations! Netlists match.' and no 'Netlists don't match'",
            "       (run_lvs.py exits 0, and its summary said PASS on a missing-label mismatch);",
            "       W/L are compared by the deck (a size error is a mismatch), pins by name"],
            [f"logs : {_rel(rd)}/<top>.log, {_rel(rd)}/<top>/<top>.lvsdb"]
            + [f"flags: {t} {' '.join(o['flags'])}" for t, _, o in self.lvs_tops() if o.get("flags")])
        return res

    def pex(self, tops=None):
        from .extracted import to_ngspice
        tops = tops if tops is not None else self.cfg.get("pex", [])
        nets = self.netlists() if tops else {}
        pd = self.build / "pex"
        pd.mkdir(parents=True, exist_ok=True)
        res, outs = [], {}
        for t in tops:
            if t not in nets:
                raise PhysicalError(f"{self.dir / 'physical.yaml'}: pex: {t} has no schematic in {self.dir}")
            t0 = time.time()
            kn = run_pex(self._gds_of(t), t, nets[t], pd, self.tools)
            ports = subckt_ports(nets[t].read_text(), t) or []
            out = pd / f"{t}_extracted.spice"
            to_ngspice(kn, out, block=not is_bitcell(ports))
            outs[t] = out
            if self.cfg.get("pex_cc"):
                to_ngspice(run_pex(self._gds_of(t), t, nets[t], pd, self.tools, mode="CC"),
                           pd / f"{t}_extracted_cc.spice", block=not is_bitcell(ports))
            head = next((ln[2:] for ln in out.read_text().splitlines()[:6] if re.search(r"\d+ C", ln)), "")
            cn = c_per_net(out.read_text())
            res.append(Result("pex", t, True, f"{t:<16s} kpex LVS=MATCH  time={time.time() - t0:.0f}s  "
                                              f"{head.strip()} -> {_rel(out)}\n"
                                              f"       total C per net (fF): "
                                              + "  ".join(f"{n} {c * 1e15:.2f}" for n, c in sorted(cn.items()))))
        if tops:
            notes = self.reports / "pex_notes.md"
            ver = run([self.tools.kpex, "--version"], self.tools, timeout=120).stdout.strip().splitlines()
            self._report("pex", res, [
                f"tool : {ver[-1] if ver else 'kpex'} ({_rel(self.tools.kpex)}), 2.5D engine, --mode RC{' (and CC)' if self.cfg.get('pex_cc') else ''}, --threads {self.tools.pex_threads}; "
                "its own KLayout LVS must match",
                "conv : bitcellmargins.extracted (MOS -> kit model subcircuits, R/C kept; bit-cell mode names "
                "ports BL BLB WL VDD VSS VNW VSUB and the storage nets Q/QB)"],
                [f"logs : {_rel(pd)}/<top>_rc.log, kpex output {_rel(pd)}/<top>_rc/"]
                + ([f"notes: {notes.name}"] if notes.exists() else []))
        return res, outs

    def _report(self, step, res, head, tail):
        self.reports.mkdir(parents=True, exist_ok=True)
        tops = " ".join(r.top for r in res)
        lines = [f"{self.name} {step.upper()}  ({_stamp()})  views: {tops}", *head, *[r.text for r in res], *tail]
        (self.reports / f"{step}.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))


def main_physical(block, steps, tools: Tools, build=None, reports=None) -> int:
    """``bitcellmargins physical``: run the steps on a block folder; 1 if any view fails."""
    b = Block(block, tools, build=build, reports=reports)
    ok = True
    if "netlist" in steps and not ({"lvs", "pex"} & set(steps)):
        for t, p in b.netlists().items():
            print(f"{t}: {_rel(p)}")
    if {"layout", "drc", "lvs", "pex"} & set(steps):
        b.layout()
        print(f"layout: {', '.join(_rel(p) for p in b.views)}")
    if "drc" in steps:
        ok &= all(r.ok for r in b.drc())
    if "lvs" in steps:
        ok &= all(r.ok for r in b.lvs())
    if "pex" in steps:
        b.pex()
    return 0 if ok else 1
