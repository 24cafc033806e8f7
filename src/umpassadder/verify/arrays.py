"""Test assemblies of leaf cells: one cell between tap cells, and the abutment array.

The abutment array places every ordered pair of (cell, orientation) side by side
(an Eulerian walk over the complete digraph, loops included, so each pair appears
once), in rows flipped about shared rails so that top and bottom edges abut too.
Taps go in every few cells; the cell before a tap is repeated after it so that no
pair is broken.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from umpassadder.cells import library
from umpassadder.cells.generate import drawing
from umpassadder.cells.magfile import Placement, write_hier
from umpassadder.tech.pitch import H, TRACK

ROW_CELLS = ("umpa_end", "umpa_tap")


@lru_cache(maxsize=None)
def width(cell: str) -> int:
    return drawing(cell)[0].width


def cell_dirs(cells: list[str] | tuple[str, ...]) -> dict[str, Path]:
    return {c: library.spec(c).folder for c in cells}


def _row(seq: list[tuple[str, bool]], y: int, flip_y: bool, tag: str) -> list[Placement]:
    out = []
    x = 0
    for i, (cell, mirror) in enumerate(seq):
        w = width(cell)
        out.append(Placement(cell, f"{tag}_{i}", x, y, flip_y=flip_y, flip_x=mirror,
                             width=w, height=H))
        x += w
    return out


def tap_row(cell: str, mirror: bool = False) -> list[tuple[str, bool]]:
    return [("umpa_end", False), ("umpa_tap", False), (cell, mirror), ("umpa_tap", False),
            ("umpa_end", True)]


def write_between_taps(cell: str, work: Path) -> tuple[str, dict[str, Path]]:
    """``END TAP cell TAP END`` as a top cell in ``work``; returns (top, search dirs)."""
    top = f"taprow_{cell}"
    cells = [cell, *ROW_CELLS]
    write_hier(work / f"{top}.mag", _row(tap_row(cell), 0, False, "r0"), cell_dirs(cells))
    return top, cell_dirs(cells)


def euler_pairs(symbols: list[tuple[str, bool]]) -> list[tuple[str, bool]]:
    """A walk through every ordered pair (a, b) of symbols, a == b included."""
    n = len(symbols)
    nxt = {i: list(range(n)) for i in range(n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if nxt[v]:
            stack.append(nxt[v].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return [symbols[i] for i in walk]


def write_abutment(cells: list[str], work: Path, max_row: int = 60_000
                   ) -> tuple[str, dict[str, Path], int]:
    """All ordered pairs of cells (each plain and mirrored) abutted; rows of at most
    ``max_row`` nm, flipped alternately; returns (top, search dirs, pairs covered).
    Taps stand at the slices' tap pitch of cells (the tap cell itself resets the run; no
    logic cell carries taps).  A pair wider than the pitch (umpa_fa_mirror or
    umpa_dfxtp_x1 beside a cell of 4.6 um or more) cannot stand between taps that keep
    all of it within LU_TAP_DIST, so the deck's latch-up check is not run here: it
    runs on every slice, on each cell between taps and in the blocks."""
    symbols = [(c, m) for c in cells for m in (False, True)]
    walk = euler_pairs(symbols)
    from umpassadder.slices.problem import TAP_PITCH, TAP_W
    tap_every = (TAP_PITCH - TAP_W) * TRACK
    rows: list[list[tuple[str, bool]]] = []
    row: list[tuple[str, bool]] = [("umpa_end", False), ("umpa_tap", False)]
    run = 0
    length = width("umpa_end") + width("umpa_tap")
    prev: tuple[str, bool] | None = None
    for sym in walk:
        w = width(sym[0])
        if prev is not None and (run + w > tap_every or length + w > max_row):
            row.append(("umpa_tap", False))
            if length + w > max_row:
                row.append(("umpa_end", True))
                rows.append(row)
                row = [("umpa_end", False), ("umpa_tap", False)]
                length = width("umpa_end") + width("umpa_tap")
            row.append(prev)  # repeat the cell before the tap: its pair with sym stays
            run = width(prev[0])
            length += width("umpa_tap") + width(prev[0])
        row.append(sym)
        run = w if library.spec(sym[0]).kind == "tap" else run + w
        length += w
        prev = sym
    row += [("umpa_tap", False), ("umpa_end", True)]
    rows.append(row)
    placements: list[Placement] = []
    for r, seq in enumerate(rows):
        flip = r % 2 == 1
        placements += _row(seq, r * H, flip, f"r{r}")
    top = "abut_array"
    dirs = cell_dirs([*cells, *ROW_CELLS])
    write_hier(work / f"{top}.mag", placements, dirs)
    return top, dirs, len(walk) - 1
