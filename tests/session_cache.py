"""Steps computed once per test session and shared by every xdist worker.

``shared(factory, worker_id, name, compute)`` runs ``compute(folder)`` in whichever
worker asks first, under a file lock in the session's base temporary folder; the other
workers wait for the lock and read the pickled result.  The work folder stays for the
session (tests read the files a step wrote).  Nothing is kept between sessions.  A step
that raises is not stored: the next worker to ask runs it again (and fails the same way).

Each step's CPU time (this process and its finished children, from its start to its
end) is written beside it (``<name>.cost.json``, with the test module that ran it), so
the session summary can show what a shared step cost apart from the modules using it.

``UMPA_TEST_SHARED=DIR`` puts the steps in DIR instead, so that several sessions started
side by side on the same checkout (a few test modules each) compute each step once; the
folder outlives them and is the user's to remove: a step found there is not computed
again, even after the code changed.  CI leaves it unset.
"""
from __future__ import annotations

import json
import os
import pickle
import resource
from pathlib import Path
from typing import Callable, TypeVar

import pytest
from filelock import FileLock

T = TypeVar("T")
ENV_SHARED = "UMPA_TEST_SHARED"


def session_root(factory: pytest.TempPathFactory, worker_id: str) -> Path:
    """Where the shared steps live: UMPA_TEST_SHARED, else the base temporary folder of
    the whole session (the workers' common parent)."""
    given = os.environ.get(ENV_SHARED, "").strip()
    if given:
        Path(given).mkdir(parents=True, exist_ok=True)
        return Path(given).resolve()
    root = factory.getbasetemp()
    return root if worker_id == "master" else root.parent


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def shared(factory: pytest.TempPathFactory, worker_id: str, name: str,
           compute: Callable[[Path], T], module: str = "") -> T:
    """``compute(<root>/<name>)`` once per session; its result in every worker."""
    root = session_root(factory, worker_id)
    folder, done = root / name, root / f"{name}.pickle"
    with FileLock(str(root / f"{name}.lock")):
        if not done.exists():
            cpu0 = cpu_seconds()
            value = compute(folder)
            tmp = done.with_suffix(".tmp")
            tmp.write_bytes(pickle.dumps(value))
            tmp.replace(done)
            (root / f"{name}.cost.json").write_text(json.dumps(
                {"cpu_s": round(cpu_seconds() - cpu0, 1), "module": module}))
    return pickle.loads(done.read_bytes())


def costs(root: Path) -> dict[str, dict[str, float | str]]:
    """Step name -> {"cpu_s", "module"} of every shared step this session ran."""
    return {p.name.removesuffix(".cost.json"): json.loads(p.read_text())
            for p in sorted(root.glob("*.cost.json"))}
