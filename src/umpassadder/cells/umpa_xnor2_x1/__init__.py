"""umpa_xnor2_x1: static CMOS exclusive NOR, Y = !(A ^ B) (10 transistors).

N = !(A & B) (a NAND2), then Y = !((A | B) & N) (an OAI21 whose n pair A || B sits on
the output side, so both networks have Euler paths on one gate order B, A, N, B, A):
n [N, B, w, A, VGND, N, m, B, Y, A, m],
p [VPWR, B, N, A, VPWR, N, Y, B, q, A, VPWR].
N: n drain 1 -> bottom channel -> slot 3 (uncontacted n node) -> p drain 3, then on
met1 (the gap track) to the N gate at slot 6.  m: n slots 7 and 11 in the bottom
channel.  Y: n drain 9 -> up over slot 9 (uncontacted p node) -> top channel -> p drain
7.  The two A gates and the two B gates are joined on met1 bars, which are the pins.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import GAP_TRACKS, N_TRACKS_IN, P_TRACKS_IN, track_y

SPEC = CellSpec(
    name="umpa_xnor2_x1", kind="static", function="Y = !(A ^ B)",
    inputs=("A", "B"), outputs=("Y",),
    logic=lambda v: {"Y": 1 - (v["A"] ^ v["B"])},
)

WN, WP = 1100, 1400
T_N = GAP_TRACKS[0]          # N: drain -> gate
T_B = N_TRACKS_IN[-1]        # B bar over the n band
T_A = P_TRACKS_IN[0]         # A bar over the p band


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 12)
    b.rails()
    b.island("n", 1, ["N", "B", "", "A", "VGND", "N", "M", "B", "Y", "A", "M"], w=WN)
    b.island("p", 1, ["VPWR", "B", "N", "A", "VPWR", "N", "Y", "B", "", "A", "VPWR"], w=WP)
    b.li_v(5, "n", "rail_b")
    for k in (1, 5, 11):
        b.li_v(k, "p", "rail_t")
    # N (NAND output): n drain 1 and p drain 3 over the bottom channel; gate 6 on met1
    b.li_v(1, "n", "chan_b")
    b.li_h("chan_b", 1, 3)
    b.li_v(3, "chan_b", "p")
    b.li_to(6, "pc", track_y(T_N))
    b.m1_stitch(T_N, 3, 6)
    # M: n slots 7 and 11
    b.li_v(7, "n", "chan_b")
    b.li_v(11, "n", "chan_b")
    b.li_h("chan_b", 7, 11)
    # Y: n drain 9 -> top channel -> p drain 7
    b.li_v(9, "n", "chan_t")
    b.li_h("chan_t", 7, 9)
    b.li_v(7, "p", "chan_t")
    for net, t, ks in (("B", T_B, (2, 8)), ("A", T_A, (4, 10))):
        for k in ks:
            b.li_to(k, "pc", track_y(t))
        b.m1_stitch(t, ks[0], ks[1], pin=net)
        b.label_m1(net, t, ks[0], ks[1], "input")
    b.pin("Y", 9, "n", "chan_t", "output")
    return b
