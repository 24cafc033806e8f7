"""umpa_oai22_x1: static CMOS OR-AND-invert, Y = !((A1|A2) & (B1|B2)).

The dual of umpa_aoi22_x1 on the same gate order A1, A2, B1, B2:
n [N1, A1, VGND, A2, N1, B1, Y, B2, N1] (A1 || A2 from VGND to N1, B1 || B2 from N1 to Y),
p [VPWR, A1, x, A2, Y, B1, y, B2, VPWR] (two stacks from VPWR to Y).
Y: the p drain (slot 5) runs up into the top channel to slot 7, whose p diffusion is an
uncontacted series node, and down over it to the n drain.  N1: slots 5 and 9 join in
the bottom channel; slot 1 (beyond the VGND strip) is stitched to slot 5 on met1.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import N_TRACKS_IN

SPEC = CellSpec(
    name="umpa_oai22_x1", kind="static", function="Y = !((A1|A2) & (B1|B2))",
    inputs=("A1", "A2", "B1", "B2"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - ((v["A1"] | v["A2"]) & (v["B1"] | v["B2"]))},
    asymmetric=("A2", "B1"),
)

WN, WP = 1100, 1400
T_N = N_TRACKS_IN[-1]        # N1 stitch over the n contacts


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 10)
    b.rails()
    b.island("n", 1, ["N1", "A1", "VGND", "A2", "N1", "B1", "Y", "B2", "N1"], w=WN)
    b.island("p", 1, ["VPWR", "A1", "", "A2", "Y", "B1", "", "B2", "VPWR"], w=WP)
    b.li_v(3, "n", "rail_b")
    b.li_v(1, "p", "rail_t")
    b.li_v(9, "p", "rail_t")
    # Y: p drain 5 -> top channel -> slot 7 -> n drain 7
    b.li_v(5, "p", "chan_t")
    b.li_h("chan_t", 5, 7)
    b.li_v(7, "n", "chan_t")
    # N1: 5 and 9 in the bottom channel, 1 on met1
    b.li_v(5, "n", "chan_b")
    b.li_v(9, "n", "chan_b")
    b.li_h("chan_b", 5, 9)
    b.m1_stitch(T_N, 1, 5)
    b.pin("Y", 7, "n", "chan_t", "output")
    for net, k in (("A1", 2), ("A2", 4), ("B1", 6), ("B2", 8)):
        b.pin(net, k, "nb", "pb", "input")
    return b
