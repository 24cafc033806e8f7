"""Where cuts fit: the zone a cut may occupy and the cuts that fit in line through one.

Shared by the single-cut counter (verify/cuts.py) and the redundant-cut pass that adds a
second cut after routing (slices/redundant.py), so both apply the same rules from the
table.  A *zone* is the area where a cut box may lie: the enclosing layers eroded by their
enclosure rules, for each way of meeting a one-direction rule (e1 on the x sides and e on
the y sides, or e on x and e1 on y).  Along an axis, the *strip* is the piece of the zone
that has the cut's own width across it and holds the cut; Magic's squares rule
(``cuts_that_fit``) says how many cuts fit along it.
"""
from __future__ import annotations

import klayout.db as db

from umpassadder.tech.rules import R, Rule, cuts_that_fit

_BIG = 10_000_000  # dbu: "across everything"


class Pieces:
    """The merged polygons of a layer, looked up by a point."""

    def __init__(self, region: db.Region) -> None:
        self.polys = list(region.each())
        self.boxes = [p.bbox() for p in self.polys]

    def at(self, pt: db.Point) -> int:
        for i, (box, poly) in enumerate(zip(self.boxes, self.polys)):
            if box.contains(pt) and poly.inside(pt):
                return i
        return -1


def enc_options(all_round: Rule | None, one_dir: Rule) -> list[tuple[int, int]]:
    """(x, y) erosions (nm) for the two ways of meeting an all-round + one-direction rule."""
    e = all_round.nm if all_round is not None else 0
    e1 = max(e, one_dir.nm)
    return [(e1, e), (e, e1)]


def local(region: db.Region, cut: db.Box, reach: int) -> db.Region:
    """The part of a region near a cut (keeps the zone algebra small)."""
    return region & db.Region(cut.enlarged(reach, reach))


def strip(zone: db.Region, cut: db.Box, axis: str) -> db.Box | None:
    """Bounding box of the zone strip through the cut along ``axis`` (None: the cut
    itself is not wholly inside the zone)."""
    if axis == "x":
        band = db.Region(db.Box(-_BIG, cut.bottom, _BIG, cut.top))
        holes = (band - zone).sized(0, _BIG, 2)
    else:
        band = db.Region(db.Box(cut.left, -_BIG, cut.right, _BIG))
        holes = (band - zone).sized(_BIG, 0, 2)
    covered = (band & zone) - holes
    centre = cut.center()
    for poly in covered.each():
        if poly.inside(centre):
            if not (db.Region(cut) - db.Region(poly)).is_empty():
                return None
            return poly.bbox()
    return None


def in_line(zone: db.Region, cut: db.Box, axis: str) -> int:
    """Length (dbu) of the zone strip with the cut's width across, through the cut."""
    box = strip(zone, cut, axis)
    if box is None:
        return 0
    return box.width() if axis == "x" else box.height()


def max_in_line(zones: list[db.Region], cut: db.Box, cut_nm: int, space_nm: int) -> int:
    """Most cuts that fit in line through ``cut`` over every zone and both axes."""
    best = 0
    for zone in zones:
        for axis in ("x", "y"):
            best = max(best, cuts_that_fit(in_line(zone, cut, axis), cut_nm, space_nm))
    return best


def second_site(zones: list[db.Region], cut: db.Box, space_nm: int) -> db.Box | None:
    """A box for a second cut in line with ``cut``, as close to it as the squares rule
    allows (one cut space away), inside one zone; None where none fits."""
    best: tuple[int, db.Box] | None = None
    for zone in zones:
        for axis in ("x", "y"):
            s = strip(zone, cut, axis)
            if s is None:
                continue
            size = cut.width() if axis == "x" else cut.height()
            lo, hi = (s.left, s.right) if axis == "x" else (s.bottom, s.top)
            at = cut.left if axis == "x" else cut.bottom
            for pos in (at + size + space_nm, at - size - space_nm):
                if lo <= pos and pos + size <= hi:
                    box = cut.moved(pos - at, 0) if axis == "x" else cut.moved(0, pos - at)
                    key = abs(pos - at)
                    if best is None or key < best[0]:
                        best = (key, box)
    return best[1] if best else None


def mcon_zones(li: db.Region, met1: db.Region) -> list[db.Region]:
    """Where an mcon may lie: inside li (ct.4: enclosure 0) and met1 eroded by met1.4/.5."""
    return [li & met1.sized(-ex, -ey, 2) for ex, ey in enc_options(R.M1_ENC_MCON, R.M1_ENC_MCON_1D)]


def via1_zones(met1: db.Region, met2: db.Region) -> list[db.Region]:
    """Where a via1 may lie: met1 and met2 each eroded by their enclosure rules."""
    return [met1.sized(-ax, -ay, 2) & met2.sized(-bx, -by, 2)
            for ax, ay in enc_options(R.M1_ENC_VIA1, R.M1_ENC_VIA1_1D)
            for bx, by in enc_options(R.M2_ENC_VIA1, R.M2_ENC_VIA1_1D)]
