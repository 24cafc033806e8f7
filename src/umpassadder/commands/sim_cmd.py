"""``umpassadder sim <slice>|all``: all 512 input vectors of a slice on its extracted layout.

Builds the slice (unless ``--build`` names a built layout), extracts it with C (and
checks RC), runs every vector in one ngspice process per corner and writes
``--reports``/<slice>.md, .csv and PNG plots.  Work files and the per-corner results
(JSON, reused by ``compare`` within the same ``--out``) go to ``--out``/<slice>/.
A wrong output on any vector exits 1 naming the first failing vector.

``umpassadder sim csa<N>_<style>``: a conditional-sum macro's sign-off
(``sim.macrosim``) on its RC extraction, from ``--build`` (a folder holding
<name>/<name>.mag or <name>.mag from ``umpassadder build``) or built into ``--out``; one
line per corner and one per reduced-swing node below its level, exit 1 if a corner fails.
"""
from __future__ import annotations

import argparse
import dataclasses
import logging
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.errors import CheckFailed, UserError
from umpassadder.sim import slicesim
from umpassadder.sim import sliceconfig as cfg
from umpassadder.sim import slicereport as srep
from umpassadder.sim import extraction as sx
from umpassadder.sim.sliceconfig import CORNERS
from umpassadder.tech import corners as cn
from umpassadder.sim.slicesim import SliceSim

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    from umpassadder.slices.slice import SLICE_NAMES
    p = sub.add_parser("sim", help="simulate all 512 vectors of a slice on its extracted layout "
                                   "(a macro csa<N>_<style>: its sign-off vectors)")
    p.add_argument("slice", help=f"slice name ({', '.join(SLICE_NAMES)}) or 'all', or a "
                                 "macro csa<N>_<style> (N = 8, 12, ...)")
    p.add_argument("--corners", default="tt,ss", help="comma-separated corners (tt, ss)")
    p.add_argument("--vdd", type=float, default=cfg.VDD_DEFAULT,
                   help="supply class (V): 3.3 (tt and ss at 3.3 V) or 5 (tt 5.0 V, ss 4.5 V)")
    p.add_argument("--out", type=Path, default=Path("build/sim"), help="work folder")
    p.add_argument("--build", type=Path,
                   help="built layout: a folder with <slice>.mag or <slice>/<slice>.mag")
    p.add_argument("--reports", type=Path, default=Path("reports/sim"),
                   help="where <slice>.md/.csv/.png go")
    p.add_argument("--no-rc-check", action="store_true",
                   help="C extraction only (skip the RC comparison)")
    p.add_argument("--jobs", type=int, default=1,
                   help="slice/corner runs in parallel processes (default 1: timings alone)")


def parse_corners(text: str) -> list[str]:
    corners = [c.strip() for c in text.split(",") if c.strip()]
    if not corners:
        raise UserError("--corners is empty")
    bad = [c for c in corners if c not in CORNERS]
    if bad:
        raise UserError(f"unknown corner {bad[0]!r} (known: {', '.join(CORNERS)})")
    return list(dict.fromkeys(corners))


def check_vdd(vdd: float) -> float:
    """``--vdd``: a supply class of ``tech/corners.py`` (3.3 or 5), else a UserError."""
    return cn.supply_class(vdd)


def report_suffix(vdd: float) -> str:
    """Reports at the 5 V class carry ``_5v`` in their names (3.3 V ones keep theirs)."""
    return "" if cn.supply_class(vdd) == cn.DEFAULT_SUPPLY else f"_{cn.supply_class(vdd):g}v"


def slice_names(arg: str) -> list[str]:
    from umpassadder.slices.slice import SLICE_NAMES, Slice
    if arg == "all":
        return list(SLICE_NAMES)
    if arg not in SLICE_NAMES:
        Slice.from_name(arg)          # raises UserError for an unknown name
    return [arg]


def check_build(build: Path | None, names: list[str]) -> None:
    """A user's ``--build`` folder: it exists and each named slice's .mag (and .cdl and
    placement, where present) reads as a well-formed file, before any tool starts."""
    if build is None:
        return
    userfiles.require_folder(build, "--build")
    for name in names:
        userfiles.built_slice(build, name)


def result_path(out: Path, name: str, corner: str, vdd: float) -> Path:
    return out / name / f"{corner}_{vdd:g}V" / "result.json"


