"""umpa_oai21_x1: static CMOS OR-AND-invert, Y = !((A1|A2) & B1).

The dual of umpa_aoi21_x1 on the same gate order B1, A1, A2:
n [Y, B1, N1, A1, VGND, A2, N1] (A1 || A2 from VGND to N1, B1 from N1 to Y),
p [Y, B1, VPWR, A1, x, A2, Y] (A1-A2 stack from VPWR to Y, B1 from VPWR to Y).
The two N1 n-contacts and the two Y p-contacts are stitched on met1 (the supply strips
cross both li1 channels): N1 over the n band, Y on the track just below the p contacts
(an mcon stacked on the pin's own diffusion contact makes Magic shrink the pin label).
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import N_TRACKS_IN, P_TRACKS_IN, track_y

SPEC = CellSpec(
    name="umpa_oai21_x1", kind="static", function="Y = !((A1|A2) & B1)",
    inputs=("A1", "A2", "B1"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - ((v["A1"] | v["A2"]) & v["B1"])},
    asymmetric=("A1", "B1"),
)

WN, WP = 1100, 1400
T_N = N_TRACKS_IN[-1]        # N1 stitch over the n contacts
T_Y = P_TRACKS_IN[0] - 1     # Y stitch just below the p contacts (off the pin's contacts)


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 8)
    b.rails()
    b.island("n", 1, ["Y", "B1", "N1", "A1", "VGND", "A2", "N1"], w=WN)
    b.island("p", 1, ["Y", "B1", "VPWR", "A1", "", "A2", "Y"], w=WP)
    b.li_v(5, "n", "rail_b")
    b.li_v(3, "p", "rail_t")
    b.li_v(1, "n", "p")                    # Y: n and p drains of slot 1
    b.m1_stitch(T_N, 3, 7)                 # N1
    b.li_to(7, "p", track_y(T_Y))
    b.m1_stitch(T_Y, 1, 7, pin="Y")        # Y: second p drain
    b.pin("Y", 1, "n", "p", "output")
    b.pin("B1", 2, "nb", "pb", "input")
    b.pin("A1", 4, "nb", "pb", "input")
    b.pin("A2", 6, "nb", "pb", "input")
    return b
