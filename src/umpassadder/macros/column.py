"""The carry column as slices: one column slice beside each block, four rows high.

Column slice ``k`` holds the selects drawn at it (``netlists.ColumnStage.at``), takes its
block's pair (``G{k}_0`` / ``G{k}_1``) and hands the block its carry-in ``C{4k}`` across
their seam on met1, each on the row and track the block's router gave it (the block's
placement, read back: ``seam_tracks``).  Every net that runs between column slices --
the carries and the pairs that a later select combines -- crosses the horizontal seams on
a met2 column of its own for its whole run (``assign_columns``), from the tracks
``tech.pitch.COLUMN_TRACKS``: a net and the next one may share a column where the first
ends below the rows where the second begins (the carry chain on ``CARRY_COL``: C{4k}
enters at the bottom and selects in rows 0 .. 2, C{4k+4} leaves from row 3).

Rows inside a column slice: a select and its inner inverters in one of rows 0 .. 2 (the
narrowest so far), the output driver of a net that leaves upward in row 3 (so the
incoming carry's met2 run ends below it), any other driver beside its select.
"""
from __future__ import annotations

from dataclasses import dataclass

from umpassadder.errors import CheckFailed
from umpassadder.macros.netlists import (BLOCK_BITS, BLOCK_CI, BLOCK_G, Design, carry_name,
                                         pair_name, seam_ports)
from umpassadder.slices.netlist import Instance, Port, SliceNetlist
from umpassadder.slices.placement import Placement
from umpassadder.tech.pitch import COLUMN_TRACKS

TOP_ROW = BLOCK_BITS - 1
NODE_ROWS = tuple(range(TOP_ROW))


@dataclass(frozen=True)
class Seam:
    """Where a block port meets the column slice: its row and met1 track."""

    row: int
    track: int


def seam_tracks(block: SliceNetlist, pl: Placement) -> dict[str, Seam]:
    """The row and met1 track of each of the block's right ports, from its placement."""
    out = {}
    for p in block.ports:
        if p.side != "right":
            continue
        tr = [t for t in pl.trunks if t.net == p.name and t.row == p.row and t.right_port]
        if len(tr) != 1 or tr[0].layer != "met1":
            raise CheckFailed(f"{block.name}: right port {p.name} has no single met1 trunk "
                              f"to the edge in row {p.row}")
        out[p.name] = Seam(p.row, tr[0].track)
    return out


def _producer(d: Design) -> dict[str, int]:
    """Net -> column slice that drives it (-1: the macro's bottom edge, C0)."""
    out = {carry_name(0): -1}
    out.update({s.out: s.at for s in d.stages})
    for k in range(d.blocks):
        for v in (0, 1):
            out[pair_name(k, k + 1, v)] = k
    return out


def _consumers(d: Design) -> dict[str, set[int]]:
    """Net -> column slices that use it (``d.blocks``: the macro's top edge, the carry
    out); a block's carry-in is used in its own column slice."""
    out: dict[str, set[int]] = {}
    for s in d.stages:
        for net in (s.sel, s.d0, s.d1):
            out.setdefault(net, set()).add(s.at)
    for k in range(d.blocks):
        out.setdefault(carry_name(k), set()).add(k)
    out.setdefault(carry_name(d.blocks), set()).add(d.blocks)
    return out


def layout_rows(d: Design, seams: dict[str, Seam]) -> dict[int, list[Instance]]:
    """Per column slice its stage instances, rows assigned (module docstring).  A select
    stands in no row where one of its inputs crosses the block's seam: there the input's
    trunk is held to the seam's track, which the select's pins may not reach (or a cell's
    own met1 bar may block), so the input comes to the select on its vertical instead."""
    from umpassadder.slices.abstract import abstract
    prod, cons = _producer(d), _consumers(d)
    out: dict[int, list[Instance]] = {k: [] for k in range(d.blocks)}
    for k in range(d.blocks):
        width = {r: 0 for r in NODE_ROWS}
        seam_row = {net: seams[port].row for port, net in seam_ports(k).items()}
        for s in (s for s in d.stages if s.at == k):
            leaves = any(c > k for c in cons.get(s.out, ()))
            group_w = sum(abstract(c).ncols for c, _ in d.stage.cells[:-1])
            busy = {seam_row[n] for n in (s.sel, s.d0, s.d1) if n in seam_row}
            rows = [r for r in NODE_ROWS if r not in busy] or list(NODE_ROWS)
            row = min(rows, key=lambda r: (width[r], r))
            width[row] += group_w
            drv = TOP_ROW if leaves else row
            if not leaves:
                width[row] += abstract(d.stage.cells[-1][0]).ncols
            out[k] += d.stage.instances(f"s_{s.out}", s.sel, s.d0, s.d1, s.out, (row, drv))
        assert all(prod.get(n, k) <= k for i in out[k] for n in i.conn.values() if n in prod)
    return out


