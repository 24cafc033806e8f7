"""umpa_tielo: tie-low (LO = VGND level through an nfet, never a gate on a rail), for a
flow's tie insertion (LEF CLASS CORE TIELOW).  The same cross-coupled pair as umpa_tie,
with only LO a pin."""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.cells.umpa_tie import build_tie

SPEC = CellSpec(
    name="umpa_tielo", kind="tie", function="LO = 0",
    inputs=(), outputs=("LO",), logic=lambda v: {"LO": 0},
    notes="DC test: LO = VGND within 1 mV under its real load; output resistance stated.",
)


def build() -> CellBuilder:
    return build_tie(SPEC.name, SPEC.outputs)
