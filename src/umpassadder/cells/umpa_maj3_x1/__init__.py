"""umpa_maj3_x1: static CMOS majority (the carry cell), Y = maj(A, B, C) (12 transistors).

The mirror carry stage K = !(A.B + C.(A + B)) (n and p networks identical) and an output
inverter Y = !K, on one island per side (Euler path, gate order A, A, B, C, B, K):
n [X2, A, VGND, A, X1, B, K, C, X2, B, VGND, K, Y]; p the same with VPWR, Y2, Y1.
The two A gates share a poly bridge across the supply slot; the two B gates join in the
bottom li1 channel; K (slot 7) reaches the inverter gate on met1 on the gap track; the
pair nodes X2 (n) and Y2 (p), split by the supply strips, are stitched on met1 over
their bands.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import GAP_TRACKS, N_TRACKS_IN, P_TRACKS_IN, track_y

SPEC = CellSpec(
    name="umpa_maj3_x1", kind="static", function="Y = maj(A, B, C)",
    inputs=("A", "B", "C"), outputs=("Y",),
    logic=lambda v: {"Y": int(v["A"] + v["B"] + v["C"] >= 2)},
)

WN, WP = 1100, 1400
T_K = GAP_TRACKS[0]          # K -> inverter gate
T_NN = N_TRACKS_IN[-1]       # X2 (n pair node)
T_PN = P_TRACKS_IN[0]        # Y2 (p pair node)
N_ITEMS = ["X2", "A", "VGND", "A", "", "B", "K", "C", "X2", "B", "VGND", "K", "Y"]
P_NAMES = {"VGND": "VPWR", "X2": "Y2"}


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 14)
    b.rails()
    b.island("n", 1, N_ITEMS, w=WN)
    b.island("p", 1, [P_NAMES.get(i, i) for i in N_ITEMS], w=WP)
    for k in (3, 11):
        b.li_v(k, "n", "rail_b")
        b.li_v(k, "p", "rail_t")
    b.li_v(7, "n", "p")                    # K
    b.li_v(13, "n", "p")                   # Y
    b.poly_bridge(2, 4, keep=4)            # A: one poly contact, on slot 4
    # B: gates 6 and 10 through the bottom channel
    b.li_v(6, "chan_b", "pc")
    b.li_v(10, "chan_b", "pc")
    b.li_h("chan_b", 6, 10)
    # K -> inverter gate (slot 12) on the gap track
    b.li_to(12, "pc", track_y(T_K))
    b.m1_stitch(T_K, 7, 12)
    # pair nodes
    b.m1_stitch(T_NN, 1, 9)
    b.m1_stitch(T_PN, 1, 9)
    b.pin("A", 4, "nb", "pb", "input")
    b.pin("B", 6, "chan_b", "pb", "input")
    b.pin("C", 8, "nb", "pb", "input")
    b.pin("Y", 13, "n", "p", "output")
    return b
