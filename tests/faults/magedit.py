"""Edits of Magic .mag text that damage copies of layouts for the tests (rects removed,
added or cut; port labels exchanged).  The readers are the product's
(``umpassadder.sim.magtext``).  Nothing here writes a file.
"""
from __future__ import annotations

from umpassadder.sim.magtext import Rect, _section_span, add_port_label, labels, rects, _FLABEL

__all__ = ["Rect", "rects", "labels", "add_port_label", "remove_rect", "add_rect", "cut",
           "swap_labels"]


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


def swap_labels(text: str, a: str, b: str) -> str:
    """Exchange the names of two port labels (their positions and port numbers stay)."""
    out = []
    for ln in text.splitlines():
        m = _FLABEL.match(ln.strip())
        if m and m.group(7) in (a, b):
            ln = ln[: ln.rfind(" ") + 1] + (b if m.group(7) == a else a)
        out.append(ln)
    return "\n".join(out) + "\n"
