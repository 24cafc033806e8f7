"""``umpassadder check <what>``: run a verification target and print its summary table.

Targets (``TARGETS``: name -> function(args) -> list of CheckResult; a new target is one
function and one entry):
  cells   every check on the leaf cells (verify.cells_check), the abutment array, the
          merge array and the kit XOR; writes cells.md, cells.csv and cells/<cell>.png
          into --report-dir (default: <--out>/reports with --out, else the repository's
          reports/)
  slices  build every slice (or --slices a,b), check each (Magic DRC, kit deck, relaxed
          deck, LVS, single cuts) and tile them by abutment (csa4+csa4,
          csa4+ripple4+mirror4) with DRC and LVS (verify.slices_check)
  macros  the sign-off of each macro (--macros, default csa8_hybrid; csa<N>_<style> or a
          mirror<N> stack; --build a folder of built ones, else built here): the tiling
          of its seams, Magic DRC, kit deck, relaxed deck, single cuts, LVS against its
          CDL (verify.macro_checks)

Prints one row per check (check, item, result, seconds), the failures' details and the
closing line "N passed, M failed"; exit 1 if any check failed.
"""
from __future__ import annotations

import argparse
import logging
import sys
import tempfile
from pathlib import Path
from typing import Callable

from umpassadder.errors import UserError
from umpassadder.verify import cells_check, cells_report
from umpassadder.verify.result import CheckResult

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("check", help="verify the leaf cells, the slices or the macros")
    p.add_argument("what", help=f"what to check: {', '.join(TARGETS)}")
    p.add_argument("--cells", help="comma-separated cell names (default: all)")
    p.add_argument("--corners", help="comma-separated corners (default: tt,ss)")
    p.add_argument("--vdd", type=float, default=None,
                   help="supply class (V): 3.3, or 5 (tt 5.0 V, ss 4.5 V)")
    p.add_argument("--out", type=Path, help="work folder (default: a temporary folder)")
    p.add_argument("--report-dir", type=Path,
                   help="report folder (default: <out>/reports, or the repo's reports/)")
    p.add_argument("--jobs", type=int, help="parallel processes (default: all cores)")
    p.add_argument("--slices", help="slices: comma-separated slice names (default: all seven)")
    p.add_argument("--macros", help="macros: comma-separated macro names (default csa8_hybrid)")
    p.add_argument("--build", type=Path,
                   help="macros: folder of built macros (<build>/<name>/<name>.mag; default: "
                        "build them in the work folder)")


def _work(args: argparse.Namespace, fn: Callable[[Path], list[CheckResult]]
          ) -> list[CheckResult]:
    if args.out is not None:
        args.out.mkdir(parents=True, exist_ok=True)
        return fn(args.out)
    with tempfile.TemporaryDirectory(prefix="umpa_check_") as tmp:
        return fn(Path(tmp))


def target_cells(args: argparse.Namespace) -> list[CheckResult]:
    cells = cells_check.parse_cells(args.cells)
    corners = cells_check.parse_corners(args.corners, args.vdd)
    report_dir = args.report_dir or (args.out / "reports" if args.out else
                                     cells_check.REPO / "reports")
    command = "umpassadder check cells" + "".join(
        f" --{k} {v}" for k, v in (("cells", args.cells), ("corners", args.corners),
                                    ("vdd", args.vdd)) if v)

    def go(work: Path) -> list[CheckResult]:
        run = cells_check.run_cells(cells, corners, work, args.jobs)
        for p in cells_report.write_reports(run, report_dir, command):
            log.debug("wrote %s", p)
        log.info("reports in %s (wall time %.0f s)", report_dir, run.seconds)
        return run.results
    return _work(args, go)


def target_slices(args: argparse.Namespace) -> list[CheckResult]:
    from umpassadder.slices.slice import Slice
    from umpassadder.verify import slices_check
    names = args.slices.split(",") if args.slices else None
    for n in names or []:
        Slice.from_name(n)          # unknown names fail here, before anything runs
    return _work(args, lambda work: slices_check.check_slices(names, work, args.jobs))


def target_macros(args: argparse.Namespace) -> list[CheckResult]:
    """Sign-off of each macro of --macros (default csa8_hybrid): the one in --build
    (<build>/<name>/<name>.mag) or a fresh build into the work folder."""
    from umpassadder.macros.macro import Macro, parse_name
    from umpassadder.macros import mirror
    from umpassadder.macros.mirror import MirrorStack, is_stack_name
    from umpassadder.verify.macro_checks import check_macro
    names = (args.macros or "csa8_hybrid").split(",")
    for n in names:                 # unknown names fail here, before anything runs
        (mirror.parse_name if is_stack_name(n) else parse_name)(n)
    if args.build is not None and not args.build.is_dir():
        raise UserError(f"--build {args.build}: no such folder")

    def go(work: Path) -> list[CheckResult]:
        res: list[CheckResult] = []
        for n in names:
            folder = args.build / n if args.build is not None else work / n
            if args.build is None:
                log.info("%s: building into %s", n, folder)
                m = MirrorStack.from_name(n) if is_stack_name(n) else Macro.from_name(n)
                m.place()
                m.write(folder)
            log.info("%s: sign-off checks", n)
            res += check_macro(n, folder, work / f"checks_{n}")
        return res
    return _work(args, go)


TARGETS: dict[str, Callable[[argparse.Namespace], list[CheckResult]]] = {
    "cells": target_cells,
    "slices": target_slices,
    "macros": target_macros,
}


def run(args: argparse.Namespace) -> int:
    if args.what not in TARGETS:
        raise UserError(f"unknown check target {args.what!r} (choose {', '.join(TARGETS)})")
    if args.jobs is not None and args.jobs < 1:
        raise UserError("--jobs must be at least 1")
    # validate the arguments before anything runs
    if args.what == "cells":
        cells_check.parse_cells(args.cells)
        cells_check.parse_corners(args.corners, args.vdd)
    for folder in (args.out, args.report_dir):
        if folder is not None and folder.exists() and not folder.is_dir():
            raise UserError(f"{folder} exists and is not a folder")
    results = TARGETS[args.what](args)
    print(cells_report.summary_table(results))
    sys.stdout.flush()
    return 0 if all(r.ok for r in results) else 1
