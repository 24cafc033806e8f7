"""Finding and running the external EDA tools (magic, netgen, ngspice, klayout, ...).

A missing tool raises ToolMissing with a one-line message naming it; a tool that fails
raises CheckFailed with the tail of its log.  Nothing here knows about cells.
"""
from __future__ import annotations

import logging
import os
import shutil
import subprocess
from pathlib import Path

from umpassadder import cores
from umpassadder.errors import CheckFailed, ToolMissing

log = logging.getLogger(__name__)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
TECH = PDK_ROOT / PDK / "libs.tech"
MAGICRC = TECH / "magic" / f"{PDK}.magicrc"
NETGEN_SETUP = TECH / "netgen" / f"{PDK}_setup.tcl"
SPICE_LIB = TECH / "combined" / "sky130.lib.spice"
KLAYOUT_DRC = TECH / "klayout" / "drc" / f"{PDK}_mr.drc"


def which(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ToolMissing(f"'{tool}' is not on PATH (needed for this step)")
    return path


def pdk_file(path: Path) -> Path:
    if not path.exists():
        raise ToolMissing(f"process kit file {path} not found (is PDK_ROOT set?)")
    return path


def run(cmd: list[str], cwd: Path, timeout: float = 600, stdin: str | None = None,
        check: bool = True, log_name: str | None = None, slot: bool = True
        ) -> subprocess.CompletedProcess[str]:
    """Run a tool, keep its log beside its outputs, fail with a short message.  The
    process holds a tool slot while it runs (``cores``; ``slot=False``: the caller holds
    the slots already)."""
    which(cmd[0])
    cwd.mkdir(parents=True, exist_ok=True)
    held = cores.acquire() if slot else cores.Slots([])
    try:
        res = subprocess.run(cmd, cwd=cwd, input=stdin, capture_output=True, text=True,
                             timeout=timeout, errors="replace")
    except subprocess.TimeoutExpired as exc:
        raise CheckFailed(f"{cmd[0]} timed out after {timeout:.0f} s in {cwd}") from exc
    finally:
        held.release()
    if log_name:
        (cwd / log_name).write_text(res.stdout + "\n--- stderr ---\n" + res.stderr)
    if check and res.returncode != 0:
        tail = (res.stdout + res.stderr).strip().splitlines()[-5:]
        raise CheckFailed(f"{cmd[0]} exited {res.returncode} in {cwd}: {' | '.join(tail)}")
    return res


# the fixed environment of a pinned Magic run (see magic_pinned)
MAGIC_PATH = "/usr/local/bin:/usr/bin:/bin"
MAGIC_HOME = "/nonexistent"


def magic_pinned(script: str, cwd: Path, log_name: str = "magic.log", timeout: float = 600
                 ) -> subprocess.CompletedProcess[str]:
    """Run a Magic Tcl script so that the same inputs give the same bytes: Magic orders
    its extracted netlists and sums capacitances along hash tables of memory addresses,
    so it runs here with address randomisation off (``setarch -R``) in a fixed
    environment (``env -i`` with PATH, HOME, PDK_ROOT and PDK only).  The script should
    read its layouts from ``cwd`` (``addpath .``): the folders searched change the order
    too.  Measured: the same cell extracted with C in two runs gave its capacitors in
    another order (csa4_hybrid also a capacitance differing in its 6th digit), enough to
    move a Liberty number in its 5th digit."""
    pdk_file(MAGICRC)
    cwd = cwd.resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / "_run.tcl").write_text(script + "\nquit -noprompt\n")
    cmd = ["env", "-i", f"PATH={MAGIC_PATH}", f"HOME={MAGIC_HOME}", f"PDK_ROOT={PDK_ROOT}",
           f"PDK={PDK}", which("setarch"), "-R", which("magic"), "-dnull", "-noconsole",
           "-rcfile", str(MAGICRC), "_run.tcl"]
    return run(cmd, cwd=cwd, timeout=timeout, log_name=log_name)


def magic(script: str, cwd: Path, log_name: str = "magic.log", timeout: float = 600
          ) -> subprocess.CompletedProcess[str]:
    """Run a Magic Tcl script in batch mode with the kit's rc file."""
    pdk_file(MAGICRC)
    cwd = cwd.resolve()
    path = cwd / "_run.tcl"
    cwd.mkdir(parents=True, exist_ok=True)
    path.write_text(script + "\nquit -noprompt\n")
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(path)],
               cwd=cwd, timeout=timeout, log_name=log_name)
