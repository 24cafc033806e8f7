"""``umpassadder density``: the density report (reports/density.md) and issue 10's targets.

Reads the cells from their generators and the slices from a build folder (``--build``,
as ``umpassadder build all --out DIR`` leaves it); without ``--build`` the seven slices
are built into a temporary folder first (minutes of CP-SAT).  Each target's measured
value also goes into reports/unmet.md (a row while it is not met, none once it is).
"""
from __future__ import annotations

import argparse
import logging
import sys
import tempfile
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.errors import UserError
from umpassadder.slices.slice import SLICE_NAMES
from umpassadder.views import density

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("density", help="density report: cells, slices, issue 10's targets")
    p.add_argument("--build", type=Path, help="folder with the built slices (default: build them)")
    p.add_argument("--out", type=Path, default=Path("reports") / "density.md")
    p.add_argument("--no-unmet", action="store_true", help="leave reports/unmet.md alone")


def run(args: argparse.Namespace) -> int:
    userfiles.writable_file(args.out, "--out")
    if args.build is not None:
        userfiles.require_folder(args.build, "--build")
        found = [n for n in SLICE_NAMES if (args.build / n / f"{n}.mag").exists()
                 or (args.build / f"{n}.mag").exists()]
        if not found:
            raise UserError(f"--build {args.build} holds no built slice (run `umpassadder "
                            f"build all --out {args.build}`)")
        for name in found:
            userfiles.built_slice(args.build, name)
        density.write(args.build, args.out, not args.no_unmet)
    else:
        from umpassadder.commands.run_cmd import _build_all
        with tempfile.TemporaryDirectory(prefix="umpa_density_") as tmp:
            _build_all(Path(tmp))
            density.write(Path(tmp), args.out, not args.no_unmet)
    sys.stdout.write(args.out.read_text())
    return 0
