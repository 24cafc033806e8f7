"""umpa_buf_x1: static CMOS buffer, Y = A: an x1 inverter (A -> X) driving an x1
inverter (X -> Y).

One island per side: [X, A, VGND, X, Y] (p: VPWR for VGND), the two stages sharing
the supply on slot 3.  X (drain on slot 1) reaches the output-stage gate (slot 4) on a
met1 stitch over the gap track: every li1 path from slot 1 to slot 4 crosses either
A's poly contact (gap row) or the shared supply strip (both channels).
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import GAP_TRACKS

SPEC = CellSpec(
    name="umpa_buf_x1", kind="static", function="Y = A",
    inputs=("A",), outputs=("Y",),
    logic=lambda v: {"Y": v["A"]},
    notes="first stage x1 (nfet W 1.1, pfet W 1.4), output stage x1",
)
FINGERS = 1


def build_buf(name: str, nfingers: int) -> CellBuilder:
    """x1 input inverter (slots 1-3) and an ``nfingers`` output inverter from slot 3."""
    if nfingers == 1:
        out = ["VGND", "X", "Y"]
    else:
        out = []
        for _k in range(nfingers // 2):
            out += ["VGND", "X", "Y", "X"]
        out.append("VGND")
    items = ["X", "A"] + out
    b = CellBuilder(name, len(items) + 1)
    b.rails()
    b.island("n", 1, items)
    b.island("p", 1, ["VPWR" if it == "VGND" else it for it in items])
    ys = []
    for i, it in enumerate(items):
        c = 1 + i
        if i % 2:
            continue
        if it == "VGND":
            b.li_v(c, "n", "rail_b")
            b.li_v(c, "p", "rail_t")
        else:            # X (slot 1) or Y
            b.li_v(c, "n", "p")
            if it == "Y":
                ys.append(c)
    if nfingers > 1:
        b.poly_bridge(4, len(items) - 1)        # output-stage gates, contact on slot 4
        b.li_h("gap", ys[0], ys[-1])            # Y fingers
    b.m1_stitch(GAP_TRACKS[0], 1, 4)            # X -> output-stage gate
    b.pin("A", 2, "nb", "pb", "input")
    b.pin("Y", ys[0], "n", "p", "output")
    return b


def build() -> CellBuilder:
    return build_buf(SPEC.name, FINGERS)
