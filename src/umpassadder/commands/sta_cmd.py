"""``umpassadder sta``: OpenSTA reads every Liberty file and times csa4_hybrid at tt and ss.

Prints one line per library read (PASS when OpenSTA printed no Warning/Error), then the
C0 -> C4 and A0 -> S3 arrival times per corner; the full reports go to ``--work``.
Exit 1 if a library gives warnings or a path is missing.
"""
from __future__ import annotations

import argparse
import logging
import time
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.errors import CheckFailed, UserError
from umpassadder.views import liberty as lib
from umpassadder.views import sta

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("sta", help="OpenSTA on the Liberty files and a slice path report")
    p.add_argument("--corners", default=",".join(lib.CORNERS))
    p.add_argument("--slice", default=sta.SLICE, help="slice to time (default csa4_hybrid)")
    p.add_argument("--work", type=Path, default=Path("build/sta"))


def run(args: argparse.Namespace) -> int:
    from umpassadder.slices.slice import SLICE_NAMES
    if args.slice not in SLICE_NAMES:
        raise UserError(f"unknown slice {args.slice!r} (known: {', '.join(SLICE_NAMES)})")
    corners = [lib.check_corner(c.strip()) for c in args.corners.split(",") if c.strip()]
    if not corners:
        raise UserError("--corners is empty")
    userfiles.writable_folder(args.work, "--work")
    for c in corners:
        path = lib.lib_path(c)
        if not path.exists():
            raise UserError(f"no {path}: run `umpassadder liberty` first")
        userfiles.check_liberty(path)
    t0 = time.monotonic()
    bad = 0
    for c in corners:
        path = lib.lib_path(c)
        warns = sta.read_only(path, args.work)
        print(f"{'PASS' if not warns else 'FAIL'} sta-read {path.name}: "
              + ("no warnings" if not warns else "; ".join(warns[:5])))
        bad += bool(warns)
    for c in corners:
        r = sta.run_sta(c, args.work, slice_name=args.slice)
        (args.work / f"paths_{c}.txt").write_text("\n\n".join(p.text for p in r.paths) + "\n")
        for p in r.paths:
            print(f"{c}: {args.slice} {p.start} -> {p.end}: {p.arrival_ns * 1e3:.0f} ps "
                  f"({len(p.text.splitlines())} report lines, {args.work / f'paths_{c}.txt'})")
        if r.warnings:
            bad += 1
            print(f"FAIL sta-link {c}: " + "; ".join(r.warnings[:5]))
    print(f"input transition {sta.INPUT_SLEW_NS} ns, output load {sta.OUTPUT_LOAD_PF * 1e3:g} fF; "
          f"{time.monotonic() - t0:.1f} s")
    if bad:
        raise CheckFailed("OpenSTA printed warnings (see above)")
    return 0
