"""umpa_n1sb: NMOS pass-transistor BDD node whose select complement is a pin.

Y = S ? D1 : D0, with SB = !S supplied from outside: a slice places one select inverter
per select variable and bit and shares it among every node of that BDD level (the
inverter-inside umpa_n1 stays for single nodes).  Y is reduced-swing.  The cell is one
n island [D0 SB Y S D1]; its p band is free, so every pin runs over it to the top
track.  Two umpa_n1sb whose facing data pins carry one net may overlap by two columns
and share that contact (``MERGE_EDGES``): the slice placer decides where.
"""
from __future__ import annotations

from umpassadder.cells import passcells as pc
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_n1sb", kind="pass-nmos", function="Y = S ? D1 : D0 (SB = !S)",
    inputs=("S", "SB", "D0", "D1"), outputs=("Y",),
    logic=lambda v: {"Y": v["D1"] if v["S"] else v["D0"]},
    reduced_swing=("Y",), asymmetric=("S", "D0"), complements=(("SB", "S"),),
)

# pins on the diffusion's outer contacts: (left, right) in the unmirrored cell
MERGE_EDGES = ("D0", "D1")


def build() -> CellBuilder:
    # slots: 1 D0 | 2 SB | 3 Y | 4 S | 5 D1
    b = CellBuilder(SPEC.name, 6)
    b.rails()
    c = pc.nmos_node(b, 1, "D0", "D1", "Y")
    for net in ("D0", "Y", "D1"):
        b.pin(net, c[net], "n", "pb", "output" if net == "Y" else "input")
    for net in ("SB", "S"):
        b.pin(net, c[net], "nb", "pb", "input")
    return b
