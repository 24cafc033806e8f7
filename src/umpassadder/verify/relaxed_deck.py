"""Our own DRC deck, generated from the rule table at the RELAXED values (kit + margin).

The kit's KLayout deck checks almost none of the thick-oxide (MV) rules, so this deck
covers them, and re-checks the ordinary ones at our margins.  It is generated, not
written by hand: ``build_deck()`` walks ``rules._TABLE`` and makes one or more checks per
rule; every check's name carries the rule ID, the table name and the relaxed value
(``"difftap.15a MVDIFF_S space >= 0.350"``).  ``relaxed_drc`` runs the checks with
klayout.db's region API on the flattened top cell, writes the generated deck listing
(``relaxed_deck.txt``) and a KLayout marker database (``<top>.relaxed.lyrdb``) to the
work folder, and returns a CheckResult (ok iff no check has a marker).

Derived layers (GDS numbers from ``tech.layers.GDS``)
    mvdiff = diff AND hvi, mvtap = tap AND hvi; n/p by implant: ndiff = diff AND nsdm,
    pdiff = diff AND psdm, ntap = tap AND nsdm, ptap = tap AND psdm (the MV variants are
    also AND hvi); gate = poly AND diff (mvgate = gate AND hvi).  Gate edges lying
    inside the diffusion (on the poly sides) are the "L edges"; the others (on the
    diffusion sides) are the "W edges".  diff contacts = licon touching diff, tap
    contacts = licon touching tap, poly contacts = licon touching neither.
    A sanity check (no rule ID) flags diff/tap outside HVI: the MV rules below only
    see what lies inside HVI, so a low-voltage device must not slip past them.

How each table rule is checked (Euclidean metrics unless noted; d = relaxed value)
    widths            HVI_W (hvi), NWELL_W (nwell), MVDIFF_W (mvdiff), TAP_W (all tap), POLY_W,
                      LI_W, M1_W, M2_W: width check at d.
    spacings          MVDIFF_S (mvdiff to mvdiff, notches too), MVTAP_S (mvtap), POLY_S, LI_S, M1_S,
                      M2_S, LICON_S, MCON_S, VIA1_S: space check at d.
                      NWELL_S_HV: HV n-well (n-well touching HVI) space check and
                      separation to any other n-well at d.
    separations       MVNDIFF_NWELL_S, MVPTAP_NWELL_S, MVDIFF_TAP_S, MVNDIFF_MVPTAP_S,
                      MVPDIFF_PTAP_S ("MV diffusion in n-well" = (mvdiff OR mvtap) AND
                      nwell, i.e. p-diff and n-tap as Magic reads difftap.20, to p-tap),
                      POLY_DIFF_S (field poly = poly NOT diff, to diff), POLY_TAP_S,
                      LICON_GATE_S (diff contact to gate), PCON_DIFF_S (poly contact to
                      diff), PCON_PDIFF_S (poly contact to p-diff): separation at d, plus
                      an overlap check where the two layers must not overlap at all
                      (e.g. MV n-diff inside n-well, poly over tap, contact on gate).
    enclosures        NWELL_ENC_MVPDIFF, NWELL_ENC_MVNTAP: enclosing check at d plus
                      "p-diff / n-tap outside n-well".
    cut enclosures    (all round e, one direction e1): a cut passes iff its box grown by
                      e on all sides lies inside the enclosing layer AND the box grown by
                      e1 on two opposite sides (either the x pair or the y pair) and e on
                      the other two lies inside.  That is the rule's own statement
                      ("e all round, e1 on one of two adjacent sides" is the same thing
                      as "e1 on both sides of one axis"), so a correct layout passes.
                      DIFF_ENC_LICON + DIFF_ENC_LICON_1D (diff contacts),
                      DIFF_ENC_LICON + TAP_ENC_LICON_1D (tap contacts; licon.5a is the
                      all-round rule for tap too), POLY_ENC_LICON + POLY_ENC_LICON_1D,
                      LI_ENC_LICON_1D (all round 0: licon inside li), M1_ENC_MCON +
                      M1_ENC_MCON_1D, M1_ENC_VIA1 + M1_ENC_VIA1_1D, M2_ENC_VIA1 +
                      M2_ENC_VIA1_1D.
    cut sizes         LICON_W, MCON_W, VIA1_W (exact): every merged cut polygon must be
                      an axis-parallel square of exactly d x d.
    gate              GATE_L: every MV gate L edge extruded into the gate by d must stay
                      inside the gate (so L >= 0.50 in the gate-length direction).
                      FET_W: the same with W edges and d (W >= 0.42).
                      DIFF_EXT_GATE: L edges extruded outwards by d lie inside diff.
                      POLY_EXT_GATE: W edges extruded outwards by d lie inside poly.
                      (Extrusion measures along the gate's own axes, i.e. projection
                      metrics, so a diffusion jog beside the gate is not misread.)
    areas             TAP_AREA (merged tap), LI_AREA, M1_AREA, M2_AREA: polygons with area
                      below the value (um^2, no margin) are flagged.
    latch-up          LU_TAP_DIST: every MV n-diffusion lies within d (10 um) of a p-tap
                      and every MV p-diffusion within d of an n-tap (the n-well twin of
                      LU.2).  Only meaningful on an assembly with taps: pass
                      ``latchup=False`` for a lone leaf cell.

Rules of the table that are NOT checked here: none at the moment; ``UNCHECKED`` lists
any rule (with the reason) that is not, and ``build_deck`` refuses a table rule that is
neither checked nor listed there.  Limits: GATE_L is a minimum check (the rule is
"exact" only in that we draw 0.50 devices; longer gates would be caught by LVS, not
here); the cut spacings (LICON_S, MCON_S, VIA1_S, "inside one array") are checked
between all cuts, which is at least as strict; li enclosure of mcon (kit ct.4, 0) is
not in the table and is left to the kit deck; the table labels the met1-around-mcon
rule "ct.4" (kit: met1.4) and the check name carries the table's ID.
"""
from __future__ import annotations

