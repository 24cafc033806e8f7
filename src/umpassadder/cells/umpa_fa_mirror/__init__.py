"""umpa_fa_mirror: static CMOS mirror full adder, 28 transistors (the CMOS baseline).

CO = maj(A, B, CI), S = A ^ B ^ CI.  The classic mirror adder: the carry stage makes
COB = !CO (n: A.B + CI.(A+B), p: its mirror), the sum stage makes SB = !S from COB, and
two output inverters restore the polarity.  The n and p networks are identical, so each
gate slot holds one net; the carry stage (with the CO inverter sharing its last VGND)
and the sum stage are each one diffusion island laid out along an Euler path.  The cell
has no taps of its own (tap cells sit beside it).  Internal wiring the li1 channels
cannot carry goes on met1 (obstructions for the router): node pairs, A between the
stages and SB on the gap track, B, COB and CI; the lowest track runs free.
A is reached on li1, B and CI on their met1 bars, S and CO on li1.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import GAP_TRACKS, M1_TRACKS, N_TRACKS_IN, P_TRACKS_IN, track_y

# met1 stitch tracks, derived from the bands; the lowest track runs free over the cell
T_NN = N_TRACKS_IN[-1]                           # n-side node pairs (over the contacts)
T_SB = T_A = GAP_TRACKS[0]                       # SB, and A between the stages (disjoint)
T_B = P_TRACKS_IN[0] - 1                         # B just above the gap
T_PN = P_TRACKS_IN[0]                            # p-side node pairs
T_COB = P_TRACKS_IN[-1]                          # COB over the p band
T_CI = M1_TRACKS[-1]                             # CI above the p contacts

SPEC = CellSpec(
    name="umpa_fa_mirror", kind="adder", function="S = A ^ B ^ CI; CO = maj(A, B, CI)",
    inputs=("A", "B", "CI"), outputs=("S", "CO"),
    logic=lambda v: {"S": v["A"] ^ v["B"] ^ v["CI"],
                     "CO": int(v["A"] + v["B"] + v["CI"] >= 2)},
)

WN, WP = 1100, 1400
# sum stage first (S on the left edge), slots 1-17:
# S -SB- VGND -CI- x4 -B- VGND -A- y1 -B- y2 -CI- SB -COB- x4 -A- VGND
SUM_N = ["S", "SB", "VGND", "CI", "X4", "B", "VGND", "A", "", "B", "", "CI", "SB", "COB",
         "X4", "A", "VGND"]
# carry stage (Euler path) with the CO inverter sharing its last VGND, slots 19-31:
# x2 -B- VGND -A- x2 -CI- COB -B- x1 -A- VGND -COB- CO
CARRY_N = ["X2", "B", "VGND", "A", "X2", "CI", "COB", "B", "", "A", "VGND", "COB", "CO"]
P_NAMES = {"VGND": "VPWR", "X2": "X3", "X4": "X5"}


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 32)
    b.rails()
    s0, c0 = 1, 19                      # first slots of the two islands

    def s(i: int) -> int:              # slot of sum-stage item i
        return s0 + i

    def c(i: int) -> int:              # slot of carry-stage item i
        return c0 + i

    for col0, items in ((s0, SUM_N), (c0, CARRY_N)):
        b.island("n", col0, items, w=WN)
        b.island("p", col0, [P_NAMES.get(i, i) for i in items], w=WP)
    for k in (s(2), s(6), s(16), c(2), c(10)):    # supply slots
        b.li_v(k, "n", "rail_b")
        b.li_v(k, "p", "rail_t")
    for k in (s(0), s(12), c(6), c(12)):          # S, SB, COB, CO join n and p
        b.li_v(k, "n", "p")
    # A: gates s7, s15 (sum) and c3, c9 (carry): bottom channel runs, joined on the gap track
    b.li_h("chan_b", s(7), s(15))
    b.li_h("chan_b", c(3), c(9))
    for k in (s(7), s(15), c(3), c(9)):
        b.li_v(k, "chan_b", "pc")
    b.m1_stitch(T_A, s(15), c(3))
    # SB -> S inverter gate s1 (gap track)
    b.m1_stitch(T_SB, s(1), s(12))
    # B (gates s5, s9, c1, c7), COB (gates s13, c11; drain c6), CI (gates s3, s11, c5):
    # li1 up over the p gates to their tracks
    b_gates = (s(5), s(9), c(1), c(7))
    cob = (s(13), c(6), c(11))
    ci_gates = (s(3), s(11), c(5))
    for k in b_gates:
        b.li_to(k, "pc", track_y(T_B))
    for k in (s(13), c(11)):
        b.li_to(k, "pc", track_y(T_COB))
    for k in ci_gates:
        b.li_to(k, "pc", track_y(T_CI))
    b.m1_stitch(T_B, b_gates[0], b_gates[-1], via=b_gates)
    b.m1_stitch(T_COB, cob[0], cob[-1], via=cob)
    b.m1_stitch(T_CI, ci_gates[0], ci_gates[-1], via=ci_gates)
    # internal nodes of the parallel pairs: n side over the n contacts, p side over the p
    for a, z in ((s(4), s(14)), (c(0), c(4))):
        b.m1_stitch(T_NN, a, z)
        b.m1_stitch(T_PN, a, z)
    b.pin("A", s(7), "chan_b", "pc", "input")
    b.label_m1("B", T_B, b_gates[0], b_gates[-1], "input")
    b.label_m1("CI", T_CI, ci_gates[0], ci_gates[-1], "input")
    b.pin("S", s(0), "n", "p", "output")
    b.pin("CO", c(12), "n", "p", "output")
    return b
