"""Reduced ordered shared BDD with complement (negation) edges, and the adder BDDs built with it.

Representation
--------------
* An *edge* is an ``int``: ``(node_id << 1) | complement``. Node 0 is the only terminal, the
  constant 1; so edge ``TRUE == 0`` and edge ``FALSE == 1`` (the complemented terminal).
* A node ``(var, lo, hi)`` stands for ``var ? hi : lo`` (``lo`` = 0-child / else edge,
  ``hi`` = 1-child / then edge). Canonical form: ``hi`` is never complemented, ``lo != hi``,
  nodes are unique per ``(var, lo, hi)``; variables appear in :attr:`Diagram.order` from the top
  (index 0) to the bottom (nearest the terminal).
* A :class:`Diagram` holds the nodes, the variable order, and named *roots* (edges): the adder
  outputs ``S0..S{n-1}``, ``C{n}``, and intermediate signals (ripple carries ``C1..C{n-1}``
  where they are nodes of the diagram, and the new variables made by
  :mod:`umpassadder.logic.replace`). An intermediate *variable* (one in ``order`` that is not a
  primary input) is defined by the root of the same name.

Pass-transistor reading (paper, sec. 3.1): every non-literal node is a 2:1 multiplexer (the
variable drives the select, lo/hi the pass inputs); a literal node ``(v, 0, 1)`` is the signal
``v`` itself; a complement edge is an inverter; terminals are tie cells.

Series depth (:meth:`Diagram.series_depth`): the longest chain of pass nodes in series along
data paths, counted from a constant, an input, a literal, or a restoring point (a complement
edge = inverter) up to a root. Intermediate variables drive select inputs through a buffer, so a
root of an intermediate variable also ends a chain; select inputs never add to the chain.
"""
from __future__ import annotations

import logging
from dataclasses import dataclass, field
from typing import Iterable, Iterator

from umpassadder.errors import UserError
from umpassadder.logic.adder import check_bits, ripple_formulas

log = logging.getLogger(__name__)

Edge = int
TRUE: Edge = 0
FALSE: Edge = 1

ORDERS = ("lsb-first", "msb-first")


def node_of(e: Edge) -> int:
    """Node id an edge points to."""
    return e >> 1


def is_complement(e: Edge) -> bool:
    """True if the edge is a complement (negation) edge."""
    return bool(e & 1)


@dataclass(frozen=True)
class Node:
    """One BDD node as seen from outside: ``var ? hi : lo``; ``hi`` is never complemented."""

    id: int
    var: str
    lo: Edge
    hi: Edge

    @property
    def lo_id(self) -> int:
        return self.lo >> 1

    @property
    def hi_id(self) -> int:
        return self.hi >> 1

    @property
    def lo_complement(self) -> bool:
        return bool(self.lo & 1)

    @property
    def hi_complement(self) -> bool:
        return bool(self.hi & 1)

    @property
    def is_literal(self) -> bool:
        """The node is the plain variable (children 0 and 1): a signal, not a transistor."""
        return self.lo == FALSE and self.hi == TRUE


@dataclass(frozen=True)
class Signal:
    """Meaning of a root, used for naming and verification.

    kind: ``output`` (adder output), ``carry`` (carry into bit ``k``), ``cond`` (carry out of bits
    ``j..k-1`` when the carry into bit ``j`` is the constant ``cin``), ``other`` (no known meaning).
    """

    name: str
    kind: str
    k: int | None = None
    j: int | None = None
    cin: int | None = None


