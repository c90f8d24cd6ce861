"""Pure parts of the generic sign-off (issue 12): the plan's transient timing reaches the
deck (nothing in the kit is tuned to one cell's supply), the extracted view's nominal
plan, the spec table of both views with the brief's figure, the port comparison, the
block configuration's errors.  No simulation; < 1 s."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd
import pytest
import yaml

from bitcellmargins.benches import BENCHES, TRAN
from bitcellmargins.physical import PhysicalError, compare_ports, load_config, subckt_ports
from bitcellmargins.plan import PlanError, load_plan
from bitcellmargins.signoff import nominal_plan, replace_spec_section, spec_section, spec_views
from bitcellmargins.simulate import Job, deck, salted

REPO = Path(__file__).resolve().parents[1]


def _plan(tmp_path, extra):
    p = tmp_path / "p.yaml"
    p.write_text("name: t\nbenches: [tran_write]\nsets:\n  - {name: s, corners: [tt], temperatures: [27], vdd: [0.9]}\n"
                 + extra)
    return p


def test_tran_timing_from_the_plan(tmp_path):
    """The write window, precharge and edges of the transient bench come from the plan
    (tran:), in the deck's .param line and the transient's stop time; without it the 1.2 V
    cycle's defaults (benches.TRAN) and the same cache key as before the key existed."""
    lv = load_plan(_plan(tmp_path, "tran: {tw: 4.5e-10, tpre: 6.0e-10}\n"))
    base = load_plan(REPO / "plans" / "quick.yaml")
    job = Job("tran_write", "", "s", "tt", 27.0, 0.9, (0,))
    d = deck(job, "BODY", lv, "out")
    assert "tw=4.5e-10" in d and "tpre=6e-10" in d and f"tr={TRAN['tr']:g}" in d
    assert f"tran {TRAN['tstep']:g} {6.0e-10 + 4.5e-10 + 0.6e-9:.6g}" in d
    d0 = deck(job, "BODY", base, "out")
    assert f"tw={TRAN['tw']:g}" in d0 and f"tran {TRAN['tstep']:g} {TRAN['tpre'] + TRAN['tw'] + 0.6e-9:.6g}" in d0
    k_lv = salted([job], {"tran_write": "B"}, lv)[0].key
    k_lv2 = salted([job], {"tran_write": "B"}, load_plan(_plan(tmp_path, "tran: {tw: 5.0e-10, tpre: 6.0e-10}\n")))[0].key
    assert k_lv != k_lv2          # a changed window reruns


@pytest.mark.parametrize("extra, field", [("tran: {window: 1e-9}\n", "tran.window"),
                                          ("tran: {tw: 450}\n", "tran.tw")])
def test_tran_errors_name_the_field(tmp_path, extra, field):
    with pytest.raises(PlanError, match=rf"p\.yaml: {field}"):
        load_plan(_plan(tmp_path, extra))


def test_parse_uses_plan_window():
    """parse_tran_write judges a word line that never rises at the plan's window end: the
    cell flips at 1.1 ns, inside the plan's 1.2 ns window (margin Vtrip - V(BL) = 0.25 V) and
    after the default 0.9 ns one (not written in its window: a negative margin)."""
    from bitcellmargins.benches import parse_tran_write
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        d = Path(d)
        x = np.linspace(0, 0.9, 91)
        np.savetxt(d / "trip_0", np.c_[x, 0.9 - x])          # trip at 0.45 V
        t = np.linspace(0, 2.0e-9, 201)
        bl = np.where(t < 1.0e-9, 0.9, 0.2)                     # BL at 0.2 V after 1 ns
        z = np.zeros_like(t)
        q = np.where(t < 1.1e-9, 0.9, 0.0)                      # the cell flips at 1.1 ns
        np.savetxt(d / "tw_0", np.c_[t, bl, t, 0.9 + z, t, z, t, q, t, 0.9 - q])
        cond = dict(vdd=0.9, tran={"tpre": 5e-10, "tw": 6e-10})
        m, _ = parse_tran_write(d, 0, cond, "")
        # no word-line edge: the window ends at tpre + 0.1 ns + tw = 1.2 ns, BL = 0.2 there
        assert m["tw_vbl_end"] == pytest.approx(0.2) and m["tw_margin"] == pytest.approx(0.25, abs=0.011)
        cond["tran"] = {"tpre": 5e-10, "tw": 3e-10}              # 0.9 ns: BL still at 0.9
        m, _ = parse_tran_write(d, 0, cond, "")
        assert m["tw_vbl_end"] == pytest.approx(0.9) and m["tw_margin"] == pytest.approx(-0.9)


def test_nominal_plan_drops_mc(tmp_path):
    p = nominal_plan(REPO / "plans" / "sram6t_lv_signoff.yaml", tmp_path)
    a, b = load_plan(REPO / "plans" / "sram6t_lv_signoff.yaml"), load_plan(p)
    assert [(c.corner, c.temp, c.vdd) for c in a.conditions] == [(c.corner, c.temp, c.vdd) for c in b.conditions]
    assert all(c.seeds == (0,) for c in b.conditions) and any(len(c.seeds) == 41 for c in a.conditions)
    assert b.tran == a.tran and b.retention == a.retention


