"""umpa_tiehi: tie-high (HI = VPWR level through a pfet, never a gate on a rail), for a
flow's tie insertion (LEF CLASS CORE TIEHIGH).  The same cross-coupled pair as umpa_tie,
with only HI a pin."""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.cells.umpa_tie import build_tie

SPEC = CellSpec(
    name="umpa_tiehi", kind="tie", function="HI = 1",
    inputs=(), outputs=("HI",), logic=lambda v: {"HI": 1},
    notes="DC test: HI = VPWR within 1 mV under its real load; output resistance stated.",
)


def build() -> CellBuilder:
    return build_tie(SPEC.name, SPEC.outputs)
