"""Every committed leaf-cell .mag equals what its generator writes now."""
from pathlib import Path

import pytest

from umpassadder.cells.generate import generate
from umpassadder.cells.library import CELL_NAMES, spec


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_committed_mag_is_regenerated(cell: str, tmp_path: Path) -> None:
    fresh = generate(cell, tmp_path)
    assert fresh.read_text() == spec(cell).mag.read_text(), (
        f"{cell}.mag is stale: run the generator (umpassadder.cells.generate) and commit")


def test_a_changed_generator_is_seen(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    """The comparison can fail: a generator drawing one more rectangle differs."""
    from umpassadder.cells import umpa_inv_x1
    from umpassadder.cells.geometry import Rect
    from umpassadder.tech import layers as L
    real = umpa_inv_x1.build

    def damaged():  # type: ignore[no-untyped-def]
        b = real()
        b.d.paint(L.M1, Rect(460, 2000, 920, 2270))
        return b
    monkeypatch.setattr(umpa_inv_x1, "build", damaged)
    fresh = generate("umpa_inv_x1", tmp_path)
    assert fresh.read_text() != spec("umpa_inv_x1").mag.read_text()