@dataclass
class Diagram:
    """A shared ROBDD with complement edges, its variable order and named roots."""

    n: int
    order: list[str]
    title: str = ""
    roots: dict[str, Edge] = field(default_factory=dict)
    signals: dict[str, Signal] = field(default_factory=dict)
    _var: list[str] = field(default_factory=lambda: [""])
    _lo: list[Edge] = field(default_factory=lambda: [TRUE])
    _hi: list[Edge] = field(default_factory=lambda: [TRUE])
    _unique: dict[tuple[str, Edge, Edge], int] = field(default_factory=dict)
    _pos: dict[str, int] = field(default_factory=dict)
    _and_cache: dict[tuple[Edge, Edge], Edge] = field(default_factory=dict)
    _xor_cache: dict[tuple[Edge, Edge], Edge] = field(default_factory=dict)
    _ite_cache: dict[tuple[Edge, Edge, Edge], Edge] = field(default_factory=dict)

    def __post_init__(self) -> None:
        self._reindex()

    # ----- order ---------------------------------------------------------------------------
    def _reindex(self) -> None:
        if len(set(self.order)) != len(self.order):
            raise UserError("variable order has duplicates")
        self._pos = {v: i for i, v in enumerate(self.order)}

    def pos(self, var: str) -> int:
        """Position of a variable in the order (0 = top); the terminal is below everything."""
        return self._pos[var] if var else len(self.order)

    def insert_var(self, var: str, index: int) -> None:
        """Insert a new variable at ``index`` of the order (existing nodes stay ordered)."""
        if var in self._pos:
            raise UserError(f"variable {var} already in the order")
        self.order.insert(index, var)
        self._reindex()

    @property
    def primary_inputs(self) -> list[str]:
        """Variables that are not defined by a root (the adder inputs)."""
        return [v for v in self.order if v not in self.roots]

    @property
    def intermediate_vars(self) -> list[str]:
        """Variables defined by a root of the same name, in order."""
        return [v for v in self.order if v in self.roots]

    # ----- nodes ---------------------------------------------------------------------------
    def node(self, nid: int) -> Node:
        return Node(nid, self._var[nid], self._lo[nid], self._hi[nid])

    def arrays(self) -> tuple[list[str], list[Edge], list[Edge]]:
        """The raw node store (var, lo, hi lists indexed by node id) for fast read-only passes."""
        return self._var, self._lo, self._hi

    def var_of(self, e: Edge) -> str:
        return self._var[e >> 1]

    def edge_pos(self, e: Edge) -> int:
        return self.pos(self._var[e >> 1])

    def mk(self, var: str, lo: Edge, hi: Edge) -> Edge:
        """The canonical edge for ``var ? hi : lo`` (children must lie below ``var``)."""
        if lo == hi:
            return lo
        if hi & 1:
            return self.mk(var, lo ^ 1, hi ^ 1) ^ 1
        key = (var, lo, hi)
        nid = self._unique.get(key)
        if nid is None:
            p = self.pos(var)
            if self.edge_pos(lo) <= p or self.edge_pos(hi) <= p:
                raise ValueError(f"order violated at {var}")
            nid = len(self._var)
            self._var.append(var)
            self._lo.append(lo)
            self._hi.append(hi)
            self._unique[key] = nid
        return nid << 1

    def var_edge(self, var: str) -> Edge:
        """The literal ``var``."""
        if var not in self._pos:
            raise UserError(f"unknown variable {var}")
        return self.mk(var, FALSE, TRUE)

    def cofactors(self, e: Edge, p: int) -> tuple[Edge, Edge]:
        """(else, then) cofactors of ``e`` w.r.t. the variable at position ``p``."""
        nid = e >> 1
        if nid == 0 or self.pos(self._var[nid]) != p:
            return e, e
        c = e & 1
        return self._lo[nid] ^ c, self._hi[nid] ^ c

    def and_(self, f: Edge, g: Edge) -> Edge:
        if f == FALSE or g == FALSE or f == g ^ 1:
            return FALSE
        if f == TRUE or f == g:
            return g
        if g == TRUE:
            return f
        if f > g:
            f, g = g, f
        hit = self._and_cache.get((f, g))
        if hit is not None:
            return hit
        p = min(self.edge_pos(f), self.edge_pos(g))
        f0, f1 = self.cofactors(f, p)
        g0, g1 = self.cofactors(g, p)
        r = self.mk(self.order[p], self.and_(f0, g0), self.and_(f1, g1))
        self._and_cache[(f, g)] = r
        return r

    def or_(self, f: Edge, g: Edge) -> Edge:
        return self.and_(f ^ 1, g ^ 1) ^ 1

    def xor(self, f: Edge, g: Edge) -> Edge:
        c = (f ^ g) & 1
        f &= ~1
        g &= ~1
        if f == g:
            return FALSE ^ c
        if f == TRUE:
            return g ^ 1 ^ c
        if g == TRUE:
            return f ^ 1 ^ c
        if f > g:
            f, g = g, f
        hit = self._xor_cache.get((f, g))
        if hit is None:
            p = min(self.edge_pos(f), self.edge_pos(g))
            f0, f1 = self.cofactors(f, p)
            g0, g1 = self.cofactors(g, p)
            hit = self.mk(self.order[p], self.xor(f0, g0), self.xor(f1, g1))
            self._xor_cache[(f, g)] = hit
        return hit ^ c

    def ite(self, f: Edge, g: Edge, h: Edge) -> Edge:
        """``f ? g : h`` for arbitrary edges (general if-then-else)."""
        if f == TRUE:
            return g
        if f == FALSE:
            return h
        if g == h:
            return g
        if g == TRUE and h == FALSE:
            return f
        if g == FALSE and h == TRUE:
            return f ^ 1
        if f & 1:
            f, g, h = f ^ 1, h, g
        if g & 1:
            return self.ite(f, g ^ 1, h ^ 1) ^ 1
        key = (f, g, h)
        hit = self._ite_cache.get(key)
        if hit is None:
            p = min(self.edge_pos(f), self.edge_pos(g), self.edge_pos(h))
            f0, f1 = self.cofactors(f, p)
            g0, g1 = self.cofactors(g, p)
            h0, h1 = self.cofactors(h, p)
            hit = self.mk(self.order[p], self.ite(f0, g0, h0), self.ite(f1, g1, h1))
            self._ite_cache[key] = hit
        return hit

    def support(self, e: Edge) -> list[str]:
        """Variables the function of ``e`` depends on, in order."""
        return sorted({self._var[i] for i in self.reachable([e])}, key=self.pos)

    def expand(self, e: Edge, memo: dict[Edge, Edge] | None = None) -> Edge:
        """``e`` with every intermediate variable replaced by its root: a function of inputs."""
        memo = {} if memo is None else memo
        nid = e >> 1
        if nid == 0:
            return e
        hit = memo.get(nid << 1)
        if hit is None:
            var = self._var[nid]
            sel = self.expand(self.roots[var], memo) if var in self.roots else self.var_edge(var)
            hit = self.ite(sel, self.expand(self._hi[nid], memo), self.expand(self._lo[nid], memo))
            memo[nid << 1] = hit
        return hit ^ (e & 1)

    # ----- traversal -----------------------------------------------------------------------
    def reachable(self, edges: Iterable[Edge] | None = None) -> list[int]:
        """Non-terminal node ids reachable from ``edges`` (default: all roots), top-down order."""
        start = list(self.roots.values()) if edges is None else list(edges)
        seen: dict[int, int] = {}
        stack = [e >> 1 for e in reversed(start)]
        while stack:
            nid = stack.pop()
            if nid == 0 or nid in seen:
                continue
            seen[nid] = len(seen)
            stack.append(self._hi[nid] >> 1)
            stack.append(self._lo[nid] >> 1)
        return sorted(seen, key=lambda i: (self.pos(self._var[i]), seen[i]))

    def nodes(self) -> list[Node]:
        """All nodes reachable from the roots, top-down."""
        return [self.node(i) for i in self.reachable()]

    def node_count(self) -> int:
        """Number of BDD nodes (non-terminal, reachable from the roots, literals included)."""
        return len(self.reachable())

    def pass_node_count(self) -> int:
        """Number of nodes that are multiplexers (literal nodes excluded)."""
        return sum(1 for nd in self.nodes() if not nd.is_literal)

    def root_names_of(self, nid: int) -> list[str]:
        """Root names pointing at node ``nid`` (``~`` prefix: through a complement edge)."""
        return [("~" if e & 1 else "") + name for name, e in self.roots.items() if e >> 1 == nid]

    # ----- depth ---------------------------------------------------------------------------
    def _is_literal(self, nid: int) -> bool:
        return nid != 0 and self._lo[nid] == FALSE and self._hi[nid] == TRUE

    def _input_depth(self, e: Edge, memo: dict[int, int]) -> int:
        nid = e >> 1
        if e & 1 or nid == 0 or self._is_literal(nid):
            return 0
        return self._node_depth(nid, memo)

    def _node_depth(self, nid: int, memo: dict[int, int]) -> int:
        hit = memo.get(nid)
        if hit is None:
            hit = 1 + max(self._input_depth(self._lo[nid], memo),
                          self._input_depth(self._hi[nid], memo))
            memo[nid] = hit
        return hit

    def root_depths(self, roots: dict[str, Edge] | None = None,
                    memo: dict[int, int] | None = None) -> dict[str, int]:
        """Series depth (pass nodes in series) ending at each root (default: ``self.roots``).

        ``memo`` (node id -> depth) may be shared between calls on the same node store.
        """
        memo = {} if memo is None else memo
        out = {}
        for name, e in (self.roots if roots is None else roots).items():
            nid = e >> 1
            out[name] = 0 if nid == 0 or self._is_literal(nid) else self._node_depth(nid, memo)
        return out

    def series_depth(self) -> int:
        """Longest chain of pass nodes between restoring points (see module docstring)."""
        return max(self.root_depths().values(), default=0)

    def root_delays(self, roots: dict[str, Edge] | None = None,
                    inv: int = 1, buf: int = 2) -> dict[str, int]:
        """Unit-delay arrival time of each root (critical path through data *and* select inputs).

        A pass node adds 1 to the latest of its data inputs and its select; an inverter on a
        complement edge adds ``inv``; an intermediate variable arrives at the select inputs
        ``buf`` after its root. Primary inputs and constants arrive at 0.
        """
        roots = self.roots if roots is None else roots
        node_t: dict[int, int] = {}
        var_t: dict[str, int] = {}

        def sel(var: str) -> int:
            hit = var_t.get(var)
            if hit is None:
                hit = edge(roots[var]) + buf if var in roots else 0
                var_t[var] = hit
            return hit

        def edge(e: Edge) -> int:
            nid = e >> 1
            if nid == 0:
                return 0
            if self._is_literal(nid):
                t = sel(self._var[nid])
            else:
                t = node_t.get(nid, -1)
                if t < 0:
                    t = 1 + max(edge(self._lo[nid]), edge(self._hi[nid]), sel(self._var[nid]))
                    node_t[nid] = t
            return t + (inv if e & 1 else 0)

        return {name: edge(e) for name, e in roots.items()}

    def critical_delay(self) -> int:
        """Largest :meth:`root_delays` value."""
        return max(self.root_delays().values(), default=0)

    # ----- copies --------------------------------------------------------------------------
    def compact(self, rename: dict[str, str] | None = None,
                drop: Iterable[str] = ()) -> "Diagram":
        """A copy holding only the nodes reachable from the roots, renumbered 1..N top-down.

        ``rename`` renames variables (and roots); ``drop`` removes unused variables from the order.
        """
        rename = rename or {}
        dropped = set(drop)
        ids = self.reachable()
        used = {self._var[i] for i in ids}
        if dropped & used:
            raise ValueError(f"cannot drop used variables {sorted(dropped & used)}")
        remap = {0: 0}
        for i, nid in enumerate(ids, start=1):
            remap[nid] = i

        def re(e: Edge) -> Edge:
            return (remap[e >> 1] << 1) | (e & 1)

        order = [rename.get(v, v) for v in self.order if v not in dropped]
        signals = {rename.get(k, k): s for k, s in self.signals.items()}
        out = Diagram(self.n, order, self.title, signals=signals)
        for nid in ids:
            out._var.append(rename.get(self._var[nid], self._var[nid]))
            out._lo.append(re(self._lo[nid]))
            out._hi.append(re(self._hi[nid]))
        for i in range(1, len(out._var)):
            out._unique[(out._var[i], out._lo[i], out._hi[i])] = i
        out.roots = {rename.get(k, k): re(e) for k, e in self.roots.items()}
        return out

    def iter_roots(self) -> Iterator[tuple[str, Edge]]:
        return iter(self.roots.items())


