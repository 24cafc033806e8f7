"""``check slices``: build every slice, check each (Magic DRC, kit deck, relaxed deck,
LVS, single cuts), and tile them by abutment (two csa4 = 8 bits; csa4 + ripple4 +
mirror4) with DRC and LVS across the carry seams.
"""
from __future__ import annotations

import inspect
import logging
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from umpassadder import cores
from umpassadder.slices.cdl import slice_ports
from umpassadder.slices.slice import SLICE_NAMES, Slice
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.lvs import lvs
from umpassadder.verify.result import CheckResult
from umpassadder.verify.slice_checks import all_checks, search_dirs
from umpassadder.verify.slice_stack import Built, finish_top, write_stack

log = logging.getLogger(__name__)

CPSAT_WORKERS = inspect.signature(Slice.place).parameters["workers"].default  # Slice.place's
STACKS = {"add8": ("csa4_hybrid", "csa4_hybrid"),
          "mix12": ("csa4_hybrid", "ripple4_hybrid", "mirror4")}


def build(name: str, out: Path) -> tuple[Path, CheckResult]:
    """Build one slice into out/<name> (reusing a build whose placement is there)."""
    t0 = time.perf_counter()
    folder = out / name
    s = Slice.from_name(name)
    if (folder / f"{name}.placement.json").exists() and (folder / f"{name}.mag").exists():
        s.load_placement(folder / f"{name}.placement.json")
        detail = "reused the saved placement"
    else:
        # fixed seed and worker count: the same placement on any machine.  The solve
        # holds a tool slot per CP-SAT worker it finds free (cores; at least one)
        with cores.slot(CPSAT_WORKERS):
            s.place()
        s.write_mag(folder)
        pl = s.placement
        assert pl
        detail = (f"{s.width_um:.2f} x {s.height_um:.2f} um, {s.transistor_count()} transistors, "
                  f"cpsat {pl.status} in {pl.seconds:.1f} s")
    return folder, CheckResult("build", name, True, detail, time.perf_counter() - t0)


def _one(name: str, out: str) -> list[CheckResult]:
    logging.basicConfig(level=logging.WARNING)
    folder, res = build(name, Path(out))
    ports = slice_ports(Slice.from_name(name).netlist)
    return [res, *all_checks(name, folder, folder / f"{name}.cdl", folder / "checks", ports)]


def check_slices(names: list[str] | None = None, out: Path = Path("build"),
                 jobs: int | None = None) -> list[CheckResult]:
    names = names or list(SLICE_NAMES)
    jobs = jobs or max(1, cores.jobs() // 4)
    results: list[CheckResult] = []
    with ProcessPoolExecutor(jobs) as ex:
        for res in ex.map(_one, names, [str(out)] * len(names)):
            results += res
            for r in res:
                log.info("%s", r.line())
    results += check_stacks(out, names)
    return results


def check_stacks(out: Path, built: list[str]) -> list[CheckResult]:
    results = []
    for top, parts in STACKS.items():
        if not set(parts) <= set(built):
            continue
        t0 = time.perf_counter()
        work = out / "stacks" / top
        name, cdl = write_stack([Built(p, out / p, 4) for p in parts], work, top)
        dirs = search_dirs(work) + [out / p for p in parts]
        finish_top(name, work, dirs)
        d = mf.drc(name, dirs, work / "drc")
        results.append(CheckResult("stack-drc", top, d.clean, d.summary(), time.perf_counter() - t0))
        t0 = time.perf_counter()
        sp = mf.extract(name, dirs, work / "ext")
        r = lvs(sp, name, cdl, name, work / "lvs")
        results.append(CheckResult("stack-lvs", top, r.ok,
                                   r.summary() + f" ({' + '.join(parts)}, carry across the seams)",
                                   time.perf_counter() - t0))
    return results
