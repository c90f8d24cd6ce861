"""The spec gate (issue 9): `bitcellmargins check` on every block, and its own logic.

test_spec_gate runs the real gate (the short form of every block's benches,
cells/*/gate.yaml) once and writes its printout to build/gate/report.md, which
.ci/run prints after `make test`.  The logic tests run the gate on synthetic
blocks (a python one-liner writes the result table) and show each way it must
fail: an unlisted FAIL, a stale NOT_MET.md row, a row no condition reaches.
"""
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pandas as pd
import pytest

from bitcellmargins import gate as G
from bitcellmargins.cli import main

from refs import rank_by_set

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build/gate/report.md"


# ------------------------------------------------------------ logic, synthetic blocks
def _block(tmp, value, listed=None, where="{corner: [tt, fs]}"):
    """A block with one spec row (hold_snm >= 0.3 V) whose 'run' writes a table."""
    d = tmp / "blk"
    d.mkdir(exist_ok=True)
    (d / "spec.yaml").write_text(textwrap.dedent(f"""\
        block: blk
        specs:
          - name: hold
            metric: hold_snm
            description: hold SNM
            brief: "≥ 300 mV"
            limit: {{min: 0.3}}
            unit: V
            where: {where}
            statistic: worst
            reason: test
        """))
    csv = d / "res.csv"
    rows = pd.DataFrame(dict(bench="hold_butterfly", set="typical", corner=["tt", "fs"], temp=[27.0, 125.0],
                             vdd=[1.2, 1.08], sample=0, seed=0, status="ok", hold_snm=[0.45, value]))
    src = d / "rows.json"
    rows.to_json(src)
    (d / "gate.yaml").write_text(textwrap.dedent(f"""\
        block: blk
        spec: spec.yaml
        runs:
          - cmd: "{{py}} -c \\"import pandas as pd; pd.read_json('{src}').to_csv('{csv}', index=False)\\""
            results: ["{csv}"]
        """))
    nm = tmp / "NOT_MET.md"
    lines = ["| block | row | brief figure | limit | measured | reason |", "|---|---|---|---|---|---|"]
    lines += [f"| blk | {r} | ≥ 300 mV | ≥ 300 mV | x | y |" for r in (listed or [])]
    nm.write_text("\n".join(lines) + "\n")
    return d / "gate.yaml", nm


def _check(tmp, gate, nm):
    out = []
    rc = G.check([gate], nm, tmp / "out", workers=1, log=out.append)
    return rc, "\n".join(out)


def test_gate_passes_a_good_block_and_prints_brief_limit_measured(tmp_path):
    rc, text = _check(tmp_path, *_block(tmp_path, 0.40))
    assert rc == 0, text
    row = next(ln for ln in text.splitlines() if ln.startswith("| blk | hold"))
    # brief figure, limit, measured worst (fs), covered conditions, verdict
    for s in ("≥ 300 mV", "≥ 300.0 mV", "400.0 mV", "fs 125 C 1.08 V", "tt 27 C 1.2 V; fs 125 C 1.08 V", "PASS"):
        assert s in row, (s, row)


def test_gate_fails_on_an_unlisted_fail(tmp_path):
    rc, text = _check(tmp_path, *_block(tmp_path, 0.25))
    assert rc == 1 and "blk hold: FAIL and not in NOT_MET.md" in text


def test_listed_fail_passes_and_listed_pass_is_stale(tmp_path):
    rc, text = _check(tmp_path, *_block(tmp_path, 0.25, listed=["hold"]))
    assert rc == 0 and "FAIL (NOT_MET)" in text, text
    rc, text = _check(tmp_path, *_block(tmp_path, 0.40, listed=["hold"]))
    assert rc == 1 and "now passes (stale list)" in text
    rc, text = _check(tmp_path, *_block(tmp_path, 0.40, listed=["no_such_row"]))
    assert rc == 1 and "which no gate evaluates" in text


def test_row_beyond_the_gate_conditions_is_evaluated_on_them_and_unreached_row_fails(tmp_path):
    # the spec's range (every corner, -40..125 C) is wider than what the gate ran
    gate, nm = _block(tmp_path, 0.40, where="{set: corners, corner: [tt, ss, ff, sf, fs], temp: [-40, 27, 125]}")
    rc, text = _check(tmp_path, gate, nm)
    assert rc == 0 and "tt 27 C 1.2 V; fs 125 C 1.08 V" in text
    gate, nm = _block(tmp_path, 0.40, where="{corner: ss}")      # no gate condition reaches it
    rc, text = _check(tmp_path, gate, nm)
    assert rc == 1 and "NOT RUN" in text


