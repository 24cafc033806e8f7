"""Liberty regeneration: ``umpassadder liberty``'s characterisation of every cell at tt and
ss (ngspice on the Magic-extracted cells) must write the committed files' numbers
(tolerance 0 at the 5 printed digits: ngspice and pinned Magic are deterministic).  The
characterisation runs once per session (conftest ``cell_liberty``; test_flop reads the
flop's tables from it).  The compare's planted fault (one changed number) is in
test_liberty.py."""
from __future__ import annotations

from pathlib import Path

import pytest

from umpassadder.views import liberty as lib
from umpassadder.views import libread

LIBS = {c: lib.lib_path(c) for c in lib.CORNERS}


@pytest.mark.slow
def test_regeneration_equals_committed(cell_liberty: tuple[list[Path], dict]) -> None:
    """ngspice and Magic are deterministic: the regenerated files must carry the same
    numbers (tolerance 0 at the 5 printed digits)."""
    paths, _ = cell_liberty
    assert [p.name for p in paths] == [LIBS[c].name for c in lib.CORNERS]
    for c, p in zip(lib.CORNERS, paths):
        assert libread.compare(LIBS[c], p, 0.0) == [], c
