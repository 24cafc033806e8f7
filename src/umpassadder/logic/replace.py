"""Partial-diagram replacement (paper sec. 3.1, Fig. 2): isomorphic 2-input/1-output subgraphs
become one node of a new intermediate variable.

Definitions
-----------
For a node ``r`` and a cut position ``L`` in the variable order (``r`` above the cut), the *top
part* of ``r`` is every node reachable from ``r`` without crossing the cut. Its *exits* are the
edges (with complement parity accumulated along the path) by which it leaves the top part. If
there are exactly two distinct exits ``x0``, ``x1``, the top part is a 2-input/1-output subgraph
and computes a function ``g`` of the top variables (``g = 1`` where the path leaves by ``x1``),
normalised so that ``g`` is 0 when every variable is 0. Then ``r == g ? x1 : x0``. Subgraphs
with the same ``g`` are isomorphic; a literal ``g`` (the top part is one node) is ignored.

A replacement takes *every* node ``r`` with a given ``g`` (at least two of them), adds a new
variable ``X`` to the order just below the deepest variable of ``g``, replaces each ``r`` by the
node ``X ? x1 : x0`` and adds the BDD of ``g`` as the root that defines ``X``. Unreachable nodes
are dropped and the diagram stays canonical.

Rule (greedy, reproducible)
---------------------------
A *step* replaces one candidate set, or a *family*: all candidate sets whose ``g`` have the
same support (in the adder: a carry given its lower carry = 0 and = 1, e.g. C60/C61, which
only shorten the outputs when both are replaced). Each step is scored by

1. the critical delay in a unit-delay model (:meth:`Diagram.root_delays`: a pass node 1, an
   inverter ``INV_DELAY`` = 1, the buffer of an intermediate variable ``BUF_DELAY`` = 2, on
   data *and* select paths) - must not increase;
2. the series depth (:meth:`Diagram.series_depth`);
3. the profile of all root delays, sorted in decreasing order (lexicographic).

A step is acceptable if ``(delay, depth, profile)`` is lexicographically smaller than before.
Among acceptable steps the one with the smallest ``(delay, depth)`` wins; ties go to the
smaller node count, then the better profile, then fewer new variables, then the lower place
of X in the order, then the smaller member ids. Repeat until no step is acceptable.

Why not series depth alone (the first rule tried): the series depth resets at every buffered
intermediate variable, so it rewards chains of buffered carries (C1, C3 at 4 bits) which are
slower, and it cannot see that the upper half needs two replacements (C60 *and* C61) at once;
it stops after C4 at 8 bits and after C16 at 32 bits. The unit-delay term counts the buffers.

Naming: ``g`` is expanded into a function of the primary inputs and compared with the adder's
carries: the carry into bit k is ``C{k}``; the carry out of bits j..k-1 for a constant carry-in
``v`` into bit j is ``C{k}{v}`` as in the paper (``C30``: C3 when C2 = 0), written ``C{k}_{v}``
when k >= 10 or when ``C{k}{v}`` could be read as a carry of this adder (its number <= n) or
is taken. Anything else is ``X1``, ``X2``, ... The :class:`Signal` of the root keeps k, j, v.

Measured (msb-first; tests/test_replace.py, docs/bdd.md):

* 4 bits: C2 (paper Fig. 4(2)); 30 nodes, series depth 4 (42 nodes, depth 8 before).
* 8 bits: C4, C2, C60/C61, C70/C71 (Fig. 9 style); 65 nodes, depth 4 (132, 16 before).
* 32 bits: C16, C8, C24_0/1, C4, C28_0/1, C12_0/1, C20_0/1, C1, C2_0/1 (C2 given C1),
  C30_0/1, C18_0/1, C60/C61, C26_0/1, C10_0/1; 335 nodes, depth 9, unit delay 14
  (1680 nodes, depth 64, delay 66 before); about 9 s. C4, C8, C16 appear as in Fig. 9; C2
  appears only as the pair C2_0/C2_1 selected by C1.
"""
from __future__ import annotations

import logging
from dataclasses import dataclass

from umpassadder.logic.adder import block_carry, ripple_formulas
from umpassadder.logic.bdd import FALSE, TRUE, Diagram, Edge, Signal

log = logging.getLogger(__name__)

INV_DELAY = 1  # unit delay of an inverter on a complement edge
BUF_DELAY = 2  # unit delay of the buffer that drives an intermediate variable's selects

