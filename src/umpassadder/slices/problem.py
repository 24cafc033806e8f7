"""What the slice placer/router must solve, derived from a SliceNetlist and the cell
abstracts: per row the cells to place, per net and row the pins a met1 trunk joins and
the tracks they allow, and which nets need a met2 vertical (several rows or an edge).

Row template (columns): END at 0, a TAP at 1..3, cells with TAPs among them (two taps at
most TAP_PITCH apart, which keeps every diffusion within LU_TAP_DIST of a tap), a TAP
and an END at the right end.  The placers put the taps; positions key ``tap:<row>:<k>``.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from umpassadder.errors import UserError
from umpassadder.slices.abstract import CellAbstract, PinAccess, abstract
from umpassadder.slices.netlist import Instance, SliceNetlist
from umpassadder.tech.pitch import CARRY_COL, M1_TRACKS, M3_TRACKS, TRACK

STUB_TRACKS = 2    # a stack's mcon lands at most this many met1 tracks from its met3 track
from umpassadder.tech.rules import R

END_W = abstract("umpa_end").ncols
TAP_W = abstract("umpa_tap").ncols
LEFT = END_W + TAP_W             # first free column of a row
RIGHT = TAP_W + END_W            # columns the right end takes (a tap under the VGND strap, end)
def _tap_pitch() -> int:
    """Columns between tap cells so that no diffusion between two taps is farther than
    LU_TAP_DIST from the nearer tap of the type it needs (n-diffusion from a p-tap,
    p-diffusion in the n-well from an n-tap): (gap between two taps' diffusions) / 2 <= LU
    for the narrower tap.  (Taking the union of the two taps' extents gave 45 columns:
    p-diffusion midway between two taps stood 10.015 um from the narrower n-tap, and the
    relaxed deck's LU.2 check flagged it in the OpenROAD blocks.)"""
    from umpassadder.cells.generate import drawing
    _d, b = drawing("umpa_tap")
    assert b and b.taps
    # each tap's diffusion inside the tap cell (nm); the narrowest sets the pitch
    return min((2 * R.LU_TAP_DIST.nm + t1 - t0) // TRACK for t0, t1 in b.taps)


TAP_PITCH = _tap_pitch()


@dataclass
class PinRef:
    inst: str
    pin: PinAccess
    ncols: int = 0            # the cell's width (a mirrored cell's pins move to ncols - col)

    def col(self, pos: dict[str, int]) -> int:
        """The pin's column in the row, the instance mirrored if ``pos`` says so."""
        k = self.pin.col
        return pos[self.inst] + (self.ncols - k if pos.get(f"flip:{self.inst}") else k)


@dataclass
class NetRow:
    net: str
    row: int
    pins: list[PinRef]
    tracks: tuple[int, ...]
    left_port: bool = False
    bar: tuple[int, int, int] | None = None   # (track, col_a, col_b) of a met1-bar pin
    bar_inst: str = ""
    m3_tracks: tuple[int, ...] = ()   # met3 tracks this net may run on (every pin reaches it)
    right_port: bool = False
    fixed_track: bool = False     # held to one met1 track by an edge port (a seam)

    def edge_cols(self, width: int) -> list[int]:
        """Columns the trunk must reach for its edge ports: 0 (left), ``width`` (right)."""
        return ([0] if self.left_port else []) + ([width] if self.right_port else [])

    def via_bars(self, track: int) -> list[PinRef]:
        """Pins this trunk reaches through their cell's own met1 bar on ``track``."""
        return [ref for ref in self.pins if track not in ref.pin.tracks
                and ref.pin.via_bar and ref.pin.via_bar[0] == track]


@dataclass
class NetSpan:
    net: str
    rows: list[int]               # rows with pins/ports
    lo: int                       # lowest row (-1: bottom edge)
    hi: int                       # highest row (rows: top edge)
    fixed_col: int | None = None  # the carry column for carry ports


@dataclass
class Problem:
    netlist: SliceNetlist
    cells: dict[str, CellAbstract]
    rows: list[list[Instance]]
    netrows: list[NetRow] = field(default_factory=list)
    spans: list[NetSpan] = field(default_factory=list)
    min_width: int = 0


def build_problem(nl: SliceNetlist) -> Problem:
    nl.validate()
    cells = {i.cell: abstract(i.cell) for i in nl.instances}
    rows: list[list[Instance]] = [[] for _ in range(nl.rows)]
    for inst in nl.instances:
        if not 0 <= inst.row < nl.rows:
            raise UserError(f"{inst.name}: row {inst.row} outside 0..{nl.rows - 1}")
        rows[inst.row].append(inst)
    pb = Problem(nl, cells, rows)
    by_net: dict[tuple[str, int], list[PinRef]] = {}
    for inst in nl.instances:
        for pin, net in inst.conn.items():
            by_net.setdefault((net, inst.row), []).append(
                PinRef(inst.name, cells[inst.cell].pins[pin], cells[inst.cell].ncols))
    side_ports = {(p.name, p.row, p.side): p for p in nl.ports if p.side in ("left", "right")}
    for p in side_ports.values():
        by_net.setdefault((p.name, p.row), [])
    for (net, row), pins in sorted(by_net.items()):
        if len(pins) == 1 and nl.port(net) is None and not any(
                n == net and r != row for n, r in by_net):
            continue                      # a spare tie output: nothing to route
        tracks = set(M1_TRACKS)
        bar = None
        bar_inst = ""
        for ref in pins:
            allowed = set(ref.pin.tracks)
            if ref.pin.via_bar:
                allowed.add(ref.pin.via_bar[0])
            tracks &= allowed
            if ref.pin.bar:
                if bar:
                    raise UserError(f"net {net} row {row}: two met1-bar pins")
                bar, bar_inst = ref.pin.bar, ref.inst
        left = side_ports.get((net, row, "left"))
        right = side_ports.get((net, row, "right"))
        # met3: not for a net whose pin is a cell's met1 bar; every pin lands its stack
        # near the met3 track (a left-edge port is then a met3 pin at the edge).  A right
        # port and a port on a fixed track (a seam between slices side by side) stay on met1
        m3: set[int] = set()
        fixed = {p.track for p in (left, right) if p is not None and p.track is not None}
        if len(fixed) > 1:
            raise UserError(f"net {net} in row {row}: its edge ports ask for tracks "
                            f"{sorted(fixed)}")
        if fixed:
            want = fixed.pop()
            if want not in M1_TRACKS:
                raise UserError(f"net {net} in row {row}: track {want} is not a met1 signal "
                                f"track ({', '.join(map(str, M1_TRACKS))})")
            tracks &= {want}
        elif not any(ref.pin.bar for ref in pins) and right is None:
            m3 = {k for k in M3_TRACKS
                  if all(any(abs(t - k) <= STUB_TRACKS for t in ref.pin.tracks) for ref in pins)}
        if not tracks and not m3:
            raise UserError(f"net {net} in row {row}: its pins share no met1 track"
                            + (" with its fixed edge track" if left and left.track is not None
                               or right and right.track is not None
                               else " and reach no common met3 track"))
        pb.netrows.append(NetRow(net, row, pins, tuple(sorted(tracks)), left is not None, bar,
                                 bar_inst, tuple(sorted(m3)), right is not None,
                                 any(p is not None and p.track is not None for p in (left, right))))
    routed = {nr.net for nr in pb.netrows}
    # a net that only passes through (bottom to top, no pin): a vertical and nothing else
    routed |= {p.name for p in nl.ports if p.side in ("bottom", "top")}
    for net in sorted(routed):
        rws = sorted({r for n, r in by_net if n == net})
        lo, hi = (rws[0], rws[-1]) if rws else (nl.rows, -1)
        fixed = None
        for port in nl.ports_of(net):
            if port.side == "bottom":
                lo = -1
            elif port.side == "top":
                hi = nl.rows
            else:
                continue
            col = CARRY_COL if port.col is None else port.col
            if fixed is not None and col != fixed:
                raise UserError(f"net {net}: its bottom and top ports ask for columns "
                                f"{fixed} and {col}")
            fixed = col
        if hi > lo or fixed is not None:
            pb.spans.append(NetSpan(net, rws, lo, hi, fixed))
    widest = max((sum(cells[i.cell].ncols for i in r) for r in rows), default=0)
    pb.min_width = LEFT + widest + RIGHT
    return pb


def beside_edge_pins(pb: Problem, pos: dict[str, int], r: int) -> set[int]:
    """Columns beside a bottom or top edge pin in row ``r``.  The pin is the vertical
    widened (``draw.EDGE_PIN_HALF``) from the edge to the vertical's nearest via, so
    a met2 pad in the next column there is closer than met2 spacing.  A bottom pin
    reaches the lowest row with the net's pins, a top pin the highest (both counted
    whole)."""
    out: set[int] = set()
    for sp in pb.spans:
        col = pos.get(f"v:{sp.net}")
        if col is None or not sp.rows:
            continue
        if (sp.lo < 0 and r <= min(sp.rows)) or (sp.hi >= len(pb.rows) and r >= max(sp.rows)):
            out |= {col - 1, col + 1}
    return out
