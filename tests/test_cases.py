"""Bad input and faults (issue 14): every folder of tests/cases/ is one case.

case.yaml: ``args`` (the CLI's argv; {case} = a copy of the case folder,
{out} = an --out folder holding a finished run, {root} = the repository,
{bin_ngspice_only} / {bin_empty} = PATH folders without xschem / without
ngspice), ``exit`` (2: bad input, 1: the run failed), ``match`` (regexes the
message must contain: the file and the field), optional ``env``, ``setup``,
``fault`` (lock: another process holds --out; enospc: every file write fails
with "no space left") and ``out: fresh`` (a case whose run legitimately
writes a new results.csv: only the finished rows of the template are compared),
``file_match`` / ``file_absent`` ({file: regex} that a written file must / must not contain).

Each case asserts the exit code, the one-line message naming the file/field,
no traceback, and that the finished results (results.csv and every rows.json)
are byte-identical before and after.
"""
import errno
import fcntl
import os
import re
import shutil
from pathlib import Path

import pytest
import yaml

from bitcellmargins.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted(p for p in (ROOT / "tests/cases").iterdir() if (p / "case.yaml").is_file())
GOODCELL = ROOT / "tests/cases/cell_floating_gate/cell.spice"


@pytest.fixture(scope="module")
def template(tmp_path_factory):
    """A finished run (hold butterfly, tt nominal) of the cases' good cell."""
    d = tmp_path_factory.mktemp("template")
    out = d / "out"
    out.mkdir()
    (out / "plan.yaml").write_text((ROOT / "tests/cases/cell_floating_gate/plan.yaml").read_text())
    (out / "cell.spice").write_text(GOODCELL.read_text().replace("XMPDL Q nfl", "XMPDL Q QB"))
    rc = main(["characterize", "--out", str(out), "--quiet", "--no-datasheet", "--workers", "1",
               "--plan", str(out / "plan.yaml"), "--cell-netlist", str(out / "cell.spice")])
    assert rc == 0 and (out / "results.csv").stat().st_size > 100
    bins = d / "bin_ngspice_only"
    bins.mkdir()
    os.symlink(shutil.which("ngspice"), bins / "ngspice")
    (d / "bin_empty").mkdir()
    return d


def _finished(out):
    return {p.relative_to(out): p.read_bytes() for p in [out / "results.csv", *out.glob("runs/*/jobs/*/rows.json")]
            if p.exists()}


def _setup(kind, case, out):
    if kind == "copy_cell_sch_with_bad_symbol":
        text = (ROOT / "cells/sram6t/sram6t.sch").read_text()
        (case / "cell.sch").write_text(text.replace("sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/no_such_device.sym"))
    elif kind == "truncate_results":
        text = (out / "results.csv").read_text()
        (case / "results.csv").write_text(text[: len(text) - len(text.splitlines()[-1]) // 2 - 1])


@pytest.mark.parametrize("case", CASES, ids=[c.name for c in CASES])
def test_case(case, template, tmp_path, monkeypatch, capsys):
    spec = yaml.safe_load((case / "case.yaml").read_text())
    work = tmp_path / "case"
    shutil.copytree(case, work)
    out = tmp_path / "out"
    shutil.copytree(template / "out", out)
    before = _finished(out)
    _setup(spec.get("setup"), work, out)
    fill = dict(case=str(work), out=str(out), root=str(ROOT), bin_ngspice_only=str(template / "bin_ngspice_only"),
                bin_empty=str(template / "bin_empty"))
    for k, v in (spec.get("env") or {}).items():
        monkeypatch.setenv(k, v.format(**fill))
    args = [a.format(**fill) for a in spec["args"]]
    holder = None
    if spec.get("fault") == "lock":
        holder = os.open(out / ".bitcellmargins.lock", os.O_RDWR | os.O_CREAT)
        fcntl.flock(holder, fcntl.LOCK_EX)
        os.pwrite(holder, b"4242\n", 0)
    elif spec.get("fault") == "enospc":
        def full(fd):
            raise OSError(errno.ENOSPC, "No space left on device")
        monkeypatch.setattr("bitcellmargins.runsafe.os.fsync", full)
    try:
        rc = main(args)
    finally:
        if holder is not None:
            os.close(holder)
    cap = capsys.readouterr()
    msg = cap.err + cap.out
    assert rc == spec["exit"], msg
    assert "Traceback" not in msg
    for pat in spec["match"]:
        assert any(re.search(pat, ln) for ln in msg.splitlines()), (pat, msg)
    for f, pat in (spec.get("file_match") or {}).items():
        assert re.search(pat, Path(f.format(**fill)).read_text()), (f, pat)
    for f, pat in (spec.get("file_absent") or {}).items():
        assert not re.search(pat, Path(f.format(**fill)).read_text()), (f, pat)
    after = _finished(out)
    if spec.get("out") == "fresh":
        assert all(after.get(k) == v for k, v in before.items() if k.name == "rows.json")
    else:
        assert after == before, "finished results changed"
    assert not list(out.glob("**/*.tmp")), "a temporary file was left behind"


def test_there_are_enough_cases():
    assert len(CASES) >= 40