import logging
import math
import time
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path
from typing import Callable, Union

import klayout.db as db

from umpassadder.errors import CheckFailed
from umpassadder.tech.layers import GDS
from umpassadder.tech.rules import _TABLE, R, Rule
from umpassadder.verify.gdsread import read_top
from umpassadder.verify.result import CheckResult

log = logging.getLogger(__name__)

Markers = Union[db.Region, db.EdgePairs, db.Edges]

# table rules this deck does not check, with the reason (none today)
UNCHECKED: dict[str, str] = {}

# the drawn layers the deck reads (``Layers``): a top with none of them has nothing to check
BASE_LAYERS = ("diff", "tap", "nwell", "poly", "licon", "li", "mcon", "met1", "via1", "met2",
               "via2", "met3", "via3", "met4", "hvi", "nsdm", "psdm")


def _base(name: str) -> cached_property[db.Region]:
    """A drawn layer of ``Layers``, read once."""
    return cached_property(lambda self: self.get(name))


class Layers:
    """The flattened, merged layers of one top cell, and the derived layers."""

    def __init__(self, layout: db.Layout, top: db.Cell) -> None:
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def get(self, name: str) -> db.Region:
        layer, datatype = GDS[name]
        idx = self.layout.find_layer(layer, datatype)
        if idx is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(idx)).merged()

    def nm(self, um: float) -> int:
        return int(round(um / self.dbu))

    # base layers (BASE_LAYERS)
    diff = _base("diff")
    tap = _base("tap")
    nwell = _base("nwell")
    poly = _base("poly")
    licon = _base("licon")
    li = _base("li")
    mcon = _base("mcon")
    met1 = _base("met1")
    via1 = _base("via1")
    met2 = _base("met2")
    via2 = _base("via2")
    met3 = _base("met3")
    via3 = _base("via3")
    met4 = _base("met4")
    hvi = _base("hvi")
    nsdm = _base("nsdm")
    psdm = _base("psdm")

    # derived layers
    mvdiff = cached_property(lambda self: self.diff & self.hvi)
    mvtap = cached_property(lambda self: self.tap & self.hvi)
    mvndiff = cached_property(lambda self: self.mvdiff & self.nsdm)
    mvpdiff = cached_property(lambda self: self.mvdiff & self.psdm)
    pdiff = cached_property(lambda self: self.diff & self.psdm)
    ptap = cached_property(lambda self: self.tap & self.psdm)
    ntap = cached_property(lambda self: self.tap & self.nsdm)
    mvptap = cached_property(lambda self: self.mvtap & self.psdm)
    mvntap = cached_property(lambda self: self.mvtap & self.nsdm)
    mvdifftap_in_nwell = cached_property(lambda self: (self.mvdiff | self.mvtap) & self.nwell)
    hv_nwell = cached_property(lambda self: self.nwell.interacting(self.hvi))
    gate = cached_property(lambda self: (self.poly & self.diff).merged())
    mvgate = cached_property(lambda self: (self.gate & self.hvi).merged())
    field_poly = cached_property(lambda self: self.poly - self.diff)
    licon_diff = cached_property(lambda self: self.licon.interacting(self.diff))
    licon_tap = cached_property(lambda self: self.licon.interacting(self.tap))

    @cached_property
    def licon_poly(self) -> db.Region:
        return self.licon.not_interacting(self.diff).not_interacting(self.tap)

    @cached_property
    def gate_l_edges(self) -> db.Edges:
        """MV gate edges on the poly sides (inside the diffusion): L is measured across them."""
        return self.mvgate.edges().inside_part(self.diff)

    @cached_property
    def gate_w_edges(self) -> db.Edges:
        """MV gate edges on the diffusion sides: W is measured across them."""
        return self.mvgate.edges() - self.gate_l_edges


