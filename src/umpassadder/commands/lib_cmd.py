"""``umpassadder lib``: write (or ``--check``) the shipped library tree ``lib/umpa_hv/``.

The tree (see ``views/libtree.py``): lef/ (tech LEF and the complete LEF), lib/ (one
Liberty file per corner, cells and slices), verilog/, cdl/, spice/, mag/, maglef/.  The
slices' abstracts come from built layouts: ``--build DIR`` (``umpassadder build all --out
DIR``), else the seven slices are built into a temporary folder first (minutes).  The
Liberty files are assembled from what ``umpassadder liberty`` wrote.  ``--check``
regenerates every file and compares it with the committed one (byte-equal); exit 1 on a
difference.
"""
from __future__ import annotations

import argparse
import logging
import sys
import tempfile
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.errors import CheckFailed, UserError
from umpassadder.views import libtree

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("lib", help="write or check the library tree lib/umpa_hv/")
    p.add_argument("--build", type=Path, help="folder with the seven built slices (default: build them)")
    p.add_argument("--out", type=Path, default=libtree.TREE, help="tree root (default lib/umpa_hv)")
    p.add_argument("--check", action="store_true", help="regenerate and compare with the committed tree")
    p.add_argument("--gds", action="store_true", help="also write gds/ (cells and slices; not committed)")


def _with_build(args: argparse.Namespace, fn):  # type: ignore[no-untyped-def]
    if args.build is not None:
        userfiles.require_folder(args.build, "--build")
        for name in libtree.slice_names():
            userfiles.built_slice(args.build, name, flat_ok=False)
        return fn(args.build)
    from umpassadder.commands.run_cmd import _build_all
    with tempfile.TemporaryDirectory(prefix="umpa_lib_") as tmp:
        _build_all(Path(tmp))
        return fn(Path(tmp))


def run(args: argparse.Namespace) -> int:
    if args.out.exists() and not args.out.is_dir():
        raise UserError(f"--out {args.out} is not a folder")
    if args.check:
        results = _with_build(args, lambda b: libtree.check_tree(b, args.out))
        bad = [r for r in results if not r.ok]
        for r in results:
            sys.stdout.write(f"{'PASS' if r.ok else 'FAIL'} {r.item}: {r.detail}\n")
        sys.stdout.write(f"{len(results) - len(bad)} passed, {len(bad)} failed\n")
        if bad:
            raise CheckFailed(f"{len(bad)} file(s) of {args.out} differ from their generators "
                              f"(first: {bad[0].item}); run `make lib`")
        return 0
    files = _with_build(args, lambda b: libtree.write_tree(b, args.out, gds=args.gds))
    sys.stdout.write(f"wrote {len(files)} files into {args.out}\n")
    return 0
