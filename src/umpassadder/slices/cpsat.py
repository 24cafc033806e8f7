"""The CP-SAT place-and-route of a slice (OR-Tools), in two solves of one formulation.

Stage 1 (``place``), one model for the whole slice, started from the greedy placer:
* cell x positions per row (columns of the track pitch), no overlap with each other or
  with the fixed taps;
* one met2 vertical per net that spans rows (or an edge), on an even column (the carry
  column for the carry ports); verticals do not overlap in (column, rows);
* per net and row a met1 trunk covering its pins, its vertical and, for a left port,
  column 0; a cumulative constraint per row keeps every column crossed by at most
  ``cap`` + excess trunks and cell met1 bars (of the 8 signal tracks);
* objective: density excess (must reach 0), then trunk length.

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
from umpassadder.slices.assemble import assemble, row_taps
from umpassadder.slices.placement import Contact, Placement, Trunk
from umpassadder.slices.problem import END_W, LEFT, RIGHT, TAP_PITCH, TAP_W, Problem
from umpassadder.tech.pitch import FIRST_SIGNAL_COL, M1_TRACKS

log = logging.getLogger(__name__)


@dataclass(frozen=True)
class Params:
    time_limit: float = 3.0   # deterministic seconds per CP-SAT solve
    workers: int = 8
    seed: int = 1
    cap: int = len(M1_TRACKS) - 1   # trunks + bars allowed across one column (one track spare)
    fill: float = 0.90        # first width tried: the widest row filled to this fraction
    route_limit: float = 1.0  # deterministic seconds per row in stage 2
    redundant: bool = True    # add redundant cuts (--contacts 2)
    max_widen: int = 12       # width steps tried before giving up


def _solver(p: Params, limit: float | None = None) -> cp_model.CpSolver:
    s = cp_model.CpSolver()
    s.parameters.random_seed = p.seed
    s.parameters.num_workers = p.workers
    s.parameters.interleave_search = True
    s.parameters.max_deterministic_time = p.time_limit if limit is None else limit
    return s


def _cells(m: cp_model.CpModel, pb: Problem, width: int, hint: dict[str, int]
           ) -> dict[str, cp_model.IntVar]:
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
        for inst in insts:
            w = pb.cells[inst.cell].ncols
            x = m.NewIntVar(LEFT, width - RIGHT - w, f"x_{inst.name}")
            xs[inst.name] = x
            ivs.append(m.NewFixedSizeIntervalVar(x, w, f"iv_{inst.name}"))
        m.AddNoOverlap(ivs)
    return xs


def _verticals(m: cp_model.CpModel, pb: Problem, width: int) -> dict[str, cp_model.IntVar]:
    vcol: dict[str, cp_model.IntVar] = {}
    boxes_x, boxes_y = [], []
    for sp in pb.spans:
        if sp.fixed_col is not None:
            v = m.NewConstant(sp.fixed_col)
        else:
            k = m.NewIntVar(FIRST_SIGNAL_COL // 2, (width - RIGHT - 2) // 2, f"k_{sp.net}")
            v = m.NewIntVar(FIRST_SIGNAL_COL, width - RIGHT - 2, f"v_{sp.net}")
            m.Add(v == 2 * k)
        vcol[sp.net] = v
        boxes_x.append(m.NewFixedSizeIntervalVar(v, 2, f"vx_{sp.net}"))
        boxes_y.append(m.NewFixedSizeIntervalVar(sp.lo + 1, sp.hi - sp.lo + 1, f"vy_{sp.net}"))
    if boxes_x:
        m.AddNoOverlap2D(boxes_x, boxes_y)
    return vcol


def place_global(pb: Problem, width: int, p: Params, hint: dict[str, int] | None = None
                 ) -> tuple[dict[str, int], int] | None:
    """Stage 1 in one model: cell positions of all rows and the verticals together, the
    per-row cumulative density with a penalised excess; ``hint`` starts the search."""
    m = cp_model.CpModel()
    xs = _cells(m, pb, width, hint or {})
    vcol = _verticals(m, pb, width)
    if hint:
        for k, v in xs.items():
            m.AddHint(v, hint[k])
        for sp in pb.spans:
            if sp.fixed_col is None and f"v:{sp.net}" in hint:
                m.AddHint(vcol[sp.net], hint[f"v:{sp.net}"])
    load: dict[int, list] = {}
    wire = []
    for nr in pb.netrows:
        pts = [xs[ref.inst] + ref.pin.col for ref in nr.pins]
        pts += [xs[ref.inst] + ref.pin.bar[2] for ref in nr.pins if ref.pin.bar]
        if nr.left_port:
            pts.append(m.NewConstant(0))
        if nr.net in vcol:
            pts.append(vcol[nr.net])
        lo, hi = m.NewIntVar(0, width, ""), m.NewIntVar(0, width, "")
        m.AddMinEquality(lo, pts)
        m.AddMaxEquality(hi, pts)
        size = m.NewIntVar(2, width + 2, "")
        m.Add(size == hi - lo + 2)
        wire.append(hi - lo)
        load.setdefault(nr.row, []).append(m.NewIntervalVar(lo, size, hi + 2, ""))
    for r, insts in enumerate(pb.rows):
        for inst in insts:
            for bar in pb.cells[inst.cell].obstructions:
                if not _is_pin_bar(pb, inst.name, bar):
                    _t, a, b = bar
                    load.setdefault(r, []).append(
                        m.NewFixedSizeIntervalVar(xs[inst.name] + a, b - a + 2, ""))
    excess = []
    for ivs in load.values():
        e = m.NewIntVar(0, len(ivs), "")
        m.AddCumulative(ivs, [1] * len(ivs), e + p.cap)
        excess.append(e)
    m.Minimize(1000 * sum(excess) + sum(wire) + sum(10 * (sp.hi - sp.lo) for sp in pb.spans))
    solver = _solver(p)
    status = solver.Solve(m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        log.info("stage 1 (global) width %d: %s", width, solver.StatusName(status))
        return None
    exc = sum(solver.Value(e) for e in excess)
    log.info("stage 1 (global) width %d: %s, density excess %d", width, solver.StatusName(status), exc)
    pos = {k: solver.Value(v) for k, v in xs.items()}
    pos.update({f"v:{k}": solver.Value(v) for k, v in vcol.items()})
    return pos, exc


def place(pb: Problem, width: int, p: Params) -> dict[str, int] | None:
    """Stage 1: the greedy placer's packing as the starting point of the global model;
    positions and ``v:<net>`` columns, or None unless the density excess reaches 0."""
    start = greedy.place(pb, width, p.cap)
    if start is None:
        log.info("stage 1 width %d: cells do not fit", width)
        return None
    got = place_global(pb, width, p, start)
    if got is None or got[1]:
        return None
    return got[0]


def _is_pin_bar(pb: Problem, inst: str, bar: tuple[int, int, int]) -> bool:
    return any(nr.bar_inst == inst and nr.bar == bar for nr in pb.netrows)


def route(pb: Problem, width: int, pos: dict[str, int], p: Params
          ) -> list[tuple[list[Trunk], list[Contact], str]] | None:
    """Stage 2: tracks and redundant cuts, row by row; None if a row does not route."""
    out = []
    for r, insts in enumerate(pb.rows):
        m = cp_model.CpModel()
        per_track: dict[int, list] = {}
        rows = [nr for nr in pb.netrows if nr.row == r]
        choice: dict[str, dict[int, cp_model.IntVar]] = {}
        owned: dict[tuple[str, tuple[int, int, int]], list] = {}
        for nr in rows:
            for t in nr.tracks:
                for ref in nr.via_bars(t):
                    owned.setdefault((ref.inst, ref.pin.via_bar), [])
        dbl: dict[tuple, list[tuple[int, cp_model.IntVar]]] = {}
        # redundant-cut pads by (net, column, track): an mcon on a pin and the via1 of the
        # net's vertical in the same column share one met1 pad there
        pads: dict[tuple[str, int, int], list[cp_model.IntVar]] = {}
        spans: dict[tuple[str, int], tuple[int, int]] = {}
        for nr in rows:
            cols = [pos[ref.inst] + ref.pin.col for ref in nr.pins]
            cols += [pos[ref.inst] + ref.pin.bar[2] for ref in nr.pins if ref.pin.bar]
            if nr.left_port:
                cols.append(0)
            if f"v:{nr.net}" in pos:
                cols.append(pos[f"v:{nr.net}"])
            bs = {}
            for t in nr.tracks:
                extra = []
                for ref in nr.via_bars(t):      # run into the cell's bar: cover it
                    _bt, a, b = ref.pin.via_bar
                    extra += [pos[ref.inst] + a, pos[ref.inst] + b]
                lo, hi = min(cols + extra), max(cols + extra)
                spans[(nr.net, t)] = (lo, hi)
                bt = m.NewBoolVar(f"t{t}")
                bs[t] = bt
                per_track.setdefault(t, []).append(
                    m.NewOptionalIntervalVar(lo, hi - lo + 2, hi + 2, bt, ""))
                for ref in nr.via_bars(t):
                    owned[(ref.inst, ref.pin.via_bar)].append(bt)
            m.AddExactlyOne(bs.values())
            choice[nr.net] = bs
            sites = [(("m", ref.inst, ref.pin.name), pos[ref.inst] + ref.pin.col, ref.pin.tracks)
                     for ref in nr.pins if not ref.pin.bar]
            if f"v:{nr.net}" in pos:
                sites.append((("v", nr.net), pos[f"v:{nr.net}"], M1_TRACKS))
            for key, col, allowed in (sites if p.redundant else []):
                zs = []
                for t in nr.tracks:
                    if t not in allowed:
                        continue             # reached through a bar: no contact here
                    for t2 in (t - 1, t + 1):
                        if t2 not in allowed or t2 not in M1_TRACKS:
                            continue
                        z = m.NewBoolVar("")
                        m.AddImplication(z, bs[t])
                        pads.setdefault((nr.net, col, t2), []).append(z)
                        zs.append(z)
                        dbl.setdefault(key, []).append((t2, z))
                if zs:
                    m.AddAtMostOne(zs)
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
        for ivs in per_track.values():
            m.AddNoOverlap(ivs)
        m.Maximize(sum(z for lst in dbl.values() for _, z in lst))
        solver = _solver(p, min(p.time_limit, p.route_limit))
        status = solver.Solve(m)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            log.info("stage 2 width %d row %d: %s", width, r, solver.StatusName(status))
            return None
        trunks, contacts = [], []
        for nr in rows:
            t = next(t for t, b in choice[nr.net].items() if solver.Value(b))
            lo, hi = spans[(nr.net, t)]
            trunks.append(Trunk(nr.net, r, t, lo, hi, nr.left_port))
            for ref in nr.pins:
                if ref.pin.bar or t not in ref.pin.tracks:
                    continue
                key = ("m", ref.inst, ref.pin.name)
                d = next((t2 for t2, z in dbl.get(key, []) if solver.Value(z)), None)
                contacts.append(Contact("mcon", nr.net, r, pos[ref.inst] + ref.pin.col, t, d))
            if f"v:{nr.net}" in pos:
                d = next((t2 for t2, z in dbl.get(("v", nr.net), []) if solver.Value(z)), None)
                contacts.append(Contact("via1", nr.net, r, pos[f"v:{nr.net}"], t, d))
        out.append((trunks, contacts, solver.StatusName(status)))
    return out


def solve(pb: Problem, p: Params = Params()) -> Placement:
    """Place and route at the smallest width (from the row lower bound up) where both
    stages succeed."""
    t0 = time.perf_counter()
    width = max(pb.min_width, round((pb.min_width - LEFT - RIGHT) / p.fill) + LEFT + RIGHT)
    # the lower bound grows with the inner taps the rows need
    width += TAP_W * max(0, (width - LEFT - RIGHT) // (TAP_PITCH - TAP_W))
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
                                 "workers": q.workers, "seed": q.seed, "cap": q.cap})
            tried.append(f"{width}/{cap}: routing")
        width += max(2, width // 25)
    raise CheckFailed(f"{pb.netlist.name}: no routable placement up to width {width} "
                      f"({'; '.join(tried)}); raise --time-limit")
