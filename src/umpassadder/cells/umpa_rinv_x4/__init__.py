"""umpa_rinv_x4: restoring inverter with pfet keeper, 4 fingers.  Y = !A."""
from __future__ import annotations

from umpassadder.cells import restoring as rs
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import P_TRACKS_IN

SPEC = CellSpec(
    name="umpa_rinv_x4", kind="restoring", function="Y = !A (keeper restores A to VPWR)",
    inputs=("A",), outputs=("Y",), logic=lambda v: {"Y": 1 - v["A"]},
)
FINGERS = 4


def build() -> CellBuilder:
    last = 1 + 2 * FINGERS            # last supply column of the fingers
    b = CellBuilder(SPEC.name, last + 8)
    b.rails()
    ys = rs.fingers(b, 1, FINGERS, "A", "Y")
    kdrain = rs.keeper(b, last + 2, "A", "Y")
    b.li_h("gap", ys[0], last + 4)      # Y -> keeper gate (and between Y fingers)
    b.pin("Y", ys[0], "n", "p", "output")
    b.pin("A", 2, "nb", "pb", "input")
    b.m1_stitch(P_TRACKS_IN[-1], 2, kdrain, pin="A")   # keeper drain -> A over the p band
    return b
