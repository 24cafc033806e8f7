"""Deliberate test bugs as patches (tests/patches/*.patch), applied to a copy of src/ by
tests/faults/patching.py: every patch says what it is and applies; a patch that no
longer applies, or changes nothing, fails the test that uses it; the copy, not the
working tree, is what runs; and the switch-network patch is caught by ``umpassadder
prove`` run from the copy (the Liberty step-control patch: tests/test_liberty_resim.py).
"""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from faults.patching import PATCHES, PatchError, patched_tree, run_cli, run_python, targets

SWITCHNET = "switchnet_swapped_select.patch"
ALL = sorted(p.name for p in PATCHES.glob("*.patch"))


@pytest.fixture(scope="module")
def swapped_tree(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return patched_tree(SWITCHNET, tmp_path_factory.mktemp("swapped_select"))


def test_patches_are_there() -> None:
    assert SWITCHNET in ALL and "liberty_old_step.patch" in ALL


@pytest.mark.parametrize("name", ALL)
def test_every_patch_says_what_it_breaks_and_applies(name: str, tmp_path: Path) -> None:
    text = (PATCHES / name).read_text()
    head = text.split("\n--- ", 1)[0]
    assert head.startswith("Deliberate test bug"), head[:80]
    assert "What it breaks:" in head
    tree = patched_tree(name, tmp_path)
    assert targets(PATCHES / name) and all((tree / t).is_file() for t in targets(PATCHES / name))


def test_copy_is_what_runs(swapped_tree: Path) -> None:
    proc = run_python(swapped_tree, "-c", "import umpassadder.logic.switchnet as m; "
                      "print(m.__file__)")
    assert proc.returncode == 0, proc.stderr
    where = Path(proc.stdout.strip())
    assert where.is_relative_to(swapped_tree / "src"), where
    assert "deliberate test bug" in where.read_text()
    here = Path(__file__).resolve().parents[1] / "src/umpassadder/logic/switchnet.py"
    assert "deliberate test bug" not in here.read_text()


def _stale(tmp_path: Path) -> Path:
    """The switch-network patch with one context line the source does not have."""
    text = (PATCHES / SWITCHNET).read_text()
    old = "             continue\n"
    assert text.count(old) == 1
    stale = tmp_path / "stale.patch"
    stale.write_text(text.replace(old, "             continue  # not in the source\n"))
    return stale


def test_a_patch_that_no_longer_applies_fails(tmp_path: Path) -> None:
    assert issubclass(PatchError, AssertionError)          # a failure, never a skip
    with pytest.raises(PatchError, match="does not apply"):
        patched_tree(_stale(tmp_path), tmp_path / "tree")
    with pytest.raises(PatchError, match="no patch file"):
        patched_tree(tmp_path / "missing.patch", tmp_path / "tree2")
    empty = tmp_path / "empty.patch"
    empty.write_text("Deliberate test bug.\nWhat it breaks: nothing, it has no hunk.\n")
    with pytest.raises(PatchError, match="names no file"):
        patched_tree(empty, tmp_path / "tree3")


def test_a_test_using_a_stale_patch_fails(tmp_path: Path) -> None:
    """A test module that applies a stale patch, run by pytest on its own: the outcome is
    one failed test, not a skip and not a pass."""
    stale = _stale(tmp_path)
    mod = tmp_path / "test_uses_stale.py"
    mod.write_text("from faults.patching import patched_tree\n\n\n"
                   "def test_stale(tmp_path):\n"
                   f"    patched_tree({str(stale)!r}, tmp_path / 'tree')\n")
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parent))
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:xdist", "-p",
                           "no:cacheprovider", "--rootdir", str(tmp_path), str(mod)],
                          cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300,
                          check=False)
    last = proc.stdout.strip().splitlines()[-1]
    assert proc.returncode == 1 and "1 failed" in last and "skipped" not in last, proc.stdout
    assert "PatchError" in proc.stdout and "does not apply" in proc.stdout


def test_a_patch_that_changes_nothing_fails(tmp_path: Path) -> None:
    """A hunk that gives back the line it takes applies, and changes nothing: a failure."""
    target = "src/umpassadder/errors.py"
    lines = (Path(__file__).resolve().parents[1] / target).read_text().splitlines()[:3]
    noop = tmp_path / "noop.patch"
    noop.write_text("Deliberate test bug.\nWhat it breaks: nothing (the hunk gives the line "
                    f"back).\n\n--- a/{target}\n+++ b/{target}\n@@ -1,3 +1,3 @@\n"
                    f"-{lines[0]}\n+{lines[0]}\n {lines[1]}\n {lines[2]}\n")
    with pytest.raises(PatchError, match=f"left {target} as it was"):
        patched_tree(noop, tmp_path / "tree")


@pytest.mark.parametrize("style", ["nmos", "tg"])
@pytest.mark.parametrize("name", ["csa4", "ripple4"])
def test_swapped_select_is_caught_by_prove(swapped_tree: Path, name: str, style: str,
                                           record_property) -> None:  # type: ignore[no-untyped-def]
    good = subprocess.run([sys.executable, "-m", "umpassadder.cli", "prove", name, "--style",
                           style], capture_output=True, text=True, timeout=300, check=False)
    assert good.returncode == 0 and good.stdout.splitlines()[-1].startswith("PROVED"), good
    t0 = time.monotonic()
    bad = run_cli(swapped_tree, "prove", name, "--style", style, timeout=300)
    secs = time.monotonic() - t0
    assert bad.returncode == 1, (bad.stdout, bad.stderr)
    last = bad.stdout.splitlines()[-1]
    assert last.startswith("COUNTEREXAMPLE: A=") and " expected " in last and " got " in last
    assert "Traceback" not in bad.stderr
    if style == "nmos":       # the reduced-swing d0 net now drives a select
        assert any(ln.startswith("STRUCTURAL ERROR: reduced-swing net")
                   for ln in bad.stdout.splitlines())
    record_property("caught", f"{SWITCHNET} ({name} {style}): umpassadder prove, exit 1 in "
                              f"{secs:.1f} s: {last[:100]}")
