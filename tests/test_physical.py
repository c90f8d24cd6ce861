"""Physical verification of the sram6t cell: kit DRC and LVS pass on the
cell (and DRC on the mirrored 2x2 tile), and FAIL on deliberately broken
variants drawn by cells/sram6t/layout.py --break ..., so a green run means
something.

Runs under the project venv (no klayout there): the klayout.db scripts and the
kit runners are called through $PYTHON_EXE (default /opt/eda/bin/python3).
Skipped only when $PDK_ROOT/ihp-sg13g2 is absent.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from kitflow import (REPO, KIT_XSCHEMRC, check_layers, draw, gds_layers,
                     project_xschemrc, require_xschem, run_drc as kit_drc,
                     run_lvs as kit_lvs, xschem_lvs_netlist)

LAYOUT_PY = REPO / "cells" / "sram6t" / "layout.py"
SCH = REPO / "cells" / "sram6t" / "sram6t.sch"
TILE_SCH = REPO / "cells" / "sram6t" / "sram6t_2x2.sch"


def make_gds(out: Path, brk: str | None = None, tile: bool = False) -> str:
    cmd = [out]
    if brk:
        cmd += ["--break", brk]
    if not tile:
        cmd += ["--no-tile"]
    return draw(LAYOUT_PY, *cmd)


def run_drc(gds: Path, top: str, rundir: Path):
    """Returns (returncode, n_violations, set_of_rules)."""
    return kit_drc(gds, top, rundir)[:3]


def run_lvs(gds: Path, netlist: Path, rundir: Path):
    return kit_lvs(gds, "sram6t", netlist, rundir)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("physical")


@pytest.fixture(scope="module")
def good(work):
    gds = work / "sram6t.gds"
    out = make_gds(gds, tile=True)
    return gds, out


@pytest.fixture(scope="module")
def netlist(work):
    require_xschem()
    d = work / "xschem"
    d.mkdir()
    net = xschem_lvs_netlist(SCH, d, "sram6t_lvs", KIT_XSCHEMRC)
    text = net.read_text()
    assert ".subckt sram6t" in text and text.count("sg13_lv_") == 6
    return net


def test_area_and_layers(good, work):
    gds, out = good
    m = re.search(r"= ([0-9.]+) um2", out)
    assert m, out
    assert float(m.group(1)) <= 5.0
    # no SRAM marker (25/0) or any other rule-relaxing layer drawn
    (layers,) = gds_layers(gds)
    check_layers(layers)


def test_drc_cell_clean(good, work):
    gds, _ = good
    rc, n, rules = run_drc(gds, "sram6t", work / "drc_cell")
    assert rc == 0 and n == 0, rules


def test_drc_tile_clean(good, work):
    gds, _ = good
    tile = gds.with_name("sram6t_2x2.gds")
    rc, n, rules = run_drc(tile, "sram6t_2x2", work / "drc_tile")
    assert rc == 0 and n == 0, rules


def test_lvs_match(good, netlist, work):
    gds, _ = good
    ok, log = run_lvs(gds, netlist, work / "lvs_good")
    assert ok, log[-3000:]


def test_lvs_tile_match(good, work):
    """Mirrored 2x2 tile vs cells/sram6t/sram6t_2x2.sch (as `make lvs`): the
    cell subcircuit is renamed so alignment flattens it; the two columns'
    separate VDD tracks / NWells are joined by label (--implicit_nets)."""
    require_xschem()
    gds, _ = good
    d = work / "xschem_tile"
    d.mkdir()
    raw = xschem_lvs_netlist(TILE_SCH, d, "sram6t_2x2_raw", project_xschemrc(d))
    net = d / "sram6t_2x2_lvs.spice"
    net.write_text("\n".join(ln if ln.startswith("*")
                             else re.sub(r"\bsram6t\b", "sram6t_ref", ln)
                             for ln in raw.read_text().splitlines()) + "\n")
    assert net.read_text().count(" sram6t_ref\n") == 4
    ok, log = kit_lvs(gds.with_name("sram6t_2x2.gds"), "sram6t_2x2", net,
                      work / "lvs_tile", extra=["--implicit_nets=VDD,VNW"])
    assert ok, log[-3000:]


# broken variant -> rule that must fire
DRC_BROKEN = {
    "contact_shift": "Cnt.e",      # QB poly contact 20 nm toward PU_R Activ
    "sd_contact_shift": "Cnt.f",   # Q S/D contact 40 nm toward the PD gate
    "no_ptap": "LU.b",             # no substrate tie
}


@pytest.mark.parametrize("brk", sorted(DRC_BROKEN))
def test_drc_catches_broken(brk, work):
    gds = work / f"{brk}.gds"
    make_gds(gds, brk)
    rc, n, rules = run_drc(gds, "sram6t", work / f"drc_{brk}")
    assert rc != 0 and n > 0
    assert DRC_BROKEN[brk] in rules, rules


@pytest.mark.parametrize("brk", ["open_q", "no_ptap", "vss_vsub"])
def test_lvs_catches_broken(brk, netlist, work):
    gds = work / f"lvs_{brk}.gds"
    make_gds(gds, brk)
    ok, _ = run_lvs(gds, netlist, work / f"lvs_{brk}")
    assert not ok, f"LVS matched the broken variant {brk}"
