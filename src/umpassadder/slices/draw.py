"""Draw a placed and routed slice as a hierarchical Magic layout (.mag).

The leaf cells (and taps, ends, filler) are placed as subcells, rows flipped about
shared rails; the routing (met1 trunks, mcons on pins, via1s, met2 verticals, the power
straps) and the port labels are painted in the slice cell itself.
"""
from __future__ import annotations

import shutil
import tempfile
from pathlib import Path

from umpassadder import tools
from umpassadder.cells import library
from umpassadder.cells.geometry import Drawing, Rect
from umpassadder.cells.magfile import Placement as MagPlacement
from umpassadder.cells.magfile import normalise, write_hier
from umpassadder.slices.placement import Placement
from umpassadder.slices.redundant import add_redundant_cuts
from umpassadder.slices.problem import RIGHT
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.tech import layers as L
from umpassadder.tech.pitch import H, M1_TRACK_W, TRACK, VIA1_PAD, VPWR_STRAP_X, col_x, track_y
from umpassadder.tech.rules import R, cuts_that_fit

HALF_CUT = R.MCON_W.nm // 2
HALF_PAD = VIA1_PAD // 2
VIA_1D = R.M1_ENC_VIA1_1D.nm - R.M1_ENC_VIA1.nm     # met1/met2 past a via1 region, one direction
# trunk end past the last contact centre: covers an mcon (met1.5) and a via1 (via.5a)
TRUNK_EXT = max(HALF_CUT + R.M1_ENC_MCON_1D.nm, HALF_PAD + VIA_1D)
HALF_M1 = M1_TRACK_W // 2
HALF_M2 = VIA1_PAD // 2    # met2 verticals are as wide as a via1 pad (met2.5 holds along them)
STRAP_W = 2 * R.VIA1_W.nm + R.VIA1_S.nm + 2 * (VIA1_PAD - R.VIA1_W.nm) // 2   # two via1 cuts


def row_y(pl: Placement, row: int, track: int) -> int:
    """Global y of a cell-coordinate track in a row (odd rows are flipped)."""
    base = row * H
    return base + (H - track_y(track) if row % 2 else track_y(track))


def strap_x(width: int) -> tuple[int, int]:
    """Centres of the VGND strap (over the right tap) and the VPWR strap (fixed, over the
    left tap, so stacked slices share it)."""
    return col_x(width - RIGHT + 1), VPWR_STRAP_X


