"""Liberty re-simulation: every arc of every cell, at the two table corners and the
middle of each table, simulated again (ngspice on the extracted cell) and compared with
the committed library within 10 %; the planted fault (a halved delay table) is caught.
Apart from test_liberty.py so that xdist runs it beside the regeneration."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from umpassadder.cells import library
from umpassadder.cells.arcs import arcs
from umpassadder.views import liberty as lib
from umpassadder.views import resim

LIBS = {c: lib.lib_path(c) for c in lib.CORNERS}


@pytest.mark.slow
@pytest.mark.parametrize("corner", lib.CORNERS)
def test_resimulation_matches_tables(corner: str, tmp_path: Path, record_property) -> None:  # type: ignore[no-untyped-def]
    """Every arc of every cell at the two table corners and the middle, within 10 %."""
    res = resim.check(LIBS[corner], corner, tmp_path)
    want = sorted(f"{n} {a.pin}->{a.out} {s:g}ns/{l * 1e3:g}fF"
                  for n in library.CELL_NAMES for a in arcs(library.spec(n))
                  for s, l in ((lib.SLEWS_NS[i], lib.LOADS_PF[j]) for i, j in resim.POINTS))
    assert sorted(r.item for r in res) == want and len(want) > 3 * 30
    worst = max(res, key=lambda r: max(r.figures["cell_rise_err_pct"], r.figures["cell_fall_err_pct"]))
    record_property(f"resim_{corner}", f"{len(res)} arc-points, worst {worst.item}: {worst.detail}")
    bad = [r.line() for r in res if not r.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.slow
def test_resimulation_catches_a_halved_delay_table(tmp_path: Path, record_property) -> None:  # type: ignore[no-untyped-def]
    cell = "umpa_rinv_x1"
    text = LIBS["tt"].read_text()
    start = text.index(f"cell ({cell})")
    i = text.index('cell_rise ("delay_5x5")', start)
    j = text.index("}", i)
    head, values = text[i:j].split("values", 1)
    block = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda m: repr(float(m.group(0)) / 2), values)
    bad = tmp_path / "halved.lib"
    bad.write_text(text[:i] + head + "values" + block + text[j:])
    res = resim.check(bad, "tt", tmp_path / "w", names=[cell])
    assert len(res) == 3 and all(not r.ok for r in res), [r.line() for r in res]
    assert all(r.figures["cell_rise_err_pct"] > 10 for r in res)
    assert all(r.figures["cell_fall_err_pct"] <= 10 for r in res)     # only the planted table
    record_property("caught", f"Liberty {cell} cell_rise halved: re-simulation at 3 points: "
                              f"{res[0].detail[:140]}")
