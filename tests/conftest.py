"""Suite-wide rule of the brief: nothing is skipped.  A skipped test (skip,
skipif, importorskip, xfail) fails the run: the summary names each one and the
exit status is set to 1 even when every other test passed."""
import pytest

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
