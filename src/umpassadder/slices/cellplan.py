"""Which cell draws each pass node, and where one select inverter is shared.

Per select variable and row (a BDD level in one bit row), across both styles, either
every node carries its own select inverter inside its cell (``n1``, ``pair`` = N2,
``n1b`` / ``c1b`` with the node's output inverter, ``c1``), or one ``umpa_inv_x1`` of
that variable in that row drives the select complement of every node of the level, and
each node takes the cell whose SB is a pin (``n1sb``, ``pairsb`` = N2SB, ``n1bsb`` with
the output inverter, ``c1sb``; a TG node with an output inverter of its own is a C1SB
beside that inverter: a C1B with SB as a pin would be exactly as wide, 11 columns, as
the two cells, since the node and the inverter share no diffusion).

The inverter-inside cells are taken only where they are narrower or faster:
* narrower: the group's total width with every inverter inside is below the width with
  the shared inverter (which counts only if the row has no inverter of that variable
  already); a tie goes to the shared inverter, as the dense-rows issue asks;
* faster: TG nodes on a late carry (C0 or an intermediate carry) keep their inverter
  inside: their select pair must both arrive before the gate conducts, and one x1
  inverter would drive every node's SB and the wire between them.  Measured
  (``umpassadder sim``, tt, all 512 vectors, RC; module docstring of slices/mapping.py).
  Other nodes of that variable in that row (NMOS nodes in the nmos style) share.
The reason goes into ``NodeChoice.cell_reason``: the two widths, the cells, and the name
of the shared inverter's output net.

Measured on csa4_hybrid (``umpassadder sim``, tt, all 512 vectors, RC), against the rule:
* its two TG nodes on B0 / B2 with their inverter inside (C1, C1B) rather than sharing
  the row's B inverter: 2870 ps worst delay (C0->C4 2008 ps), 5.129 pJ, 738.9 um^2,
  against 2778 ps (1850 ps), 5.155 pJ, 716.1 um^2 shared: sharing is narrower and faster;
* N1BSB against N1SB beside umpa_rinv_x1 for the four B2 nodes with an output inverter
  of their own: 2778 against 2685 ps, 5.155 against 5.351 pJ, both 716.1 um^2 (the row
  saved columns, another row sets the width): the same energy-delay product (14.3 pJ ns);
  the mapper keeps the narrower cell.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Protocol

INV = "umpa_inv_x1"

# node kind -> (cell with the inverter inside, cells with SB as a pin)
CELLS_INSIDE = {"nmos": "umpa_n1", "tg": "umpa_c1"}
CELLS_SB = {"nmos": "umpa_n1sb", "tg": "umpa_c1sb"}
OWN_INSIDE = {"nmos": "umpa_n1b", "tg": "umpa_c1b"}
PAIR_INSIDE = {"nmos": "umpa_n2"}
PAIR_SB = {"nmos": "umpa_n2sb"}
SB_PLANS = ("n1sb", "c1sb", "n1bsb", "pairsb")    # plan keys whose cell takes SB as a pin


class PassLike(Protocol):
    node: int
    var: str
    style: str
    out: str
    row: int


class InvLike(Protocol):
    kind: str
    a: str
    y: str
    row: int
    drive: int


@dataclass
class GroupPlan:
    """The cells of one (row, select variable) group and why."""

    row: int
    var: str
    shared: bool                        # one select inverter for the group
    sb_net: str | None = None           # the shared complement's net, if it exists already
    plan: dict[int, str] = field(default_factory=dict)    # node -> plan key
    reason: str = ""


def width(cell: str) -> int:
    from umpassadder.slices.abstract import abstract
    return abstract(cell).ncols


def pair_style(style: str) -> bool:
    """Whether two nodes on one select share a cell (N2 / N2SB) in this style.  C2 is not
    used in slices: its select link and data stitches take two met1 tracks over most
    of the cell, and with the data pins confined to the n band, rows of C2 cells did
    not route (measured on csa4_tg); two C1 cells route."""
    return style == "nmos"


def _own_inverter(p: PassLike, invs_by_in: dict[str, InvLike], loads: dict[str, list[str]],
                  finals: set[str]) -> InvLike | None:
    """The node's output inverter when the node drives nothing else (a C1B / N1B then
    holds both), else None.  A TG node whose output is restored by a keeper inverter
    has no such cell."""
    inv = invs_by_in.get(p.out)
    if inv and loads.get(p.out) == [f"i{inv.y}"] and p.out not in finals \
            and not (p.style == "tg" and inv.kind == "rinv"):
        return inv
    return None


def _cost(members: list[PassLike], own: dict[int, InvLike], shared: bool
          ) -> tuple[int, dict[int, str], list[str]]:
    """Width (columns) of the group's cells, the plan key per node, and the cell list."""
    plan: dict[int, str] = {}
    cells: list[str] = []
    total = 0
    for style in ("nmos", "tg"):
        mine = [p for p in members if p.style == style]
        singles = []
        for p in mine:
            inv = own.get(p.node)
            if inv is None:
                singles.append(p)
            elif shared and style == "nmos":
                plan[p.node] = "n1bsb"
                cells.append("umpa_n1bsb")
            elif shared:                   # C1SB beside the node's own output inverter
                plan[p.node] = "c1sb"
                cells += [CELLS_SB[style], INV]
            else:
                plan[p.node] = "n1b" if style == "nmos" else "c1b"
                cells.append(OWN_INSIDE[style])
        one = (CELLS_SB if shared else CELLS_INSIDE)[style]
        pair = (PAIR_SB if shared else PAIR_INSIDE).get(style) if pair_style(style) else None
        # a pair cell only where it is narrower than two single cells (N2 is; N2SB is
        # exactly as wide as two N1SB, which may also share a data contact)
        use_pair = pair is not None and width(pair) < 2 * width(one)
        npairs = len(singles) // 2 if use_pair else 0
        for k, p in enumerate(singles):
            if k < 2 * npairs:
                plan[p.node] = "pairsb" if shared else "pair"
                if k % 2 == 0:
                    cells.append(pair)     # type: ignore[arg-type]
            else:
                plan[p.node] = one.removeprefix("umpa_")
                cells.append(one)
    total = sum(width(c) for c in cells)
    return total, plan, cells


