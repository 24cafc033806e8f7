"""Reading a GDS for the KLayout checks (single cuts, the relaxed deck, the XOR against
the kit): an unreadable file or a missing top cell is a CheckFailed naming it, never an
empty layout that a check would pass."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from umpassadder.errors import CheckFailed


def read_gds(path: Path, options: db.LoadLayoutOptions | None = None) -> db.Layout:
    """The layout of ``path`` (read with ``options`` if given)."""
    layout = db.Layout()
    try:
        if options is None:
            layout.read(str(path))
        else:
            layout.read(str(path), options)
    except RuntimeError as exc:
        raise CheckFailed(f"cannot read GDS {path}: {str(exc).splitlines()[0]}") from None
    return layout


def top_cell(layout: db.Layout, gds: Path, top: str) -> db.Cell:
    """Cell ``top`` of ``layout`` (read from ``gds``)."""
    if not layout.has_cell(top):
        raise CheckFailed(f"{gds} holds no cell {top!r}")
    return layout.cell(top)


def read_top(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    """The layout of ``gds`` and its cell ``top``."""
    layout = read_gds(gds)
    return layout, top_cell(layout, gds, top)