# a record: (p0, p1, g): exits p0 < p1 and g (0 -> p0, 1 -> p1); single exit: (p0, None, TRUE)
_Rec = tuple[Edge, Edge | None, Edge]


@dataclass
class Group:
    """All nodes whose top part computes the same ``g``: members ``{r: (x0, x1)}``."""

    g: Edge
    members: dict[int, tuple[Edge, Edge]]
    after: str  # deepest variable of g: X goes just below it


@dataclass(frozen=True)
class ReplaceStep:
    """One applied replacement: the new variable, how many subgraphs it replaced, and the result."""

    name: str
    members: int
    delay: int
    depth: int
    nodes: int


def _with_parity(rec: _Rec, c: int) -> _Rec:
    p0, p1, g = rec
    if not c:
        return rec
    if p1 is None:
        return (p0 ^ 1, None, g)
    a, b = p0 ^ 1, p1 ^ 1
    return (a, b, g) if a < b else (b, a, g ^ 1)


def _relative(rec: _Rec, p0: Edge) -> Edge:
    """The record's g expressed against the ordered exit pair whose first exit is p0."""
    if rec[1] is None:
        return FALSE if rec[0] == p0 else TRUE
    return rec[2] if rec[0] == p0 else rec[2] ^ 1


def _zero_value(d: Diagram, e: Edge) -> bool:
    """Value of ``e`` when every variable is 0."""
    while e >> 1:
        e = d.node(e >> 1).lo ^ (e & 1)
    return e == TRUE


def find_groups(d: Diagram) -> list[Group]:
    """All candidate sets (>= 2 isomorphic 2-input/1-output subgraphs) of ``d``."""
    ids = d.reachable()
    pos = {nid: d.pos(d.var_of(nid << 1)) for nid in ids}
    groups: dict[Edge, dict[int, tuple[Edge, Edge]]] = {}
    nvars = len(d.order)
    for cut in range(1, nvars + 1):
        top = [nid for nid in reversed(ids) if pos[nid] < cut]
        rec: dict[int, _Rec | None] = {}

        def child(e: Edge) -> _Rec | None:
            cn = e >> 1
            if cn == 0 or pos[cn] >= cut:
                return (e, None, TRUE)
            r = rec[cn]
            return None if r is None else _with_parity(r, e & 1)

        for nid in top:
            nd = d.node(nid)
            lo, hi = child(nd.lo), child(nd.hi)
            if lo is None or hi is None:
                rec[nid] = None
                continue
            exits = {lo[0], hi[0]} | {x for x in (lo[1], hi[1]) if x is not None}
            if len(exits) > 2:
                rec[nid] = None
                continue
            p0 = min(exits)
            if len(exits) == 1:
                rec[nid] = (p0, None, TRUE)
                continue
            p1 = max(exits)
            g = d.mk(nd.var, _relative(lo, p0), _relative(hi, p0))
            rec[nid] = (p0, p1, g)
            x0, x1 = p0, p1
            if _zero_value(d, g):
                g, x0, x1 = g ^ 1, p1, p0
            if d.node(g >> 1).is_literal:
                continue
            groups.setdefault(g, {})[nid] = (x0, x1)
    out = []
    for g, members in groups.items():
        if len(members) >= 2:
            out.append(Group(g, members, d.support(g)[-1]))
    return out


def parent_map(d: Diagram) -> dict[int, list[int]]:
    """Node id -> ids of the reachable nodes that point at it."""
    var, lo, hi = d.arrays()
    parents: dict[int, list[int]] = {}
    for nid in d.reachable():
        for c in {lo[nid] >> 1, hi[nid] >> 1}:
            parents.setdefault(c, []).append(nid)
    return parents


def _apply(d: Diagram, groups: list[tuple[Group, str]],
           parents: dict[int, list[int]] | None = None) -> dict[str, Edge]:
    """Roots after replacing each group's members by ``X ? x1 : x0`` (node store shared).

    ``groups`` pairs each group with its (already inserted) variable ``X``. Groups of one step
    have the same support or are alone, so no member lies inside another member's top part.
    ``parents`` (from :func:`parent_map`) limits the rebuild to the members' ancestors.
    """
    parents = parent_map(d) if parents is None else parents
    var, lo, hi = d.arrays()
    repl: dict[int, tuple[str, Edge, Edge]] = {}
    for grp, xvar in groups:
        for r, (x0, x1) in grp.members.items():
            repl.setdefault(r, (xvar, x0, x1))
    anc: set[int] = set()
    stack = list(repl)
    while stack:
        nid = stack.pop()
        if nid not in anc:
            anc.add(nid)
            stack.extend(parents.get(nid, ()))
    memo: dict[int, Edge] = {}

    def rebuild(e: Edge) -> Edge:
        nid = e >> 1
        if nid not in anc:
            return e
        hit = memo.get(nid)
        if hit is None:
            if nid in repl:
                xvar, x0, x1 = repl[nid]
                hit = d.mk(xvar, x0, x1)
            else:
                hit = d.mk(var[nid], rebuild(lo[nid]), rebuild(hi[nid]))
            memo[nid] = hit
        return hit ^ (e & 1)

    roots = {name: rebuild(e) for name, e in d.roots.items()}
    for grp, xvar in groups:
        roots[xvar] = grp.g
    return roots


