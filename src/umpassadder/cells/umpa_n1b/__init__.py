"""umpa_n1b: NMOS pass BDD node with restoring output inverter (paper Fig. 8, N1B).

YB = !(S ? D1 : D0).  The pass node X is reduced-swing; the output inverter's pfet
keeper pulls X to VPWR once YB is low, so YB is full swing and no static current flows.
"""
from __future__ import annotations

from umpassadder.cells import passcells as pc
from umpassadder.cells import restoring as rs
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import SUPPLY_EDGE, CellSpec

SPEC = CellSpec(
    name="umpa_n1b", kind="pass-nmos", function="YB = !(S ? D1 : D0)",
    inputs=("S", "D0", "D1"), outputs=("YB",),
    logic=lambda v: {"YB": 1 - (v["D1"] if v["S"] else v["D0"])},
    asymmetric=("S", "D0"), extra={"internal_reduced_swing": "X"},
)

# outer contacts a neighbour may share (slices/edges.py): (left, right), unmirrored
MERGE_EDGES = (SUPPLY_EDGE, SUPPLY_EDGE)


def build() -> CellBuilder:
    # slots: 1-3 select inverter | 5-9 node (X at 7) | 11, 12.5, 14 keeper | 16 YB, 17 X, 18 supplies
    b = CellBuilder(SPEC.name, 19)
    b.rails()
    g, sb = pc.select_inverter(b, 1)
    c = pc.nmos_node(b, 5, "D0", "D1", "X")
    b.li_v(sb, "p", "chan_t")                  # SB over the top channel
    b.li_h("chan_t", sb, c["SB"])
    b.li_v(c["SB"], "chan_t", "pc")
    b.li_h("chan_b", g, c["S"])
    b.li_v(c["S"], "chan_b", "pc")
    b.li_v(c["X"], "n", "pb")
    kdrain = rs.keeper(b, 11, "X", "YB")
    b.island("n", 16, ["YB", "X", "VGND"], w=rs.WN)
    b.island("p", 16, ["YB", "X", "VPWR"], w=rs.WP)
    b.li_v(18, "n", "rail_b")
    b.li_v(18, "p", "rail_t")
    b.li_h("gap", 16, 12.5)                    # YB -> keeper gate
    b.li_v(kdrain, "p", "chan_t")              # keeper drain -> inverter gate (X)
    b.li_h("chan_t", kdrain, 17)
    b.li_v(17, "nb", "chan_t")
    b.m1_stitch(pc.KEEP_TRACK, c["X"], kdrain)  # pass node X -> restoring inverter
    b.pin("S", g, "chan_b", "pb", "input")
    b.pin("D0", c["D0"], "n", "pb", "input")
    b.pin("D1", c["D1"], "n", "pb", "input")
    b.pin("YB", 16, "n", "p", "output")
    return b