def _net_rows(insts: list[Instance], net: str, k: int, seams: dict[str, Seam]) -> set[int]:
    """Rows of column slice ``k`` where ``net`` has a pin or meets the block's seam."""
    rows = {i.row for i in insts if net in i.conn.values()}
    rows |= {seams[port].row for port, v in seam_ports(k).items() if v == net}
    return rows


def assign_columns(d: Design, rows: dict[int, list[Instance]], seams: dict[str, Seam]
                   ) -> dict[str, int]:
    """A met2 column (``COLUMN_TRACKS``) for every net that crosses a horizontal seam of
    the column, none two sharing a column where their runs meet (module docstring)."""
    prod, cons = _producer(d), _consumers(d)
    runs: dict[str, dict[int, tuple[int, int]]] = {}   # net -> slice -> (row lo, row hi)
    for net, p in prod.items():
        top = max(cons.get(net, {p}))
        if top <= p:
            continue                      # used where it is made: no vertical
        span: dict[int, tuple[int, int]] = {}
        for k in range(max(p, 0), min(top, d.blocks - 1) + 1):
            rws = _net_rows(rows[k], net, k, seams)
            lo = min(rws) if k == p else -1           # else it enters from the bottom edge
            hi = BLOCK_BITS if k < top else max(rws)  # else it leaves at the top edge
            span[k] = (lo, hi)
        runs[net] = span
    taken: dict[int, list[dict[int, tuple[int, int]]]] = {c: [] for c in COLUMN_TRACKS}
    out: dict[str, int] = {}
    order = sorted(runs, key=lambda n: (not n.startswith("C"), min(runs[n]), n))
    for net in order:
        span = runs[net]
        for col in COLUMN_TRACKS:
            clash = any(k in other and not (span[k][1] < other[k][0] or other[k][1] < span[k][0])
                        for other in taken[col] for k in span)
            if not clash:
                taken[col].append(span)
                out[net] = col
                break
        else:
            raise CheckFailed(f"{d.name}: no free column track for {net} in the carry column "
                              f"({len(COLUMN_TRACKS)} tracks)")
    return out


def column_netlists(d: Design, seams: dict[str, Seam]) -> list[SliceNetlist]:
    """The column slices of ``d``, ports on their edges (module docstring)."""
    rows = layout_rows(d, seams)
    cols = assign_columns(d, rows, seams)
    prod, cons = _producer(d), _consumers(d)
    out = []
    for k in range(d.blocks):
        nl = SliceNetlist(f"{d.name}_col{k}", BLOCK_BITS)
        for inst in rows[k]:
            nl.add(inst)
        seam = seam_ports(k)
        ci = seam[BLOCK_CI]
        # the first port of a net names its direction: the block's pair comes in on the
        # left, a net from below at the bottom; the carry-in leaves on the left as well
        for g in BLOCK_G:
            s = seams[g]
            nl.ports.append(Port(seam[g], "input", "left", s.row, track=s.track))
        for net, col in sorted(cols.items()):
            if prod[net] < k <= max(cons[net]):
                nl.ports.append(Port(net, "input", "bottom", -1, col=col))
        for net, col in sorted(cols.items()):
            if prod[net] <= k < max(cons[net]):
                nl.ports.append(Port(net, "output", "top", BLOCK_BITS, col=col))
        if not any(p.name == ci and p.side == "bottom" for p in nl.ports):
            raise CheckFailed(f"{nl.name}: the carry-in {ci} does not reach the column slice")
        s = seams[BLOCK_CI]
        nl.ports.append(Port(ci, "output", "left", s.row, track=s.track))
        nl.validate()
        out.append(nl)
    return out
