"""umpa_nand3_x1: static CMOS 3-input NAND, Y = !(A & B & C).

n: [VGND, A, -, B, -, C, Y] (series stack VGND-A-B-C-Y), p: [VPWR, A, Y, B, VPWR, C, Y]
on slots 1-7.  Y: slot 7 joins n and p, and runs under the cell in the bottom li1
channel to slot 3, whose strip rises over the uncontacted stack node to the p drain.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_nand3_x1", kind="static", function="Y = !(A & B & C)",
    inputs=("A", "B", "C"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - (v["A"] & v["B"] & v["C"])},
    asymmetric=("A", "C"),
)


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 8)
    b.rails()
    b.island("n", 1, ["VGND", "A", "", "B", "", "C", "Y"])
    b.island("p", 1, ["VPWR", "A", "Y", "B", "VPWR", "C", "Y"])
    b.li_v(1, "n", "rail_b")
    b.li_v(1, "p", "rail_t")
    b.li_v(5, "p", "rail_t")
    b.li_v(7, "chan_b", "p")
    b.li_h("chan_b", 3, 7)
    b.li_v(3, "chan_b", "p")
    b.pin("Y", 7, "chan_b", "p", "output")
    b.pin("A", 2, "nb", "pb", "input")
    b.pin("B", 4, "nb", "pb", "input")
    b.pin("C", 6, "nb", "pb", "input")
    return b
