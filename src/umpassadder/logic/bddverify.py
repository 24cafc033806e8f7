"""Check every root of a :class:`~umpassadder.logic.bdd.Diagram` against the adder function.

n <= 8: exhaustive bit-parallel evaluation (every node's truth table as a Python int over all
2**(2n+1) input vectors). Larger n: the diagram and the adder are encoded as z3 Boolean formulas
and ``diagram != adder`` is proved unsatisfiable (a query z3 leaves undecided is a
CheckFailed, never a verified root: :func:`umpassadder.logic.prove.decide`).

What a root is compared with depends on its :class:`~umpassadder.logic.bdd.Signal`: outputs
against ``S{i}`` / ``C{n}``, ``carry`` roots against the carry into bit k, ``cond`` roots
against the carry out of bits j..k-1 for a constant carry-in. Roots of kind ``other`` have no
independent specification; they are checked through the outputs that use them.
"""
from __future__ import annotations

import logging
from dataclasses import dataclass, field
from typing import Callable, TypeVar

from umpassadder.logic.adder import MAX_TABLE_BITS, adder, block_carry, ripple_formulas
from umpassadder.logic.bdd import Diagram, Edge, Signal

log = logging.getLogger(__name__)
T = TypeVar("T")


@dataclass
class VerifyResult:
    """Outcome of :func:`verify_diagram`: ``ok``, the method used and the failing roots."""

    ok: bool
    method: str
    checked: list[str] = field(default_factory=list)
    failed: list[str] = field(default_factory=list)
    unchecked: list[str] = field(default_factory=list)

    def summary(self) -> str:
        if self.ok:
            extra = f", {len(self.unchecked)} unspecified" if self.unchecked else ""
            return f"verified: {len(self.checked)} roots equal the adder ({self.method}{extra})"
        return f"VERIFY FAILED ({self.method}): {', '.join(self.failed)}"


def evaluate_roots(
    d: Diagram,
    inputs: dict[str, T],
    mux: Callable[[T, T, T], T],
    not_: Callable[[T], T],
    true: T,
) -> dict[str, T]:
    """Value of every root, generic over the value type (``mux(sel, then, else)``)."""
    values: dict[str, T] = dict(inputs)
    memo: dict[int, T] = {0: true}

    def var_value(v: str) -> T:
        if v not in values:
            values[v] = edge_value(d.roots[v])
        return values[v]

    def node_value(nid: int) -> T:
        hit = memo.get(nid)
        if hit is None:
            nd = d.node(nid)
            hit = mux(var_value(nd.var), edge_value(nd.hi), edge_value(nd.lo))
            memo[nid] = hit
        return hit

    def edge_value(e: Edge) -> T:
        v = node_value(e >> 1)
        return not_(v) if e & 1 else v

    return {name: edge_value(e) for name, e in d.roots.items()}


def expected_value(
    sig: Signal, n: int, a: list[T], b: list[T], c0: T, zero: T, one: T,
    xor: Callable[[T, T], T], and_: Callable[[T, T], T], or_: Callable[[T, T], T],
) -> T | None:
    """The specified value of a root (None for kind ``other``)."""
    if sig.kind == "output":
        sums, carries = ripple_formulas(a, b, c0, xor, and_, or_)
        return carries[n] if sig.name == f"C{n}" else sums[int(sig.name[1:])]
    if sig.kind == "carry" and sig.k is not None:
        return ripple_formulas(a[: sig.k], b[: sig.k], c0, xor, and_, or_)[1][-1]
    if sig.kind == "cond" and sig.k is not None and sig.j is not None:
        return block_carry(a, b, one if sig.cin else zero, sig.j, sig.k, xor, and_, or_)
    return None


def _verify_tables(d: Diagram) -> VerifyResult:
    add = adder(d.n)
    tables = add.input_tables()
    mask = add.mask
    got = evaluate_roots(d, tables, lambda s, h, l: (s & h) | (~s & mask & l),
                         lambda x: x ^ mask, mask)
    res = VerifyResult(True, "exhaustive")
    a = [tables[x] for x in add.a]
    b = [tables[x] for x in add.b]
    for name, value in got.items():
        exp = expected_value(d.signals.get(name, Signal(name, "other")), d.n, a, b,
                             tables["C0"], 0, mask, lambda x, y: x ^ y,
                             lambda x, y: x & y, lambda x, y: x | y)
        if exp is None:
            res.unchecked.append(name)
        elif exp == value:
            res.checked.append(name)
        else:
            res.failed.append(name)
    res.ok = not res.failed
    return res


def _verify_z3(d: Diagram) -> VerifyResult:
    import z3

    from umpassadder.logic.prove import decide

    add = adder(d.n)
    inp = {x: z3.Bool(x) for x in add.inputs}
    got = evaluate_roots(d, inp, lambda s, h, l: z3.If(s, h, l), z3.Not, z3.BoolVal(True))
    a = [inp[x] for x in add.a]
    b = [inp[x] for x in add.b]
    res = VerifyResult(True, "z3")
    for name, value in got.items():
        exp = expected_value(d.signals.get(name, Signal(name, "other")), d.n, a, b, inp["C0"],
                             z3.BoolVal(False), z3.BoolVal(True), z3.Xor,
                             lambda x, y: z3.And(x, y), lambda x, y: z3.Or(x, y))
        if exp is None:
            res.unchecked.append(name)
            continue
        solver = z3.Solver()
        solver.add(value != exp)
        if decide(solver, f"root {name} of {d.title}"):
            res.failed.append(name)
        else:
            res.checked.append(name)
    res.ok = not res.failed
    return res


def verify_diagram(d: Diagram, n: int | None = None) -> VerifyResult:
    """Check every root of ``d`` against ``adder(n)`` (default ``d.n``)."""
    if n is not None and n != d.n:
        return VerifyResult(False, "width", failed=[f"diagram is {d.n}-bit, expected {n}"])
    res = _verify_tables(d) if d.n <= MAX_TABLE_BITS else _verify_z3(d)
    log.debug("%s: %s", d.title, res.summary())
    return res
