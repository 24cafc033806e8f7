"""umpa_xor2_x1: static CMOS exclusive OR, Y = A ^ B (10 transistors).

N = !(A | B) (a NOR2), then Y = !(A&B | N) (an AOI21 whose p pair A || B sits on the
output side, so both networks have Euler paths on one gate order B, A, N, B, A):
n [VGND, B, N, A, VGND, N, Y, B, x, A, VGND],
p [N, B, z, A, VPWR, N, P, B, Y, A, P].
N: p drain 1 -> top channel -> slot 3 (uncontacted p node) -> n drain 3, then on met1
(the gap track) to the N gate at slot 6.  Y: n drain 7 -> bottom channel -> slot 9
(uncontacted n node) -> p drain 9.  P: slots 7 and 11 in the top channel.  The two A
gates and the two B gates are joined on met1 bars, which are the A and B pins.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import GAP_TRACKS, N_TRACKS_IN, P_TRACKS_IN, track_y

SPEC = CellSpec(
    name="umpa_xor2_x1", kind="static", function="Y = A ^ B",
    inputs=("A", "B"), outputs=("Y",),
    logic=lambda v: {"Y": v["A"] ^ v["B"]},
)

WN, WP = 1100, 1400
T_N = GAP_TRACKS[0]          # N: drain -> gate
T_B = N_TRACKS_IN[-1]        # B bar over the n band
T_A = P_TRACKS_IN[0]         # A bar over the p band


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 12)
    b.rails()
    b.island("n", 1, ["VGND", "B", "N", "A", "VGND", "N", "Y", "B", "", "A", "VGND"], w=WN)
    b.island("p", 1, ["N", "B", "", "A", "VPWR", "N", "P", "B", "Y", "A", "P"], w=WP)
    for k in (1, 5, 11):
        b.li_v(k, "n", "rail_b")
    b.li_v(5, "p", "rail_t")
    # N (NOR output): p drain 1 and n drain 3 over the top channel; gate 6 on met1
    b.li_v(1, "p", "chan_t")
    b.li_h("chan_t", 1, 3)
    b.li_v(3, "n", "chan_t")
    b.li_to(6, "pc", track_y(T_N))
    b.m1_stitch(T_N, 3, 6)
    # Y: n drain 7 -> bottom channel -> p drain 9
    b.li_v(7, "n", "chan_b")
    b.li_h("chan_b", 7, 9)
    b.li_v(9, "chan_b", "p")
    # P: p drains 7 and 11
    b.li_v(7, "p", "chan_t")
    b.li_v(11, "p", "chan_t")
    b.li_h("chan_t", 7, 11)
    # inputs: gate pairs on met1 bars (the pins)
    for net, t, ks in (("B", T_B, (2, 8)), ("A", T_A, (4, 10))):
        for k in ks:
            b.li_to(k, "pc", track_y(t))
        b.m1_stitch(t, ks[0], ks[1], pin=net)
        b.label_m1(net, t, ks[0], ks[1], "input")
    b.pin("Y", 9, "chan_b", "p", "output")
    return b
