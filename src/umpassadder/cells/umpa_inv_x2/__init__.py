"""umpa_inv_x2: static CMOS inverter, 2 fingers (drive x2), Y = !A.

Items [VGND, A, Y, A, VGND] on slots 1-5 (restoring.fingers, no keeper): the two gates
are joined by a poly bridge in the gap with one poly contact on slot 2.
"""
from __future__ import annotations

from umpassadder.cells import restoring as rs
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec

SPEC = CellSpec(
    name="umpa_inv_x2", kind="static", function="Y = !A",
    inputs=("A",), outputs=("Y",),
    logic=lambda v: {"Y": 1 - v["A"]},
)
FINGERS = 2


def build_inv(name: str, nfingers: int) -> CellBuilder:
    """An inverter of ``nfingers`` fingers (2 or 4): Y fingers joined in the gap row."""
    b = CellBuilder(name, 2 * nfingers + 2)
    b.rails()
    ys = rs.fingers(b, 1, nfingers, "A", "Y")
    if len(ys) > 1:
        b.li_h("gap", ys[0], ys[-1])
    b.pin("Y", ys[0], "n", "p", "output")
    b.pin("A", 2, "nb", "pb", "input")
    return b


def build() -> CellBuilder:
    return build_inv(SPEC.name, FINGERS)
