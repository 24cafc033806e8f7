"""Reading the text of Magic .mag files: the rects of a layer and the port labels; and
one port label added to a copy (the DC benches label a well that has no pin, so that the
extraction names its net).

Coordinates are in the file's internal units (5 nm with ``magscale 1 2``).  Every function
takes and returns the file text; nothing here writes a file.
"""
from __future__ import annotations

import re

Rect = tuple[int, int, int, int]

_FLABEL = re.compile(r"^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*) (\S+)$")


def _section_span(lines: list[str], layer: str) -> tuple[int, int] | None:
    """Indices [first, end) of the lines under ``<< layer >>``."""
    for i, ln in enumerate(lines):
        if ln.strip() == f"<< {layer} >>":
            j = i + 1
            while j < len(lines) and not lines[j].startswith("<<"):
                j += 1
            return i + 1, j
    return None


def rects(text: str, layer: str) -> list[Rect]:
    lines = text.splitlines()
    span = _section_span(lines, layer)
    if span is None:
        return []
    out = []
    for ln in lines[span[0]:span[1]]:
        tok = ln.split()
        if tok and tok[0] == "rect":
            out.append(tuple(int(v) for v in tok[1:5]))  # type: ignore[arg-type]
    return out


def labels(text: str) -> dict[str, tuple[str, Rect]]:
    """Label text -> (layer, rect)."""
    out = {}
    for ln in text.splitlines():
        m = _FLABEL.match(ln.strip())
        if m:
            out[m.group(7)] = (m.group(1), tuple(int(m.group(k)) for k in range(2, 6)))
    return out


def add_port_label(text: str, layer: str, rect: Rect, name: str) -> str:
    """Append a port label (next free port number) on ``layer`` over ``rect``."""
    nums = [int(m) for m in re.findall(r"(?m)^port (\d+)", text)]
    lines = text.splitlines()
    at = next(i for i, ln in enumerate(lines) if ln.strip() in ("<< properties >>", "<< end >>"))
    if not any(ln.strip() == "<< labels >>" for ln in lines):
        lines.insert(at, "<< labels >>")
        at += 1
    x0, y0, x1, y1 = rect
    lines[at:at] = [f"flabel {layer} {x0} {y0} {x1} {y1} 0 FreeSans 160 0 0 0 {name}",
                    f"port {max(nums, default=0) + 1} nsew"]
    return "\n".join(lines) + "\n"
