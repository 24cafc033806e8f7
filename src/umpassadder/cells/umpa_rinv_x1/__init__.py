"""umpa_rinv_x1: restoring inverter with pfet keeper, x1.  Y = !A, A may be reduced-swing."""
from __future__ import annotations

from umpassadder.cells import restoring as rs
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_rinv_x1", kind="restoring", function="Y = !A (keeper restores A to VPWR)",
    inputs=("A",), outputs=("Y",), logic=lambda v: {"Y": 1 - v["A"]},
)


def build() -> CellBuilder:
    # cols: 1 VPWR | 3 keeper gate Y | 5 keeper drain A | 7 Y | 8 A | 9 supplies
    b = CellBuilder(SPEC.name, 11)
    b.rails()
    b.island("p", 1, ["VPWR", "Y", "A"], w=rs.WK, lengths={1: rs.LK}, step=2)
    b.li_v(1, "p", "rail_t")
    b.island("n", 7, ["Y", "A", "VGND"], w=rs.WN)
    b.island("p", 7, ["Y", "A", "VPWR"], w=rs.WP)
    b.li_v(9, "n", "rail_b")
    b.li_v(9, "p", "rail_t")
    b.pin("Y", 7, "n", "p", "output")
    b.li_h("gap", 7, 3)                 # Y -> keeper gate
    b.li_v(5, "p", "chan_t")            # keeper drain -> A over the top channel
    b.li_h("chan_t", 5, 8)
    b.pin("A", 8, "nb", "chan_t", "input")
    return b
