"""The ngspice runner: one thread per process (callers run many decks in parallel); a
crash, a deck error, a time-out or a raw file missing or garbled is a failure."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tool_required import require_tools
from umpassadder.errors import CheckFailed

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


# --- a run or its output damaged: always a failure (see tests/test_garbled_inputs.py) --

def _fake_ngspice(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, body: str) -> None:
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir(exist_ok=True)
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{exe.parent}{os.pathsep}{os.environ['PATH']}")


RAW_DECK_OF = ("* raw\nV1 a 0 PWL(0 0 1n 1)\nR1 a 0 1k\n.control\nset filetype={}\n"
            "tran 0.1n 2n\nwrite t.raw time v(a)\n.endc\n.end\n")


@pytest.mark.parametrize("body, why", [
    ('echo "segmentation fault" >&2\nexit 139', "exit code 139"),
    ("exit 0", "wrote no t.raw"),
    ('echo "Error: unknown subckt: xbad"\nexit 0', "unknown subckt"),
], ids=["crash", "no-raw", "error-line"])
def test_ngspice_crash_or_no_output_fails(body: str, why: str, tmp_path: Path,
                                          monkeypatch: pytest.MonkeyPatch) -> None:
    _fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(CheckFailed, match=why):
        ngspice.run_deck(RAW_DECK_OF.format("binary"), tmp_path / "w", "t", raw="t.raw")


def test_ngspice_time_out_fails_and_ends_the_process(tmp_path: Path,
                                                     monkeypatch: pytest.MonkeyPatch) -> None:
    """The run's bound is the deck's wall-clock ``timeout`` (seconds, per run_deck call)."""
    _fake_ngspice(tmp_path, monkeypatch, "exec sleep 60")
    run = ngspice.start_deck(RAW_DECK_OF.format("binary"), tmp_path / "w", "t", raw="t.raw",
                             timeout=1)
    with pytest.raises(CheckFailed, match="timed out after 1 s"):
        run.result()
    assert run.proc.poll() is not None


def test_ngspice_deck_error_fails(tmp_path: Path) -> None:
    require_tools("ngspice")
    with pytest.raises(CheckFailed, match="ngspice failed"):
        ngspice.run_deck("* bad\nX1 a 0 nosuchsubckt\nR1 a 0 1k\n.control\nop\n.endc\n.end\n",
                         tmp_path / "sub", "t")
    with pytest.raises(CheckFailed, match="wrote no t.raw"):
        ngspice.run_deck(RAW_DECK_OF.format("binary").replace("write t.raw", "write u.raw"),
                         tmp_path / "other", "t", raw="t.raw")


def test_ngspice_raw_garbled_fails(tmp_path: Path) -> None:
    """Beside the cut / empty / headless / no-points / missing cases above: a header
    that disagrees with the data, a value that is no number, a variable line garbled."""
    require_tools("ngspice")
    ngspice.run_deck(RAW_DECK_OF.format("binary"), tmp_path / "b", "t", raw="t.raw")
    ngspice.run_deck(RAW_DECK_OF.format("ascii"), tmp_path / "a", "t", raw="t.raw")
    binary = (tmp_path / "b" / "t.raw").read_bytes()
    ascii_ = (tmp_path / "a" / "t.raw").read_text()
    good = {"binary": ngspice.read_raw(tmp_path / "b" / "t.raw"),
            "ascii": ngspice.read_raw(tmp_path / "a" / "t.raw")}
    npoints = len(good["binary"]["time"])
    assert npoints > 2 and len(good["ascii"]["time"]) > 2
    start = binary.index(b"Binary:\n") + len(b"Binary:\n")
    last_point = ascii_.rindex(f"\n {len(good['ascii']['time']) - 1}\t")
    cases = {
        "fewer-points": binary.replace(f"No. Points: {npoints}".encode(),
                                       f"No. Points: {npoints - 1}".encode()),
        "nan": binary[:start] + np.array([np.nan]).astype("<f8").tobytes() + binary[start + 8:],
        "variable-line": binary.replace(b"\t1\tv(a)", b"\tv(a)"),
        "ascii-last-point": ascii_[:last_point + 1].encode(),
        "ascii-number": ascii_.replace("e-13", "e-1x", 1).encode(),
    }
    assert all(v != (ascii_.encode() if k.startswith("ascii") else binary)
               for k, v in cases.items())
    for name, data in cases.items():
        (tmp_path / f"{name}.raw").write_bytes(data)
        with pytest.raises(CheckFailed, match="raw file"):
            ngspice.read_raw(tmp_path / f"{name}.raw")
