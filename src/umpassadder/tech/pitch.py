"""The abutment contract (template v2): one bit pitch, one track grid, fixed rails and
carry tracks, cells that share their edges, taps in tap cells only.

Every cell and every slice is built on this grid (all numbers nm, on the 5 nm grid):

* Routing grid ``TRACK`` = 460 nm in x and y (sky130's met2 pitch).  Met1 signal tracks
  run horizontally at y = TRACK/2 + t*TRACK; met2 runs vertically at x = c*TRACK (column
  c: on the site boundaries, so every slot of a cell lies on a met2 track).  SITE = one
  column by the bit pitch.
* Bit pitch = cell height ``H`` = ``N_TRACKS`` * TRACK = 9 tracks = 4.14 um.  Bottom to top:
  the VGND rail (met1 0.48 um over li1 0.17 um, centred on y = 0, over the n source
  contacts: a source is joined to it by its li1 strip), the bottom li1 channel, the
  n-diffusion band (its contacts kept one li spacing above the channel), the gap (n-diff
  to n-well, well enclosure of p-diff; the poly-contact row lies in it), the p-diffusion
  band, the top li1 channel, the VPWR rail on y = H.  Rows flip about the rails: across
  VGND two rows' n-diffusions keep MVDIFF_S (half on each side), their n-wells keep
  NWELL_S_HV; across VPWR the wells merge (the well runs flush to y = H).  Which rule
  binds each band is in ``BINDING`` (and docs/pitch.md).
* Items (a diffusion contact strip or a gate) sit in *slots*: slot k at x = k*TRACK, a
  site boundary and a met2 track, k = 1 .. ncols-1 for a cell ``ncols`` sites wide.  The
  layout is symmetric under a left-right mirror (slot k <-> slot ncols-k), so cells
  mirror on the grid.  Diffusion around the outermost slot stops ``EDGE_DIFF`` (half of
  MVDIFF_S, and more) inside the cell edge: two cells abut in any orientation with no
  empty column between them.  A signal pin is an li1 strip on a slot: the router drops
  its mcon on the strip, on any met1 track the strip covers.  The rails' own mcons sit
  between the slots (x = TRACK/2 + k*TRACK), so none crosses a cell edge.
* No taps inside logic cells: tap cells (``umpa_tap``, ``TAP_COLS`` columns) carry the
  p-tap and n-tap, placed along a row at most the latch-up distance apart (LU_TAP_DIST).
* Carry in/out of a slice: met2 at column ``CARRY_COL`` of the slice, entering at the
  bottom edge and leaving at the top edge, so slices tile by abutment.  VPWR: a met2
  strap at ``VPWR_STRAP_X`` over the slice's full height (also fixed, so stacked slices
  share it); VGND: the rails at the seams are shared, plus a met2 strap at the right end.
"""
from __future__ import annotations

from dataclasses import dataclass

from umpassadder.tech.rules import R, snap_up

TRACK = 460
N_TRACKS = 9
H = TRACK * N_TRACKS  # bit pitch = cell height (4.14 um)
SITE_W = TRACK  # LEF SITE width
SITE_NAME = "umpa_hv_site"

# rails
RAIL_M1_HALF = 240  # met1 rail: 0.48 um wide, centred on the cell edge
RAIL_LI_HALF = 85   # li1 rail: 0.17 um wide, centred on the cell edge

M1_TRACK_W = R.MCON_W.nm + 2 * R.M1_ENC_MCON.nm   # met1 track wire (0.27 um)
M2_TRACK_W = R.M2_W.nm                             # met2 wire width
VIA1_PAD = R.VIA1_W.nm + 2 * R.M1_ENC_VIA1.nm      # via1 region as Magic draws it (0.29 um)
if VIA1_PAD != M1_TRACK_W or TRACK - M1_TRACK_W < R.M1_S.nm:
    raise AssertionError("a via1 pad must be exactly a met1 track wide and clear the next track")


