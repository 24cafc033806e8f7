"""umpa_tap: well and substrate tap (p-tap to VGND, n-tap to VPWR), two columns wide.

The p-tap straddles the VGND edge and the n-tap the VPWR edge, each with a contact
array of two cuts on the li1 rail; rows flipped about a rail share them.  Place one
at least every LU_TAP_DIST (rule table) along a row.
"""
from __future__ import annotations

from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.geometry import Rect
from umpassadder.cells.library import CellSpec
from umpassadder.tech import layers as L
from umpassadder.tech.pitch import BANDS, H, col_x
from umpassadder.tech.rules import R

SPEC = CellSpec(
    name="umpa_tap", kind="tap", function="VPB = VPWR, VNB = VGND (well and substrate ties)",
    inputs=(), outputs=(), logic=None,
    notes="DC test: VPB and VNB tie to the rails through the taps.",
)

NCOLS = 2


def build() -> CellBuilder:
    b = CellBuilder(SPEC.name, NCOLS)
    b.rails()
    cut, sp = R.LICON_W.nm, R.LICON_S.nm
    run = 2 * cut + sp                      # two cuts along x
    xc = (col_x(0) + col_x(NCOLS - 1)) // 2
    x0 = xc - run // 2
    enc = R.DIFF_ENC_LICON_1D.nm
    for (y0, y1), yc, tap, cont in ((BANDS.ptap, 0, L.MVPTAP, L.MVPTAPC),
                                    (BANDS.ntap, H, L.MVNTAP, L.MVNTAPC)):
        b.d.paint(tap, Rect(x0 - enc, y0, x0 + run + enc, y1))
        b.d.paint(cont, Rect(x0, yc - cut // 2, x0 + run, yc + cut // 2))
    return b
