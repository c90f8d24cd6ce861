"""Planted faults of the 6T cell (issue 9): each is a real, sized variant of the
block -- a parameter of the schematic (bitcellmargins.variants) and of the
layout script (cells/sram6t/layout.py --pg-w/--pu-w/--pd-w/--gat-b-cut/--break)
-- and each test asserts that the check named fails, and on which row or rule.

Spec faults (sizes from tests/cases/faults.yaml, written by tools/ratio_sweep.py
from the simulated ratio curves, cells/sram6t/reports/ratio_curves.md): the
variant is characterised on tests/cases/gate_conditions.yaml (tt 27 C 1.2 V,
sf -40 C 1.08 V, fs 125 C 1.08 V) and evaluated against cells/sram6t/spec.yaml
with bitcellmargins.datasheet.evaluate_spec.

Physical faults: the kit's full DRC deck (test_physical's flags) and LVS; the
kind of an LVS mismatch (device property vs topology) is read from the LVS
database by bitcellmargins.lvsdb.

Runs under the project venv; klayout-based steps through $PYTHON_EXE.
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

import kitflow
from kitflow import REPO, PYTHON_EXE, draw, run

SCH = REPO / "cells" / "sram6t" / "sram6t.sch"
LAYOUT_PY = REPO / "cells" / "sram6t" / "layout.py"
SPEC = REPO / "cells" / "sram6t" / "spec.yaml"
PLAN = REPO / "tests" / "cases" / "gate_conditions.yaml"
FAULTS = yaml.safe_load((REPO / "tests" / "cases" / "faults.yaml").read_text())
GATE = {("tt", 27.0, 1.2), ("sf", -40.0, 1.08), ("fs", 125.0, 1.08)}
# rows the gate-condition plan measures (the others are NOT RUN here)
MEASURED = {"read_snm", "wnm", "tran_write_margin"}


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("faults")


# ------------------------------------------------------------------ spec gate
def gate(sch: Path, out: Path):
    """characterize at the gate conditions -> (results table, spec table by row name)."""
    from bitcellmargins.characterize import characterize
    from bitcellmargins.datasheet import evaluate_spec

    df = characterize(sch, PLAN, out, workers=2, progress=False)
    assert (df.status == "ok").all(), df[df.status != "ok"][["bench", "reason"]]
    assert {(c, float(t), round(float(v), 3)) for c, t, v in
            df[["corner", "temp", "vdd"]].itertuples(index=False)} == GATE
    df["set"] = "corners"          # the three gate sets are the spec's "corners" set
    spec = yaml.safe_load(SPEC.read_text())
    table = evaluate_spec(df, spec).set_index("name")
    return df, table


def variant(work, role, w):
    from bitcellmargins.variants import variant_schematic
    return variant_schematic(SCH, work / f"{role}{w:g}", **{f"{role}_w": w})


def show(tag, table):
    for name in sorted(MEASURED):
        r = table.loc[name]
        print(f"  {tag:28s} {name:18s} limit {r['limit']:>10s}  worst {r['value']:>10s} "
              f"at {r['condition']:30s} {r['result']}")


@pytest.fixture(scope="module")
def nominal(work):
    return gate(SCH, work / "nominal")


def test_nominal_cell_passes_gate_rows(nominal):
    """Control: the drawn cell passes the rows the faults must fail."""
    _, table = nominal
    show("nominal", table)
    for name in MEASURED:
        assert table.loc[name, "result"] == "PASS", table.loc[name].to_dict()


def test_access_widened_fails_read_snm(work, nominal):
    f = FAULTS["access_widened"]
    w = f["fault_um"]
    # sized from the ratio curve: past the crossing by the stated factor
    assert w > f["crossing_um"] > f["nominal_um"]
    assert w == pytest.approx(f["nominal_um"] + FAULTS["factor"] * (f["crossing_um"] - f["nominal_um"]),
                              abs=0.005)
    df, table = gate(variant(work, "pg", w), work / "fault_pg")
    rsnm = df[df.bench == "read_butterfly"].set_index("corner").read_snm
    print(f"access widened: PG {f['nominal_um']:g} -> {w:g} um (cell ratio "
          f"{f['fault_cell_ratio']:.2f}, limit crossed at PG {f['crossing_um']:.3f} um, "
          f"factor {FAULTS['factor']:g}); read SNM tt/sf/fs = "
          + " / ".join(f"{rsnm[c] * 1e3:.1f}" for c in ("tt", "sf", "fs")) + " mV")
    show(f"PG {w:g} um", table)
    assert table.loc["read_snm", "result"] == "FAIL"
    assert "fs" in table.loc["read_snm", "condition"]       # the read-worst extreme
    assert rsnm.min() < f["limit"] <= nominal[0][nominal[0].bench == "read_butterfly"].read_snm.min()
    # the wider access device helps the write: only the read row catches it
    assert {n for n in MEASURED if table.loc[n, "result"] == "FAIL"} == {"read_snm"}


def test_pullup_widened_fails_wnm(work):
    f = FAULTS["pullup_widened"]
    w = f["fault_um"]
    assert w > f["crossing_um"] > f["nominal_um"]
    assert w == pytest.approx(f["nominal_um"] + FAULTS["factor"] * (f["crossing_um"] - f["nominal_um"]),
                              abs=0.005)
    df, table = gate(variant(work, "pu", w), work / "fault_pu")
    wnm = df[df.bench == "write_butterfly"].set_index("corner").wnm
    print(f"pull-up widened: PU {f['nominal_um']:g} -> {w:g} um (pull-up ratio "
          f"{f['fault_pullup_ratio']:.2f}, limit crossed at PU {f['crossing_um']:.3f} um, "
          f"factor {FAULTS['factor']:g}); WNM tt/sf/fs = "
          + " / ".join(f"{wnm[c] * 1e3:.1f}" for c in ("tt", "sf", "fs")) + " mV")
    show(f"PU {w:g} um", table)
    assert table.loc["wnm", "result"] == "FAIL"
    assert "sf" in table.loc["wnm", "condition"]            # the write-worst extreme
    assert wnm.min() < f["limit"]
    assert table.loc["read_snm", "result"] == "PASS"


def test_pullup_doubled_is_the_not_met_fault_row(work):
    """The issue's 'pull-up doubled' fault is not caught by any honest row: WNM
    stays above the fixed 200 mV limit at every gate condition (NOT_MET fault
    row; the ratio curve crosses only at PU/PG = FAULTS.pullup_widened).  This
    test fails when that changes, so the list entry cannot go stale."""
    f = FAULTS["pullup_doubled"]
    assert f["fault_um"] == pytest.approx(2 * FAULTS["pullup_widened"]["nominal_um"])
    df, table = gate(variant(work, "pu", f["fault_um"]), work / "fault_pu2x")
    wnm = df[df.bench == "write_butterfly"].set_index("corner").wnm
    print(f"pull-up doubled: PU {f['fault_um']:g} um (PR 2.0): WNM tt/sf/fs = "
          + " / ".join(f"{wnm[c] * 1e3:.1f}" for c in ("tt", "sf", "fs")) + " mV")
    show(f"PU {f['fault_um']:g} um (2x)", table)
    assert not f["caught"]
    from bitcellmargins.gate import FAULT_PREFIX, ROOT, read_not_met
    listed = {(r["block"], r["row"]) for r in read_not_met(ROOT / "NOT_MET.md")}
    caught = (table.loc["wnm", "result"] != "PASS") or (table.loc["tran_write_margin", "result"] != "PASS")
    assert not caught, "the pull-up-doubled fault is now caught: remove its row from NOT_MET.md"
    assert ("sram6t", FAULT_PREFIX + "pullup_doubled") in listed, "uncaught fault must be listed in NOT_MET.md"
    # a real loss (> 100 mV at sf against the drawn cell's ~410 mV), above the limit
    assert f["limit"] < wnm.min() < 0.35


def test_spec_faults_are_real_layout_variants(work):
    """The planted spec faults exist in both views: the layout script draws the
    widened access / pull-up cells DRC-clean, and LVS matches them against the
    variant schematics (so only the spec gate can catch them)."""
    from bitcellmargins.netlist import xschem_netlist

    cases = [("pg", FAULTS["access_widened"]["fault_um"]), ("pu", FAULTS["pullup_widened"]["fault_um"])]

    def one(case):
        role, w = case
        d = work / f"layout_{role}{w:g}"
        out = draw(LAYOUT_PY, d / "sram6t.gds", "--no-tile", f"--{role}-w", str(w))
        net = xschem_netlist(variant(work, role, w), d / "lvsnet", lvs=True)
        drc = kitflow.run_drc(d / "sram6t.gds", "sram6t", d / "drc")
        ok, _ = kitflow.run_lvs(d / "sram6t.gds", "sram6t", net, d / "lvs")
        return out, drc, ok, lvs_kind(d / "lvs")

    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(one, cases))
    for (role, w), (out, (rc, n, rules, _), ok, kind) in zip(cases, res):
        print(f"{role} {w:g} um: {out.strip()}  DRC {n} violations {sorted(rules)}, LVS {kind}")
        assert rc == 0 and n == 0, rules
        assert ok and kind == "match"


# ------------------------------------------------------------- physical checks
def lvs_kind(rundir: Path) -> str:
    (db,) = Path(rundir).glob("*.lvsdb")
    r = run([PYTHON_EXE, "-m", "bitcellmargins.lvsdb", db])
    assert r.returncode == 0, r.stderr
    return json.loads(r.stdout)["kind"]


def lvs_result(gds, netlist, rundir):
    ok, log = kitflow.run_lvs(gds, "sram6t", netlist, rundir)
    return ok, log, lvs_kind(rundir)


@pytest.fixture(scope="module")
def lvsnet(work):
    from bitcellmargins.netlist import xschem_netlist
    return xschem_netlist(SCH, work / "lvsnet", lvs=True)


# Gat.b cut: the WL_L poly end is drawn at exactly Gat.b (0.18 um) from the
# inverter-R poly contact pad; the smallest cut that breaks the rule is one
# 5 nm grid step (measured: Gat.b fires at 5 nm), the planted cut is 2x that.
GAT_B_CUT = 0.010


def test_gat_b_cut_fails_drc_on_that_rule_only(work):
    gds = work / "gatb" / "sram6t.gds"
    out = draw(LAYOUT_PY, gds, "--no-tile", "--gat-b-cut", str(GAT_B_CUT))
    rc, n, rules, _ = kitflow.run_drc(gds, "sram6t", work / "drc_gatb")
    print(f"Gat.b cut {GAT_B_CUT * 1e3:.0f} nm (spacing 0.18 -> {0.18 - GAT_B_CUT:.3f} um): "
          f"{out.strip()}; DRC {n} violation(s): {sorted(rules)}")
    assert rc != 0 and n == 1
    assert rules == {"Gat.b"}


# PD mis-sized in the layout only: the kit LVS compares W exactly (measured: a
# one-grid 5 nm change, 0.295 um, is already a property error); the planted
# change is 2x that, 10 nm (PD 0.29 um against 0.30 um in sram6t.sch).
PD_LAYOUT_W = 0.29


def test_pd_missized_in_layout_is_an_lvs_property_error(work, lvsnet):
    gds = work / "pd" / "sram6t.gds"
    draw(LAYOUT_PY, gds, "--no-tile", "--pd-w", str(PD_LAYOUT_W))
    ok, log, kind = lvs_result(gds, lvsnet, work / "lvs_pd")
    print(f"PD W {PD_LAYOUT_W} um in layout vs 0.3 um in schematic: LVS "
          f"{'match' if ok else 'MISMATCH'}, kind {kind}")
    assert not ok and "Netlists don't match" in log
    assert kind == "property"


def test_schematic_only_pd_doubling_is_an_lvs_property_error(work):
    """A commit that doubles PD W in sram6t.sch alone: the unchanged layout no
    longer matches (test_physical.py::test_lvs_match goes red the same way)."""
    from bitcellmargins.netlist import xschem_netlist
    gds = work / "pd2x" / "sram6t.gds"
    draw(LAYOUT_PY, gds, "--no-tile")
    net = xschem_netlist(variant(work, "pd", 0.6), work / "pd2x" / "lvsnet", lvs=True)
    ok, _, kind = lvs_result(gds, net, work / "lvs_pd2x")
    print(f"schematic PD 0.6 um vs layout 0.3 um: LVS {'match' if ok else 'MISMATCH'}, kind {kind}")
    assert not ok and kind == "property"


@pytest.mark.parametrize("brk", ["short_q_vss", "short_bl_blb", "open_q"])
def test_short_or_open_net_is_an_lvs_topology_error(work, lvsnet, brk):
    gds = work / brk / "sram6t.gds"
    draw(LAYOUT_PY, gds, "--no-tile", "--break", brk)
    ok, log, kind = lvs_result(gds, lvsnet, work / f"lvs_{brk}")
    print(f"{brk}: LVS {'match' if ok else 'MISMATCH'}, kind {kind}")
    assert not ok and "Netlists don't match" in log
    assert kind == "topology"
