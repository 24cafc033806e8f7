"""umpa_c2: two CMOS-TG BDD nodes on one select variable (paper Fig. 8, C2).

Y0 = S ? D01 : D00 and Y1 = S ? D11 : D10, one select inverter between the nodes.
"""
from __future__ import annotations

from umpassadder.cells import passcells as pc
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import track_y

SPEC = CellSpec(
    name="umpa_c2", kind="pass-tg", function="Y0 = S ? D01 : D00; Y1 = S ? D11 : D10",
    inputs=("S", "D00", "D01", "D10", "D11"), outputs=("Y0", "Y1"),
    logic=lambda v: {"Y0": v["D01"] if v["S"] else v["D00"],
                     "Y1": v["D11"] if v["S"] else v["D10"]},
    asymmetric=("S", "D00"),
)


def build() -> CellBuilder:
    # slots: 1 edge | 2-6 node 0 | 8 supplies, 9 S, 10 SB | 12-16 node 1 (mirrored) | 17 edge
    b = CellBuilder(SPEC.name, 18)
    b.rails()
    a = pc.tg_node(b, 2, "D00", "D01", "Y0", pin0="D00")
    g, sb = pc.select_inverter(b, 8)
    c = pc.tg_node(b, 12, "D10", "D11", "Y1", mirror=True, pin0="D10")
    b.poly_bridge(a["S"], c["S"], keep=g)      # S on one poly bridge, contact at the inverter
    b.li_v(sb, "p", "chan_t")                  # SB -> node 1 over the top channel
    b.li_h("chan_t", sb, c["SB"])
    b.li_v(c["SB"], "chan_t", "pc")
    b.li_to(a["SB"], "pc", track_y(pc.LINK_TRACK))
    b.m1_stitch(pc.LINK_TRACK, a["SB"], sb)    # SB -> node 0 on the lower gap track
    b.pin("S", g, "nb", "pb", "input")
    b.pin("Y0", a["Y"], "n", "p", "output")
    b.pin("Y1", c["Y"], "n", "p", "output")
    b.pin("D00", a["inner"], "p", "p", "input")
    b.pin("D01", a["outer"], "p", "p", "input")
    b.pin("D10", c["inner"], "p", "p", "input")
    b.pin("D11", c["outer"], "p", "p", "input")
    return b
