"""mirror<N>: N/4 mirror4 slices stacked by abutment, the static ripple adder beside the
conditional-sum macros.

    m = MirrorStack.from_name("mirror32")   # the N-bit ripple of full adders proved first
    m.place()                               # mirror4 placed by the slices' CP-SAT model
    m.write(out)                            # mirror4's .mag / .cdl / placement, the top

mirror4 carries C0 on its bottom edge and C4 on its top edge in the same met2 column, so
slice k's carry-out meets slice k+1's carry-in where they abut; nothing is drawn between
slices.  The top cell holds the slices at (0, 4 k H) and the macro's port labels: each
slice's A, B, S renamed to the macro's bits (A0 of slice 2 becomes A8), C0 on the first
slice's bottom edge, C<N> on the last one's top edge, VPWR and VGND on the straps.  The
schematic: mirror4's (the leaf cells' hand CDL and its top from its netlist) and the
macro's top chaining the carries -- never read from the layout.  The sign-off is the
macros' (``verify.macro_checks``; the tiling check of a stack compares mirror4's top
and bottom edge ports).
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from umpassadder.cells import library
from umpassadder.cells.geometry import Drawing, Rect
from umpassadder.cells.magfile import Placement as MagPlacement
from umpassadder.cells.magfile import port_labels, write_hier
from umpassadder.errors import CheckFailed, UserError
from umpassadder.macros.tile import finish_top, macro_ports, publish
from umpassadder.slices.cdl import slice_ports, slice_top_cdl
from umpassadder.slices.mirror import mirror_netlist
from umpassadder.slices.slice import Slice, transistors
from umpassadder.tech.pitch import H, TRACK

SLICE = "mirror4"
SLICE_BITS = 4
MIN_BITS, MAX_BITS = 12, 32       # mirror1 .. mirror8 are slices (slices.mirror)
_NAME = re.compile(r"^mirror(\d+)$")


def parse_name(name: str) -> int:
    """The bits of ``mirror<N>``, N a multiple of 4 from MIN_BITS to MAX_BITS."""
    m = _NAME.match(name)
    if not m:
        raise UserError(f"unknown mirror stack {name!r} (mirror<N>)")
    bits = int(m.group(1))
    if bits % SLICE_BITS or not MIN_BITS <= bits <= MAX_BITS:
        raise UserError(f"{name}: a mirror stack has a multiple of {SLICE_BITS} bits from "
                        f"{MIN_BITS} to {MAX_BITS}")
    return bits


def is_stack_name(name: str) -> bool:
    """``mirror<N>`` past the slices' 8 bits: a stack's name (``parse_name`` says whether
    it is a valid one)."""
    m = _NAME.match(name)
    return bool(m) and int(m.group(1)) >= 9


def slice_nets(k: int, last: int) -> dict[str, str]:
    """mirror4's ports -> the stack's nets at slice ``k`` (carries chained)."""
    ren = {f"{p}{i}": f"{p}{SLICE_BITS * k + i}" for p in "ABS" for i in range(SLICE_BITS)}
    ren["C0"] = f"C{SLICE_BITS * k}" if k else "C0"
    ren[f"C{SLICE_BITS}"] = f"C{SLICE_BITS * (k + 1)}" if k < last else f"C{SLICE_BITS * (last + 1)}"
    return ren


@dataclass
class MirrorStack:
    """A stack's name and bits, and (after ``place``) its one mirror4 slice."""

    name: str
    bits: int
    slice: Slice | None = None

    @classmethod
    def from_name(cls, name: str) -> "MirrorStack":
        """``mirror<N>``: its N-bit ripple of the full-adder cells proved equal to the
        N-bit adder at transistor level before anything is drawn (CheckFailed if not)."""
        from umpassadder.verify.cdlproofs import prove_slice
        bits = parse_name(name)
        res = prove_slice(mirror_netlist(bits))
        if not res.ok:
            raise CheckFailed(f"{name}: transistor-level {res.line()} -- no layout drawn")
        return cls(name, bits)

    def place(self, time_limit: float = 3.0, workers: int = 8, seed: int = 1) -> None:
        s = Slice.from_name(SLICE)
        s.place(time_limit=time_limit, workers=workers, seed=seed)
        self.slice = s

    @property
    def count(self) -> int:
        return self.bits // SLICE_BITS

    def write(self, out: Path) -> Path:
        """The stack into ``out`` (complete, or nothing); returns the top .mag."""
        if self.slice is None or self.slice.placement is None:
            raise UserError(f"{self.name}: place() before write()")
        s = self.slice

        def fill(work: Path) -> set[str]:
            s.write_mag(work)
            labels = self._write_top(work)
            finish_top(self.name, work, labels, s.placement.width * TRACK // 5,  # type: ignore[union-attr]
                       self.bits * H // 5)
            self._write_cdl(work / f"{self.name}.cdl")
            (work / f"{self.name}.macro.json").write_text(json.dumps(self.summary(), indent=1)
                                                          + "\n")
            return {i.cell for i in s.netlist.instances}
        return publish(Path(out), self.name, fill)

    def _write_top(self, work: Path) -> str:
        """``<name>_pl.mag`` (the slices placed) in ``work``; returns the Magic commands
        of the port labels."""
        assert self.slice is not None
        rows = self.slice.netlist.rows
        places, labels, seen = [], Drawing(self.name), set()
        last = self.count - 1
        for k in range(self.count):
            y = k * rows * H
            places.append(MagPlacement(SLICE, f"m{k}", 0, y))
            ren = slice_nets(k, last)
            for text, layer, (x0, y0, x1, y1) in port_labels(work / f"{SLICE}.mag"):
                new = ren.get(text, text if text in ("VGND", "VPWR") else None)
                carry = text in ("C0", f"C{SLICE_BITS}")
                if new is None or new in seen or (carry and new not in ("C0", f"C{self.bits}")):
                    continue
                seen.add(new)
                r = Rect(x0 * 5, y0 * 5 + y, x1 * 5, y1 * 5 + y)
                labels.paint(layer, r)       # under the label, so it joins the slice's net
                labels.label(new, layer, r, "inout", "signal")
        missing = [p for p in macro_ports(self.bits) if p not in seen]
        if missing:
            raise CheckFailed(f"{self.name}: no label for port(s) {', '.join(missing)}")
        labels.number_ports(macro_ports(self.bits))
        write_hier(work / f"{self.name}_pl.mag", places, {SLICE: work})
        return labels.to_tcl()

    def _write_cdl(self, path: Path) -> None:
        assert self.slice is not None
        nl = self.slice.netlist
        cells = sorted({i.cell for i in nl.instances} | {"umpa_tap", "umpa_end"})
        text = [f"* {self.name}: {self.count} mirror4 slices stacked (hand CDL of each leaf "
                "cell below)"]
        text += [library.spec(c).cdl.read_text().rstrip() for c in cells]
        text += [f"* {SLICE}: from its netlist", slice_top_cdl(nl).rstrip(),
                 f"* {self.name}: the stack, carries chained",
                 f".subckt {self.name} {' '.join(macro_ports(self.bits))}"]
        last = self.count - 1
        for k in range(self.count):
            ren = slice_nets(k, last)
            text.append(f"X{k} {' '.join(ren.get(p, p) for p in slice_ports(nl))} {SLICE}")
        text.append(".ends")
        path.write_text("\n".join(text) + "\n")

    def summary(self) -> dict:
        assert self.slice is not None and self.slice.placement is not None
        width_um = self.slice.placement.width * TRACK / 1000
        height_um = self.bits * H / 1000
        return {"macro": self.name, "bits": self.bits, "kind": "stack", "style": "mirror",
                "slice": SLICE, "count": self.count,
                "slice_cols": self.slice.placement.width,
                "width_um": round(width_um, 3), "height_um": round(height_um, 3),
                "area_um2": round(width_um * height_um, 1),
                "transistors": self.count * transistors(self.slice.netlist)}
