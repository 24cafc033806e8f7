"""Shared pieces of the pass-transistor basic cells (paper section 5.2, Fig. 8).

The select inverter (small: it only drives the node's own gates) sits inside the cell,
so a cell needs only the select line.  NMOS pass nodes are one island
[D0, SB, Y, S, D1]: the 1-input passes when S is high, the 0-input when SB is high.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.tech.pitch import GAP_TRACKS, P_TRACKS_IN, track_y

WSN, WSP = 1100, 1000     # select inverter n / p (nm): every nfet is the full n band
WPASS = 1100              # NMOS pass transistor (nm)
WTG_N, WTG_P = 1100, 1000  # CMOS-TG pass pair (nm)
STITCH_TRACK = GAP_TRACKS[0]    # TG data stitch (the gap track)
LINK_TRACK = P_TRACKS_IN[0]     # a cell's second stitch (select or node link), over the p band
KEEP_TRACK = P_TRACKS_IN[-1]    # stitch to a keeper drain, over the p band


def select_inverter(b: CellBuilder, col: int, s: str = "S", sb: str = "SB",
                    supply_left: bool = True) -> tuple[int, int]:
    """Select inverter on three columns from ``col``; returns (gate column, SB column)."""
    items = ["VGND", s, sb] if supply_left else [sb, s, "VGND"]
    b.island("n", col, items, w=WSN)
    b.island("p", col, ["VPWR" if i == "VGND" else i for i in items], w=WSP)
    sup = col if supply_left else col + 2
    sbc = col + 2 if supply_left else col
    b.li_v(sup, "n", "rail_b")
    b.li_v(sup, "p", "rail_t")
    b.li_v(sbc, "n", "p")
    return col + 1, sbc


def nmos_node(b: CellBuilder, col: int, d0: str, d1: str, y: str, s: str = "S",
              sb: str = "SB", mirror: bool = False) -> dict[str, int]:
    """NMOS pass node [D0, SB, Y, S, D1] (mirrored: [D1, S, Y, SB, D0]); returns columns."""
    items = [d0, sb, y, s, d1] if not mirror else [d1, s, y, sb, d0]
    b.island("n", col, items, w=WPASS)
    cols = {name: col + i for i, name in enumerate(items)}
    return cols


def tg_node(b: CellBuilder, col: int, d0: str, d1: str, y: str, s: str = "S", sb: str = "SB",
            mirror: bool = False, pin0: str | None = None) -> dict[str, int]:
    """CMOS-TG pass node on five columns from ``col``.

    n row [D0, SB, Y, S, D1], p row [D1, SB, Y, S, D0]: the p row carries the data the
    other way round so each gate column holds one net (no split gates).  Mirrored, the
    rows are reversed.  The data nets then cross: the net whose n contact is on the
    inner column loops under the cell (bottom channel) and round the cell's edge column
    to its p contact on the outer column; the other net is stitched on met1 track 5.
    Returns the columns: outer, inner, Y, the two gate columns, the edge column.
    """
    n_items = [d0, sb, y, s, d1]
    p_items = [d1, sb, y, s, d0]
    if mirror:
        n_items, p_items = n_items[::-1], p_items[::-1]
    b.island("n", col, n_items, w=WTG_N, low=(4,) if not mirror else (0,))
    b.island("p", col, p_items, w=WTG_P)
    outer, inner = (col, col + 4) if not mirror else (col + 4, col)
    edge = col - 1 if not mirror else col + 5
    ycol = col + 2
    b.li_v(ycol, "n", "p")
    # loop: inner n -> bottom channel -> edge column -> jog to outer p contact
    b.li_v(inner, "n", "chan_b")
    b.li_h("chan_b", edge, inner)
    jog_y = track_y(b.contact_track("p", outer))
    b.li_to(edge, "chan_b", jog_y)
    b.li_jog(jog_y, edge, outer)
    # stitch: outer n <-> inner p on met1 across the gap
    b.li_to(outer, "n", track_y(STITCH_TRACK))
    b.li_to(inner, "p", track_y(STITCH_TRACK))
    b.m1_stitch(STITCH_TRACK, outer, inner, pin=pin0)   # carries the d0 net
    sb_col = col + 1 if not mirror else col + 3
    s_col = col + 3 if not mirror else col + 1
    return {"outer": outer, "inner": inner, "Y": ycol, "SB": sb_col, "S": s_col, "edge": edge}
