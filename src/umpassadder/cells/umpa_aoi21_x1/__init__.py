"""umpa_aoi21_x1: static CMOS AND-OR-invert, Y = !(A1&A2 | B1).

One island per side on the gate order B1, A1, A2 (Euler paths of both networks):
n [Y, B1, VGND, A1, x, A2, Y] (A1-A2 stack from VGND to Y, B1 from Y to VGND),
p [Y, B1, P1, A1, VPWR, A2, P1] (A1 || A2 from VPWR to P1, B1 from P1 to Y).
The two Y n-contacts and the two P1 p-contacts cannot meet on li1 (the VGND and VPWR
strips cross both channels), so each pair is stitched on met1: Y on the gap track (an
mcon stacked on the pin's own diffusion contact makes Magic shrink the pin label), P1
over the p band.  Inputs are li1 strips on their gate slots; Y is the li1 strip of
slot 1.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import GAP_TRACKS, P_TRACKS_IN, track_y

SPEC = CellSpec(
    name="umpa_aoi21_x1", kind="static", function="Y = !(A1&A2 | B1)",
    inputs=("A1", "A2", "B1"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - ((v["A1"] & v["A2"]) | v["B1"])},
    asymmetric=("A1", "B1"),
)

WN, WP = 1100, 1400
T_Y = GAP_TRACKS[0]          # Y stitch on the gap track (off the pin's contacts)
T_P = P_TRACKS_IN[0]         # P1 stitch over the p contacts


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 8)
    b.rails()
    b.island("n", 1, ["Y", "B1", "VGND", "A1", "", "A2", "Y"], w=WN)
    b.island("p", 1, ["Y", "B1", "P1", "A1", "VPWR", "A2", "P1"], w=WP)
    b.li_v(3, "n", "rail_b")
    b.li_v(5, "p", "rail_t")
    b.li_v(1, "n", "p")                    # Y: n and p drains of slot 1
    b.li_to(7, "n", track_y(T_Y))
    b.m1_stitch(T_Y, 1, 7, pin="Y")        # Y: second n drain
    b.m1_stitch(T_P, 3, 7)                 # P1
    b.pin("Y", 1, "n", "p", "output")
    b.pin("B1", 2, "nb", "pb", "input")
    b.pin("A1", 4, "nb", "pb", "input")
    b.pin("A2", 6, "nb", "pb", "input")
    return b
