"""umpa_tap: well and substrate tap (p-tap to VGND, n-tap to VPWR), three columns wide.

The p-tap sits just above the VGND edge and the n-tap just below the VPWR edge, each
with a two-cut contact array tied by li1 to the rail.  Place one at least every
LU_TAP_DIST (rule table) along a row.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.library import CellSpec
from umpassadder.tech.pitch import col_x
from umpassadder.tech.rules import R

SPEC = CellSpec(
    name="umpa_tap", kind="tap", function="VPB = VPWR, VNB = VGND (well and substrate ties)",
    inputs=(), outputs=(), logic=None,
    notes="DC test: VPB and VNB tie to the rails through the taps.",
)

NCOLS = 3   # a tap next to a tap keeps MVDIFF_TAP_S between them


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, NCOLS)
    b.rails(body_pins=False)
    b.tap(1)
    # a tap abutting a tap (or a neighbour's diffusion) keeps the spacing rules
    inset = b.taps[0][0]
    neighbour = col_x(1) - R.LI_W.nm // 2 - R.DIFF_ENC_LICON_1D.nm
    if 2 * inset < R.MVDIFF_TAP_S.nm or inset + neighbour < R.MVNDIFF_MVPTAP_S.nm:
        raise AssertionError("tap too close to a neighbouring cell's diffusion or tap")
    return b
