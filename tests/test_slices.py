"""Slices: mapping, proof before layout, CP-SAT place and route, layout checks, stacks,
the fixed list of faults on every slice (tests/faults/slices.py), and the build command's
handling of bad input."""
from __future__ import annotations

import json
import logging
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from faults import slices as F
from faults.networks import swap_select_and_data
from faults.slices import FaultRun
from session_cache import shared
from umpassadder import cores
from umpassadder.errors import CheckFailed, UserError
from umpassadder.logic.adder import adder
from umpassadder.slices.mapping import map_diagram
from umpassadder.slices.slice import SLICE_NAMES, Slice
from umpassadder.logic.bdd import build_adder_bdd
from umpassadder.logic.replace import replace_isomorphic

UMPA = [sys.executable, "-m", "umpassadder.cli"]
FAULT_CASES = [(s, f) for s in SLICE_NAMES for f in F.FAULTS]

log = logging.getLogger(__name__)


@pytest.fixture(scope="session")
def built(slice_build: tuple[Path, list]) -> tuple[Path, list]:
    """All seven slices built and checked once per test session (conftest)."""
    return slice_build


def test_from_bdd_styles_differ_and_prove() -> None:
    cells = {}
    for style in ("nmos", "tg", "hybrid"):
        s = Slice.from_bdd(adder(4), style=style, kind="csa")
        cells[style] = sorted(i.cell for i in s.netlist.instances)
        assert s.network is not None
    assert any(c.startswith("umpa_n") for c in cells["nmos"])
    assert not any(c.startswith("umpa_c") for c in cells["nmos"])
    assert not any(c.startswith("umpa_n") for c in cells["tg"])
    hyb = cells["hybrid"]
    assert any(c.startswith("umpa_n") for c in hyb) and any(c.startswith("umpa_c") for c in hyb)


def test_hybrid_rule_gives_reasons() -> None:
    s = Slice.from_name("csa4_hybrid")
    assert s.choices
    for c in s.choices:
        assert c.reason
        if c.var in ("C0", "C2"):          # late carries select: TG (select path critical)
            assert c.style == "tg"
    assert {c.style for c in s.choices} == {"nmos", "tg"}


@pytest.mark.parametrize("name", ["csa4_tg", "csa4_hybrid", "csa4_nmos"])
def test_select_inverter_choice(name: str) -> None:
    """TG nodes on a late carry (C0, C2) keep their select inverter inside (faster,
    measured); every other group shares one inverter unless inside is narrower (a tie
    shares), and the choices report says which and why (tests/test_cellplan.py has the
    rest)."""
    s = Slice.from_name(name)
    for c in s.choices:
        assert c.cell and "shared select inverter" in c.cell_reason, c
        if c.style == "tg" and c.var in ("C0", "C2"):
            assert c.cell == "c1" and "late carry" in c.cell_reason, c
        else:
            assert "late carry" not in c.cell_reason, c
    sb = [c for c in s.choices if c.cell in ("n1sb", "c1sb", "n1bsb", "pairsb")]
    assert sb, "no group shares an inverter"
    for c in sb:        # shared only where it is narrower
        m = re.search(r"shared select inverter (\d+) cols vs inverter inside (\d+) cols",
                      c.cell_reason)
        assert m and int(m.group(1)) <= int(m.group(2)), c.cell_reason
    if name == "csa4_nmos":             # NMOS late selects: the narrower choice stands
        assert any(c.var in ("C0", "C2") and c.cell in ("n1sb", "n1bsb") for c in s.choices)


def test_counterexample_stops_before_layout(tmp_path: Path) -> None:
    d = replace_isomorphic(build_adder_bdd(4, "msb-first"))
    m = map_diagram(d, "nmos", "csa4_nmos")
    s = Slice("csa4_nmos", m.netlist, swap_select_and_data(m.network))
    with pytest.raises(CheckFailed, match="COUNTEREXAMPLE"):
        s.prove()
    assert not list(tmp_path.iterdir())


def test_every_slice_passes_its_checks(built: tuple[Path, list]) -> None:
    out, results = built
    failed = [r.line() for r in results if not r.ok]
    assert not failed, "\n".join(failed)
    checks = {(r.check, r.item) for r in results}
    for name in SLICE_NAMES:
        for check in ("build", "magic-drc", "lvs", "klayout-kit", "relaxed-drc", "single-cut"):
            assert (check, name) in checks, (check, name)
    assert ("stack-lvs", "add8") in checks and ("stack-lvs", "mix12") in checks


