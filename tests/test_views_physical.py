"""Physical checks of the blocks the hand-over macro adds (issue 11): colsense
(column sense amplifier + latch + DOUT driver) and the sram16x16 macro (array16x16
+ 16 colsense): kit DRC (full deck, no density) with zero violations, LVS match
against their xschem schematics, and LVS rejects a broken colsense (DOUT opened)."""
from __future__ import annotations

import functools
import re

import pytest

import kitflow
from kitflow import REPO, check_layers, draw, gds_layers

CS_PY, MAC_PY = REPO / "cells" / "colsense" / "layout.py", REPO / "cells" / "sram16x16" / "layout.py"
SCHS = {"colsense": REPO / "cells" / "colsense" / "colsense.sch",
        "sram16x16": REPO / "cells" / "sram16x16" / "sram16x16.sch"}
run_lvs = functools.partial(kitflow.run_lvs, timeout=600)
# Metal4 / Via3 (the colsense VSS strap) besides the layers the other blocks use
ALLOWED = kitflow.ALLOWED_LAYERS | {(49, 0), (50, 0)}


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("views_physical")


@pytest.fixture(scope="module")
def layouts(work):
    out = draw(CS_PY, work / "colsense.gds") + draw(MAC_PY, work / "sram16x16.gds")
    draw(CS_PY, work / "broken" / "colsense.gds", "--break", "open_dout")
    return out


@pytest.fixture(scope="module")
def netlists(work):
    return kitflow.lvs_netlists(work, SCHS)


def test_sizes_and_layers(work, layouts):
    assert "colsense area: 3.500 um x 11.800 um" in layouts     # pitch-matched to the 3.50 um column
    m = re.search(r"sram16x16 area: ([\d.]+) um x ([\d.]+) um", layouts)
    assert (float(m.group(1)), float(m.group(2))) == (63.15, 36.5)
    for layers in gds_layers(work / "colsense.gds", work / "sram16x16.gds"):
        check_layers(layers, ALLOWED)


@pytest.mark.parametrize("top", ["colsense", "sram16x16"])
def test_drc_clean(work, layouts, top):
    rc, n, rules, log = kitflow.run_drc(work / f"{top}.gds", top, work / f"drc_{top}", timeout=600)
    assert rc == 0 and n == 0, (rules, log[-1500:])


@pytest.mark.parametrize("top", ["colsense", "sram16x16"])
def test_lvs_match(work, layouts, netlists, top):
    ok, log = run_lvs(work / f"{top}.gds", top, netlists[top], work / f"lvs_{top}")
    assert ok, log[-2000:]
    ext = (work / f"lvs_{top}" / f"{top}_extracted.cir").read_text()
    n = len(re.findall(r"^M", ext, flags=re.M))
    # colsense: 22 drawn devices, the parallel tail / output fingers merged -> 19;
    # macro: M lines of the extracted file = the array's 1609 (cells/array16x16/reports/lvs.txt) + the
    # colsense subcircuit's 19
    assert n == (19 if top == "colsense" else 1628), n


def test_lvs_rejects_open_dout(work, layouts, netlists):
    ok, _ = run_lvs(work / "broken" / "colsense.gds", "colsense", netlists["colsense"], work / "lvs_broken")
    assert not ok