def load_cached(out: Path, name: str, corner: str, vdd: float) -> SliceSim | None:
    p = result_path(out, name, corner, vdd)
    if p.exists():
        try:
            return SliceSim.from_json(p.read_text())
        except (ValueError, TypeError):
            log.warning("%s: unreadable cached result, simulating again", p)
    return None


def save_result(out: Path, r: SliceSim) -> None:
    """Only passing results are cached; written to a temp name, then renamed."""
    p = result_path(out, r.slice, r.corner, r.vdd)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(r.to_json())
    tmp.rename(p)


def layout_folder(name: str, out: Path, build: Path | None, reuse: bool = False) -> Path:
    """The folder holding ``name``.mag: from ``build`` (itself or build/<name>), else the
    build in ``out`` (``reuse``: kept from earlier in this --out folder) or a fresh one."""
    if build is not None:
        folder = build if (build / f"{name}.mag").exists() else build / name
        if not (folder / f"{name}.mag").exists():
            raise UserError(f"no {name}.mag in {build} or {build / name}")
        return folder
    mine = out / name / "build" / name
    if reuse and (mine / f"{name}.mag").exists():
        return mine
    return sx.prepare(name, out / name).folder


def _job(args: tuple[str, str, float, str, str, bool]) -> SliceSim:
    name, corner, vdd, work, folder, rc = args
    logging.basicConfig(level=logging.INFO, format="%(levelname)s %(name)s: %(message)s")
    return slicesim.simulate_slice(name, corner, Path(work), vdd=vdd, build=Path(folder),
                                   rc_check=rc)


def layout_key(name: str, folder: Path) -> str:
    """The slice's layout with its own name taken out: two slices with the same key are
    the same circuit (ripple4_hybrid's rule picks NMOS for every node of the ripple
    chain, so it draws exactly ripple4_nmos)."""
    text = (folder / f"{name}.mag").read_text()
    return re.sub(rf"\b{re.escape(name)}\b", "<slice>", text)


def simulate(names: list[str], corners: list[str], vdd: float, out: Path,
             build: Path | None, rc_check: bool, jobs: int = 1,
             use_cache: bool = False) -> dict[str, list[SliceSim]]:
    """Build (once per slice) and simulate every (slice, corner); results by slice.  A
    slice whose layout equals an earlier one's (``layout_key``) is simulated once: it
    gets that slice's results, marked ``same_layout_as``.  ``vdd``: the supply class
    (each corner runs at its own supply: ss at 4.5 V in the 5 V class)."""
    at = {c: cn.at(c, vdd) for c in corners}
    results: dict[str, list[SliceSim]] = {n: [] for n in names}
    tasks = []
    first: dict[str, str] = {}
    alias: dict[str, str] = {}
    for name in names:
        cached = {c: load_cached(out, name, c, at[c]) for c in corners} if use_cache else {}
        if use_cache and all(cached.values()):
            results[name] = [cached[c] for c in corners]   # type: ignore[misc]
            log.info("%s: using the results cached in %s", name, out / name)
            continue
        folder = layout_folder(name, out, build, reuse=use_cache)
        key = layout_key(name, folder)
        if key in first and all(not cached.get(c) for c in corners):
            alias[name] = first[key]
            log.info("%s: same layout as %s, simulated once", name, first[key])
            continue
        first.setdefault(key, name)
        for c in corners:
            if cached.get(c):
                results[name].append(cached[c])  # type: ignore[arg-type]
            else:
                tasks.append((name, c, at[c], str(out / name / f"{c}_{at[c]:g}V"),
                              str(folder), rc_check))
    # the biggest layouts first, so the pool does not end on one long run
    tasks.sort(key=lambda t: -(Path(t[4]) / f"{t[0]}.mag").stat().st_size)
    if jobs > 1 and len(tasks) > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
            done = list(pool.map(_job, tasks))
    else:
        done = [_job(t) for t in tasks]
    by_src: dict[str, list[SliceSim]] = {}
    for r in done:
        by_src.setdefault(r.slice, []).append(r)
    for name, src in alias.items():
        for r in by_src.get(src, []):
            done.append(dataclasses.replace(r, slice=name,
                                            figures={**r.figures, "same_layout_as": src}))
    for r in done:
        if r.ok:
            save_result(out, r)
        results[r.slice].append(r)
    for name in names:
        order = {c: i for i, c in enumerate(corners)}
        results[name].sort(key=lambda r: order.get(r.corner, 99))
    return results


