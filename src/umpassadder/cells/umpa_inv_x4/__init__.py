"""umpa_inv_x4: static CMOS inverter, 4 fingers (drive x4), Y = !A.

Items [VGND, A, Y, A, VGND, A, Y, A, VGND] on slots 1-9; the gates share one poly
bridge (poly contact on slot 2), the two Y strips are joined in the gap row.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.cells.umpa_inv_x2 import build_inv

SPEC = CellSpec(
    name="umpa_inv_x4", kind="static", function="Y = !A",
    inputs=("A",), outputs=("Y",),
    logic=lambda v: {"Y": 1 - v["A"]},
)
FINGERS = 4


def build() -> CellBuilder:
    return build_inv(SPEC.name, FINGERS)
