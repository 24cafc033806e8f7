"""The ngspice runner: one thread per process (callers run many decks in parallel)."""
from __future__ import annotations

from pathlib import Path

from umpassadder.sim import ngspice

DECK = "* threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho threads=$num_threads\n.endc\n.end\n"


def _threads(stdout: str) -> str:
    return next(ln.split("=", 1)[1].strip() for ln in stdout.splitlines()
                if ln.startswith("threads="))


def test_run_deck_holds_ngspice_to_one_thread(tmp_path: Path) -> None:
    r = ngspice.run_deck(DECK, tmp_path, "t")
    assert _threads(r.stdout) == "1"


def test_without_the_init_file_ngspice_would_start_more(tmp_path: Path) -> None:
    """The check above can fail: ngspice's own default is more than one thread."""
    import subprocess
    (tmp_path / "t.sp").write_text(DECK)
    res = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert _threads(res.stdout + res.stderr) != "1"