class _Evaluator:
    """Delay and depth of candidate root sets over one shared node store, reusing the values of
    the unchanged nodes (node ids below ``n_old`` that use no changed intermediate variable)."""

    def __init__(self, d: Diagram, inv: int = INV_DELAY, buf: int = BUF_DELAY) -> None:
        self.d = d
        self.var, self.lo, self.hi = d.arrays()
        self.inv, self.buf = inv, buf
        self.bit: dict[str, int] = {}
        self.mask_memo: dict[int, int] = {0: 0}
        self.depth_memo: dict[int, int] = {}
        self.base_roots = dict(d.roots)
        self.n_old = len(self.var)
        self.base_node: dict[int, int] = {}
        self.base_var: dict[str, int] = {}
        self.base = self._delays(self.base_roots, self.base_node, self.base_var, None)

    def _bit(self, v: str) -> int:
        b = self.bit.get(v)
        if b is None:
            b = 1 << len(self.bit)
            self.bit[v] = b
        return b

    def mask(self, nid: int) -> int:
        """Intermediate variables (as bits) used in the subgraph of ``nid``."""
        m = self.mask_memo.get(nid)
        if m is None:
            v = self.var[nid]
            m = (self._bit(v) if v in self.base_roots or v.startswith("~X") else 0)
            m |= self.mask(self.lo[nid] >> 1) | self.mask(self.hi[nid] >> 1)
            self.mask_memo[nid] = m
        return m

    def _delays(self, roots: dict[str, Edge], node_t: dict[int, int], var_t: dict[str, int],
                dirty: int | None) -> dict[str, int]:
        var, lo, hi, inv, buf = self.var, self.lo, self.hi, self.inv, self.buf

        def sel(v: str) -> int:
            hit = var_t.get(v)
            if hit is None:
                if v not in roots:
                    hit = 0
                elif dirty is not None and v in self.base_var and not dirty & self._bit(v):
                    hit = self.base_var[v]
                else:
                    hit = edge(roots[v]) + buf
                var_t[v] = hit
            return hit

        def edge(e: Edge) -> int:
            nid = e >> 1
            if nid == 0:
                return 0
            if lo[nid] == FALSE and hi[nid] == TRUE:
                t = sel(var[nid])
            else:
                t = node_t.get(nid, -1)
                if t < 0:
                    if (dirty is not None and nid in self.base_node
                            and not self.mask(nid) & dirty):
                        t = self.base_node[nid]
                    else:
                        t = 1 + max(edge(lo[nid]), edge(hi[nid]), sel(var[nid]))
                    node_t[nid] = t
            return t + (inv if e & 1 else 0)

        return {name: edge(e) for name, e in roots.items()}

    def delays(self, roots: dict[str, Edge]) -> dict[str, int]:
        """Unit-delay arrival of each root (same model as :meth:`Diagram.root_delays`)."""
        dirty = 0
        for v in sorted((v for v in roots if v in self.d.order), key=self.d.pos):
            e = roots[v]
            if self.base_roots.get(v) != e or self.mask(e >> 1) & dirty:
                dirty |= self._bit(v)
        return self._delays(roots, {}, {}, dirty)

    def depth(self, roots: dict[str, Edge]) -> int:
        return max(self.d.root_depths(roots, self.depth_memo).values())


def candidates(groups: list[Group], d: Diagram) -> list[list[int]]:
    """Candidate steps (indices into ``groups``): every group alone, and every *family*: all
    groups whose ``g`` has the same support (e.g. a carry given its lower carry = 0 and = 1)."""
    out: list[list[int]] = [[i] for i in range(len(groups))]
    fam: dict[tuple[str, ...], list[int]] = {}
    for i, grp in enumerate(groups):
        fam.setdefault(tuple(d.support(grp.g)), []).append(i)
    out += [idx for idx in fam.values() if len(idx) >= 2]
    return out


