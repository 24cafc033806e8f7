"""A bit slice end to end: BDD -> mapped netlist -> z3 proof -> placement -> layout.

    s = Slice.from_bdd(adder(4), style="tg")      # ripple (lsb-first) unless kind="csa"
    s.place(solver="cpsat")
    s.write_mag(out)                              # also writes the CDL and the placement

``Slice.from_name("csa4_hybrid")`` / ``"mirror4"`` builds the seven named slices.  The
proof of the mapped switch network runs in ``from_bdd``: a counterexample stops there,
before any layout exists.
"""
from __future__ import annotations

import logging
import re
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder.errors import CheckFailed, UserError
from umpassadder.logic.adder import Adder, adder
from umpassadder.logic.bdd import build_adder_bdd
from umpassadder.logic.prove import prove
from umpassadder.logic.replace import replace_isomorphic
from umpassadder.logic.switchnet import Network
from umpassadder.slices import cpsat, greedy
from umpassadder.slices.cdl import write_cdl
from umpassadder.slices.draw import write_mag
from umpassadder.slices.mapping import STYLES, NodeChoice, map_diagram
from umpassadder.slices.mirror import mirror_netlist
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.slices.placement import Placement
from umpassadder.slices.problem import build_problem
from umpassadder.tech.pitch import H, TRACK

log = logging.getLogger(__name__)

KINDS = ("ripple", "csa", "cond")
SLICE_NAMES = ("ripple4_nmos", "ripple4_tg", "ripple4_hybrid",
               "csa4_nmos", "csa4_tg", "csa4_hybrid", "mirror4")
SOLVERS = ("cpsat", "greedy")
DEFAULT_OUT = "build"     # write_mag() without a folder writes build/<slice>/
_NAME = re.compile(r"^(ripple|csa|cond)(\d+)_(nmos|tg|hybrid)$|^mirror(\d+)$")


