"""umpa_inv_x1: input inverter (buffers a primary input or a select line), Y = !A."""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import SUPPLY_EDGE, CellSpec

SPEC = CellSpec(
    name="umpa_inv_x1", kind="inverter", function="Y = !A",
    inputs=("A",), outputs=("Y",),
    logic=lambda v: {"Y": 1 - v["A"]},
)

# outer contacts a neighbour may share (slices/edges.py): (left, right), unmirrored
MERGE_EDGES = (SUPPLY_EDGE, "Y")

WN, WP = 1100, 1400


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 4)
    b.rails()
    b.island("n", 1, ["VGND", "A", "Y"], w=WN)
    b.island("p", 1, ["VPWR", "A", "Y"], w=WP)
    b.li_v(1, "n", "rail_b")
    b.li_v(1, "p", "rail_t")
    b.pin("Y", 3, "n", "p", "output")
    b.pin("A", 2, "nb", "pb", "input")
    return b
