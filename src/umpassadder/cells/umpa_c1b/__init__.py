"""umpa_c1b: CMOS-TG BDD node with output inverter (paper Fig. 8, C1B).

YB = !(S ? D1 : D0).  The TG node is full swing, so the output inverter needs no keeper.
"""
from __future__ import annotations

from umpassadder.cells import passcells as pc
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import track_y

SPEC = CellSpec(
    name="umpa_c1b", kind="pass-tg", function="YB = !(S ? D1 : D0)",
    inputs=("S", "D0", "D1"), outputs=("YB",),
    logic=lambda v: {"YB": 1 - (v["D1"] if v["S"] else v["D0"])},
    asymmetric=("S", "D0"),
)

# outer contacts a neighbour may share (slices/edges.py): (left, right), unmirrored
MERGE_EDGES = (None, "YB")

WN, WP = 1100, 1400


def build() -> CellBuilder:
    # slots: 1 edge | 2-6 TG node | 8 SB, 9 S, 10 supplies | 12 supplies, 13 X, 14 YB
    b = CellBuilder(SPEC.name, 15)
    b.rails()
    c = pc.tg_node(b, 2, "D0", "D1", "X", pin0="D0")
    g, sb = pc.select_inverter(b, 8, supply_left=False)
    b.poly_bridge(g, c["S"], keep=g)
    b.li_v(sb, "p", "chan_t")
    b.li_h("chan_t", c["SB"], sb)
    b.li_v(c["SB"], "chan_t", "pc")
    b.island("n", 12, ["VGND", "X", "YB"], w=WN)
    b.island("p", 12, ["VPWR", "X", "YB"], w=WP)
    b.li_v(12, "n", "rail_b")
    b.li_v(12, "p", "rail_t")
    b.li_to(13, "pc", track_y(pc.LINK_TRACK))
    b.m1_stitch(pc.LINK_TRACK, c["Y"], 13)     # node X -> output inverter gate
    b.pin("S", g, "nb", "pb", "input")
    b.pin("YB", 14, "n", "p", "output")
    b.pin("D0", c["inner"], "p", "p", "input")
    b.pin("D1", c["outer"], "p", "p", "input")
    return b
