"""Test-session summary for CI: one row per check (test module): items, result, seconds
(summed test durations) and CPU seconds (the worker's own and its finished child
processes' user + system time, fixtures included); the planted faults (damaged copies)
with what caught them; and the closing line ``N passed, M failed``.  ``--costs FILE``
also writes the rows as JSON (docs/ci.md is written from such runs).

Tool slots (``umpassadder.cores``): the controller gives every xdist worker one slot
folder, so that the tool processes of the whole session (every worker and every pool a
worker starts) are at most ``UMPA_SLOTS`` (default: the cores) at once.  Both variables
may be set from outside to share one budget between several sessions.

A test shows a caught fault with ``record_property("caught", "<fault>: <how>")``, and a
table the run must print with ``record_property("table", text)`` (xdist workers' own
output is not shown, their properties are).

Shared steps (tests/session_cache.py: once per session, whichever xdist worker asks
first, under a lock in the session's base temporary folder; nothing kept between
sessions): ``slice_build`` (the seven slices built and checked, ``check_slices``),
``cells_run`` (``check cells`` on every cell at tt and ss), ``cell_faults`` (the leaf-cell
faults (a)-(g) of tests/faults/cells.py), ``slice_faults`` (tests/test_slices.py: the
fixed list of tests/faults/slices.py on the seven slices), ``cell_liberty`` (the cells'
Liberty characterisation).  START_ORDER is the order xdist starts the modules in.  docs/ci.md
says what each costs and why.
"""
from __future__ import annotations

import json
import os
import shutil
import tempfile
import time
from collections import defaultdict
from pathlib import Path

import pytest

from umpassadder import cores

from session_cache import costs, cpu_seconds, session_root, shared

_ROWS: dict[str, dict[str, float]] = defaultdict(
    lambda: {"items": 0, "failed": 0, "seconds": 0.0, "cpu_s": 0.0})
_CAUGHT: list[str] = []
_TABLES: list[str] = []
_START = time.time()
_CPU_LAST: list[float] = []
_OWN_SLOTS: list[str] = []


def pytest_addoption(parser: pytest.Parser) -> None:
    parser.addoption("--costs", default=None, metavar="FILE",
                     help="write each test module's items, seconds and CPU seconds as JSON")


def pytest_configure(config: pytest.Config) -> None:
    """The controller (or a run without xdist) switches the tool slots on; xdist workers
    inherit its environment."""
    if os.environ.get("PYTEST_XDIST_WORKER"):
        return
    if not os.environ.get(cores.ENV_SLOTS_DIR):
        folder = tempfile.mkdtemp(prefix="umpa_slots_")
        _OWN_SLOTS.append(folder)
        os.environ[cores.ENV_SLOTS_DIR] = folder
    os.environ.setdefault(cores.ENV_SLOTS, str(cores.cores()))


def pytest_unconfigure(config: pytest.Config) -> None:
    for folder in _OWN_SLOTS:
        shutil.rmtree(folder, ignore_errors=True)


def pytest_collection_finish(session: pytest.Session) -> None:
    _CPU_LAST[:] = [cpu_seconds()]


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item: pytest.Item, call: pytest.CallInfo[None]):  # type: ignore[no-untyped-def]
    """Each report carries the CPU time spent since the previous one (``umpa_cpu_s``):
    setup, call and teardown of one test, module fixtures in their first test's setup."""
    outcome = yield
    report = outcome.get_result()
    now = cpu_seconds()
    last = _CPU_LAST[0] if _CPU_LAST else now
    _CPU_LAST[:] = [now]
    report.umpa_cpu_s = round(now - last, 3)


def pytest_runtest_logreport(report: pytest.TestReport) -> None:
    module = report.nodeid.split("::")[0].rsplit("/", 1)[-1].removesuffix(".py")
    check = module.removeprefix("test_")
    row = _ROWS[check]
    row["seconds"] += report.duration
    row["cpu_s"] += float(getattr(report, "umpa_cpu_s", 0.0))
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
    tr.write_line(f"{'check':<28}{'items':>7}  {'result':<7}{'seconds':>9}{'CPU-s':>9}")
    for check in sorted(_ROWS):
        row = _ROWS[check]
        res = "FAIL" if row["failed"] else "PASS"
        tr.write_line(f"{check:<28}{int(row['items']):>7}  {res:<7}{row['seconds']:>9.1f}"
                      f"{row['cpu_s']:>9.0f}")
    steps = costs(session_root(tr.config._tmp_path_factory, "master"))
    if steps:
        tr.write_line("shared steps (computed once, in the module named; CPU-s included in "
                      "its row):")
        for name, c in steps.items():
            tr.write_line(f"  {name:<26}{c['module']:>18}{float(c['cpu_s']):>9.0f}")
    out = tr.config.getoption("--costs")
    if out:
        Path(out).write_text(json.dumps({"modules": {k: dict(v) for k, v in sorted(_ROWS.items())},
                                         "shared": steps}, indent=1) + "\n")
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


# Modules in the order xdist should start them (make test runs --dist loadfile
# --no-loadscope-reorder: xdist's own order is by the number of tests, which put the
# one-test regeneration modules last): the costliest first, and a module computing a
# shared step before the modules that read it, so that the run does not end on one long
# module (costs: docs/ci.md).  Modules not named here follow in collection order.
START_ORDER = (
    "test_liberty_regen.py", "test_adder32.py", "test_macro32.py", "test_macro.py",
    "test_macro_sim.py",
    "test_check_cells.py", "test_slices.py",
    "test_liberty_resim.py",
    "test_sim_all.py", "test_slice_liberty_regen.py", "test_slice_liberty.py", "test_block.py",
    "test_synth.py", "test_bad_input.py", "test_api.py", "test_sim_slices.py",
    "test_cellsim.py", "test_flop.py", "test_liberty.py", "test_klayout_checks.py",
    "test_datasheets.py", "test_views_lef_verilog.py", "test_libtree.py", "test_bench.py",
    "test_lvs_damage.py", "test_portorder.py",
)


