"""The abutment contract: one bit pitch, one track grid, fixed rails and carry tracks.

Every cell and every slice is built on this grid (all numbers nm, on the 5 nm grid):

* Routing grid ``TRACK`` = 460 nm in x and y (sky130's met2 pitch).  Met1 signal tracks
  run horizontally at y = TRACK/2 + k*TRACK; met2 runs vertically at x = TRACK/2 + k*TRACK.
* Bit pitch = cell height ``H`` = ``N_TRACKS`` * TRACK = 10 tracks = 4.60 um.  Chosen as the
  smallest whole number of tracks that stacks, with the relaxed rules: bottom li1
  channel, n-diffusion band, the n-diffusion to n-well (difftap.9) + well enclosure
  (difftap.17) gap holding one row of poly contacts, p-diffusion band, top li1 channel.
* VGND on met1 centred on y = 0 and VPWR on met1 centred on y = H (shared by abutting
  cells, and by rows flipped about a rail); li1 rails under them.  The n-well spans the
  upper part of the cell up to y = H exactly, so rows flipped about VPWR abut their wells
  and rows of unequal length leave no notch; across a VGND edge two rows' wells stay
  NWELL_S_HV apart.
* Cell widths are whole columns (SITE width ``TRACK``).  Column c is centred at
  x = TRACK/2 + c*TRACK; the first and last column of a cell carry no diffusion, so any
  two cells abut (diffusion of neighbours stays > MVDIFF_S apart).
* Carry in/out of a slice: met2 at column ``CARRY_COL`` of the slice, entering at the
  bottom edge and leaving at the top edge, so slices tile by abutment.  VPWR: a met2
  strap at ``VPWR_STRAP_X`` over the slice's full height (also fixed, so stacked slices
  share it); VGND: the rails at the seams are shared, plus a met2 strap at the right end.
"""
from __future__ import annotations

from dataclasses import dataclass

from umpassadder.tech.rules import R, snap_up

TRACK = 460
N_TRACKS = 11
H = TRACK * N_TRACKS  # bit pitch = cell height (4.60 um)
SITE_W = TRACK  # LEF SITE width
SITE_NAME = "umpa_hv_site"

# rails
RAIL_M1_HALF = 240  # met1 rail: 0.48 um wide, centred on the cell edge
RAIL_LI_HALF = 85   # li1 rail: 0.17 um wide, centred on the cell edge

# met1 signal tracks usable inside a row (the others sit under the rails)
M1_TRACKS = tuple(range(1, N_TRACKS - 1))
M1_TRACK_W = R.MCON_W.nm + 2 * R.M1_ENC_MCON.nm   # met1 track wire (0.27 um)
M2_TRACK_W = R.M2_W.nm                             # met2 wire width
VIA1_PAD = R.VIA1_W.nm + 2 * R.M1_ENC_VIA1.nm      # via1 region as Magic draws it (0.29 um)
if VIA1_PAD != M1_TRACK_W or TRACK - M1_TRACK_W < R.M1_S.nm:
    raise AssertionError("a via1 pad must be exactly a met1 track wide and clear the next track")

CARRY_COL = 1     # met2 column of the carry chain in every slice
VPWR_STRAP_X = 3 * TRACK   # centre of every slice's VPWR met2 strap: fixed, so stacked
                           # slices of any width share it (VGND joins at the shared rails)
FIRST_SIGNAL_COL = 4       # first column a signal met2 vertical may take

# widest transistors a row holds
WN_MAX = 1100
WP_MAX = 1400


def col_x(c: int) -> int:
    """Centre x of column c."""
    return TRACK // 2 + c * TRACK


def track_y(t: int) -> int:
    """Centre y of met1 track t."""
    return TRACK // 2 + t * TRACK


@dataclass(frozen=True)
class Bands:
    """Vertical bands of a cell, derived from the rule table (nm)."""

    chan_b: tuple[int, int]   # bottom li1 channel wire
    ndiff: tuple[int, int]    # n-diffusion band
    nwell_bot: int
    pcon: tuple[int, int]     # poly contact cut row, in the gap
    pdiff: tuple[int, int]    # p-diffusion band
    chan_t: tuple[int, int]   # top li1 channel wire
    nwell_top: int            # = H
    ptap: tuple[int, int]     # p-tap band just above VGND (inside the cell)
    ntap: tuple[int, int]     # n-tap band just below VPWR (inside the cell)


