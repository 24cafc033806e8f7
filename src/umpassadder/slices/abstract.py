"""Cell abstracts for the slice router: width, pin access and met1 obstructions.

Derived from the cell generators (not from the .mag): a pin drawn on li1 as a vertical
strip on column c can take an mcon on every met1 signal track whose mcon fits inside the
strip, except tracks a met1 stitch of the cell crosses there (with one column of pad
clearance).  A pin drawn as a met1 stitch bar (the mirror adder's B and CI) is reached
by running the net's trunk on the bar's track into the bar.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from umpassadder.cells.generate import drawing
from umpassadder.slices.edges import Edge, cell_edges
from umpassadder.tech import layers as L
from umpassadder.tech.pitch import M1_TRACKS, TRACK, col_x, track_y
from umpassadder.tech.rules import R


@dataclass(frozen=True)
class PinAccess:
    """Where the router may reach a cell pin: column, tracks, met1 bar."""

    name: str
    col: int                      # column inside the cell
    tracks: tuple[int, ...]       # signal tracks an mcon may use (cell coordinates)
    bar: tuple[int, int, int] | None = None   # (track, col_a, col_b) for a met1-bar pin
    direction: str = "input"
    via_bar: tuple[int, int, int] | None = None   # also reachable by running into this bar


@dataclass(frozen=True)
class CellAbstract:
    """What placement and routing need of a leaf cell: columns, pins, met1 obstructions."""

    name: str
    ncols: int
    pins: dict[str, PinAccess]
    obstructions: tuple[tuple[int, int, int], ...]   # met1 bars (track, col_a, col_b)
    bar_owner: dict[tuple[int, int, int], str]       # bar -> pin whose net it carries
    # (left, right) outer contacts a neighbour may share (slices/edges.py): two cells
    # whose facing edges agree may overlap by two columns and share that contact
    edges: tuple["Edge | None", "Edge | None"] = (None, None)

    @property
    def mergeable(self) -> bool:
        return any(e is not None for e in self.edges)

    @property
    def flippable(self) -> bool:
        """May the placer mirror it?  Only a cell without in-cell met1 bars (the router
        reads bars unmirrored)."""
        return not self.obstructions

    def edge(self, side: str, flipped: bool) -> "Edge | None":
        """The cell's left / right edge as placed (a mirrored cell swaps them)."""
        left, right = self.edges
        if flipped:
            left, right = right, left
        return left if side == "left" else right


@lru_cache(maxsize=None)
def abstract(cell: str) -> CellAbstract:
    """A leaf cell's abstract, from its generator's drawing."""
    d, b = drawing(cell)
    ncols = d.width // TRACK
    obs = tuple(b.m1_obs) if b else ()
    half = R.MCON_W.nm // 2
    pins: dict[str, PinAccess] = {}
    for lab in d.labels:
        if lab.use != "signal":
            continue
        if lab.layer == L.M1:
            bar = next(o for o in obs if b and b.bars[o] == lab.rect)
            pins[lab.text] = PinAccess(lab.text, bar[1], (bar[0],), bar, lab.direction)
            continue
        col = (lab.rect.x0 + lab.rect.x1) // 2 // TRACK
        if col_x(col) != (lab.rect.x0 + lab.rect.x1) // 2:
            raise ValueError(f"{cell}: pin {lab.text} is not on a column centre")
        tracks = []
        for t in M1_TRACKS:
            y = track_y(t)
            if not (lab.rect.y0 <= y - half and y + half <= lab.rect.y1):
                continue
            if any(tt == t and a - 1 <= col <= bb + 1 for tt, a, bb in obs):
                continue
            tracks.append(t)
        if not tracks:
            raise ValueError(f"{cell}: pin {lab.text} has no track access")
        own = next((bar for bar, p in (b.bar_pins.items() if b else ()) if p == lab.text), None)
        pins[lab.text] = PinAccess(lab.text, col, tuple(tracks), None, lab.direction, own)
    return CellAbstract(cell, ncols, pins, obs, dict(b.bar_pins) if b else {}, cell_edges(cell))
