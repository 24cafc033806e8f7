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


def test_slice_shares_sum_to_one_and_routing_is_beyond_the_packed_width() -> None:
    """One row, one umpa_n1sb (6 columns) in a 30-column slice: the packed row is the
    ends, the two end taps and the cell; the router added the rest."""
    from umpassadder.slices.placement import Placement
    from umpassadder.slices.problem import END_W, LEFT, RIGHT, TAP_W
    pl = Placement("t", 1, 30)
    pl.cells = {"x1": (0, LEFT)}
    pl.fill = [("umpa_end", 0, 0), ("umpa_tap", 0, END_W), ("umpa_tap", 0, 30 - RIGHT),
               ("umpa_end", 0, 30 - END_W)] + [("umpa_end", 0, c) for c in range(LEFT + 6, 30 - RIGHT)]
    row = density.slice_row(pl, {"x1": "umpa_n1sb"})
    packed = LEFT + 6 + RIGHT
    assert density.packed_width(6) == packed
    assert row.routing == pytest.approx((30 - packed) / 30)
    assert row.cells == pytest.approx(6 / 30) and row.taps == pytest.approx(2 * TAP_W / 30)
    assert row.cells + row.taps + row.ends + row.routing == pytest.approx(1.0)
    # a row longer than the tap pitch needs an inner tap in its packed width
    from umpassadder.slices.problem import TAP_PITCH
    assert density.taps_needed(density.packed_width(2 * TAP_PITCH)) >= 1


def test_every_cell_states_its_hvl_anchor_or_none(cells: list[density.CellRow]) -> None:
    from umpassadder.views import hvl_compare
    text = density.render(cells, [])
    for c in cells:
        line = next(ln for ln in text.splitlines() if ln.startswith(f"| {c.name} |"))
        anchor = hvl_compare.HVL.get(density.SAME_FUNCTION.get(c.name, c.name))
        if anchor:
            assert f"{anchor[0]}" in line and f"{anchor[1]:.2f} um^2" in line, line
        else:
            assert line.endswith(f"| {density.NO_FIGURE} |"), line
    assert "umpa_nand2_x1" in hvl_compare.HVL and "mux2_1 (12 T): 21.49" in text


@pytest.mark.slow
def test_committed_density_report_is_a_fresh_render(slice_build) -> None:  # type: ignore[no-untyped-def]
    """reports/density.md equals what `umpassadder density` renders now from the cells,
    the slices built from source in this session and the committed Liberty."""
    from pathlib import Path
    out, _results = slice_build
    fresh = density.render(density.cell_rows(), density.slice_rows(out))
    committed = Path(__file__).resolve().parents[1] / "reports" / "density.md"
    assert committed.read_text() == fresh, "reports/density.md is stale: run `umpassadder density`"


def test_every_static_cell_is_compared_with_hvl(cells: list[density.CellRow]) -> None:
    """Issue 13's comparison names every static cell: area, transistors, tt and ss delay
    from our Liberty; the hvl figure and ratio where the issue quotes one, "no public
    figure" otherwise; and each missed target is a row for the unmet list."""
    from umpassadder.views import hvl_compare
    rows = density.hvl_rows(cells)
    assert [r.cell for r in rows] == ["umpa_inv_x1", *library.STATIC_CELLS]
    by = {c.name: c for c in cells}
    for r in rows:
        assert r.area_um2 == by[r.cell].area_um2 and r.transistors == by[r.cell].transistors > 0
        assert r.delay_tt_ns and r.delay_ss_ns and r.delay_ss_ns > r.delay_tt_ns, r.cell
        assert (r.hvl is None) == (r.cell not in hvl_compare.HVL)
    text = "\n".join(hvl_compare.render(rows))
    for r in rows:
        line = next(ln for ln in text.splitlines() if ln.startswith(f"| {r.cell} |"))
        assert (hvl_compare.NO_FIGURE in line) == (r.hvl is None or r.hvl_delay is None), line
    # every missed target is a figure for reports/unmet.md; a met one is not
    figs = {f: got for f, _t, got in hvl_compare.targets(rows)}
    for r in rows:
        if r.area_ratio is not None:
            assert f"{r.cell} area / hvl {r.hvl}" in figs
    assert not any(r.cell == "umpa_inv_x2" for r in rows if r.area_ratio is not None)


def test_hvl_targets_catch_a_slower_cell(tmp_path) -> None:
    """Planted fault: a Liberty whose nand2_x1 tables are 1.5 x slower makes its delay
    ratio miss the target (1.10 x)."""
    import re
    from umpassadder.views import hvl_compare
    from umpassadder.views import liberty as lib
    text = lib.lib_path("tt").read_text()
    i = text.index("cell (umpa_nand2_x1)")
    j = text.index("\n  cell (", i + 10)

    def times(v: re.Match) -> str:         # the table's values only, not its axes
        return re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", lambda x: repr(1.5 * float(x.group(0))),
                      v.group(0))

    def slow(m: re.Match) -> str:
        return re.sub(r"values\s*\(.*?\)\s*;", times, m.group(0), flags=re.S)
    cell = re.sub(r"(cell_rise|cell_fall)\s*\([^)]*\)\s*\{.*?\}", slow, text[i:j], flags=re.S)
    bad = tmp_path / "slow.lib"
    bad.write_text(text[:i] + cell + text[j:])
    area = {"umpa_nand2_x1": 11.43}
    good = hvl_compare.rows(area, lib.lib_path("tt"), lib.lib_path("ss"))[0]
    worse = hvl_compare.rows(area, bad, lib.lib_path("ss"))[0]
    assert good.delay_ratio <= hvl_compare.DELAY_RATIO_MAX < worse.delay_ratio