def _bands() -> Bands:
    li_w, li_s = R.LI_W.nm, R.LI_S.nm
    chan_b = (RAIL_LI_HALF + li_s, RAIL_LI_HALF + li_s + li_w)
    n0 = chan_b[1] + li_s
    ndiff = (n0, n0 + WN_MAX)
    nwell_bot = max(ndiff[1] + R.MVNDIFF_NWELL_S.nm, snap_up(R.NWELL_S_HV.nm / 2))
    p0 = nwell_bot + R.NWELL_ENC_MVPDIFF.nm
    pdiff = (p0, p0 + WP_MAX)
    chan_t = (pdiff[1] + li_s, pdiff[1] + li_s + li_w)
    top = chan_t[1] + li_s + RAIL_LI_HALF
    if top > H:
        raise AssertionError(f"bands need {top} nm > pitch {H} nm")
    # spare height goes into the n/p gap: shift the p side up
    spare = H - top
    pdiff = (pdiff[0] + spare, pdiff[1] + spare)
    chan_t = (chan_t[0] + spare, chan_t[1] + spare)
    nwell_bot += spare // 2 // 5 * 5
    lo = ndiff[1] + R.PCON_DIFF_S.nm
    hi = pdiff[0] - R.PCON_PDIFF_S.nm
    if hi - lo < R.LICON_W.nm:
        raise AssertionError("no room for the poly contact row")
    mid = (lo + hi) // 2 // 5 * 5
    bot = snap_up(mid - R.LICON_W.nm / 2)
    pcon = (bot, bot + R.LICON_W.nm)
    if pcon[0] < lo or pcon[1] > hi:
        raise AssertionError("poly contact row off its window")
    # taps stay inside the cell, half a tap spacing from the edge: rows flipped about a
    # rail then keep their taps MVDIFF_TAP_S apart, and the tap contacts never sit
    # under the other row's rail contacts
    tap_h = 2 * R.TAP_ENC_LICON_1D.nm + R.LICON_W.nm
    # half a tap spacing from the edge, and high enough that the HVI Magic grows around
    # the p-tap (HVI_W, centred on it) stays inside the cell
    off = max(snap_up(R.MVDIFF_TAP_S.nm / 2), snap_up((R.HVI_W.nm - tap_h) / 2))
    ptap = (off, off + tap_h)
    # the n-tap keeps its well enclosure inside the cell, so the well can stop at y = H
    ntap = (H - R.NWELL_ENC_MVNTAP.nm - tap_h, H - R.NWELL_ENC_MVNTAP.nm)
    if (ntap[0] + ntap[1]) // 2 + R.HVI_W.nm // 2 > H:
        raise AssertionError("the n-tap's grown HVI would leave the cell")
    nwell_top = H   # flush with the VPWR edge: flipped rows abut their wells exactly
    if pdiff[0] - ptap[1] < R.MVPDIFF_PTAP_S.nm:
        raise AssertionError("p-diffusion too close to the p-tap band")
    if nwell_bot < ptap[1] + R.MVPTAP_NWELL_S.nm:
        raise AssertionError("p-tap too close to the n-well")
    return Bands(chan_b, ndiff, nwell_bot, pcon, pdiff, chan_t, nwell_top, ptap, ntap)


BANDS = _bands()


def tracks_in(lo: int, hi: int) -> tuple[int, ...]:
    """Signal tracks whose mcon (0.17 um) lies inside [lo, hi]."""
    half = R.MCON_W.nm // 2
    return tuple(t for t in M1_TRACKS if lo <= track_y(t) - half and track_y(t) + half <= hi)


# where cells put their internal met1 stitches (derived, so a new pitch moves them)
N_TRACKS_IN = tracks_in(*BANDS.ndiff)                 # over the n-diffusion band
P_TRACKS_IN = tracks_in(*BANDS.pdiff)                 # over the p-diffusion band
GAP_TRACKS = tracks_in(BANDS.ndiff[1] + R.LI_S.nm, BANDS.pdiff[0] - R.LI_S.nm)
if len(GAP_TRACKS) < 2 or len(P_TRACKS_IN) < 2 or len(N_TRACKS_IN) < 2:
    raise AssertionError("the pitch leaves too few tracks over the bands for the cells' stitches")


def contract_markdown() -> str:
    """docs/pitch.md: the abutment contract with the numbers of this module."""
    um = lambda nm: f"{nm / 1000:.3f}"  # noqa: E731
    rows = [
        ("routing grid (met1 tracks in y, met2 columns in x)", f"{um(TRACK)} um"),
        ("bit pitch = cell height = SITE height", f"{N_TRACKS} tracks = {um(H)} um"),
        ("SITE", f"{SITE_NAME}, {um(SITE_W)} x {um(H)} um"),
        ("column c centre", f"x = {um(TRACK // 2)} + c * {um(TRACK)} um"),
        ("met1 signal tracks", f"{M1_TRACKS[0]}..{M1_TRACKS[-1]} at y = {um(TRACK // 2)} + t * {um(TRACK)} um"),
        ("VGND / VPWR rails", f"met1 {um(2 * RAIL_M1_HALF)} um wide centred on y = 0 / y = H; li1 {um(2 * RAIL_LI_HALF)} um under them"),
        ("n-diffusion band", f"y = {um(BANDS.ndiff[0])} .. {um(BANDS.ndiff[1])} um"),
        ("p-diffusion band", f"y = {um(BANDS.pdiff[0])} .. {um(BANDS.pdiff[1])} um"),
        ("n-well", f"y = {um(BANDS.nwell_bot)} .. {um(BANDS.nwell_top)} um (flush with VPWR edge)"),
        ("poly-contact row", f"y = {um(BANDS.pcon[0])} .. {um(BANDS.pcon[1])} um"),
        ("li1 channels", f"bottom {um(BANDS.chan_b[0])}..{um(BANDS.chan_b[1])}, top {um(BANDS.chan_t[0])}..{um(BANDS.chan_t[1])} um"),
        ("taps (tap cells and in-cell taps)", f"p-tap y = {um(BANDS.ptap[0])}..{um(BANDS.ptap[1])}, n-tap y = {um(BANDS.ntap[0])}..{um(BANDS.ntap[1])} um"),
        ("carry in / out", f"met2 at column {CARRY_COL} (x = {um(col_x(CARRY_COL))} um), bottom edge in, top edge out"),
        ("VPWR strap of a slice", f"met2 centred at x = {um(VPWR_STRAP_X)} um, full height"),
        ("cell edges", "first and last column free of diffusion: any two cells abut"),
    ]
    lines = ["# The pitch and abutment contract", "",
             "Generated from `src/umpassadder/tech/pitch.py` (`contract_markdown()`); a test keeps",
             "this file equal to it.  Why these numbers: see the module docstring.", "",
             "| item | value |", "|---|---|"]
    lines += [f"| {a} | {b} |" for a, b in rows]
    lines += ["", "Tracks over the bands used by cells for internal met1 stitches: "
              f"n band {N_TRACKS_IN}, gap {GAP_TRACKS}, p band {P_TRACKS_IN}.", ""]
    return "\n".join(lines)
