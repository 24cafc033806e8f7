"""The grid template every leaf cell is drawn on (see tech/pitch.py for the contract).

A cell is ``ncols`` routing columns wide.  Its items (a diffusion contact strip: li1 over
a contact array; or a gate: vertical poly with its poly contact in the gap row) sit on
slots, the column boundaries k = 1 .. ncols-1 (x = k * TRACK).  Transistors sit in
islands of alternating diffusion / gate slots; every island stands on the bottom of its
band (so the n-diffusions, and Magic's implants round them, face a flipped row across
VGND at one fixed distance; a narrow p device leaves the top of its band free).  Diffusion contacts hold as many cuts as fit
in the contact window of their band (two at least on a full-width device), and their li1
strips run down (n) or up (p) into the rail over them where they carry a supply.  li1
wires are vertical strips on slots and horizontal runs in three channels: bottom (above
VGND), the poly-contact row in the gap, top (below VPWR).  A signal pin is an li1 strip
on a slot with tabs to the nearer met2 column on every met1 track where a tab clears
the cell's other li1; the router puts its mcon on a tab.

Every number comes from the rule table (tech/rules.py) or the pitch (tech/pitch.py).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from umpassadder.cells.geometry import Drawing, Rect
from umpassadder.tech import layers as L
from umpassadder.tech.pitch import (BANDS, DIFF_HALF, EDGE_DIFF, H, M1_TRACK_W, M1_TRACKS,
                                    RAIL_LI_HALF, RAIL_M1_HALF, TRACK, WN_MAX, WP_MAX,
                                    rail_mcon_x, slot_x, track_y, tracks_in)
from umpassadder.tech.rules import R, cuts_that_fit, snap_up

HALF_LI = R.LI_W.nm // 2  # 85: half an li1 strip (0.17 um), on the 5 nm grid
CUT = R.LICON_W.nm
CUT_PITCH = R.LICON_W.nm + R.LICON_S.nm
DIFF_ENC = R.DIFF_ENC_LICON.nm          # diffusion around a contact along the strip (licon.5a)
PC_LI_HALF = HALF_LI + R.LI_ENC_LICON_1D.nm   # li1 pad over a poly contact runs past it in x
# met1 bar of an in-cell stitch reaches this far past its end mcons (met1.5)
BAR_EXT = HALF_LI + R.M1_ENC_MCON_1D.nm


def _cut_run(lo: int, hi: int) -> tuple[int, int, int]:
    """Largest centred contact array whose cuts lie in [lo, hi]: (n, y0, y1) of its cuts."""
    n = cuts_that_fit(hi - lo, CUT, R.LICON_S.nm)
    if n < 1:
        raise ValueError(f"no contact fits in {hi - lo} nm")
    length = n * CUT + (n - 1) * R.LICON_S.nm
    y0 = snap_up((lo + hi - length) / 2)
    return n, y0, y0 + length


@dataclass
class Device:
    """One drawn transistor (for reports and the CDL cross-check)."""

    side: str     # "n" | "p"
    col: int      # gate slot
    gate: str
    w: int
    l: int


@dataclass
class CellBuilder:
    """Draws one leaf cell on the grid template (``ncols`` routing columns wide)."""

    name: str
    ncols: int
    d: Drawing = field(init=False)
    devices: list[Device] = field(default_factory=list)
    gates: dict[int, dict[str, tuple[str, int, int, tuple[int, int]]]] = field(default_factory=dict)
    contacts: dict[tuple[str, int], tuple[int, int]] = field(default_factory=dict)
    pending_contacts: list[tuple[str, int, int, int]] = field(default_factory=list)
    pcon_cols: dict[int, tuple[int, int]] = field(default_factory=dict)
    no_pcon: set[int] = field(default_factory=set)
    m1_obs: list[tuple[int, int, int]] = field(default_factory=list)  # (track, col_a, col_b) columns
    bar_pins: dict[tuple[int, int, int], str] = field(default_factory=dict)  # bar -> pin it belongs to
    pending_pins: list[tuple[str, int, int, int, str]] = field(default_factory=list)
    bars: dict[tuple[int, int, int], Rect] = field(default_factory=dict)   # obstruction -> drawn bar
    taps: list[tuple[int, int]] = field(default_factory=list)   # x extents of taps (tap cell only)
    # per contacted diffusion item: (side, slot) -> (net, diffusion y0, y1, cut y0, y1)
    contact_info: dict[tuple[str, float], tuple[str, int, int, int, int]] = field(default_factory=dict)
    islands: list[tuple[str, tuple[float, ...]]] = field(default_factory=list)  # (side, item slots)
    # antenna data per net (nm^2): gate area it drives, diffusion area it touches
    antenna_gate: dict[str, int] = field(default_factory=dict)
    antenna_diff: dict[str, int] = field(default_factory=dict)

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

        ``body_pins``: label the well VPB and the substrate VNB (every cell but the tap
        cell, which ties them to VPWR / VGND and has no body pins)."""
        w = self.width
        for yc, net, use in ((0, "VGND", "ground"), (H, "VPWR", "power")):
            self.d.paint(L.LI, Rect(0, yc - RAIL_LI_HALF, w, yc + RAIL_LI_HALF))
            self.d.paint(L.M1, Rect(0, yc - RAIL_M1_HALF, w, yc + RAIL_M1_HALF))
            for c in range(self.ncols):
                x = rail_mcon_x(c)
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
               cols: list[int] | None = None, low: tuple[int, ...] = ()) -> None:
        """An island of diffusion starting at slot ``col0``.

        ``items`` alternate diffusion, gate, diffusion, ...; consecutive items sit
        ``step`` slots apart (step 2 leaves room for a long gate).  A diffusion item
        is a net name (contacted) or "" (an uncontacted series node); a gate item is the
        gate net.  ``lengths`` maps an item index to a gate length in nm.  An n contact
        holds as many cuts as the band allows, except the items in ``low``, whose cuts
        stop low enough that the strip above them stays free for the gap track (a
        p-side net comes down to it there).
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
        y0, y1 = band[0], band[0] + w
        cols = cols or [col0 + i * step for i in range(len(items))]
        if len(cols) != len(items):
            raise ValueError("one slot per island item")
        x0, x1 = slot_x(cols[0]) - DIFF_HALF, slot_x(cols[-1]) + DIFF_HALF
        if x0 < EDGE_DIFF or x1 > self.width - EDGE_DIFF:
            raise ValueError(f"{self.name}: island {items} comes closer than {EDGE_DIFF} nm to the cell edge")
        diff_t = L.MVNDIFF if side == "n" else L.MVPDIFF
        self.d.paint(diff_t, Rect(x0, y0, x1, y1))
        self.islands.append((side, tuple(cols)))
        win = (BANDS.ncont[0], BANDS.ncont_top) if side == "n" else BANDS.pcont
        for i, (c, net) in enumerate(zip(cols, items)):
            top = BANDS.ncont[1] if (side == "n" and i in low) else win[1]
            lo, hi = max(y0 + DIFF_ENC, win[0]), min(y1 - DIFF_ENC, top)
            if i % 2 == 1:
                glen = lengths.get(i, R.GATE_L.nm)
                self.gates.setdefault(c, {})[side] = (net, w, glen, (y0, y1))
                self.devices.append(Device(side, c, net, w, glen))
                self.antenna_gate[net] = self.antenna_gate.get(net, 0) + w * glen
                continue
            # the diffusion of this terminal: from the gate (or island end) on its left to
            # the gate (or island end) on its right
            left = x0 if i == 0 else slot_x(cols[i - 1]) + lengths.get(i - 1, R.GATE_L.nm) // 2
            right = x1 if i == len(items) - 1 else slot_x(cols[i + 1]) - lengths.get(i + 1, R.GATE_L.nm) // 2
            if net:
                self.antenna_diff[net] = self.antenna_diff.get(net, 0) + (right - left) * w
            if not net:
                continue
            _n, c0, c1 = _cut_run(lo, hi)
            x = slot_x(c)
            cont_t = L.MVNDC if side == "n" else L.MVPDC
            self.d.paint(cont_t, Rect(x - HALF_LI, c0, x + HALF_LI, c1))
            ext_li = R.LI_ENC_LICON_1D.nm
            self.contacts[(side, c)] = (c0 - ext_li, c1 + ext_li)
            self.contact_info[(side, c)] = (net, y0, y1, c0, c1)
            self.d.paint(L.LI, Rect(x - HALF_LI, c0 - ext_li, x + HALF_LI, c1 + ext_li))

    def draw_gates(self) -> None:
        """Poly for every gate slot, joined through the gap where n and p share a net,
        with one poly contact per slot in the gap row."""
        cap = R.POLY_EXT_GATE.nm
        pc0, pc1 = BANDS.pcon
        enc = R.POLY_ENC_LICON_1D.nm
        for c, sides in sorted(self.gates.items()):
            x = slot_x(c)
            nets = {net for net, *_ in sides.values()}
            if len(nets) != 1:
                raise ValueError(f"{self.name}: slot {c} gates differ {nets}; split gates are not on the template")
            glen = max(g[2] for g in sides.values())
            half = glen // 2
            lo = sides["n"][3][0] - cap if "n" in sides else pc0 - enc
            hi = sides["p"][3][1] + cap if "p" in sides else pc1 + enc
            self.d.paint(L.POLY, Rect(x - half, lo, x + half, hi))
            if c in self.no_pcon:
                continue
            self.d.paint(L.PCON, Rect(x - HALF_LI, pc0, x + HALF_LI, pc1))
            self.pcon_cols[c] = (pc0, pc1)
            self.d.paint(L.LI, Rect(x - PC_LI_HALF, pc0, x + PC_LI_HALF, pc1))

    # ------------------------------------------------------------------ li1 routing
    def level(self, name: str, col: int | None = None) -> tuple[int, int]:
        """Vertical extent (lo, hi) of a named li1 level, at a slot where it matters."""
        if name == "rail_b":
            return (-RAIL_LI_HALF, RAIL_LI_HALF)
        if name == "rail_t":
            return (H - RAIL_LI_HALF, H + RAIL_LI_HALF)
        if name == "chan_b":
            return BANDS.chan_b
        if name == "chan_t":
            return BANDS.chan_t
        if name in ("pc", "gap"):   # the poly-contact row, one strip high
            return BANDS.pcon
        if name == "nb":
            return (BANDS.ncont[0] - R.LI_ENC_LICON_1D.nm, BANDS.ncont[1] + R.LI_ENC_LICON_1D.nm)
        if name == "pb":
            return (BANDS.pcont[0] - R.LI_ENC_LICON_1D.nm, BANDS.pcont[1] + R.LI_ENC_LICON_1D.nm)
        if name in ("n", "p"):
            if col is None or (name, col) not in self.contacts:
                raise ValueError(f"{self.name}: no {name}-contact at slot {col}")
            return self.contacts[(name, col)]
        raise ValueError(f"unknown li level {name!r}")

    def li_v(self, col: int, a: str, b: str) -> None:
        """Vertical li1 strip on slot ``col`` spanning levels a and b."""
        la, lb = self.level(a, col), self.level(b, col)
        x = slot_x(col)
        self.d.paint(L.LI, Rect(x - HALF_LI, min(la[0], lb[0]), x + HALF_LI, max(la[1], lb[1])))

    def li_h(self, lvl: str, c0: int, c1: int) -> None:
        """Horizontal li1 run on a channel level from slot c0 to slot c1."""
        lo, hi = self.level(lvl)
        a, b = sorted((c0, c1))
        self.d.paint(L.LI, Rect(slot_x(a) - HALF_LI, lo, slot_x(b) + HALF_LI, hi))

    def _li_clear(self, ext: Rect, own: Rect) -> bool:
        """True if li1 ``ext`` keeps LI_S from every li1 shape not touching ``own`` and
        LI_S / 2 from the cell's sides."""
        s = R.LI_S.nm
        if ext.x0 < s // 2 or ext.x1 > self.width - s // 2:
            return False
        for r in self._li_shapes():
            if r.x0 <= own.x1 and own.x0 <= r.x1 and r.y0 <= own.y1 and own.y0 <= r.y1:
                continue  # touches the pin's own strip: the same net
            if r.x0 < ext.x1 + s and ext.x0 < r.x1 + s and r.y0 < ext.y1 + s and ext.y0 < r.y1 + s:
                return False
        return True

    def _li_shapes(self) -> list[Rect]:
        """Every li1 rectangle drawn so far, the pads of poly contacts still to be drawn
        included (gates are drawn last)."""
        out = list(self.d.rects(L.LI))
        pc0, pc1 = BANDS.pcon
        for c in self.gates:
            if c not in self.no_pcon:
                x = slot_x(c)
                out.append(Rect(x - PC_LI_HALF, pc0, x + PC_LI_HALF, pc1))
        return out

    def contact_track(self, side: str, col: int) -> int:
        """The signal track nearest the middle of the li1 strip over a contact."""
        lo, hi = self.contacts[(side, col)]
        inside = tracks_in(lo, hi)
        if not inside:
            raise ValueError(f"{self.name}: no track inside the {side} contact of slot {col}")
        return min(inside, key=lambda t: abs(track_y(t) - (lo + hi) // 2))

    def li_jog(self, y: int, c0: int, c1: int) -> None:
        """Short horizontal li1 run centred at height y between two slots' strips."""
        a, b = sorted((c0, c1))
        self.d.paint(L.LI, Rect(slot_x(a) - HALF_LI, y - HALF_LI, slot_x(b) + HALF_LI, y + HALF_LI))

    def li_to(self, col: int, a: str, y: int) -> None:
        """Vertical li1 strip on ``col`` from level ``a`` to height ``y`` (covering an mcon
        or a jog there)."""
        la = self.level(a, col)
        ext = HALF_LI      # li1 covers an mcon (ct.4: no enclosure) or a jog of one strip
        x = slot_x(col)
        self.d.paint(L.LI, Rect(x - HALF_LI, min(la[0], y - ext), x + HALF_LI, max(la[1], y + ext)))

    def pin(self, net: str, col: int, a: str, b: str, direction: str = "input",
            tracks: tuple[int, ...] = ()) -> None:
        """Label a port on the li1 strip of slot ``col`` between two levels (drawn too),
        stretched to hold an mcon on each of ``tracks``.  Pins are drawn last, in
        ``drawing()``: the strip then also reaches the outer signal tracks wherever no
        other li1 of the finished cell comes within LI_S, and gets its tabs."""
        la, lb = self.level(a, col), self.level(b, col)
        lo, hi = min(la[0], lb[0]), max(la[1], lb[1])
        for t in tracks:
            lo, hi = min(lo, track_y(t) - HALF_LI), max(hi, track_y(t) + HALF_LI)
        self.pending_pins.append((net, col, lo, hi, direction))

    def _bar_near(self, track: int, col: int) -> bool:
        """An in-cell met1 bar on ``track`` comes within a pad of column ``col``."""
        return any(t == track and a - 1 <= col <= b + 1 for t, a, b in self.m1_obs)

    def _draw_pin(self, net: str, col: int, lo: int, hi: int, direction: str) -> None:
        x = slot_x(col)
        strip = Rect(x - HALF_LI, lo, x + HALF_LI, hi)
        self.d.paint(L.LI, strip)
        for t in sorted(M1_TRACKS, key=track_y):             # lowest clear track below
            y = track_y(t)
            if y - HALF_LI < lo:
                down = Rect(x - HALF_LI, y - HALF_LI, x + HALF_LI, lo + 5)
                if self._li_clear(down, strip):
                    lo = down.y0
                    break
        for t in sorted(M1_TRACKS, key=lambda t: -track_y(t)):   # highest clear track above
            y = track_y(t)
            if y + HALF_LI > hi:
                up = Rect(x - HALF_LI, hi - 5, x + HALF_LI, y + HALF_LI)
                if self._li_clear(up, strip):
                    hi = up.y1
                    break
        r = Rect(x - HALF_LI, lo, x + HALF_LI, hi)
        self.d.paint(L.LI, r)
        self.d.label(net, L.LI, r, direction, "signal")

    def poly_bridge(self, c0: int, c1: int, keep: int | tuple[int, ...] | None = None) -> None:
        """Join the gate slots between c0 and c1 with poly along the poly-contact row
        (under any li1 strips crossing the gap).  Only slot ``keep`` (default c0) keeps
        its poly contact (or every slot in a tuple ``keep``); call after the islands so
        the gate slots are known."""
        a, b = sorted((c0, c1))
        pc0, pc1 = BANDS.pcon
        enc = R.POLY_ENC_LICON_1D.nm
        self.d.paint(L.POLY, Rect(slot_x(a), pc0 - enc, slot_x(b), pc1 + enc))
        kept = (c0,) if keep is None else (keep if isinstance(keep, tuple) else (keep,))
        self.no_pcon.update(c for c in self.gates if a <= c <= b and c not in kept)

    def pcon_at(self, col: int) -> None:
        """A poly contact (with its poly pad and li1 pad) on an empty slot in the gap row."""
        x = slot_x(col)
        pc0, pc1 = BANDS.pcon
        enc, enc1 = R.POLY_ENC_LICON.nm, R.POLY_ENC_LICON_1D.nm
        self.d.paint(L.POLY, Rect(x - HALF_LI - enc1, pc0 - enc, x + HALF_LI + enc1, pc1 + enc))
        self.d.paint(L.PCON, Rect(x - HALF_LI, pc0, x + HALF_LI, pc1))
        self.pcon_cols[col] = (pc0, pc1)
        self.d.paint(L.LI, Rect(x - PC_LI_HALF, pc0, x + PC_LI_HALF, pc1))

    def m1_stitch(self, track: int, ca: int, cb: int, via: tuple[int, ...] | None = None,
                  pin: str | None = None) -> None:
        """Join li1 strips with met1 on one signal track: an mcon on each strip in ``via``
        (default: both ends; the strips are stretched to cover it) and a met1 bar from
        slot ca to slot cb.  The bar is an obstruction for the slice router on that
        track (recorded in routing columns); if it carries a pin's net (``pin``), that
        net's trunk may run into it instead."""
        y = track_y(track)
        a, b = sorted((ca, cb))
        for c in via or (a, b):
            x = slot_x(c)
            self.d.paint(L.LI, Rect(x - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI))
            self.d.paint(L.MCON, Rect(x - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI))
        bar = self.m1_bar(track, a, b)
        self.d.paint(L.M1, bar)
        obs = (track, a - 1, b)      # routing columns whose trunk geometry covers the bar
        self.m1_obs.append(obs)
        self.bars[obs] = bar
        if pin:
            self.bar_pins[obs] = pin

    @staticmethod
    def m1_bar(track: int, a: int, b: int) -> Rect:
        """The met1 bar of a stitch on ``track`` from slot a to slot b."""
        y = track_y(track)
        half_w = M1_TRACK_W // 2
        return Rect(slot_x(a) - BAR_EXT, y - half_w, slot_x(b) + BAR_EXT, y + half_w)

    def label_m1(self, net: str, track: int, a: int, b: int, direction: str = "input") -> None:
        """Make the met1 stitch bar on ``track`` from slot a to slot b the port of ``net``."""
        self.d.label(net, L.M1, self.m1_bar(track, a, b), direction, "signal")

    def check_edges(self) -> None:
        """Nothing but rails and wells comes closer to the cell's sides than half its
        layer's spacing, so any two cells abut (and a cell abuts its mirror image)."""
        half = {L.MVNDIFF: EDGE_DIFF, L.MVPDIFF: EDGE_DIFF, L.POLY: snap_up(R.POLY_S.nm / 2),
                L.LI: snap_up(R.LI_S.nm / 2), L.M1: snap_up(R.M1_S.nm / 2)}
        for mtype, r in self.d.paints:
            if mtype not in half:
                continue
            if mtype in (L.LI, L.M1) and (r.y1 <= RAIL_M1_HALF or r.y0 >= H - RAIL_M1_HALF) \
                    and r.x0 == 0 and r.x1 == self.width:
                continue   # a rail
            if r.x0 < half[mtype] or r.x1 > self.width - half[mtype]:
                raise AssertionError(f"{self.name}: {mtype} {r} within {half[mtype]} nm of a side")

    def drawing(self) -> Drawing:
        for p in self.pending_pins:
            self._draw_pin(*p)
        self.pending_pins.clear()
        self.draw_gates()
        self.check_edges()
        return self.d
