"""umpa_nor2_x2: static CMOS 2-input NOR, 2 fingers (drive x2), Y = !(A | B).

p: [VPWR, A, -, B, Y, B, -, A, VPWR] (two series stacks sharing Y, A next to VPWR in
both), n: [VGND, A, Y, B, VGND, B, Y, A, VGND] on slots 1-9.  The B gates (4, 6) share a
poly bridge.  Y: p drain (slot 5) up to the top li1 channel, which carries it to slots
3 and 7, whose strips come down over the uncontacted stack nodes to the n drains.  The
A gates (2, 8) are enclosed by the Y strips, so they are joined on a met1 stitch over
the n band.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import N_TRACKS_IN, track_y

SPEC = CellSpec(
    name="umpa_nor2_x2", kind="static", function="Y = !(A | B)",
    inputs=("A", "B"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - (v["A"] | v["B"])},
    asymmetric=("A", "B"),
)
T_A = N_TRACKS_IN[0]


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 10)
    b.rails()
    b.island("n", 1, ["VGND", "A", "Y", "B", "VGND", "B", "Y", "A", "VGND"])
    b.island("p", 1, ["VPWR", "A", "", "B", "Y", "B", "", "A", "VPWR"])
    for c in (1, 5, 9):
        b.li_v(c, "n", "rail_b")
    for c in (1, 9):
        b.li_v(c, "p", "rail_t")
    b.poly_bridge(4, 6)
    b.li_v(5, "p", "chan_t")
    b.li_h("chan_t", 3, 7)
    for c in (3, 7):
        b.li_v(c, "n", "chan_t")
    for c in (2, 8):
        b.li_to(c, "pc", track_y(T_A))
    b.m1_stitch(T_A, 2, 8, pin="A")
    b.pin("Y", 3, "n", "chan_t", "output")
    b.pin("A", 2, "nb", "pb", "input")
    b.pin("B", 4, "nb", "pb", "input")
    return b