def _usable_tracks() -> tuple[int, ...]:
    """Met1 signal tracks whose wire clears both rails by the met1 spacing."""
    half = M1_TRACK_W // 2
    return tuple(t for t in range(N_TRACKS)
                 if TRACK // 2 + t * TRACK - half >= RAIL_M1_HALF + R.M1_S.nm
                 and TRACK // 2 + t * TRACK + half <= H - RAIL_M1_HALF - R.M1_S.nm)


# met1 signal tracks usable inside a row (the others sit under the rails)
M1_TRACKS = _usable_tracks()

# met3, the slices' second horizontal layer: a met3 track runs at the y of every other
# met1 track, so a pin reaches it by a stack (mcon, via1, via2) in one place
M3_TRACK_W = R.VIA2_W.nm + 2 * R.M3_ENC_VIA2.nm    # met3 track wire = via2 pad (0.34 um)
VIA2_PAD = R.VIA2_W.nm + 2 * R.M2_ENC_VIA2.nm      # via2 region as Magic draws it (0.29 um)
M3_TRACKS = M1_TRACKS[::2]
if (2 * TRACK - M3_TRACK_W < R.M3_S.nm or 2 * (TRACK // 2 + M3_TRACKS[0] * TRACK) - M3_TRACK_W < R.M3_S.nm
        or 2 * (H - TRACK // 2 - M3_TRACKS[-1] * TRACK) - M3_TRACK_W < R.M3_S.nm):
    raise AssertionError("met3 tracks closer than the met3 spacing")

CARRY_COL = 1     # met2 column of the carry chain in every slice
VPWR_STRAP_X = 3 * TRACK   # centre of every slice's VPWR met2 strap: fixed, so stacked
                           # slices of any width share it (VGND joins at the shared rails)
FIRST_SIGNAL_COL = 5       # first column a signal met2 vertical may take (clear of the strap)
# met2 columns of a macro's carry column (macros/column.py): the carry chain on CARRY_COL,
# then the pairs and carries that run past a column slice, each on one of these for its
# whole run (even columns from the first signal column on, as the slice router's own)
COLUMN_TRACKS = (CARRY_COL,) + tuple(range(FIRST_SIGNAL_COL + 1, FIRST_SIGNAL_COL + 11, 2))

# widest transistors a row holds (one finger)
WN_MAX = 1100
WP_MAX = 1400
# fewest cuts every diffusion contact of a transistor of WN_MAX / WP_MAX must hold
CONTACT_CUTS = 2

# diffusion stops this far inside a cell's edge (half the MV diffusion spacing, rounded
# up to the grid): abutting cells keep MVDIFF_S between their diffusions
EDGE_DIFF = snap_up(R.MVDIFF_S.nm / 2)
# poly stops this far inside a cell's edge (half the poly spacing): gates of a flipped
# neighbour row, or of an abutting cell, keep POLY_S
EDGE_POLY = snap_up(R.POLY_S.nm / 2)
# a contact strip's diffusion reaches this far either side of its slot
DIFF_HALF = R.LICON_W.nm // 2 + R.DIFF_ENC_LICON_1D.nm


def col_x(c: int) -> int:
    """x of column c (a met2 track, on a site boundary)."""
    return c * TRACK


def slot_x(k: float) -> int:
    """x of slot k of a cell, where its contact strips and gates sit (= column k).  A
    long gate may sit half-way between two slots (k = n + 0.5)."""
    x = round(k * TRACK)
    if x % 5 or round(2 * k) != 2 * k:
        raise ValueError(f"slot {k} is neither whole nor a half")
    return x


def rail_mcon_x(k: int) -> int:
    """x of the k-th rail mcon of a cell: between two slots, never on a cell edge."""
    return TRACK // 2 + k * TRACK


def track_y(t: int) -> int:
    """Centre y of met1 track t."""
    return TRACK // 2 + t * TRACK


if slot_x(1) - DIFF_HALF < EDGE_DIFF:
    raise AssertionError("the first slot's diffusion comes too close to the cell edge")


@dataclass(frozen=True)
class Bands:
    """Vertical bands of a cell, derived from the rule table (nm)."""

    chan_b: tuple[int, int]   # bottom li1 channel wire
    ndiff: tuple[int, int]    # n-diffusion band (islands stand on its bottom)
    ncont: tuple[int, int]    # n-diffusion contact cuts of a slot that needs the gap track free
    ncont_top: int            # highest n-diffusion contact cut elsewhere (the band allows more)
    nwell_bot: int
    pcon: tuple[int, int]     # poly contact cut row, in the gap
    pdiff: tuple[int, int]    # p-diffusion band (islands stand on its bottom)
    pcont: tuple[int, int]    # window for p-diffusion contact cuts
    chan_t: tuple[int, int]   # top li1 channel wire
    nwell_top: int            # = H
    ptap: tuple[int, int]     # p-tap band of the tap cell, above VGND
    ntap: tuple[int, int]     # n-tap band of the tap cell, below VPWR


def _cuts_len(n: int) -> int:
    return n * R.LICON_W.nm + (n - 1) * R.LICON_S.nm


def tap_size(kind: str) -> tuple[int, int]:
    """(width, height) of a tap diffusion in the tap cell.

    n-tap: two by two cuts (the tap encloses them by DIFF_ENC_LICON_1D across and
    TAP_ENC_LICON_1D along y); two cuts across also make it wide enough that the HVI
    Magic grows round it is its plain outline.  p-tap: one row of two cuts, low and wide
    (TAP_ENC_LICON_1D across, DIFF_ENC_LICON along y), so it sits high above VGND."""
    if kind == "n":
        return _cuts_len(2) + 2 * R.DIFF_ENC_LICON_1D.nm, _cuts_len(2) + 2 * R.TAP_ENC_LICON_1D.nm
    return _cuts_len(2) + 2 * R.TAP_ENC_LICON_1D.nm, max(R.LICON_W.nm + 2 * R.DIFF_ENC_LICON.nm, R.TAP_W.nm)


def _bands() -> Bands:
    li_w, li_s, li_enc = R.LI_W.nm, R.LI_S.nm, R.LI_ENC_LICON_1D.nm
    enc = R.DIFF_ENC_LICON.nm          # across the strip the diffusion holds DIFF_ENC_LICON_1D
    chan_b = (RAIL_LI_HALF + li_s, RAIL_LI_HALF + li_s + li_w)
    ncont = (chan_b[1] + li_s + li_enc, chan_b[1] + li_s + li_enc + _cuts_len(CONTACT_CUTS))
    # the n band reaches the contacts, and a full-width device's poly end cap keeps half
    # the poly spacing from the VGND edge (a flipped row's gates face it)
    ndiff_top = max(ncont[1] + enc, EDGE_POLY + R.POLY_EXT_GATE.nm + WN_MAX)
    ndiff = (ndiff_top - WN_MAX, ndiff_top)
    if ndiff[0] < EDGE_DIFF:
        raise AssertionError("the n band comes too close to the VGND edge")
    nwell_bot = max(ndiff_top + R.MVNDIFF_NWELL_S.nm, snap_up(R.NWELL_S_HV.nm / 2))
    p0 = nwell_bot + R.NWELL_ENC_MVPDIFF.nm
    pdiff = (p0, p0 + WP_MAX)
    chan_t = (H - RAIL_LI_HALF - li_s - li_w, H - RAIL_LI_HALF - li_s)
    pcont = (p0 + enc, min(pdiff[1] - enc, chan_t[0] - li_s - li_enc))
    if pcont[1] - pcont[0] < _cuts_len(CONTACT_CUTS):
        raise AssertionError("the p band holds too few contact cuts")
    if pdiff[1] > H - EDGE_DIFF or pdiff[1] + R.POLY_EXT_GATE.nm > H - EDGE_POLY:
        raise AssertionError("the p band comes too close to the VPWR edge")
    lo = ndiff_top + R.PCON_DIFF_S.nm
    hi = p0 - R.PCON_PDIFF_S.nm
    if hi - lo < R.LICON_W.nm:
        raise AssertionError("no room for the poly contact row")
    mid = (lo + hi) // 2
    bot = snap_up(mid - R.LICON_W.nm / 2)
    pcon = (bot, bot + R.LICON_W.nm)
    if pcon[0] < lo or pcon[1] > hi:
        raise AssertionError("poly contact row off its window")
    # li1 over the contacts clears the li1 pad of a poly contact (drawn as tall as the cut,
    # running past it in x)
    if pcon[0] - (ncont[1] + li_enc) < li_s or (pcont[0] - li_enc) - pcon[1] < li_s:
        raise AssertionError("contact li1 too close to the poly-contact row")
    # tap cell: the p-tap sits as high as the p-diffusion of its neighbours allows
    # (MVPDIFF_PTAP_S), away from the VGND edge, so its implants never meet those of a
    # flipped row's n-diffusion across the rail; it clears that n-diffusion
    # (MVNDIFF_MVPTAP_S) and the n-well (MVPTAP_NWELL_S)
    _tw, th = tap_size("p")
    ptap = (p0 - R.MVPDIFF_PTAP_S.nm - th, p0 - R.MVPDIFF_PTAP_S.nm)
    if ptap[0] + EDGE_DIFF < R.MVNDIFF_MVPTAP_S.nm:
        raise AssertionError("the p-tap comes too close to a flipped row's n-diffusion")
    # the n-tap keeps its well enclosure inside the cell, so the well can stop at y = H
    _tw, th = tap_size("n")
    ntap = (H - R.NWELL_ENC_MVNTAP.nm - th, H - R.NWELL_ENC_MVNTAP.nm)
    if (ntap[0] + ntap[1]) // 2 + R.HVI_W.nm // 2 > H:
        raise AssertionError("the n-tap's grown HVI would leave the cell")
    if pdiff[0] - ptap[1] < R.MVPDIFF_PTAP_S.nm:
        raise AssertionError("p-diffusion too close to the p-tap band")
    if nwell_bot < ptap[1] + R.MVPTAP_NWELL_S.nm:
        raise AssertionError("p-tap too close to the n-well")
    if ntap[0] < nwell_bot + R.NWELL_ENC_MVNTAP.nm:
        raise AssertionError("n-tap outside the n-well")
    return Bands(chan_b, ndiff, ncont, ndiff_top - enc, nwell_bot, pcon, pdiff, pcont, chan_t, H, ptap, ntap)


BANDS = _bands()

# what sets each band: (item, value, binding rules)
BINDING: tuple[tuple[str, str, str], ...] = (
    ("bottom li1 channel", f"y {BANDS.chan_b[0]}..{BANDS.chan_b[1]}",
     "li.3 LI_S above the VGND li1 rail, li.1 LI_W"),
    ("n-diffusion contacts", f"y {BANDS.ncont[0]}..{BANDS.ncont_top} ({BANDS.ncont[1]} under a gap-track stitch)",
     f"bottom: li.3 LI_S + li.5 LI_ENC_LICON_1D above the channel; top: licon.5a DIFF_ENC_LICON, or li.3 LI_S below the gap track; {CONTACT_CUTS} cuts (licon.1/.2) at least"),
    ("n islands", "stand on the band bottom",
     "every n-diffusion faces a flipped row's across VGND at one distance, so the HVNTM implant Magic grows round both (hvntm.1/.2) merges cleanly"),
    ("n-diffusion band", f"y {BANDS.ndiff[0]}..{BANDS.ndiff[1]}",
     f"bottom: a WN_MAX ({WN_MAX}) gate's poly.8 POLY_EXT_GATE cap stays EDGE_POLY {EDGE_POLY} (half poly.2 POLY_S) above VGND; top = bottom + WN_MAX, above the contacts"),
    ("n-well bottom", f"y {BANDS.nwell_bot}",
     "difftap.9 MVNDIFF_NWELL_S above the n band (nwell.8 NWELL_S_HV / 2 is lower, so not binding)"),
    ("poly-contact row", f"y {BANDS.pcon[0]}..{BANDS.pcon[1]}",
     "licon.14 PCON_DIFF_S to n-diff, licon.9 PCON_PDIFF_S to p-diff; li.3 LI_S to contact li1"),
    ("p-diffusion band", f"y {BANDS.pdiff[0]}..{BANDS.pdiff[1]}",
     f"bottom: difftap.17 NWELL_ENC_MVPDIFF; WP_MAX {WP_MAX} up; top <= H - EDGE_DIFF"),
    ("p-diffusion contacts", f"y {BANDS.pcont[0]}..{BANDS.pcont[1]}",
     "licon.5a DIFF_ENC_LICON; li.3 LI_S + li.5 below the top channel"),
    ("top li1 channel", f"y {BANDS.chan_t[0]}..{BANDS.chan_t[1]}",
     "li.3 LI_S below the VPWR li1 rail"),
    ("n-well top", f"y {H}", "flush with the VPWR edge: flipped rows merge their wells"),
    ("cell edge (x)", f"diffusion >= {EDGE_DIFF} nm inside",
     "half difftap.15a MVDIFF_S (rounded up to the grid): any two cells abut"),
    ("tap cell p-tap", f"y {BANDS.ptap[0]}..{BANDS.ptap[1]}",
     "top: difftap.20 MVPDIFF_PTAP_S below the p band (kept high, away from a flipped row's n-diff implants)"),
    ("tap cell n-tap", f"y {BANDS.ntap[0]}..{BANDS.ntap[1]}",
     "difftap.19 NWELL_ENC_MVNTAP inside the cell"),
)


def tracks_in(lo: int, hi: int) -> tuple[int, ...]:
    """Signal tracks whose mcon (0.17 um) lies inside [lo, hi]."""
    half = R.MCON_W.nm // 2
    return tuple(t for t in M1_TRACKS if lo <= track_y(t) - half and track_y(t) + half <= hi)


# where cells put their internal met1 stitches (derived, so a new pitch moves them)
N_TRACKS_IN = tracks_in(BANDS.ncont[0] - R.LI_ENC_LICON_1D.nm - R.LI_S.nm // 2, BANDS.ncont[1] + R.LI_ENC_LICON_1D.nm)
P_TRACKS_IN = tracks_in(BANDS.pcont[0] - R.LI_ENC_LICON_1D.nm, BANDS.pcont[1] + R.LI_ENC_LICON_1D.nm)
GAP_TRACKS = tracks_in(BANDS.ncont[1] + R.LI_ENC_LICON_1D.nm + R.LI_S.nm,
                       BANDS.pcont[0] - R.LI_ENC_LICON_1D.nm - R.LI_S.nm)
if not GAP_TRACKS or len(P_TRACKS_IN) < 2 or len(N_TRACKS_IN) < 2:
    raise AssertionError("the pitch leaves too few tracks over the bands for the cells' stitches")


def contract_markdown() -> str:
    """docs/pitch.md: the abutment contract with the numbers of this module."""
    um = lambda nm: f"{nm / 1000:.3f}"  # noqa: E731
    rows = [
        ("routing grid (met1 tracks in y, met2 columns in x)", f"{um(TRACK)} um"),
        ("bit pitch = cell height = SITE height", f"{N_TRACKS} tracks = {um(H)} um"),
        ("SITE", f"{SITE_NAME}, {um(SITE_W)} x {um(H)} um"),
        ("column c (met2 track)", f"x = c * {um(TRACK)} um (site boundaries)"),
        ("cell slots (contact strips, gates)", f"slot k at x = k * {um(TRACK)} um, k = 1 .. ncols - 1"),
        ("met1 signal tracks", f"{M1_TRACKS[0]}..{M1_TRACKS[-1]} at y = {um(TRACK // 2)} + t * {um(TRACK)} um"),
        ("met3 tracks (slices)", f"at the y of met1 tracks {', '.join(map(str, M3_TRACKS))}; {um(M3_TRACK_W)} um wide"),
        ("VGND / VPWR rails", f"met1 {um(2 * RAIL_M1_HALF)} um wide centred on y = 0 / y = H; li1 {um(2 * RAIL_LI_HALF)} um under them"),
        ("n-diffusion band", f"y = {um(BANDS.ndiff[0])} .. {um(BANDS.ndiff[1])} um (islands stand on its bottom)"),
        ("p-diffusion band", f"y = {um(BANDS.pdiff[0])} .. {um(BANDS.pdiff[1])} um (islands stand on its bottom)"),
        ("n-well", f"y = {um(BANDS.nwell_bot)} .. {um(BANDS.nwell_top)} um (flush with VPWR edge)"),
        ("poly-contact row", f"y = {um(BANDS.pcon[0])} .. {um(BANDS.pcon[1])} um"),
        ("li1 channels", f"bottom {um(BANDS.chan_b[0])}..{um(BANDS.chan_b[1])}, top {um(BANDS.chan_t[0])}..{um(BANDS.chan_t[1])} um"),
        ("taps (tap cell only)", f"p-tap y = {um(BANDS.ptap[0])}..{um(BANDS.ptap[1])}, n-tap y = {um(BANDS.ntap[0])}..{um(BANDS.ntap[1])} um"),
        ("carry in / out", f"met2 at column {CARRY_COL} (x = {um(col_x(CARRY_COL))} um), bottom edge in, top edge out"),
        ("VPWR strap of a slice", f"met2 centred at x = {um(VPWR_STRAP_X)} um, full height"),
        ("macro: carry-column met2 tracks", "columns " + ", ".join(map(str, COLUMN_TRACKS))
         + f" of a column slice (x = {', '.join(um(col_x(c)) for c in COLUMN_TRACKS)} um): the "
         f"carry chain on column {CARRY_COL}, every other net that crosses a seam of the column "
         "on one of them for its whole run"),
        ("macro: block / column seam", "met1, in the row and on the track of the block's right "
         "port (the block's placement; the column slice's left port takes the same)"),
        ("cell edges", f"diffusion >= {um(EDGE_DIFF)} um and poly >= {um(EDGE_POLY)} um inside: any two cells abut, mirrored or not, with no empty column"),
    ]
    lines = ["# The pitch and abutment contract (template v2)", "",
             "Generated from `src/umpassadder/tech/pitch.py` (`contract_markdown()`); a test keeps",
             "this file equal to it.  Why these numbers: see the module docstring.", "",
             "| item | value |", "|---|---|"]
    lines += [f"| {a} | {b} |" for a, b in rows]
    lines += ["", "## Which rule binds each band", "",
              "Every value is the relaxed one of the rule table (`tech/rules.py`: kit value + margin).", "",
              "| band | nm | binding rule |", "|---|---|---|"]
    lines += [f"| {a} | {b} | {c} |" for a, b, c in BINDING]
    lines += ["", "Tracks over the bands used by cells for internal met1 stitches: "
              f"n band {N_TRACKS_IN}, gap {GAP_TRACKS}, p band {P_TRACKS_IN}.", ""]
    lines += n2_study()
    return "\n".join(lines)


def n2_study() -> list[str]:
    """The finding on umpa_n2 (issue 10's area target, <= 23 um^2) on this template."""
    a = lambda cols: f"{cols * TRACK * H / 1e6:.2f} um^2"  # noqa: E731
    return [
        "## umpa_n2 on this template (why its area target stays unmet)", "",
        "umpa_n2 keeps its select inverter inside, as the mission asks.  Its n band holds three "
        "islands that share no net: the inverter's nfet [VGND S SB] and the two pass nodes "
        "[D00 SB Y0 S D01] and [D11 S Y1 SB D10], 3 + 5 + 5 slots with a gap slot between "
        f"islands (MVDIFF_S): 15 slots, 16 columns, {a(16)}.  Its p band holds only the "
        "inverter's pfet.  Studied for a narrower drawing without a smaller margin:", "",
        "- the pass nfets cannot move into the p band (it is n-well); the inverter's pfet "
        "could stand over a node, but its nfet still needs its three n slots and a gap, so "
        "no column goes;",
        "- the inverter's nfet shares no diffusion net with a node (its drain is SB, a gate "
        "net of the nodes), and two devices cannot stand one above the other in the one n "
        "band (every gate crosses the band);",
        "- the two nodes share a data contact only when the netlist gives them one net, which "
        "the cell cannot assume (the slice placer shares such contacts between cells).", "",
        f"So umpa_n2 stays at 16 columns.  12 columns ({a(12)}, within the target) are the two "
        "nodes alone: umpa_n2sb, whose select complement is a pin; the free p band of an "
        "NMOS node is what umpa_n1bsb uses for its keeper (12 columns where umpa_n1sb beside "
        "umpa_rinv_x1 takes 15).", ""]