def test_spec_views_side_by_side(tmp_path):
    spec = yaml.safe_load((REPO / "tests/cases/signoff_small_spec.yaml").read_text())
    rows = [dict(bench="read_butterfly", set="c", corner="tt", temp=27.0, vdd=0.9, vgnd=0.0, vbl=0.9, sample=0,
                 seed=0, status="ok", read_snm=v, hold_snm=np.nan) for v in (0.17,)]
    sch = pd.DataFrame(rows)
    ext = sch.assign(read_snm=0.08)
    t = spec_views({"schematic": sch, "extracted": ext}, spec, area=(4.928, "reports/drc.txt"))
    r = t.set_index("name")
    assert r.loc["read_snm", "brief"] == "≥ 120 mV (1.2 V cell)"
    assert (r.loc["read_snm", "schematic result"], r.loc["read_snm", "extracted result"]) == ("PASS", "FAIL")
    assert r.loc["read_snm", "extracted"] == "80.0 mV"
    assert r.loc["hold_snm", "schematic result"] == "NOT RUN"
    md = tmp_path / "d.md"
    md.write_text("# x\n\n## Specification\n\nold table\n\n## Corners\n\nkeep\n")
    replace_spec_section(md, spec_section(t, ["schematic", "extracted"]))
    text = md.read_text()
    assert "old table" not in text and "## Corners\n\nkeep" in text and "| brief |" in text


def test_compare_ports():
    compare_ports(["BL", "blb", "WL"], ["bl", "BLB", "WL"], "a.py", "a.sch")
    with pytest.raises(PhysicalError, match=r"a\.py: ports: .*a\.sch: missing VSUB; extra SUB"):
        compare_ports(["BL", "SUB"], ["BL", "VSUB"], "a.py", "a.sch")
    assert subckt_ports(".SUBCKT c A B\n+ C p=1\nM1 x\n.ENDS\n", "c") == ["A", "B", "C"]


def test_block_config_errors(tmp_path):
    (tmp_path / "physical.yaml").write_text("pex: [a]\nlvs: {a: {flag: [x]}}\n")
    with pytest.raises(PhysicalError, match=r"physical\.yaml: lvs\.a\.flag: unknown key"):
        load_config(tmp_path)
    (tmp_path / "physical.yaml").write_text("drc: a\n")
    with pytest.raises(PhysicalError, match=r"physical\.yaml: drc: expected a list"):
        load_config(tmp_path)
    for b in ("sram6t", "assist", "periphery", "sram6t_lv"):
        load_config(REPO / "cells" / b)
    assert load_config(REPO / "cells/sram6t")["lvs"]["sram6t_2x2"]["flags"] == ["--implicit_nets=VDD,VNW"]


def test_every_bench_known():
    assert "tran_write" in BENCHES and set(BENCHES["tran_write"].params) == {"tpre", "tw", "tr"}


def test_vcell_metastable_landing(tmp_path):
    """Found by the second cell: a VCELL sweep whose DC solution lands on the metastable
    point (q = qb, the state lost without the nodes crossing) after a current drop below
    the single-step threshold was read as 'no upset' (margin = VDD).  The upset is where
    the nodes meet (separation < 1 mV): here 0.63 V, margin 0.36 V."""
    from bitcellmargins.benches import parse_vcell
    from bitcellmargins.metrics import separation_collapse
    x = np.round(np.arange(0.99, -0.001, -0.005), 3)
    up = x > 0.632
    i = np.where(up, -(5e-6 + 19e-6 * (x - 0.66) / 0.33), -0.256e-6)
    q = np.where(up, 0.113 + 0.5 * (0.99 - x), 0.462)
    qb = np.where(up, x, 0.462)
    np.savetxt(tmp_path / "vc_0", np.c_[x, i, x, q, x, qb])
    assert separation_collapse(x, q, qb) == pytest.approx(0.63)
    assert np.isnan(separation_collapse(x, q, q + 0.1))
    m, _ = parse_vcell(tmp_path, 0, dict(vdd=0.99), "q0")
    assert m["vcell_rm"] == pytest.approx(0.36, abs=1e-9)


def test_vcell_wobble_after_meeting(tmp_path):
    """Once the nodes have met at the metastable point their difference wobbles around 0
    (nV): a sign change there is no upset; the upset is where they met (0.545 V here)."""
    from bitcellmargins.benches import parse_vcell
    x = np.round(np.arange(0.81, -0.001, -0.005), 3)
    up = x > 0.547
    i = np.where(up, -(1e-6 + 9e-6 * (x - 0.55) / 0.26), -0.013e-6)
    q = np.where(up, 0.081 + 0.6 * (0.81 - x), 0.3784)
    qb = np.where(up, x, 0.3784 + 1e-9 * np.sin(np.arange(len(x))))
    np.savetxt(tmp_path / "vc_0", np.c_[x, i, x, q, x, qb])
    m, _ = parse_vcell(tmp_path, 0, dict(vdd=0.81), "q0")
    assert m["vcell_rm"] == pytest.approx(0.81 - 0.545, abs=1e-9)
