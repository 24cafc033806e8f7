"""Slices tiled by abutment: stacked bottom to top, carry out of one meeting the carry in
of the next on the fixed met2 column, rails shared at the seams.

``write_stack`` writes a top cell that places the built slices and labels its ports
with bit-shifted names (A0..A3 of the second 4-bit slice become A4..A7), and the CDL of
the stack from the slices' own CDL, so LVS checks that the carry really connects.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from umpassadder.cells.geometry import Drawing, Rect
from umpassadder.cells.magfile import Placement as MagPlacement
from umpassadder.cells.magfile import port_labels, write_hier
from umpassadder.slices.cdl import file_subckt_ports
from umpassadder.tech.pitch import H

_PORT = re.compile(r"^([ABSC])(\d+)$")


@dataclass(frozen=True)
class Built:
    """A built slice: its name, the folder with <name>.mag / .cdl, and its bit count."""

    name: str
    folder: Path
    bits: int


def _shift(port: str, offset: int, last: bool, first: bool, bits: int) -> str | None:
    """Name of a slice port in the stack (None: internal seam, e.g. a carry between
    slices)."""
    if port in ("VGND", "VPWR"):
        return port
    m = _PORT.match(port)
    if not m:
        return None
    kind, k = m.group(1), int(m.group(2))
    if kind == "C":
        if k == 0 and not first:
            return None
        if k == bits and not last:
            return None
    return f"{kind}{k + offset}"


def write_stack(slices: list[Built], work: Path, name: str = "stack") -> tuple[str, Path]:
    """Top cell ``name`` in ``work`` (.mag) and its CDL; returns (top, cdl path)."""
    work.mkdir(parents=True, exist_ok=True)
    places: list[MagPlacement] = []
    labels = Drawing(name)
    y = 0
    offset = 0
    ports: list[str] = []
    xlines: list[str] = []
    for k, s in enumerate(slices):
        places.append(MagPlacement(s.name, f"{s.name}_{k}", 0, y))
        first, last = k == 0, k == len(slices) - 1
        mapping = {}
        for text, layer, (x0, y0, x1, y1) in port_labels(s.folder / f"{s.name}.mag"):
            new = _shift(text, offset, last, first, s.bits)
            mapping[text] = new
            if new is None or (new in ("VGND", "VPWR") and k):
                continue
            r = Rect(x0 * 5, y0 * 5 + y, x1 * 5, y1 * 5 + y)
            labels.paint(layer, r)     # paint under the label so it joins the slice's net
            labels.label(new, layer, r, "inout", "signal")
            if new not in ports:
                ports.append(new)
        conn = []
        sub_ports = file_subckt_ports(s.folder / f"{s.name}.cdl", s.name)
        for p in sub_ports:
            new = mapping.get(p) or _shift(p, offset, last, first, s.bits)
            conn.append(new if new else f"C{offset + (0 if p == 'C0' else s.bits)}_seam")
        xlines.append(f"X{k} {' '.join(conn)} {s.name}")
        y += s.bits * H
        offset += s.bits
    extra = labels.to_tcl()
    dirs = {s.name: s.folder for s in slices}
    write_hier(work / f"{name}_pl.mag", places, dirs)
    cdl = work / f"{name}.cdl"
    text = []
    seen = set()
    for s in slices:
        if s.name in seen:
            continue
        seen.add(s.name)
        body = (s.folder / f"{s.name}.cdl").read_text()
        text.append(_dedupe_cells(body, text))
    text.append(f".subckt {name} {' '.join(ports)}")
    text += xlines
    text.append(".ends")
    cdl.write_text("\n".join(text) + "\n")
    (work / f"{name}_labels.tcl").write_text(extra)
    return name, cdl


def _dedupe_cells(body: str, already: list[str]) -> str:
    """Drop leaf-cell subckts already written by an earlier slice's CDL."""
    have = set(re.findall(r"^\.subckt (\S+)", "\n".join(already), re.M))
    out, skip = [], False
    for line in body.splitlines():
        p = line.split()
        if p and p[0].lower() == ".subckt":
            skip = p[1] in have
        if not skip:
            out.append(line)
        if p and p[0].lower() == ".ends":
            skip = False
    return "\n".join(out)


def finish_top(top: str, work: Path, search: list[Path]) -> Path:
    """Load the placed stack in Magic, add its port labels, save ``top``.mag."""
    from umpassadder import tools
    script = "\n".join([*(f"addpath {p.resolve()}" for p in search), f"addpath {work.resolve()}",
                        "tech unlock *", f"load {top}_pl", f"cellname rename {top}_pl {top}",
                        "select top cell", "edit", (work / f"{top}_labels.tcl").read_text(),
                        f"save {top}"])
    tools.magic(script, work, log_name="stack.log")
    from umpassadder.cells.magfile import normalise
    normalise(work / f"{top}.mag")
    return work / f"{top}.mag"

