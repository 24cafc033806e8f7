"""Shared edge contacts, checked: every pair of library cells whose edges agree
(slices/edges.py), drawn overlapping by two columns as the slice placer would put them,
must pass Magic DRC (full) and netgen LVS against the two cells' hand CDL with the edge
nets joined.

The merge array holds every ordered pair (left cell as placed, mirrored or not; right
cell likewise) in one row, a tap cell between pairs (the abutment array of verify/arrays.py
covers the rows flipped about shared rails), for Magic DRC.  LVS runs per pair (the pair
between tap cells): on the whole array netgen matched every net but, with hundreds of
symmetric open inputs, failed the top cell's pin matching.  In the
schematic each instance's pins are nets of their own except the shared edge (one net,
or the supplies), so LVS sees every shared contact join exactly the nets it should.

What the two checks see: LVS, a pair whose shared contact joins two nets that the
schematic keeps apart; Magic DRC, a pair the compatibility rule refuses for its
diffusions alone (an inverter's VPWR contact, 1.4 um pfet, on a keeper's 0.42 um VPWR
contact: one net, but the keeper gate's end cap comes within POLY_DIFF_S of the wide
diffusion).  ``array_drc`` and ``pair_lvs`` run them on an array written by
``write_array`` (tests/test_merges.py runs them on edited copies too).
"""
from __future__ import annotations

import logging
import time
from dataclasses import dataclass
from pathlib import Path

from umpassadder.cells import library
from umpassadder.cells.geometry import Drawing, Rect
from umpassadder.cells.magfile import Placement, write_hier
from umpassadder.slices.abstract import abstract
from umpassadder.slices.edges import SUPPLIES, compatible
from umpassadder.tech import layers as L
from umpassadder.tech.pitch import H, RAIL_M1_HALF, TRACK
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.arrays import cell_dirs, width
from umpassadder.verify.lvs import LvsResult, lvs
from umpassadder.verify.result import CheckResult
from umpassadder.verify.slice_stack import finish_top

log = logging.getLogger(__name__)

ITEM = "merge array"


@dataclass(frozen=True)
class Pair:
    left: str
    left_flip: bool
    right: str
    right_flip: bool

    @property
    def tag(self) -> str:
        return (f"{self.left}{'(m)' if self.left_flip else ''}+"
                f"{self.right}{'(m)' if self.right_flip else ''}")


def _edge_pins(p: Pair) -> tuple[str, str]:
    ea = abstract(p.left).edge("right", p.left_flip)
    eb = abstract(p.right).edge("left", p.right_flip)
    assert ea is not None and eb is not None
    return ea.name, eb.name


def _joined(name: str) -> dict[str, str]:
    return {} if name in SUPPLIES or "/" in name else {name: "M"}


def candidate_pairs(cells: list[str] | None = None) -> list[Pair]:
    """Every ordered pair of ``cells`` (default: the library) whose facing edges agree
    when the edge pins carry one net."""
    names = [c for c in (cells or list(library.CELL_NAMES)) if abstract(c).mergeable]
    out = []
    for a in names:
        aa = abstract(a)
        for fa in ((False, True) if aa.flippable else (False,)):
            ea = aa.edge("right", fa)
            if ea is None:
                continue
            for b in names:
                ab = abstract(b)
                for fb in ((False, True) if ab.flippable else (False,)):
                    eb = ab.edge("left", fb)
                    if eb is not None and compatible(ea, _joined(ea.name), eb, _joined(eb.name)):
                        out.append(Pair(a, fa, b, fb))
    return out


def _cdl_ports(cell: str) -> list[str]:
    from umpassadder.slices.cdl import file_subckt_ports
    return file_subckt_ports(library.spec(cell).cdl, cell)


