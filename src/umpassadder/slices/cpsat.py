"""The CP-SAT place-and-route of a slice (OR-Tools), in two solves of one formulation.

Stage 1 (``place``), one model for the whole slice, started from the greedy placer:
* cell x positions per row (columns of the track pitch), no overlap with each other or
  with the fixed taps, except that neighbours whose facing edge contacts agree may
  share that contact, each cell mirrored or not as the model chooses
  (``slices/merge.py``; where the cells fit only so, the search starts from spread taps);
* one met2 vertical per net that spans rows (or an edge), on an even column (the carry
  column for the carry ports); verticals do not overlap in (column, rows);
* per net and row a met1 trunk covering its pins, its vertical and, for a left port,
  column 0; a cumulative constraint per row keeps every column crossed by at most
  ``cap`` + excess trunks and cell met1 bars (of the 8 signal tracks);
* objective: density excess (must reach 0), then trunk length less a bonus per shared
  contact.

Stage 2 (``route``), one small model per row with stage 1's positions fixed:
* each trunk takes one met1 track its pins allow; per (row, track) no overlap of
  trunks, the cells' own met1 bars and redundant-cut pads (each interval carries one
  spare column, so met1 spacing holds);
* a redundant cut (second mcon on a pin, second via1 on a vertical) is a pad on the
  track next to the trunk (an mcon and a via1 of one net in one column share their
  pad); objective: as many as fit (yield).

``solve`` widens the slice until both stages succeed.  Deterministic: fixed seed,
fixed worker count and deterministic-time limits, so the same input gives the same
placement on any machine.
"""
from __future__ import annotations

import logging
import time
from dataclasses import dataclass

from ortools.sat.python import cp_model

from umpassadder.errors import CheckFailed
from umpassadder.slices import greedy
from umpassadder.slices import merge as merging
from umpassadder.slices.assemble import assemble, row_taps
from umpassadder.slices.placement import Contact, Placement, Trunk
from umpassadder.slices.problem import (END_W, LEFT, RIGHT, STUB_TRACKS, TAP_PITCH, TAP_W,
                                       Problem, beside_edge_pins)
from umpassadder.tech.pitch import FIRST_SIGNAL_COL, M1_TRACKS, M3_TRACKS

log = logging.getLogger(__name__)
_EXPLAIN = False   # debugging aid: name the nets of an infeasible row (assumptions)
# objective weight of one shared diffusion contact (stage 1), in columns of trunk: a
# contact on a signal net (two pass nodes' data, an inverter's output on a node's data
# input) saves that net a contact and its diffusion, so it weighs much; one on the
# supplies saves only columns, which the width search already asks for.  (With 50 for
# every shared contact csa4_tg clustered its inverters, 11 supply contacts at no gain
# in width, and its worst delay went from 2402 to 2705 ps; at 5 for all it shared none.)
MERGE_BONUS_SIGNAL = 50
MERGE_BONUS_SUPPLY = 5


@dataclass(frozen=True)
class Params:
    time_limit: float = 3.0   # deterministic seconds per CP-SAT solve
    workers: int = 8
    seed: int = 1
    cap: int = len(M1_TRACKS) - 1   # trunks + bars allowed across one column (one track spare)
    fill: float = 1.0         # first width tried: the widest row filled to this fraction
    route_limit: float = 3.0  # deterministic seconds per row in stage 2
    redundant: bool = True    # add redundant cuts (--contacts 2)
    met3: bool = True         # route trunks on met3 too (pitch.M3_TRACKS)
    merge: bool = True        # let pass cells share diffusion (mirror and overlap)
    max_widen: int = 12       # width steps tried before giving up
    min_width: int = 0        # start no narrower (slices that must share one width)


def _solver(p: Params, limit: float | None = None) -> cp_model.CpSolver:
    s = cp_model.CpSolver()
    s.parameters.random_seed = p.seed
    s.parameters.num_workers = p.workers
    s.parameters.interleave_search = True
    s.parameters.max_deterministic_time = p.time_limit if limit is None else limit
    return s


