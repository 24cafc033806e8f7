"""The shared steps of a test session (tests/session_cache.py): computed once whichever
worker asks, by one process at a time, read back by the others; a step that fails is
not stored; its CPU cost is recorded with the module that ran it."""
from __future__ import annotations

import multiprocessing as mp
import time
from pathlib import Path

import pytest

import session_cache as sc


class _Factory:
    """Stands in for pytest's TempPathFactory: one session base folder."""

    def __init__(self, base: Path) -> None:
        self.base = base

    def getbasetemp(self) -> Path:
        return self.base


def _compute(folder: Path) -> dict[str, float]:
    folder.mkdir(parents=True)                    # fails if a second process computes too
    (folder / "ran").write_text("once")
    time.sleep(0.5)
    return {"value": 42.0}


def _worker(base: str, q) -> None:  # type: ignore[no-untyped-def]
    fac = _Factory(Path(base) / "popen-gw1")     # a worker's own base under the session's
    q.put(sc.shared(fac, "gw1", "step", _compute, "mod"))  # type: ignore[arg-type]


@pytest.fixture(autouse=True)
def _own_session(monkeypatch: pytest.MonkeyPatch) -> None:
    """These tests make their own sessions: a UMPA_TEST_SHARED of the real one stays out."""
    monkeypatch.delenv(sc.ENV_SHARED, raising=False)


def test_computed_once_across_processes(tmp_path: Path) -> None:
    ctx = mp.get_context("fork")
    q = ctx.Queue()
    procs = [ctx.Process(target=_worker, args=(str(tmp_path), q)) for _ in range(3)]
    for p in procs:
        p.start()
    got = [q.get(timeout=60) for _ in procs]
    for p in procs:
        p.join()
        assert p.exitcode == 0
    assert got == [{"value": 42.0}] * 3
    assert (tmp_path / "step" / "ran").read_text() == "once"
    cost = sc.costs(tmp_path)["step"]
    assert cost["module"] == "mod" and float(cost["cpu_s"]) >= 0


def test_a_failed_step_is_not_stored(tmp_path: Path) -> None:
    fac = _Factory(tmp_path)
    calls = []

    def broken(folder: Path) -> int:
        calls.append(folder)
        raise RuntimeError("tool missing")
    for _ in range(2):
        with pytest.raises(RuntimeError):
            sc.shared(fac, "master", "bad", broken)  # type: ignore[arg-type]
    assert len(calls) == 2 and not (tmp_path / "bad.pickle").exists()
    assert sc.shared(fac, "master", "bad", lambda f: 7) == 7  # type: ignore[arg-type]
    assert sc.shared(fac, "master", "bad", broken) == 7       # type: ignore[arg-type]


def test_steps_in_a_given_folder(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    """UMPA_TEST_SHARED: a second session (another base folder) finds the step there."""
    monkeypatch.setenv(sc.ENV_SHARED, str(tmp_path / "shared"))
    first = sc.shared(_Factory(tmp_path / "s1"), "master", "step", lambda f: 1)  # type: ignore[arg-type]
    again = sc.shared(_Factory(tmp_path / "s2"), "gw0", "step", lambda f: 2)     # type: ignore[arg-type]
    assert (first, again) == (1, 1) and (tmp_path / "shared" / "step.pickle").exists()



def _not_found(order: tuple[str, ...], folder: Path) -> list[str]:
    return [name for name in order if not (folder / name).is_file()]


def test_start_order_names_real_modules(tmp_path: Path) -> None:
    """conftest.START_ORDER (the order xdist starts modules in) names only modules that
    exist: a renamed module would silently fall to the end of the run.  Planted: a
    folder holding all but one of them."""
    import conftest
    here = Path(__file__).parent
    assert _not_found(conftest.START_ORDER, here) == []
    for name in conftest.START_ORDER[1:]:
        (tmp_path / name).write_text("")
    assert _not_found(conftest.START_ORDER, tmp_path) == [conftest.START_ORDER[0]]
