"""Rectangles, labels and a paint list: what a cell generator produces.

A ``Drawing`` is an ordered list of Magic paint operations (type + rectangle in nm) and
port labels.  It is turned into a Magic Tcl script (``to_tcl``) that Magic runs to save
the .mag, so Magic's own paint rules decide the stored types (poly over mvndiff becomes
mvnmos, a contact over diffusion stays a contact, ...).  A label's port number is the
order of the extracted subcircuit's ports: ``number_ports`` sets it from the contract of
the cell, slice or macro (``cells.library.pin_order``, ``slices.cdl.slice_ports``,
``macros.tile.macro_ports``), whatever order the labels were drawn in.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from typing import Sequence

from umpassadder.tech.rules import GRID_NM


@dataclass(frozen=True, order=True)
class Rect:
    """Axis-aligned rectangle in nm (x0 < x1, y0 < y1), on the 5 nm grid."""

    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self) -> None:
        for v in (self.x0, self.y0, self.x1, self.y1):
            if v % GRID_NM:
                raise ValueError(f"{self} is off the {GRID_NM} nm grid")
        if self.x0 >= self.x1 or self.y0 >= self.y1:
            raise ValueError(f"empty rectangle {self}")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_x(self, axis: int) -> "Rect":
        return Rect(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)


def box(xc: int, yc: int, w: int, h: int) -> Rect:
    """Rectangle of size w x h centred on (xc, yc); odd halves snap to the grid."""
    x0 = xc - w // 2
    x0 -= x0 % GRID_NM
    y0 = yc - h // 2
    y0 -= y0 % GRID_NM
    return Rect(x0, y0, x0 + w, y0 + h)


@dataclass(frozen=True)
class Label:
    """A port label: text on a layer over a rectangle."""

    text: str
    layer: str
    rect: Rect
    direction: str = "inout"   # input | output | inout
    use: str = "signal"        # signal | power | ground
    order: int = 0


@dataclass
class Drawing:
    """Paint operations of one cell, in order, plus its port labels."""

    name: str
    paints: list[tuple[str, Rect]] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    width: int = 0
    height: int = 0

    def paint(self, mtype: str, r: Rect) -> None:
        self.paints.append((mtype, r))

    def label(self, text: str, layer: str, r: Rect, direction: str = "inout",
              use: str = "signal") -> None:
        orders = {lab.text: lab.order for lab in self.labels}
        order = orders.get(text, len(orders) + 1)
        self.labels.append(Label(text, layer, r, direction, use, order))

    def number_ports(self, order: Sequence[str]) -> None:
        """Number the port labels by ``order`` (its first name is port 1).  A label whose
        text is not in ``order``, a name of ``order`` with no label, or a name twice in
        ``order`` is a ValueError."""
        index = {text: i + 1 for i, text in enumerate(order)}
        if len(index) != len(order):
            raise ValueError(f"{self.name}: a port twice in the order {' '.join(order)}")
        texts = {lab.text for lab in self.labels}
        stray = sorted(texts - set(index))
        missing = [t for t in order if t not in texts]
        if stray or missing:
            raise ValueError(f"{self.name}: labels {' '.join(sorted(texts))} are not the ports "
                             f"{' '.join(order)} (not a port: {' '.join(stray) or '-'}; "
                             f"no label: {' '.join(missing) or '-'})")
        self.labels = [replace(lab, order=index[lab.text]) for lab in self.labels]

    def rects(self, mtype: str) -> list[Rect]:
        return [r for t, r in self.paints if t == mtype]

    def to_tcl(self) -> str:
        """Magic commands that draw the cell into the current (empty) edit cell."""
        out = ["units internal", "snap internal", "box values 0 0 0 0"]

        def b(r: Rect) -> str:
            # Magic internal units are 5 nm with magscale 1 2 (sky130A.magicrc)
            return f"box values {r.x0 // 5} {r.y0 // 5} {r.x1 // 5} {r.y1 // 5}"

        for mtype, r in self.paints:
            out.append(b(r))
            out.append(f"paint {mtype}")
        for lab in self.labels:
            out.append(b(lab.rect))
            out.append(f"label {lab.text} FreeSans 0.1um 0 0 0 c {lab.layer}")
            out.append(f"port make {lab.order}")
            # by name: an unnamed `port class` takes the first label under the box, which
            # is another pin's where two pins overlap on different layers (a slice's met1
            # and met3 edge pins at one y)
            out.append(f"port {lab.text} class {lab.direction}")
            out.append(f"port {lab.text} use {lab.use}")
        if self.width and self.height:
            out.append(f"property FIXED_BBOX {{0 0 {self.width // 5} {self.height // 5}}}")
        out.append("box values 0 0 0 0")
        return "\n".join(out) + "\n"
