"""Test-session summary for CI: one row per check (test module): items, result, seconds;
the planted faults (damaged copies) with what caught them; and the closing line
``N passed, M failed``.

A test shows a caught fault with ``record_property("caught", "<fault>: <how>")``, and a
table the run must print with ``record_property("table", text)`` (xdist workers' own
output is not shown, their properties are).

``slice_build``: the seven slices built from source and checked (``check_slices``) once
per test session, shared by every xdist worker through a lock in the session's base
temporary folder; nothing is kept between sessions.
"""
from __future__ import annotations

import json
import time
from collections import defaultdict
from dataclasses import asdict
from pathlib import Path

import pytest
from filelock import FileLock

_ROWS: dict[str, dict[str, float]] = defaultdict(lambda: {"items": 0, "failed": 0, "seconds": 0.0})
_CAUGHT: list[str] = []
_TABLES: list[str] = []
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
            elif key == "table":
                _TABLES.append(str(value))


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
    for table in _TABLES:
        tr.write_line("")
        for line in table.splitlines():
            tr.write_line(line)
    stats = tr.stats
    passed = len(stats.get("passed", []))
    failed = len(stats.get("failed", [])) + len(stats.get("error", []))
    tr.write_line("")
    tr.write_line(f"wall time {time.time() - _START:.0f} s")
    tr.write_line(f"{passed} passed, {failed} failed")


@pytest.fixture(scope="session")
def slice_build(tmp_path_factory: pytest.TempPathFactory, worker_id: str
                ) -> tuple[Path, list]:
    """(folder holding <slice>/<slice>.mag for all seven slices, their check results)."""
    from umpassadder.slices.slice import SLICE_NAMES
    from umpassadder.verify.result import CheckResult
    from umpassadder.verify.slices_check import check_slices
    root = tmp_path_factory.getbasetemp()
    if worker_id != "master":
        root = root.parent               # shared by the workers of this session only
    out, done = root / "shared_slices", root / "shared_slices.json"
    with FileLock(str(root / "shared_slices.lock")):
        if not done.exists():
            results = check_slices(list(SLICE_NAMES), out)
            done.write_text(json.dumps([asdict(r) for r in results]))
    return out, [CheckResult(**r) for r in json.loads(done.read_text())]