# ------------------------------------------------------------------ macros (csa<N>_<style>)
def macro_folder(name: str, out: Path, build: Path | None) -> Path:
    """The folder holding the macro's <name>.mag, its slices' and its summary: from
    ``--build`` (itself or build/<name>, checked before any tool starts), else built
    here into ``out``/<name>/build/<name>."""
    from umpassadder.macros.macro import Macro
    from umpassadder.sim.macroext import built_macro
    if build is not None:
        userfiles.require_folder(build, "--build")
        folder = userfiles.built_slice(build, name)
        built_macro(folder, name)
        return folder
    m = Macro.from_name(name)
    m.place()
    return m.write(out / name / "build" / name).parent


def run_macro(args: argparse.Namespace) -> int:
    """``sim csa<N>_<style>``: the macro's sign-off (``sim.macrosim``) at every corner,
    one line per corner and one per reduced-swing node below its level; exit 1 if a
    corner fails.  Results: ``--out``/<name>/<corner>_<V>V/result.json."""
    import json
    from concurrent.futures import ThreadPoolExecutor
    from umpassadder.macros.macro import parse_name
    from umpassadder.sim import macrosim
    name = args.slice
    parse_name(name)                      # an unknown size or style: one line, exit 2
    corners = parse_corners(args.corners)
    vdd = check_vdd(args.vdd)
    if args.jobs < 1:
        raise UserError("--jobs must be at least 1")
    if args.no_rc_check:
        raise UserError("--no-rc-check applies to slices (a macro runs on its RC extraction)")
    userfiles.writable_folder(args.out, "--out")
    folder = macro_folder(name, args.out, args.build)
    work = args.out / name
    prep = macrosim.prepare(name, folder, work / "extract")

    def one(corner: str) -> macrosim.MacroSim:
        supply = cn.at(corner, vdd)
        return macrosim.run(prep, work / f"{corner}_{supply:g}V", corner, supply)
    with ThreadPoolExecutor(max_workers=min(args.jobs, len(corners))) as pool:
        results = list(pool.map(one, corners))
    failed = []
    for r in results:
        path = work / f"{r.corner}_{r.vdd:g}V" / "result.json"
        path.write_text(json.dumps(r.to_dict(), indent=1) + "\n")
        print(f"{'PASS' if r.ok else 'FAIL'} sim {r.line()}")
        for text in r.low:
            print(f"  LOW {name} {r.corner}: {text}")
        for label in r.unchecked:
            print(f"  UNCHECKED {name} {r.corner}: {label} is never high on the vectors")
        if not r.ok:
            failed.append(r)
    if failed:
        f = failed[0]
        why = [*f.wrong, *f.unsettled, *f.low,
               *(f"{label} unchecked (never high)" for label in f.unchecked),
               "a carry walk was not measured"]
        raise CheckFailed(f"{name} {f.corner}: {why[0]}")
    return 0


def run(args: argparse.Namespace) -> int:
    from umpassadder.macros.macro import is_macro_name
    if is_macro_name(args.slice):
        return run_macro(args)
    corners = parse_corners(args.corners)
    vdd = check_vdd(args.vdd)
    if args.jobs < 1:
        raise UserError("--jobs must be at least 1")
    names = slice_names(args.slice)
    check_build(args.build, names)
    userfiles.writable_folder(args.out, "--out")
    userfiles.writable_folder(args.reports, "--reports")
    t0 = time.monotonic()
    results = simulate(names, corners, vdd, args.out, args.build, not args.no_rc_check,
                       args.jobs)
    failed: list[SliceSim] = []
    written: dict[str, list[Path]] = {}
    with userfiles.staged(args.reports) as stage:
        for name, rs in results.items():
            written[name] = [args.reports / p.relative_to(stage)
                             for p in srep.write_slice_report(rs, stage, report_suffix(vdd))]
    for name, rs in results.items():
        paths = written[name]
        for r in rs:
            print(f"{'PASS' if r.ok else 'FAIL'} sim {name} {r.corner}: {r.detail} "
                  f"(netlist {r.figures.get('netlist', '?')}, wall {r.figures.get('wall_s')} s)")
            if not r.ok:
                failed.append(r)
        print(f"  reports: {', '.join(str(p) for p in paths)}")
    log.info("sim: %d slice(s) x %d corner(s) in %.1f s", len(names), len(corners),
             time.monotonic() - t0)
    if failed:
        f = failed[0]
        raise CheckFailed(f"{f.slice} {f.corner}: {f.first_fail or f.detail}")
    return 0
