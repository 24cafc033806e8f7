"""Redundant-cut pass after routing: a second mcon / via1 wherever the drawn slice holds
one cut and the metal around it already leaves room for two.

The router doubles the cuts it places itself (a pad on the neighbouring track), but a
slice pad can also widen the metal over a cell's own single cut (a via1 stacked on a
cell's mcon, say) so that a second cut fits there.  This pass reads the flattened slice
(GDS written by Magic), groups the mcon cuts by (li piece, met1 piece) and the via1 cuts
by (met1 piece, met2 piece), and for every group of one cut asks ``tech.cutfit`` for a
site one cut space away inside the same enclosure zones the single-cut counter uses.
Each site is painted into the slice cell (never into a leaf cell); the metal is already
there, so nothing else changes.  It is the post-route redundant-via step of a standard
flow, and the slice's own DRC / LVS checks run on its result.
"""
from __future__ import annotations

import logging
from pathlib import Path

import klayout.db as db

from umpassadder import tools
from umpassadder.cells.geometry import Drawing, Rect
from umpassadder.tech import layers as L
from umpassadder.tech.cutfit import Pieces, local, mcon_zones, second_site, via1_zones
from umpassadder.tech.layers import GDS
from umpassadder.tech.pitch import VIA1_PAD
from umpassadder.tech.rules import R

log = logging.getLogger(__name__)

_REACH = 20 * R.LICON_W.nm


def _region(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    idx = layout.find_layer(*GDS[name])
    return db.Region() if idx is None else db.Region(top.begin_shapes_rec(idx)).merged()


def _singles(cuts: db.Region, keys: list[Pieces]) -> list[db.Box]:
    groups: dict[tuple[int, ...], list[db.Box]] = {}
    for poly in cuts.each():
        box = poly.bbox()
        groups.setdefault(tuple(k.at(box.center()) for k in keys), []).append(box)
    return [b[0] for k, b in groups.items() if len(b) == 1 and min(k) >= 0]


def sites(gds: Path, top: str) -> list[tuple[str, Rect]]:
    """(Magic type, box in nm) of every second cut that fits beside a single one."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    li, m1, m2 = (_region(layout, cell, n) for n in ("li", "met1", "met2"))
    mcon, via1 = _region(layout, cell, "mcon"), _region(layout, cell, "via1")
    li_p, m1_p, m2_p = Pieces(li), Pieces(m1), Pieces(m2)
    dbu_nm = round(layout.dbu * 1000)
    out: list[tuple[str, Rect]] = []
    for cut in _singles(mcon, [li_p, m1_p]):
        box = second_site(mcon_zones(local(li, cut, _REACH), local(m1, cut, _REACH)), cut,
                          R.MCON_S.nm // dbu_nm)
        if box is not None:
            out.append((L.MCON, Rect(box.left * dbu_nm, box.bottom * dbu_nm,
                                     box.right * dbu_nm, box.top * dbu_nm)))
    grow = (VIA1_PAD - R.VIA1_W.nm) // 2      # Magic draws a via1 as its 0.29 region
    for cut in _singles(via1, [m1_p, m2_p]):
        box = second_site(via1_zones(local(m1, cut, _REACH), local(m2, cut, _REACH)), cut,
                          R.VIA1_S.nm // dbu_nm)
        if box is not None:
            # one via1 region over both cuts: Magic lays the two cuts out in it (two
            # separate regions would stand closer than its via1 region spacing)
            both = box + cut
            out.append((L.VIA1, Rect(both.left * dbu_nm - grow, both.bottom * dbu_nm - grow,
                                     both.right * dbu_nm + grow, both.top * dbu_nm + grow)))
    return out


def add_redundant_cuts(folder: Path, name: str, search: list[Path]) -> int:
    """Add the second cuts to ``folder``/``name``.mag in place; returns how many."""
    paths = "\n".join(f"addpath {p.resolve()}" for p in search)
    gds = folder / f"{name}.redundant.gds"
    tools.magic(f"{paths}\nload {name}\nselect top cell\ngds write {gds.resolve()}", folder,
                log_name=f"{name}_redundant_gds.log")
    found = sites(gds, name)
    gds.unlink()
    if found:
        d = Drawing(name)
        for mtype, r in found:
            d.paint(mtype, r)
        tools.magic(f"{paths}\nload {name}\nselect top cell\nedit\n{d.to_tcl()}save {name}",
                    folder, log_name=f"{name}_redundant.log")
    log.info("%s: %d redundant cut(s) added after routing", name, len(found))
    return len(found)
