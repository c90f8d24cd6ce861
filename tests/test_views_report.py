"""The hand-over section of the array datasheet: written between markers, the rest
of the file untouched, and carried over when the array report rewrites the file."""
from pathlib import Path

from bitcellmargins.views import report as R

REPO = Path(__file__).resolve().parents[1]


def test_section_replaced_in_place_and_rest_kept(tmp_path):
    md = tmp_path / "datasheet.md"
    md.write_text("# 16x16 array datasheet\n\nabove\n\n" + R.BEGIN + "\nold\n" + R.END + "\n\nbelow\n")
    R.write_section(md, REPO / "cells/array16x16/views")
    t = md.read_text()
    assert t.startswith("# 16x16 array datasheet\n\nabove\n") and t.rstrip().endswith("below")
    assert t.count(R.BEGIN) == 1 and "\nold\n" not in t
    sec = R.carry_section(t)
    assert "## Hand-over views" in sec
    # one row per corner of the committed Liberty files
    assert sum(ln.startswith("| ss -40 C 1.08 V |") or ln.startswith("| tt 27 C 1.2 V |")
               for ln in sec.splitlines()) == 2


def test_committed_datasheet_has_the_section():
    t = (REPO / "cells/array16x16/datasheet.md").read_text()
    sec = R.carry_section(t)
    assert sec and t.index(sec) > t.index("## Write-and-read patterns")
