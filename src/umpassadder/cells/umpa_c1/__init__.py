"""umpa_c1: CMOS transmission-gate BDD node (paper Fig. 8, C1), select inverter inside.

Y = S ? D1 : D0, full swing (each TG passes both levels).
"""
from __future__ import annotations

from umpassadder.cells import passcells as pc
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import SUPPLY_EDGE, CellSpec

SPEC = CellSpec(
    name="umpa_c1", kind="pass-tg", function="Y = S ? D1 : D0",
    inputs=("S", "D0", "D1"), outputs=("Y",),
    logic=lambda v: {"Y": v["D1"] if v["S"] else v["D0"]},
    asymmetric=("S", "D0"),
)

# outer contacts a neighbour may share (slices/edges.py): (left, right), unmirrored
MERGE_EDGES = (None, SUPPLY_EDGE)


def build() -> CellBuilder:
    # slots: 1 loop edge | 2-6 TG node | 8 SB | 9 S | 10 supplies
    b = CellBuilder(SPEC.name, 11)
    b.rails()
    c = pc.tg_node(b, 2, "D0", "D1", "Y", pin0="D0")
    g, sb = pc.select_inverter(b, 8, supply_left=False)
    b.poly_bridge(g, c["S"], keep=g)           # S: inverter gate + pass gates, one contact
    b.li_v(sb, "p", "chan_t")                  # SB over the top channel to the pass gates
    b.li_h("chan_t", c["SB"], sb)
    b.li_v(c["SB"], "chan_t", "pc")
    b.pin("S", g, "nb", "pb", "input")
    b.pin("Y", c["Y"], "n", "p", "output")
    b.pin("D0", c["inner"], "p", "p", "input")
    b.pin("D1", c["outer"], "p", "p", "input")
    return b
