"""umpa_n1: NMOS pass-transistor BDD node (paper Fig. 8, N1), select inverter inside.

Y = S ? D1 : D0.  Y is reduced-swing (an NMOS passes a high level one Vth down);
restore it with umpa_rinv_* before it drives a gate.
"""
from __future__ import annotations

from umpassadder.cells import passcells as pc
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import SUPPLY_EDGE, CellSpec

SPEC = CellSpec(
    name="umpa_n1", kind="pass-nmos", function="Y = S ? D1 : D0",
    inputs=("S", "D0", "D1"), outputs=("Y",),
    logic=lambda v: {"Y": v["D1"] if v["S"] else v["D0"]},
    reduced_swing=("Y",), asymmetric=("S", "D0"),
)

# outer contacts a neighbour may share (slices/edges.py): (left, right), unmirrored
MERGE_EDGES = (SUPPLY_EDGE, "D1")


def build() -> CellBuilder:
    # cols: 1 supplies | 2 S | 3 SB | 5 D0 | 6 SB | 7 Y | 8 S | 9 D1
    b = CellBuilder(SPEC.name, 10)
    b.rails()
    g, sb = pc.select_inverter(b, 1)
    c = pc.nmos_node(b, 5, "D0", "D1", "Y")
    b.li_v(sb, "p", "chan_t")                  # SB -> pass gate over the top channel
    b.li_h("chan_t", sb, c["SB"])
    b.li_v(c["SB"], "chan_t", "pc")
    b.li_h("chan_b", g, c["S"])                # S -> pass gate, under the cell
    b.li_v(c["S"], "chan_b", "pc")
    b.pin("S", g, "chan_b", "pb", "input")
    b.pin("D0", c["D0"], "n", "pb", "input")
    b.pin("Y", c["Y"], "n", "pb", "output")
    b.pin("D1", c["D1"], "n", "pb", "input")
    return b
