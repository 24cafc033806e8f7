"""A conditional-sum macro end to end, beside ``slices.Slice``:

    m = Macro.from_name("csa8_hybrid")   # design, flat transistors proved = 8-bit adder
    m.place()                            # the slices' CP-SAT model: block, then column
    m.write(out)                         # every slice's .mag / .cdl / placement, the top

The macro places slices, never single cells: the block (one placement, used by every
block) is placed first; its right ports' rows and tracks fix the column slices' left
ports; every column slice is then placed at the width of the widest (the macro is a
rectangle and the VGND straps line up).  No OpenROAD and no row template inside.
Nothing is drawn before the flat netlist is proved.
"""
from __future__ import annotations

import json
import logging
import re
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder.errors import CheckFailed, UserError
from umpassadder.macros import column, tile
from umpassadder.macros.netlists import BLOCK_BITS, Design, block_ports, design, flat_netlist
from umpassadder.slices.mapping import STYLES
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.slices.slice import Slice, transistors
from umpassadder.tech.pitch import H, TRACK

log = logging.getLogger(__name__)

_NAME = re.compile(r"^csa(\d+)_(nmos|tg|hybrid)$")
MIN_BITS, MAX_BITS = 8, 32


def parse_name(name: str) -> tuple[int, str]:
    """(bits, style) of ``csa<N>_<style>``, N a multiple of 4 in MIN_BITS .. MAX_BITS."""
    m = _NAME.match(name)
    if not m:
        raise UserError(f"unknown macro {name!r} (csa<N>_<style>, style {', '.join(STYLES)})")
    bits = int(m.group(1))
    if bits % BLOCK_BITS or not MIN_BITS <= bits <= MAX_BITS:
        raise UserError(f"{name}: a macro has a multiple of {BLOCK_BITS} bits from {MIN_BITS} "
                        f"to {MAX_BITS}")
    return bits, m.group(2)


def is_macro_name(name: str) -> bool:
    m = _NAME.match(name)
    return bool(m) and int(m.group(1)) >= MIN_BITS


@dataclass
class Macro:
    """A macro's design, its proved flat netlist, and (after ``place``) its slices."""

    name: str
    design: Design
    flat: SliceNetlist
    block: Slice | None = None
    columns: list[Slice] = field(default_factory=list)

    @classmethod
    def from_name(cls, name: str) -> "Macro":
        """Design ``csa<N>_<style>`` and prove its flat transistors equal the N-bit adder
        (a counterexample stops here: CheckFailed)."""
        from umpassadder.verify.cdlproofs import prove_slice
        bits, style = parse_name(name)
        d = design(name, style, bits)
        flat = flat_netlist(d)
        res = prove_slice(flat)
        if not res.ok:
            raise CheckFailed(f"{name}: transistor-level {res.line()} -- no layout drawn")
        log.info("%s", res.line())
        return cls(name, d, flat)

    @property
    def bits(self) -> int:
        return self.design.bits

    # ------------------------------------------------------------------ layout
    def place(self, time_limit: float = 3.0, workers: int = 8, seed: int = 1) -> None:
        """Place and route the block, then the column slices at one width."""
        blk = Slice(self.design.block.name, self.design.block)
        blk.place(time_limit=time_limit, workers=workers, seed=seed)
        assert blk.placement
        seams = column.seam_tracks(self.design.block, blk.placement)
        nls = column.column_netlists(self.design, seams)
        cols = [Slice(nl.name, nl) for nl in nls]
        for c in cols:
            c.place(time_limit=time_limit, workers=workers, seed=seed)
        width = max(c.placement.width for c in cols if c.placement)
        for c in cols:
            if c.placement and c.placement.width < width:
                c.place(time_limit=time_limit, workers=workers, seed=seed, min_width=width)
        if {c.placement.width for c in cols if c.placement} != {width}:
            raise CheckFailed(f"{self.name}: the column slices do not share one width")
        self.block, self.columns = blk, cols

    def top_nets(self) -> list[tuple[SliceNetlist, dict[str, str]]]:
        """Per instance of the top (block k, column k, ...): its slice and port -> net."""
        assert self.block
        out = []
        for k, col in enumerate(self.columns):
            ren = block_ports(self.design.block, k)
            out.append((self.block.netlist, ren))
            out.append((col.netlist, {}))
        return out

    def write(self, out: Path) -> Path:
        """Write the slices and the top into ``out`` (built in a scratch folder, moved in
        place when complete); returns the top .mag."""
        if self.block is None:
            raise UserError(f"{self.name}: place() before write()")
        slices = [self.block, *self.columns]

        def fill(work: Path) -> set[str]:
            for s in slices:
                s.write_mag(work)
            tile.write_top(self.name, self.design.block, [c.netlist for c in self.columns],
                           self.block.placement.width, work, self.bits)        # type: ignore[union-attr]
            tile.finish_top(self.name, work, (work / f"{self.name}_labels.tcl").read_text(),
                            self.width_cols * TRACK // 5, self.bits * H // 5)
            tile.write_cdl(self.name, self.design.block, [c.netlist for c in self.columns],
                           self.top_nets(), self.bits, work / f"{self.name}.cdl")
            (work / f"{self.name}.macro.json").write_text(json.dumps(self.summary(), indent=1)
                                                          + "\n")
            return {i.cell for s in slices for i in s.netlist.instances}
        return tile.publish(Path(out), self.name, fill)

    # ------------------------------------------------------------------ figures
    @property
    def width_cols(self) -> int:
        assert self.block and self.columns
        return self.block.placement.width + self.columns[0].placement.width  # type: ignore[union-attr]

    @property
    def width_um(self) -> float:
        return self.width_cols * TRACK / 1000

    @property
    def height_um(self) -> float:
        return self.bits * H / 1000

    def transistor_count(self) -> int:
        """Transistors of the flat netlist, from the cells' drawings."""
        return transistors(self.flat)

    def summary(self) -> dict:
        assert self.block
        return {"macro": self.name, "bits": self.bits, "style": self.design.style,
                "block": self.block.name, "columns": [c.name for c in self.columns],
                "block_cols": self.block.placement.width,                       # type: ignore[union-attr]
                "column_cols": self.columns[0].placement.width,                 # type: ignore[union-attr]
                "width_um": round(self.width_um, 3), "height_um": round(self.height_um, 3),
                "area_um2": round(self.width_um * self.height_um, 1),
                "transistors": self.transistor_count(),
                "stages": [s.__dict__ for s in self.design.stages]}
