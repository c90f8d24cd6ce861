"""Generic sign-off (issue 12): `bitcellmargins signoff` end to end on a small cell
(the 0.9 V cell sram6t_lv on a small plan), its three clear errors, and the 0.9 V
cell's DRC / LVS with planted faults.

About 3-4 min on 2 cores (the kit DRC of the cell and its tile dominate, run one at
a time).  Runs under the project venv; klayout.db scripts and the kit runners through
$PYTHON_EXE.  The PEX step needs build/pexvenv/bin/kpex (make pexvenv); without it
the sign-off must stop at that step with the clear error, after DRC and LVS reports
were written (tested either way, never skipped).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pandas as pd
import pytest

from kitflow import REPO, draw, require_xschem, run_drc, run_lvs
from bitcellmargins.netlist import NetlistError
from bitcellmargins.physical import PhysicalError, Tools, lvs_netlist
from bitcellmargins.signoff import not_met_rows, signoff, spec_failures


CELL = REPO / "cells" / "sram6t_lv"
SCH = CELL / "sram6t_lv.sch"
LAYOUT = CELL / "layout.py"
PLAN = REPO / "tests" / "cases" / "signoff_small.yaml"
SPEC = REPO / "tests" / "cases" / "signoff_small_spec.yaml"
KPEX = REPO / "build" / "pexvenv" / "bin" / "kpex"


def _tools():
    return Tools(kpex=str(KPEX) if KPEX.exists() else None)


def _wrapper(tmp: Path, body: str) -> Path:
    """A layout script: draws the 0.9 V cell (no tile) with cells/sram6t_lv/layout.py's
    generator, then ``body`` (klayout.db code on ``ly``, the written layout) rewrites it."""
    p = tmp / "layout_variant.py"
    p.write_text(f"""import importlib.util, sys
