"""The simple solver: greedy placement by insertion moves, greedy left-edge routing.

Placement: each row starts in netlist order; every cell is tried at every slot of its
row and kept where the row cost falls (cost: track-density excess over ``cap``, then
trunk length); cells are packed left to right around the fixed taps.  Verticals take
the free even column nearest the middle of their net.  It serves as the comparison
solver (``--solver greedy``) and as the starting point handed to CP-SAT.

Routing: per row, trunks sorted by left end take the lowest free track their pins
allow (left-edge algorithm); redundant cuts are added where the neighbouring track is
free.  No search: it fails where CP-SAT may still succeed.
"""
from __future__ import annotations

import time

from umpassadder.slices.assemble import assemble
from umpassadder.slices.placement import Contact, Placement, Trunk
from umpassadder.slices.problem import END_W, LEFT, RIGHT, TAP_PITCH, TAP_W, Problem
from umpassadder.tech.pitch import FIRST_SIGNAL_COL, M1_TRACKS


def _pack(pb: Problem, row: int, order: list[str], width: int) -> dict[str, int] | None:
    """Cells in ``order`` left to right with a tap inserted before any cell that would
    end more than TAP_PITCH past the last tap (so taps stay at most TAP_PITCH apart);
    keys ``tap:<row>:<k>`` hold the inner taps.  None if the row does not fit."""
    cells = {i.name: pb.cells[i.cell].ncols for i in pb.rows[row]}
    last = END_W                      # the left tap
    x = LEFT
    pos: dict[str, int] = {}
    k = 0
    for name in order:
        w = cells[name]
        if x + w > last + TAP_PITCH:
            pos[f"tap:{row}:{k}"] = x
            k += 1
            last = x
            x += TAP_W
        pos[name] = x
        x += w
    end = width - RIGHT                # the right tap
    while end - last > TAP_PITCH:      # more taps in the empty stretch before it
        nxt = max(x, end - TAP_PITCH) if end - TAP_PITCH > last else x
        nxt = min(nxt, last + TAP_PITCH)
        if nxt < x:
            return None
        pos[f"tap:{row}:{k}"] = nxt
        k += 1
        last = nxt
        x = nxt + TAP_W
    if x > end:
        return None
    return pos


def _set_row(pos: dict[str, int], row: int, new: dict[str, int]) -> None:
    """Replace one row's positions (its tap keys included)."""
    for k in [k for k in pos if k.startswith(f"tap:{row}:")]:
        del pos[k]
    pos.update(new)


