"""Which cell and slice views a flow reads, and whether any comes from outside the places
it may read them from (for the block: the library tree ``lib/umpa_hv/`` and the flow's
own work folder).

While :func:`recording` is active, a Python audit hook (``sys.addaudithook``, installed
once per process) notes every file Python opens and every command it starts.  The tools
the flow runs read files Python never opens; their traces are in the work folder:

* Magic logs ``Cell <name> read from path <folder>`` for every cell it loads;
* the scripts the flow writes for its tools (``*.tcl``) name what they read:
  ``addpath``, ``read_lef`` / ``read_liberty`` / ``read_verilog``, ``lef read``,
  ``def read``, ``gds read``.

:func:`foreign_reads` lists every view file (layout, netlist, LEF, Liberty, Verilog, GDS,
DEF, extraction) named by any of these that lies outside the allowed folders.  The kit's
technology files (``$PDK_ROOT/<pdk>/libs.tech``: Magic's tech and rc file, the KLayout
deck, netgen's setup) are process files, not cells, and always allowed; the kit's cell
libraries (``libs.ref``) are not.
"""
from __future__ import annotations

import os
import re
import sys
from collections.abc import Iterator
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder import tools

VIEW_SUFFIXES = frozenset({".mag", ".cdl", ".lef", ".tlef", ".lib", ".v", ".spice", ".sp",
                           ".gds", ".def", ".ext"})
_SCRIPT_READ = re.compile(r"^\s*(?:addpath|read_lef|read_liberty|read_verilog|lef read|"
                          r"def read|gds read)\s+(\S+)", re.M)
_MAGIC_READ = re.compile(r"^Cell (\S+) read from path (\S+)", re.M)


@dataclass
class Recorder:
    """What Python opened and which commands it started while recording."""

    opened: list[str] = field(default_factory=list)
    commands: list[list[str]] = field(default_factory=list)


_ACTIVE: list[Recorder] = []
_HOOKED = False


def _hook(event: str, args: tuple) -> None:  # type: ignore[type-arg]
    if not _ACTIVE:
        return
    if event == "open" and isinstance(args[0], (str, bytes, os.PathLike)):
        _ACTIVE[-1].opened.append(os.fsdecode(args[0]))
    elif event == "subprocess.Popen":
        cmd = args[1]
        cmd = [cmd] if isinstance(cmd, (str, bytes, os.PathLike)) else list(cmd or ())
        _ACTIVE[-1].commands.append([os.fsdecode(c) for c in cmd])


@contextmanager
def recording() -> Iterator[Recorder]:
    """Record the files Python opens and the commands it starts inside the block."""
    global _HOOKED
    if not _HOOKED:
        sys.addaudithook(_hook)
        _HOOKED = True
    rec = Recorder()
    _ACTIVE.append(rec)
    try:
        yield rec
    finally:
        _ACTIVE.remove(rec)


def _inside(path: Path, roots: list[Path]) -> bool:
    return any(path == r or r in path.parents for r in roots)


def foreign_reads(rec: Recorder, allowed: list[Path], work: Path) -> list[str]:
    """Every view file the recorded run or its tools (traces under ``work``) read from
    outside ``allowed`` (and outside the kit's technology files), one line each."""
    roots = [Path(a).resolve() for a in allowed] + [(tools.TECH).resolve()]
    out: list[str] = []

    def judge(raw: str, base: Path, how: str, folder: bool = False) -> None:
        p = Path(raw)
        p = (p if p.is_absolute() else base / p).resolve()
        if (folder or p.suffix in VIEW_SUFFIXES) and not _inside(p, roots):
            line = f"{how}: {p}"
            if line not in out:
                out.append(line)

    for raw in rec.opened:
        judge(raw, Path.cwd(), "Python opened")
    for cmd in rec.commands:
        for word in (w for tok in cmd[1:] for w in tok.split()):
            val = word.split("=", 1)[-1]             # a tool's name=value argument
            if not word.startswith("-") and Path(val).suffix in VIEW_SUFFIXES:
                judge(val, Path.cwd(), f"{Path(cmd[0]).name} given")
    work = Path(work)
    for log in sorted(work.rglob("*.log")):
        for cell, where in _MAGIC_READ.findall(log.read_text(errors="replace")):
            judge(f"{where}/{cell}.mag", log.parent, f"Magic read cell {cell}")
    for script in sorted(work.rglob("*.tcl")):
        for target in _SCRIPT_READ.findall(script.read_text(errors="replace")):
            judge(target.strip("{}\"'"), script.parent, f"{script.name} reads",
                  folder=Path(target).suffix not in VIEW_SUFFIXES)
    return out
