"""umpa_nor3_x1: static CMOS 3-input NOR, Y = !(A | B | C).

p: [VPWR, A, -, B, -, C, Y] (series stack VPWR-A-B-C-Y), n: [VGND, A, Y, B, VGND, C, Y]
on slots 1-7.  Y: slot 7 joins n and p, and runs over the cell in the top li1 channel
to slot 3, whose strip comes down over the uncontacted stack node to the n drain.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_nor3_x1", kind="static", function="Y = !(A | B | C)",
    inputs=("A", "B", "C"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - (v["A"] | v["B"] | v["C"])},
    asymmetric=("A", "C"),
)


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 8)
    b.rails()
    b.island("n", 1, ["VGND", "A", "Y", "B", "VGND", "C", "Y"])
    b.island("p", 1, ["VPWR", "A", "", "B", "", "C", "Y"])
    b.li_v(1, "n", "rail_b")
    b.li_v(5, "n", "rail_b")
    b.li_v(1, "p", "rail_t")
    b.li_v(7, "n", "chan_t")
    b.li_h("chan_t", 3, 7)
    b.li_v(3, "n", "chan_t")
    b.pin("Y", 7, "n", "chan_t", "output")
    b.pin("A", 2, "nb", "pb", "input")
    b.pin("B", 4, "nb", "pb", "input")
    b.pin("C", 6, "nb", "pb", "input")
    return b
