"""The density report (reports/density.md): what the row template leaves of the area.

Per leaf cell: width, area, transistors, um^2 per transistor, and the public figure of
the kit's 3.3 V library (sky130_fd_sc_hvl, not installed here: an anchor for comparison,
never a source) for the same function where the issues quote one ("no public figure"
otherwise).  Per built slice: its size and the share of its area in logic cells (two
cells sharing an edge contact counted once), tap cells, fillers and row ends, and
routing: the columns the router added beyond the packed cells, i.e. rows x (slice
width - the packed width, the narrowest width at which every row holds its cells, the
taps that width needs and its ends).  Then the targets of the dense-rows issue with the
measured values; each also goes into the list of figures not yet met
(``umpassadder.unmet.record``).
"""
from __future__ import annotations

import logging
from dataclasses import dataclass
from pathlib import Path

from umpassadder.cells import library
from umpassadder.cells.generate import drawing
from umpassadder.slices.placement import Placement
from umpassadder.slices.slice import SLICE_NAMES
from umpassadder.tech.pitch import H, N_TRACKS, TRACK
from umpassadder import unmet
from umpassadder.views import hvl_compare
from umpassadder.views import liberty as lib

log = logging.getLogger(__name__)

# pass cells whose function is one the issues quote an hvl figure for: the static cell
# of that function, whose anchor (views/hvl_compare.HVL) they share
SAME_FUNCTION: dict[str, str] = {"umpa_n1": "umpa_mux2_x1", "umpa_c1": "umpa_mux2_x1"}
NO_FIGURE = "no public figure"
NOT_LOGIC = ("tie", "tap", "end")
ISSUE = "issue 10"
COMMAND = "`umpassadder density` (run by `make run`)"


@dataclass
class CellRow:
    """A leaf cell's width, area and transistor count."""

    name: str
    width_um: float
    area_um2: float
    transistors: int

    @property
    def per_t(self) -> float:
        """Area per transistor, um^2 (0 for a cell without transistors)."""
        return self.area_um2 / self.transistors if self.transistors else 0.0


def hvl_anchor(cell: str) -> str:
    """The hvl figure quoted in the issues for the cell's function, or NO_FIGURE."""
    got = hvl_compare.HVL.get(SAME_FUNCTION.get(cell, cell))
    if got is None:
        return NO_FIGURE
    name, area, _delay = got
    return f"{name}{' (12 T)' if name == 'mux2_1' else ''}: {area:.2f} um^2"


@dataclass
class SliceRow:
    """A built slice's size and the shares of its area (cells, taps, ends, filler)."""

    name: str
    width_um: float
    height_um: float
    cells: float      # shares of the area, 0..1
    taps: float
    ends: float       # fillers and row ends
    routing: float    # columns beyond the packed width

    @property
    def area_um2(self) -> float:
        """Slice area, um^2."""
        return self.width_um * self.height_um


def cell_rows() -> list[CellRow]:
    """One row per leaf cell, from its generator's drawing."""
    out = []
    for name in library.CELL_NAMES:
        d, b = drawing(name)
        n = len(b.devices) if b else 0
        out.append(CellRow(name, d.width / 1000, d.width * H / 1e6, n))
    return out


def mean_per_transistor(rows: list[CellRow], names: tuple[str, ...] = library.PASS_CELLS
                        ) -> float:
    """Mean of um^2 per transistor over the logic cells among ``names`` (not tie, tap,
    end).  The dense-rows target is measured over the pass-adder library (``PASS_CELLS``),
    the set the issue measured 6.3 on: adding the denser static cells must not meet it."""
    logic = [r for r in rows if r.name in names and library.spec(r.name).kind not in NOT_LOGIC
             and r.transistors]
    return sum(r.per_t for r in logic) / len(logic)


