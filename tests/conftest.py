"""Suite-wide rule of the brief: nothing is skipped.  A skipped test (skip,
skipif, importorskip, xfail) fails the run: the summary names each one and the
exit status is set to 1 even when every other test passed.

The tools and the kit the tests use are checked once at the start: a missing one
ends the run as a failure naming it (tests never skip themselves when a tool is
absent: the suite's figures need all of them)."""
import os
import shutil
from pathlib import Path

import pytest

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TOOLS = ("ngspice", "xschem", "iverilog", "verilator", "openroad", "sta", "klayout")


def missing_requirements():
    """What the suite needs and this machine lacks (the README's first command installs the rest)."""
    miss = [f"{KIT} (the IHP SG13G2 kit, PDK_ROOT)"] if not KIT.is_dir() else []
    miss += [f"{t} on PATH" for t in TOOLS if shutil.which(t) is None]
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(py).exists():
        miss.append(f"{py} (PYTHON_EXE, a Python with klayout.db)")
    return miss


def pytest_sessionstart(session):
    miss = missing_requirements()
    if miss:
        pytest.exit("the test suite needs: " + "; ".join(miss), returncode=pytest.ExitCode.USAGE_ERROR)

_SKIPPED = []


def pytest_runtest_logreport(report):
    if report.skipped:
        where = report.location[2] if report.location else report.nodeid
        why = report.longrepr[2] if isinstance(report.longrepr, tuple) else str(report.longrepr)
        _SKIPPED.append(f"{report.nodeid}: {why}" if why else report.nodeid or where)


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if _SKIPPED:
        terminalreporter.section("skipped tests fail the run (brief: nothing may be skipped)", red=True)
        for s in _SKIPPED:
            terminalreporter.line(f"SKIPPED = FAILED: {s}", red=True)


def pytest_sessionfinish(session, exitstatus):
    if _SKIPPED and session.exitstatus == pytest.ExitCode.OK:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
