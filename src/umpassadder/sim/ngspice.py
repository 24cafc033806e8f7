"""Running ngspice in batch mode and reading what it wrote.

One deck, one ngspice process: the caller builds the whole bench (every vector, every
instance) into one deck, and the ``.control`` block ends with ``write <file>.raw <vectors>``.
``run_deck`` runs it, fails with a short message on a simulator error, and returns the
vectors of the binary raw file as numpy arrays keyed by lower-case name (``v(x)`` is
stored under ``x``, ``i(vsrc)`` under ``i(vsrc)``).  ``start_deck`` starts the same
process without waiting (decks that run side by side, or one started ahead of a decision
and ended if the decision goes the other way); ``run_deck`` is ``start_deck().result()``.
Each run reports its wall and CPU seconds.

A deck that reads the kit's whole library (``.lib <sky130.lib.spice> <corner>``) reads
instead the library reduced to the FET subcircuits the deck names (``modellib.model_lib``:
the same section, parameters and model cards; ngspice spends about 2.5 s of CPU reading
the whole library, every process), unless ``sliceconfig.TRIM_MODELS`` is off.  Measured
on the Liberty characterisation: umpa_n1 and umpa_dfxtp_x1 at tt gave the same tables
to the last bit with 35 % less CPU (docs/ci.md).
"""
from __future__ import annotations

import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from umpassadder import cores, tools
from umpassadder.errors import CheckFailed

# lines in ngspice's output that mean the run cannot be trusted
_FATAL = re.compile(r"(?im)^(?:.*\berror\b.*|.*timestep too small.*|.*singular matrix.*|"
                    r".*no such vector.*|.*unknown subckt.*|.*could not find.*)$")
_BENIGN = re.compile(r"(?i)(errors? (?:found|in) .*: 0|reltol|warning)")


