"""Reading and writing Magic .mag files: bounding boxes, placements of cells, and
normalised timestamps (so that a regenerated .mag is byte-identical to the committed one).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

_TS = re.compile(r"^timestamp \d+$", re.M)


_USE = re.compile(r"^(use \S+\s+\S+)\s+\S+$", re.M)


def normalise(path: Path) -> None:
    """Set every timestamp in a .mag to 0 (Magic then trusts the stored boxes) and drop
    the folder Magic records on ``use`` lines, so subcells are found through the search
    path (the layout does not depend on where the repository sits)."""
    text = path.read_text()
    text = _USE.sub(r"\1", _TS.sub("timestamp 0", text))
    path.write_text(text)


def bbox(path: Path) -> tuple[int, int, int, int]:
    """Bounding box of all paint and subcell boxes in a .mag (internal 5 nm units)."""
    xs: list[int] = []
    ys: list[int] = []
    section = ""
    for line in path.read_text().splitlines():
        if line.startswith("<<"):
            section = line.strip("<> ")
            continue
        parts = line.split()
        if section in ("checkpaint", "labels", "properties", "end"):
            continue
        if parts and parts[0] in ("rect", "box") and len(parts) >= 5:
            x0, y0, x1, y1 = map(int, parts[1:5])
            xs += [x0, x1]
            ys += [y0, y1]
    if not xs:
        raise ValueError(f"{path} has no geometry")
    return min(xs), min(ys), max(xs), max(ys)


def port_labels(path: Path) -> list[tuple[str, str, tuple[int, int, int, int]]]:
    """(text, layer, rect in Magic's 5 nm units) of every port label (``flabel``) of a
    .mag."""
    out = []
    for line in path.read_text().splitlines():
        p = line.split()
        if p and p[0] == "flabel" and len(p) >= 12:
            out.append((p[-1], p[1], (int(p[2]), int(p[3]), int(p[4]), int(p[5]))))
    return out


@dataclass(frozen=True)
class Placement:
    """One instance of a cell: origin (nm) and orientation (flip about x = mirror in y)."""

    cell: str
    inst: str
    x: int
    y: int
    flip_y: bool = False   # row flipped about its own horizontal axis (MX)
    flip_x: bool = False   # mirrored left-right (MY)
    width: int = 0         # nm, needed for flip_x
    height: int = 0        # nm, needed for flip_y


def write_hier(path: Path, placements: list[Placement], cell_dir: dict[str, Path],
               extra: str = "") -> None:
    """Write a .mag that only places subcells (plus optional raw paint ``extra``)."""
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    if extra:
        lines.append(extra.rstrip("\n"))
    for p in placements:
        bx = bbox(cell_dir[p.cell] / f"{p.cell}.mag")
        a, e = 1, 1
        c, f = p.x // 5, p.y // 5
        if p.flip_x:
            a, c = -1, (p.x + p.width) // 5
        if p.flip_y:
            e, f = -1, (p.y + p.height) // 5
        lines += [f"use {p.cell}  {p.inst}", "timestamp 0",
                  f"transform {a} 0 {c} 0 {e} {f}",
                  f"box {bx[0]} {bx[1]} {bx[2]} {bx[3]}"]
    lines.append("<< end >>")
    path.write_text("\n".join(lines) + "\n")
