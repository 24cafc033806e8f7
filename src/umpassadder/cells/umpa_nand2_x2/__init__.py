"""umpa_nand2_x2: static CMOS 2-input NAND, 2 fingers (drive x2), Y = !(A & B).

n: [VGND, A, -, B, Y, B, -, A, VGND] (two series stacks sharing Y, A next to VGND in
both), p: [VPWR, A, Y, B, VPWR, B, Y, A, VPWR] on slots 1-9.  The B gates (4, 6) share a
poly bridge.  Y: n drain (slot 5) down to the bottom li1 channel, which carries it to
slots 3 and 7, whose strips rise over the uncontacted stack nodes to the p drains.  The
A gates (2, 8) are enclosed by the Y strips, so they are joined on a met1 stitch over
the p band.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import P_TRACKS_IN, track_y

SPEC = CellSpec(
    name="umpa_nand2_x2", kind="static", function="Y = !(A & B)",
    inputs=("A", "B"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - (v["A"] & v["B"])},
    asymmetric=("A", "B"),
)
T_A = P_TRACKS_IN[-1]


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 10)
    b.rails()
    b.island("n", 1, ["VGND", "A", "", "B", "Y", "B", "", "A", "VGND"])
    b.island("p", 1, ["VPWR", "A", "Y", "B", "VPWR", "B", "Y", "A", "VPWR"])
    for c in (1, 9):
        b.li_v(c, "n", "rail_b")
    for c in (1, 5, 9):
        b.li_v(c, "p", "rail_t")
    b.poly_bridge(4, 6)
    b.li_v(5, "n", "chan_b")
    b.li_h("chan_b", 3, 7)
    for c in (3, 7):
        b.li_v(c, "chan_b", "p")
    for c in (2, 8):
        b.li_to(c, "pc", track_y(T_A))
    b.m1_stitch(T_A, 2, 8, pin="A")
    b.pin("Y", 3, "chan_b", "p", "output")
    b.pin("A", 2, "nb", "pb", "input")
    b.pin("B", 4, "nb", "pb", "input")
    return b
