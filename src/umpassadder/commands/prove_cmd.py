"""``umpassadder prove``: z3 proof of a pass-transistor adder network (optionally damaged)."""
from __future__ import annotations

import argparse
import logging
import re
from typing import Callable

from umpassadder.errors import UserError
from umpassadder.logic.adder import check_bits
from umpassadder.logic.bdd import Diagram, build_adder_bdd
from umpassadder.logic.bddverify import verify_diagram
from umpassadder.logic.prove import prove
from umpassadder.logic.replace import replace_isomorphic
from umpassadder.logic.switchnet import (
    STYLES, Network, cut_net, drop_complement, network_from_diagram, swap_select_and_data)

log = logging.getLogger(__name__)

MIN_BITS = 1
MAX_BITS = 32

FAULTS: dict[str, Callable[[Network], Network]] = {
    "swap-select-data": swap_select_and_data,
    "cut-c2-float": lambda n: cut_net(n, "C2", "float"),
    "cut-c2-tie0": lambda n: cut_net(n, "C2", "tie0"),
    "cut-c2-tie1": lambda n: cut_net(n, "C2", "tie1"),
    "drop-complement": drop_complement,
}


def add_parser(subparsers: argparse._SubParsersAction) -> None:
    p = subparsers.add_parser("prove", help="prove a switch network equals the adder",
                              description="ripple<N>: lsb-first BDD; csa<N>: msb-first BDD "
                              "with isomorphic subgraphs replaced. Exit 0 PROVED, 1 otherwise.")
    p.add_argument("name", help=f"ripple<N> or csa<N>, N = {MIN_BITS}..{MAX_BITS}")
    p.add_argument("--style", default="nmos", help=" or ".join(STYLES))
    p.add_argument("--fault", help="plant a fault: " + ", ".join(FAULTS))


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


def build_network(name: str, style: str = "nmos", fault: str | None = None) -> Network:
    """Network ``name`` in ``style`` with an optional planted fault."""
    if style not in STYLES:
        raise UserError(f"unknown style {style!r} (choose {' or '.join(STYLES)})")
    if fault is not None and fault not in FAULTS:
        raise UserError(f"unknown fault {fault!r} (choose {', '.join(FAULTS)})")
    net = network_from_diagram(diagram_for(name), style, name=f"{name}-{style}")
    if fault and fault.startswith("cut-c2") and not net.loads("C2"):
        raise UserError(f"{name} has no net C2 to cut (try csa4, csa8 or ripple<N> with N >= 3)")
    return FAULTS[fault](net) if fault else net


def run(args: argparse.Namespace) -> int:
    net = build_network(args.name, args.style, args.fault)
    bits = int(re.sub(r"\D", "", args.name))
    res = prove(net, bits)
    for err in res.errors:
        print(f"STRUCTURAL ERROR: {err}")
    for n in res.floating:
        print(f"floating net: {n}")
    print(res.line())
    return 0 if res.ok else 1