def _cells(m: cp_model.CpModel, pb: Problem, width: int, hint: dict[str, int],
           merges: dict | None = None) -> dict[str, cp_model.IntVar]:
    """Cell and inner-tap x per row; as many inner taps per row as the hint has, each
    two consecutive taps (the fixed left and right ones included) at most TAP_PITCH
    apart, so every diffusion stays within LU_TAP_DIST of a tap."""
    xs: dict[str, cp_model.IntVar] = {}
    for r, insts in enumerate(pb.rows):
        ivs = [m.NewFixedSizeIntervalVar(END_W, TAP_W, f"ltap_{r}"),
               m.NewFixedSizeIntervalVar(width - RIGHT, RIGHT, f"rend_{r}")]
        chain = [m.NewConstant(END_W)]
        for k in range(len(row_taps(hint, r))):
            t = m.NewIntVar(LEFT, width - RIGHT - TAP_W, f"tap:{r}:{k}")
            xs[f"tap:{r}:{k}"] = t
            ivs.append(m.NewFixedSizeIntervalVar(t, TAP_W, ""))
            chain.append(t)
        chain.append(m.NewConstant(width - RIGHT))
        for a, b in zip(chain, chain[1:]):
            m.Add(b > a)
            m.Add(b - a <= TAP_PITCH)
        mergeable = []
        for inst in insts:
            w = pb.cells[inst.cell].ncols
            x = m.NewIntVar(LEFT, width - RIGHT - w, f"x_{inst.name}")
            xs[inst.name] = x
            if pb.cells[inst.cell].mergeable and merges is not None:
                mergeable.append(inst)
            else:
                ivs.append(m.NewFixedSizeIntervalVar(x, w, f"iv_{inst.name}"))
        if mergeable:
            assert merges is not None
            ivs += merging.merge_model(m, pb, mergeable, xs, merges)
        m.AddNoOverlap(ivs)
    return xs