def pytest_collection_modifyitems(session: pytest.Session, config: pytest.Config,
                                  items: list[pytest.Item]) -> None:
    """Items of the modules in START_ORDER first, in that order (stable otherwise)."""
    rank = {name: k for k, name in enumerate(START_ORDER)}
    items.sort(key=lambda it: rank.get(Path(str(it.fspath)).name, len(rank)))


def _module(request: pytest.FixtureRequest) -> str:
    """The test module whose test asked for a session fixture (for the cost summary)."""
    item = getattr(request, "_pyfuncitem", None) or request.node
    return Path(str(item.fspath)).stem.removeprefix("test_")


@pytest.fixture(scope="session")
def slice_build(tmp_path_factory: pytest.TempPathFactory, worker_id: str,
                request: pytest.FixtureRequest) -> tuple[Path, list]:
    """(folder holding <slice>/<slice>.mag for all seven slices, their check results)."""
    from umpassadder.slices.slice import SLICE_NAMES
    from umpassadder.verify.slices_check import check_slices

    def compute(out: Path) -> list:
        return check_slices(list(SLICE_NAMES), out)
    results = shared(tmp_path_factory, worker_id, "shared_slices", compute, _module(request))
    return session_root(tmp_path_factory, worker_id) / "shared_slices", results


CELL_CORNERS = ["tt", "ss"]


@pytest.fixture(scope="session")
def macro_build(tmp_path_factory: pytest.TempPathFactory, worker_id: str,
                request: pytest.FixtureRequest) -> Path:
    """csa8_hybrid built once per session (``Macro``: design, flat proof, the slices'
    CP-SAT placements, the top cell and its CDL): the folder holding csa8_hybrid.mag."""
    from tool_required import require_tools
    from umpassadder.macros.macro import Macro
    require_tools("magic")

    def compute(out: Path) -> Path:
        m = Macro.from_name(MACRO)
        m.place()
        return m.write(out / MACRO).parent
    return shared(tmp_path_factory, worker_id, "shared_macro", compute, _module(request))


MACRO = "csa8_hybrid"     # the macro CI builds and signs off (the other styles: make run)


@pytest.fixture(scope="session")
def cells_run(tmp_path_factory: pytest.TempPathFactory, worker_id: str,
              request: pytest.FixtureRequest):  # type: ignore[no-untyped-def]
    """``check cells`` on every cell at tt and ss, once per session (cells_check.run_cells:
    the static checks between tap cells, the abutment and merge arrays, the kit XOR and
    one simulation per cell and corner), with its reports written under
    <folder>/reports.  test_check_cells, test_cellsim, test_flop, test_klayout_checks and
    test_datasheets all read it: each of those checks ran once."""
    from tool_required import require_tools
    from umpassadder.cells import library
    from umpassadder.verify import cells_check, cells_report
    require_tools("magic", "netgen", "ngspice", "klayout")

    def compute(folder: Path):  # type: ignore[no-untyped-def]
        run = cells_check.run_cells(list(library.CELL_NAMES), CELL_CORNERS, folder / "work")
        cells_report.write_reports(run, folder / "reports", "test")
        return run
    return shared(tmp_path_factory, worker_id, "cells_run", compute, _module(request))


@pytest.fixture(scope="session")
def cell_faults(tmp_path_factory: pytest.TempPathFactory, worker_id: str,
                request: pytest.FixtureRequest) -> dict:
    """The leaf-cell faults (a)-(g) of tests/faults/cells.py, once per session
    (``run_all``: one process per fault, one ngspice thread each, work folders under
    the session's <folder>/fault_<key>): fault key ("a" ... "g") -> its CheckResult, in
    FAULTS order.  (a)-(e) are checked in test_check_cells, the flop's (f), (g) in
    test_flop."""
    from tool_required import require_tools
    from faults import cells as cell_damage
    require_tools("magic", "netgen", "ngspice", "klayout")

    def compute(folder: Path) -> dict:
        results = cell_damage.run_all(folder)
        return {f.key: r for f, r in zip(cell_damage.FAULTS, results)}
    return shared(tmp_path_factory, worker_id, "cell_faults", compute, _module(request))


@pytest.fixture(scope="session")
def cell_liberty(tmp_path_factory: pytest.TempPathFactory, worker_id: str,
                 request: pytest.FixtureRequest) -> tuple[list[Path], dict]:
    """``umpassadder liberty``'s characterisation of every cell at tt and ss
    (liberty_cmd.generate), once per session: (the library files it wrote, the
    characterisations read back through a spy on liberty.characterise_all: corner ->
    cells, the flop's RawCell carrying its FlopChar).  test_liberty_regen compares the
    files with the committed ones, test_flop reads the flop's tables."""
    from tool_required import require_tools
    from umpassadder.commands.liberty_cmd import generate
    from umpassadder.views import liberty as lib
    require_tools("magic", "ngspice", "setarch")

    def compute(folder: Path) -> tuple[list[Path], dict]:
        got: dict = {}
        real = lib.characterise_all

        def spy(*a, **kw):  # type: ignore[no-untyped-def]
            got.update(real(*a, **kw))
            return got
        with pytest.MonkeyPatch.context() as mp:
            mp.setattr(lib, "characterise_all", spy)
            paths = generate(lib.CORNERS, folder / "out", folder / "work")
        return paths, got
    return shared(tmp_path_factory, worker_id, "cell_liberty", compute, _module(request))
