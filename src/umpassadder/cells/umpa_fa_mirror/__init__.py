"""umpa_fa_mirror: static CMOS mirror full adder, 28 transistors (the CMOS baseline).

CO = maj(A, B, CI), S = A ^ B ^ CI.  The classic mirror adder: the carry stage makes
COB = !CO (n: A.B + CI.(A+B), p: its mirror), the sum stage makes SB = !S from COB, and
two output inverters restore the polarity.  The n and p networks are identical, so each
gate column holds one net; the carry and sum stages are each one diffusion island laid
out along an Euler path.  Internal wiring the li1 channels cannot carry goes on met1
tracks between the outer ones (obstructions for the router); A is reached on li1, B and
CI on their met1 bars, S and CO on li1 (stretched to the outer tracks, which run free).
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import GAP_TRACKS, M1_TRACKS, N_TRACKS_IN, P_TRACKS_IN, track_y

# met1 stitch tracks, derived from the bands
T_NN, T_B = N_TRACKS_IN[0], N_TRACKS_IN[-1]      # n-side node pair / B
T_COB, T_SB = GAP_TRACKS[0], GAP_TRACKS[-1]      # COB / SB across the gap
T_CI = GAP_TRACKS[-1] + 1                        # CI just above the gap
T_PN = P_TRACKS_IN[0]                            # p-side node pair

SPEC = CellSpec(
    name="umpa_fa_mirror", kind="adder", function="S = A ^ B ^ CI; CO = maj(A, B, CI)",
    inputs=("A", "B", "CI"), outputs=("S", "CO"),
    logic=lambda v: {"S": v["A"] ^ v["B"] ^ v["CI"],
                     "CO": int(v["A"] + v["B"] + v["CI"] >= 2)},
)

WN, WP = 1100, 1400
# carry stage (Euler path), columns 1-11: x2 -B- VGND -A- x2 -CI- COB -B- x1 -A- VGND
CARRY_N = ["X2", "B", "VGND", "A", "X2", "CI", "COB", "B", "", "A", "VGND"]
# sum stage, columns 15-31 (a tap on column 13 between the stages): VGND -A- x4 -COB- SB -CI- y2 -B- y1 -A- VGND -B- x4 -CI- VGND -SB- S
SUM_N = ["VGND", "A", "X4", "COB", "SB", "CI", "", "B", "", "A", "VGND", "B", "X4", "CI",
         "VGND", "SB", "S"]
P_NAMES = {"VGND": "VPWR", "X2": "X3", "X4": "X5"}


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 37)
    b.rails(body_pins=False)
    c0, s0 = 1, 15                      # first columns of the two islands

    def s(i: int) -> int:              # column of sum-stage item i
        return s0 + i

    b.island("n", c0, CARRY_N, w=WN)
    b.island("p", c0, [P_NAMES.get(i, i) for i in CARRY_N], w=WP)
    b.tap(13)                           # the cell carries its own taps (it is 17 um wide)
    b.island("n", s0, SUM_N, w=WN)
    b.island("p", s0, [P_NAMES.get(i, i) for i in SUM_N], w=WP)
    b.island("n", 33, ["CO", "COB", "VGND"], w=WN)
    b.island("p", 33, ["CO", "COB", "VPWR"], w=WP)
    for c in (3, 11, s(0), s(10), s(14), 35):   # supply columns
        b.li_v(c, "n", "rail_b")
        b.li_v(c, "p", "rail_t")
    for c in (7, s(4), s(16), 33):              # COB, SB, S, CO join n and p
        b.li_v(c, "n", "p")
    # A: gates 4, 10 (carry) and s1, s9 (sum): bottom channel runs and a poly bridge
    b.poly_bridge(10, s(1), keep=(10, s(1)))
    b.li_h("chan_b", 4, 10)
    b.li_h("chan_b", s(1), s(9))
    for c in (4, 10, s(1), s(9)):
        b.li_v(c, "chan_b", "pc")
    # B on a met1 track over the n band (gates 2, 8, s7, s11); CI above the gap (6, s5, s13)
    b_gates = (2, 8, s(7), s(11))
    ci_gates = (6, s(5), s(13))
    for c in b_gates:
        b.li_to(c, "pc", track_y(T_B))
    for c in ci_gates:
        b.li_to(c, "pc", track_y(T_CI))
    b.m1_stitch(T_B, 2, s(11), via=b_gates)
    b.m1_stitch(T_CI, 6, s(13), via=ci_gates)
    # internal nodes of the parallel pairs: n side over the n band, p side over the p band
    b.m1_stitch(T_NN, 1, 5)
    b.m1_stitch(T_PN, 1, 5)
    b.m1_stitch(T_NN, s(2), s(12))
    b.m1_stitch(T_PN, s(2), s(12))
    # COB -> sum-stage gate s3 and CO inverter gate 34, SB -> S inverter gate s15: gap tracks
    b.li_to(s(15), "pc", track_y(T_SB))
    b.m1_stitch(T_COB, 7, 34, via=(7, s(3), 34))
    b.m1_stitch(T_SB, s(4), s(15))
    b.pin("A", 4, "chan_b", "pc", "input")
    b.label_m1("B", T_B, 2, s(11), "input")
    b.label_m1("CI", T_CI, 6, s(13), "input")
    b.pin("S", s(16), "n", "p", "output", tracks=(M1_TRACKS[0], M1_TRACKS[-1]))   # the outer tracks run free over the cell
    b.pin("CO", 33, "n", "p", "output", tracks=(M1_TRACKS[0], M1_TRACKS[-1]))
    return b
