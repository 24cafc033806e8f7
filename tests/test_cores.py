"""Pool sizes and the shared tool slots (umpassadder.cores): several processes given the
same slot folder run at most UMPA_SLOTS tool processes at once; a forked pool worker
does not keep its parent's slot; a thread holding a slot never waits for another; the
test session itself runs with the slots switched on (tests/conftest.py)."""
from __future__ import annotations

import json
import multiprocessing as mp
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from umpassadder import cores

# a process that holds one slot for HOLD_S and writes its start and end times
HOLDER = """
import json, sys, time
from umpassadder import cores
with cores.slot():
    t0 = time.monotonic()
    time.sleep(float(sys.argv[2]))
    t1 = time.monotonic()
open(sys.argv[1], "w").write(json.dumps([t0, t1]))
"""
HOLD_S = 0.6


def _env(folder: Path, slots: int) -> dict[str, str]:
    return {**os.environ, cores.ENV_SLOTS_DIR: str(folder), cores.ENV_SLOTS: str(slots)}


def _most_at_once(spans: list[tuple[float, float]]) -> int:
    events = sorted([(t0, 1) for t0, _ in spans] + [(t1, -1) for _, t1 in spans])
    now = most = 0
    for _, step in events:
        now += step
        most = max(most, now)
    return most


def _holders(tmp_path: Path, slots: int, n: int) -> int:
    env = _env(tmp_path / "slots", slots)
    outs = [tmp_path / f"span{i}.json" for i in range(n)]
    procs = [subprocess.Popen([sys.executable, "-c", HOLDER, str(o), str(HOLD_S)], env=env)
             for o in outs]
    for p in procs:
        assert p.wait(timeout=120) == 0
    return _most_at_once([tuple(json.loads(o.read_text())) for o in outs])


def test_slots_bound_processes_together(tmp_path: Path) -> None:
    """Five processes, two slots: never more than two hold one at once, and the slots
    are used (two at once at some moment)."""
    assert _holders(tmp_path, 2, 5) == 2


def test_planted_more_slots_than_processes_run_together(tmp_path: Path) -> None:
    """The measurement above can fail: with as many slots as processes, all five hold
    one at the same time (the bound of 2 would be broken)."""
    assert _holders(tmp_path, 5, 5) > 2


def _child_holds(folder: str, q) -> None:  # type: ignore[no-untyped-def]
    os.environ[cores.ENV_SLOTS_DIR] = folder
    os.environ[cores.ENV_SLOTS] = "1"
    q.put(cores.held())


def test_forked_worker_drops_the_parents_slot(tmp_path: Path, monkeypatch: pytest.MonkeyPatch
                                              ) -> None:
    """A pool worker forked while its parent holds the only slot must neither count it as
    its own nor keep it locked after the parent lets go."""
    folder = tmp_path / "slots"
    monkeypatch.setenv(cores.ENV_SLOTS_DIR, str(folder))
    monkeypatch.setenv(cores.ENV_SLOTS, "1")
    ctx = mp.get_context("fork")
    q = ctx.Queue()
    s = cores.acquire()
    assert s.count == 1 and cores.held() == 1
    child = ctx.Process(target=time.sleep, args=(3,))
    child.start()
    probe = ctx.Process(target=_child_holds, args=(str(folder), q))
    probe.start()
    assert q.get(timeout=30) == 0
    probe.join()
    s.release()
    t0 = time.monotonic()
    again = cores.acquire()              # the sleeping child must not hold the slot
    assert again.count == 1 and time.monotonic() - t0 < 1.5
    again.release()
    child.join()


def test_a_thread_holding_a_slot_does_not_wait(tmp_path: Path,
                                               monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv(cores.ENV_SLOTS_DIR, str(tmp_path / "slots"))
    monkeypatch.setenv(cores.ENV_SLOTS, "1")
    first = cores.acquire()
    t0 = time.monotonic()
    second = cores.acquire()             # no slot is free: runs without one at once
    assert second.count == 0 and time.monotonic() - t0 < 0.5
    second.release()
    first.release()
    assert cores.held() == 0


def test_slot_threads_and_off(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv(cores.ENV_SLOTS_DIR, str(tmp_path / "slots"))
    monkeypatch.setenv(cores.ENV_SLOTS, "3")
    with cores.slot(8) as n:
        assert n == 3                    # as many threads as free slots
    monkeypatch.delenv(cores.ENV_SLOTS_DIR)
    with cores.slot(8) as n:
        assert n == 8 and cores.held() == 0      # slots off: nothing locked


def test_jobs(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv(cores.ENV_JOBS, raising=False)
    assert cores.jobs() == cores.cores() and cores.jobs(3) == 3
    assert cores.jobs(None, tasks=1) == 1
    monkeypatch.setenv(cores.ENV_JOBS, "2")
    assert cores.jobs() == 2 and cores.jobs(5) == 5
    monkeypatch.setenv(cores.ENV_JOBS, "0")
    with pytest.raises(ValueError, match="at least 1"):
        cores.jobs()


def test_this_session_runs_with_slots() -> None:
    """conftest switched the slots on (an xdist worker inherits them from the
    controller): every tool process of the suite holds one."""
    cfg = cores.slot_config()
    assert cfg is not None and cfg[1] >= 1
