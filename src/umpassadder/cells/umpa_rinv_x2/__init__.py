"""umpa_rinv_x2: restoring inverter with pfet keeper, 2 fingers.  Y = !A."""
from __future__ import annotations

from umpassadder.cells import restoring as rs
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import SUPPLY_EDGE, CellSpec

SPEC = CellSpec(
    name="umpa_rinv_x2", kind="restoring", function="Y = !A (keeper restores A to VPWR)",
    inputs=("A",), outputs=("Y",), logic=lambda v: {"Y": 1 - v["A"]},
)

# outer contacts a neighbour may share (slices/edges.py): (left, right), unmirrored
MERGE_EDGES = (SUPPLY_EDGE, "A")
FINGERS = 2


def build() -> CellBuilder:
    return rs.build_drive(SPEC.name, FINGERS)
