"""Liberty views of the sram16x16 macro (issue 11): OpenSTA reads every corner's
file and times register -> macro -> register; the SAE -> DOUT read access of each
file is within 5 % of a direct ngspice measurement on one column of the macro at
an (SAE transition, DOUT load) point off the table grid; a file with a wrong arc
fails that check."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from bitcellmargins.views import charlib as C
from bitcellmargins.views.liberty import LibertyError, read_access, read_liberty, summary

REPO = Path(__file__).resolve().parents[1]
VIEWS = REPO / "cells" / "array16x16" / "views"
LIBS = {C.corner_name(*c): VIEWS / f"sram16x16_{C.corner_name(*c)}.lib" for c in C.CORNERS}
SLEW, LOAD = 0.05, 0.015          # ns, pF: between the grid points (0.02/0.1 ns, 0.008/0.03 pF)


def check(lib_path, measured):
    """Relative errors (rise, fall) of the Liberty read access vs a measurement (s)."""
    r, f = read_access(read_liberty(lib_path), SLEW, LOAD)
    return r / (measured[0] * 1e9) - 1, f / (measured[1] * 1e9) - 1


def test_every_corner_has_a_liberty_file():
    assert all(p.exists() for p in LIBS.values()), [t for t, p in LIBS.items() if not p.exists()]


def test_liberty_numbers_are_physical():
    s = {t: summary(read_liberty(p)) for t, p in LIBS.items()}
    tt = s["tt_1p20V_27C"]
    # slow corner slower, fast corner faster than typical (read access and bit-line development)
    assert s["ss_1p08V_m40C"]["sae_to_dout"] > tt["sae_to_dout"] > s["ff_1p32V_125C"]["sae_to_dout"] * 0.99
    assert s["ss_1p20V_27C"]["develop"] > tt["develop"] > s["ff_1p20V_27C"]["develop"]
    # leakage grows with temperature
    assert s["ss_1p08V_125C"]["leakage_nw"] > 10 * s["ss_1p08V_m40C"]["leakage_nw"]
    for t, v in s.items():
        assert 0.05 < v["sae_to_dout"] < 2.0 and 0 < v["develop"] < v["sae_to_dout"], t
        assert v["write"] >= 0 and v["din_hold"] >= 0 and -0.5 < v["din_setup"] < 0.5, t
    lib = read_liberty(LIBS["tt_1p20V_27C"])
    t = next(x for x in lib["pins"]["DOUT0"]["timing"] if x["related_pin"] == ["SAE"])
    for row in t["cell_rise"] + t["cell_fall"]:
        assert all(b > a for a, b in zip(row, row[1:])), "delay grows with the load"


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Direct ngspice SAE -> DOUT0 (rise, fall) on one column, every corner (2 workers)."""
    from concurrent.futures import ThreadPoolExecutor

    from bitcellmargins.views import macrosim as M
    d = tmp_path_factory.mktemp("views_direct")
    body = M.macro_body(d / "net")
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda c: C.slice_access(*c, SLEW * 1e-9, LOAD * 1e-12, d / C.corner_name(*c), body),
                          C.CORNERS))
    return {C.corner_name(*c): r for c, r in zip(C.CORNERS, res)}


@pytest.mark.parametrize("tag", list(LIBS))
def test_read_access_within_5_percent_of_ngspice(measured, tag):
    er, ef = check(LIBS[tag], measured[tag])
    print(f"{tag}: rise {100 * er:+.2f} %, fall {100 * ef:+.2f} %")
    assert abs(er) <= 0.05 and abs(ef) <= 0.05


def test_a_wrong_arc_fails(measured, tmp_path):
    src = LIBS["tt_1p20V_27C"].read_text()
    # 1) cell_rise of the SAE -> DOUT arcs scaled by 1.2
    def scale(m):
        vals = re.sub(r"[-\d.]+", lambda v: f"{1.2 * float(v.group(0)):.4f}", m.group(2))
        return m.group(1) + vals
    bad = re.sub(r"(cell_rise \(sram16x16_delay\) \{\s*values \()([^;]*)", scale, src)
    p = tmp_path / "bad_scaled.lib"
    p.write_text(bad)
    er, ef = check(p, measured["tt_1p20V_27C"])
    assert abs(er) > 0.05 and abs(ef) <= 0.05
    # 2) the arc hung on the wrong pin: no SAE -> DOUT arc left
    p2 = tmp_path / "bad_pin.lib"
    p2.write_text(src.replace('related_pin : "SAE";\n        timing_type : rising_edge;',
                              'related_pin : "PCHB";\n        timing_type : rising_edge;'))
    with pytest.raises(LibertyError):
        check(p2, measured["tt_1p20V_27C"])


def test_opensta_reads_every_corner_and_times_the_paths(tmp_path):
    from bitcellmargins.views.sta import parse_report, run_sta
    for tag, lib in LIBS.items():
        out = run_sta(lib, tmp_path / tag)
        assert not re.search(r"^Warning", out, flags=re.M), out[:2000]
        rep = parse_report(out)
        p1, p2, p3 = rep["paths"][:3]
        assert p1["start"] == "u_mac" and p1["end"] == "u_q0", p1["text"]
        assert "u_mac/DOUT0" in p1["text"] and "u_mac/SAE" in p1["text"]
        assert p2["start"] == "u_din0" and p2["end"] == "u_mac" and "library setup time" in p2["text"]
        assert p3["start"] == "u_wl0" and p3["end"] == "u_mac"
        assert all(p["status"] == "MET" for p in (p1, p2, p3)), tag
        # the arc delay OpenSTA takes from the file is the file's table value at its slew/load
        arc = re.search(r"SAE \^ -> DOUT0 \^.*?Table value = ([\d.]+)", out, flags=re.S)
        assert arc and 0.05 < float(arc.group(1)) < 2.0
