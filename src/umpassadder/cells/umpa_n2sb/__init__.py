"""umpa_n2sb: two NMOS pass BDD nodes on one select variable, the select complement a pin.

Y0 = S ? D01 : D00 and Y1 = S ? D11 : D10, with SB = !S supplied from outside (a slice's
shared select inverter), beside umpa_n2, which keeps its inverter inside.  Both outputs
are reduced-swing.  The cell is two n islands [D00 SB Y0 S D01] and [D11 S Y1 SB D10]
(the second mirrored, so both S gates face each other); S joins the two S gates under
the cell, SB the two SB gates over the free p band.  Twelve columns: as wide as two
umpa_n1sb, which may also share a data contact when a net allows (``MERGE_EDGES``);
the mapper takes this cell only where it is narrower (slices/mapping.py).
"""
from __future__ import annotations

from umpassadder.cells import passcells as pc
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_n2sb", kind="pass-nmos", function="Y0 = S ? D01 : D00; Y1 = S ? D11 : D10 (SB = !S)",
    inputs=("S", "SB", "D00", "D01", "D10", "D11"), outputs=("Y0", "Y1"),
    logic=lambda v: {"Y0": v["D01"] if v["S"] else v["D00"],
                     "Y1": v["D11"] if v["S"] else v["D10"]},
    reduced_swing=("Y0", "Y1"), asymmetric=("S", "D00"), complements=(("SB", "S"),),
)

# pins on the diffusion's outer contacts: (left, right) in the unmirrored cell
MERGE_EDGES = ("D00", "D10")


def build() -> CellBuilder:
    # slots: 1-5 node 0 [D00 SB Y0 S D01] | 7-11 node 1 [D11 S Y1 SB D10]
    b = CellBuilder(SPEC.name, 12)
    b.rails()
    a = pc.nmos_node(b, 1, "D00", "D01", "Y0")
    c = pc.nmos_node(b, 7, "D10", "D11", "Y1", mirror=True)
    b.li_h("chan_b", a["S"], c["S"])           # S: both S gates, under the cell
    b.li_v(a["S"], "chan_b", "pc")
    b.li_v(c["S"], "chan_b", "pc")
    b.li_h("chan_t", a["SB"], c["SB"])         # SB: both SB gates, over the p band
    b.li_v(a["SB"], "chan_t", "pc")
    b.li_v(c["SB"], "chan_t", "pc")
    b.pin("S", a["S"], "nb", "pb", "input")
    b.pin("SB", c["SB"], "nb", "pb", "input")
    for net, col, d in (("D00", a["D00"], "input"), ("Y0", a["Y0"], "output"),
                        ("D01", a["D01"], "input"), ("D11", c["D11"], "input"),
                        ("Y1", c["Y1"], "output"), ("D10", c["D10"], "input")):
        b.pin(net, col, "n", "pb", d)
    return b
