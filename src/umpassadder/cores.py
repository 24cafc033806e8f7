"""How much of the machine a step may use: pool sizes, tool threads, and the shared slots
that bound the external tool processes of several programs together.

``jobs()`` is the size of a step's process or thread pool: ``--jobs`` when given, else
``UMPA_JOBS``, else the cores this process may run on.

Slots: when ``UMPA_SLOTS_DIR`` names a folder and ``UMPA_SLOTS`` a number N, every
external tool process (``tools.run``, each ngspice process) first locks one of N slot
files in that folder (``flock``; the kernel drops the lock when the process dies) and
holds it while the tool runs.  All programs given the same folder (the xdist workers of
one test session: tests/conftest.py) then run at most N tool processes at once, however
many pools each of them starts, and a pool that finds the machine idle uses all of it.
Without the two variables nothing is locked.

Deadlock rule: a thread waits for its first slot only.  A thread that already holds one
(a simulation running several ngspice processes side by side) takes a further slot if
one is free and otherwise runs without one: a thread that held slots while waiting for
more could wait forever on another doing the same.  So at most the few processes such a
thread runs side by side can exceed N.
"""
from __future__ import annotations

import fcntl
import logging
import os
import random
import threading
import time
from contextlib import contextmanager
from pathlib import Path
from typing import Iterator

log = logging.getLogger(__name__)

ENV_JOBS = "UMPA_JOBS"
ENV_SLOTS = "UMPA_SLOTS"
ENV_SLOTS_DIR = "UMPA_SLOTS_DIR"
POLL_S = (0.02, 0.25)          # first and longest pause between tries for a free slot

_HELD: dict[int, int] = {}           # thread id -> slots it holds
_FDS: set[int] = set()               # every locked slot file of this process
_HELD_LOCK = threading.Lock()


def _forget_in_child() -> None:
    """A forked child (a process pool's worker) must not keep its parent's slots: the
    lock belongs to the open file, so the child's copy would hold it after the parent
    let go."""
    for fd in _FDS:
        try:
            os.close(fd)
        except OSError:
            pass
    _FDS.clear()
    _HELD.clear()
    _HELD_LOCK.release()


# no slot file is opened or closed while a process forks (the lock is held across it)
os.register_at_fork(before=_HELD_LOCK.acquire, after_in_parent=_HELD_LOCK.release,
                    after_in_child=_forget_in_child)


def cores() -> int:
    """Cores this process may run on (its affinity mask, not the machine's count)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # pragma: no cover - not Linux
        return max(1, os.cpu_count() or 1)


def _env_int(name: str) -> int | None:
    raw = os.environ.get(name, "").strip()
    if not raw:
        return None
    try:
        value = int(raw)
    except ValueError:
        raise ValueError(f"{name} must be a whole number, got {raw!r}") from None
    if value < 1:
        raise ValueError(f"{name} must be at least 1, got {value}")
    return value


def jobs(requested: int | None = None, tasks: int | None = None) -> int:
    """Pool size: ``requested``, else UMPA_JOBS, else ``cores()``; at most ``tasks``."""
    n = requested or _env_int(ENV_JOBS) or cores()
    if tasks is not None:
        n = min(n, tasks)
    return max(1, n)


def slot_config() -> tuple[Path, int] | None:
    """(slot folder, number of slots) when slots are switched on, else None."""
    folder = os.environ.get(ENV_SLOTS_DIR, "").strip()
    n = _env_int(ENV_SLOTS)
    if not folder or n is None:
        return None
    return Path(folder), n


def held() -> int:
    """Slots the calling thread holds now."""
    with _HELD_LOCK:
        return _HELD.get(threading.get_ident(), 0)


def _count(owner: int, delta: int) -> None:
    with _HELD_LOCK:
        left = _HELD.get(owner, 0) + delta
        if left > 0:
            _HELD[owner] = left
        else:
            _HELD.pop(owner, None)


class Slots:
    """Slots locked by one thread for one tool process (``acquire``); ``release`` may
    come from another thread and more than once (the first call frees them)."""

    def __init__(self, fds: list[int]) -> None:
        self._fds = fds
        self.count = len(fds)
        self._owner = threading.get_ident()
        _count(self._owner, self.count)

    def release(self) -> None:
        with _HELD_LOCK:
            fds, self._fds = self._fds, []
            for fd in fds:
                _FDS.discard(fd)
                os.close(fd)             # closing the file drops its flock
        if fds:
            _count(self._owner, -len(fds))


def _try_lock(folder: Path, n: int, want: int) -> list[int]:
    """Lock up to ``want`` free slot files without waiting; their descriptors."""
    got: list[int] = []
    with _HELD_LOCK:
        for i in random.sample(range(n), n):
            if len(got) >= want:
                break
            fd = os.open(folder / f"slot{i:03d}", os.O_CREAT | os.O_RDWR, 0o644)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(fd)
                continue
            got.append(fd)
            _FDS.add(fd)
    return got


def acquire(want: int = 1) -> Slots:
    """Lock 1 .. ``want`` slots (see the module docstring): waits for the first unless
    this thread already holds a slot; takes further ones only if free now."""
    cfg = slot_config()
    if cfg is None:
        return Slots([])
    folder, n = cfg
    folder.mkdir(parents=True, exist_ok=True)
    want = max(1, min(want, n))
    if held():
        return Slots(_try_lock(folder, n, want))
    pause, t0 = POLL_S[0], time.monotonic()
    while True:
        fds = _try_lock(folder, n, want)
        if fds:
            waited = time.monotonic() - t0
            if waited > 60:
                log.debug("waited %.0f s for a tool slot", waited)
            return Slots(fds)
        time.sleep(pause * random.uniform(0.5, 1.5))
        pause = min(pause * 2, POLL_S[1])


@contextmanager
def slot(want: int = 1) -> Iterator[int]:
    """Hold slots while the block runs; yields how many threads the tool may use (the
    slots held, or ``want`` when slots are off)."""
    s = acquire(want)
    try:
        yield max(1, s.count) if slot_config() is not None else want
    finally:
        s.release()


def tool_threads() -> int:
    """Threads a multi-threaded tool may ask for (before slots cut it down)."""
    return jobs()
