"""Physical verification of the NBL write-assist periphery colnbl (issue 13):
kit-DRC clean alone and abutted to 2x2 sram6t cells at the column end, LVS
match with the xschem schematic (the PMOS boost capacitor recognised as an
sg13_lv_pmos of the schematic's size), and LVS rejects the planted fault: the
boost capacitor disconnected in layout (cells/nbl/layout.py --break cap_open).

About 40 s on 2 cores (the two DRC runs in parallel, single-threaded klayout).
"""
from __future__ import annotations

import functools
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import kitflow
from bitcellmargins.nbl import sizes
from kitflow import (REPO, check_layers, draw, gds_layers, project_xschemrc, require_xschem,
                     xschem_lvs_netlist)

LAYOUT_PY = REPO / "cells" / "nbl" / "layout.py"
CAP_W, CAP_L = (sizes()[k] for k in ("cap_w", "cap_l"))
TIMEOUT = 600


run_drc = functools.partial(kitflow.run_drc, timeout=TIMEOUT, strict=False)
run_lvs = functools.partial(kitflow.run_lvs, timeout=TIMEOUT)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("physical_nbl")


@pytest.fixture(scope="module")
def layouts(work):
    d = work / "good"
    out = draw(LAYOUT_PY, d, "--abut", timeout=TIMEOUT)
    b = work / "cap_open"
    draw(LAYOUT_PY, b, "--break", "cap_open", timeout=TIMEOUT)
    return d, b, out


@pytest.fixture(scope="module")
def drc(layouts, work):
    d, _, _ = layouts
    tops = ["colnbl", "abut_colnbl"]
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda t: run_drc(d / f"{t}.gds", t, work / f"drc_{t}"), tops))
    return dict(zip(tops, res))


@pytest.fixture(scope="module")
def netlist(work):
    require_xschem()
    d = work / "xschem"
    d.mkdir()
    net = xschem_lvs_netlist(REPO / "cells" / "nbl" / "colnbl.sch", d, "colnbl", project_xschemrc(d),
                             timeout=TIMEOUT)
    text = net.read_text()
    # the boost capacitor: a PMOS with drain = source = bulk (KICK), gate NBLN
    assert re.search(rf"^[XM]MCB KICK NBLN KICK KICK sg13_lv_pmos w={CAP_W:g}\.?0*u l={CAP_L:g}u", text, re.M), text
    return net


def test_pitch_and_layers(layouts):
    d, _, out = layouts
    assert re.search(r"^colnbl area: 3\.500 um x [0-9.]+ um", out, re.M), out
    for layers in gds_layers(d / "colnbl.gds", d / "abut_colnbl.gds", timeout=TIMEOUT):
        check_layers(layers)


@pytest.mark.parametrize("top", ["colnbl", "abut_colnbl"])
def test_drc_clean(drc, top):
    rc, n, rules, log = drc[top]
    assert n is not None, log[-2000:]
    assert rc == 0 and n == 0, rules


def test_lvs_match_with_capacitor(layouts, netlist, work):
    d, _, _ = layouts
    ok, log = run_lvs(d / "colnbl.gds", "colnbl", netlist, work / "lvs_good")
    assert ok, log[-3000:]
    ext = (work / "lvs_good" / "colnbl_extracted.cir").read_text()
    # the kit deck extracts the capacitor as the schematic's device (W, L of tools/draw_nbl.py),
    # drain, source and bulk on one net
    caps = [ln for ln in ext.splitlines() if re.search(rf"sg13_lv_pmos L={CAP_L:g}u W={CAP_W:g}u", ln)]
    assert len(caps) == 1, ext
    tok = caps[0].split()
    assert tok[1] == tok[3] == tok[4] and tok[2] != tok[1], caps[0]


def test_lvs_rejects_disconnected_capacitor(layouts, netlist, work):
    _, b, _ = layouts
    ok, log = run_lvs(b / "colnbl.gds", "colnbl", netlist, work / "lvs_cap_open")
    assert not ok, "LVS matched colnbl with the boost capacitor disconnected"
    assert "Netlists don't match" in log