import klayout.db as kdb
spec = importlib.util.spec_from_file_location("lv", {str(LAYOUT)!r})
lv = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lv)
out = sys.argv[1]
lv.gen.main([out, "--no-tile"], sz=lv.SIZES, name=lv.NAME)
ly = kdb.Layout()
ly.read(out)
{body}
ly.write(out)
""")
    return p


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    """The sign-off of sram6t_lv on the small plan: (return code or exception, out, reports, log)."""
    require_xschem()
    out = tmp_path_factory.mktemp("signoff")
    notmet = out / "NOT_MET.md"
    notmet.write_text("| block | spec row | brief | limit | measured | reason |\n|---|---|---|---|---|---|\n"
                      "| sram6t_lv_test | read_snm_impossible | - | 500 mV | - | test row |\n")
    log = []
    try:
        rc = signoff(SCH, LAYOUT, PLAN, SPEC, out / "run", tools=_tools(), workers=2, progress=False,
                     reports=out / "reports", log=log.append, not_met=notmet)
    except PhysicalError as e:
        rc = e
    return rc, out / "run", out / "reports", log


def test_signoff_end_to_end(signed):
    rc, out, reports, log = signed
    drc = (reports / "drc.txt").read_text()
    lvs = (reports / "lvs.txt").read_text()
    # the physical steps ran on the cell and its mirrored tile, from the layout script
    assert re.search(r"sram6t_lv\s+violations=0\s+result=PASS", drc), drc
    assert re.search(r"sram6t_lv_2x2\s+violations=0\s+result=PASS", drc), drc
    assert "--disable_extra_rules NOT used" in drc and "--density_thr=1" in drc
    assert re.search(r"area: 3\.520 um x 1\.400 um = 4\.928 um2", drc), drc
    assert re.search(r"sram6t_lv\s+result=MATCH .*MOS: layout 6, schematic 6", lvs), lvs
    if not KPEX.exists():
        assert isinstance(rc, PhysicalError) and "make pexvenv" in str(rc), rc
        return
    assert rc == 0, (rc, log)      # the failing row is listed in the test's NOT_MET.md
    assert any("[listed in NOT_MET.md]" in ln for ln in log), log
    ext = (out / "pex" / "sram6t_lv_extracted.spice").read_text()
    assert ".subckt sram6t_lv" in ext and re.search(r"\b6 MOS, \d+ C, \d+ R", ext)
    sch = pd.read_csv(out / "results.csv")
    exv = pd.read_csv(out / "results_extracted.csv")
    assert (sch.status == "ok").all() and (exv.status == "ok").all()
    assert set(exv.view) == {"extracted"} and (exv["sample"] == 0).all()
    # extracted vs schematic: the cell's wiring R/C move a DC margin by at most a few mV
    for m, b in (("hold_snm", "hold_butterfly"), ("read_snm", "read_butterfly"), ("wnm", "write_butterfly")):
        a, e = sch[sch.bench == b][m].iloc[0], exv[exv.bench == b][m].iloc[0]
        assert abs(e - a) < 0.011, (m, a, e)    # one 10 mV DC step + ~1 mV of R drop
    # independent reference: the hand model's nominal read SNM at tt 27 C 0.9 V (174 mV,
    # cells/sram6t_lv/hand_predicted.md sec 3) within its 15 % error on the 1.2 V cell
    r = sch[sch.bench == "read_butterfly"].read_snm.iloc[0]
    assert 0.148 < r < 0.200, r
    spec = pd.read_csv(out / "spec.csv")
    row = spec.set_index("name")
    assert row.loc["read_snm", "schematic result"] == "PASS" and row.loc["read_snm", "extracted result"] == "PASS"
    assert row.loc["read_snm_impossible", "schematic result"] == "FAIL"
    assert row.loc["area", "schematic result"] == "PASS" and "4.928" in row.loc["area", "schematic"]
    md = (out / "datasheet.md").read_text()
    assert "## Specification: schematic vs extracted" in md
    assert "| name | description | brief | limit | schematic |" in md
    assert "≥ 120 mV (1.2 V cell)" in md


def test_spec_failures_and_not_met(signed, tmp_path):
    """The exit status: a failing row is known only when NOT_MET.md lists it for the block."""
    rc, out, reports, log = signed
    if not KPEX.exists():
        assert isinstance(rc, PhysicalError)
        return
    table = pd.read_csv(out / "spec.csv")
    nm = tmp_path / "NOT_MET.md"
    nm.write_text("| block | spec row |\n|---|---|\n| other_block | read_snm_impossible |\n")
    failed, unknown = spec_failures(table, not_met_rows("sram6t_lv_test", nm))
    assert failed == ["read_snm_impossible"] and unknown == ["read_snm_impossible"]
    nm.write_text("| `sram6t_lv_test` | `read_snm_impossible` | x |\n")
    assert spec_failures(table, not_met_rows("sram6t_lv_test", nm))[1] == []


def test_error_no_top_cell(tmp_path):
    require_xschem()
    script = _wrapper(tmp_path, "ly.rename_cell(ly.cell('sram6t_lv').cell_index(), 'other')")
    with pytest.raises(PhysicalError, match=r"layout_variant\.py.*top cell: no top cell 'sram6t_lv' \(top cells: other\)"):
        signoff(SCH, script, PLAN, SPEC, tmp_path / "run", tools=_tools(), reports=tmp_path / "rep", log=lambda s: None)
    empty = _wrapper(tmp_path, "ly = kdb.Layout()")
    with pytest.raises(PhysicalError, match=r"no top cell in the layout"):
        signoff(SCH, empty, PLAN, SPEC, tmp_path / "run2", tools=_tools(), reports=tmp_path / "rep", log=lambda s: None)


def test_error_not_a_6t_cell(tmp_path):
    """A schematic without the bit-cell ports (the word-line driver), and one with the
    ports but not the 6T devices (a cell with a pull-up removed)."""
    require_xschem()
    with pytest.raises(NetlistError, match=r"wldrv\.sch: ports: .*lacks port\(s\) BL, BLB"):
        signoff(REPO / "cells/periphery/wldrv.sch", LAYOUT, PLAN, SPEC, tmp_path / "run", tools=_tools(),
                reports=tmp_path / "rep", log=lambda s: None)
    text = SCH.read_text()
    m = re.search(r"C \{sg13g2_pr/sg13_lv_pmos\.sym\} 400 -300 .*?\n\}\n", text, flags=re.S)
    bad = tmp_path / "five.sch"
    bad.write_text(text.replace(m.group(0), ""))
    (tmp_path / "five.sym").write_text((CELL / "sram6t_lv.sym").read_text())
    with pytest.raises(NetlistError, match=r"five\.sch: devices: a 6T-style cell has 4 NMOS and 2 PMOS, found 4 NMOS and 1 PMOS"):
        signoff(bad, LAYOUT, PLAN, SPEC, tmp_path / "run2", tools=_tools(), reports=tmp_path / "rep",
                log=lambda s: None)


def test_error_ports_differ(tmp_path):
    """The layout labels the word line WLX: LVS runs, and the sign-off names the pins."""
    require_xschem()
    script = _wrapper(tmp_path, """for li in ly.layer_indexes():
    for s in ly.cell('sram6t_lv').shapes(li).each():
        if s.is_text() and s.text_string == 'WL':
            s.text_string = 'WLX'""")
    with pytest.raises(PhysicalError, match=r"layout_variant\.py: ports: the layout's pins differ from .*sram6t_lv\.sch: "
                                            r"missing WL; extra WLX"):
        signoff(SCH, script, PLAN, SPEC, tmp_path / "run", tools=_tools(), reports=tmp_path / "rep", log=lambda s: None)


# ---------------------------------------------------------------- the 0.9 V cell's planted faults
def test_lv_drc_catches_contact_shift(tmp_path):
    """The 0.9 V cell drawn with the QB poly contact 20 nm toward the pull-up's Activ: Cnt.e."""
    gds = tmp_path / "sram6t_lv.gds"
    draw(LAYOUT, gds, "--break", "contact_shift", "--no-tile")
    rc, n, rules, _ = run_drc(gds, "sram6t_lv", tmp_path / "drc")
    assert rc != 0 and n > 0 and "Cnt.e" in rules, rules


