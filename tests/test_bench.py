"""The pass-node chain bench (sim/bench.py, ``umpassadder bench series``).

Fast: the case list and CLI bad input.  Slow: the bench at tt writes its CSV, report and
two plots, and its delays obey the physics every RC chain must obey (more load or more
cells in series can only be slower).
"""
from __future__ import annotations

import csv
import subprocess
import sys
from pathlib import Path

import pytest

from umpassadder.sim import bench


def test_cases_cover_both_sweeps() -> None:
    cs = bench.cases()
    assert len(cs) == len(set(cs))
    for style in bench.STYLES:
        for inp in bench.INPUTS:
            assert {c.n for c in cs if (c.style, c.inp, c.load) ==
                    (style, inp, bench.SERIES_LOAD)} == set(bench.SERIES)
            assert {c.load for c in cs if (c.style, c.inp, c.n) ==
                    (style, inp, bench.LOAD_SERIES)} == set(bench.LOADS)


@pytest.mark.parametrize("argv", [["bench", "nosuch"], ["bench", "series", "--corners", "ff9"]])
def test_cli_bad_input(argv: list[str], tmp_path: Path) -> None:
    res = subprocess.run([sys.executable, "-m", "umpassadder.cli", *argv, "--out",
                          str(tmp_path / "o"), "--reports", str(tmp_path / "r")],
                         capture_output=True, text=True, timeout=120)
    assert res.returncode == 2
    lines = [ln for ln in res.stderr.splitlines() if not ln.startswith("INFO")]
    assert len(lines) == 1 and lines[0].startswith("umpassadder: error:"), res.stderr
    assert not (tmp_path / "r").exists()


@pytest.mark.slow
def test_bench_series_tt(tmp_path: Path) -> None:
    rep = tmp_path / "rep"
    res = subprocess.run([sys.executable, "-m", "umpassadder.cli", "bench", "series",
                          "--corners", "tt", "--out", str(tmp_path / "o"), "--reports", str(rep)],
                         capture_output=True, text=True, timeout=1800)
    assert res.returncode == 0, res.stderr[-3000:]
    rows = list(csv.DictReader((rep / "series.csv").open()))
    assert len(rows) == len(bench.cases())
    for p in ("series_fig6a.png", "series_fig6b.png"):
        data = (rep / p).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 5000, p
    md = (rep / "series.md").read_text()
    assert md.count("**yes**") + md.count("**no**") >= 6
    d = {(r["style"], r["input"], int(r["cells"]), int(r["load_fF"])): float(r["delay_ps"])
         for r in rows}
    for style in bench.STYLES:
        for inp in bench.INPUTS:
            # an RC chain: more load, or one more cell in series, cannot be faster
            loads = [d[(style, inp, bench.LOAD_SERIES, round(c * 1e15))] for c in bench.LOADS]
            assert all(b > a for a, b in zip(loads, loads[1:])), (style, inp, loads)
            ser = [d[(style, inp, n, round(bench.SERIES_LOAD * 1e15))] for n in bench.SERIES]
            assert all(b > a for a, b in zip(ser, ser[1:])), (style, inp, ser)
            # positive and below the period (the bench checks that every edge settled)
            assert all(0 < v < float(rows[0]["period_ns"]) * 1e3 for v in loads + ser)