def test_placement_saved_reloads_and_is_deterministic(built: tuple[Path, list]) -> None:
    out, _ = built
    name = "mirror4"
    first = json.loads((out / name / f"{name}.placement.json").read_text())
    s = Slice.from_name(name)
    pl = s.place()
    assert pl.width == first["width"]
    assert {k: list(v) for k, v in pl.cells.items()} == first["cells"]
    again = Slice.from_name(name)
    again.load_placement(out / name / f"{name}.placement.json")
    assert again.placement and again.placement.width == first["width"]


@pytest.fixture(scope="session")
def fault_runs(built: tuple[Path, list], tmp_path_factory: pytest.TempPathFactory,
               worker_id: str) -> dict[tuple[str, str], FaultRun]:
    """Every (slice, fault) of FAULT_CASES, once per test session (whichever xdist worker
    asks first; ``session_cache.shared``): the cases side by side in one thread pool, each
    in a folder of its own (<slice>/<fault>), each Magic, netgen or KLayout process
    holding a tool slot."""
    out, _ = built

    def compute(root: Path) -> dict[tuple[str, str], FaultRun]:
        t0 = time.perf_counter()
        with ThreadPoolExecutor(cores.jobs(tasks=len(FAULT_CASES))) as ex:
            runs = list(ex.map(lambda c: F.run_fault(c[0], c[1], out, root / c[0] / c[1]),
                               FAULT_CASES))
        log.info("slice faults: %d cases in %.1f s", len(runs), time.perf_counter() - t0)
        return {(r.slice, r.fault): r for r in runs}
    return shared(tmp_path_factory, worker_id, "slice_faults", compute, "slices")


@pytest.mark.slow
@pytest.mark.parametrize("name,fault", FAULT_CASES, ids=[f"{s}-{f}" for s, f in FAULT_CASES])
def test_slice_fault_caught(fault_runs: dict, built: tuple[Path, list], name: str, fault: str,
                            record_property) -> None:  # type: ignore[no-untyped-def]
    """C2 cut and no-contact fail LVS, one-cut matches with one more single cut
    (tests/faults/slices.py); the undamaged slice's own LVS matched (so a failure comes
    from the damage)."""
    run = fault_runs[(name, fault)]
    head = f"slice {name} {fault} ({run.what})"
    assert not run.error, f"{head}: {run.error}"
    own = [r for r in built[1] if (r.check, r.item) == ("lvs", name)]
    assert own and own[0].ok, f"{head}: the undamaged slice fails LVS itself"
    assert run.caught, f"{head}: NOT caught (must: {F.EXPECT[fault]}): {run.detail}"
    record_property("caught", f"{head}: {run.by} [{run.seconds:.1f} s]")


def test_unknown_names_are_user_errors() -> None:
    for bad in ("csa4_sideways", "foo", "mirror0", "csa99_tg"):
        with pytest.raises(UserError):
            Slice.from_name(bad)
    s = Slice.from_name("mirror4")
    with pytest.raises(UserError):
        s.place(solver="annealing")
    with pytest.raises(UserError):
        s.place(contacts=3)


@pytest.mark.parametrize("args", [["build", "csa4", "--style", "sideways"], ["build", "nosuch"],
                                  ["build", "mirror4", "--contacts", "3"],
                                  ["build", "mirror4", "--solver", "magic"]])
def test_build_bad_input_one_line_exit_2(args: list[str], tmp_path: Path) -> None:
    res = subprocess.run(UMPA + args + ["--out", str(tmp_path)], capture_output=True, text=True)
    assert res.returncode == 2
    assert len(res.stderr.strip().splitlines()) == 1 and "Traceback" not in res.stderr
    assert not list(tmp_path.iterdir())


def test_build_writes_everything(tmp_path: Path) -> None:
    res = subprocess.run(UMPA + ["build", "mirror4", "--out", str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    folder = tmp_path / "mirror4"
    for f in ("mirror4.mag", "mirror4.cdl", "mirror4.placement.json", "paths.tcl"):
        assert (folder / f).exists()
    assert "transistors" in res.stdout
    assert [p.name for p in tmp_path.iterdir()] == ["mirror4"]
