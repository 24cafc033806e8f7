"""Patched copies of the source tree: a deliberate test bug, a ``.patch`` file under
tests/patches/, applied to a copy of ``src/`` in a test folder, and the product run from
that copy in a subprocess.  The working tree is never changed.

The copy's root holds ``src/`` (copied without caches, then patched) and symbolic links
to the read-only folders the product finds through ``umpassadder.libpaths.REPO`` (the
parent of ``src/``): ``lib/`` by default.  A patch that does not apply exactly (no fuzz,
every hunk) raises :class:`PatchError`, an AssertionError: the test fails, it is never
skipped.  After applying, every file the patch names must differ from the working
tree's, so a patch that changed nothing fails too.

:func:`run_python` runs ``python <args>`` with ``PYTHONPATH`` = the copy's ``src/`` (it
comes before the editable install's path entry) and ``OMP_NUM_THREADS=1``, in the copy's
root; the tool-slot variables (``UMPA_SLOTS_DIR``, ``UMPA_SLOTS``) are inherited, so the
copy's tool processes share the session's slots.
"""
from __future__ import annotations

import logging
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

log = logging.getLogger(__name__)

REPO = Path(__file__).resolve().parents[2]
PATCHES = REPO / "tests" / "patches"
LINKS = ("lib",)
_TARGET = re.compile(r"^\+\+\+ b/(\S+)", re.M)


class PatchError(AssertionError):
    """A patch that does not apply to the copy, or applied and changed nothing."""


def patch_path(patch: str | Path) -> Path:
    """A patch file: a name under tests/patches/, or a path."""
    p = Path(patch)
    return p if p.is_absolute() or p.parent != Path(".") else PATCHES / p


def targets(patch: Path) -> list[str]:
    """The files (relative to the tree's root) a unified diff changes."""
    return sorted(set(_TARGET.findall(patch.read_text())))


def patched_tree(patch: str | Path, dest: Path, links: tuple[str, ...] = LINKS) -> Path:
    """``dest`` made a copy of the repository's ``src/`` with ``patch`` applied and links
    to ``links`` (read-only folders of the repository); returns ``dest``."""
    pfile = patch_path(patch)
    if not pfile.is_file():
        raise PatchError(f"no patch file {pfile}")
    names = targets(pfile)
    if not names:
        raise PatchError(f"{pfile.name} names no file to change (no '+++ b/...' line)")
    dest.mkdir(parents=True, exist_ok=True)
    shutil.copytree(REPO / "src", dest / "src",
                    ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    for name in links:
        (dest / name).symlink_to(REPO / name, target_is_directory=(REPO / name).is_dir())
    # git must not take dest for a subfolder of some repository (it would then skip the
    # paths outside it): the search for one stops at dest's parent
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(dest.resolve().parent))
    proc = subprocess.run(["git", "apply", "--verbose", str(pfile)], cwd=dest, env=env,
                          capture_output=True, text=True, timeout=60, check=False)
    if proc.returncode != 0:
        raise PatchError(f"{pfile.name} does not apply to the source tree (git apply exit "
                         f"{proc.returncode}): {proc.stderr.strip()}")
    same = [n for n in names if (dest / n).read_bytes() == (REPO / n).read_bytes()]
    if same:
        raise PatchError(f"{pfile.name} applied but left {', '.join(same)} as it was")
    log.info("%s applied to a copy in %s (%s)", pfile.name, dest, ", ".join(names))
    return dest


def run_python(tree: Path, *args: str, timeout: float = 600) -> subprocess.CompletedProcess:
    """``python <args>`` on the copy ``tree`` (module docstring), output captured."""
    env = dict(os.environ, PYTHONPATH=str(tree / "src"), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, *args], cwd=tree, env=env, capture_output=True,
                          text=True, timeout=timeout, check=False)


def run_cli(tree: Path, *args: str, timeout: float = 600) -> subprocess.CompletedProcess:
    """``umpassadder <args>`` from the copy ``tree``."""
    return run_python(tree, "-m", "umpassadder.cli", *args, timeout=timeout)
