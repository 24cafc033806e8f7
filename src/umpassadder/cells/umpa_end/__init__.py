"""umpa_end: row end cap, one column: rails and the n-well run to the row's edge so
the last logic or tap cell keeps its well enclosure (difftap.17/19)."""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_end", kind="end", function="row end (no devices)",
    inputs=(), outputs=(), logic=None,
    notes="DC test: rails continuous, no current between VPWR and VGND.",
)


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 1)
    b.rails()
    return b
