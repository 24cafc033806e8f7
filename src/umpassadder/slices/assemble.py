"""Turning solver output (positions, routed rows) into a Placement: shared by the CP-SAT
and the greedy solvers."""
from __future__ import annotations

from umpassadder.slices.placement import Contact, Placement, Trunk, Vertical
from umpassadder.slices.problem import END_W, RIGHT, TAP_W, Problem

Routed = list[tuple[list[Trunk], list[Contact], str]]


def row_taps(pos: dict[str, int], row: int) -> list[int]:
    """Columns of a row's inner taps (keys ``tap:<row>:<k>``)."""
    return sorted(v for k, v in pos.items() if k.startswith(f"tap:{row}:"))


def assemble(pb: Problem, width: int, pos: dict[str, int], routed: Routed, solver: str,
             status: str, seconds: float, stats: dict[str, float]) -> Placement:
    pl = Placement(pb.netlist.name, pb.netlist.rows, width, solver=solver, status=status,
                   seconds=seconds)
    for r, insts in enumerate(pb.rows):
        for inst in insts:
            pl.cells[inst.name] = (r, pos[inst.name])
            if pos.get(f"flip:{inst.name}"):
                pl.flipped.append(inst.name)
    for trunks, contacts, _st in routed:
        pl.trunks += trunks
        pl.contacts += contacts
    for sp in pb.spans:
        pl.verticals.append(Vertical(sp.net, pos[f"v:{sp.net}"], sp.lo, sp.hi))
    doubles = sum(1 for c in pl.contacts if c.double is not None)
    pl.objective = doubles
    pl.stats = {"doubles": doubles, "contacts": len(pl.contacts),
                "single": len(pl.contacts) - doubles, **stats}
    fill_rows(pl, pb, pos)
    return pl


def fill_rows(pl: Placement, pb: Problem, pos: dict[str, int]) -> None:
    """Ends, taps and filler around the placed cells of every row."""
    for r in range(pl.rows):
        taps = [END_W, pl.width - RIGHT] + row_taps(pos, r)
        used = set(range(0, END_W))
        pl.fill.append(("umpa_end", r, 0))
        pl.fill.append(("umpa_end", r, pl.width - END_W))
        used.add(pl.width - END_W)
        for t in sorted(taps):
            pl.fill.append(("umpa_tap", r, t))
            used.update(range(t, t + TAP_W))
        for name, (rr, x) in pl.cells.items():
            if rr == r:
                inst = next(i for i in pb.rows[r] if i.name == name)
                used.update(range(x, x + pb.cells[inst.cell].ncols))
        for c in range(pl.width):
            if c not in used:
                pl.fill.append(("umpa_end", r, c))
