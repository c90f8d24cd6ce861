"""Kit flow helpers shared by the physical tests (tests/test_physical*.py).

The project venv has no klayout: the klayout.db scripts and the IHP kit
runners are called through $PYTHON_EXE (default /opt/eda/bin/python3), with
PDK=ihp-sg13g2, PDK_ROOT and PYTHONPATH=src set for every subprocess.
The LVS verdict is the comparator's own line: run_lvs.py exits 0, and its
summary table said "PASS (netlists match)" on a mismatch caused by a missing
port label.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from bitcellmargins.physical import Tools, run as _run, run_drc as _run_drc, run_lvs as _run_lvs

REPO = Path(__file__).resolve().parents[1]
PDK = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / PDK
TECH = KIT / "libs.tech" / "klayout" / "tech"
KIT_XSCHEMRC = KIT / "libs.tech" / "xschem" / "xschemrc"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# layers the cells may draw: no SRAM marker (25/0) or other rule-relaxing layer
ALLOWED_LAYERS = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (8, 2),
                  (8, 25), (19, 0), (10, 0), (10, 2), (10, 25), (29, 0),
                  (30, 0), (30, 2), (30, 25), (189, 0)}
SRAM_MARKER = (25, 0)


_TOOLS = Tools(python_exe=PYTHON_EXE, pdk_root=PDK_ROOT)


def env() -> dict:
    return _TOOLS.env()


def run(cmd, cwd=None, timeout=300):
    """Run cmd in its own process group (physical.run): on timeout the whole group (the kit
    runners start klayout children through a process pool) is killed and
    subprocess.TimeoutExpired is raised."""
    return _run(cmd, _TOOLS, cwd=cwd, timeout=timeout)


def run_drc(gds: Path, top: str, rundir: Path, timeout=240, strict=True):
    """Kit run_drc.py, deep, full rule set (density = chip-level, off), one thread,
    a crash or hang repeated at most twice (physical.run_drc).

    Returns (returncode, n_violations, set_of_violated_rules, log); n is None
    when no *_full.lyrdb was written.  strict: assert here that the extra
    rules were not disabled and that the merged result database exists."""
    rc, n, rules, log = _run_drc(gds, top, rundir, _TOOLS, timeout=timeout)
    if strict:
        assert "--disable_extra_rules" not in log, log[-2000:]
        assert n is not None, f"no merged result database in {rundir}:\n{log[-2000:]}"
    return rc, n, rules, log


def run_lvs(gds: Path, top: str, netlist: Path, rundir: Path, timeout=300,
            extra=()):
    """Kit run_lvs.py, deep (+ extra flags).  Returns (match, log), match
    from the comparator."""
    return _run_lvs(gds, top, netlist, rundir, _TOOLS, flags=extra, timeout=timeout)


def require_xschem():
    if shutil.which("xschem") is None:
        pytest.fail("xschem not found: cannot produce the LVS reference netlists")


def project_xschemrc(d: Path) -> Path:
    """An xschemrc in d: the kit's plus the repo on XSCHEM_LIBRARY_PATH."""
    rc = Path(d) / "xschemrc"
    rc.write_text("source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc\n"
                  f"append XSCHEM_LIBRARY_PATH :{REPO}\n")
    return rc


def xschem_lvs_netlist(sch: Path, outdir: Path, name: str, rcfile: Path,
                       timeout=300) -> Path:
    """xschem LVS netlist (top subckt) of sch written to outdir/<name>.spice."""
    r = run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl",
             "set top_subckt 1; set lvs_netlist 1", "-o", outdir, "-N",
             f"{name}.spice", sch], cwd=outdir, timeout=timeout)
    net = Path(outdir) / f"{name}.spice"
    assert net.is_file(), r.stdout + r.stderr
    return net


def gds_layers(*gds: Path, timeout=300) -> list:
    """(layer, datatype) lists of each GDS, read by klayout.db."""
    r = run([PYTHON_EXE, "-c",
             "import sys, klayout.db as k\n"
             "for f in sys.argv[1:]:\n"
             "  ly=k.Layout(); ly.read(f)\n"
             "  print(sorted({(i.layer, i.datatype) for i in ly.layer_infos()}))",
             *gds], timeout=timeout)
    out = [eval(line) for line in r.stdout.splitlines()]
    assert len(out) == len(gds), r.stdout + r.stderr
    return out


def check_layers(layers, allowed=ALLOWED_LAYERS):
    """No SRAM marker (25/0); with allowed, nothing outside that set."""
    assert SRAM_MARKER not in layers, f"{SRAM_MARKER} drawn: {layers}"
    if allowed is not None:
        extra = set(layers) - set(allowed)
        assert not extra, extra


def draw(script: Path, *args, timeout=300) -> str:
    """Run a cells/*/layout.py under $PYTHON_EXE; assert it succeeded, return stdout."""
    r = run([PYTHON_EXE, script, *args], timeout=timeout)
    assert r.returncode == 0, r.stderr
    return r.stdout


def lvs_netlists(work: Path, schs: dict, timeout=300) -> dict:
    """xschem LVS netlists {name: path} of {name: schematic} in work/xschem."""
    require_xschem()
    d = Path(work) / "xschem"
    d.mkdir(exist_ok=True)
    rc = project_xschemrc(d)
    return {n: xschem_lvs_netlist(s, d, n, rc, timeout=timeout) for n, s in schs.items()}
