"""The leaf-cell library: one folder per cell (generator, hand-written CDL, .mag, views).

Each cell package ``umpassadder.cells.<name>`` defines ``SPEC`` (a CellSpec) and
``build() -> CellBuilder | Drawing``.  ``SPEC.logic`` is the one-line function that
tests, simulation checks and the Verilog/Liberty views all share.
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path
from typing import Callable

from umpassadder.libpaths import TREE_LIB
from umpassadder.errors import UserError

CELLS_DIR = Path(__file__).resolve().parent
# the characterised typical-corner Liberty of the cells (written by `umpassadder liberty`)
LIBERTY_TT = TREE_LIB / "umpa_hv_tt_3v30.lib"

# Stated minimum high level (V) of a reduced-swing node (an NMOS pass output, or what a TG
# passes from one) in any slice, per corner at 3.3 V; the datasheets print it and
# `umpassadder sim` fails a slice whose node stays below it.  Why these values: a lone
# umpa_n1 reaches 2.21 V (tt) / 2.14 V (ss) (reports/cells.md); inside a slice a node
# also loses what subthreshold creep has not made up by the sample point and what its
# neighbours couple in, so 0.3 V is allowed for that; the level then still clears the
# switching threshold of umpa_rinv_x1 (1.41 V tt, 1.43 V ss, DC sweep of its CDL) by
# more than 0.35 V.
# The 5 V class by the same rule (sim/cellsim, tech/corners.py): a lone umpa_n1 reaches
# 3.75 V at tt 5.0 V and 3.22 V at ss 4.5 V; less 0.3 V: 3.4 / 2.9 V, clear of the
# umpa_rinv_x1 threshold (2.08 V tt 5.0 V, 1.89 V ss 4.5 V, DC sweep of its CDL) by more
# than 1 V.
SWING_MIN_V: dict[str, float] = {"tt": 1.9, "ss": 1.8, "tt_5v00": 3.4, "ss_4v50": 2.9}

# the pass-transistor library and its helpers, in the order reports list them
PASS_CELLS: tuple[str, ...] = (
    "umpa_inv_x1",
    "umpa_rinv_x1", "umpa_rinv_x2", "umpa_rinv_x4",
    "umpa_n1", "umpa_n2", "umpa_n1b", "umpa_n1sb", "umpa_n2sb", "umpa_n1bsb",
    "umpa_c1", "umpa_c2", "umpa_c1b", "umpa_c1sb",
    "umpa_fa_mirror",
)
# the static CMOS cells (the synthesis baseline and the registers), in report order; a
# name joins the library once its folder exists (cells/<name>/__init__.py)
STATIC_CELLS: tuple[str, ...] = (
    "umpa_inv_x2", "umpa_inv_x4", "umpa_buf_x1", "umpa_buf_x2", "umpa_buf_x4",
    "umpa_nand2_x1", "umpa_nand2_x2", "umpa_nor2_x1", "umpa_nor2_x2",
    "umpa_nand3_x1", "umpa_nor3_x1",
    "umpa_aoi21_x1", "umpa_aoi21_x2", "umpa_oai21_x1", "umpa_oai21_x2",
    "umpa_aoi22_x1", "umpa_oai22_x1",
    "umpa_xor2_x1", "umpa_xnor2_x1", "umpa_mux2_x1", "umpa_maj3_x1", "umpa_maj3_x2",
    "umpa_ha_x1",
    "umpa_dfxtp_x1",
)
# an outer contact pair VGND (n) / VPWR (p) that a neighbour may share (MERGE_EDGES of a
# cell module; slices/edges.py)
SUPPLY_EDGE = "VGND/VPWR"
PHYSICAL_CELLS: tuple[str, ...] = ("umpa_tie", "umpa_tiehi", "umpa_tielo", "umpa_tap", "umpa_end")


def _present(names: tuple[str, ...]) -> tuple[str, ...]:
    return tuple(n for n in names if (Path(__file__).resolve().parent / n / "__init__.py").exists())


# the library, in the order reports list it
CELL_NAMES: tuple[str, ...] = PASS_CELLS + _present(STATIC_CELLS) + PHYSICAL_CELLS


@dataclass(frozen=True)
class CellSpec:
    """What a cell is, independent of how it is drawn."""

    name: str
    kind: str                         # pass-nmos | pass-tg | inverter | restoring | adder | tie | tap | end
    function: str                     # one line, e.g. "Y = S ? D1 : D0"
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    logic: Callable[[dict[str, int]], dict[str, int]] | None
    reduced_swing: tuple[str, ...] = ()   # outputs an NMOS pass network drives (not restored)
    asymmetric: tuple[str, str] | None = None  # two inputs whose swap must be caught
    # (pin, of): input ``pin`` is always the complement of input ``of`` (a select
    # complement supplied from outside); vectors breaking it are not part of the function
    complements: tuple[tuple[str, str], ...] = ()
    notes: str = ""
    extra: dict[str, str] = field(default_factory=dict)

    @property
    def folder(self) -> Path:
        return CELLS_DIR / self.name

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def mag(self) -> Path:
        return self.folder / f"{self.name}.mag"

    def truth_table(self) -> list[tuple[dict[str, int], dict[str, int]]]:
        """Every input vector with the expected outputs."""
        if self.logic is None:
            return []
        rows = []
        for bits in product((0, 1), repeat=len(self.inputs)):
            vec = dict(zip(self.inputs, bits))
            if not self.legal(vec):
                continue
            rows.append((vec, self.logic(vec)))
        return rows

    def legal(self, vec: dict[str, int]) -> bool:
        """Whether an input vector keeps every stated complement pair complementary."""
        return all(vec[p] != vec[o] for p, o in self.complements if p in vec and o in vec)

    def partner(self, pin: str) -> str | None:
        """The input that ``pin`` is always the complement of (either way round), if any."""
        for p, o in self.complements:
            if pin == p:
                return o
            if pin == o:
                return p
        return None

    def flip(self, vec: dict[str, int], pin: str) -> dict[str, int]:
        """``vec`` with ``pin`` inverted, and its complement partner with it."""
        out = {**vec, pin: 1 - vec[pin]}
        q = self.partner(pin)
        if q is not None and q in out:
            out[q] = 1 - out[pin]
        return out

    @property
    def free_inputs(self) -> tuple[str, ...]:
        """Inputs that switch on their own (a complement follows its partner)."""
        dep = {p for p, _o in self.complements}
        return tuple(i for i in self.inputs if i not in dep)


def module(name: str):  # type: ignore[no-untyped-def]
    if name not in CELL_NAMES:
        raise UserError(f"unknown cell {name!r} (known: {', '.join(CELL_NAMES)})")
    return importlib.import_module(f"umpassadder.cells.{name}")


def spec(name: str) -> CellSpec:
    return module(name).SPEC


def all_specs() -> list[CellSpec]:
    return [spec(n) for n in CELL_NAMES]


# The supplies of a cell, in the order every view lists them after the signal pins.
SUPPLY_ORDER: tuple[str, ...] = ("VGND", "VNB", "VPB", "VPWR")
# cells without well pins (the tap ties its wells to the rails itself)
NO_WELL_PINS: tuple[str, ...] = ("umpa_tap",)


def pin_order(name: str) -> tuple[str, ...]:
    """The cell's pins in the one order of its contract: the signal inputs and outputs as
    its SPEC lists them, then its supplies in SUPPLY_ORDER.  The hand CDL's subcircuit
    line, the layout's port numbers and the LEF, Verilog and Liberty pin lists all follow
    it (``verify.portorder`` checks each)."""
    sp = spec(name)
    supplies = ("VGND", "VPWR") if name in NO_WELL_PINS else SUPPLY_ORDER
    return tuple(sp.inputs) + tuple(sp.outputs) + supplies
