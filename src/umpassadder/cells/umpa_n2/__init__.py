"""umpa_n2: two NMOS pass BDD nodes on one select variable (paper Fig. 8, N2).

Y0 = S ? D01 : D00 and Y1 = S ? D11 : D10, one select inverter for both.  Both outputs
are reduced-swing.
"""
from __future__ import annotations

from umpassadder.cells import passcells as pc
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import SUPPLY_EDGE, CellSpec

SPEC = CellSpec(
    name="umpa_n2", kind="pass-nmos", function="Y0 = S ? D01 : D00; Y1 = S ? D11 : D10",
    inputs=("S", "D00", "D01", "D10", "D11"), outputs=("Y0", "Y1"),
    logic=lambda v: {"Y0": v["D01"] if v["S"] else v["D00"],
                     "Y1": v["D11"] if v["S"] else v["D10"]},
    reduced_swing=("Y0", "Y1"), asymmetric=("S", "D00"),
)

# outer contacts a neighbour may share (slices/edges.py): (left, right), unmirrored
MERGE_EDGES = (SUPPLY_EDGE, "D10")


def build() -> CellBuilder:
    # cols: 1-3 select inverter | 5-9 node 0 | 11-15 node 1 (mirrored)
    b = CellBuilder(SPEC.name, 16)
    b.rails()
    g, sb = pc.select_inverter(b, 1)
    a = pc.nmos_node(b, 5, "D00", "D01", "Y0")
    c = pc.nmos_node(b, 11, "D10", "D11", "Y1", mirror=True)
    b.li_v(sb, "p", "chan_t")                  # SB -> both nodes over the top channel
    b.li_h("chan_t", sb, c["SB"])
    b.li_v(a["SB"], "chan_t", "pc")
    b.li_v(c["SB"], "chan_t", "pc")
    b.li_h("chan_b", g, c["S"])                # S -> both pass gates, under the cell
    b.li_v(a["S"], "chan_b", "pc")
    b.li_v(c["S"], "chan_b", "pc")
    b.pin("S", g, "chan_b", "pb", "input")
    b.pin("D00", a["D00"], "n", "pb", "input")
    b.pin("Y0", a["Y0"], "n", "pb", "output")
    b.pin("D01", a["D01"], "n", "pb", "input")
    b.pin("D11", c["D11"], "n", "pb", "input")
    b.pin("Y1", c["Y1"], "n", "pb", "output")
    b.pin("D10", c["D10"], "n", "pb", "input")
    return b
