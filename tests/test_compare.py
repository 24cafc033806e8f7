"""The comparison table (sim/compare.py, ``umpassadder compare``).

Fast: the ratio arithmetic on made-up figures (mirror4 = 1.00, every slice present), the
paper's Table 1 numbers against the reference text, CLI bad input.  The real command
on all seven slices runs in test_sim_all.py.
"""
from __future__ import annotations

import csv
import re
import subprocess
import sys
from pathlib import Path

import pytest

from umpassadder.sim import compare
from umpassadder.sim.slicesim import SliceSim

REFS = Path(__file__).resolve().parents[1] / "docs" / "references"


def reference(title: str) -> Path:
    """The reference document whose English title INDEX.md gives as ``title``."""
    for line in (REFS / "INDEX.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[3] == title:
            return REFS / cells[0]
    raise AssertionError(f"docs/references/INDEX.md lists no document titled {title!r}")


def _sim(name: str, corner: str, delay: float, energy: float, area: float,
         devices: int) -> SliceSim:
    return SliceSim(name, corner, 3.3, True, "ok", None,
                    {"delay_ps": delay, "c0_c4_ps": delay / 2, "energy_pJ": energy,
                     "area_um2": area, "devices": devices, "leak_nA": 0.1, "netlist": "c"})


def test_ratios_to_mirror4(tmp_path: Path) -> None:
    corners = ["tt", "ss"]
    sims = {"mirror4": [_sim("mirror4", "tt", 1000, 2.0, 500, 112),
                        _sim("mirror4", "ss", 1500, 1.8, 500, 112)],
            "csa4_tg": [_sim("csa4_tg", "tt", 1500, 3.0, 1000, 200),
                        _sim("csa4_tg", "ss", 2400, 2.7, 1000, 200)]}
    cuts = {"mirror4": {"single_cuts": 4.0}, "csa4_tg": {"single_cuts": 10.0}}
    rows = compare.build_rows(sims, cuts, corners)
    by = {r.slice: r for r in rows}
    assert set(by) == {"mirror4", "csa4_tg"}
    assert all(v == 1.0 for v in by["mirror4"].ratios.values())
    assert set(by["mirror4"].ratios) >= {"transistors", "area", "delay", "energy", "ed",
                                         "single_cuts", "delay_ss"}
    r = by["csa4_tg"].ratios
    assert r["delay"] == 1.5 and r["energy"] == 1.5 and r["ed"] == 2.25
    assert r["delay_ss"] == 1.6 and r["area"] == 2.0 and r["single_cuts"] == 2.5
    md, cp = tmp_path / "compare.md", tmp_path / "compare.csv"
    compare.write_table(rows, corners, md, cp, "test")
    table = list(csv.DictReader(cp.open()))
    assert [t["slice"] for t in table] == ["mirror4", "csa4_tg"]
    assert table[0]["ratio_delay"] == "1" and table[1]["paper_ed"] == "0.7"
    assert "HYBRID-CSA" in md.read_text()


def test_failed_sim_is_a_note_not_a_figure() -> None:
    bad = _sim("csa4_nmos", "tt", 1, 1, 1, 1)
    bad.ok, bad.detail = False, "A=1 B=2 C0=0 ...: S2 expected 1 got 0"
    rows = compare.build_rows({"csa4_nmos": [bad]}, {}, ["tt"])
    assert "delay_tt_ps" not in rows[0].figures and rows[0].notes


def test_paper_table1_copied_exactly() -> None:
    """The parenthesised ratios of Table 1 in the reference text, column by column."""
    text = reference(compare.PAPER).read_text()
    start = text.index("Table 1 Simulation results")
    block = text[start:text.index("\n", text.index("ED 積", start))]
    rows = [ln for ln in block.splitlines() if "\t" in ln][1:]
    cols = ["CMOS-CLA-2", "NMOS-CSA", "CMOSTG-CSA", "HYBRID-CSA"]
    found: dict[str, dict[str, float]] = {c: {} for c in cols}
    for key, ln in zip(["transistors", "area", "delay", "energy", "ed"], rows):
        nums = [float(x) for x in re.findall(r"\(([\d.]+)\)", ln)]
        nums = nums[-4:]
        for c, v in zip(cols, nums):
            found[c][key] = v
    for adder, want in compare.PAPER_TABLE1.items():
        assert found[adder] == want, (adder, found[adder])


@pytest.mark.parametrize("argv", [["compare", "nosuchslice"],
                                  ["compare", "--corners", "ff9"],
                                  ["compare", "mirror4", "--vdd", "-1"]])
def test_cli_bad_input(argv: list[str], tmp_path: Path) -> None:
    res = subprocess.run([sys.executable, "-m", "umpassadder.cli", *argv, "--out",
                          str(tmp_path / "o"), "--reports", str(tmp_path / "r")],
                         capture_output=True, text=True, timeout=120)
    assert res.returncode == 2
    lines = [ln for ln in res.stderr.splitlines() if not ln.startswith("INFO")]
    assert len(lines) == 1 and lines[0].startswith("umpassadder: error:"), res.stderr
    assert not (tmp_path / "r").exists()
