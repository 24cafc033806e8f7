"""Diffusion sharing in the CP-SAT placement: which neighbours may share an edge contact.

In one row, every cell with a shareable edge (slices/edges.py) gets an orientation
(``flip:<inst>``, mirrored or not; fixed unmirrored for a cell with in-cell met1 bars,
which the router reads unmirrored), and cell j may overlap cell i on its left by two
columns when i's right edge and j's left edge, as placed, agree for the nets the
instances connect there (their contacts then coincide).  A cell is a core interval
(all but its outer columns) plus one interval per outer column, present unless merged
on that side.  The model decides the order, the orientation and which pairs share;
its objective rewards every shared contact (cpsat.MERGE_BONUS_SIGNAL for a contact on a
signal net, MERGE_BONUS_SUPPLY for one on the supplies).

Fingers: the orientation is the one variant every bar-free cell offers (it decides which
net stands on which edge).  No cell is drawn in a second finger count: the cells that
share (inverters, NMOS nodes) have a shareable contact on both edges already, and a
two-finger variant is wider by more than the two shared columns a different edge net
could win (umpa_inv_x1 as [VGND A Y A VGND] or [Y A VGND A Y]: 6 columns against 4;
umpa_n1sb with its output on both edges, [Y SB D0 SB Y S D1 S Y]: 10 against 6), so the
model would never choose one; each would also be a library cell of its own, with every
check and view.
"""
from __future__ import annotations

from ortools.sat.python import cp_model

from umpassadder.slices.edges import SUPPLIES, compatible
from umpassadder.slices.netlist import Instance
from umpassadder.slices.problem import Problem


def pairs(pb: Problem, insts: list[Instance]) -> list[tuple[Instance, Instance, int, int]]:
    """Every (i, j, flip_i, flip_j) in one row whose facing edges agree: j may stand on
    i's right sharing i's right edge contact."""
    out = []
    for i in insts:
        ai = pb.cells[i.cell]
        for j in insts:
            if i is j:
                continue
            aj = pb.cells[j.cell]
            for a in ((0, 1) if ai.flippable else (0,)):
                ei = ai.edge("right", bool(a))
                if ei is None:
                    continue
                for b in ((0, 1) if aj.flippable else (0,)):
                    ej = aj.edge("left", bool(b))
                    if ej is not None and compatible(ei, i.conn, ej, j.conn):
                        out.append((i, j, a, b))
    return out


def merge_model(m: cp_model.CpModel, pb: Problem, insts: list[Instance], xs: dict,
                merges: dict) -> list:
    """The intervals of the mergeable cells of one row (module docstring); ``merges``
    collects the merge literals, ``xs`` gains ``flip:<inst>``."""
    flips: dict[str, cp_model.IntVar] = {}
    for i in insts:
        if pb.cells[i.cell].flippable:
            flips[i.name] = xs[f"flip:{i.name}"] = m.NewBoolVar(f"flip:{i.name}")
    left_m: dict[str, list] = {i.name: [] for i in insts}
    right_m: dict[str, list] = {i.name: [] for i in insts}
    for i, j, a, b in pairs(pb, insts):
        wi = pb.cells[i.cell].ncols
        lit = m.NewBoolVar(f"merge_{i.name}_{j.name}_{a}{b}")
        for inst, f in ((i, a), (j, b)):
            if inst.name in flips:            # a cell that cannot flip stays unmirrored
                m.Add(flips[inst.name] == f).OnlyEnforceIf(lit)
        m.Add(xs[j.name] == xs[i.name] + wi - 2).OnlyEnforceIf(lit)
        right_m[i.name].append(lit)
        left_m[j.name].append(lit)
        merges[(i.name, j.name, a, b)] = lit
    ivs = []
    for i in insts:
        w = pb.cells[i.cell].ncols
        x = xs[i.name]
        ivs.append(m.NewFixedSizeIntervalVar(x + 1, w - 2, f"core_{i.name}"))
        for side, lits, off in (("l", left_m[i.name], 0), ("r", right_m[i.name], w - 1)):
            present = m.NewBoolVar("")
            if lits:
                m.Add(sum(lits) + present == 1)
            else:
                m.Add(present == 1)
            ivs.append(m.NewOptionalFixedSizeIntervalVar(x + off, 1, present, f"{side}_{i.name}"))
    return ivs


def supply_only(pb: Problem, key: tuple[str, str, int, int]) -> bool:
    """Whether the contact a merge key (left inst, right inst, flips) shares carries only
    VGND / VPWR."""
    inst = next(i for row in pb.rows for i in row if i.name == key[0])
    edge = pb.cells[inst.cell].edge("right", bool(key[2]))
    return edge is not None and all(net in SUPPLIES for _band, net, _g in edge.bands)


def bound(pb: Problem) -> int:
    """An upper bound on the shared contacts of the widest row (the search for the
    width starts below the cells' sum by two columns per merge): a maximum matching of
    left cells to right cells over the agreeing pairs (each cell shares at most one
    contact on each side)."""
    if not pb.rows:
        return 0
    widest = max(pb.rows, key=lambda insts: sum(pb.cells[i.cell].ncols for i in insts))
    cand = [i for i in widest if pb.cells[i.cell].mergeable]
    adj: dict[str, set[str]] = {}
    for i, j, _a, _b in pairs(pb, cand):
        adj.setdefault(i.name, set()).add(j.name)
    match: dict[str, str] = {}

    def augment(u: str, seen: set[str]) -> bool:
        for v in sorted(adj.get(u, ())):
            if v in seen:
                continue
            seen.add(v)
            if v not in match or augment(match[v], seen):
                match[v] = u
                return True
        return False
    return sum(augment(u, set()) for u in sorted(adj))


def merged_pairs(pb: Problem, pos: dict[str, int]) -> list[tuple[str, str]]:
    """The pairs (left inst, right inst) of a placement that share a contact (cells that
    overlap by two columns in one row)."""
    out = []
    for insts in pb.rows:
        for i in insts:
            for j in insts:
                if i is not j and pos[j.name] == pos[i.name] + pb.cells[i.cell].ncols - 2:
                    out.append((i.name, j.name))
    return out
