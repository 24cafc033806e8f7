"""``umpassadder lib --build DIR``: write (or ``--check``) the files of the shipped library
tree ``lib/umpa_hv/`` that no other command writes: the tech LEF (lef/umpa_hv_tech.tlef),
cdl/, spice/, mag/ (the cells' layouts and the slices' layouts built in DIR by
``umpassadder build all --out DIR``) and maglef/ (see ``views/libtree.py``; ``umpassadder
views`` writes the library LEF and the Verilog, ``umpassadder liberty`` the Liberty
files).  ``--check`` regenerates them, and the library LEF with its slice macros from the
same layouts, and compares each with the committed one (byte-equal); exit 1 on a
difference.  ``--gds`` also writes gds/ (never committed) from the tree's mag/.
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
    p.add_argument("--build", type=Path,
                   help="folder with the seven built slices (umpassadder build all --out DIR); required")
    p.add_argument("--out", type=Path, default=libtree.TREE, help="tree root (default lib/umpa_hv)")
    p.add_argument("--check", action="store_true", help="regenerate and compare with the committed tree")
    p.add_argument("--gds", action="store_true", help="also write gds/ (cells and slices; not committed)")


def run(args: argparse.Namespace) -> int:
    if args.out.exists() and not args.out.is_dir():
        raise UserError(f"--out {args.out} is not a folder")
    if args.build is None:
        raise UserError("`umpassadder lib` needs --build DIR (the tree ships the slices' "
                        "layouts): run `umpassadder build all --out DIR` first")
    userfiles.require_folder(args.build, "--build")
    for name in libtree.slice_names():
        userfiles.built_slice(args.build, name, flat_ok=False)
    if args.check:
        results = libtree.check_tree(args.build, args.out)
        bad = [r for r in results if not r.ok]
        for r in results:
            sys.stdout.write(f"{'PASS' if r.ok else 'FAIL'} {r.item}: {r.detail}\n")
        sys.stdout.write(f"{len(results) - len(bad)} passed, {len(bad)} failed\n")
        if bad:
            raise CheckFailed(f"{len(bad)} file(s) of {args.out} differ from their generators "
                              f"(first: {bad[0].item}); run `make lib`")
        return 0
    files = libtree.write_tree(args.build, args.out, gds=args.gds)
    sys.stdout.write(f"wrote {len(files)} files into {args.out}\n")
    return 0
