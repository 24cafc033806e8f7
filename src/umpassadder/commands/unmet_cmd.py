"""``umpassadder unmet``: print the list of figures not yet met (reports/unmet.md).

Prints the table and a closing line ``N figure(s) not yet met``.  Exit 1 if a row's
committed measurement already meets its target (the list must stay true: such a row is
to be removed).  ``--count`` prints only the number of rows (``make release`` refuses to
tag unless it is 0); ``--gate`` exits 1 with one line while the list holds a row.
"""
from __future__ import annotations

import argparse
from pathlib import Path

from umpassadder import unmet
from umpassadder.commands import userfiles
from umpassadder.errors import CheckFailed


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("unmet", help="print the list of figures not yet met")
    p.add_argument("--file", type=Path, default=unmet.UNMET,
                   help="the list (default reports/unmet.md)")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--count", action="store_true", help="print only the number of rows")
    g.add_argument("--gate", action="store_true",
                   help="release gate: exit 1 with one line while the list holds a row")


def run(args: argparse.Namespace) -> int:
    doc = unmet.parse(userfiles.read_text(args.file, "unmet list"), str(args.file))
    done = unmet.met(doc.rows)
    if done:
        r = done[0]
        raise CheckFailed(f"{args.file}: {r.figure} measured {r.measured} meets its target "
                          f"{r.target}: remove the row ({len(done)} such row(s))")
    if args.count:
        print(len(doc.rows))
        return 0
    if args.gate:
        if doc.rows:
            raise CheckFailed(f"release refused: {len(doc.rows)} figure(s) not yet met "
                              f"({args.file})")
        return 0
    print(unmet.render(doc), end="")
    print(f"{len(doc.rows)} figure(s) not yet met ({args.file})")
    return 0
