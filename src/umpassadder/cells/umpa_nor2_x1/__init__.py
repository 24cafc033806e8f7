"""umpa_nor2_x1: static CMOS 2-input NOR, Y = !(A | B).

p: [VPWR, A, -, B, Y] (series stack, A next to VPWR), n: [VGND, A, Y, B, VGND] on slots
1-5.  Y joins its p drain (slot 5) and n drain (slot 3) over the cell through the top
li1 channel; the slot-3 strip comes down over the uncontacted stack node.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_nor2_x1", kind="static", function="Y = !(A | B)",
    inputs=("A", "B"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - (v["A"] | v["B"])},
    asymmetric=("A", "B"),
)


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 6)
    b.rails()
    b.island("n", 1, ["VGND", "A", "Y", "B", "VGND"])
    b.island("p", 1, ["VPWR", "A", "", "B", "Y"])
    b.li_v(1, "n", "rail_b")
    b.li_v(5, "n", "rail_b")
    b.li_v(1, "p", "rail_t")
    b.li_v(5, "p", "chan_t")
    b.li_h("chan_t", 3, 5)
    b.li_v(3, "n", "chan_t")
    b.pin("Y", 3, "n", "chan_t", "output")
    b.pin("A", 2, "nb", "pb", "input")
    b.pin("B", 4, "nb", "pb", "input")
    return b
