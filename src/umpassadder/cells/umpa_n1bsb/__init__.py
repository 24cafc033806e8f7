"""umpa_n1bsb: NMOS pass BDD node with restoring output inverter, the select complement a pin.

YB = !(S ? D1 : D0), with SB = !S supplied from outside (a slice's shared select
inverter), beside umpa_n1b, which keeps its inverter inside.  The pass node X is
reduced-swing; the output inverter's pfet keeper (w 0.42, l 1, as in umpa_rinv_x1) pulls X
to VPWR once YB is low, so YB is full swing and no static current flows.

Twelve columns, where umpa_n1sb beside umpa_rinv_x1 takes fifteen: the keeper stands in
the p band over the gap between the pass node and the inverter (an NMOS node leaves its
p band free), its long gate clear of the node's S gate and the inverter's gate by the
poly spacing, and its source diffusion runs on into the inverter pfet's VPWR contact.
(With the inverter one slot further left the keeper gate's end cap comes within the
poly-to-diffusion spacing (POLY_DIFF_S) of that pfet: Magic and our deck both flag it.)
  n band: [D0 SB X S D1] on slots 1-5, [VGND X YB] on 9-11
  p band: keeper [X YB(long) VPWR] on 5, 6.5, 9; inverter pfet [VPWR X YB] on 9-11
X runs from the node (slot 3) over the top channel to the keeper drain (slot 5) and on
met1 (track 5) to the inverter gate (slot 10); YB reaches the keeper gate on met1 on
the top track (7) through a poly contact at slot 7.  (On track 6 that stitch's mcon sat
on YB's p contact, and Magic cut the YB port label down to the strip below the n
contact: the LEF check caught it.  On the gap track the stitch cost csa4_nmos three
columns of routing; on the top track none.)
"""
from __future__ import annotations

from umpassadder.cells import passcells as pc
from umpassadder.cells import restoring as rs
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import M1_TRACKS, track_y

SPEC = CellSpec(
    name="umpa_n1bsb", kind="pass-nmos", function="YB = !(S ? D1 : D0) (SB = !S)",
    inputs=("S", "SB", "D0", "D1"), outputs=("YB",),
    logic=lambda v: {"YB": 1 - (v["D1"] if v["S"] else v["D0"])},
    asymmetric=("S", "D0"), complements=(("SB", "S"),),
    extra={"internal_reduced_swing": "X"},
)

# pins on the diffusion's outer contacts: (left, right) in the unmirrored cell
MERGE_EDGES = ("D0", "YB")

X_TRACK = pc.LINK_TRACK                   # X: keeper drain -> inverter gate, over the p band
YB_TRACK = M1_TRACKS[-1]                  # YB -> keeper gate, on the top track (clear of contacts)


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, 12)
    b.rails()
    c = pc.nmos_node(b, 1, "D0", "D1", "X")
    # keeper: drain X on slot 5 (over D1's n contact), long gate YB at 6.5, source on the
    # inverter pfet's VPWR contact (slot 9, drawn by the inverter's island)
    b.island("p", 5, ["X", "YB", ""], w=rs.WK, lengths={1: rs.LK}, cols=[5, 6.5, 9])
    b.island("n", 9, ["VGND", "X", "YB"], w=rs.WN)
    b.island("p", 9, ["VPWR", "X", "YB"], w=rs.WP)
    b.li_v(9, "n", "rail_b")
    b.li_v(9, "p", "rail_t")
    b.li_v(11, "n", "p")                       # YB: n and p drains
    b.li_v(c["X"], "n", "chan_t")              # X: node -> keeper drain over the top channel
    b.li_h("chan_t", c["X"], 5)
    b.li_v(5, "p", "chan_t")
    b.li_to(10, "pc", track_y(X_TRACK))        # X -> inverter gate on met1
    b.m1_stitch(X_TRACK, 5, 10)
    b.no_pcon.add(6.5)                         # YB -> keeper gate: its poly contact at slot 7
    b.pcon_at(7)
    b.li_to(7, "pc", track_y(YB_TRACK))
    b.li_to(11, "p", track_y(YB_TRACK))
    b.m1_stitch(YB_TRACK, 7, 11, pin="YB")
    b.pin("D0", c["D0"], "n", "pb", "input")
    b.pin("SB", c["SB"], "nb", "pb", "input")
    b.pin("S", c["S"], "nb", "pb", "input")
    b.pin("D1", c["D1"], "n", "n", "input")
    b.pin("YB", 11, "n", "p", "output")
    return b