@dataclass
class Slice:
    """A bit slice: its mapped cell netlist, the proof's network, the mapper's choices
    per node, and (after ``place``) its placement.  Build one with ``from_bdd`` or
    ``from_name``; then ``place`` and ``write_mag``."""

    name: str
    netlist: SliceNetlist
    network: Network | None = None
    choices: list[NodeChoice] = field(default_factory=list)
    placement: Placement | None = None
    contacts: int = 2

    # ------------------------------------------------------------------ construction
    @classmethod
    def from_bdd(cls, add: Adder, style: str = "hybrid", kind: str = "ripple",
                 name: str | None = None) -> "Slice":
        """Map the adder's BDD (ripple: lsb-first; csa: msb-first + replacement; cond:
        msb-first + replacement that leaves C0 at the root, so C0 selects every output
        last, the conditional-sum block of the macros) onto leaf cells and prove the
        mapped switch network with z3."""
        if kind not in KINDS:
            raise UserError(f"unknown slice kind {kind!r} (choose {' or '.join(KINDS)})")
        if style not in STYLES:
            raise UserError(f"unknown style {style!r} (choose {', '.join(STYLES)})")
        n = add.n
        if kind == "ripple":
            d = build_adder_bdd(n, "lsb-first")
        elif kind == "cond":
            d = replace_isomorphic(build_adder_bdd(n, "msb-first"), keep_root="C0")
        else:
            d = replace_isomorphic(build_adder_bdd(n, "msb-first"))
        name = name or f"{kind}{n}_{style}"
        m = map_diagram(d, style, name, carry_in_with_data=kind == "cond")
        s = cls(name, m.netlist, m.network, m.choices)
        s.prove()
        return s

    @classmethod
    def from_name(cls, name: str) -> "Slice":
        """Build a named slice: ``ripple<N>_<style>``, ``csa<N>_<style>`` (mapped and
        proved as ``from_bdd``) or ``mirror<N>``, N = 1..8 (anything else: UserError)."""
        mt = _NAME.match(name)
        if not mt:
            raise UserError(f"unknown slice {name!r} (known: {', '.join(SLICE_NAMES)}, or "
                            "ripple<N>_<style>, csa<N>_<style>, mirror<N>)")
        if mt.group(4):
            bits = int(mt.group(4))
            if not 1 <= bits <= 8:
                raise UserError(f"{name}: 1 to 8 bits")
            return cls(name, mirror_netlist(bits))
        bits = int(mt.group(2))
        if not 1 <= bits <= 8:
            raise UserError(f"{name}: 1 to 8 bits")
        return cls.from_bdd(adder(bits), style=mt.group(3), kind=mt.group(1), name=name)

    # ------------------------------------------------------------------ steps
    def prove(self) -> None:
        """z3 proofs: the mapped network (BDD slices), then the flat transistors of every
        instance's hand-written CDL (every slice); a failure stops the build."""
        if self.network is not None:
            res = prove(self.network, self.netlist.rows)
            if res.status != "PROVED":
                raise CheckFailed(f"{self.name}: {res.line()} -- no layout drawn")
            log.info("%s", res.line())
        from umpassadder.verify.cdlproofs import prove_slice   # verify imports slices
        tres = prove_slice(self.netlist)
        if not tres.ok:
            raise CheckFailed(f"{self.name}: transistor-level {tres.line()} -- no layout drawn")
        log.info("%s", tres.line())

    def place(self, solver: str = "cpsat", time_limit: float = 3.0, workers: int = 8,
              seed: int = 1, contacts: int = 2, min_width: int = 0) -> Placement:
        """Place and route the slice (``cpsat`` or ``greedy``); deterministic for a fixed
        seed and worker count; ``contacts`` 2 doubles every cut it can; ``min_width``
        (columns, CP-SAT): no narrower, for slices that tile to one width."""
        if solver not in SOLVERS:
            raise UserError(f"unknown solver {solver!r} (choose {' or '.join(SOLVERS)})")
        if contacts not in (1, 2):
            raise UserError("--contacts is 1 or 2")
        if time_limit <= 0:
            raise UserError("--time-limit must be positive")
        self.contacts = contacts
        pb = build_problem(self.netlist)
        if solver == "cpsat":
            pl = cpsat.solve(pb, cpsat.Params(time_limit=time_limit, workers=workers, seed=seed,
                                              redundant=contacts == 2, min_width=min_width))
        else:
            pl = greedy.solve(pb, redundant=contacts == 2)
        self.placement = pl
        return pl

    def load_placement(self, path: Path) -> Placement:
        """Use a placement saved by ``write_mag`` (one of another slice: UserError)."""
        pl = Placement.load(path)
        if pl.slice != self.name:
            raise UserError(f"{path} holds a placement of {pl.slice}, not {self.name}")
        self.placement = pl
        return pl

    def write_mag(self, out: Path | str | None = None) -> Path:
        """Write <slice>.mag, <slice>.cdl and <slice>.placement.json into ``out``
        (default: ``DEFAULT_OUT``/<slice> under the current folder, i.e.
        build/<slice>/); returns the path of the .mag."""
        if self.placement is None:
            raise UserError(f"{self.name}: place() before write_mag()")
        out = Path(out) if out is not None else Path(DEFAULT_OUT) / self.name
        out.mkdir(parents=True, exist_ok=True)
        cells = {i.name: i.cell for i in self.netlist.instances}
        mag = write_mag(self.placement, self.netlist, out, cells,
                        redundant=self.contacts == 2)
        self.write_cdl(out / f"{self.name}.cdl")
        self.placement.save(out / f"{self.name}.placement.json")
        return mag

    def write_cdl(self, path: Path) -> Path:
        """Write the slice schematic (hand CDL of the cells + the top) to ``path``."""
        return write_cdl(self.netlist, path)

    # ------------------------------------------------------------------ figures
    @property
    def width_um(self) -> float:
        """Placed width, um (after ``place``)."""
        assert self.placement
        return self.placement.width * TRACK / 1000

    @property
    def height_um(self) -> float:
        """Height: rows x the row height, um."""
        return self.netlist.rows * H / 1000

    def transistor_count(self) -> int:
        """Transistors of all instances, from the cells' drawings."""
        return transistors(self.netlist)


def transistors(nl: SliceNetlist) -> int:
    """Transistors of every instance of ``nl``, from the cells' drawings."""
    from umpassadder.cells.generate import drawing
    total = 0
    for inst in nl.instances:
        _d, b = drawing(inst.cell)
        total += len(b.devices) if b else 0
    return total