def verticals(pb: Problem, pos: dict[str, int], width: int) -> dict[str, int]:
    """Each net spanning rows gets the free even column nearest the middle of its pins."""
    taken: list[tuple[int, int, int]] = []   # (col, lo, hi)
    out: dict[str, int] = {}
    cols_of: dict[str, list[int]] = {}
    for nr in pb.netrows:
        for ref in nr.pins:
            cols_of.setdefault(nr.net, []).append(ref.col(pos))
        cols_of.setdefault(nr.net, []).extend(nr.edge_cols(width))
    for sp in sorted(pb.spans, key=lambda s: (s.fixed_col is None, s.net)):
        if sp.fixed_col is not None:
            out[sp.net] = sp.fixed_col
            taken.append((sp.fixed_col, sp.lo, sp.hi))
            continue
        cs = sorted(cols_of.get(sp.net, [width // 2]))
        mid = cs[len(cs) // 2]
        first = FIRST_SIGNAL_COL + FIRST_SIGNAL_COL % 2
        cands = sorted(range(first, width - RIGHT - 1, 2), key=lambda c: (abs(c - mid), c))
        for c in cands:
            if all(abs(c - c2) >= 2 or hi < sp.lo or sp.hi < lo for c2, lo, hi in taken):
                out[sp.net] = c
                taken.append((c, sp.lo, sp.hi))
                break
    return out


def _row_cost(pb: Problem, row: int, pos: dict[str, int], vcol: dict[str, int], width: int,
              cap: int) -> int:
    dens = [0] * (width + 3)
    wire = 0
    for nr in pb.netrows:
        if nr.row != row:
            continue
        cols = [ref.col(pos) for ref in nr.pins]
        cols += [pos[ref.inst] + ref.pin.bar[2] for ref in nr.pins if ref.pin.bar]
        cols += nr.edge_cols(width)
        if nr.net in vcol:
            cols.append(vcol[nr.net])
        lo, hi = min(cols), max(cols)
        wire += hi - lo
        dens[lo] += 1
        dens[hi + 2] -= 1
    for inst in pb.rows[row]:
        for t, a, b in pb.cells[inst.cell].obstructions:
            if not any(nr.bar_inst == inst.name and nr.bar == (t, a, b) for nr in pb.netrows):
                dens[pos[inst.name] + a] += 1
                dens[pos[inst.name] + b + 2] -= 1
    excess = 0
    run = 0
    for d in dens:
        run += d
        excess += max(0, run - cap)
    return 1000 * excess + wire


def place(pb: Problem, width: int, cap: int = len(M1_TRACKS) - 1, rounds: int = 3) -> dict[str, int] | None:
    """Positions (and ``v:<net>`` vertical columns) or None if the cells do not fit."""
    orders = [[i.name for i in row] for row in pb.rows]
    pos: dict[str, int] = {}
    for r, order in enumerate(orders):
        p = _pack(pb, r, order, width)
        if p is None:
            return None
        pos.update(p)
    vcol = verticals(pb, pos, width)
    for _ in range(rounds):
        improved = False
        for r, order in enumerate(orders):
            best = _row_cost(pb, r, pos, vcol, width, cap)
            for name in list(order):
                for k in range(len(order)):
                    trial = [n for n in order if n != name]
                    trial.insert(k, name)
                    p = _pack(pb, r, trial, width)
                    if p is None:
                        continue
                    cost = _row_cost(pb, r, {**pos, **p}, vcol, width, cap)
                    if cost < best:
                        best, order[:] = cost, trial
                        _set_row(pos, r, p)
                        improved = True
        vcol = verticals(pb, pos, width)
        if not improved:
            break
    out = dict(pos)
    out.update({f"v:{k}": v for k, v in vcol.items()})
    return out


def density_ok(pb: Problem, pos: dict[str, int], width: int, cap: int) -> bool:
    vcol = {k[2:]: v for k, v in pos.items() if k.startswith("v:")}
    return all(_row_cost(pb, r, pos, vcol, width, cap) < 1000 for r in range(len(pb.rows)))


def route(pb: Problem, width: int, pos: dict[str, int], redundant: bool = True
          ) -> list[tuple[list[Trunk], list[Contact], str]] | None:
    """Left-edge track assignment per row, then redundant cuts where they fit."""
    out = []
    for r, insts in enumerate(pb.rows):
        busy: dict[int, list[tuple[int, int]]] = {t: [] for t in M1_TRACKS}
        for inst in insts:
            for t, a, b in pb.cells[inst.cell].obstructions:
                if not any(nr.bar_inst == inst.name and nr.bar == (t, a, b) for nr in pb.netrows):
                    busy[t].append((pos[inst.name] + a, pos[inst.name] + b + 1))
        trunks: list[Trunk] = []
        rows = [nr for nr in pb.netrows if nr.row == r]
        spans = {}
        for nr in rows:
            cols = [ref.col(pos) for ref in nr.pins]
            cols += [pos[ref.inst] + ref.pin.bar[2] for ref in nr.pins if ref.pin.bar]
            cols += nr.edge_cols(width)
            if f"v:{nr.net}" in pos:
                cols.append(pos[f"v:{nr.net}"])
            spans[nr.net] = (min(cols), max(cols))
        for nr in sorted(rows, key=lambda n: (spans[n.net][0], len(n.tracks), n.net)):
            lo, hi = spans[nr.net]
            for t in nr.tracks:
                if nr.via_bars(t):
                    continue        # the greedy router does not run into cell bars
                if all(hi + 1 < a or b + 1 < lo for a, b in busy[t]):
                    busy[t].append((lo, hi))
                    trunks.append(Trunk(nr.net, r, t, lo, hi, nr.left_port,
                                        right_port=nr.right_port))
                    break
            else:
                return None
        contacts: list[Contact] = []
        for tr, nr in zip(sorted(trunks, key=lambda t: t.net), sorted(rows, key=lambda n: n.net)):
            sites = [(ref.col(pos), ref.pin.tracks, "mcon")
                     for ref in nr.pins if not ref.pin.bar]
            if f"v:{nr.net}" in pos:
                sites.append((pos[f"v:{nr.net}"], tuple(M1_TRACKS), "via1"))
            for col, allowed, kind in sites:
                dbl = None
                for t2 in ((tr.track + 1, tr.track - 1) if redundant else ()):
                    if t2 in allowed and all(col + 1 < a or b + 1 < col for a, b in busy.get(t2, [(0, 10**6)])):
                        busy[t2].append((col, col))
                        dbl = t2
                        break
                contacts.append(Contact(kind, nr.net, r, col, tr.track, dbl))
        out.append((trunks, contacts, "GREEDY"))
    return out


def solve(pb: Problem, cap: int = len(M1_TRACKS) - 1, max_widen: int = 12,
          redundant: bool = True) -> Placement:
    from umpassadder.errors import CheckFailed
    t0 = time.perf_counter()
    width = pb.min_width
    tried = []
    for _ in range(max_widen * 3):
        pos = place(pb, width, cap)
        if pos and density_ok(pb, pos, width, cap):
            routed = route(pb, width, pos, redundant)
            if routed:
                return assemble(pb, width, pos, routed, "greedy", "GREEDY",
                                time.perf_counter() - t0, {"widths_tried": len(tried) + 1})
            tried.append(width)
        width += 2
    raise CheckFailed(f"{pb.netlist.name}: greedy found no routable placement up to width {width}")

