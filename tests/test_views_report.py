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


def test_timing_section_written_and_carried_by_the_array_report(tmp_path):
    """The read-timing / write-Vmin section (issue 13, bitcellmargins.replica array-section) is
    written between its markers and kept, with the hand-over section, when the array report
    rewrites the datasheet."""
    import pandas as pd

    from bitcellmargins import pattern as P
    from bitcellmargins import replica_report as RR
    md = tmp_path / "datasheet.md"
    md.write_text("# 16x16 array datasheet\n\n" + R.BEGIN + "\nhandover\n" + R.END + "\n")
    res = tmp_path / "results.csv"
    pd.DataFrame(dict(bench="replica_read", status="ok", sample=0, corner=["tt", "ss"], temp=[27.0, -40.0],
                      vdd=[1.2, 1.08], rt_sae_delay=[80e-12, 130e-12], rt_dv_sae=[0.69, 0.60],
                      fix_eq_dv=[0.69, 0.55], fix_guard_dv=[0.64, 0.50], rt_read_errors=0.0)).to_csv(res, index=False)
    RR.write_array_section(md, res, REPO / "cells/nbl/datasheet.md")
    t = md.read_text()
    sec = RR.carry(t)
    assert "| ss | 130 ps - 130 ps | 600 mV (-40 C 1.08 V) | 550 mV | 500 mV | 0 |" in sec
    assert "## Write Vmin: none / raised VGND / NBL assist" in sec and "| sf |" in sec   # the NBL table
    pats = tmp_path / "p.csv"
    pd.DataFrame([dict(view="schematic", pattern="reduced", corner="tt", temp=27.0, vdd=1.2, passed=True,
                       n_reads=3, n_bad_bits=0, min_diff=1.0, read_time=2e-11, sim_seconds=1.0)]).to_csv(pats,
                                                                                                index=False)
    P.write_array_datasheet([pats], tmp_path / "none.csv", md)
    t2 = md.read_text()
    assert RR.carry(t2) == sec and "\nhandover\n" in t2 and "## Write-and-read patterns" in t2
