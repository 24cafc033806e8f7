"""Re-simulation check: every timing arc of the cell Liberty at three table points.

The points are the two opposite corners of the table and its middle:
(slew, load) = (SLEWS_NS[0], LOADS_PF[0]), (SLEWS_NS[2], LOADS_PF[2]) and
(SLEWS_NS[-1], LOADS_PF[-1]) (0.05 ns / 2 fF, 0.4 ns / 12 fF, 1.5 ns / 80 fF).  For every
cell with timing arcs and every point, one ngspice process re-simulates every arc of the
cell there with the characteriser's own bench (same extraction, same definitions, every
sensitizing condition, worst case) -- a deck of its own holding one slew window and one
load, where the library's deck held all 25 points -- and compares the delays (cell_rise,
cell_fall) and the output transitions (rise_transition, fall_transition) with the library's
value at that point (``libread.interpolate``, exact on the grid).  Each passes when
|liberty - simulated| <= 10 % of |simulated|.  A table that is wrong (a halved delay, a
transition table scaled by half, a wrong arc, the wrong corner) is far outside it.
"""
from __future__ import annotations

import logging
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from umpassadder import cores
from umpassadder.cells import library
from umpassadder.cells.arcs import Arc, arcs
from umpassadder.errors import UserError
from umpassadder.verify.result import CheckResult
from umpassadder.views import liberty as lib
from umpassadder.views import libread

log = logging.getLogger(__name__)

TOL = 0.10
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")   # tables compared
POINTS = ((0, 0), (2, 2), (-1, -1))          # (slew index, load index) in the table


@dataclass(frozen=True)
class Point:
    """One re-simulation point: a cell at one (slew ns, load pF) of its tables."""

    cell: str
    slew: float      # ns
    load: float      # pF


def points(names: list[str] | None = None) -> list[Point]:
    """Every cell with timing arcs (library order) x the three table points."""
    out = []
    for name in library.CELL_NAMES:
        if not arcs(library.spec(name)) or (names is not None and name not in names):
            continue
        for si, li in POINTS:
            out.append(Point(name, lib.SLEWS_NS[si], lib.LOADS_PF[li]))
    return out


def lib_cell(libg: libread.Group, cell: str) -> libread.Group:
    """The cell group of a parsed Liberty (missing: UserError)."""
    cells = libg.find("cell", cell)
    if not cells:
        raise UserError(f"the Liberty file has no cell {cell}")
    return cells[0]


def lib_timing(libg: libread.Group, cell: str, arc: Arc) -> libread.Group:
    """The timing group of ``arc`` in a parsed Liberty (missing: UserError)."""
    pins = lib_cell(libg, cell).find("pin", arc.out)
    if not pins:
        raise UserError(f"the Liberty file has no pin {cell}/{arc.out}")
    for t in pins[0].find("timing"):
        if t.attrs.get("related_pin") == arc.pin:
            return t
    raise UserError(f"the Liberty file has no timing arc {cell} {arc.pin}->{arc.out}")


def lib_caps(libg: libread.Group, cell: str) -> dict[str, float]:
    """Input pin capacitances (pF) of a cell in a parsed Liberty."""
    out = {}
    for p in lib_cell(libg, cell).find("pin"):
        if p.attrs.get("direction") == "input":
            out[p.args[0]] = float(p.attrs["capacitance"])
    return out


def _job(args: tuple[Point, str, str, dict[str, float]]
         ) -> tuple[Point, list[tuple[Arc, dict[str, float]]], float]:
    pt, corner, work, caps = args
    t0 = time.monotonic()
    cc = lib.characterise(pt.cell, corner, Path(work), slews=(pt.slew,), loads=(pt.load,),
                          caps=False, leakage=False, cap_pf=caps)
    got = [(at.arc, {"cell_rise": float(at.cell_rise[0, 0]), "cell_fall": float(at.cell_fall[0, 0]),
                     "rise_transition": float(at.rise_tr[0, 0]),
                     "fall_transition": float(at.fall_tr[0, 0])}) for at in cc.arcs]
    return pt, got, time.monotonic() - t0


def check(libfile: Path, corner: str, work: Path, names: list[str] | None = None,
          jobs: int | None = None) -> list[CheckResult]:
    """One CheckResult per (cell, arc, point): rise and fall delay and transition vs the
    library (``KINDS``)."""
    lib.check_corner(corner)
    libg = libread.parse_liberty(libfile)
    pts = points(names)
    for p in pts:                               # a missing arc fails before any simulation
        for a in arcs(library.spec(p.cell)):
            lib_timing(libg, p.cell, a)
    tasks = [(p, corner, str(Path(work) / corner / f"{p.cell}_{p.slew:g}_{p.load:g}"),
              lib_caps(libg, p.cell)) for p in pts]
    jobs = cores.jobs(jobs, len(tasks))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        sims = list(pool.map(_job, tasks))
    out = []
    for pt, got, secs in sims:
        for arc, sims in got:
            t = lib_timing(libg, pt.cell, arc)
            fig: dict[str, float | str] = {"arc": f"{arc.pin}->{arc.out}", "slew_ns": pt.slew,
                                           "load_pF": pt.load, "corner": corner}
            parts, ok = [], True
            for kind in KINDS:
                sim = sims[kind]
                g = t.find(kind)
                if not g:
                    raise UserError(f"{libfile}: {pt.cell} {arc.pin}->{arc.out} has no {kind}")
                tab = libread.interpolate(g[0], pt.slew, pt.load)
                err = abs(tab - sim) / abs(sim) if sim else float("inf")
                fig[f"{kind}_sim_ns"] = round(sim, 5)
                fig[f"{kind}_lib_ns"] = round(tab, 5)
                fig[f"{kind}_err_pct"] = round(100 * err, 2)
                ok &= err <= TOL
                parts.append(f"{kind} sim {sim * 1e3:.1f} ps lib {tab * 1e3:.1f} ps "
                             f"({100 * err:.1f} %)")
            detail = (f"{corner} {arc.pin}->{arc.out} at {pt.slew:g} ns / {pt.load * 1e3:g} fF: "
                      + ", ".join(parts) + f" (limit {TOL * 100:g} %)")
            out.append(CheckResult(f"resim-{corner}", f"{pt.cell} {arc.pin}->{arc.out} "
                                   f"{pt.slew:g}ns/{pt.load * 1e3:g}fF", ok, detail,
                                   secs / max(len(got), 1), fig))
    return out
