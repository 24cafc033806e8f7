"""Test-session summary for CI: one row per check (test module): items, result, seconds;
the planted faults (damaged copies) with what caught them; and the closing line
``N passed, M failed``.

A test shows a caught fault with ``record_property("caught", "<fault>: <how>")``.
"""
from __future__ import annotations

import time
from collections import defaultdict

import pytest

_ROWS: dict[str, dict[str, float]] = defaultdict(lambda: {"items": 0, "failed": 0, "seconds": 0.0})
_CAUGHT: list[str] = []
_START = time.time()


def pytest_runtest_logreport(report: pytest.TestReport) -> None:
    module = report.nodeid.split("::")[0].rsplit("/", 1)[-1].removesuffix(".py")
    check = module.removeprefix("test_")
    row = _ROWS[check]
    row["seconds"] += report.duration
    if report.when == "call" or (report.when == "setup" and report.outcome != "passed"):
        row["items"] += 1
        if report.outcome == "failed":
            row["failed"] += 1
    if report.when == "call":
        for key, value in report.user_properties:
            if key == "caught":
                _CAUGHT.append(str(value))


def pytest_terminal_summary(terminalreporter, exitstatus: int) -> None:  # type: ignore[no-untyped-def]
    tr = terminalreporter
    if not _ROWS:
        return
    tr.section("umpassadder checks")
    tr.write_line(f"{'check':<28}{'items':>7}  {'result':<7}{'seconds':>9}")
    for check in sorted(_ROWS):
        row = _ROWS[check]
        res = "FAIL" if row["failed"] else "PASS"
        tr.write_line(f"{check:<28}{int(row['items']):>7}  {res:<7}{row['seconds']:>9.1f}")
    if _CAUGHT:
        tr.write_line("")
        tr.write_line("damaged copies, each caught by the check named:")
        for line in sorted(set(_CAUGHT)):
            tr.write_line(f"  {line}")
    stats = tr.stats
    passed = len(stats.get("passed", []))
    failed = len(stats.get("failed", [])) + len(stats.get("error", []))
    tr.write_line("")
    tr.write_line(f"wall time {time.time() - _START:.0f} s")
    tr.write_line(f"{passed} passed, {failed} failed")
