"""umpa_c1sb: CMOS-TG BDD node whose select complement is a pin.

Y = S ? D1 : D0, with SB = !S supplied from outside (one shared select inverter per
variable and bit in a slice).  The TG node is drawn as in umpa_c1 (the data nets cross
between the n and p rows: one loops under the cell and up its left edge slot, the
other is stitched on met1 over the gap).
"""
from __future__ import annotations

from umpassadder.cells import passcells as pc
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_c1sb", kind="pass-tg", function="Y = S ? D1 : D0 (SB = !S)",
    inputs=("S", "SB", "D0", "D1"), outputs=("Y",),
    logic=lambda v: {"Y": v["D1"] if v["S"] else v["D0"]},
    asymmetric=("S", "D0"), complements=(("SB", "S"),),
)


def build() -> CellBuilder:
    # slots: 1 loop edge | 2-6 TG node (3 SB, 5 S)
    b = CellBuilder(SPEC.name, 7)
    b.rails()
    c = pc.tg_node(b, 2, "D0", "D1", "Y", pin0="D0")
    b.pin("S", c["S"], "nb", "pb", "input")
    b.pin("SB", c["SB"], "nb", "pb", "input")
    b.pin("Y", c["Y"], "n", "p", "output")
    b.pin("D0", c["inner"], "p", "p", "input")
    b.pin("D1", c["outer"], "p", "p", "input")
    return b