def _routing(pl: Placement, nl: SliceNetlist) -> Drawing:
    d = Drawing(nl.name, width=pl.width * TRACK, height=pl.rows * H)
    vias: dict[str, list[tuple[int, int]]] = {}
    for t in pl.trunks:
        y = row_y(pl, t.row, t.track)
        x0 = 0 if t.left_port else col_x(t.x0) - TRUNK_EXT
        x1 = col_x(t.x1) + TRUNK_EXT
        d.paint(L.M1, Rect(x0, y - HALF_M1, x1, y + HALF_M1))
    for c in pl.contacts:
        x = col_x(c.col)
        y = row_y(pl, c.row, c.track)
        ys = [y] + ([row_y(pl, c.row, c.double)] if c.double is not None else [])
        if c.kind == "mcon":
            for yy in ys:
                d.paint(L.MCON, Rect(x - HALF_CUT, yy - HALF_CUT, x + HALF_CUT, yy + HALF_CUT))
            # pad over two mcons: met1.5 in x, ct.4 in y
            hx, hy = HALF_CUT + R.M1_ENC_MCON_1D.nm, HALF_CUT + R.M1_ENC_MCON.nm
        else:
            for yy in ys:
                d.paint(L.VIA1, Rect(x - HALF_PAD, yy - HALF_PAD, x + HALF_PAD, yy + HALF_PAD))
                vias.setdefault(c.net, []).append((x, yy))
            hx, hy = HALF_PAD + VIA_1D, HALF_PAD
        if len(ys) == 2:
            lo, hi = sorted(ys)
            d.paint(L.M1, Rect(x - hx, lo - hy, x + hx, hi + hy))
            if c.kind == "via1":
                d.paint(L.M2, Rect(x - HALF_M2, lo - hy - VIA_1D, x + HALF_M2, hi + hy + VIA_1D))
    top = pl.rows * H
    for v in pl.verticals:
        x = col_x(v.col)
        ys = [y for _, y in vias.get(v.net, [])]
        lo = 0 if v.row_lo < 0 else min(ys) - HALF_PAD - VIA_1D
        hi = top if v.row_hi >= pl.rows else max(ys) + HALF_PAD + VIA_1D
        d.paint(L.M2, Rect(x - HALF_M2, lo, x + HALF_M2, hi))
    # power straps: met2 over the right end, two via1 cuts on every rail of their net.
    # On the slice's edge rails the via sits inside the slice on a met1 pad, so nothing
    # crosses the outline (slices of other widths abut there).
    gx, px = strap_x(pl.width)
    half_s = STRAP_W // 2
    for net, sx in (("VGND", gx), ("VPWR", px)):
        d.paint(L.M2, Rect(sx - half_s, 0, sx + half_s, top))
        first = 0 if net == "VGND" else H
        for yr in range(first, top + 1, 2 * H):
            if yr == 0:
                y0 = VIA_1D
            elif yr == top:
                y0 = top - VIA_1D - VIA1_PAD
            else:
                y0 = yr - HALF_PAD
            if yr in (0, top):
                py0, py1 = (0, y0 + VIA1_PAD + VIA_1D) if yr == 0 else (y0 - VIA_1D, top)
                d.paint(L.M1, Rect(sx - half_s - VIA_1D, py0, sx + half_s + VIA_1D, py1))
            d.paint(L.VIA1, Rect(sx - half_s, y0, sx + half_s, y0 + VIA1_PAD))
        d.label(net, L.M2, Rect(sx - STRAP_W // 2, top // 2 - HALF_PAD, sx + STRAP_W // 2,
                                top // 2 + HALF_PAD), "inout", "ground" if net == "VGND" else "power")
    for p in nl.ports:
        if p.side == "left":
            tr = next(t for t in pl.trunks if t.net == p.name and t.row == p.row)
            y = row_y(pl, p.row, tr.track)
            d.label(p.name, L.M1, Rect(0, y - HALF_M1, M1_TRACK_W, y + HALF_M1), p.direction)
        else:
            v = next(v for v in pl.verticals if v.net == p.name)
            x = col_x(v.col)
            y0 = 0 if p.side == "bottom" else top - VIA1_PAD
            d.label(p.name, L.M2, Rect(x - HALF_M2, y0, x + HALF_M2, y0 + VIA1_PAD), p.direction)
    assert cuts_that_fit(STRAP_W, R.VIA1_W.nm, R.VIA1_S.nm, (VIA1_PAD - R.VIA1_W.nm) // 2) == 2
    return d


def write_mag(pl: Placement, nl: SliceNetlist, out: Path, cells_of: dict[str, str],
              redundant: bool = True) -> Path:
    """Write ``<slice>.mag`` in ``out`` (the slice cell: subcells + routing); with
    ``redundant``, the post-route pass adds second cuts where they fit."""
    out.mkdir(parents=True, exist_ok=True)
    placements: list[MagPlacement] = []
    used = set()
    for name, (row, x) in sorted(pl.cells.items()):
        cell = cells_of[name]
        used.add(cell)
        placements.append(MagPlacement(cell, name, x * TRACK, row * H, flip_y=row % 2 == 1,
                                       height=H))
    for i, (cell, row, x) in enumerate(pl.fill):
        used.add(cell)
        placements.append(MagPlacement(cell, f"fill_{row}_{x}", x * TRACK, row * H,
                                       flip_y=row % 2 == 1, height=H))
    dirs = {c: library.spec(c).folder for c in used}
    with tempfile.TemporaryDirectory(prefix=f"slice_{nl.name}_") as tmp:
        tmpd = Path(tmp)
        route = _routing(pl, nl)
        route.name = f"{nl.name}_route"
        write_hier(tmpd / f"{nl.name}_pl.mag", placements, dirs)
        script = "\n".join([*(f"addpath {p.resolve()}" for p in dirs.values()),
                            f"addpath {tmpd}", "tech unlock *",
                            f"load {nl.name}_pl", f"cellname rename {nl.name}_pl {nl.name}",
                            "select top cell", "edit", route.to_tcl(),
                            f"property FIXED_BBOX {{0 0 {pl.width * TRACK // 5} {pl.rows * H // 5}}}",
                            f"save {nl.name}"])
        tools.magic(script, tmpd)
        if redundant:
            add_redundant_cuts(tmpd, nl.name, [*dirs.values(), tmpd])
        src = tmpd / f"{nl.name}.mag"
        normalise(src)
        dst = out / f"{nl.name}.mag"
        shutil.copyfile(src, dst)
    return dst
