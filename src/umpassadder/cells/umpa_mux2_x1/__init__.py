"""umpa_mux2_x1: static CMOS 2:1 multiplexer with restored output, Y = S ? A1 : A0
(12 transistors; the inputs see only gates).

SB = !S (select inverter), YB = !(S.A1 + SB.A0) (an AOI22), Y = !YB (output inverter).
Slots 1-9 hold the AOI22 on the gate order A1, S, A0, SB:
n [VGND, A1, x, S, YB, A0, y, SB, VGND], p [P1, A1, VPWR, S, P1, A0, YB, SB, P1];
slot 10 is the diffusion break; slots 11-15 hold both inverters sharing their supply:
n [SB, S, VGND, YB, Y], p [SB, S, VPWR, YB, Y].
YB: n drain 5 -> bottom channel -> slot 7 (uncontacted n node) -> p drain 7, then on
met1 (gap track) to the output inverter gate.  SB: the inverter drain (slot 11) reaches
the SB gate (slot 8) along the gap row over the break.  P1: slots 5 and 9 in the top
channel, slot 1 on met1.  S: its two gates (4, 12) on a met1 bar over the n band.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import GAP_TRACKS, N_TRACKS_IN, P_TRACKS_IN, track_y

SPEC = CellSpec(
    name="umpa_mux2_x1", kind="static", function="Y = S ? A1 : A0",
    inputs=("A0", "A1", "S"), outputs=("Y",),
    logic=lambda v: {"Y": v["A1"] if v["S"] else v["A0"]},
    asymmetric=("S", "A0"),
)

WN, WP = 1100, 1400
T_YB = GAP_TRACKS[0]         # YB -> output inverter gate
T_S = N_TRACKS_IN[-1]        # S gates
T_P = P_TRACKS_IN[0]         # P1


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 16)
    b.rails()
    b.island("n", 1, ["VGND", "A1", "", "S", "YB", "A0", "", "SB", "VGND"], w=WN)
    b.island("p", 1, ["P1", "A1", "VPWR", "S", "P1", "A0", "YB", "SB", "P1"], w=WP)
    b.island("n", 11, ["SB", "S", "VGND", "YB", "Y"], w=WN)
    b.island("p", 11, ["SB", "S", "VPWR", "YB", "Y"], w=WP)
    for k in (1, 9, 13):
        b.li_v(k, "n", "rail_b")
    for k in (3, 13):
        b.li_v(k, "p", "rail_t")
    # YB: n drain 5 -> bottom channel -> p drain 7; then the output inverter gate (14)
    b.li_v(5, "n", "chan_b")
    b.li_h("chan_b", 5, 7)
    b.li_v(7, "chan_b", "p")
    b.li_to(14, "pc", track_y(T_YB))
    b.m1_stitch(T_YB, 7, 14)
    # P1: 5 and 9 in the top channel, 1 on met1
    b.li_v(5, "p", "chan_t")
    b.li_v(9, "p", "chan_t")
    b.li_h("chan_t", 5, 9)
    b.m1_stitch(T_P, 1, 5)
    # SB: inverter drains (11) -> gap row -> SB gate (8)
    b.li_v(11, "n", "p")
    b.li_h("gap", 8, 11)
    b.li_v(15, "n", "p")                  # Y
    # S: gates 4 and 12
    b.li_to(4, "pc", track_y(T_S))
    b.m1_stitch(T_S, 4, 12, pin="S")
    b.pin("S", 12, "nb", "pb", "input")
    b.pin("A1", 2, "nb", "pb", "input")
    b.pin("A0", 6, "nb", "pb", "input")
    b.pin("Y", 15, "n", "p", "output")
    return b
