"""Re-simulation check: a Liberty table against a fresh ngspice run off its grid.

For every cell with timing arcs one arc is chosen from a seeded generator (cells in
library order, one draw each: arc, then slew uniform in the table's slew range, then
load log-uniform in its load range; a value within 2 % of a grid value is drawn again,
so the point is never on the grid).  The arc is re-simulated at that (slew, load) with
the characteriser's own bench (same extraction, same definitions, every sensitizing
condition, worst case) in one ngspice process per cell, and compared with the library's
bilinear interpolation of cell_rise and cell_fall.  A delay passes when
|liberty - simulated| <= 10 % of |simulated|.  The 10 % covers the interpolation error
of a 5 x 5 table and the simulator's different time steps in a smaller deck; a table
that is wrong (a halved table, a wrong arc, the wrong corner) is far outside it.
"""
from __future__ import annotations

import logging
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from umpassadder.cells import library
from umpassadder.cells.arcs import Arc, arcs
from umpassadder.errors import UserError
from umpassadder.verify.result import CheckResult
from umpassadder.views import liberty as lib

log = logging.getLogger(__name__)

TOL = 0.10
GRID_GAP = 0.02
DEFAULT_SEED = 6


@dataclass(frozen=True)
class Point:
    cell: str
    arc: Arc
    slew: float      # ns
    load: float      # pF


def _off_grid(rng: np.random.Generator, draw, grid: tuple[float, ...]) -> float:  # type: ignore[no-untyped-def]
    while True:
        x = float(draw(rng))
        if all(abs(x - g) > GRID_GAP * g for g in grid):
            return x


def points(seed: int, names: list[str] | None = None) -> list[Point]:
    rng = np.random.default_rng(seed)
    s0, s1 = lib.SLEWS_NS[0], lib.SLEWS_NS[-1]
    l0, l1 = np.log(lib.LOADS_PF[0]), np.log(lib.LOADS_PF[-1])
    out = []
    for name in library.CELL_NAMES:
        a = arcs(library.spec(name))
        if not a:
            continue
        arc = a[int(rng.integers(len(a)))]
        slew = _off_grid(rng, lambda r: r.uniform(s0, s1), lib.SLEWS_NS)
        load = _off_grid(rng, lambda r: float(np.exp(r.uniform(l0, l1))), lib.LOADS_PF)
        if names is None or name in names:
            out.append(Point(name, arc, round(slew, 4), round(load, 5)))
    return out


def lib_cell(libg: lib.Group, cell: str) -> lib.Group:
    cells = libg.find("cell", cell)
    if not cells:
        raise UserError(f"the Liberty file has no cell {cell}")
    return cells[0]


def lib_timing(libg: lib.Group, cell: str, arc: Arc) -> lib.Group:
    pins = lib_cell(libg, cell).find("pin", arc.out)
    if not pins:
        raise UserError(f"the Liberty file has no pin {cell}/{arc.out}")
    for t in pins[0].find("timing"):
        if t.attrs.get("related_pin") == arc.pin:
            return t
    raise UserError(f"the Liberty file has no timing arc {cell} {arc.pin}->{arc.out}")


def lib_caps(libg: lib.Group, cell: str) -> dict[str, float]:
    out = {}
    for p in lib_cell(libg, cell).find("pin"):
        if p.attrs.get("direction") == "input":
            out[p.args[0]] = float(p.attrs["capacitance"])
    return out


def _job(args: tuple[Point, str, str, dict[str, float]]) -> tuple[Point, float, float, float]:
    pt, corner, work, caps = args
    t0 = time.monotonic()
    cc = lib.characterise(pt.cell, corner, Path(work), arcs_=[pt.arc], slews=(pt.slew,),
                          loads=(pt.load,), caps=False, leakage=False, cap_pf=caps)
    at = cc.arcs[0]
    return pt, float(at.cell_rise[0, 0]), float(at.cell_fall[0, 0]), time.monotonic() - t0


def check(libfile: Path, corner: str, work: Path, seed: int = DEFAULT_SEED,
          names: list[str] | None = None, jobs: int | None = None) -> list[CheckResult]:
    """One CheckResult per cell: the chosen arc's rise and fall delay vs the library."""
    lib.check_corner(corner)
    libg = lib.parse_liberty(libfile)
    pts = points(seed, names)
    tasks = [(p, corner, str(Path(work) / corner / p.cell), lib_caps(libg, p.cell)) for p in pts]
    for p in pts:
        lib_timing(libg, p.cell, p.arc)          # a missing arc fails before any simulation
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(tasks)))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        sims = list(pool.map(_job, tasks))
    out = []
    for pt, rise, fall, secs in sims:
        t = lib_timing(libg, pt.cell, pt.arc)
        fig: dict[str, float | str] = {"arc": f"{pt.arc.pin}->{pt.arc.out}", "slew_ns": pt.slew,
                                       "load_pF": pt.load, "corner": corner}
        parts, ok = [], True
        for kind, sim in (("cell_rise", rise), ("cell_fall", fall)):
            g = t.find(kind)
            if not g:
                raise UserError(f"{libfile}: {pt.cell} {pt.arc.pin}->{pt.arc.out} has no {kind}")
            tab = lib.interpolate(g[0], pt.slew, pt.load)
            err = abs(tab - sim) / abs(sim) if sim else float("inf")
            fig[f"{kind}_sim_ns"] = round(sim, 5)
            fig[f"{kind}_lib_ns"] = round(tab, 5)
            fig[f"{kind}_err_pct"] = round(100 * err, 2)
            ok &= err <= TOL
            parts.append(f"{kind} sim {sim * 1e3:.1f} ps lib {tab * 1e3:.1f} ps ({100 * err:.1f} %)")
        detail = (f"{corner} {pt.arc.pin}->{pt.arc.out} at {pt.slew:.3f} ns / "
                  f"{pt.load * 1e3:.2f} fF: " + ", ".join(parts) + f" (limit {TOL * 100:g} %)")
        out.append(CheckResult(f"resim-{corner}", pt.cell, ok, detail, secs, fig))
    return out