def test_bad_gate_file_names_file_and_field(tmp_path):
    p = tmp_path / "gate.yaml"
    p.write_text("block: x\nspec: spec.yaml\nruns: [{cmd: true}]\n")
    with pytest.raises(G.GateError, match=r"gate.yaml: runs\[0\]"):
        G.load_gate(p)
    p.write_text("block: x\nspec: spec.yaml\nrun: []\n")
    with pytest.raises(G.GateError, match="gate.yaml: run: unknown key"):
        G.load_gate(p)
    (tmp_path / "NOT_MET.md").write_text("| block | spec | x |\n|---|---|---|\n")
    with pytest.raises(G.GateError, match="NOT_MET.md:1: table header"):
        G.read_not_met(tmp_path / "NOT_MET.md")


def test_release_refuses_while_not_met_holds_a_row(tmp_path):
    nm = tmp_path / "NOT_MET.md"
    nm.write_text("| block | row | brief figure | limit | measured | reason |\n|---|---|---|---|---|---|\n"
                  "| sram6t | wnm | x | y | z | w |\n")
    assert G.not_met_count(nm) == 1
    r = subprocess.run(["make", "-s", "release", f"NOT_MET={nm}"], cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"), stdin=subprocess.DEVNULL, timeout=120)
    assert r.returncode != 0 and "release refused" in r.stdout and "holds 1 row" in r.stdout


def test_skipped_test_fails_the_run(tmp_path):
    """conftest.py: a skip is a failure (brief: nothing may be skipped)."""
    (tmp_path / "conftest.py").write_text((ROOT / "tests/conftest.py").read_text())
    (tmp_path / "test_s.py").write_text("import pytest\n\ndef test_ok():\n    pass\n\n"
                                        "@pytest.mark.skip(reason='planted')\ndef test_skip():\n    pass\n")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert r.returncode == 1 and "SKIPPED = FAILED" in r.stdout and "planted" in r.stdout


def test_missing_kit_fails_the_run_instead_of_skipping(tmp_path):
    """conftest.py: a missing tool or kit ends the run as a failure naming it (no test skips itself)."""
    (tmp_path / "conftest.py").write_text((ROOT / "tests/conftest.py").read_text())
    (tmp_path / "test_s.py").write_text("def test_ok():\n    pass\n")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert r.returncode == 4 and "nokit/ihp-sg13g2" in r.stdout + r.stderr, r.stdout + r.stderr


def test_characterize_exits_nonzero_when_a_spec_row_fails(tmp_path):
    """The pull-up-4x cell at sf 125 C 1.08 V does not write: tran_write_margin FAILs, the
    CLI exits 1, and results.csv and the datasheet are written first."""
    plan = tmp_path / "p.yaml"
    plan.write_text("name: p\nbenches: [tran_write]\n"
                    "sets:\n  - {name: corners, corners: [sf], temperatures: [125], vdd: [1.08]}\n")
    out = tmp_path / "o"
    rc = main(["characterize", "--schematic", str(ROOT / "tests/cases/sram6t_pu4x.sch"), "--plan", str(plan),
               "--out", str(out), "--spec", str(ROOT / "cells/sram6t/spec.yaml"), "--quiet", "--workers", "1"])
    assert rc == 1
    assert (out / "results.csv").exists() and "tran_write_margin" in (out / "datasheet.md").read_text()
    assert G.spec_failures([out / "results.csv"], ROOT / "cells/sram6t/spec.yaml") == ["tran_write_margin"]


# ------------------------------------------------------------ the real gate
@pytest.fixture(scope="module")
def gate_run():
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([str(Path(sys.executable).with_name("bitcellmargins")), "check", "--workers", "2"],
                       cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    REPORT.write_text(r.stdout + ("\n" + r.stderr if r.stderr.strip() else ""))
    return r


def test_spec_gate(gate_run):
    """Every block's spec rows at tt and the two extreme conditions (report: build/gate/report.md)."""
    print(gate_run.stdout)
    assert gate_run.returncode == 0, gate_run.stdout[-3000:] + gate_run.stderr[-2000:]
    for block in ("sram6t", "array16x16"):
        assert f"| {block} |" in gate_run.stdout
    for cond in ("tt 27 C 1.2 V", "sf -40 C 1.08 V", "fs 125 C 1.08 V"):
        assert cond in gate_run.stdout


def test_rsnm_and_vcell_rm_rank_correlate_in_every_mc_set_of_the_gate(gate_run):
    """Berkeley seed Fig 7b, on every MC set of the gate's run (fs 125 C 1.08 V)."""
    df = pd.read_csv(ROOT / "build/gate/sram6t/cell/results.csv")
    sets = rank_by_set(df)
    assert sets, "the gate ran no MC set with both benches"
    for k, n, rho, p in sets:
        assert n >= 40 and rho > 0.5 and p < 0.01, (k, n, rho, p)
