"""umpa_aoi22_x1: static CMOS AND-OR-invert, Y = !(A1&A2 | B1&B2).

One island per side on the gate order A1, A2, B1, B2:
n [VGND, A1, x, A2, Y, B1, y, B2, VGND] (two stacks from VGND to Y),
p [P1, A1, VPWR, A2, P1, B1, Y, B2, P1] (A1 || A2 from VPWR to P1, B1 || B2 from P1 to Y).
Y: the n drain (slot 5) runs down into the bottom channel to slot 7, whose n diffusion
is an uncontacted series node, and up over it to the p drain.  P1: slots 5 and 9 join
in the top channel; slot 1 (beyond the VPWR strip) is stitched to slot 5 on met1.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import P_TRACKS_IN

SPEC = CellSpec(
    name="umpa_aoi22_x1", kind="static", function="Y = !(A1&A2 | B1&B2)",
    inputs=("A1", "A2", "B1", "B2"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - ((v["A1"] & v["A2"]) | (v["B1"] & v["B2"]))},
    asymmetric=("A2", "B1"),
)

WN, WP = 1100, 1400
T_P = P_TRACKS_IN[0]         # P1 stitch over the p contacts


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 10)
    b.rails()
    b.island("n", 1, ["VGND", "A1", "", "A2", "Y", "B1", "", "B2", "VGND"], w=WN)
    b.island("p", 1, ["P1", "A1", "VPWR", "A2", "P1", "B1", "Y", "B2", "P1"], w=WP)
    b.li_v(1, "n", "rail_b")
    b.li_v(9, "n", "rail_b")
    b.li_v(3, "p", "rail_t")
    # Y: n drain 5 -> bottom channel -> slot 7 -> p drain 7
    b.li_v(5, "n", "chan_b")
    b.li_h("chan_b", 5, 7)
    b.li_v(7, "chan_b", "p")
    # P1: 5 and 9 in the top channel, 1 on met1
    b.li_v(5, "p", "chan_t")
    b.li_v(9, "p", "chan_t")
    b.li_h("chan_t", 5, 9)
    b.m1_stitch(T_P, 1, 5)
    b.pin("Y", 7, "chan_b", "p", "output")
    for net, k in (("A1", 2), ("A2", 4), ("B1", 6), ("B2", 8)):
        b.pin(net, k, "nb", "pb", "input")
    return b
