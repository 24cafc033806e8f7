"""Single-cut counter: contacts and vias that hold one cut where two would fit.

Yield wants two cuts wherever two fit.  On the flattened top cell of a GDS:

Contact regions (licon 66/44)
    A *diffusion terminal* is one connected piece of source/drain diffusion
    (diff 65/20 NOT poly: one terminal of one or more devices); a *tap* is one connected
    piece of tap (65/44).  The cuts of one region are the licon cuts that lie on the same
    terminal (or tap) piece AND under the same li (67/20) piece.  Cuts on poly (gate
    contacts) are not counted.

"Two would fit" (relaxed rules from ``tech.rules``)
    For a region with exactly one cut, the zone where a cut box may lie is computed from
    the enclosing layer eroded by the enclosure rule, for both ways of meeting the
    one-direction rule: enclosure e1 on the x sides and e on the y sides, or e on x and
    e1 on y (e = DIFF_ENC_LICON, e1 = DIFF_ENC_LICON_1D for diffusion and
    TAP_ENC_LICON_1D for taps; licon.5a's all-round value applies to taps too).  For
    diffusion the zone also keeps LICON_GATE_S away from every gate (poly AND diff, grown
    with square corners: conservative).  Then, along each axis, the strip of the zone
    that has the cut's own width across it (the line of cuts through the existing one)
    is measured through the existing cut, and ``cuts_that_fit(length, LICON_W, LICON_S)``
    (Magic's squares rule) says how many cuts fit in line.  If any option/axis gives
    two or more, the single cut is reported.  The li strip is not a limit: li can always
    be extended over the second cut (li.5 0.08 past a contact is the li strip's own
    rule), so the measure is the diffusion (tap) extent along the strip.

Vias (counted like contacts: a single via where two fit fails the check too)
    mcon 67/44 grouped by (li piece, met1 piece), zone = li (enclosure 0) AND met1 eroded
    by M1_ENC_MCON / M1_ENC_MCON_1D (both ways), cut MCON_W, space MCON_S.
    via1 68/44 grouped by (met1 piece, met2 piece), zone = met1 eroded by M1_ENC_VIA1 /
    M1_ENC_VIA1_1D AND met2 eroded by M2_ENC_VIA1 / M2_ENC_VIA1_1D (all four
    combinations), cut VIA1_W, space VIA1_S.

``single_cuts`` is ok iff no diffusion or tap region and no via region is single where
two fit.  A count of nothing is no pass: an unreadable GDS, a top cell with no contact or
via cut at all (an empty cell, or layers lost on the way), or diffusion / tap with no
licon on it (a layout whose devices have no contacts) raises CheckFailed naming it.
Every cell of ours has contacts (tap, end and tie cells included), so a real design
always has something to count.
Figures: single_where_two_fit, total_regions, double_regions, single_regions,
single_vias_where_two_fit, via_regions.
"""
from __future__ import annotations

import logging
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from umpassadder.errors import CheckFailed
from umpassadder.tech.layers import GDS
from umpassadder.tech.cutfit import Pieces, enc_options, local, max_in_line, mcon_zones, via1_zones
from umpassadder.tech.rules import R
from umpassadder.verify.gdsread import read_top
from umpassadder.verify.result import CheckResult

log = logging.getLogger(__name__)


def _region(layout: db.Layout, top: db.Cell, name: str, merged: bool = True) -> db.Region:
    idx = layout.find_layer(*GDS[name])
    if idx is None:
        return db.Region()
    reg = db.Region(top.begin_shapes_rec(idx))
    return reg.merged() if merged else reg


@dataclass
class CutRegion:
    """The cuts of one contact region (terminal, tap or via stack)."""

    kind: str                 # diff | tap | mcon | via1
    cuts: list[db.Box] = field(default_factory=list)
    fits: int = 0             # cuts that fit in line through a single cut (0: not computed)

    def where(self, dbu: float) -> str:
        b = self.cuts[0]
        return (f"{self.kind} cut at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}; "
                f"{b.right * dbu:.3f}, {b.top * dbu:.3f}) um")


def _group(cuts: db.Region, kind: str, keys: list[Pieces]) -> list[CutRegion]:
    groups: dict[tuple[int, ...], CutRegion] = {}
    for poly in cuts.each():
        box = poly.bbox()
        key = tuple(p.at(box.center()) for p in keys)
        if key[0] < 0:
            continue  # not on this kind of layer
        groups.setdefault(key, CutRegion(kind)).cuts.append(box)
    return list(groups.values())


@dataclass
class CutReport:
    """Everything the counter found on one top cell."""

    regions: list[CutRegion]
    vias: list[CutRegion]
    dbu: float

    @property
    def single_two_fit(self) -> list[CutRegion]:
        return [r for r in self.regions if len(r.cuts) == 1 and r.fits >= 2]

    @property
    def single_vias_two_fit(self) -> list[CutRegion]:
        return [r for r in self.vias if len(r.cuts) == 1 and r.fits >= 2]