@dataclass
class SpiceRun:
    deck: Path
    vectors: dict[str, np.ndarray] = field(default_factory=dict)
    meas: dict[str, float] = field(default_factory=dict)
    stdout: str = ""
    seconds: float = 0.0
    cpu_seconds: float = 0.0       # user + system CPU time of the ngspice process

    def v(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.vectors:
            raise CheckFailed(f"ngspice wrote no vector {name!r} ({self.deck})")
        return self.vectors[key]


def _norm(name: str) -> str:
    name = name.strip().lower()
    m = re.fullmatch(r"v\((.*)\)", name)
    if m:
        return m.group(1)
    m = re.fullmatch(r"(.*)#branch", name)
    if m:
        return f"i({m.group(1)})"
    return name


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Read one plot of an ngspice raw file (binary or ascii, real data); a file that is
    missing, cut short or garbled (header counts that disagree with the variables or
    values found, a value that is no finite number) is a CheckFailed naming it, never a
    traceback and never a short result."""
    try:
        out = _read_raw(path)
    except (OSError, ValueError, IndexError, UnicodeDecodeError) as exc:
        raise CheckFailed(f"{path}: not a readable ngspice raw file ({exc})") from None
    if not out or any(len(v) == 0 for v in out.values()):
        raise CheckFailed(f"{path}: an ngspice raw file with no data")
    bad = [n for n, v in out.items() if not np.all(np.isfinite(v))]
    if bad:
        raise CheckFailed(f"{path}: ngspice raw file with values that are no numbers in "
                          f"{', '.join(bad[:3])}")
    return out


def _read_raw(path: Path) -> dict[str, np.ndarray]:
    data = path.read_bytes()
    names: list[str] = []
    npoints = nvars = 0
    pos = 0
    binary = True
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise CheckFailed(f"{path}: complex raw data is not supported")
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "variables":
            for k in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 3 or parts[0] != str(k):
                    raise ValueError(f"variable line {k} garbled: {' '.join(parts)!r}")
                names.append(_norm(parts[1]))
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if not names or len(names) != nvars:
        raise ValueError(f"{nvars} variables announced, {len(names)} named")
    if binary:
        arr = np.frombuffer(data, dtype="<f8", count=npoints * nvars, offset=pos)
        arr = arr.reshape(npoints, nvars)
        rest = data[pos + npoints * nvars * 8:]
        if rest.strip() and not rest.lstrip().startswith(b"Title:"):
            raise ValueError(f"{len(rest)} bytes after the {npoints} points announced")
    else:
        # ascii: "<index> <v0>\n <v1>\n ..." -> drop the point index
        vals = data[pos:].decode("latin-1").split()
        out = []
        i = 0
        while i < len(vals):
            i += 1  # index
            out.append([float(v) for v in vals[i:i + nvars]])
            i += nvars
        arr = np.array(out)
        if arr.shape != (npoints, nvars):
            raise ValueError(f"{npoints} points of {nvars} values announced, "
                             f"{len(out)} found")
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def _spiceinit(work: Path) -> None:
    """One thread per ngspice: callers run many decks in parallel processes.  ngspice-45
    starts 2 OpenMP threads whatever OMP_NUM_THREADS says; only its own num_threads
    variable, set before the deck is read (.spiceinit in the working folder), holds it
    to one.  Two threads gained ~10 % alone and cost 2 cores each in parallel.  Written
    through a temporary file and a rename: decks started side by side in one folder
    never read a half-written file."""
    text = "* written by umpassadder: one thread per process\nset num_threads=1\n"
    path = work / ".spiceinit"
    if path.exists() and path.read_text() == text:
        return
    tmp = work / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    tmp.replace(path)


def trimmed(deck_text: str, work: Path) -> str:
    """``deck_text`` with its ``.lib`` of the kit's library replaced by the library
    reduced to the FET subcircuits the deck uses (written under ``work``/models), when
    ``sliceconfig.TRIM_MODELS`` is on and ``model_lib`` can reduce it; else unchanged."""
    from umpassadder.sim import sliceconfig
    from umpassadder.sim.modellib import model_lib
    if not sliceconfig.TRIM_MODELS:
        return deck_text
    m = re.search(rf"^\.lib\s+{re.escape(str(tools.SPICE_LIB))}\s+(\w+)\s*$", deck_text, re.M)
    if m is None:
        return deck_text
    devices = set(re.findall(r"\b(sky130_fd_pr__\w+)", deck_text))
    # absolute: ngspice runs in the deck's folder, whatever folder ``work`` is relative to
    lib = model_lib(m.group(1), devices, work.resolve() / "models") if devices else None
    if lib is None:
        return deck_text
    return f"{deck_text[:m.start()]}.lib {lib} {m.group(1)}{deck_text[m.end():]}"


class DeckRun:
    """One ngspice process on one deck, started and not yet waited for (``start_deck``).

    ``result()`` waits and returns the SpiceRun (failing as ``run_deck`` does);
    ``cancel()`` ends the process (a deck started ahead of a decision that went the
    other way)."""

    def __init__(self, deck_text: str, work: Path, name: str, raw: str | None,
                 timeout: float) -> None:
        work.mkdir(parents=True, exist_ok=True)
        self.work, self.name, self.raw, self.timeout = work, name, raw, timeout
        self.deck = work / f"{name}.sp"
        self.deck.write_text(trimmed(deck_text, work))
        if raw:
            (work / raw).unlink(missing_ok=True)
        _spiceinit(work)
        ngs = tools.which("ngspice")
        self._out = (work / f"{name}.stdout").open("w+b")
        self._err = (work / f"{name}.stderr").open("w+b")
        # one tool slot (``cores``) from the start to the end of the process; the wait
        # for it is not part of the timeout
        self._slot = cores.acquire()
        self.t0 = time.monotonic()
        try:
            self.proc = subprocess.Popen(["env", "OMP_NUM_THREADS=1", ngs, "-b",
                                          self.deck.name], cwd=work, stdin=subprocess.DEVNULL,
                                         stdout=self._out, stderr=self._err)
        except BaseException:
            self._slot.release()
            self._close()
            raise
        self._done: SpiceRun | None = None

    def _wait(self) -> tuple[int, float]:
        """Wait for the process (within the timeout): its exit code and CPU seconds (from
        wait4, so that processes running side by side are told apart; CPU time is less
        sensitive than wall time to other work on the machine)."""
        end = self.t0 + self.timeout
        delay = 0.01
        while True:
            pid, status, usage = os.wait4(self.proc.pid, os.WNOHANG)
            if pid:
                self._slot.release()
                code = os.waitstatus_to_exitcode(status)
                self.proc.returncode = code
                return code, usage.ru_utime + usage.ru_stime
            if time.monotonic() > end:
                self.cancel()
                raise CheckFailed(f"ngspice timed out after {self.timeout:.0f} s in "
                                  f"{self.work}")
            time.sleep(delay)
            delay = min(delay * 2, 0.2)

    def cancel(self) -> None:
        if self.proc.poll() is None:
            self.proc.kill()
        self.proc.wait()
        self._slot.release()
        self._close()

    def _close(self) -> None:
        for fh in (self._out, self._err):
            if not fh.closed:
                fh.close()
        for suffix in (".stdout", ".stderr"):
            (self.work / f"{self.name}{suffix}").unlink(missing_ok=True)

    def result(self) -> SpiceRun:
        if self._done is not None:
            return self._done
        try:
            code, cpu = self._wait()
        except BaseException:
            self.cancel()          # interrupted: leave no ngspice behind
            raise
        seconds = time.monotonic() - self.t0
        self._out.seek(0)
        self._err.seek(0)
        stdout = self._out.read().decode(errors="replace")
        stderr = self._err.read().decode(errors="replace")
        self._close()
        log_path = self.work / f"{self.name}.log"
        log_path.write_text(stdout + "\n--- stderr ---\n" + stderr)
        out = SpiceRun(self.deck, stdout=stdout + stderr, seconds=seconds, cpu_seconds=cpu)
        bad = [ln.strip() for ln in _FATAL.findall(out.stdout) if not _BENIGN.search(ln)]
        if code != 0 or bad:
            why = "; ".join(bad[:3]) or f"exit code {code}"
            raise CheckFailed(f"ngspice failed on {self.deck}: {why} (log {log_path})")
        for m in re.finditer(r"(?m)^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", stdout):
            try:
                out.meas[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
        if self.raw:
            path = self.work / self.raw
            if not path.exists():
                raise CheckFailed(f"ngspice wrote no {self.raw} for {self.deck} (log {log_path})")
            out.vectors = read_raw(path)
        self._done = out
        return out


def start_deck(deck_text: str, work: Path, name: str, raw: str | None = None,
               timeout: float = 900) -> DeckRun:
    """Write ``name.sp`` in ``work`` and start ``ngspice -b`` on it; see ``run_deck``."""
    return DeckRun(deck_text, work, name, raw, timeout)


def run_deck(deck_text: str, work: Path, name: str, raw: str | None = None,
             timeout: float = 900) -> SpiceRun:
    """Write ``name.sp`` in ``work`` and run ``ngspice -b`` on it (one process).

    ``raw`` is the raw file the deck's control block writes (read back if given).
    ``meas`` results printed as ``name = value`` are parsed too.
    """
    return start_deck(deck_text, work, name, raw, timeout).result()


def crossings(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float,
              rising: bool | None = None) -> list[float]:
    """Times in [t0, t1] where v crosses ``level`` (linear interpolation)."""
    i0 = max(int(np.searchsorted(t, t0)) - 1, 0)
    i1 = min(int(np.searchsorted(t, t1)) + 1, len(t))
    tt, vv = t[i0:i1], v[i0:i1] - level
    s = np.sign(vv)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    if rising is not None:
        idx = idx[(vv[idx + 1] > vv[idx]) == rising]
    out = []
    for k in idx:
        tc = tt[k] - vv[k] * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k])
        if t0 <= tc <= t1:
            out.append(float(tc))
    return out
