"""Shared drawing of the restoring output inverter with a pfet keeper.

The keeper (pfet, gate = Y, drain = A, source = VPWR, long channel so the pass
network overpowers it) pulls a reduced-swing NMOS pass node the last Vth to VPWR once
the output has switched low, so the inverter's pfet shuts off and no static current
flows.  Drive x1/x2/x4 is fingers of the same inverter (W per finger fixed).
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder

WN, WP = 1100, 1400          # inverter n / p width per finger (nm)
WK, LK = 420, 1000           # keeper width / length (nm): weak on purpose


def keeper(b: CellBuilder, col: int, a_net: str, y_net: str) -> int:
    """Keeper island [VPWR, gate y_net (long), drain a_net] from slot ``col``: the long
    gate sits half-way between slots col + 1 and col + 2 (its poly then clears both
    contacts by the contact-to-gate spacing); returns the drain slot.  The VPWR contact
    goes up to the rail."""
    b.island("p", col, ["VPWR", y_net, a_net], w=WK, lengths={1: LK},
             cols=[col, col + 1.5, col + 3])
    b.li_v(col, "p", "rail_t")
    return col + 3


def fingers(b: CellBuilder, col: int, n: int, a_net: str, y_net: str) -> list[int]:
    """``n`` inverter fingers from ``col`` as [S, A, Y, A, S, ...] (n = 1, 2, 4).

    Returns the Y columns.  Supplies sit on the even items and go to the rails; the
    gates are joined by a poly bridge in the gap with one poly contact on the first."""
    if n == 1:
        items = ["VGND", a_net, y_net]
    else:
        items = []
        for k in range(n // 2):
            items += ["VGND", a_net, y_net, a_net]
        items.append("VGND")
    b.island("n", col, items, w=WN)
    b.island("p", col, ["VPWR" if it == "VGND" else it for it in items], w=WP)
    ys = []
    for i, it in enumerate(items):
        c = col + i
        if it == "VGND":
            b.li_v(c, "n", "rail_b")
            b.li_v(c, "p", "rail_t")
        elif it == y_net and i % 2 == 0:
            b.li_v(c, "n", "p")
            ys.append(c)
    if n > 1:
        b.poly_bridge(col + 1, col + len(items) - 2)
    return ys


def build_drive(name: str, nfingers: int) -> CellBuilder:
    """The x2 / x4 restoring inverter: ``nfingers`` fingers, the keeper beside them
    sharing nothing, its drain joined to A over the p band on met1."""
    from umpassadder.tech.pitch import P_TRACKS_IN, track_y
    last = 1 + 2 * nfingers            # last supply column of the fingers
    b = CellBuilder(name, last + 6)
    b.rails()
    ys = fingers(b, 1, nfingers, "A", "Y")
    kdrain = keeper(b, last + 2, "A", "Y")
    b.li_h("gap", ys[0], last + 3.5)   # Y -> keeper gate (and between Y fingers)
    b.pin("Y", ys[0], "n", "p", "output")
    b.pin("A", 2, "nb", "pb", "input")
    b.li_to(kdrain, "p", track_y(P_TRACKS_IN[-1]))
    b.m1_stitch(P_TRACKS_IN[-1], 2, kdrain, pin="A")   # keeper drain -> A over the p band
    return b
