"""umpa_dfxtp_x1: positive-edge D flip-flop (Q <= D at each rising edge of CLK), no reset.

Static CMOS master-slave, 20 transistors (every nfet W 1.1, every pfet W 1.4, L 0.5):
local clock inverters CLKB = !CLK and CLKI = !CLKB; each latch is a transmission-gate
2:1 multiplexer (its data or its own feedback) followed by an inverter, and an inverter
feeds the latch back.  The feedback is clocked by the multiplexer, so nothing fights
while a latch is written:

  master  CLK = 0: M = D      CLK = 1: M = F1     MB = !M, F1 = !MB
  slave   CLK = 1: S2 = MB    CLK = 0: S2 = F2    Q = !S2, F2 = !Q

Q is driven by the slave's forward inverter (full swing, restored by a W 1.1 / 1.4
inverter; the state node S2 never reaches the pin).  A separate output buffer behind the
slave (22 transistors) needs 29 slots on this template, 1.17 x the kit's hvl dfxtp_1
area, above the 1.15 x target: an exhaustive placement search over both device rows
(one gate net per slot, no split gates) found no 22-transistor row of 28 slots or
fewer; the 20-transistor flop fits in 27.

Placement (slot: n row / p row; ( ) = gate, . = no diffusion), every device row a chain
of shared diffusions; each multiplexer is a staircase: its n devices continue the island
of the inverter pair before it, its p devices sit two slots further right, so one data
net has a shared n+p contact (F2 on slot 5, F1 on slot 15) joined to the multiplexer's
other p contact over the top channel, and the other data net (MB, D) crosses to its
contact two slots on through the bottom channel:

   1  Q / Q (strap, pin Q)        2 (S2)        3 VGND / VPWR   4 (Q)
   5  F2 / F2 (strap)             6 (CLKB) / .  7 S2 / F2       8 (CLKI)
   9  MB / S2                     10 . / (CLKB) 11 MB / MB      12 (M)
  13  VGND / VPWR                 14 (MB)       15 F1 / F1      16 (CLKI) / .
  17  M / F1                      18 (CLKB)     19 D / M        20 . / (CLKI)
  21  . / D (pin D)               22 -          23 CLKB / CLKB  24 (CLK) (pin CLK)
  25  VGND / VPWR                 26 (CLKB)     27 CLKI / CLKI

met1 stitches (router obstructions), six: S2 on the gap track (slots 2-9) and M on the
gap track (12-19); Q (1-4) and MB (11-14) on track 4 just above the gap; the clock
nets CLKB (track 5, slots 6-26) and CLKI (track 6, slots 8-27) to their multiplexer
gates.  Every other connection is li1: supply strips, the n-to-p straps, the top channel
for F2 (5-7) and F1 (15-17), the bottom channel for MB (9-11) and D (19-21).

``SPEC.logic`` is None (no combinational truth table); the next-state function is in
``SPEC.extra`` (Liberty ff group terms) and the sequential bench is sim/flopsim.py.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import GAP_TRACKS, P_TRACKS_IN, track_y

SPEC = CellSpec(
    name="umpa_dfxtp_x1", kind="flop",
    function="Q <= D at each rising edge of CLK (positive-edge D flip-flop, no reset)",
    inputs=("D", "CLK"), outputs=("Q",),
    logic=None,
    notes="static CMOS master-slave, TG multiplexer latches with clocked feedback, "
          "local clock inverters CLKB/CLKI, 20 transistors",
    extra={"next_state": "D", "clocked_on": "CLK", "edge": "rising", "clock": "CLK",
           "data": "D", "output": "Q", "state": "IQ", "state_n": "IQN", "q_function": "IQ",
           "master": "M"},
)

WN, WP = 1100, 1400
T_GAP = GAP_TRACKS[0]          # 3: S2 and M stitches
T_UP = T_GAP + 1               # 4: Q and MB stitches (just above the gap row)
T_CLKB = P_TRACKS_IN[0]        # 5: CLKB over the p band
T_CLKI = P_TRACKS_IN[-1]       # 6: CLKI over the p band

# n row and p row islands: (first slot, items); "" never occurs (no series stacks)
N_ISLANDS = (
    (1, ["Q", "S2", "VGND", "Q", "F2", "CLKB", "S2", "CLKI", "MB"]),
    (11, ["MB", "M", "VGND", "MB", "F1", "CLKI", "M", "CLKB", "D"]),
    (23, ["CLKB", "CLK", "VGND", "CLKB", "CLKI"]),
)
P_ISLANDS = (
    (1, ["Q", "S2", "VPWR", "Q", "F2"]),
    (7, ["F2", "CLKI", "S2", "CLKB", "MB", "M", "VPWR", "MB", "F1"]),
    (17, ["F1", "CLKB", "M", "CLKI", "D"]),
    (23, ["CLKB", "CLK", "VPWR", "CLKB", "CLKI"]),
)
# clock gate slots of the slave multiplexer and the master's (the tests read these slots
# to find the slave's clock gates in their edited copies of this layout)
SLAVE_CLKB, SLAVE_CLKI = (6, 10), 8
MASTER_CLKB, MASTER_CLKI = 18, (16, 20)
# n contacts kept low: a p-side net comes down to the gap track over them
N_LOW = {1: (8,), 11: (8,)}        # slot 9 (MB, under S2) and slot 19 (D, under M)


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 28)
    b.rails()
    for col0, items in N_ISLANDS:
        b.island("n", col0, items, w=WN, low=N_LOW.get(col0, ()))
    for col0, items in P_ISLANDS:
        b.island("p", col0, items, w=WP)
    for k in (3, 13, 25):                      # supplies
        b.li_v(k, "n", "rail_b")
        b.li_v(k, "p", "rail_t")
    for k in (1, 5, 11, 15, 23, 27):           # Q, F2, MB, F1, CLKB, CLKI: n and p joined
        b.li_v(k, "n", "p")
    # F2 (5 -> p7) and F1 (15 -> p17) over the top channel
    for a, z in ((5, 7), (15, 17)):
        b.li_v(a, "p", "chan_t")
        b.li_v(z, "p", "chan_t")
        b.li_h("chan_t", a, z)
    # MB (n9 -> strap 11) and D (n19 -> slot 21, up to p21) under the cell
    for a, z in ((9, 11), (19, 21)):
        b.li_v(a, "n", "chan_b")
        b.li_h("chan_b", a, z)
    b.li_v(11, "n", "chan_b")
    b.li_v(21, "chan_b", "p")
    # S2: out-inverter gate 2, n7, p9 on the gap track; M: fwd gate 12, n17, p19
    yg = track_y(T_GAP)
    for k in (7, 17):
        b.li_to(k, "n", yg)
    for k in (9, 19):
        b.li_to(k, "p", yg)
    b.m1_stitch(T_GAP, 2, 9, via=(2, 7, 9))
    b.m1_stitch(T_GAP, 12, 19, via=(12, 17, 19))
    # Q: strap 1 -> feedback gate 4; MB: strap 11 -> master feedback gate 14 (track 4)
    yu = track_y(T_UP)
    for k in (4, 14):
        b.li_to(k, "pc", yu)
    b.m1_stitch(T_UP, 1, 4, pin="Q")
    b.m1_stitch(T_UP, 11, 14)
    # clocks: CLKB (strap 23) to gates 6, 10, 18, 26; CLKI (strap 27) to gates 8, 16, 20
    clkb = (*SLAVE_CLKB, MASTER_CLKB, 26)           # 26: the CLKI inverter's gate
    clki = (SLAVE_CLKI, *MASTER_CLKI)
    for k in clkb:
        b.li_to(k, "pc", track_y(T_CLKB))
    for k in clki:
        b.li_to(k, "pc", track_y(T_CLKI))
    b.m1_stitch(T_CLKB, clkb[0], clkb[-1], via=tuple(sorted((*clkb, 23))))
    b.m1_stitch(T_CLKI, clki[0], 27, via=(*clki, 27))
    b.pin("Q", 1, "n", "p", "output")
    b.pin("D", 21, "chan_b", "p", "input")
    b.pin("CLK", 24, "nb", "pb", "input")
    return b
