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

from umpassadder.cells import library
from umpassadder.cells.generate import drawing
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
    # (left pin, right pin) on the cell's outer diffusion contacts: two such cells whose
    # facing pins carry one net may overlap by two columns and share that contact
    merge: tuple[str, str] | None = None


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
    merge = getattr(library.module(cell), "MERGE_EDGES", None)
    if merge and (obs or any(pins[p].col not in (1, ncols - 1) for p in merge)):
        raise ValueError(f"{cell}: MERGE_EDGES must name the outer contacts of a cell without bars")
    return CellAbstract(cell, ncols, pins, obs, dict(b.bar_pins) if b else {}, merge)
