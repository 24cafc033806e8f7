"""The grid template every leaf cell is drawn on (see tech/pitch.py for the contract).

A cell is a row of columns at the track pitch.  A column holds either a diffusion
contact strip (li1 over a contact array) or a gate (vertical poly, with its poly
contact in the n/p gap).  Transistors sit in islands of alternating diffusion / gate
columns; n islands hang from the bottom of the n band, p islands from the top of the p
band.  li1 wires are vertical strips on column centres and horizontal runs in three
channels: bottom (above VGND), the poly-contact row in the gap, top (below VPWR).

Every number comes from the rule table (tech/rules.py) or the pitch (tech/pitch.py).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from umpassadder.cells.geometry import Drawing, Rect
from umpassadder.tech import layers as L
from umpassadder.tech.pitch import (BANDS, H, M1_TRACK_W, M1_TRACKS, RAIL_LI_HALF, RAIL_M1_HALF,
                                    TRACK, WN_MAX, WP_MAX, col_x, track_y, tracks_in)
from umpassadder.tech.rules import R, cuts_that_fit, snap_up

HALF_LI = R.LI_W.nm // 2  # 85: half an li1 strip (0.17 um), on the 5 nm grid
CUT = R.LICON_W.nm
CUT_PITCH = R.LICON_W.nm + R.LICON_S.nm
DIFF_ENC = R.DIFF_ENC_LICON_1D.nm       # diffusion around a contact, both ways (relaxed)


def _cut_run(lo: int, hi: int) -> tuple[int, int, int]:
    """Largest centred contact array that fits in [lo, hi]: (n, y0, y1) of its region."""
    n = cuts_that_fit(hi - lo - 2 * DIFF_ENC, CUT, R.LICON_S.nm)
    if n < 1:
        raise ValueError(f"no contact fits in {hi - lo} nm")
    length = n * CUT + (n - 1) * R.LICON_S.nm
    y0 = snap_up((lo + hi - length) / 2)
    return n, y0, y0 + length


@dataclass
class Device:
    """One drawn transistor (for reports and the CDL cross-check)."""

    side: str     # "n" | "p"
    col: int      # gate column
    gate: str
    w: int
    l: int


@dataclass
class CellBuilder:
    """Draws one leaf cell on the grid template."""

    name: str
    ncols: int
    d: Drawing = field(init=False)
    devices: list[Device] = field(default_factory=list)
    gates: dict[int, dict[str, tuple[str, int, int, tuple[int, int]]]] = field(default_factory=dict)
    contacts: dict[tuple[str, int], tuple[int, int]] = field(default_factory=dict)
    pcon_cols: dict[int, tuple[int, int]] = field(default_factory=dict)
    no_pcon: set[int] = field(default_factory=set)
    m1_obs: list[tuple[int, int, int]] = field(default_factory=list)  # (track, col_a, col_b)
    bar_pins: dict[tuple[int, int, int], str] = field(default_factory=dict)  # bar -> pin it belongs to
    taps: list[tuple[int, int]] = field(default_factory=list)  # x extents of in-cell taps
    pending_pins: list[tuple[str, int, int, int, str]] = field(default_factory=list)

    def __post_init__(self) -> None:
        if self.ncols < 1:
            raise ValueError("a cell needs at least one column")
        self.d = Drawing(self.name, width=self.width, height=H)

    @property
    def width(self) -> int:
        return self.ncols * TRACK

    # ------------------------------------------------------------------ rails and well
    def rails(self, well: bool = True, body_pins: bool = True) -> None:
        """met1 + li1 rails on both edges with one mcon per column, and the n-well band.

        ``body_pins``: label the well VPB and the substrate VNB (cells without taps); a
        cell with its own taps ties them to VPWR / VGND and has no body pins."""
        w = self.width
        for yc, net, use in ((0, "VGND", "ground"), (H, "VPWR", "power")):
            self.d.paint(L.LI, Rect(0, yc - RAIL_LI_HALF, w, yc + RAIL_LI_HALF))
            self.d.paint(L.M1, Rect(0, yc - RAIL_M1_HALF, w, yc + RAIL_M1_HALF))
            for c in range(self.ncols):
                x = col_x(c)
                self.d.paint(L.MCON, Rect(x - HALF_LI, yc - HALF_LI, x + HALF_LI, yc + HALF_LI))
            self.d.label(net, L.M1, Rect(0, yc - RAIL_M1_HALF, w, yc + RAIL_M1_HALF),
                         "inout", use)
        if well:
            well_r = Rect(0, BANDS.nwell_bot, w, BANDS.nwell_top)
            self.d.paint(L.NWELL, well_r)
            if body_pins:
                self.d.label("VPB", L.NWELL, well_r, "inout", "power")
        # p-well marker over the n side: names the substrate node VNB for extraction
        sub_r = Rect(0, 0, w, BANDS.nwell_bot)
        self.d.paint(L.PWELL, sub_r)
        if body_pins:
            self.d.label("VNB", L.PWELL, sub_r, "inout", "ground")

    # ------------------------------------------------------------------ transistors
    def island(self, side: str, col0: int, items: list[str], w: int | None = None,
               lengths: dict[int, int] | None = None, step: int = 1,
               cols: list[int] | None = None) -> None:
        """An island of diffusion starting at column ``col0``.

        ``items`` alternate diffusion, gate, diffusion, ...; consecutive items sit
        ``step`` columns apart (step 2 leaves room for a long gate).  A diffusion item
        is a net name (contacted) or "" (an uncontacted series node); a gate item is the
        gate net.  ``lengths`` maps an item index to a gate length in nm.
        """
        if len(items) % 2 == 0:
            raise ValueError("an island starts and ends on diffusion")
        if side not in ("n", "p"):
            raise ValueError("side is 'n' or 'p'")
        wmax = WN_MAX if side == "n" else WP_MAX
        w = w or wmax
        if not R.FET_W.nm <= w <= wmax:
            raise ValueError(f"W {w} nm outside {R.FET_W.nm}..{wmax}")
        lengths = lengths or {}
        band = BANDS.ndiff if side == "n" else BANDS.pdiff
        y0, y1 = (band[0], band[0] + w) if side == "n" else (band[1] - w, band[1])
        cols = cols or [col0 + i * step for i in range(len(items))]
        if len(cols) != len(items):
            raise ValueError("one column per island item")
        if cols[0] < 1 or cols[-1] > self.ncols - 2:
            raise ValueError(f"{self.name}: island {items} leaves the inner columns")
        ext = HALF_LI + DIFF_ENC
        diff_t = L.MVNDIFF if side == "n" else L.MVPDIFF
        self.d.paint(diff_t, Rect(col_x(cols[0]) - ext, y0, col_x(cols[-1]) + ext, y1))
        cont_t = L.MVNDC if side == "n" else L.MVPDC
        for i, (c, net) in enumerate(zip(cols, items)):
            if i % 2 == 1:
                glen = lengths.get(i, R.GATE_L.nm)
                self.gates.setdefault(c, {})[side] = (net, w, glen, (y0, y1))
                self.devices.append(Device(side, c, net, w, glen))
                continue
            if not net:
                continue
            n, c0, c1 = _cut_run(y0, y1)
            x = col_x(c)
            self.d.paint(cont_t, Rect(x - HALF_LI, c0, x + HALF_LI, c1))
            ext_li = R.LI_ENC_LICON_1D.nm
            self.contacts[(side, c)] = (c0 - ext_li, c1 + ext_li)
            self.d.paint(L.LI, Rect(x - HALF_LI, c0 - ext_li, x + HALF_LI, c1 + ext_li))

    def draw_gates(self) -> None:
        """Poly for every gate column, joined through the gap where n and p share a net,
        with one poly contact per column in the gap row."""
        cap = R.POLY_EXT_GATE.nm
        pc0, pc1 = BANDS.pcon
        enc = R.POLY_ENC_LICON_1D.nm
        for c, sides in sorted(self.gates.items()):
            x = col_x(c)
            nets = {net for net, *_ in sides.values()}
            if len(nets) != 1:
                raise ValueError(f"{self.name}: column {c} gates differ {nets}; split gates are not on the template")
            glen = max(g[2] for g in sides.values())
            half = glen // 2
            lo = sides["n"][3][0] - cap if "n" in sides else pc0 - enc
            hi = sides["p"][3][1] + cap if "p" in sides else pc1 + enc
            self.d.paint(L.POLY, Rect(x - half, lo, x + half, hi))
            if c in self.no_pcon:
                continue
            self.d.paint(L.PCON, Rect(x - HALF_LI, pc0, x + HALF_LI, pc1))
            ext_li = R.LI_ENC_LICON_1D.nm
            self.pcon_cols[c] = (pc0 - ext_li, pc1 + ext_li)
            self.d.paint(L.LI, Rect(x - HALF_LI, pc0 - ext_li, x + HALF_LI, pc1 + ext_li))

    # ------------------------------------------------------------------ li1 routing
    def level(self, name: str, col: int | None = None) -> tuple[int, int]:
        """Vertical extent (lo, hi) of a named li1 level, at a column where it matters."""
        if name == "rail_b":
            return (-RAIL_LI_HALF, RAIL_LI_HALF)
        if name == "rail_t":
            return (H - RAIL_LI_HALF, H + RAIL_LI_HALF)
        if name == "chan_b":
            return BANDS.chan_b
        if name == "chan_t":
            return BANDS.chan_t
        if name == "pc":
            return (BANDS.pcon[0] - R.LI_ENC_LICON_1D.nm, BANDS.pcon[1] + R.LI_ENC_LICON_1D.nm)
        if name == "gap":  # horizontal li in the gap: the poly-contact row, one strip high
            return BANDS.pcon
        if name == "nb":
            return BANDS.ndiff
        if name == "pb":
            return BANDS.pdiff
        if name in ("n", "p"):
            if col is None or (name, col) not in self.contacts:
                raise ValueError(f"{self.name}: no {name}-contact at column {col}")
            return self.contacts[(name, col)]
        raise ValueError(f"unknown li level {name!r}")

    def li_v(self, col: int, a: str, b: str) -> None:
        """Vertical li1 strip on column ``col`` spanning levels a and b."""
        la, lb = self.level(a, col), self.level(b, col)
        x = col_x(col)
        self.d.paint(L.LI, Rect(x - HALF_LI, min(la[0], lb[0]), x + HALF_LI, max(la[1], lb[1])))

    def li_h(self, lvl: str, c0: int, c1: int) -> None:
        """Horizontal li1 run on a channel level from column c0 to column c1."""
        lo, hi = self.level(lvl)
        if lvl == "pc":
            lo, hi = BANDS.pcon
        a, b = sorted((c0, c1))
        self.d.paint(L.LI, Rect(col_x(a) - HALF_LI, lo, col_x(b) + HALF_LI, hi))

    def _li_clear(self, ext: Rect, own: Rect) -> bool:
        """True if li1 ``ext`` keeps LI_S from every li1 shape not touching ``own``."""
        s = R.LI_S.nm
        for r in self.d.rects(L.LI):
            if r.x0 <= own.x1 and own.x0 <= r.x1 and r.y0 <= own.y1 and own.y0 <= r.y1:
                continue  # touches the pin's own strip: the same net
            if r.x0 < ext.x1 + s and ext.x0 < r.x1 + s and r.y0 < ext.y1 + s and ext.y0 < r.y1 + s:
                return False
        return True

    def contact_track(self, side: str, col: int) -> int:
        """The signal track nearest the middle of the li1 strip over a contact."""
        lo, hi = self.contacts[(side, col)]
        inside = tracks_in(lo, hi)
        if not inside:
            raise ValueError(f"{self.name}: no track inside the {side} contact of column {col}")
        return min(inside, key=lambda t: abs(track_y(t) - (lo + hi) // 2))

    def li_jog(self, y: int, c0: int, c1: int) -> None:
        """Short horizontal li1 run centred at height y between two columns' strips."""
        a, b = sorted((c0, c1))
        self.d.paint(L.LI, Rect(col_x(a) - HALF_LI, y - HALF_LI, col_x(b) + HALF_LI, y + HALF_LI))

    def li_to(self, col: int, a: str, y: int) -> None:
        """Vertical li1 strip on ``col`` from level ``a`` to height ``y`` (covering an mcon
        or a jog there)."""
        la = self.level(a, col)
        ext = HALF_LI + R.LI_ENC_LICON_1D.nm
        x = col_x(col)
        self.d.paint(L.LI, Rect(x - HALF_LI, min(la[0], y - ext), x + HALF_LI, max(la[1], y + ext)))

    def pin(self, net: str, col: int, a: str, b: str, direction: str = "input",
            tracks: tuple[int, ...] = ()) -> None:
        """Label a port on the li1 strip of ``col`` between two levels (drawn too),
        stretched to hold an mcon on each of ``tracks``.  Pins are drawn last, in
        ``drawing()``, so the strip can also reach the outer signal tracks wherever no
        other li1 of the finished cell comes within LI_S."""
        la, lb = self.level(a, col), self.level(b, col)
        lo, hi = min(la[0], lb[0]), max(la[1], lb[1])
        for t in tracks:
            lo, hi = min(lo, track_y(t) - HALF_LI), max(hi, track_y(t) + HALF_LI)
        self.pending_pins.append((net, col, lo, hi, direction))

    def _draw_pin(self, net: str, col: int, lo: int, hi: int, direction: str) -> None:
        x = col_x(col)
        strip = Rect(x - HALF_LI, lo, x + HALF_LI, hi)
        self.d.paint(L.LI, strip)
        first, last = M1_TRACKS[0], M1_TRACKS[-1]
        down = Rect(x - HALF_LI, min(lo, track_y(first) - HALF_LI), x + HALF_LI, lo + 5)
        up = Rect(x - HALF_LI, hi - 5, x + HALF_LI, max(hi, track_y(last) + HALF_LI))
        if self._li_clear(down, strip):
            lo = down.y0
        if self._li_clear(up, strip):
            hi = up.y1
        r = Rect(x - HALF_LI, lo, x + HALF_LI, hi)
        self.d.paint(L.LI, r)
        self.d.label(net, L.LI, r, direction, "signal")

    def poly_bridge(self, c0: int, c1: int, keep: int | tuple[int, ...] | None = None) -> None:
        """Join the gate columns between c0 and c1 with poly along the poly-contact row
        (under any li1 strips crossing the gap).  Only column ``keep`` (default c0) keeps
        its poly contact (or every column in a tuple ``keep``); call after the islands so
        the gate columns are known."""
        a, b = sorted((c0, c1))
        pc0, pc1 = BANDS.pcon
        enc = R.POLY_ENC_LICON_1D.nm
        self.d.paint(L.POLY, Rect(col_x(a), pc0 - enc, col_x(b), pc1 + enc))
        kept = (c0,) if keep is None else (keep if isinstance(keep, tuple) else (keep,))
        self.no_pcon.update(c for c in self.gates if a <= c <= b and c not in kept)

    def pcon_at(self, col: int) -> None:
        """A poly contact (with its poly pad and li1 pad) on an empty column in the gap row."""
        x = col_x(col)
        pc0, pc1 = BANDS.pcon
        enc, enc1 = R.POLY_ENC_LICON.nm, R.POLY_ENC_LICON_1D.nm
        self.d.paint(L.POLY, Rect(x - HALF_LI - enc1, pc0 - enc, x + HALF_LI + enc1, pc1 + enc))
        self.d.paint(L.PCON, Rect(x - HALF_LI, pc0, x + HALF_LI, pc1))
        ext_li = R.LI_ENC_LICON_1D.nm
        self.pcon_cols[col] = (pc0 - ext_li, pc1 + ext_li)
        self.d.paint(L.LI, Rect(x - HALF_LI, pc0 - ext_li, x + HALF_LI, pc1 + ext_li))

    def m1_stitch(self, track: int, ca: int, cb: int, via: tuple[int, ...] | None = None,
                  pin: str | None = None) -> None:
        """Join li1 strips with met1 on one signal track: an mcon on each strip in ``via``
        (default: both ends; the strips are stretched to cover it) and a met1 bar from
        ca to cb.  The bar is an obstruction for the slice router on that track; if it
        carries a pin's net (``pin``), that net's trunk may run into it instead."""
        y = track_y(track)
        a, b = sorted((ca, cb))
        for c in via or (a, b):
            x = col_x(c)
            self.d.paint(L.LI, Rect(x - HALF_LI, y - HALF_LI - R.LI_ENC_LICON_1D.nm,
                                    x + HALF_LI, y + HALF_LI + R.LI_ENC_LICON_1D.nm))
            self.d.paint(L.MCON, Rect(x - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI))
        self.d.paint(L.M1, self.m1_bar(track, a, b))
        self.m1_obs.append((track, a, b))
        if pin:
            self.bar_pins[(track, a, b)] = pin

    @staticmethod
    def m1_bar(track: int, a: int, b: int) -> Rect:
        """The met1 bar of a stitch on ``track`` from column a to column b."""
        y = track_y(track)
        ext = HALF_LI + R.M1_ENC_MCON_1D.nm
        half_w = M1_TRACK_W // 2
        return Rect(col_x(a) - ext, y - half_w, col_x(b) + ext, y + half_w)

    def label_m1(self, net: str, track: int, a: int, b: int, direction: str = "input") -> None:
        """Make a met1 stitch bar the port of ``net``."""
        self.d.label(net, L.M1, self.m1_bar(track, a, b), direction, "signal")

    def tap(self, col: int) -> None:
        """Substrate and well taps centred on column ``col`` (p-tap above VGND, n-tap below
        VPWR, two contacts each, li1 to the rails).  Diffusion of this cell must stay
        clear by the tap spacing rules; the generator checks it."""
        cut, sp = R.LICON_W.nm, R.LICON_S.nm
        run = 2 * cut + sp                      # two cuts along x
        x0 = col_x(col) - run // 2
        enc = R.DIFF_ENC_LICON_1D.nm
        tenc = R.TAP_ENC_LICON_1D.nm
        for (y0, y1), rail, tap, cont in ((BANDS.ptap, 0, L.MVPTAP, L.MVPTAPC),
                                          (BANDS.ntap, H, L.MVNTAP, L.MVNTAPC)):
            self.d.paint(tap, Rect(x0 - enc, y0, x0 + run + enc, y1))
            self.d.paint(cont, Rect(x0, y0 + tenc, x0 + run, y1 - tenc))
            lo = min(rail, y0 + tenc - R.LI_ENC_LICON_1D.nm)
            hi = max(rail, y1 - tenc + R.LI_ENC_LICON_1D.nm)
            self.d.paint(L.LI, Rect(x0, lo, x0 + run, hi))
        self.taps.append((x0 - enc, x0 + run + enc))

    def check_taps(self) -> None:
        """Every diffusion island keeps the n-diff/p-tap and diff/tap spacings from the
        cell's own taps (horizontal clearance; the bands keep them apart vertically)."""
        need = max(R.MVNDIFF_MVPTAP_S.nm, R.MVDIFF_TAP_S.nm)
        for t0, t1 in self.taps:
            for mtype in (L.MVNDIFF, L.MVPDIFF):
                for r in self.d.rects(mtype):
                    gap = max(t0 - r.x1, r.x0 - t1)
                    if gap < need:
                        raise AssertionError(f"{self.name}: diffusion {gap} nm from a tap")

    def drawing(self) -> Drawing:
        for p in self.pending_pins:
            self._draw_pin(*p)
        self.pending_pins.clear()
        self.check_taps()
        self.draw_gates()
        return self.d
