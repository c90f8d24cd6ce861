"""LEF views (issue 11): the committed LEFs of the bit cell and of the sram16x16
macro agree with the GDS their layout scripts draw (every pin rectangle, SIZE),
a pin moved in the layout script fails that comparison, OpenROAD reads both with
the kit's tech LEF, and the macro's LEF pins are the Verilog model's ports.

The layout scripts and the LEF reader need klayout.db: they run under $PYTHON_EXE
(tests/kitflow.py)."""
from __future__ import annotations

import re

import pytest

import kitflow
from kitflow import PYTHON_EXE, REPO, draw

from bitcellmargins.views.lef import parse_lef
from bitcellmargins.views.verilog import POWER, SIGNALS

VIEWS = REPO / "cells" / "array16x16" / "views"
MAC_LEF, CELL_LEF = VIEWS / "sram16x16.lef", VIEWS / "sram6t.lef"
TECH_LEF = kitflow.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("views_lef")
    draw(REPO / "cells" / "sram16x16" / "layout.py", d / "sram16x16.gds")
    draw(REPO / "cells" / "sram16x16" / "layout.py", d / "moved" / "sram16x16.gds", "--break", "move_pin")
    draw(REPO / "cells" / "sram6t" / "layout.py", d / "sram6t.gds", "--no-tile")
    return d


def lef_check(lef, gds, *extra):
    r = kitflow.run([PYTHON_EXE, "-m", "bitcellmargins.views.lef", gds, "-", "--ports", "-", "--check", lef,
                     *extra], timeout=120)
    return r.returncode, r.stdout + r.stderr


def test_macro_lef_matches_layout(gds):
    rc, out = lef_check(MAC_LEF, gds / "sram16x16.gds")
    assert rc == 0 and "agrees" in out, out


def test_cell_lef_matches_layout(gds):
    rc, out = lef_check(CELL_LEF, gds / "sram6t.gds", "--top", "sram6t", "--boundary", "prboundary")
    assert rc == 0 and "agrees" in out, out


def test_moved_pin_fails_the_comparison(gds):
    rc, out = lef_check(MAC_LEF, gds / "moved" / "sram16x16.gds")
    assert rc == 1, out
    bad = [ln for ln in out.splitlines() if ln.startswith("pin ")]
    assert len(bad) == 1 and bad[0].startswith("pin DOUT3:"), out


def test_lef_contents_against_the_layout_numbers():
    mac = parse_lef(MAC_LEF.read_text())["sram16x16"]
    # macro = array16x16 bbox (63.05 x 24.70 um, cells/array16x16/reports/drc.txt) widened by
    # the colsense NWell overhang (0.10) and extended by colsense (11.80 um) below it
    assert mac["size"] == pytest.approx((63.15, 36.50), abs=1e-3)
    assert set(mac["obs"]) == {"Metal1", "Metal2", "Metal3", "Metal4"}
    assert mac["pins"]["VDD"]["use"] == "POWER" and mac["pins"]["VSS"]["use"] == "GROUND"
    assert mac["pins"]["DOUT0"]["direction"] == "OUTPUT" and mac["pins"]["SAE"]["direction"] == "INPUT"
    # DOUT pins sit on the bottom edge, 3.50 um column pitch, mirrored columns
    x = sorted((p["rects"][0][1] + p["rects"][0][3]) / 2 for n, p in mac["pins"].items() if n.startswith("DOUT"))
    assert x[0] == pytest.approx(6.70 + 1.75, abs=1e-3)
    assert all(p["rects"][0][2] == 0.0 for n, p in mac["pins"].items() if n.startswith("DOUT"))
    cell = parse_lef(CELL_LEF.read_text())["sram6t"]
    assert cell["size"] == pytest.approx((3.50, 1.14), abs=1e-3)
    assert set(cell["pins"]) == {"BL", "BLB", "WL", "VDD", "VSS", "VNW", "VSUB"}


def test_lef_pins_are_the_verilog_ports():
    mac = parse_lef(MAC_LEF.read_text())["sram16x16"]
    assert set(mac["pins"]) == {n for n, _ in SIGNALS} | set(POWER)
    for n, d in SIGNALS:
        assert mac["pins"][n]["direction"] == d.upper()


def test_openroad_reads_the_lefs(tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text("\n".join([f"read_lef {TECH_LEF}", f"read_lef {CELL_LEF}", f"read_lef {MAC_LEF}",
                              "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {",
                              "  set n 0; set obs 0",
                              "  foreach t [$m getMTerms] { incr n }",
                              "  foreach o [$m getObstructions] { incr obs }",
                              '  puts "MASTER [$m getName] [$m getWidth] [$m getHeight] $n $obs [$m getType]" } }',
                              ""]))
    r = kitflow.run(["openroad", "-no_init", "-exit", tcl], timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"\[(ERROR|WARNING)", out), out
    got = {m[0]: m[1:] for m in re.findall(r"^MASTER (\S+) (\d+) (\d+) (\d+) (\d+) (\w+)", out, flags=re.M)}
    mac = parse_lef(MAC_LEF.read_text())["sram16x16"]
    assert got["sram16x16"] == ("63150", "36500", str(len(mac["pins"])), str(sum(mac["obs"].values())), "BLOCK")
    assert got["sram6t"][:3] == ("3500", "1140", "7")
