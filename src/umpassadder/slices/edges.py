"""Cell edges two neighbours in a row may share (diffusion sharing), and when they may.

A cell states which of its outer contacts (slot 1 on the left, slot ncols-1 on the
right, in the unmirrored cell) may be shared: ``MERGE_EDGES = (left, right)`` in its
module, each a pin name (every shape on that slot carries that pin's net), ``SUPPLY``
(VGND on the n contact, VPWR on the p contact) or None.  From the drawing this module
reads what stands on the slot: per band (n, p) the contact's net and its diffusion and
cut heights, which bands hold another diffusion within the next slot and a half, and
the li1 and met1 on the slot with their nets.

Cell j may then overlap cell i on its right by two columns (j's slot 1 on i's slot
ncols-1: one contact column instead of two plus the empty edge columns) when the two
edges agree: every band both edges hold carries one net with the same diffusion and
cuts (a contact drawn twice is one contact), at least one band is shared, a band only
one edge holds has no diffusion of the other cell near it, and li1 / met1 of different
nets on the slot keep their spacing.  ``verify/merges.py`` draws every agreeing pair of
the library and checks it with Magic DRC and netgen LVS.
"""
from __future__ import annotations

from dataclasses import dataclass

from umpassadder.cells import library
from umpassadder.cells.generate import drawing
from umpassadder.tech import layers as L
from umpassadder.tech.pitch import H, RAIL_M1_HALF, slot_x
from umpassadder.tech.rules import R

SUPPLY = library.SUPPLY_EDGE
SUPPLIES = ("VGND", "VPWR")
UNKNOWN = "?"            # a shape whose net the edge cannot name: never shared


@dataclass(frozen=True)
class Edge:
    name: str                                               # as declared
    bands: tuple[tuple[str, str, tuple[int, int, int, int]], ...]   # (band, net, geometry)
    near: frozenset[str]                                    # bands with a diffusion close by
    li: tuple[tuple[int, int, str], ...]                    # li1 y-intervals on the slot
    m1: tuple[tuple[int, int, str], ...]                    # met1 y-intervals on the slot


def _intervals(rects: list[tuple[int, int]]) -> list[tuple[int, int]]:
    out: list[list[int]] = []
    for y0, y1 in sorted(rects):
        if out and y0 <= out[-1][1]:
            out[-1][1] = max(out[-1][1], y1)
        else:
            out.append([y0, y1])
    return [(a, b) for a, b in out]


def _edge(cell: str, slot: int, name: str) -> Edge:
    d, b = drawing(cell)
    if b is None:
        raise ValueError(f"{cell}: MERGE_EDGES needs a cell drawn on the template")
    x = slot_x(slot)
    bands = []
    windows: list[tuple[int, int, str]] = []
    for side in ("n", "p"):
        info = b.contact_info.get((side, slot))
        if info is None:
            continue
        net, y0, y1, c0, c1 = info
        want = ("VGND" if side == "n" else "VPWR") if name == SUPPLY else name
        if net != want:
            raise ValueError(f"{cell}: edge slot {slot} {side} contact is {net}, declared {name}")
        bands.append((side, net, (y0, y1, c0, c1)))
        lo, hi = b.contacts[(side, slot)]
        windows.append((lo, hi, net))
    if not bands:
        raise ValueError(f"{cell}: MERGE_EDGES names slot {slot}, which has no contact")
    toward = 1 if slot == 1 else -1
    near = frozenset(side for side, cols in b.islands
                     if any(0 < (c - slot) * toward <= 1.5 for c in cols)
                     and (side, slot) not in b.contact_info)
    # a band whose island goes on past the edge contact is that contact's own diffusion
    if any(r.x0 <= x <= r.x1 for r in d.rects(L.POLY)):
        raise ValueError(f"{cell}: poly on edge slot {slot}")

    def on_slot(layer: str) -> list[tuple[int, int]]:
        return [(r.y0, r.y1) for r in d.rects(layer) if r.x0 <= x <= r.x1
                and not (r.x0 == 0 and r.x1 == d.width and (r.y1 <= RAIL_M1_HALF
                                                             or r.y0 >= H - RAIL_M1_HALF))]

    def named(iv: tuple[int, int], pins: dict[tuple[int, int], str]) -> str:
        nets = {n for lo, hi, n in windows if lo < iv[1] and iv[0] < hi}
        nets |= {n for (lo, hi), n in pins.items() if lo < iv[1] and iv[0] < hi}
        if len(nets) > 1:
            raise ValueError(f"{cell}: one strip on slot {slot} touches {sorted(nets)}")
        if nets:
            return nets.pop()
        return name if name != SUPPLY else UNKNOWN
    bar_nets = {(r.y0, r.y1): b.bar_pins[o] for o, r in b.bars.items() if o in b.bar_pins
                and r.x0 <= x <= r.x1}
    li = tuple((a, c, named((a, c), {})) for a, c in _intervals(on_slot(L.LI)))
    m1 = tuple((a, c, bar_nets.get((a, c), UNKNOWN)) for a, c in _intervals(on_slot(L.M1)))
    return Edge(name, tuple(bands), near, li, m1)


def cell_edges(cell: str) -> tuple[Edge | None, Edge | None]:
    """(left, right) shareable edges of the unmirrored cell, as its module declares them."""
    decl = getattr(library.module(cell), "MERGE_EDGES", None)
    if not decl:
        return None, None
    d, _b = drawing(cell)
    ncols = d.width // (slot_x(1))
    left, right = decl
    return (_edge(cell, 1, left) if left else None,
            _edge(cell, ncols - 1, right) if right else None)


def net_of(name: str, conn: dict[str, str]) -> str:
    """The instance's net of an edge's net name (a pin, or a supply as it is)."""
    if name in SUPPLIES or name == UNKNOWN:
        return name
    return conn.get(name, UNKNOWN)


def compatible(a: Edge, conn_a: dict[str, str], b: Edge, conn_b: dict[str, str]) -> bool:
    """Whether ``a`` (the right edge of the left cell) and ``b`` (the left edge of the
    right cell) may share their slot (module docstring)."""
    ba = {s: (net_of(n, conn_a), g) for s, n, g in a.bands}
    bb = {s: (net_of(n, conn_b), g) for s, n, g in b.bands}
    both = set(ba) & set(bb)
    if not both:
        return False
    for s in both:
        if ba[s] != bb[s] or ba[s][0] == UNKNOWN:
            return False
    if (set(ba) - set(bb)) & b.near or (set(bb) - set(ba)) & a.near:
        return False
    for layer_a, layer_b, space in ((a.li, b.li, R.LI_S.nm), (a.m1, b.m1, R.M1_S.nm)):
        for a0, a1, na in layer_a:
            for b0, b1, nb in layer_b:
                if a0 < b1 + space and b0 < a1 + space:
                    if net_of(na, conn_a) != net_of(nb, conn_b) or net_of(na, conn_a) == UNKNOWN:
                        return False
    return True
