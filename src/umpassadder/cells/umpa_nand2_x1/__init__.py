"""umpa_nand2_x1: static CMOS 2-input NAND, Y = !(A & B).

n: [VGND, A, -, B, Y] (series stack, A next to VGND), p: [VPWR, A, Y, B, VPWR] on slots
1-5.  Y joins its n drain (slot 5) and p drain (slot 3) under the cell through the
bottom li1 channel; the slot-3 strip rises over the uncontacted stack node.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_nand2_x1", kind="static", function="Y = !(A & B)",
    inputs=("A", "B"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - (v["A"] & v["B"])},
    asymmetric=("A", "B"),
)


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 6)
    b.rails()
    b.island("n", 1, ["VGND", "A", "", "B", "Y"])
    b.island("p", 1, ["VPWR", "A", "Y", "B", "VPWR"])
    b.li_v(1, "n", "rail_b")
    b.li_v(1, "p", "rail_t")
    b.li_v(5, "p", "rail_t")
    b.li_v(5, "n", "chan_b")
    b.li_h("chan_b", 3, 5)
    b.li_v(3, "chan_b", "p")
    b.pin("Y", 3, "chan_b", "p", "output")
    b.pin("A", 2, "nb", "pb", "input")
    b.pin("B", 4, "nb", "pb", "input")
    return b
