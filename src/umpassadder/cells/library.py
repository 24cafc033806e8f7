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

from umpassadder.errors import UserError

CELLS_DIR = Path(__file__).resolve().parent

# the library, in the order reports list it
CELL_NAMES: tuple[str, ...] = (
    "umpa_inv_x1",
    "umpa_rinv_x1", "umpa_rinv_x2", "umpa_rinv_x4",
    "umpa_n1", "umpa_n2", "umpa_n1b",
    "umpa_c1", "umpa_c2", "umpa_c1b",
    "umpa_fa_mirror",
    "umpa_tie", "umpa_tap", "umpa_end",
)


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
            rows.append((vec, self.logic(vec)))
        return rows


def module(name: str):  # type: ignore[no-untyped-def]
    if name not in CELL_NAMES:
        raise UserError(f"unknown cell {name!r} (known: {', '.join(CELL_NAMES)})")
    return importlib.import_module(f"umpassadder.cells.{name}")


def spec(name: str) -> CellSpec:
    return module(name).SPEC


def all_specs() -> list[CellSpec]:
    return [spec(n) for n in CELL_NAMES]