def taps_needed(width: int) -> int:
    """Inner taps a row of ``width`` columns needs (two taps at most TAP_PITCH apart)."""
    from umpassadder.slices.problem import END_W, RIGHT, TAP_PITCH
    return max(0, -(-(width - RIGHT - END_W) // TAP_PITCH) - 1)


def packed_width(logic_cols: int) -> int:
    """The narrowest row that holds ``logic_cols`` columns of cells with its taps and ends."""
    from umpassadder.slices.problem import LEFT, RIGHT, TAP_W
    w = LEFT + logic_cols + RIGHT
    while LEFT + logic_cols + taps_needed(w) * TAP_W + RIGHT > w:
        w += 1
    return w


def slice_row(pl: Placement, cell_of: dict[str, str]) -> SliceRow:
    """Area shares of a placed slice, from its placement (columns per row)."""
    from umpassadder.slices.abstract import abstract
    used = {"cells": 0, "taps": 0, "ends": 0}
    packed = 0
    for r in range(pl.rows):
        logic: set[int] = set()
        for inst, (row, x) in pl.cells.items():
            if row == r:
                logic.update(range(x, x + abstract(cell_of[inst]).ncols))
        used["cells"] += len(logic)
        packed = max(packed, packed_width(len(logic)))
        for cell, row, _x in pl.fill:
            if row == r:
                used["taps" if cell == "umpa_tap" else "ends"] += abstract(cell).ncols
    total = pl.rows * pl.width
    routing = pl.rows * (pl.width - packed)
    ends = total - used["cells"] - used["taps"] - routing
    return SliceRow(pl.slice, pl.width * TRACK / 1000, pl.rows * H / 1000,
                    used["cells"] / total, used["taps"] / total, ends / total, routing / total)


def slice_rows(build: Path) -> list[SliceRow]:
    """One row per slice built under ``build`` (from its saved placement)."""
    from umpassadder.slices.slice import Slice
    out = []
    for name in SLICE_NAMES:
        f = build / name / f"{name}.placement.json"
        if not f.is_file():
            f = build / f"{name}.placement.json"
        if not f.is_file():
            continue
        s = Slice.from_name(name)
        pl = s.load_placement(f)
        out.append(slice_row(pl, {i.name: i.cell for i in s.netlist.instances}))
    return out


def targets(cells: list[CellRow], slices: list[SliceRow]) -> list[tuple[str, str, str, str]]:
    """(figure, before the issue, target, measured) of issue 10's table."""
    by = {c.name: c for c in cells}
    sl = {s.name: s for s in slices}
    rows = [("row height", "5.06 um", "<= 4.14 um", f"{H / 1000:.2f} um"),
            ("umpa_inv_x1 area", "11.64 um^2", "<= 6.5 um^2", f"{by['umpa_inv_x1'].area_um2:.2f} um^2"),
            ("umpa_n2 area", "39.57 um^2", "<= 23 um^2", f"{by['umpa_n2'].area_um2:.2f} um^2"),
            ("umpa_fa_mirror area", "86.12 um^2", "<= 63 um^2", f"{by['umpa_fa_mirror'].area_um2:.2f} um^2"),
            ("mean area per transistor, pass-adder logic cells", "6.3 um^2/T", "<= 4.0 um^2/T",
             f"{mean_per_transistor(cells):.2f} um^2/T")]
    for name, before, tgt in (("mirror4", "484.1 um^2", "<= 340 um^2"),
                              ("csa4_hybrid", "1350.0 um^2", "<= 900 um^2")):
        if name in sl:
            rows.append((f"{name} slice area", before, tgt, f"{sl[name].area_um2:.1f} um^2"))
    return rows


def hvl_rows(cells: list[CellRow]) -> list[hvl_compare.Row]:
    """Every static cell, its delays from our tt / ss Liberty, the hvl anchor if quoted."""
    return hvl_compare.rows({c.name: c.area_um2 for c in cells}, lib.lib_path("tt"),
                            lib.lib_path("ss"), {c.name: c.transistors for c in cells})


def render(cells: list[CellRow], slices: list[SliceRow]) -> str:
    """The density report (reports/density.md)."""
    lines = ["# Density", "",
             f"Written by `umpassadder density` (also `make run`).  Row template: {N_TRACKS} "
             f"tracks = {H / 1000:.2f} um, site {TRACK / 1000:.2f} um (docs/pitch.md).  The hvl "
             "column is the kit's public figure for the same function (sky130_fd_sc_hvl, not "
             "installed here): a comparison anchor, never a source.", "",
             "## Targets (issue 10)", "", "| figure | before | target | measured | met |",
             "|---|---|---|---|---|"]
    for fig, before, tgt, got in targets(cells, slices):
        ok = unmet.parse_target(tgt).met_by(unmet.parse_quantity(got))
        lines.append(f"| {fig} | {before} | {tgt} | {got} | {'yes' if ok else 'no'} |")
    lines += ["", "## Leaf cells", "",
              "| cell | width um | area um^2 | transistors | um^2 / T | hvl (same function) |",
              "|---|---|---|---|---|---|"]
    for c in cells:
        per = f"{c.per_t:.2f}" if c.transistors else "-"
        lines.append(f"| {c.name} | {c.width_um:.2f} | {c.area_um2:.2f} | {c.transistors} | "
                     f"{per} | {hvl_anchor(c.name)} |")
    covered = [c.name for c in cells if c.name in library.PASS_CELLS and c.transistors
               and library.spec(c.name).kind not in NOT_LOGIC]
    lines += ["", f"Mean um^2 per transistor over the pass-adder logic cells (the target's set, "
              f"{len(covered)} cells: {', '.join(covered)}): {mean_per_transistor(cells):.2f}; "
              f"over the static cells: {mean_per_transistor(cells, library.STATIC_CELLS):.2f}; "
              f"over every logic cell: {mean_per_transistor(cells, library.CELL_NAMES):.2f}.", ""]
    if slices:
        lines += ["## Slices", "", "Shares of the slice area (columns x rows): logic cells "
                  "(two cells sharing an edge contact counted once), tap cells, fillers and "
                  "row ends, and routing.  Routing is what the router added beyond the packed "
                  "cells: rows x (slice width - packed width), the packed width being the "
                  "narrowest at which every row holds its cells with the taps that width "
                  "needs and its ends; fillers and ends are the rest (a row shorter than the "
                  "packed width is filled).", "",
                  "| slice | size um | area um^2 | logic cells | taps | fillers and ends | routing |",
                  "|---|---|---|---|---|---|---|"]
        for s in slices:
            lines.append(f"| {s.name} | {s.width_um:.2f} x {s.height_um:.2f} | {s.area_um2:.1f} | "
                         f"{100 * s.cells:.0f} % | {100 * s.taps:.0f} % | {100 * s.ends:.0f} % | "
                         f"{100 * s.routing:.0f} % |")
        lines.append("")
    lines += hvl_compare.render(hvl_rows(cells))
    return "\n".join(lines)


def write(build: Path, out: Path, record_unmet: bool = True) -> Path:
    """Write the report (staged, then moved into place) and record the targets."""
    cells = cell_rows()
    slices = slice_rows(build)
    text = render(cells, slices)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    if record_unmet:
        for fig, _before, tgt, got in targets(cells, slices):
            unmet.record(fig, tgt, got, COMMAND, ISSUE)
        for fig, tgt, got in hvl_compare.targets(hvl_rows(cells)):
            unmet.record(fig, tgt, got, COMMAND, "issue 13")
    log.info("wrote %s", out)
    return out
