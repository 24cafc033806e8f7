"""Draw a placed and routed slice as a hierarchical Magic layout (.mag).

The leaf cells (and taps, ends, filler) are placed as subcells, rows flipped about
shared rails; the routing (met1 trunks, mcons on pins, via1s, met2 verticals, the power
straps) and the port labels are painted in the slice cell itself, the labels numbered in
the slice's port order (``slices.cdl.slice_ports``).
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
from umpassadder.slices.cdl import slice_ports
from umpassadder.slices.placement import Placement
from umpassadder.slices.redundant import add_redundant_cuts
from umpassadder.slices.problem import RIGHT
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.tech import layers as L
from umpassadder.tech.pitch import (H, M1_TRACK_W, M3_TRACK_W, TRACK, VIA1_PAD, VIA2_PAD,
                                    VPWR_STRAP_X, col_x, track_y)
from umpassadder.tech.rules import R, cuts_that_fit

HALF_CUT = R.MCON_W.nm // 2
HALF_PAD = VIA1_PAD // 2
VIA_1D = R.M1_ENC_VIA1_1D.nm - R.M1_ENC_VIA1.nm     # met1/met2 past a via1 region, one direction
# trunk end past the last contact centre: covers an mcon (met1.5) and a via1 (via.5a)
TRUNK_EXT = max(HALF_CUT + R.M1_ENC_MCON_1D.nm, HALF_PAD + VIA_1D)
HALF_M1 = M1_TRACK_W // 2
HALF_M2 = VIA1_PAD // 2    # met2 verticals are as wide as a via1 pad (met2.5 holds along them)
HALF_V2 = VIA2_PAD // 2
EDGE_PIN_HALF = HALF_M2 + R.M2_S.nm // 2   # a carry pin on the bottom / top edge: 0.45 um wide
V2_1D = R.M2_ENC_VIA2_1D.nm - R.M2_ENC_VIA2.nm     # met2 past a via2 region, one direction (y)
HALF_M3 = M3_TRACK_W // 2
M3_EXT = HALF_M3           # a met3 trunk reaches past its end via2 by the met3 enclosure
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
    m2_pads: dict[str, list[Rect]] = {}
    for t in pl.trunks:
        y = row_y(pl, t.row, t.track)
        if t.layer == "met3":
            x0 = 0 if t.left_port else col_x(t.x0) - M3_EXT
            d.paint(L.M3, Rect(x0, y - HALF_M3, col_x(t.x1) + M3_EXT, y + HALF_M3))
            continue
        x0 = 0 if t.left_port else col_x(t.x0) - TRUNK_EXT
        x1 = pl.width * TRACK if t.right_port else col_x(t.x1) + TRUNK_EXT
        d.paint(L.M1, Rect(x0, y - HALF_M1, x1, y + HALF_M1))
    for c in pl.contacts:
        x = col_x(c.col)
        y = row_y(pl, c.row, c.track)
        ys = [y] + ([row_y(pl, c.row, c.double)] if c.double is not None else [])
        if c.kind == "stack" and c.land_col is not None:
            # mcon on the pin, a met1 jog to the landing column, the rest of the stack there
            xl = col_x(c.land_col)
            d.paint(L.MCON, Rect(x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT))
            d.paint(L.M1, Rect(min(x, xl) - TRUNK_EXT, y - HALF_M1, max(x, xl) + TRUNK_EXT, y + HALF_M1))
            x = xl
            d.paint(L.VIA1, Rect(x - HALF_PAD, y - HALF_PAD, x + HALF_PAD, y + HALF_PAD))
        if c.kind in ("stack", "via2"):
            # via2 onto the met3 trunk over a met2 pad (stack, with a stub down to its via1)
            # or on the vertical (via2)
            y3 = row_y(pl, c.row, c.to_track if c.kind == "stack" and c.to_track is not None
                       else c.track)
            d.paint(L.VIA2, Rect(x - HALF_V2, y3 - HALF_V2, x + HALF_V2, y3 + HALF_V2))
            # met2 round the via2 region (via2.4a along y), and a stub down to the via1 as
            # wide as a vertical
            pad = Rect(x - HALF_V2, y3 - HALF_V2 - V2_1D, x + HALF_V2, y3 + HALF_V2 + V2_1D)
            d.paint(L.M2, pad)
            m2_pads.setdefault(c.net, []).append(pad)
            if y != y3:
                lo, hi = sorted((y, y3))
                d.paint(L.M2, Rect(x - HALF_M2, lo - HALF_PAD - VIA_1D, x + HALF_M2,
                                   hi + HALF_PAD + VIA_1D))
            vias.setdefault(c.net, []).append((x, y3))
        if c.kind == "via2":
            continue
        if c.kind == "stack" and c.land_col is not None:
            continue
        if c.kind == "stack":
            # mcon on the pin, via1 up to the met2 pad
            d.paint(L.VIA1, Rect(x - HALF_PAD, y - HALF_PAD, x + HALF_PAD, y + HALF_PAD))
        if c.kind in ("mcon", "stack"):
            for yy in ys:
                d.paint(L.MCON, Rect(x - HALF_CUT, yy - HALF_CUT, x + HALF_CUT, yy + HALF_CUT))
            # pad over the mcon(s): met1.5 in x, ct.4 in y; a stack's via1 needs via.5a in x
            hx, hy = HALF_CUT + R.M1_ENC_MCON_1D.nm, HALF_CUT + R.M1_ENC_MCON.nm
            if c.kind == "stack":
                hx = max(hx, HALF_PAD + VIA_1D)
                d.paint(L.M1, Rect(x - hx, y - hy, x + hx, y + hy))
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
    # two via2 pads of one net in neighbouring columns at one height (a pin beside its
    # own vertical) would stand closer than met2 spacing: join them
    for pads in m2_pads.values():
        for a_ in pads:
            for b_ in pads:
                if 0 < b_.x0 - a_.x1 < R.M2_S.nm and a_.y0 < b_.y1 and b_.y0 < a_.y1:
                    d.paint(L.M2, Rect(a_.x1, max(a_.y0, b_.y0), b_.x0, min(a_.y1, b_.y1)))
    top = pl.rows * H
    for v in pl.verticals:
        x = col_x(v.col)
        ys = [y for xx, y in vias.get(v.net, []) if xx == x]
        lo = 0 if v.row_lo < 0 else min(ys) - HALF_V2 - V2_1D
        hi = top if v.row_hi >= pl.rows else max(ys) + HALF_V2 + V2_1D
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
    right_edge = pl.width * TRACK
    for p in nl.ports:
        if p.side in ("left", "right"):
            tr = next(t for t in pl.trunks if t.net == p.name and t.row == p.row)
            y = row_y(pl, p.row, tr.track)
            x0 = 0 if p.side == "left" else right_edge - (M3_TRACK_W if tr.layer == "met3"
                                                          else M1_TRACK_W)
            if tr.layer == "met3":
                d.label(p.name, L.M3, Rect(x0, y - HALF_M3, x0 + M3_TRACK_W, y + HALF_M3),
                        p.direction)
            else:
                d.label(p.name, L.M1, Rect(x0, y - HALF_M1, x0 + M1_TRACK_W, y + HALF_M1),
                        p.direction)
        else:
            # the pin is the whole run of the vertical from the edge to its nearest via
            # pad: a router's via on it then stays on the pin (the slice is opaque beside)
            v = next(v for v in pl.verticals if v.net == p.name)
            x = col_x(v.col)
            ys = [y for xx, y in vias.get(v.net, []) if xx == x]
            reach = HALF_V2 + V2_1D
            if p.side == "bottom":
                y0, y1 = 0, max(VIA1_PAD, min(ys) - reach) if ys else VIA1_PAD
            else:
                y0, y1 = min(top - VIA1_PAD, max(ys) + reach) if ys else top - VIA1_PAD, top
            # and wider than the vertical: a router's via landing on it (met2 past the cut
            # in one direction) stays on the pin
            pin = Rect(x - EDGE_PIN_HALF, y0, x + EDGE_PIN_HALF, y1)
            d.paint(L.M2, pin)
            d.label(p.name, L.M2, pin, p.direction)
    assert cuts_that_fit(STRAP_W, R.VIA1_W.nm, R.VIA1_S.nm, (VIA1_PAD - R.VIA1_W.nm) // 2) == 2
    d.number_ports(slice_ports(nl))
    return d


def library_width(cell: str) -> int:
    """Width (nm) of a leaf cell, from its generator."""
    from umpassadder.slices.abstract import abstract
    return abstract(cell).ncols * TRACK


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
                                       flip_x=name in pl.flipped,
                                       width=library_width(cell), height=H))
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
