"""``umpassadder bdd``: build, optionally replace, print and verify an adder BDD."""
from __future__ import annotations

import argparse
import logging
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.errors import CheckFailed
from umpassadder.logic.adder import check_bits
from umpassadder.logic.bdd import ORDERS, Diagram, build_adder_bdd
from umpassadder.logic.bdddot import dot_exe, write_dot
from umpassadder.logic.bddtext import to_text
from umpassadder.logic.bddverify import verify_diagram
from umpassadder.logic.replace import replace_isomorphic

log = logging.getLogger(__name__)

MIN_BITS = 1
MAX_BITS = 32


def add_parser(subparsers: argparse._SubParsersAction) -> None:
    p = subparsers.add_parser("bdd", help="print the BDD of an n-bit adder",
                              description="Build the shared BDD (complement edges) of an "
                              "n-bit adder, print it and verify it against the adder.")
    p.add_argument("--bits", type=int, required=True,
                   help=f"adder width, {MIN_BITS}..{MAX_BITS}")
    p.add_argument("--order", required=True, help=" or ".join(ORDERS))
    p.add_argument("--replace-isomorphic", action="store_true",
                   help="apply partial-diagram replacement (paper sec. 3.1)")
    p.add_argument("--dot", metavar="FILE", help="also write Graphviz and its PNG next to it (needs graphviz's dot: "
                   "exit 3 without it)")


def build(bits: int, order: str, replace: bool) -> Diagram:
    """The diagram the command prints (bits checked against the command's limits)."""
    check_bits(bits, MIN_BITS, MAX_BITS)
    d = build_adder_bdd(bits, order)
    return replace_isomorphic(d) if replace else d


def run(args: argparse.Namespace) -> int:
    if args.dot:
        userfiles.writable_file(Path(args.dot), "--dot")
        dot_exe()       # before anything is printed or written (ToolMissing: exit 3)
    d = build(args.bits, args.order, args.replace_isomorphic)
    res = verify_diagram(d, args.bits)
    print(to_text(d))
    print(res.summary())
    if args.dot:
        png = write_dot(d, args.dot)
        log.info("wrote %s and %s", args.dot, png)
    if not res.ok:
        raise CheckFailed(res.summary())
    return 0