def variable_order(n: int, order: str) -> list[str]:
    """Top-to-bottom variable order of an n-bit adder BDD for ``lsb-first`` / ``msb-first``."""
    if order not in ORDERS:
        raise UserError(f"unknown order {order!r} (choose {' or '.join(ORDERS)})")
    lsb: list[str] = []
    for i in reversed(range(n)):
        lsb += [f"A{i}", f"B{i}"]
    lsb.append("C0")
    return lsb if order == "lsb-first" else list(reversed(lsb))


def build_adder_bdd(n: int, order: str) -> Diagram:
    """Shared BDD of the n-bit adder (roots S0..S{n-1}, C{n}; ripple carries that are nodes).

    ``lsb-first``: LSB variables nearest the terminal (order A{n-1},B{n-1},...,A0,B0,C0 from the
    top): the ripple form of paper Fig. 3. ``msb-first``: the reverse order: Fig. 4(1).
    """
    check_bits(n)
    vars_ = variable_order(n, order)
    d = Diagram(n, vars_, title=f"{n}-bit adder, order {order}")
    a = [d.var_edge(f"A{i}") for i in range(n)]
    b = [d.var_edge(f"B{i}") for i in range(n)]
    sums, carries = ripple_formulas(a, b, d.var_edge("C0"), d.xor, d.and_, d.or_)
    for i, s in enumerate(sums):
        d.roots[f"S{i}"] = s
        d.signals[f"S{i}"] = Signal(f"S{i}", "output")
    d.roots[f"C{n}"] = carries[n]
    d.signals[f"C{n}"] = Signal(f"C{n}", "output", k=n)
    present = set(d.reachable())
    for k in range(1, n):
        if carries[k] >> 1 in present:
            d.roots[f"C{k}"] = carries[k]
            d.signals[f"C{k}"] = Signal(f"C{k}", "carry", k=k)
    out = d.compact()
    log.debug("built %s: %d nodes, depth %d", out.title, out.node_count(), out.series_depth())
    return out
