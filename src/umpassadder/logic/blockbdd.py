"""The carry-select block of the conditional-sum macros, as a shared BDD.

The block is the 4-bit carry-select adder of the slices (``csa4``: the msb-first diagram
after partial-diagram replacement, C2 on the carry path, C0 selecting S0, S1 and C2
nearest the outputs; A Pass-transistor Logic Design Method for Adders and Application
Examples, sec. 3.3 and Fig. 4(2)) with one change: the block does not form its own
carry-out.  It exports the carry-out for carry-in 0 and for carry-in 1 (``C40``,
``C41``: the carry into bit 4 when C0 = 0 / 1, the paper's naming), and the macro's
carry column selects between them with the real carry-in (sec. 7.1: the latest carry
selects nearest the output).

Construction, on the replaced diagram ``d`` of ``csa4``:

* C2's root is ``C0 ? C21 : C20`` (C0 selects last); its two children become intermediate
  variables ``C20`` / ``C21`` (inserted just above C2 in the order, as a replacement
  inserts a variable below the deepest variable of its function) and C2 is redefined as
  the node ``C0 ? C21 : C20`` over them;
* C4's root is ``C2 ? X1 : X0``; the pair is ``C40 = C20 ? X1 : X0`` and
  ``C41 = C21 ? X1 : X0`` (C2 given C0 = v is C2v), two new intermediate variables at the
  bottom of the order;
* the carry-out stays a root, ``C4 = C0 ? C41 : C40``: the one node that the macro moves
  from the block into its carry column (``macros.netlists``).

So every root still computes the 4-bit adder's output, and the mapped block is proved
as a whole 4-bit adder before it is split.
"""
from __future__ import annotations

from umpassadder.errors import CheckFailed
from umpassadder.logic.bdd import FALSE, TRUE, Diagram, Signal, build_adder_bdd
from umpassadder.logic.replace import replace_isomorphic

BLOCK_BITS = 4
CARRY_MID = "C2"                  # the block's inner carry (csa4's replacement)
PAIR_MID = ("C20", "C21")         # C2 given C0 = 0 / 1
PAIR_OUT = ("C40", "C41")         # the block's carry-out given C0 = 0 / 1


def _literal_children(d: Diagram, e: int, var: str) -> tuple[int, int]:
    """(else, then) children of root edge ``e`` whose node must select on ``var``."""
    if d.var_of(e) != var:
        raise CheckFailed(f"block diagram: expected a {var} node, found {d.var_of(e) or 'a constant'}")
    return d.cofactors(e, d.pos(var))


def block_diagram() -> Diagram:
    """The 4-bit carry-select block with its carry-out as a C0-selected pair (docstring)."""
    d = replace_isomorphic(build_adder_bdd(BLOCK_BITS, "msb-first"))
    if CARRY_MID not in d.intermediate_vars:
        raise CheckFailed(f"block diagram: the replacement no longer yields {CARRY_MID} "
                          f"(it gives {', '.join(d.intermediate_vars) or 'nothing'})")
    lo2, hi2 = _literal_children(d, d.roots[CARRY_MID], "C0")
    c4_lo, c4_hi = _literal_children(d, d.roots[f"C{BLOCK_BITS}"], CARRY_MID)
    at = d.pos(CARRY_MID)
    for k, v in enumerate(PAIR_MID):
        d.insert_var(v, at + k)
    for v in PAIR_OUT:
        d.insert_var(v, len(d.order))
    d.roots[PAIR_MID[0]], d.roots[PAIR_MID[1]] = lo2, hi2
    for v, cin in zip(PAIR_MID, (0, 1)):
        d.signals[v] = Signal(v, "cond", k=2, j=0, cin=cin)
    c20, c21 = (d.var_edge(v) for v in PAIR_MID)
    d.roots[CARRY_MID] = d.mk("C0", c20, c21)
    d.roots[PAIR_OUT[0]] = d.mk(PAIR_MID[0], c4_lo, c4_hi)
    d.roots[PAIR_OUT[1]] = d.mk(PAIR_MID[1], c4_lo, c4_hi)
    for v, cin in zip(PAIR_OUT, (0, 1)):
        d.signals[v] = Signal(v, "cond", k=BLOCK_BITS, j=0, cin=cin)
    d.roots[f"C{BLOCK_BITS}"] = d.mk("C0", *(d.var_edge(v) for v in PAIR_OUT))
    out = d.compact()
    out.title = f"{BLOCK_BITS}-bit carry-select block, carry-out as the pair {'/'.join(PAIR_OUT)}"
    _check(out)
    return out


def _check(d: Diagram) -> None:
    """Every root by truth table against the adder (cheap at 4 bits): the roots C20 / C21
    / C40 / C41 are the block carries they are named after."""
    from itertools import product
    n = BLOCK_BITS
    ivars = d.intermediate_vars
    for bits in product((0, 1), repeat=2 * n + 1):
        a = sum(b << i for i, b in enumerate(bits[:n]))
        b = sum(x << i for i, x in enumerate(bits[n:2 * n]))
        c0 = bits[-1]
        env = {f"A{i}": (a >> i) & 1 for i in range(n)}
        env.update({f"B{i}": (b >> i) & 1 for i in range(n)})
        env["C0"] = c0
        for v in ivars:                       # in order: each is defined above itself
            env[v] = _eval(d, d.roots[v], env)
        s = a + b + c0
        want = {f"S{i}": (s >> i) & 1 for i in range(n)}
        want[f"C{n}"] = s >> n & 1
        for v, (k, cin) in {PAIR_MID[0]: (2, 0), PAIR_MID[1]: (2, 1),
                            PAIR_OUT[0]: (n, 0), PAIR_OUT[1]: (n, 1)}.items():
            m = (1 << k) - 1
            want[v] = ((a & m) + (b & m) + cin) >> k & 1
        want[CARRY_MID] = ((a & 3) + (b & 3) + c0) >> 2 & 1
        for name, val in want.items():
            if _eval(d, d.roots[name], env) != val:
                raise CheckFailed(f"block diagram: {name} wrong for A={a} B={b} C0={c0}")


def _eval(d: Diagram, e: int, env: dict[str, int]) -> int:
    while e >> 1:
        nd = d.node(e >> 1)
        c = e & 1
        e = (nd.hi if env[nd.var] else nd.lo) ^ c
    return int(e == TRUE) if e in (TRUE, FALSE) else 0
