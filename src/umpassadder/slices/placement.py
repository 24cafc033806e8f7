"""The result of placing and routing a slice, and its JSON form (saved, reloadable).

Coordinates are columns (tech/pitch.py TRACK) and met1 tracks in cell coordinates of
the row (a flipped row maps them when drawn).
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path


LAYERS = ("met1", "met3")          # trunk layers
# contact kinds: an mcon on a pin under a met1 trunk; a via1 from a met1 trunk onto a met2
# vertical; a stack (mcon, via1, via2) from a pin up to a met3 trunk; a via2 from a met3
# trunk onto a met2 vertical
CONTACT_KINDS = ("mcon", "via1", "stack", "via2")


@dataclass
class Trunk:
    """A horizontal wire of a net on one track of a row (met1, or met3)."""

    net: str
    row: int
    track: int
    x0: int
    x1: int
    left_port: bool = False
    layer: str = "met1"           # met3 trunks run at the y of a met1 track (pitch.M3_TRACKS)
    right_port: bool = False      # the trunk runs to the right edge (a seam to the next slice)


@dataclass
class Contact:
    """A cut (see CONTACT_KINDS) at a column on a track of a row."""

    kind: str
    net: str
    row: int
    col: int
    track: int
    double: int | None = None     # second cut on this neighbouring track
    to_track: int | None = None   # a stack: the met3 track it rises to (its mcon and via1
                                  # sit on ``track``, a met2 stub joins the two)
    land_col: int | None = None   # a stack: the column of its via1/via2 when a met1 jog
                                  # moves them off the pin (a foreign vertical on the pin)


@dataclass
class Vertical:
    """A met2 vertical of a net on one column between two rows."""

    net: str
    col: int
    row_lo: int                   # -1: from the bottom edge
    row_hi: int                   # rows: to the top edge
    track_lo: int = 0             # track of the lowest via (cell coords of row_lo)
    track_hi: int = 0


@dataclass
class Placement:
    """A placed and routed slice: cell positions, fill, wires, contacts, solver figures."""

    slice: str
    rows: int
    width: int                                   # columns
    cells: dict[str, tuple[int, int]] = field(default_factory=dict)   # inst -> (row, x)
    flipped: list[str] = field(default_factory=list)  # instances mirrored left-right
    fill: list[tuple[str, int, int]] = field(default_factory=list)    # (cell, row, x): taps, ends, fill
    trunks: list[Trunk] = field(default_factory=list)
    contacts: list[Contact] = field(default_factory=list)
    verticals: list[Vertical] = field(default_factory=list)
    solver: str = ""
    status: str = ""
    objective: float = 0.0
    seconds: float = 0.0
    stats: dict[str, float] = field(default_factory=dict)

    def save(self, path: Path) -> None:
        """Write the placement as JSON (reloadable with ``load``)."""
        path.write_text(json.dumps(asdict(self), indent=1, sort_keys=True) + "\n")

    @classmethod
    def load(cls, path: Path) -> "Placement":
        """Read a placement saved by ``save``."""
        d = json.loads(path.read_text())
        p = cls(d["slice"], d["rows"], d["width"])
        p.cells = {k: (v[0], v[1]) for k, v in d["cells"].items()}
        p.flipped = list(d.get("flipped", []))
        p.fill = [tuple(f) for f in d["fill"]]  # type: ignore[misc]
        p.trunks = [Trunk(**t) for t in d["trunks"]]
        p.contacts = [Contact(**c) for c in d["contacts"]]
        p.verticals = [Vertical(**v) for v in d["verticals"]]
        for k in ("solver", "status", "objective", "seconds", "stats"):
            setattr(p, k, d[k])
        return p