def _verticals(m: cp_model.CpModel, pb: Problem, width: int) -> dict[str, cp_model.IntVar]:
    vcol: dict[str, cp_model.IntVar] = {}
    boxes_x, boxes_y = [], []
    for sp in pb.spans:
        if sp.fixed_col is not None:
            v = m.NewConstant(sp.fixed_col)
        else:
            k = m.NewIntVar((FIRST_SIGNAL_COL + 1) // 2, (width - RIGHT - 2) // 2, f"k_{sp.net}")
            v = m.NewIntVar(FIRST_SIGNAL_COL, width - RIGHT - 2, f"v_{sp.net}")
            m.Add(v == 2 * k)
        vcol[sp.net] = v
        boxes_x.append(m.NewFixedSizeIntervalVar(v, 2, f"vx_{sp.net}"))
        boxes_y.append(m.NewFixedSizeIntervalVar(sp.lo + 1, sp.hi - sp.lo + 1, f"vy_{sp.net}"))
    if boxes_x:
        m.AddNoOverlap2D(boxes_x, boxes_y)
    return vcol


def place_global(pb: Problem, width: int, p: Params, hint: dict[str, int] | None = None,
                 hinted: bool = True) -> tuple[dict[str, int], int] | None:
    """Stage 1 in one model: cell positions of all rows and the verticals together, the
    per-row cumulative density with a penalised excess; ``hint`` gives the inner taps
    per row and (``hinted``) starts the search.  A hint of the taps alone is not given
    to the solver: OR-Tools 9.15 stopped on an internal check ("heuristics.fixed_search
    != nullptr") with such a partial hint and interleaved search (csa4_hybrid, width 88)."""
    m = cp_model.CpModel()
    merges: dict = {}
    xs = _cells(m, pb, width, hint or {}, merges if p.merge else None)
    vcol = _verticals(m, pb, width)
    if hint and hinted:
        for k, v in xs.items():
            m.AddHint(v, hint.get(k, 0))
        for sp in pb.spans:
            if sp.fixed_col is None and f"v:{sp.net}" in hint:
                m.AddHint(vcol[sp.net], hint[f"v:{sp.net}"])
    load: dict[int, list] = {}
    m1_only: dict[int, list] = {}
    # a trunk held to one track by a seam port, and the cells' met1 bars on that track
    on_track: dict[tuple[int, int], list] = {}
    wire = []
    for nr in pb.netrows:
        pts = [_pin_expr(ref, xs) for ref in nr.pins]
        pts += [xs[ref.inst] + ref.pin.bar[2] for ref in nr.pins if ref.pin.bar]
        pts += [m.NewConstant(c) for c in nr.edge_cols(width)]
        if nr.net in vcol:
            pts.append(vcol[nr.net])
        lo, hi = m.NewIntVar(0, width, ""), m.NewIntVar(0, width, "")
        m.AddMinEquality(lo, pts)
        m.AddMaxEquality(hi, pts)
        size = m.NewIntVar(2, width + 2, "")
        m.Add(size == hi - lo + 2)
        wire.append(hi - lo)
        iv = m.NewIntervalVar(lo, size, hi + 2, "")
        load.setdefault(nr.row, []).append(iv)
        if not nr.m3_tracks:
            m1_only.setdefault(nr.row, []).append(iv)
        if nr.fixed_track:
            on_track.setdefault((nr.row, nr.tracks[0]), []).append(iv)
    for r, insts in enumerate(pb.rows):
        for inst in insts:
            for bar in pb.cells[inst.cell].obstructions:
                if not _is_pin_bar(pb, inst.name, bar):
                    _t, a, b = bar
                    iv = m.NewFixedSizeIntervalVar(xs[inst.name] + a, b - a + 2, "")
                    load.setdefault(r, []).append(iv)
                    m1_only.setdefault(r, []).append(iv)
                    if (r, _t) in on_track:
                        # where the bar is, the cell mirrored or not (slot k -> ncols - k)
                        f = xs.get(f"flip:{inst.name}")
                        start = xs[inst.name] + a if f is None else \
                            xs[inst.name] + a + (pb.cells[inst.cell].ncols - a - b) * f
                        on_track[(r, _t)].append(m.NewIntervalVar(start, b - a + 2, start + b - a + 2,
                                                                  ""))
    for ivs in on_track.values():
        m.AddNoOverlap(ivs)
    excess = []
    m3_cap = max(0, len(M3_TRACKS) - 1) if p.met3 else 0
    for r, ivs in load.items():
        # every trunk and bar against met1 + met3; met1-only ones (left ports, bar nets,
        # nets whose pins share no met3 track) and bars against met1 alone
        e = m.NewIntVar(0, len(ivs), "")
        m.AddCumulative(ivs, [1] * len(ivs), e + p.cap + m3_cap)
        excess.append(e)
        if m3_cap and m1_only.get(r):
            e1 = m.NewIntVar(0, len(m1_only[r]), "")
            m.AddCumulative(m1_only[r], [1] * len(m1_only[r]), e1 + p.cap)
            excess.append(e1)
    m.Minimize(1000 * sum(excess) + sum(wire) + sum(10 * (sp.hi - sp.lo) for sp in pb.spans)
               - sum((MERGE_BONUS_SUPPLY if merging.supply_only(pb, key) else MERGE_BONUS_SIGNAL)
                     * lit for key, lit in merges.items()))
    solver = _solver(p)
    status = solver.Solve(m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        log.info("stage 1 (global) width %d: %s", width, solver.StatusName(status))
        return None
    exc = sum(solver.Value(e) for e in excess)
    log.info("stage 1 (global) width %d: %s, density excess %d", width, solver.StatusName(status), exc)
    pos = {k: solver.Value(v) for k, v in xs.items()}
    pos.update({f"v:{k}": solver.Value(v) for k, v in vcol.items()})
    nm = sum(solver.Value(v) for v in merges.values())
    if nm:
        log.info("stage 1 width %d: %d shared diffusion contacts", width, nm)
    return pos, exc


def _pin_expr(ref, xs: dict):  # type: ignore[no-untyped-def]
    """A pin's column as a model expression (a mirrored cell's pins move to ncols - col)."""
    k = ref.pin.col
    f = xs.get(f"flip:{ref.inst}")
    if f is None:
        return xs[ref.inst] + k
    return xs[ref.inst] + k + (ref.ncols - 2 * k) * f


def tap_hint(pb: Problem, width: int) -> dict[str, int]:
    """Inner taps spread evenly over every row, as many as a row of this width needs (the
    start of a search the greedy placer cannot seed)."""
    span = width - RIGHT - END_W
    k = max(0, -(-span // TAP_PITCH) - 1)
    return {f"tap:{r}:{t}": END_W + (t + 1) * span // (k + 1)
            for r in range(len(pb.rows)) for t in range(k)}


def place(pb: Problem, width: int, p: Params) -> dict[str, int] | None:
    """Stage 1: the greedy placer's packing as the starting point of the global model
    (where the cells do not fit side by side, only shared contacts can make them fit:
    the model then starts from evenly spread taps, no hint); positions, ``flip:<inst>`` and
    ``v:<net>`` columns, or None unless the density excess reaches 0."""
    start = greedy.place(pb, width, p.cap)
    if start is None:
        if not p.merge or width < pb.min_width - 2 * merging.bound(pb):
            log.info("stage 1 width %d: cells do not fit", width)
            return None
        log.info("stage 1 width %d: cells fit only with shared contacts", width)
        got = place_global(pb, width, p, tap_hint(pb, width), hinted=False)
        return got[0] if got is not None and not got[1] else None
    got = place_global(pb, width, p, start)
    if got is None or got[1]:
        return None
    return got[0]


def _is_pin_bar(pb: Problem, inst: str, bar: tuple[int, int, int]) -> bool:
    return any(nr.bar_inst == inst and nr.bar == bar for nr in pb.netrows)


def _verticals_in_row(pb: Problem, pos: dict[str, int], r: int) -> dict[int, str]:
    """Columns of the met2 verticals that cross row ``r`` (column -> net)."""
    return {pos[f"v:{sp.net}"]: sp.net for sp in pb.spans
            if sp.lo <= r <= sp.hi and f"v:{sp.net}" in pos}


def route(pb: Problem, width: int, pos: dict[str, int], p: Params
          ) -> list[tuple[list[Trunk], list[Contact], str]] | None:
    """Stage 2: layer, track and redundant cuts of every trunk, row by row; None if a row
    does not route.

    A net runs on a met1 track its pins allow, or (``p.met3``) on a met3 track: then each
    pin takes a stack (mcon, via1, via2) on that track's y, whose met1 pad blocks the met1
    track there and whose met2 pad must not land on another net's vertical."""
    out = []
    for r, insts in enumerate(pb.rows):
        got = _route_row(pb, width, pos, p, r, insts, strict=False)
        if got is not None and _crowded_landing(got[1], width, beside_edge_pins(pb, pos, r)):
            # a stack landed beside a power strap or an edge pin (its met2 pad closer
            # than met2 spacing): the row again without such landings
            got = _route_row(pb, width, pos, p, r, insts, strict=True)
        if got is None:
            return None
        out.append(got)
    return out


def _landing_col(c: Contact) -> int:
    return c.land_col if c.land_col is not None else c.col


def _crowded_landing(contacts: list[Contact], width: int, beside_pins: set[int]) -> bool:
    """A stack whose via1 / via2 land in a column next to a power strap or an edge pin."""
    return any(c.kind == "stack" and (not FIRST_SIGNAL_COL <= _landing_col(c) <= width - RIGHT - 1
                                      or _landing_col(c) in beside_pins)
               for c in contacts)


def _route_row(pb: Problem, width: int, pos: dict[str, int], p: Params, r: int, insts: list,
               strict: bool) -> tuple[list[Trunk], list[Contact], str] | None:
    """Stage 2 for row ``r`` (``route``); ``strict``: no stack lands beside a power strap
    or an edge pin."""
    m = cp_model.CpModel()
    per_track: dict[int, list] = {}          # met1 track -> intervals
    per_m3: dict[int, list] = {}             # met3 track -> intervals
    rows = [nr for nr in pb.netrows if nr.row == r]
    choice: dict[str, dict[tuple[str, int], cp_model.IntVar]] = {}
    owned: dict[tuple[str, tuple[int, int, int]], list] = {}
    vert = _verticals_in_row(pb, pos, r)
    beside_pins = beside_edge_pins(pb, pos, r) if strict else set()
    assume: dict[int, str] = {}
    for nr in rows:
        for t in nr.tracks:
            for ref in nr.via_bars(t):
                owned.setdefault((ref.inst, ref.pin.via_bar), [])
    dbl: dict[tuple, list[tuple[int, cp_model.IntVar]]] = {}
    # redundant-cut pads by (net, column, track): an mcon on a pin and the via1 of the
    # net's vertical in the same column share one met1 pad there
    pads: dict[tuple[str, int, int], list[cp_model.IntVar]] = {}
    spans: dict[tuple[str, str, int], tuple[int, int]] = {}
    landing: dict[tuple[str, int, int], list[tuple[int, int, cp_model.IntVar]]] = {}
    land_at: dict[int, list[cp_model.IntVar]] = {}
    for nr in rows:
        pin_cols = [ref.col(pos) for ref in nr.pins]
        cols = pin_cols + [pos[ref.inst] + ref.pin.bar[2] for ref in nr.pins if ref.pin.bar]
        cols += nr.edge_cols(width)
        if f"v:{nr.net}" in pos:
            cols.append(pos[f"v:{nr.net}"])
        bs: dict[tuple[str, int], cp_model.IntVar] = {}
        for t in nr.tracks:
            extra = []
            for ref in nr.via_bars(t):      # run into the cell's bar: cover it
                _bt, a, b = ref.pin.via_bar
                extra += [pos[ref.inst] + a, pos[ref.inst] + b]
            lo, hi = min(cols + extra), max(cols + extra)
            spans[(nr.net, "met1", t)] = (lo, hi)
            bt = m.NewBoolVar(f"t{t}")
            bs[("met1", t)] = bt
            per_track.setdefault(t, []).append(
                m.NewOptionalIntervalVar(lo, hi - lo + 2, hi + 2, bt, ""))
            for ref in nr.via_bars(t):
                owned[(ref.inst, ref.pin.via_bar)].append(bt)
        # met3 only for a trunk a column long at least: a one-column met3 trunk is
        # below the met3 minimum area (R.M3_AREA; two cells sharing a contact put a
        # net's pins in one column)
        for k in (nr.m3_tracks if p.met3 and max(cols) > min(cols) else ()):
            lo, hi = min(cols), max(cols)
            spans[(nr.net, "met3", k)] = (lo, hi)
            bk = m.NewBoolVar(f"m3_{k}")
            bs[("met3", k)] = bk
            per_m3.setdefault(k, []).append(
                m.NewOptionalIntervalVar(lo, hi - lo + 2, hi + 2, bk, ""))
            # each pin's stack puts its mcon on a met1 track t near k and its via1 and
            # via2 (joined by a met2 stub up to k) on the pin's column, or one column
            # aside through a met1 jog when another net's vertical stands on the pin;
            # the met1 it takes blocks track t there, and no other stack lands in
            # that column
            for ref, c in zip(nr.pins, pin_cols):
                ys = []
                for t in ref.pin.tracks:
                    if abs(t - k) > STUB_TRACKS:
                        continue
                    for c2 in (c, c - 1, c + 1):
                        # the landing stays under the net's met3 trunk (strict: and its
                        # met2 pad clear of the power straps and the edge pins, the
                        # columns a vertical takes)
                        if not lo <= c2 <= hi or vert.get(c2, nr.net) != nr.net or \
                                strict and (not FIRST_SIGNAL_COL <= c2 <= width - RIGHT - 1
                                            or c2 in beside_pins):
                            continue
                        y = m.NewBoolVar("")
                        a0, a1 = min(c, c2), max(c, c2)
                        per_track.setdefault(t, []).append(
                            m.NewOptionalIntervalVar(a0, a1 - a0 + 2, a1 + 2, y, ""))
                        landing.setdefault((nr.net, c, k), []).append((t, c2, y))
                        land_at.setdefault(c2, []).append(y)
                        ys.append(y)
                m.Add(sum(ys) == 1).OnlyEnforceIf(bk)
                m.Add(sum(ys) == 0).OnlyEnforceIf(bk.Not())
        if _EXPLAIN:
            lit = m.NewBoolVar(f"net_{nr.net}")
            m.AddExactlyOne(bs.values()).OnlyEnforceIf(lit)
            m.AddAssumption(lit)
            assume[lit.Index()] = nr.net
        else:
            m.AddExactlyOne(bs.values())
        choice[nr.net] = bs
        sites = [(("m", ref.inst, ref.pin.name), ref.col(pos), ref.pin.tracks)
                 for ref in nr.pins if not ref.pin.bar]
        if f"v:{nr.net}" in pos:
            sites.append((("v", nr.net), pos[f"v:{nr.net}"], M1_TRACKS))
        for key, col, allowed in (sites if p.redundant else []):
            zs = []
            for (layer, t), bt in bs.items():
                if t not in allowed or layer == "met3":
                    continue             # reached through a bar, or a stack: one mcon
                for t2 in (t - 1, t + 1):
                    if t2 not in allowed or t2 not in M1_TRACKS:
                        continue
                    z = m.NewBoolVar("")
                    m.AddImplication(z, bt)
                    pads.setdefault((nr.net, col, t2), []).append(z)
                    zs.append(z)
                    dbl.setdefault(key, []).append((t2, z))
            if zs:
                m.AddAtMostOne(zs)
    for lits in land_at.values():
        if len(lits) > 1:
            m.AddAtMostOne(lits)
    for (_net, col, t2), zs in pads.items():
        pad = zs[0]
        if len(zs) > 1:
            pad = m.NewBoolVar("")
            m.AddMaxEquality(pad, zs)
        per_track.setdefault(t2, []).append(m.NewOptionalIntervalVar(col, 2, col + 2, pad, ""))
    for inst in insts:
        x = pos[inst.name]
        for bar in pb.cells[inst.cell].obstructions:
            if _is_pin_bar(pb, inst.name, bar):
                continue
            t, a, b = bar
            users = owned.get((inst.name, bar), [])
            if users:   # its own net's trunk may take it over
                present = m.NewBoolVar("")
                m.AddBoolOr(users + [present])
                for u in users:
                    m.AddImplication(u, present.Not())
                per_track.setdefault(t, []).append(
                    m.NewOptionalIntervalVar(x + a, b - a + 2, x + b + 2, present, ""))
            else:
                per_track.setdefault(t, []).append(m.NewIntervalVar(x + a, b - a + 2, x + b + 2, ""))
    for ivs in [*per_track.values(), *per_m3.values()]:
        m.AddNoOverlap(ivs)
    m.Maximize(sum(z for lst in dbl.values() for _, z in lst))
    solver = _solver(p, min(p.time_limit, p.route_limit))
    status = solver.Solve(m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        log.info("stage 2 width %d row %d: %s", width, r, solver.StatusName(status))
        if _EXPLAIN:
            log.info("conflicting nets: %s", [assume[i] for i in
                                              solver.SufficientAssumptionsForInfeasibility()])
        return None
    trunks, contacts = [], []
    for nr in rows:
        layer, t = next(lt for lt, b in choice[nr.net].items() if solver.Value(b))
        lo, hi = spans[(nr.net, layer, t)]
        trunks.append(Trunk(nr.net, r, t, lo, hi, nr.left_port, layer, nr.right_port))
        for ref in nr.pins:
            if ref.pin.bar or (layer == "met1" and t not in ref.pin.tracks):
                continue
            key = ("m", ref.inst, ref.pin.name)
            d = next((t2 for t2, z in dbl.get(key, []) if solver.Value(z)), None)
            c = ref.col(pos)
            if layer == "met1":
                contacts.append(Contact("mcon", nr.net, r, c, t, d))
            else:
                land, c2 = next((tt, cc) for tt, cc, y in landing[(nr.net, c, t)]
                                if solver.Value(y))
                contacts.append(Contact("stack", nr.net, r, c, land, None, t,
                                        c2 if c2 != c else None))
        if f"v:{nr.net}" in pos:
            d = next((t2 for t2, z in dbl.get(("v", nr.net), []) if solver.Value(z)), None)
            contacts.append(Contact("via1" if layer == "met1" else "via2", nr.net, r,
                                    pos[f"v:{nr.net}"], t, d))
    return trunks, contacts, solver.StatusName(status)


def solve(pb: Problem, p: Params = Params()) -> Placement:
    """Place and route at the smallest width (from the row lower bound up) where both
    stages succeed."""
    t0 = time.perf_counter()
    lower = pb.min_width - (2 * merging.bound(pb) if p.merge else 0)
    width = max(lower, round((lower - LEFT - RIGHT) / p.fill) + LEFT + RIGHT)
    # the lower bound grows with the inner taps the rows need
    width += TAP_W * max(0, (width - LEFT - RIGHT) // (TAP_PITCH - TAP_W))
    width = max(width, p.min_width)
    tried = []
    for _ in range(p.max_widen):
        for cap in (p.cap, p.cap - 1):    # a route that fails gets one track more slack
            q = Params(**{**p.__dict__, "cap": cap})
            pos = place(pb, width, q)
            if not pos:
                tried.append(f"{width}/{cap}: placement")
                break
            routed = route(pb, width, pos, q)
            if routed:
                statuses = {st for _t, _c, st in routed}
                return assemble(pb, width, pos, routed, "cpsat",
                                "OPTIMAL" if statuses == {"OPTIMAL"} else "FEASIBLE",
                                time.perf_counter() - t0,
                                {"widths_tried": len(tried) + 1, "time_limit": q.time_limit,
                                 "workers": q.workers, "seed": q.seed, "cap": q.cap,
                                 "merges": len(merging.merged_pairs(pb, pos))})
            tried.append(f"{width}/{cap}: routing")
        width += max(2, width // 25)
    raise CheckFailed(f"{pb.netlist.name}: no routable placement up to width {width} "
                      f"({'; '.join(tried)}); raise --time-limit")