def test_lv_lvs_catches_size_and_open(signed, tmp_path):
    """LVS of the signed-off layout against a schematic whose pull-ups are 0.20 um long (the
    1.2 V cell's pull-up would be 0.13): mismatch; and an open Q in the layout: mismatch."""
    require_xschem()
    rc, out, reports, log = signed
    gds = out / "layout" / "sram6t_lv.gds"
    d = tmp_path / "sch"
    d.mkdir()
    (d / "sram6t_lv.sch").write_text(SCH.read_text().replace("l=0.26u", "l=0.20u"))
    (d / "sram6t_lv.sym").write_text((CELL / "sram6t_lv.sym").read_text())
    wrong = lvs_netlist(d / "sram6t_lv.sch", tmp_path / "net", "sram6t_lv")
    good = lvs_netlist(SCH, tmp_path / "netgood", "sram6t_lv")
    ok, _ = run_lvs(gds, "sram6t_lv", good, tmp_path / "lvs_good")
    assert ok
    ok, _ = run_lvs(gds, "sram6t_lv", wrong, tmp_path / "lvs_size")
    assert not ok, "LVS matched a 0.20 um pull-up against the drawn 0.26 um"
    opn = tmp_path / "open_q.gds"
    draw(LAYOUT, opn, "--break", "open_q", "--no-tile")
    ok, _ = run_lvs(opn, "sram6t_lv", good, tmp_path / "lvs_open")
    assert not ok, "LVS matched the layout with Q opened"


def test_cli_signoff_error_exit(tmp_path):
    """The command line: a bad schematic is exit 2 with the file named on stderr."""
    r = subprocess.run([str(REPO / ".venv/bin/bitcellmargins"), "signoff", "--schematic", str(tmp_path / "none.sch"),
                        "--layout", str(LAYOUT), "--plan", str(PLAN), "--spec", str(SPEC), "--out", str(tmp_path / "o"),
                        "--reports", str(tmp_path / "r")], capture_output=True, text=True, timeout=120)
    assert r.returncode == 2 and "none.sch" in r.stderr, r.stderr
