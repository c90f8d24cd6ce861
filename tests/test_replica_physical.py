"""Physical verification of the replica-bitline self-timing column (cells/replica/layout.py):
the replica cell, the replica column replcol and the self-timed macro sram16x16rt are kit-DRC
clean (full deck, density off) and LVS-match their xschem schematics (cells/replica/*.sch, device
sizes and pins); and three planted faults are caught by the check that should catch them:
  * --break open_rwl        the word line of row 7 left off RWL  -> LVS: one access device off RWL
  * --break short_rbl_rblb  RBL shorted to RBLB (Metal3 bar)     -> LVS: colperiph BL = BLB
  * --space-cut 0.02        the detector's SAE Metal1 bar 20 nm  -> DRC: exactly M1.b
                            inside M1.b of the VDD strips
About 2 min on 2 cores (the DRC runs two at a time, single-threaded klayout; sram16x16rt ~45 s).
"""
from __future__ import annotations

import functools
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import kitflow
from kitflow import REPO, check_layers, draw, gds_layers

LAYOUT_PY = REPO / "cells" / "replica" / "layout.py"
TOPS = ("replcell", "replcol", "sram16x16rt")
SCHS = {t: REPO / "cells" / "replica" / f"{t}.sch" for t in TOPS}
TIMEOUT = 900
# sram16x16rt holds the colsense blocks (Metal4 / Via3 strap) besides the layers the other blocks use
ALLOWED = kitflow.ALLOWED_LAYERS | {(49, 0), (50, 0)}
run_drc = functools.partial(kitflow.run_drc, timeout=TIMEOUT)
run_lvs = functools.partial(kitflow.run_lvs, timeout=TIMEOUT)
FAULTS = {"open_rwl": ("--break", "open_rwl"), "short_rbl_rblb": ("--break", "short_rbl_rblb"),
          "space_cut": ("--space-cut", "0.02")}


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("physical_replica")


@pytest.fixture(scope="module")
def layouts(work):
    out = draw(LAYOUT_PY, work / "good" / "replica.gds", timeout=TIMEOUT)
    for name, args in FAULTS.items():
        draw(LAYOUT_PY, work / name / "replica.gds", "--no-macro", *args, timeout=TIMEOUT)
    return out


@pytest.fixture(scope="module")
def netlists(work):
    return kitflow.lvs_netlists(work, SCHS, timeout=TIMEOUT)


@pytest.fixture(scope="module")
def drc(work, layouts):
    """DRC of the three views and of the spacing-cut replcol, two at a time."""
    jobs = [("good", t) for t in TOPS] + [("space_cut", "replcol")]
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda j: run_drc(work / j[0] / f"{j[1]}.gds", j[1], work / f"drc_{j[0]}_{j[1]}"), jobs))
    return dict(zip(jobs, res))


def _extracted(work, run, top):
    return (work / run / f"{top}_extracted.cir").read_text()


def test_sizes_and_layers(work, layouts):
    assert "replcell area: 3.500 um x 1.140 um" in layouts            # the sram6t footprint
    m = re.search(r"replcol area: ([\d.]+) um x ([\d.]+) um", layouts)
    assert m and float(m.group(1)) < 12 and float(m.group(2)) < 32, layouts
    assert re.search(r"sram16x16rt area: [\d.]+ um x 36\.500 um", layouts), layouts   # beside the macro
    for layers in gds_layers(*(work / "good" / f"{t}.gds" for t in TOPS), timeout=TIMEOUT):
        check_layers(layers, ALLOWED)


@pytest.mark.parametrize("top", TOPS)
def test_drc_clean(drc, top):
    rc, n, rules, log = drc[("good", top)]
    assert rc == 0 and n == 0, (rules, log[-1500:])


@pytest.mark.parametrize("top", TOPS)
def test_lvs_match(work, layouts, netlists, top):
    ok, log = run_lvs(work / "good" / f"{top}.gds", top, netlists[top], work / f"lvs_{top}")
    assert ok, log[-3000:]
    ports = re.search(rf"^\.SUBCKT {top}\b(.*)$", re.sub(r"\n\+", " ", _extracted(work, f"lvs_{top}", top)),
                      re.M).group(1).split()
    sch = re.search(rf"^\.subckt {top}\b(.*)$", re.sub(r"\n\+", " ", netlists[top].read_text()), re.M).group(1)
    assert sorted(ports) == sorted(p for p in sch.split() if "=" not in p)
    if top == "replcol":
        ext = _extracted(work, f"lvs_{top}", top)
        # the detector as drawn (parallel fingers combined by the deck): MPS 4 x 2.0, MNS 2 x 2.0,
        # MPR 3 x 2.0; the RBL load MCR (W 3.0 L 1.2, source = drain = VSS); the 16 replica access
        # devices PG_R on RWL combined (16 x 0.15)
        for dev in (r"(VDD RBL SAE|SAE RBL VDD) VDD sg13_lv_pmos L=0\.13u W=8u",
                    r"(RBL PCHB VDD|VDD PCHB RBL) VDD sg13_lv_pmos L=0\.13u W=6u",
                    r"(VSS RBL SAE|SAE RBL VSS) VSUB sg13_lv_nmos L=0\.13u W=4u",
                    r"VSS RBL VSS VSUB sg13_lv_nmos L=1\.2u W=3u", r"sg13_lv_nmos L=0\.13u W=2\.4u"):
            assert re.search(dev, ext), dev


def test_lvs_rejects_open_word_line(work, layouts, netlists):
    ok, log = run_lvs(work / "open_rwl" / "replcol.gds", "replcol", netlists["replcol"], work / "lvs_open_rwl")
    assert not ok, "LVS matched replcol with the word line of row 7 off RWL"
    assert "Netlists don't match" in log
    ext = _extracted(work, "lvs_open_rwl", "replcol")
    # caught by the word line: 15 access devices (PG_R) on RWL, the 16th on its own floating gate
    assert re.search(r"sg13_lv_nmos L=0\.13u W=2\.25u", ext), ext[-3000:]
    assert not re.search(r"sg13_lv_nmos L=0\.13u W=2\.4u", ext)


def test_lvs_rejects_rbl_rblb_short(work, layouts, netlists):
    ok, log = run_lvs(work / "short_rbl_rblb" / "replcol.gds", "replcol", netlists["replcol"], work / "lvs_short")
    assert not ok, "LVS matched replcol with RBL shorted to RBLB"
    assert "Netlists don't match" in log
    # caught by the bit lines: the colperiph precharge devices MPCL (VDD - BL) and MPCR (VDD - BLB)
    # both on RBL (combined to one 1.2 um device), none on RBLB
    ext = _extracted(work, "lvs_short", "replcol")
    assert re.search(r"^M\S* (VDD PCHB RBL|RBL PCHB VDD) VNW sg13_lv_pmos L=0\.13u W=1\.2u", ext, re.M), ext[-3000:]


def test_drc_catches_spacing_cut(drc):
    rc, n, rules, log = drc[("space_cut", "replcol")]
    assert n, "DRC passed replcol with the detector's SAE bar inside M1.b"
    assert rules == {"M1.b"}, rules
