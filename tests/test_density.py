"""The density report's figures: cell areas from the drawings, the issue-10 targets, and
the mean area per transistor over the set the target was set on."""
from __future__ import annotations

import pytest

from umpassadder.cells import library
from umpassadder.tech.pitch import H
from umpassadder.views import density


@pytest.fixture(scope="module")
def cells() -> list[density.CellRow]:
    return density.cell_rows()


def test_every_cell_has_a_row_with_its_drawn_area(cells: list[density.CellRow]) -> None:
    assert [c.name for c in cells] == list(library.CELL_NAMES)
    for c in cells:
        assert c.area_um2 == pytest.approx(c.width_um * H / 1000)
        assert c.width_um > 0


def test_mean_is_over_the_pass_adder_cells_only(cells: list[density.CellRow]) -> None:
    logic = [c for c in cells if c.name in library.PASS_CELLS]
    want = sum(c.area_um2 / c.transistors for c in logic) / len(logic)
    assert density.mean_per_transistor(cells) == pytest.approx(want)
    # a denser cell outside the target's set leaves the target's figure alone
    dense = cells + [density.CellRow("umpa_nand2_x1", 0.46, 0.46 * H / 1000, 40)]
    assert density.mean_per_transistor(dense) == pytest.approx(want)


def test_targets_cover_the_issue_table(cells: list[density.CellRow]) -> None:
    rows = density.targets(cells, [])
    figures = [r[0] for r in rows]
    assert figures == ["row height", "umpa_inv_x1 area", "umpa_n2 area", "umpa_fa_mirror area",
                       "mean area per transistor, pass-adder logic cells"]
    by = {c.name: c for c in cells}
    assert rows[2][3] == f"{by['umpa_n2'].area_um2:.2f} um^2"
