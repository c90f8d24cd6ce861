"""Physical verification of the assist blocks (issue 5): vgndassist and pchn
(cells/assist/layout.py) are kit-DRC clean (alone and abutted to 2x2 sram6t
cells at the column end), match their xschem schematics in LVS, and LVS
rejects the broken variant (VGND Metal2 track cut between raiser and footer).

About 30-40 s on 2 cores: the four DRC runs go two at a time.
Runs under the project venv (no klayout there): the klayout.db scripts and the
kit runners are called through $PYTHON_EXE (default /opt/eda/bin/python3); the
LVS verdict is the comparator's own line, as in tests/test_physical_array.py.
"""
from __future__ import annotations

import functools
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import kitflow
from kitflow import (REPO, check_layers, draw, gds_layers, project_xschemrc,
                     require_xschem, xschem_lvs_netlist)

LAYOUT_PY = REPO / "cells" / "assist" / "layout.py"
TOPS = ("vgndassist", "pchn")
TIMEOUT = 600


# no asserts inside the worker threads: a missing result database shows up
# as n None in test_drc_clean for that top only
run_drc = functools.partial(kitflow.run_drc, timeout=TIMEOUT, strict=False)
run_lvs = functools.partial(kitflow.run_lvs, timeout=TIMEOUT)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("physical_assist")


@pytest.fixture(scope="module")
def layouts(work):
    d = work / "good"
    return d, draw(LAYOUT_PY, d, "--abut", timeout=TIMEOUT)


@pytest.fixture(scope="module")
def drc(layouts, work):
    d, _ = layouts
    tops = list(TOPS) + [f"abut_{t}" for t in TOPS]
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda t: run_drc(d / f"{t}.gds", t, work / f"drc_{t}"), tops))
    return dict(zip(tops, res))


@pytest.fixture(scope="module")
def netlists(work):
    require_xschem()
    d = work / "xschem"
    d.mkdir()
    rc = project_xschemrc(d)
    out = {name: xschem_lvs_netlist(REPO / "cells" / "assist" / f"{name}.sch", d,
                                    name, rc, timeout=TIMEOUT)
           for name in TOPS}
    assert out["vgndassist"].read_text().count("sg13_lv_") == 5
    assert out["pchn"].read_text().count("sg13_lv_") == 3
    return out


def test_pitch_and_layers(layouts):
    d, out = layouts
    # pitch-matched to the 3.50 um sram6t column
    for t in TOPS:
        assert re.search(rf"^{t} area: 3\.500 um x [0-9.]+ um", out, re.M), out
    for layers in gds_layers(*(d / f"{t}.gds" for t in TOPS), timeout=TIMEOUT):
        check_layers(layers, allowed=None)      # no SRAM marker (25/0)


@pytest.mark.parametrize("top", list(TOPS) + [f"abut_{t}" for t in TOPS])
def test_drc_clean(drc, top):
    rc, n, rules, log = drc[top]
    assert n is not None, log[-2000:]
    assert rc == 0 and n == 0, rules


@pytest.mark.parametrize("top", TOPS)
def test_lvs_match(layouts, netlists, work, top):
    d, _ = layouts
    ok, log = run_lvs(d / f"{top}.gds", top, netlists[top], work / f"lvs_{top}")
    assert ok, log[-3000:]


def test_lvs_rejects_open_vgnd(netlists, work):
    d = work / "brk_open_vgnd"
    draw(LAYOUT_PY, d, "--break", "open_vgnd", timeout=TIMEOUT)
    ok, log = run_lvs(d / "vgndassist.gds", "vgndassist", netlists["vgndassist"],
                      work / "lvs_open_vgnd")
    assert not ok, "LVS matched vgndassist with the VGND track cut"
    assert "Netlists don't match" in log
