"""umpa_tie: tie-high and tie-low (HI = VPWR level, LO = VGND level through a device,
never a gate on a rail): the constant 0/1 leaves of a BDD come from here."""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_tie", kind="tie", function="HI = 1; LO = 0",
    inputs=(), outputs=("HI", "LO"), logic=lambda v: {"HI": 1, "LO": 0},
    notes="DC test: HI = VPWR and LO = VGND within 1 mV under their real load (gates and pass "
          "data: leakage only); output resistance measured and stated.",
)

# outer contacts a neighbour may share (slices/edges.py): (left, right), unmirrored
MERGE_EDGES = ("VGND", "VPWR")


def build_tie(name: str, pins: tuple[str, ...]) -> CellBuilder:
    """The cross-coupled tie pair: nfet (gate HI) pulls LO to VGND, pfet (gate LO) pulls
    HI to VPWR.  ``pins`` are the outputs labelled (umpa_tiehi / umpa_tielo label one)."""
    # n: [VGND(1), gate HI(2), LO(3)]   p: [HI(3), gate LO(4), VPWR(5)]
    b = CellBuilder(name, 6)
    b.rails()
    b.island("n", 1, ["VGND", "HI", "LO"], w=1100)
    b.island("p", 3, ["HI", "LO", "VPWR"], w=1000)
    b.li_v(1, "n", "rail_b")
    b.li_v(5, "p", "rail_t")
    b.li_v(3, "p", "gap")                      # HI drain down into the gap ...
    b.li_h("gap", 3, 2)                        # ... to the n gate
    b.li_v(3, "n", "chan_b")                   # LO drain under the cell ...
    b.li_h("chan_b", 3, 4)
    b.li_v(4, "chan_b", "pc")                  # ... up to the p gate
    if "HI" in pins:
        b.pin("HI", 3, "gap", "p", "output")
    if "LO" in pins:
        b.pin("LO", 4, "chan_b", "pc", "output")
    return b


def build() -> CellBuilder:
    return build_tie(SPEC.name, SPEC.outputs)
