"""``umpassadder lib``: write (or ``--check``) the files of the shipped library tree
``lib/umpa_hv/`` that no other command writes: the tech LEF (lef/umpa_hv_tech.tlef), cdl/,
spice/, mag/ and maglef/ (see ``views/libtree.py``; ``umpassadder views`` writes the LEF
and Verilog of cells and slices, ``umpassadder liberty`` the Liberty files).  ``--check``
regenerates them and compares each with the committed one (byte-equal); exit 1 on a
difference.  ``--gds --build DIR`` also writes gds/ (never committed) from the cells and
the slices built in DIR (``umpassadder build all --out DIR``).
"""
from __future__ import annotations

import argparse
import logging
import sys
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.errors import CheckFailed, UserError
from umpassadder.views import libtree

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("lib", help="write or check the library tree lib/umpa_hv/")
    p.add_argument("--build", type=Path, help="folder with the seven built slices (for --gds)")
    p.add_argument("--out", type=Path, default=libtree.TREE, help="tree root (default lib/umpa_hv)")
    p.add_argument("--check", action="store_true", help="regenerate and compare with the committed tree")
    p.add_argument("--gds", action="store_true", help="also write gds/ (cells and slices; not committed)")


def run(args: argparse.Namespace) -> int:
    if args.out.exists() and not args.out.is_dir():
        raise UserError(f"--out {args.out} is not a folder")
    if args.check:
        results = libtree.check_tree(args.out)
        bad = [r for r in results if not r.ok]
        for r in results:
            sys.stdout.write(f"{'PASS' if r.ok else 'FAIL'} {r.item}: {r.detail}\n")
        sys.stdout.write(f"{len(results) - len(bad)} passed, {len(bad)} failed\n")
        if bad:
            raise CheckFailed(f"{len(bad)} file(s) of {args.out} differ from their generators "
                              f"(first: {bad[0].item}); run `make lib`")
        return 0
    if args.build is not None:
        userfiles.require_folder(args.build, "--build")
        for name in libtree.slice_names():
            userfiles.built_slice(args.build, name, flat_ok=False)
    if args.gds and args.build is None:
        raise UserError("--gds needs --build DIR (umpassadder build all --out DIR)")
    files = libtree.write_tree(args.out, build=args.build, gds=args.gds)
    sys.stdout.write(f"wrote {len(files)} files into {args.out}\n")
    return 0