def _name(d: Diagram, g: Edge, counter: int, extra: set[str]) -> Signal:
    """Name ``g`` after the adder carry it equals (see module docstring)."""
    f = d.expand(g)
    sup = d.support(f)
    bits = sorted({int(v[1:]) for v in sup if v[0] in "AB"})
    n = d.n
    taken = set(d.roots) | set(d.order) | extra
    if bits:
        j, k = bits[0], bits[-1] + 1
        a = [d.var_edge(f"A{i}") for i in range(n)]
        b = [d.var_edge(f"B{i}") for i in range(n)]
        if "C0" in sup:
            ref = ripple_formulas(a[:k], b[:k], d.var_edge("C0"), d.xor, d.and_, d.or_)[1][-1]
            if ref == f and f"C{k}" not in taken:
                return Signal(f"C{k}", "carry", k=k)
        else:
            for cin in (0, 1):
                c = TRUE if cin else FALSE
                if block_carry(a, b, c, j, k, d.xor, d.and_, d.or_) == f:
                    name = f"C{k}{cin}"
                    if k >= 10 or int(f"{k}{cin}") <= n or name in taken:
                        name = f"C{k}_{cin}"
                    if name not in taken:
                        return Signal(name, "cond", k=k, j=j, cin=cin)
    while f"X{counter}" in taken:
        counter += 1
    return Signal(f"X{counter}", "other")


def _level(delays: dict[str, int], depth: int) -> tuple:
    """What a step must improve: (critical delay, series depth, delay profile)."""
    prof = tuple(sorted(delays.values(), reverse=True))
    return (prof[0] if prof else 0, depth, prof)


def replace_isomorphic_steps(diagram: Diagram, max_steps: int | None = None
                             ) -> tuple[Diagram, list[ReplaceStep]]:
    """Apply the greedy rule of the module docstring; return the result and the steps taken."""
    cur = diagram.compact()
    steps: list[ReplaceStep] = []
    while max_steps is None or len(steps) < max_steps:
        groups = find_groups(cur)
        for i, grp in enumerate(groups):
            cur.insert_var(f"~X{i}", cur.pos(grp.after) + 1)
        ev = _Evaluator(cur)
        parents = parent_map(cur)
        level0 = _level(ev.base, ev.depth(cur.roots))
        scored: list[tuple[tuple, list[int], dict[str, Edge]]] = []
        for idx in candidates(groups, cur):
            roots = _apply(cur, [(groups[i], f"~X{i}") for i in idx], parents)
            delays = ev.delays(roots)
            if max(delays.values()) > level0[0]:
                continue
            level = _level(delays, ev.depth(roots))
            if level < level0:
                scored.append((level, idx, roots))
        temps = [v for v in cur.order if v.startswith("~X")]
        if not scored:
            cur = cur.compact(drop=temps)
            break
        top = min(s[0][:2] for s in scored)

        def tiebreak(item: tuple[tuple, list[int], dict[str, Edge]]) -> tuple:
            level, idx, roots = item
            return (len(cur.reachable(roots.values())), level[2], len(idx),
                    [-cur.pos(f"~X{i}") for i in idx], [sorted(groups[i].members) for i in idx])

        level, idx, roots = min((s for s in scored if s[0][:2] == top), key=tiebreak)
        cur.roots = roots
        rename: dict[str, str] = {}
        for i in idx:
            x = f"~X{i}"
            sig = _name(cur, groups[i].g, len(steps) + 1, set(rename.values()))
            rename[x] = sig.name
            cur.signals[x] = sig
        cur = cur.compact(rename=rename, drop=[v for v in temps if v not in rename])
        cur.title = diagram.title + ", isomorphic subgraphs replaced"
        step = ReplaceStep("/".join(sorted(rename.values())),
                           sum(len(groups[i].members) for i in idx),
                           level[0], level[1], cur.node_count())
        steps.append(step)
        log.debug("replaced %d subgraphs by %s: delay %d, depth %d, %d nodes",
                 step.members, step.name, step.delay, step.depth, step.nodes)
    return cur, steps


def replace_isomorphic(diagram: Diagram, max_steps: int | None = None) -> Diagram:
    """Partial-diagram replacement by the greedy rule of the module docstring."""
    return replace_isomorphic_steps(diagram, max_steps)[0]
