"""umpa_rinv_x1: restoring inverter with pfet keeper, x1.  Y = !A, A may be reduced-swing."""
from __future__ import annotations

from umpassadder.cells import restoring as rs
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import SUPPLY_EDGE, CellSpec

SPEC = CellSpec(
    name="umpa_rinv_x1", kind="restoring", function="Y = !A (keeper restores A to VPWR)",
    inputs=("A",), outputs=("Y",), logic=lambda v: {"Y": 1 - v["A"]},
)

# outer contacts a neighbour may share (slices/edges.py): (left, right), unmirrored
MERGE_EDGES = ("VPWR", SUPPLY_EDGE)


def build() -> CellBuilder:
    # slots: 1 VPWR | 2.5 keeper gate Y | 4 keeper drain A | 6 Y | 7 A | 8 supplies
    b = CellBuilder(SPEC.name, 9)
    b.rails()
    kdrain = rs.keeper(b, 1, "A", "Y")
    b.island("n", 6, ["Y", "A", "VGND"], w=rs.WN)
    b.island("p", 6, ["Y", "A", "VPWR"], w=rs.WP)
    b.li_v(8, "n", "rail_b")
    b.li_v(8, "p", "rail_t")
    b.pin("Y", 6, "n", "p", "output")
    b.li_h("gap", 6, 2.5)               # Y -> keeper gate
    b.li_v(kdrain, "p", "chan_t")       # keeper drain -> A over the top channel
    b.li_h("chan_t", kdrain, 7)
    b.pin("A", 7, "nb", "chan_t", "input")
    return b