# --- check primitives (all return markers; empty = pass) -------------------------------

def _width(layer: str, rule: Rule) -> Callable[[Layers], Markers]:
    return lambda L: getattr(L, layer).width_check(L.nm(rule.v))


def _space(layer: str, rule: Rule) -> Callable[[Layers], Markers]:
    return lambda L: getattr(L, layer).space_check(L.nm(rule.v))


def _sep(a: str, b: str, rule: Rule, touching_ok: bool = False) -> Callable[[Layers], Markers]:
    """Separation a-b at d.  ``touching_ok``: edges at distance zero (a abutting b, as
    field poly abuts the diffusion at every gate) are not reported."""
    def run(L: Layers) -> Markers:
        if touching_ok:
            return getattr(L, a).separation_check(
                getattr(L, b), L.nm(rule.v),
                zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
        return getattr(L, a).separation_check(getattr(L, b), L.nm(rule.v))
    return run


def _overlap(a: str, b: str) -> Callable[[Layers], Markers]:
    return lambda L: getattr(L, a) & getattr(L, b)


def _outside(a: str, b: str) -> Callable[[Layers], Markers]:
    return lambda L: getattr(L, a) - getattr(L, b)


def _enclosing(outer: str, inner: str, rule: Rule) -> Callable[[Layers], Markers]:
    return lambda L: getattr(L, outer).enclosing_check(getattr(L, inner), L.nm(rule.v))


def _area(layer: str, rule: Rule) -> Callable[[Layers], Markers]:
    def run(L: Layers) -> Markers:
        limit = math.ceil(round(rule.v / (L.dbu * L.dbu), 6))  # areas are whole dbu^2
        return getattr(L, layer).with_area(0, limit, False)
    return run


def _exact_square(layer: str, rule: Rule) -> Callable[[Layers], Markers]:
    def run(L: Layers) -> Markers:
        side = L.nm(rule.v)
        out = db.Region()
        for poly in getattr(L, layer).each():
            box = poly.bbox()
            if not (poly.is_box() and box.width() == side and box.height() == side):
                out.insert(poly)
        return out
    return run


def _box_inside(box: db.Box, outer: db.Region) -> bool:
    return (db.Region(box) - outer).is_empty()


def _cut_enclosure(cuts: str, outer: str, all_round: Rule | None, one_dir: Rule
                   ) -> Callable[[Layers], Markers]:
    """Cuts whose box, grown by e all round and e1 on one axis, leaves ``outer``."""
    def run(L: Layers) -> Markers:
        e = L.nm(all_round.v) if all_round is not None else 0
        e1 = L.nm(one_dir.v)
        enc = getattr(L, outer)
        out = db.Region()
        for poly in getattr(L, cuts).each():
            box = poly.bbox()
            local = enc & db.Region(box.enlarged(max(e, e1) + 1, max(e, e1) + 1))
            ok = _box_inside(box.enlarged(e, e), local) and (
                _box_inside(box.enlarged(max(e, e1), e), local)
                or _box_inside(box.enlarged(e, max(e, e1)), local))
            if not ok:
                out.insert(poly)
        return out
    return run


def _gate_extrude_in(edges: str, rule: Rule) -> Callable[[Layers], Markers]:
    """Gate edges pushed d into the gate must stay in the gate (L or W >= d)."""
    return lambda L: getattr(L, edges).extended_in(L.nm(rule.v)) - L.mvgate


def _gate_extrude_out(edges: str, into: str, rule: Rule) -> Callable[[Layers], Markers]:
    """Gate edges pushed d away from the gate must stay in ``into``."""
    return lambda L: getattr(L, edges).extended_out(L.nm(rule.v)) - getattr(L, into)


def _far_from(a: str, b: str, rule: Rule) -> Callable[[Layers], Markers]:
    """Parts of ``a`` farther than d from ``b``."""
    return lambda L: getattr(L, a) - getattr(L, b).sized(L.nm(rule.v))


@dataclass(frozen=True)
class Check:
    """One generated check: a name carrying rule ID and relaxed value, and its run."""

    name: str
    rule: str | None
    how: str
    run: Callable[[Layers], Markers]
    needs_taps: bool = False


def _name(rule: Rule, what: str, value: float | None = None) -> str:
    v = rule.v if value is None else value
    return f"{rule.rule_id} {rule.name} {what} {v:.3f}" if rule.kind != "area" else \
        f"{rule.rule_id} {rule.name} {what} {v:g} um2"


def _checks_for(rule: Rule) -> list[Check]:  # noqa: C901 - one branch per rule, by design
    """The checks one table rule generates (empty list: not handled here)."""
    n = rule.name
    C = lambda what, how, run, **kw: Check(_name(rule, what), n, how, run, **kw)  # noqa: E731
    simple_width = {"HVI_W": "hvi", "NWELL_W": "nwell", "MVDIFF_W": "mvdiff", "TAP_W": "tap", "POLY_W": "poly",
                    "LI_W": "li", "M1_W": "met1", "M2_W": "met2", "M3_W": "met3",
                    "M4_W": "met4"}
    simple_space = {"MVDIFF_S": "mvdiff", "MVTAP_S": "mvtap", "POLY_S": "poly", "LI_S": "li", "M1_S": "met1",
                    "M2_S": "met2", "LICON_S": "licon", "MCON_S": "mcon", "VIA1_S": "via1",
                    "M3_S": "met3", "VIA2_S": "via2", "M4_S": "met4", "VIA3_S": "via3"}
    areas = {"TAP_AREA": "tap", "LI_AREA": "li", "M1_AREA": "met1", "M2_AREA": "met2",
             "M3_AREA": "met3", "M4_AREA": "met4"}
    exact = {"LICON_W": "licon", "MCON_W": "mcon", "VIA1_W": "via1", "VIA2_W": "via2",
             "VIA3_W": "via3"}
    # separation a-b at d, and optionally "a and b must not overlap"
    seps: dict[str, tuple[str, str, bool]] = {
        "MVNDIFF_NWELL_S": ("mvndiff", "nwell", True),
        "MVPTAP_NWELL_S": ("mvptap", "nwell", True),
        "MVDIFF_TAP_S": ("mvdiff", "mvtap", True),
        "MVNDIFF_MVPTAP_S": ("mvndiff", "mvptap", True),
        "MVPDIFF_PTAP_S": ("mvdifftap_in_nwell", "ptap", True),
        "POLY_DIFF_S": ("field_poly", "diff", False),
        "POLY_TAP_S": ("poly", "tap", True),
        "LICON_GATE_S": ("licon_diff", "gate", True),
        "PCON_DIFF_S": ("licon_poly", "diff", True),
        "PCON_PDIFF_S": ("licon_poly", "pdiff", True),
    }
    # cut enclosure: cuts, outer, all-round rule name, one-direction rule name
    cut_enc = {
        "DIFF_ENC_LICON_1D": ("licon_diff", "diff", "DIFF_ENC_LICON"),
        "TAP_ENC_LICON_1D": ("licon_tap", "tap", "DIFF_ENC_LICON"),
        "POLY_ENC_LICON_1D": ("licon_poly", "poly", "POLY_ENC_LICON"),
        "LI_ENC_LICON_1D": ("licon", "li", None),
        "M1_ENC_MCON_1D": ("mcon", "met1", "M1_ENC_MCON"),
        "M1_ENC_VIA1_1D": ("via1", "met1", "M1_ENC_VIA1"),
        "M2_ENC_VIA1_1D": ("via1", "met2", "M2_ENC_VIA1"),
        "M2_ENC_VIA2_1D": ("via2", "met2", "M2_ENC_VIA2"),
        "M3_ENC_VIA2": ("via2", "met3", "M3_ENC_VIA2"),   # all round only: one axis = all round
        "M3_ENC_VIA3_1D": ("via3", "met3", "M3_ENC_VIA3"),
        "M4_ENC_VIA3": ("via3", "met4", "M4_ENC_VIA3"),   # all round only
    }
    all_round_of = {v[2]: k for k, v in cut_enc.items() if v[2]}
    if n in simple_width:
        return [C("width >=", f"width({simple_width[n]})", _width(simple_width[n], rule))]
    if n in simple_space:
        return [C("space >=", f"space({simple_space[n]})", _space(simple_space[n], rule))]
    if n in areas:
        return [C("area >=", f"area({areas[n]})", _area(areas[n], rule))]
    if n in exact:
        return [C("square ==", f"exact square({exact[n]})", _exact_square(exact[n], rule))]
    if n in seps:
        a, b, no_overlap = seps[n]
        out = [C("separation >=", f"separation({a}, {b})",
                 _sep(a, b, rule, touching_ok=(n == "POLY_DIFF_S")))]
        if no_overlap:
            out.append(Check(f"{rule.rule_id} {rule.name} no overlap", n, f"{a} AND {b}",
                             _overlap(a, b)))
        return out
    if n in cut_enc:
        cuts, outer, ar = cut_enc[n]
        ar_rule = getattr(R, ar) if ar else None
        label = (f"{outer} enclosure of {cuts}: {ar_rule.v if ar_rule else 0:.3f} all round and"
                 f" {rule.v:.3f} on one axis")
        first = (f"{ar_rule.rule_id} {ar_rule.name} enclosure >= {ar_rule.v:.3f} + "
                 if ar_rule else "inside + ")
        return [Check(f"{first}{rule.rule_id} {n} one axis >= {rule.v:.3f}", n, label,
                      _cut_enclosure(cuts, outer, ar_rule, rule))]
    if n in all_round_of:
        # the all-round part is checked together with its one-direction twin; the
        # all-round value is also used for tap contacts (see TAP_ENC_LICON_1D)
        return []
    if n == "NWELL_S_HV":
        return [C("space >=", "space(hv_nwell)", _space("hv_nwell", rule)),
                C("separation >=", "separation(hv_nwell, other nwell)",
                  lambda L: L.hv_nwell.separation_check(L.nwell.not_interacting(L.hvi),
                                                        L.nm(rule.v)))]
    if n == "NWELL_ENC_MVPDIFF":
        return [C("enclosure >=", "enclosing(nwell, mvpdiff)", _enclosing("nwell", "mvpdiff", rule)),
                Check(f"{rule.rule_id} {n} inside nwell", n, "mvpdiff NOT nwell",
                      _outside("mvpdiff", "nwell"))]
    if n == "NWELL_ENC_MVNTAP":
        return [C("enclosure >=", "enclosing(nwell, mvntap)", _enclosing("nwell", "mvntap", rule)),
                Check(f"{rule.rule_id} {n} inside nwell", n, "mvntap NOT nwell",
                      _outside("mvntap", "nwell"))]
    if n == "GATE_L":
        return [C("L >=", "MV gate L edges extruded inwards by d stay in gate",
                  _gate_extrude_in("gate_l_edges", rule))]
    if n == "FET_W":
        return [C("W >=", "MV gate W edges extruded inwards by d stay in gate",
                  _gate_extrude_in("gate_w_edges", rule))]
    if n == "DIFF_EXT_GATE":
        return [C("extension >=", "MV gate L edges extruded outwards by d stay in diff",
                  _gate_extrude_out("gate_l_edges", "diff", rule))]
    if n == "POLY_EXT_GATE":
        return [C("extension >=", "MV gate W edges extruded outwards by d stay in poly",
                  _gate_extrude_out("gate_w_edges", "poly", rule))]
    if n == "LU_TAP_DIST":
        return [C("n-diff to p-tap <=", "mvndiff NOT (ptap sized d)",
                  _far_from("mvndiff", "ptap", rule), needs_taps=True),
                C("p-diff to n-tap <=", "mvpdiff NOT (ntap sized d)",
                  _far_from("mvpdiff", "ntap", rule), needs_taps=True)]
    return []


def build_deck() -> list[Check]:
    """Generate the deck from the rule table (plus the HVI coverage sanity check)."""
    checks: list[Check] = [
        Check("coverage diff outside HVI (MV rules only see HVI)", None, "diff NOT hvi",
              _outside("diff", "hvi")),
        Check("coverage tap outside HVI (MV rules only see HVI)", None, "tap NOT hvi",
              _outside("tap", "hvi")),
    ]
    handled: set[str] = set()
    pair_all_round = {"DIFF_ENC_LICON", "POLY_ENC_LICON", "M1_ENC_MCON", "M1_ENC_VIA1",
                      "M2_ENC_VIA1", "M2_ENC_VIA2", "M3_ENC_VIA3"}
    for rule in _TABLE:
        made = _checks_for(rule)
        if made or rule.name in pair_all_round:
            handled.add(rule.name)
        checks += made
    missing = [r.name for r in _TABLE if r.name not in handled and r.name not in UNCHECKED]
    if missing:
        raise CheckFailed(f"relaxed deck: table rules neither checked nor listed as"
                          f" unchecked: {', '.join(missing)}")
    return checks


def deck_text(checks: list[Check]) -> str:
    """The generated deck as a readable listing (written beside the report)."""
    lines = ["# relaxed deck generated from umpassadder.tech.rules (relaxed = kit + margin)"]
    lines += [f"{c.name:<58} : {c.how}" for c in checks]
    lines += [f"# not checked: {k}: {v}" for k, v in UNCHECKED.items()]
    return "\n".join(lines) + "\n"


def _first_location(markers: Markers, dbu: float) -> str:
    box = markers.bbox()
    if isinstance(markers, db.EdgePairs):
        for ep in markers.each():
            box = ep.bbox()
            break
    elif isinstance(markers, db.Region):
        for p in markers.each():
            box = p.bbox()
            break
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def run_deck(layout: db.Layout, top: db.Cell, latchup: bool = True
             ) -> list[tuple[Check, Markers]]:
    """Run every generated check on ``top``; returns (check, markers) pairs."""
    layers = Layers(layout, top)
    out = []
    for check in build_deck():
        if check.needs_taps and not latchup:
            continue
        out.append((check, check.run(layers)))
    return out


def _write_rdb(path: Path, top: str, dbu: float, results: list[tuple[Check, Markers]]) -> None:
    import klayout.rdb as rdb
    report = rdb.ReportDatabase("umpassadder relaxed deck")
    cell = report.create_cell(top)
    trans = db.CplxTrans(dbu)
    for check, markers in results:
        cat = report.create_category(check.name)
        cat.description = check.how
        if markers.count():
            report.create_items(cell.rdb_id(), cat.rdb_id(), trans, markers)
    report.save(str(path))


def _nothing_to_check(layers: Layers) -> str | None:
    """Why a run of the deck on these layers would check nothing, or None.  Every design
    the deck is run on (a cell between tap cells, a slice, a block) has diffusion or tap;
    without both, the device rules see nothing and 0 violations would prove nothing."""
    present = [n for n in BASE_LAYERS if not getattr(layers, n).is_empty()]
    if not present:
        return "none of the deck's layers (" + ", ".join(
            f"{n} {GDS[n][0]}/{GDS[n][1]}" for n in BASE_LAYERS) + ") holds a shape"
    if layers.diff.is_empty() and layers.tap.is_empty():
        return (f"no diffusion (65/20) and no tap (65/44), only {', '.join(present)}: "
                "the device rules would check nothing")
    return None


def relaxed_drc(gds: Path, top: str, work: Path, latchup: bool = True) -> CheckResult:
    """Run the generated relaxed deck on ``top`` of ``gds``; ok iff no check fires.  An
    unreadable GDS, a missing cell or a top with nothing for the deck to check (no layer
    of the deck, or no diffusion and no tap) raises CheckFailed: 0 violations on nothing
    is no pass."""
    t0 = time.monotonic()
    work.mkdir(parents=True, exist_ok=True)
    layout, cell = read_top(gds, top)
    why = _nothing_to_check(Layers(layout, cell))
    if why is not None:
        raise CheckFailed(f"relaxed deck on {top} in {gds}: {why}")
    checks = build_deck()
    (work / "relaxed_deck.txt").write_text(deck_text(checks))
    results = run_deck(layout, cell, latchup)
    _write_rdb(work / f"{top}.relaxed.lyrdb", top, layout.dbu, results)
    bad = [(c, m) for c, m in results if m.count()]
    total = sum(m.count() for _, m in bad)
    secs = time.monotonic() - t0
    figures: dict[str, float | str] = {"checks": len(results), "violations": total}
    for c, m in bad:
        figures[c.name] = m.count()
    if bad:
        detail = f"{total} violations: " + "; ".join(
            f"[{c.name}] x{m.count()} at {_first_location(m, layout.dbu)}" for c, m in bad)
    else:
        detail = f"0 violations in {len(results)} checks"
    log.info("relaxed deck on %s: %s (%.2f s)", top, detail, secs)
    return CheckResult("relaxed-drc", top, not bad, detail, secs, figures)
