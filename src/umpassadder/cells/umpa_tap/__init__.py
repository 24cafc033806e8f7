"""umpa_tap: well and substrate tap (p-tap to VGND, n-tap to VPWR), three columns wide.

The p-tap sits just above the VGND edge and the n-tap just below the VPWR edge, each
with a two-cut contact array tied by li1 to the rail.  Place one at least every
LU_TAP_DIST (rule table) along a row.
"""
from __future__ import annotations

from umpassadder.cells.builder import HALF_LI, CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech import layers as L
from umpassadder.cells.geometry import Rect
from umpassadder.tech.pitch import BANDS, EDGE_DIFF, H, TRACK, tap_size
from umpassadder.tech.rules import R

SPEC = CellSpec(
    name="umpa_tap", kind="tap", function="VPB = VPWR, VNB = VGND (well and substrate ties)",
    inputs=(), outputs=(), logic=None,
    notes="DC test: VPB and VNB tie to the rails through the taps.",
)

NCOLS = 3   # the taps clear a neighbour's diffusion and a neighbouring tap cell's taps


def build() -> CellBuilder:
    """p-tap above VGND (one row of two cuts) and n-tap below VPWR (two by two cuts),
    centred in the cell, li1 from the cuts into the rails."""
    b = CellBuilder(SPEC.name, NCOLS)
    b.rails(body_pins=False)
    cut, sp = R.LICON_W.nm, R.LICON_S.nm
    run = 2 * cut + sp
    xc = b.width // 2
    ext = R.LI_ENC_LICON_1D.nm
    for kind, (y0, y1), rail, tap, cont, rows in (
            ("p", BANDS.ptap, 0, L.MVPTAP, L.MVPTAPC, 1),
            ("n", BANDS.ntap, H, L.MVNTAP, L.MVNTAPC, 2)):
        tw, th = tap_size(kind)
        x0 = (b.width - tw) // 2 // 5 * 5
        x1 = x0 + tw
        # a neighbour's n-diffusion (EDGE_DIFF inside its edge) keeps MVNDIFF_MVPTAP_S
        # from the p-tap, and another tap cell's taps keep MVTAP_S
        if x0 + EDGE_DIFF < R.MVNDIFF_MVPTAP_S.nm or 2 * x0 < R.MVTAP_S.nm:
            raise AssertionError("tap too close to a neighbouring cell's diffusion or tap")
        b.d.paint(tap, Rect(x0, y0, x1, y1))
        ch = cut if rows == 1 else run
        c0 = (y0 + y1 - ch) // 2 // 5 * 5
        b.d.paint(cont, Rect(xc - run // 2, c0, xc - run // 2 + run, c0 + ch))
        lo = min(rail, c0 - ext)
        hi = max(rail, c0 + ch + ext)
        b.d.paint(L.LI, Rect(xc - run // 2, lo, xc - run // 2 + run, hi))
        b.taps.append((x0, x1))
    return b
