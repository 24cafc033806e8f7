"""umpa_buf_x2: static CMOS buffer, Y = A: an x1 inverter (A -> X) driving a
2-finger inverter (X -> Y); drawn as umpa_buf_x1 (X on a met1 stitch over the gap
track, output gates on one poly bridge, Y fingers joined in the gap row)."""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.cells.umpa_buf_x1 import build_buf

SPEC = CellSpec(
    name="umpa_buf_x2", kind="static", function="Y = A",
    inputs=("A",), outputs=("Y",),
    logic=lambda v: {"Y": v["A"]},
    notes="first stage x1 (nfet W 1.1, pfet W 1.4), output stage 2 fingers",
)
FINGERS = 2


def build() -> CellBuilder:
    return build_buf(SPEC.name, FINGERS)
