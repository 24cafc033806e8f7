"""``umpassadder prove``: z3 proofs.

* ``prove csa4 [--style nmos]``: the pass-element network of an adder BDD; exit 0
  PROVED, 1 otherwise (a counterexample or a structural error printed).
* ``prove --cells [CELL ...] [--cdl FILE]``: every (or the named) leaf cell from its
  hand-written CDL transistors (``--cdl``: prove that file instead, one cell only).
* ``prove <slice> --transistors``: a slice's flat transistors against the adder.

Switch-level failures exit 1 (CheckFailed), bad input exits 2 with one line.
"""
from __future__ import annotations

import argparse
import logging
import re
from pathlib import Path

from umpassadder.errors import CheckFailed, UserError
from umpassadder.logic.adder import check_bits
from umpassadder.logic.bdd import Diagram, build_adder_bdd
from umpassadder.logic.bddverify import verify_diagram
from umpassadder.logic.prove import prove
from umpassadder.logic.replace import replace_isomorphic
from umpassadder.logic.switchnet import STYLES, Network, network_from_diagram

log = logging.getLogger(__name__)

MIN_BITS = 1
MAX_BITS = 32


def add_parser(subparsers: argparse._SubParsersAction) -> None:
    p = subparsers.add_parser("prove", help="prove a switch network equals the adder",
                              description="ripple<N>: lsb-first BDD; csa<N>: msb-first BDD "
                              "with isomorphic subgraphs replaced. Exit 0 PROVED, 1 otherwise.")
    p.add_argument("name", nargs="?",
                   help=f"ripple<N> or csa<N>, N = {MIN_BITS}..{MAX_BITS}; a slice name "
                   "with --transistors")
    p.add_argument("--style", help=" or ".join(STYLES) + " (default nmos)")
    p.add_argument("--cells", nargs="*", metavar="CELL",
                   help="prove leaf cells from their CDL transistors (none listed: all)")
    p.add_argument("--cdl", type=Path, help="with --cells CELL: prove this CDL file instead")
    p.add_argument("--transistors", action="store_true",
                   help="prove the named slice from its cells' CDL transistors")


def diagram_for(name: str) -> Diagram:
    """The verified diagram behind a network name (``ripple4``, ``csa32``, ...)."""
    m = re.fullmatch(r"(ripple|csa)(\d+)", name)
    if not m:
        raise UserError(f"unknown network {name!r} (expected ripple<N> or csa<N>)")
    bits = check_bits(int(m.group(2)), MIN_BITS, MAX_BITS)
    if m.group(1) == "ripple":
        d = build_adder_bdd(bits, "lsb-first")
    else:
        d = replace_isomorphic(build_adder_bdd(bits, "msb-first"))
    res = verify_diagram(d, bits)
    if not res.ok:
        raise RuntimeError(f"{name}: {res.summary()}")
    return d


def build_network(name: str, style: str = "nmos") -> Network:
    """Network ``name`` in ``style``."""
    if style not in STYLES:
        raise UserError(f"unknown style {style!r} (choose {' or '.join(STYLES)})")
    return network_from_diagram(diagram_for(name), style, name=f"{name}-{style}")


def run_cells(names: list[str], cdl: Path | None) -> int:
    """Prove leaf cells from their transistors; print one line each."""
    from umpassadder.cells import library
    from umpassadder.verify.cdlproofs import prove_cell
    names = names or list(library.CELL_NAMES)
    for n in names:
        library.spec(n)                       # unknown names fail before anything runs
    if cdl is not None and len(names) != 1:
        raise UserError("--cdl needs exactly one cell after --cells")
    bad = []
    for n in names:
        res = prove_cell(n, cdl)
        print(res.line())
        if not res.ok:
            bad.append(n)
    if bad:
        raise CheckFailed(f"{len(bad)} of {len(names)} cells not proved from their "
                          f"transistors: {', '.join(bad)}")
    return 0


def run_slice(name: str) -> int:
    """Prove a slice from its cells' transistors (the build's proof, printed)."""
    from umpassadder.slices.slice import Slice
    from umpassadder.verify.cdlproofs import prove_slice
    s = Slice.from_name(name)                 # runs both proofs; a failure raises CheckFailed
    print(prove_slice(s.netlist).line())
    return 0


def run(args: argparse.Namespace) -> int:
    if args.cells is not None or args.transistors:
        if args.style:
            raise UserError("--style applies to network proofs, not to --cells / "
                            "--transistors")
        if args.cells is not None:
            if args.name or args.transistors:
                raise UserError("--cells takes cell names after it, not a slice "
                                "(use: prove <slice> --transistors)")
            return run_cells(args.cells, args.cdl)
        if not args.name:
            raise UserError("--transistors needs a slice name")
        if args.cdl:
            raise UserError("--cdl goes with --cells")
        return run_slice(args.name)
    if args.cdl:
        raise UserError("--cdl goes with --cells")
    if not args.name:
        raise UserError("name a network (ripple<N>, csa<N>), or use --cells / --transistors")
    args.style = args.style or "nmos"
    net = build_network(args.name, args.style)
    bits = int(re.sub(r"\D", "", args.name))
    res = prove(net, bits)
    for err in res.errors:
        print(f"STRUCTURAL ERROR: {err}")
    for n in res.floating:
        print(f"floating net: {n}")
    print(res.line())
    return 0 if res.ok else 1
