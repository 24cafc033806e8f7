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

Search (exact, only faster than scoring every step by building it): the delays and depth of a
step are computed from the members' ancestors without building the new nodes
(:meth:`_Evaluator.evaluate`: the rebuild maps each ancestor to one new node and changes only
complement edges). Steps are taken in order of a lower bound of ``(delay, depth)`` (the roots
they leave unchanged) and the search stops at the first bound above the best acceptable
``(delay, depth)`` found; only the steps that tie for the best are built for the tie-break.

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
  (1680 nodes, depth 64, delay 66 before); about 1 s. C4, C8, C16 appear as in Fig. 9; C2
  appears only as the pair C2_0/C2_1 selected by C1.
"""
from __future__ import annotations

import logging
from bisect import bisect_left
from dataclasses import dataclass
from typing import Iterable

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
    lo = d.arrays()[1]
    while e >> 1:
        e = lo[e >> 1] ^ (e & 1)
    return e == TRUE


def _support_masks(d: Diagram, edges: Iterable[Edge]) -> list[int]:
    """Support of each edge as a bit set of variable positions (bit ``p``: ``d.order[p]``)."""
    var, lo, hi = d.arrays()
    pos = d.pos
    memo: dict[int, int] = {0: 0}

    def mask(nid: int) -> int:
        m = memo.get(nid)
        if m is None:
            m = memo[nid] = (1 << pos(var[nid])) | mask(lo[nid] >> 1) | mask(hi[nid] >> 1)
        return m

    return [mask(e >> 1) for e in edges]


def find_groups(d: Diagram) -> list[Group]:
    """All candidate sets (>= 2 isomorphic 2-input/1-output subgraphs) of ``d``."""
    ids = d.reachable()
    var, lo, hi = d.arrays()
    nvars = len(d.order)
    # position of each node's variable, indexed by node id; the terminal lies below every cut
    pos = [nvars] * len(var)
    for nid in ids:
        pos[nid] = d.pos(var[nid])
    # levels[nid]: positions of the nodes below nid (itself included). Moving the cut from
    # c - 1 to c changes the top part of nid only if nid reaches a node at position c - 1.
    levels = [0] * len(var)
    for nid in reversed(ids):
        levels[nid] = (1 << pos[nid]) | levels[lo[nid] >> 1] | levels[hi[nid] >> 1]
    ids_pos = [pos[nid] for nid in ids]  # ascending: reachable() is top-down
    groups: dict[Edge, dict[int, tuple[Edge, Edge]]] = {}
    # records of the latest cut that changed them; children are done before parents
    rec: list[_Rec | None] = [None] * len(var)
    mk_memo: dict[tuple[str, Edge, Edge], Edge] = {}
    zero_memo: dict[Edge, bool] = {}
    for cut in range(1, nvars + 1):
        for k in range(bisect_left(ids_pos, cut) - 1, -1, -1):
            nid = ids[k]
            if not levels[nid] >> (cut - 1) & 1:
                continue  # same top part, record and group entry as at the previous cut
            lo_e, hi_e = lo[nid], hi[nid]
            if pos[lo_e >> 1] >= cut:
                rlo: _Rec | None = (lo_e, None, TRUE)
            else:
                rlo = rec[lo_e >> 1]
                if rlo is not None and lo_e & 1:
                    rlo = _with_parity(rlo, 1)
            if pos[hi_e >> 1] >= cut:
                rhi: _Rec | None = (hi_e, None, TRUE)
            else:
                rhi = rec[hi_e >> 1]  # a hi edge is never complemented
            if rlo is None or rhi is None:
                rec[nid] = None
                continue
            exits = {rlo[0], rhi[0]}
            if rlo[1] is not None:
                exits.add(rlo[1])
            if rhi[1] is not None:
                exits.add(rhi[1])
            if len(exits) > 2:
                rec[nid] = None
                continue
            p0 = min(exits)
            if len(exits) == 1:
                rec[nid] = (p0, None, TRUE)
                continue
            p1 = max(exits)
            key = (var[nid], _relative(rlo, p0), _relative(rhi, p0))
            g = mk_memo.get(key)
            if g is None:
                g = mk_memo[key] = d.mk(*key)
            rec[nid] = (p0, p1, g)
            x0, x1 = p0, p1
            z = zero_memo.get(g)
            if z is None:
                z = zero_memo[g] = _zero_value(d, g)
            if z:
                g, x0, x1 = g ^ 1, p1, p0
            gn = g >> 1
            if lo[gn] == FALSE and hi[gn] == TRUE:
                continue
            groups.setdefault(g, {})[nid] = (x0, x1)
    found = [(g, members) for g, members in groups.items() if len(members) >= 2]
    sup = _support_masks(d, [g for g, _ in found])
    return [Group(g, members, d.order[m.bit_length() - 1]) for (g, members), m in zip(found, sup)]


def parent_map(d: Diagram) -> dict[int, list[int]]:
    """Node id -> ids of the reachable nodes that point at it."""
    var, lo, hi = d.arrays()
    parents: dict[int, list[int]] = {}
    for nid in d.reachable():
        for c in {lo[nid] >> 1, hi[nid] >> 1}:
            parents.setdefault(c, []).append(nid)
    return parents


def _count_nodes(d: Diagram, edges: Iterable[Edge]) -> int:
    """``len(d.reachable(edges))`` without sorting."""
    var, lo, hi = d.arrays()
    seen = {0}
    stack = [e >> 1 for e in edges]
    while stack:
        nid = stack.pop()
        if nid not in seen:
            seen.add(nid)
            stack.append(lo[nid] >> 1)
            stack.append(hi[nid] >> 1)
    return len(seen) - 1


def ancestor_masks(d: Diagram) -> list[int]:
    """Per node id: the reachable nodes at or above it (itself and its ancestors), as a bit set
    of node ids (bit ``i``: node ``i``); 0 for unreachable nodes."""
    var, lo, hi = d.arrays()
    amask = [0] * len(var)
    for nid in d.reachable():  # top-down: every parent comes before its children
        m = amask[nid] | (1 << nid)
        amask[nid] = m
        amask[lo[nid] >> 1] |= m
        amask[hi[nid] >> 1] |= m
    return amask


def _apply(d: Diagram, groups: list[tuple[Group, str]],
           parents: dict[int, list[int]] | None = None, anc: int | None = None,
           mk_memo: dict[tuple[str, Edge, Edge], Edge] | None = None) -> dict[str, Edge]:
    """Roots after replacing each group's members by ``X ? x1 : x0`` (node store shared).

    ``groups`` pairs each group with its (already inserted) variable ``X``. Groups of one step
    have the same support or are alone, so no member lies inside another member's top part.
    Only the members' ancestors are rebuilt: ``anc`` gives them as a bit set of node ids (see
    :func:`ancestor_masks`), else they are found with ``parents`` (from :func:`parent_map`).
    ``mk_memo`` caches :meth:`Diagram.mk` and may be shared between calls on the same store.
    """
    var, lo, hi = d.arrays()
    repl: dict[int, tuple[str, Edge, Edge]] = {}
    for grp, xvar in groups:
        for r, (x0, x1) in grp.members.items():
            repl.setdefault(r, (xvar, x0, x1))
    if anc is None:
        parents = parent_map(d) if parents is None else parents
        anc = 0
        stack = list(repl)
        while stack:
            nid = stack.pop()
            if not anc >> nid & 1:
                anc |= 1 << nid
                stack.extend(parents.get(nid, ()))
    memo: dict[int, Edge] = {}
    mkm: dict[tuple[str, Edge, Edge], Edge] = {} if mk_memo is None else mk_memo
    mk = d.mk

    def rebuild(e: Edge) -> Edge:
        nid = e >> 1
        if not anc >> nid & 1:
            return e
        hit = memo.get(nid)
        if hit is None:
            key = repl.get(nid)
            if key is None:
                key = (var[nid], rebuild(lo[nid]), rebuild(hi[nid]))
            hit = mkm.get(key)
            if hit is None:
                hit = mkm[key] = mk(*key)
            memo[nid] = hit
        return hit ^ (e & 1)

    roots = {name: rebuild(e) for name, e in d.roots.items()}
    for grp, xvar in groups:
        roots[xvar] = grp.g
    return roots


class _Evaluator:
    """Delay and depth of candidate steps over one shared node store, reusing the values of
    the unchanged nodes (nodes of the base roots that use no changed intermediate variable).

    :meth:`evaluate` scores a step without building it; :meth:`delays` and :meth:`depth` score
    built roots (the reference :meth:`evaluate` agrees with)."""

    def __init__(self, d: Diagram, inv: int = INV_DELAY, buf: int = BUF_DELAY) -> None:
        self.d = d
        self.var, self.lo, self.hi = d.arrays()
        self.inv, self.buf = inv, buf
        self.bit: dict[str, int] = {}
        self.mask_memo: dict[int, int] = {0: 0}
        self.depth_memo: dict[int, int] = {}
        self.base_roots = dict(d.roots)
        self.in_order = set(d.order)  # the order is fixed while the evaluator is in use
        self.base_node: dict[int, int] = {}
        self.base_var: dict[str, int] = {}
        self.base = self._delays(self.base_roots, self.base_node, self.base_var, None)
        self.base_depths = d.root_depths(self.base_roots, self.depth_memo)
        # intermediate variables of the base, top-down (a root uses only variables above it)
        self.ivars = sorted((v for v in self.base_roots if v in self.in_order), key=d.pos)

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
        base_node, base_var, mask_memo = self.base_node, self.base_var, self.mask_memo
        mask, bit = self.mask, self._bit

        def sel(v: str) -> int:
            hit = var_t.get(v)
            if hit is None:
                if v not in roots:
                    hit = 0
                elif dirty is not None and v in base_var and not dirty & bit(v):
                    hit = base_var[v]
                else:
                    hit = edge(roots[v]) + buf
                var_t[v] = hit
            return hit

        def edge(e: Edge) -> int:
            nid = e >> 1
            if nid == 0:
                return 0
            t = node_t.get(nid, -1)
            if t < 0:
                if lo[nid] == FALSE and hi[nid] == TRUE:
                    t = sel(var[nid])
                else:
                    if dirty is not None:
                        t = base_node.get(nid, -1)
                        if t >= 0:
                            m = mask_memo.get(nid)
                            if (mask(nid) if m is None else m) & dirty:
                                t = -1
                    if t < 0:
                        t = 1 + max(edge(lo[nid]), edge(hi[nid]), sel(var[nid]))
                    node_t[nid] = t
            return t + (inv if e & 1 else 0)

        return {name: edge(e) for name, e in roots.items()}

    def delays(self, roots: dict[str, Edge]) -> dict[str, int]:
        """Unit-delay arrival of each root (same model as :meth:`Diagram.root_delays`)."""
        dirty = 0
        pos = self.d.pos
        base_roots, mask_memo, in_order = self.base_roots, self.mask_memo, self.in_order
        for v in sorted((v for v in roots if v in in_order), key=pos):
            e = roots[v]
            if base_roots.get(v) != e:
                dirty |= self._bit(v)
            else:
                m = mask_memo.get(e >> 1)
                if (self.mask(e >> 1) if m is None else m) & dirty:
                    dirty |= self._bit(v)
        return self._delays(roots, {}, {}, dirty)

    def _dirty(self, anc: int) -> int:
        """Intermediate variables (bits) whose root changes when the nodes ``anc`` are rebuilt:
        a rebuilt node is always new (it depends on a new variable X), so a root changes iff
        its node is in ``anc`` or it uses a changed variable."""
        mask, base_roots = self.mask, self.base_roots
        dirty = 0
        for v in self.ivars:
            nid = base_roots[v] >> 1
            if anc >> nid & 1 or mask(nid) & dirty:
                dirty |= self._bit(v)
        return dirty

    def evaluate(self, groups: list[tuple[Group, str]], anc: int) -> tuple[dict[str, int], int]:
        """Root delays and series depth after :func:`_apply` (same groups, same ``anc``),
        computed without building the new nodes.

        The rebuild maps every node ``p`` of ``anc`` to a new node with the same variable
        (a member to ``X ? x1 : x0``): it never merges two nodes or a node's two children,
        since substituting ``g`` for ``X`` gives back the old, distinct functions. Only the
        complement normalisation of :meth:`Diagram.mk` changes edges: the new node of ``p``
        is reached through a complement iff its rebuilt then-edge is one. So the new nodes
        are known from ``anc`` alone, and delay and depth follow the models of
        :meth:`_delays` and :meth:`depth` on them.
        """
        var, lo, hi, inv, buf = self.var, self.lo, self.hi, self.inv, self.buf
        base_roots, base_var, base_node = self.base_roots, self.base_var, self.base_node
        mask_memo, mask, bit = self.mask_memo, self.mask, self._bit
        repl: dict[int, tuple[str, Edge, Edge]] = {}
        xroots: dict[str, Edge] = {}
        for grp, xvar in groups:
            xroots[xvar] = grp.g
            for r, (x0, x1) in grp.members.items():
                repl.setdefault(r, (xvar, x0, x1))
        dirty = self._dirty(anc)
        var_t: dict[str, int] = {}
        old_t: dict[int, int] = {}
        new: dict[int, tuple[int, int, int]] = {}  # p -> (delay, depth, complement) of new node

        def sel(v: str) -> int:
            hit = var_t.get(v)
            if hit is None:
                if v in xroots:
                    hit = old(xroots[v]) + buf
                elif v not in base_roots:
                    hit = 0
                elif v in base_var and not dirty & bit(v):
                    hit = base_var[v]
                else:
                    e = base_roots[v]
                    hit = (rebuilt(e) if anc >> (e >> 1) & 1 else old(e)) + buf
                var_t[v] = hit
            return hit

        def old(e: Edge) -> int:
            """Delay of an edge to an existing node."""
            nid = e >> 1
            t = old_t.get(nid, -1)
            if t < 0:
                if nid == 0:
                    return 0
                if lo[nid] == FALSE and hi[nid] == TRUE:
                    t = sel(var[nid])
                else:
                    t = base_node.get(nid, -1)
                    if t >= 0:
                        m = mask_memo.get(nid)
                        if (mask(nid) if m is None else m) & dirty:
                            t = -1
                    if t < 0:
                        t = 1 + max(old(lo[nid]), old(hi[nid]), sel(var[nid]))
                old_t[nid] = t
            return t + (inv if e & 1 else 0)

        old_depth = self._input_depth   # series depth an existing edge brings

        def node(p: int) -> tuple[int, int, int]:
            """(delay, depth, complement) of the new node of ``p`` (depth 0: a literal)."""
            hit = new.get(p)
            if hit is None:
                rp = repl.get(p)
                if rp is not None:
                    xvar, x0, x1 = rp
                    c = x1 & 1
                    a, b = x0 ^ c, x1 ^ c
                    if a == FALSE and b == TRUE:
                        hit = (sel(xvar), 0, c)
                    else:
                        hit = (1 + max(old(a), old(b), sel(xvar)),
                               1 + max(old_depth(a), old_depth(b)), c)
                else:
                    # children as (delay, depth input, complement) after the rebuild
                    he = hi[p]
                    hn = he >> 1
                    if anc >> hn & 1:
                        ht, hd, c = new.get(hn) or node(hn)
                    else:
                        ht, hd, c = old(he), old_depth(he), 0
                    # the new node's then-edge is the rebuilt one without its complement c
                    le = lo[p]
                    ln = le >> 1
                    if anc >> ln & 1:
                        lt, ld, lc = new.get(ln) or node(ln)
                        if lc ^ (le & 1) ^ c:
                            lt, ld = lt + inv, 0
                    else:
                        le ^= c
                        lt, ld = old(le), old_depth(le)
                    hit = (1 + max(lt, ht, sel(var[p])), 1 + max(ld, hd), c)
                new[p] = hit
            return hit

        def rebuilt(e: Edge) -> int:
            t, _, c = node(e >> 1)
            return t + (inv if c ^ (e & 1) else 0)

        delays: dict[str, int] = {}
        depth = 0
        base, base_depths = self.base, self.base_depths
        for name, e in base_roots.items():
            nid = e >> 1
            if anc >> nid & 1:
                delays[name] = rebuilt(e)
                dp = node(nid)[1]
            else:
                delays[name] = old(e) if dirty and mask(nid) & dirty else base[name]
                dp = base_depths[name]
            if dp > depth:
                depth = dp
        for xvar, g in xroots.items():
            delays[xvar] = old(g)
            depth = max(depth, old_depth(g & ~1))
        return delays, depth

    def bound(self, anc: int) -> tuple[int, int]:
        """Lower bound of (critical delay, series depth) after rebuilding the nodes ``anc``
        (bit set of node ids): a root outside ``anc`` keeps its edge and depth, and its delay
        if it uses no intermediate variable whose root changes."""
        mask = self.mask
        dirty = self._dirty(anc)
        delay = depth = 0
        base, base_depths = self.base, self.base_depths
        for name, e in self.base_roots.items():
            nid = e >> 1
            if not anc >> nid & 1:
                if base_depths[name] > depth:
                    depth = base_depths[name]
                if base[name] > delay and not mask(nid) & dirty:
                    delay = base[name]
        return delay, depth

    def _input_depth(self, e: Edge) -> int:
        """Series depth that the data input ``e`` brings to a pass node (memoised)."""
        nid = e >> 1
        if e & 1 or nid == 0 or (self.lo[nid] == FALSE and self.hi[nid] == TRUE):
            return 0
        hit = self.depth_memo.get(nid)
        if hit is None:
            hit = self.depth_memo[nid] = 1 + max(self._input_depth(self.lo[nid]),
                                                 self._input_depth(self.hi[nid]))
        return hit

    def depth(self, roots: dict[str, Edge]) -> int:
        """Series depth of ``roots`` (same model as :meth:`Diagram.root_depths`)."""
        # a root's own complement does not restore before it: depth of its node
        return max(self._input_depth(e & ~1) for e in roots.values())


def candidates(groups: list[Group], d: Diagram) -> list[list[int]]:
    """Candidate steps (indices into ``groups``): every group alone, and every *family*: all
    groups whose ``g`` has the same support (e.g. a carry given its lower carry = 0 and = 1)."""
    out: list[list[int]] = [[i] for i in range(len(groups))]
    fam: dict[int, list[int]] = {}
    for i, m in enumerate(_support_masks(d, [grp.g for grp in groups])):
        fam.setdefault(m, []).append(i)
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


def replace_isomorphic_steps(diagram: Diagram, max_steps: int | None = None,
                             keep_root: str | None = None
                             ) -> tuple[Diagram, list[ReplaceStep]]:
    """Apply the greedy rule of the module docstring; return the result and the steps taken.

    ``keep_root``: a variable that no replacement may take into a new variable (a group
    whose ``g`` depends on it is no candidate), so it stays the select nearest the
    outputs: the conditional-sum block (``keep_root="C0"``: every inner carry becomes a
    pair such as C20 / C21, given the carry-in, and the carry-in selects last)."""
    cur = diagram.compact()
    steps: list[ReplaceStep] = []
    if keep_root is not None and keep_root not in cur.order:
        raise ValueError(f"keep_root {keep_root!r} is not a variable of the diagram")
    while max_steps is None or len(steps) < max_steps:
        groups = find_groups(cur)
        if keep_root is not None:
            bit = 1 << cur.pos(keep_root)
            groups = [grp for grp, m in zip(groups, _support_masks(cur, [g.g for g in groups]))
                      if not m & bit]
        for i, grp in enumerate(groups):
            cur.insert_var(f"~X{i}", cur.pos(grp.after) + 1)
        ev = _Evaluator(cur)
        level0 = _level(ev.base, ev.depth(cur.roots))
        amask = ancestor_masks(cur)
        group_anc = []
        for grp in groups:
            m = 0
            for r in grp.members:
                m |= amask[r]
            group_anc.append(m)
        # Branch and bound: a candidate's (delay, depth) is at least its bound (the roots it
        # leaves unchanged), so once an acceptable candidate reaches ``best`` every candidate
        # whose bound exceeds ``best`` can neither be acceptable nor win and is not evaluated.
        # The winner does not depend on the order (the tie-break keys are all distinct).
        todo = []
        for idx in candidates(groups, cur):
            anc = 0
            for i in idx:
                anc |= group_anc[i]
            todo.append((ev.bound(anc), idx, anc))
        todo.sort(key=lambda t: t[0])
        best = level0[:2]
        scored: list[tuple[tuple, list[int], int]] = []
        built = 0
        for bound, idx, anc in todo:
            if bound > best:
                break
            built += 1
            delays, depth = ev.evaluate([(groups[i], f"~X{i}") for i in idx], anc)
            if max(delays.values()) > level0[0]:
                continue
            level = _level(delays, depth)
            if level < level0:
                scored.append((level, idx, anc))
                best = min(best, level[:2])
        log.debug("%d groups, %d candidates, %d evaluated, %d acceptable", len(groups),
                  len(todo), built, len(scored))
        temps = [v for v in cur.order if v.startswith("~X")]
        if not scored:
            cur = cur.compact(drop=temps)
            break
        top = min(s[0][:2] for s in scored)
        mk_memo: dict[tuple[str, Edge, Edge], Edge] = {}
        finalists = [(level, idx, _apply(cur, [(groups[i], f"~X{i}") for i in idx], anc=anc,
                                         mk_memo=mk_memo))
                     for level, idx, anc in scored if level[:2] == top]

        def tiebreak(item: tuple[tuple, list[int], dict[str, Edge]]) -> tuple:
            level, idx, roots = item
            return (_count_nodes(cur, roots.values()), level[2], len(idx),
                    [-cur.pos(f"~X{i}") for i in idx], [sorted(groups[i].members) for i in idx])

        level, idx, roots = min(finalists, key=tiebreak)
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


def replace_isomorphic(diagram: Diagram, max_steps: int | None = None,
                       keep_root: str | None = None) -> Diagram:
    """Partial-diagram replacement by the greedy rule of the module docstring
    (``keep_root``: see :func:`replace_isomorphic_steps`)."""
    return replace_isomorphic_steps(diagram, max_steps, keep_root)[0]
