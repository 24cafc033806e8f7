"""No tap inside any logic cell (template v2: taps in tap cells only), checked on the
layout itself (the committed .mag and the GDS Magic writes from it), not on LEF pins;
and the planted fault: a p-tap painted into a copy of umpa_inv_x1 is caught."""
from __future__ import annotations

from pathlib import Path

import pytest

from umpassadder.cells.library import CELL_NAMES, spec
from faults import magedit
from umpassadder.tech import layers as L
from umpassadder.verify import magic_flow as mf
from umpassadder.verify import notaps

from tool_required import require_tools


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_no_tap_in_a_logic_cell(cell: str, tmp_path: Path) -> None:
    require_tools("magic")
    gds = mf.write_gds(cell, [spec(cell).folder], tmp_path / f"{cell}.gds")
    res = notaps.check_cell(cell, gds)
    assert res.ok, res.detail
    if spec(cell).kind != "tap":
        assert notaps.mag_tap_types(spec(cell).mag.read_text()) == []


def test_a_tap_painted_into_a_logic_cell_is_caught(tmp_path: Path, record_property) -> None:  # type: ignore[no-untyped-def]
    require_tools("magic")
    text = spec("umpa_inv_x1").mag.read_text()
    bad = magedit.add_rect(text, L.MVPTAP, (100, 230, 160, 270))
    (tmp_path / "umpa_inv_x1.mag").write_text(bad)
    gds = mf.write_gds("umpa_inv_x1", [tmp_path], tmp_path / "bad.gds")
    assert notaps.gds_tap_area(gds, "umpa_inv_x1") > 0
    res = notaps.check_cell("umpa_inv_x1", gds, bad)
    assert not res.ok and L.MVPTAP in res.detail, res.detail
    # the .mag alone catches it too, and the GDS alone (a clean .mag text, the bad GDS)
    assert not notaps.check_cell("umpa_inv_x1", None, bad).ok
    assert not notaps.check_cell("umpa_inv_x1", gds, text).ok
    record_property("caught", f"p-tap in umpa_inv_x1: {res.detail}")
