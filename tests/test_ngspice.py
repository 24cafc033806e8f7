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


# an inverter of the kit's thick-oxide devices, its output at the input's midpoint
INV = """* inverter
.lib {lib} tt
.temp 27
V1 vdd 0 3.3
V2 a 0 1.6
X1 y a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
X2 y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.control
op
print v(y) i(v1)
.endc
.end
"""


def _levels(stdout: str) -> list[str]:
    return [ln.split("=", 1)[1].strip() for ln in stdout.splitlines()
            if ln.split("=", 1)[0].strip() in ("v(y)", "i(v1)")]


def test_trimmed_library_gives_the_same_numbers(tmp_path: Path) -> None:
    """A deck reading the kit's whole library runs on the reduced one (the two FET
    subcircuits it names) and prints the same operating point to the last digit; with
    TRIM_MODELS off the deck is left as written."""
    from umpassadder import tools
    from umpassadder.sim import sliceconfig
    deck = INV.format(lib=tools.SPICE_LIB)
    fast = ngspice.run_deck(deck, tmp_path / "trim", "inv")
    written = (tmp_path / "trim" / "inv.sp").read_text()
    assert str(tools.SPICE_LIB) not in written and "/models/sky130_tt_2fet.lib tt" in written
    old = sliceconfig.TRIM_MODELS
    try:
        sliceconfig.TRIM_MODELS = False
        full = ngspice.run_deck(deck, tmp_path / "full", "inv")
    finally:
        sliceconfig.TRIM_MODELS = old
    assert f".lib {tools.SPICE_LIB} tt" in (tmp_path / "full" / "inv.sp").read_text()
    assert len(_levels(full.stdout)) == 2 and _levels(fast.stdout) == _levels(full.stdout)
    assert ngspice.trimmed("* no library\n.end\n", tmp_path) == "* no library\n.end\n"


def test_trimmed_library_with_a_relative_work_folder(tmp_path: Path, monkeypatch) -> None:
    """``make lib`` passes a relative work folder (build/liberty); ngspice runs in the
    deck's own folder, so the reduced library's path must not be relative to the
    caller's (it once was: the flop's pin bench could not find models/*.lib)."""
    from umpassadder import tools
    monkeypatch.chdir(tmp_path)
    r = ngspice.run_deck(INV.format(lib=tools.SPICE_LIB), Path("rel") / "deep", "inv")
    written = (tmp_path / "rel" / "deep" / "inv.sp").read_text()
    lib = next(ln.split()[1] for ln in written.splitlines() if ln.startswith(".lib"))
    assert Path(lib).is_absolute() and Path(lib).is_file(), lib
    assert len(_levels(r.stdout)) == 2


RAW_DECK = "* raw\nV1 a 0 PWL(0 0 1n 1)\nR1 a 0 1k\n.control\nset filetype=binary\n" \
           "tran 0.1n 2n\nwrite t.raw time v(a)\n.endc\n.end\n"


def test_read_raw_reads_a_real_file(tmp_path: Path) -> None:
    ngspice.run_deck(RAW_DECK, tmp_path, "t", raw="t.raw")
    v = ngspice.read_raw(tmp_path / "t.raw")
    assert v["a"][-1] == __import__("pytest").approx(1.0) and v["time"][-1] > 1.9e-9


def test_read_raw_garbled_is_a_check_failure(tmp_path: Path) -> None:
    """A raw file cut short, emptied, without its header or missing: CheckFailed, not a
    traceback (the callers turn it into a failed run)."""
    import pytest
    from umpassadder.errors import CheckFailed
    ngspice.run_deck(RAW_DECK, tmp_path, "t", raw="t.raw")
    good = (tmp_path / "t.raw").read_bytes()
    cases = {"cut": good[: len(good) - 40], "empty": b"", "headless": good[good.index(b"Binary:"):],
             "no-points": good.replace(b"No. Points:", b"No. Pointz:")}
    for name, data in cases.items():
        (tmp_path / f"{name}.raw").write_bytes(data)
        with pytest.raises(CheckFailed):
            ngspice.read_raw(tmp_path / f"{name}.raw")
    with pytest.raises(CheckFailed):
        ngspice.read_raw(tmp_path / "nosuch.raw")