def write_array(pairs: list[Pair], work: Path, top: str = "merge_array",
                labels: bool = False) -> tuple[str, dict[str, Path], Path]:
    """The merge array (.mag) and its schematic (.cdl) in ``work``: the top cell's name,
    the folders of its cells, the .cdl; ``labels``: VGND / VPWR ports on the rails (for
    LVS).  In the schematic the edge pin of pair ``k`` is net ``m<k>`` in both cells."""
    work.mkdir(parents=True, exist_ok=True)
    # the substrate joins every VGND rail (through the taps); each pair of rows flipped
    # about one VPWR rail has a well and VPWR of its own
    def supply(port: str) -> str | None:
        vpwr = f"VPWR{row // 2}" if row >= 2 else "VPWR"
        return {"VGND": "VGND", "VNB": "VGND", "VPB": vpwr, "VPWR": vpwr}.get(port)
    placements: list[Placement] = []
    insts: list[str] = []
    row, x = 0, 0

    def put(cell: str, flip: bool, name: str) -> None:
        nonlocal x
        w = width(cell)
        placements.append(Placement(cell, name, x, row * H, flip_y=row % 2 == 1, flip_x=flip,
                                    width=w, height=H))
        x += w

    def start_row() -> None:
        nonlocal x
        x = 0
        put("umpa_end", False, f"e{row}a")
        put("umpa_tap", False, f"t{row}_0")

    def end_row() -> None:
        put("umpa_end", True, f"e{row}b")

    start_row()
    for k, p in enumerate(pairs):
        put(p.left, p.left_flip, f"p{k}a")
        x -= 2 * TRACK                     # the right cell stands on the left cell's edge
        put(p.right, p.right_flip, f"p{k}b")
        put("umpa_tap", False, f"t{row}_{k + 1}")
        pa, pb_ = _edge_pins(p)
        for cell, pin, inst, other in ((p.left, pa, f"p{k}a", pb_), (p.right, pb_, f"p{k}b", pa)):
            nets = []
            for port in _cdl_ports(cell):
                if supply(port):
                    nets.append(supply(port))  # type: ignore[arg-type]
                elif port == pin and "/" not in pin and pin not in SUPPLIES:
                    nets.append(f"m{k}")
                else:
                    nets.append(f"{inst}_{port}")
            insts.append(f"X{inst} {' '.join(nets)} {cell}")
    end_row()
    cells = sorted({p.cell for p in placements})
    dirs = cell_dirs(cells)
    ports = ""
    if row == 0 and labels:
        # supply ports on the rails of the left end cell (painted under the label, so the
        # label joins the rail's net): netgen then matches the top cell's pins
        d = Drawing(top)
        for net, y in (("VGND", 0), ("VPWR", H)):
            r = Rect(0, y - RAIL_M1_HALF, width("umpa_end"), y + RAIL_M1_HALF)
            d.paint(L.M1, r)
            d.label(net, L.M1, r, "inout", "signal")
        write_hier(work / f"{top}_pl.mag", placements, dirs)
        (work / f"{top}_labels.tcl").write_text(d.to_tcl())
        finish_top(top, work, list(dirs.values()))
        ports = " VGND VPWR"
    else:
        write_hier(work / f"{top}.mag", placements, dirs)
    cdl = work / f"{top}.cdl"
    text = [f"* {top}: pairs sharing an edge contact (hand CDL of each cell below)"]
    text += [library.spec(c).cdl.read_text().rstrip() for c in cells]
    text += [f".subckt {top}{ports}", *insts, ".ends"]
    cdl.write_text("\n".join(text) + "\n")
    return top, dirs, cdl


def array_drc(top: str, search: list[Path], work: Path, pairs: int) -> CheckResult:
    """Magic DRC (full) of a written merge array of ``pairs`` pairs."""
    t0 = time.perf_counter()
    d = mf.drc(top, search, work / "drc")
    return CheckResult("magic-drc", ITEM, d.clean, f"{pairs} pairs sharing a contact: "
                       f"{d.summary()}", time.perf_counter() - t0,
                       figures={"errors": d.count, "pairs": pairs})


def pair_lvs(top: str, dirs: dict[str, Path], cdl: Path, work: Path) -> LvsResult:
    """netgen LVS of a one-pair array written with ``labels`` (extracted in ``work``)
    against its schematic ``cdl``."""
    sp = mf.extract(top, [*dirs.values(), work], work / "ext", "lvs")
    return lvs(sp, top, cdl, top, work / "lvs")


def check(work: Path, cells: list[str] | None = None) -> list[CheckResult]:
    """Magic DRC of the merge array of every agreeing pair of ``cells`` (default: the
    library), and LVS of each pair between tap cells."""
    pairs = candidate_pairs(cells)
    top, dirs, _cdl = write_array(pairs, work)
    out = [array_drc(top, [*dirs.values(), work], work, len(pairs))]
    t0 = time.perf_counter()
    bad = []
    for k, p in enumerate(pairs):
        pw = work / "pairs" / f"p{k}"
        r = pair_lvs(*write_array([p], pw, f"merge_pair{k}", labels=True), pw)
        if not r.ok:
            bad.append(f"{p.tag}: {r.summary()}")
    out.append(CheckResult("lvs", ITEM, not bad,
                           f"{len(pairs) - len(bad)} of {len(pairs)} pairs match"
                           + (f"; {'; '.join(bad[:3])}" if bad else ""), time.perf_counter() - t0,
                           figures={"pairs": len(pairs), "failed": len(bad)}))
    log.info("merge array: %s", ", ".join(f"{x.check} {'ok' if x.ok else 'FAIL'}" for x in out))
    return out
