"""Small text edits of Magic .mag files, for benches and planted-fault tests.

Coordinates are in the file's internal units (5 nm with ``magscale 1 2``).  Every function
takes and returns the file text; nothing here writes into the library folders.
"""
from __future__ import annotations

import re

Rect = tuple[int, int, int, int]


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


def remove_rect(text: str, layer: str, rect: Rect) -> str:
    lines = text.splitlines()
    span = _section_span(lines, layer)
    want = "rect " + " ".join(str(v) for v in rect)
    if span is None:
        raise ValueError(f"no << {layer} >> section")
    for i in range(*span):
        if lines[i].strip() == want:
            del lines[i]
            return "\n".join(lines) + "\n"
    raise ValueError(f"no {want} in << {layer} >>")


def add_rect(text: str, layer: str, rect: Rect) -> str:
    lines = text.splitlines()
    span = _section_span(lines, layer)
    new = "rect " + " ".join(str(v) for v in rect)
    if span is None:
        at = next(i for i, ln in enumerate(lines) if ln.strip() in ("<< labels >>", "<< end >>"))
        lines[at:at] = [f"<< {layer} >>", new]
    else:
        lines.insert(span[1], new)
    return "\n".join(lines) + "\n"


def cut(text: str, layer: str, box: Rect) -> str:
    """Remove ``box`` from every rect of ``layer`` (rects are split around it)."""
    x0, y0, x1, y1 = box
    for r in rects(text, layer):
        a0, b0, a1, b1 = r
        if a1 <= x0 or a0 >= x1 or b1 <= y0 or b0 >= y1:
            continue
        text = remove_rect(text, layer, r)
        pieces = [(a0, b0, min(a1, x0), b1), (max(a0, x1), b0, a1, b1),
                  (max(a0, x0), b0, min(a1, x1), min(b1, y0)),
                  (max(a0, x0), max(b0, y1), min(a1, x1), b1)]
        for p in pieces:
            if p[2] > p[0] and p[3] > p[1]:
                text = add_rect(text, layer, p)
    return text


_FLABEL = re.compile(r"^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*) (\S+)$")


def labels(text: str) -> dict[str, tuple[str, Rect]]:
    """Label text -> (layer, rect)."""
    out = {}
    for ln in text.splitlines():
        m = _FLABEL.match(ln.strip())
        if m:
            out[m.group(7)] = (m.group(1), tuple(int(m.group(k)) for k in range(2, 6)))
    return out


def swap_labels(text: str, a: str, b: str) -> str:
    """Exchange the names of two port labels (their positions and port numbers stay)."""
    out = []
    for ln in text.splitlines():
        m = _FLABEL.match(ln.strip())
        if m and m.group(7) in (a, b):
            ln = ln[: ln.rfind(" ") + 1] + (b if m.group(7) == a else a)
        out.append(ln)
    return "\n".join(out) + "\n"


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