def count_cuts(layout: db.Layout, top: db.Cell) -> CutReport:
    """Group the cuts of ``top`` into regions and size up every single-cut region."""
    L = {n: _region(layout, top, n) for n in
         ("diff", "tap", "poly", "li", "met1", "met2")}
    licon = _region(layout, top, "licon")
    mcon = _region(layout, top, "mcon")
    via1 = _region(layout, top, "via1")
    gate = L["diff"] & L["poly"]
    sdiff = L["diff"] - L["poly"]
    li_p, m1_p, m2_p = Pieces(L["li"]), Pieces(L["met1"]), Pieces(L["met2"])

    reach = 20 * R.LICON_W.nm  # a second cut lies right next to the first
    regions = _group(licon, "diff", [Pieces(sdiff), li_p]) + \
        _group(licon.not_interacting(L["diff"]), "tap", [Pieces(L["tap"]), li_p])
    for reg in regions:
        if len(reg.cuts) != 1:
            continue
        cut = reg.cuts[0]
        if reg.kind == "diff":
            outer = local(L["diff"], cut, reach)
            keep_off = local(gate, cut, reach).sized(R.LICON_GATE_S.nm)
            opts = enc_options(R.DIFF_ENC_LICON, R.DIFF_ENC_LICON_1D)
        else:
            outer = local(L["tap"], cut, reach)
            keep_off = db.Region()
            opts = enc_options(R.DIFF_ENC_LICON, R.TAP_ENC_LICON_1D)
        zones = [outer.sized(-ex, -ey, 2) - keep_off for ex, ey in opts]
        reg.fits = max_in_line(zones, cut, R.LICON_W.nm, R.LICON_S.nm)

    vias = _group(mcon, "mcon", [li_p, m1_p]) + _group(via1, "via1", [m1_p, m2_p])
    for reg in vias:
        if len(reg.cuts) != 1:
            continue
        cut = reg.cuts[0]
        if reg.kind == "mcon":
            zones = mcon_zones(local(L["li"], cut, reach), local(L["met1"], cut, reach))
            reg.fits = max_in_line(zones, cut, R.MCON_W.nm, R.MCON_S.nm)
        else:
            zones = via1_zones(local(L["met1"], cut, reach), local(L["met2"], cut, reach))
            reg.fits = max_in_line(zones, cut, R.VIA1_W.nm, R.VIA1_S.nm)
    return CutReport(regions, vias, layout.dbu)


def _nothing_to_count(layout: db.Layout, top: db.Cell, rep: CutReport) -> str | None:
    """Why the count of ``top`` would prove nothing, or None."""
    if not rep.regions and not rep.vias:
        return ("no contact or via cut (licon 66/44, mcon 67/44, via1 68/44) on diffusion,"
                " tap, li or met1: nothing to count")
    active = [n for n in ("diff", "tap") if not _region(layout, top, n, merged=False).is_empty()]
    if active and not rep.regions:
        return (f"{' and '.join(active)} but no licon cut on it: the devices have no "
                "contacts to count")
    return None


def single_cuts(gds: Path, top: str) -> CheckResult:
    """Count contact regions of ``top`` that hold one cut where two would fit."""
    t0 = time.monotonic()
    layout, cell = read_top(gds, top)
    rep = count_cuts(layout, cell)
    why = _nothing_to_count(layout, cell, rep)
    if why is not None:
        raise CheckFailed(f"single cuts of {top} in {gds}: {why}")
    bad = rep.single_two_fit
    bad_vias = rep.single_vias_two_fit
    figures: dict[str, float | str] = {
        "single_where_two_fit": len(bad),
        "total_regions": len(rep.regions),
        "double_regions": sum(1 for r in rep.regions if len(r.cuts) >= 2),
        "single_regions": sum(1 for r in rep.regions if len(r.cuts) == 1),
        "single_vias_where_two_fit": len(bad_vias),
        "via_regions": len(rep.vias),
    }
    ok = not bad and not bad_vias
    parts = [f"{len(bad)} of {len(rep.regions)} contact regions single where two fit"]
    parts += [r.where(rep.dbu) + f" (fits {r.fits})" for r in bad]
    parts.append(f"{len(bad_vias)} of {len(rep.vias)} via regions single where two fit")
    parts += [r.where(rep.dbu) + f" (fits {r.fits})" for r in bad_vias]
    detail = "; ".join(parts)
    secs = time.monotonic() - t0
    log.info("single cuts in %s: %s (%.2f s)", top, detail, secs)
    return CheckResult("single-cut", top, ok, detail, secs, figures)
