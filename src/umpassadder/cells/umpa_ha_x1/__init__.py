"""umpa_ha_x1: static CMOS half adder, S = A ^ B, CO = A & B (14 transistors).

N = !(A | B) (NOR2); S = !(A.B + N) (AOI21 with its p pair A || B on the output side,
as in umpa_xor2_x1); CO = !(N + S) (NOR2: A.B is exactly "neither N nor S").
Slots 1-17, gates: 2 A (p only), 4 B, 6 A (n only), 8 A, 10 B, 12 N, 14 N, 16 S:
n (3-17) [VGND, B, N, A, VGND, A, x, B, S, N, VGND, N, CO, S, VGND],
p (1-5)  [VPWR, A, z, B, N] and p (7-17) [P, A, S, B, P, N, VPWR, N, u, S, CO].
N: slot 5 (n and p drains), on met1 (gap track) to the N gates 12 and 14, which share a
poly bridge.  S: n drain 11 -> bottom channel -> slot 9 (uncontacted n node) -> p drain
9; on met1 to the S gate 16.  P: slots 7 and 11 in the top channel.  CO: n drain 15 ->
over slot 15 (uncontacted p node) -> top channel -> p drain 17.  A: gates 6 and 8 share a
poly bridge; gate 2 joins them on a met1 bar (the A pin); B: gates 4 and 10 on a met1 bar
(the B pin).
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import GAP_TRACKS, N_TRACKS_IN, P_TRACKS_IN, track_y

SPEC = CellSpec(
    name="umpa_ha_x1", kind="static", function="S = A ^ B; CO = A & B",
    inputs=("A", "B"), outputs=("S", "CO"),
    logic=lambda v: {"S": v["A"] ^ v["B"], "CO": v["A"] & v["B"]},
)

WN, WP = 1100, 1400
T_N = GAP_TRACKS[0]          # N -> its gates
T_S = N_TRACKS_IN[0]         # S -> the CO NOR gate
T_B = N_TRACKS_IN[-1]        # B bar
T_A = P_TRACKS_IN[0]         # A bar


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 18)
    b.rails()
    b.island("n", 3, ["VGND", "B", "N", "A", "VGND", "A", "", "B", "S", "N", "VGND", "N",
                      "CO", "S", "VGND"], w=WN)
    b.island("p", 1, ["VPWR", "A", "", "B", "N"], w=WP)
    b.island("p", 7, ["P", "A", "S", "B", "P", "N", "VPWR", "N", "", "S", "CO"], w=WP)
    for k in (3, 7, 13, 17):
        b.li_v(k, "n", "rail_b")
    for k in (1, 13):
        b.li_v(k, "p", "rail_t")
    # N: drains of slot 5 -> gates 12 and 14 (one poly contact, on 12)
    b.li_v(5, "n", "p")
    b.poly_bridge(12, 14, keep=12)
    b.li_to(12, "pc", track_y(T_N))
    b.m1_stitch(T_N, 5, 12)
    # S: n drain 11 -> bottom channel -> p drain 9; gate 16 on met1
    b.li_v(11, "n", "chan_b")
    b.li_h("chan_b", 9, 11)
    b.li_v(9, "chan_b", "p")
    b.li_to(16, "pc", track_y(T_S))
    b.m1_stitch(T_S, 11, 16, pin="S")
    # P: p drains 7 and 11
    b.li_v(7, "p", "chan_t")
    b.li_v(11, "p", "chan_t")
    b.li_h("chan_t", 7, 11)
    # CO: n drain 15 -> top channel -> p drain 17
    b.li_v(15, "n", "chan_t")
    b.li_h("chan_t", 15, 17)
    b.li_v(17, "p", "chan_t")
    # inputs
    b.poly_bridge(6, 8, keep=6)
    for net, t, ks in (("A", T_A, (2, 6)), ("B", T_B, (4, 10))):
        for k in ks:
            b.li_to(k, "pc", track_y(t))
        b.m1_stitch(t, ks[0], ks[1], pin=net)
        b.label_m1(net, t, ks[0], ks[1], "input")
    b.pin("S", 9, "chan_b", "p", "output")
    b.pin("CO", 15, "n", "chan_t", "output")
    return b
