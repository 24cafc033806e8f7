"""The result of placing and routing a slice, and its JSON form (saved, reloadable).

Coordinates are columns (tech/pitch.py TRACK) and met1 tracks in cell coordinates of
the row (a flipped row maps them when drawn).
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path


@dataclass
class Trunk:
    net: str
    row: int
    track: int
    x0: int
    x1: int
    left_port: bool = False


@dataclass
class Contact:
    """An mcon on a pin (kind 'mcon') or a via1 onto a vertical (kind 'via1')."""

    kind: str
    net: str
    row: int
    col: int
    track: int
    double: int | None = None     # second cut on this neighbouring track


@dataclass
class Vertical:
    net: str
    col: int
    row_lo: int                   # -1: from the bottom edge
    row_hi: int                   # rows: to the top edge
    track_lo: int = 0             # track of the lowest via (cell coords of row_lo)
    track_hi: int = 0


@dataclass
class Placement:
    slice: str
    rows: int
    width: int                                   # columns
    cells: dict[str, tuple[int, int]] = field(default_factory=dict)   # inst -> (row, x)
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
        path.write_text(json.dumps(asdict(self), indent=1, sort_keys=True) + "\n")

    @classmethod
    def load(cls, path: Path) -> "Placement":
        d = json.loads(path.read_text())
        p = cls(d["slice"], d["rows"], d["width"])
        p.cells = {k: (v[0], v[1]) for k, v in d["cells"].items()}
        p.fill = [tuple(f) for f in d["fill"]]  # type: ignore[misc]
        p.trunks = [Trunk(**t) for t in d["trunks"]]
        p.contacts = [Contact(**c) for c in d["contacts"]]
        p.verticals = [Vertical(**v) for v in d["verticals"]]
        for k in ("solver", "status", "objective", "seconds", "stats"):
            setattr(p, k, d[k])
        return p
