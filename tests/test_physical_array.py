"""Physical verification of the periphery (colperiph, wldrv) and the 16x16
array: kit DRC clean and LVS match against the xschem netlists, and LVS
rejects deliberately broken variants (so a green run means something).

DRC + LVS of colperiph and wldrv, LVS of two broken variants (about 1 min);
the full array (DRC ~30 s + LVS ~10 s + a broken array LVS, about 1 min on
2-3 cores) runs in CI too (issue 9: nothing skipped).

Runs under the project venv (no klayout there): the klayout.db scripts and the
kit runners are called through $PYTHON_EXE (default /opt/eda/bin/python3).
run_lvs.py exits 0, and its summary said "PASS (netlists match)" on a mismatch
caused by a missing port label, so the comparator's own verdict line is used.
"""
from __future__ import annotations

import functools
import re

import pytest

import kitflow
from kitflow import (REPO, check_layers, draw, gds_layers, project_xschemrc,
                     require_xschem, xschem_lvs_netlist)

PERI_PY = REPO / "cells" / "periphery" / "layout.py"
ARRAY_PY = REPO / "cells" / "array16x16" / "layout.py"
SCHS = {"colperiph": REPO / "cells" / "periphery" / "colperiph.sch",
        "wldrv": REPO / "cells" / "periphery" / "wldrv.sch",
        "array16x16": REPO / "cells" / "array16x16" / "array16x16.sch"}
TIMEOUT = 900


def run_drc(gds, top, rundir):
    """Kit run_drc.py, deep, full rule set (density = chip-level, off)."""
    return kitflow.run_drc(gds, top, rundir, timeout=TIMEOUT)[:3]


run_lvs = functools.partial(kitflow.run_lvs, timeout=TIMEOUT)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("physical_array")


@pytest.fixture(scope="module")
def peri(work):
    d = work / "good"
    return d, draw(PERI_PY, d, timeout=TIMEOUT)


@pytest.fixture(scope="module")
def netlists(work):
    require_xschem()
    d = work / "xschem"
    d.mkdir()
    rc = project_xschemrc(d)
    out = {name: xschem_lvs_netlist(sch, d, name, rc, timeout=TIMEOUT)
           for name, sch in SCHS.items()}
    assert out["colperiph"].read_text().count("sg13_lv_") == 9
    assert out["wldrv"].read_text().count("sg13_lv_") == 4
    return out


def test_periphery_sizes(peri):
    _, out = peri
    areas = dict(re.findall(r"^(\w+) area: .*= ([0-9.]+) um2", out, re.M))
    assert set(areas) == {"colperiph", "wldrv"}, out
    # colperiph is pitch-matched to the 3.50 um column, wldrv to the 1.14 um row
    assert re.search(r"colperiph area: 3\.500 um x", out)
    assert re.search(r"wldrv area: [0-9.]+ um x 1\.140 um", out)


def test_no_marker_layers(peri):
    d, _ = peri
    for layers in gds_layers(*(d / f"{name}.gds" for name in ("colperiph", "wldrv")),
                             timeout=TIMEOUT):
        check_layers(layers)


@pytest.mark.parametrize("top", ["colperiph", "wldrv"])
def test_drc_periphery_clean(peri, work, top):
    d, _ = peri
    rc, n, rules = run_drc(d / f"{top}.gds", top, work / f"drc_{top}")
    assert rc == 0 and n == 0, rules


@pytest.mark.parametrize("top", ["colperiph", "wldrv"])
def test_lvs_periphery_match(peri, netlists, work, top):
    d, _ = peri
    ok, log = run_lvs(d / f"{top}.gds", top, netlists[top], work / f"lvs_{top}")
    assert ok, log[-3000:]


@pytest.mark.parametrize("brk,top", [("open_bl", "colperiph"),
                                     ("no_label", "wldrv")])
def test_lvs_rejects_broken_periphery(netlists, work, brk, top):
    d = work / f"brk_{brk}"
    draw(PERI_PY, d, "--break", brk, timeout=TIMEOUT)
    ok, log = run_lvs(d / f"{top}.gds", top, netlists[top], work / f"lvs_{brk}")
    assert not ok, f"LVS matched the broken variant {brk} of {top}"
    assert "Netlists don't match" in log


# ---------------------------------------------------------------- full array
@pytest.fixture(scope="module")
def array_gds(work):
    gds = work / "array" / "array16x16.gds"
    return gds, draw(ARRAY_PY, gds, timeout=TIMEOUT)


def test_array_drc_clean(array_gds, work):
    gds, out = array_gds
    assert re.search(r"array16x16 area: .* = [0-9.]+ um2", out), out
    rc, n, rules = run_drc(gds, "array16x16", work / "drc_array")
    assert rc == 0 and n == 0, rules


def test_array_lvs_match(array_gds, netlists, work):
    gds, _ = array_gds
    ok, log = run_lvs(gds, "array16x16", netlists["array16x16"], work / "lvs_array")
    assert ok, log[-3000:]


def test_array_lvs_rejects_swapped_bitline_labels(netlists, work):
    gds = work / "array_brk" / "array16x16.gds"
    draw(ARRAY_PY, gds, "--break", "swap_bl", timeout=TIMEOUT)
    ok, _ = run_lvs(gds, "array16x16", netlists["array16x16"], work / "lvs_array_brk")
    assert not ok, "LVS matched the array with BL0/BLB0 labels swapped"