def _summary(cells: list[str]) -> str:
    counts: dict[str, int] = {}
    for c in cells:
        counts[c] = counts.get(c, 0) + 1
    return " + ".join(f"{n} {c}" if n > 1 else c for c, n in counts.items()) or "none"


def plan_cells(passes: list[PassLike], invs: list[InvLike], loads: dict[str, list[str]],
               finals: set[str], late: set[str]) -> tuple[dict[int, str], dict[int, str],
                                                           list[GroupPlan]]:
    """Per pass node its plan key and the reason; and per (row, variable) group whether
    it shares one select inverter (module docstring)."""
    invs_by_in = {v.a: v for v in invs if v.drive == 1}
    have = {(v.row, v.a): v.y for v in invs if v.kind == "inv" and v.drive == 1}
    groups: dict[tuple[int, str], list[PassLike]] = {}
    for p in passes:
        groups.setdefault((p.row, p.var), []).append(p)
    plan: dict[int, str] = {}
    why: dict[int, str] = {}
    out: list[GroupPlan] = []
    for (row, var), members in groups.items():
        own = {p.node: inv for p in members
               if (inv := _own_inverter(p, invs_by_in, loads, finals)) is not None}
        fast = [p for p in members if p.style == "tg" and var in late]
        rest = [p for p in members if p not in fast]
        g = GroupPlan(row, var, False, have.get((row, var)))
        w_in, plan_in, cells_in = _cost(rest, own, shared=False)
        w_sb, plan_sb, cells_sb = _cost(rest, own, shared=True)
        inv_w = 0 if g.sb_net else width(INV)
        w_sb_total = w_sb + inv_w
        g.shared = bool(rest) and w_sb_total <= w_in
        g.plan = dict(plan_sb if g.shared else plan_in)
        for p in fast:                # their output inverter stays a cell of its own
            g.plan[p.node] = "c1"
        inv_txt = (f"the row's {g.sb_net}" if g.sb_net else f"one {INV}")
        kinds = ", ".join(f"{sum(p.style == s for p in members)} {s}" for s in ("nmos", "tg")
                          if any(p.style == s for p in members))
        if rest:
            verdict = "shared" if g.shared else "inside: narrower"
            shown = (w_sb_total, w_in, cells_sb, cells_in)
        else:                          # every node fixed: the widths for the record
            f_in, _p, c_in = _cost(fast, own, shared=False)
            f_sb, _p, c_sb = _cost(fast, own, shared=True)
            verdict = "inside: faster"
            shown = (f_sb + inv_w, f_in, c_sb, c_in)
        g.reason = (f"{var} row {row}: {len(members)} node(s) ({kinds}), shared select "
                    f"inverter {shown[0]} cols vs inverter inside {shown[1]} cols ({inv_txt} + "
                    f"{_summary(shown[2])} vs {_summary(shown[3])}): {verdict}")
        if fast:
            g.reason += (f"; {len(fast)} TG node(s) on late carry {var}: inverter inside "
                         "is faster (measured), each a C1 beside its output inverter")
        for p in members:
            plan[p.node] = g.plan[p.node]
            why[p.node] = g.reason
        out.append(g)
    return plan, why, out
