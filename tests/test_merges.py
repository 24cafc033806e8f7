"""Shared edge contacts: which edges agree (slices/edges.py), that CP-SAT shares them in
the built slices wherever the netlist allows, and that every agreeing pair of cells,
drawn sharing its contact, is clean in Magic DRC and netgen LVS (verify/merges.py); and
that LVS and DRC fail on edited copies of a written array (a schematic whose edge nets
are kept apart, a layout whose right cell is unmirrored into a pair the edges refuse)."""
from __future__ import annotations

import re
import shutil
import time
from pathlib import Path

import pytest

from umpassadder.slices import merge as merging
from umpassadder.slices.abstract import abstract
from umpassadder.slices.edges import SUPPLIES, compatible
from umpassadder.slices.placement import Placement
from umpassadder.slices.problem import build_problem
from umpassadder.slices.slice import SLICE_NAMES, Slice
from umpassadder.verify import merges

from tool_required import require_tools


def _right(cell: str, flip: bool = False):  # type: ignore[no-untyped-def]
    return abstract(cell).edge("right", flip)


def _left(cell: str, flip: bool = False):  # type: ignore[no-untyped-def]
    return abstract(cell).edge("left", flip)


def test_edges_agree_only_on_one_net_and_one_geometry() -> None:
    # two pass nodes on one data net: share; on two nets: not
    assert compatible(_right("umpa_n1sb"), {"D1": "a"}, _left("umpa_n1sb"), {"D0": "a"})
    assert not compatible(_right("umpa_n1sb"), {"D1": "a"}, _left("umpa_n1sb"), {"D0": "b"})
    # an inverter's output on a pass node's data input (Y-to-D): the p band only one
    # side has is free on the other
    assert compatible(_right("umpa_inv_x1"), {"Y": "a"}, _left("umpa_n1sb"), {"D0": "a"})
    # supplies: two inverters back to back share VGND / VPWR, whatever their nets
    assert compatible(_right("umpa_inv_x1", True), {}, _left("umpa_inv_x1"), {})
    # two keepers share their VPWR contact; but one net over different diffusions does
    # not share: an inverter's wide pfet beside a keeper's narrow one (the keeper gate's
    # end cap would come within the poly-to-diffusion spacing of the wide one)
    assert compatible(_right("umpa_rinv_x1", True), {}, _left("umpa_rinv_x1"), {})
    assert not compatible(_right("umpa_inv_x1", True), {}, _left("umpa_rinv_x1"), {})
    # a cell with in-cell met1 bars is never mirrored by the placer
    assert not abstract("umpa_n1bsb").flippable and abstract("umpa_n1sb").flippable


def _pos(pl: Placement) -> dict[str, int]:
    pos = {k: x for k, (_r, x) in pl.cells.items()}
    pos.update({f"flip:{k}": 1 for k in pl.flipped})
    return pos


@pytest.mark.slow
def test_cpsat_shares_contacts_where_the_netlist_allows(slice_build, record_property) -> None:  # type: ignore[no-untyped-def]
    """In every built slice whose rows hold cells that may share a contact on a signal
    net (two pass nodes' data, an inverter's output on a node's data input), CP-SAT
    shares some (counted from the placement: cells overlapping by two columns), and
    every shared contact is one the edges allow as placed.  (A contact on the supplies
    only saves columns; the model weighs it low, so a slice whose width does not need it
    may share none.)"""
    out, _results = slice_build
    counts = {}
    for name in SLICE_NAMES:
        s = Slice.from_name(name)
        pb = build_problem(s.netlist)
        pl = s.load_placement(out / name / f"{name}.placement.json")
        pos = _pos(pl)
        allowed = [k for row in pb.rows for k in merging.pairs(
            pb, [i for i in row if pb.cells[i.cell].mergeable])]
        signal = [k for k in allowed
                  if not merging.supply_only(pb, (k[0].name, k[1].name, k[2], k[3]))]
        done = merging.merged_pairs(pb, pos)
        insts = {i.name: i for i in s.netlist.instances}
        done_signal = 0
        for a, b in done:
            ia, ib = insts[a], insts[b]
            fa, fb = int(bool(pos.get(f"flip:{a}"))), int(bool(pos.get(f"flip:{b}")))
            ea = pb.cells[ia.cell].edge("right", bool(fa))
            eb = pb.cells[ib.cell].edge("left", bool(fb))
            assert ea and eb and compatible(ea, ia.conn, eb, ib.conn), (name, a, b)
            done_signal += not merging.supply_only(pb, (a, b, fa, fb))
        counts[name] = (len(done), done_signal, len(signal), len(allowed))
        if signal:
            assert done_signal, f"{name}: no shared signal contact although {len(signal)} could be"
        assert pl.stats.get("merges", len(done)) == len(done)
    record_property("table", "shared contacts (placed, on signal nets / signal pairs allowed, "
                    "all pairs allowed): " + ", ".join(
                        f"{k} {v[0]}, {v[1]}/{v[2]}, {v[3]}" for k, v in counts.items()))
    assert sum(v[1] for v in counts.values()) > 0


@pytest.mark.slow
def test_every_agreeing_pair_is_drc_and_lvs_clean(tmp_path: Path) -> None:
    require_tools("magic", "netgen")
    res = merges.check(tmp_path / "array")
    assert {r.check for r in res} == {"magic-drc", "lvs"}
    for r in res:
        assert r.ok, r.detail
    assert res[0].figures["pairs"] >= 50


def _signal_pair() -> merges.Pair:
    """The first agreeing pair whose shared contact is a signal (not a supply)."""
    for p in merges.candidate_pairs():
        pin = _right(p.left, p.left_flip).name
        if pin not in SUPPLIES and "/" not in pin:
            return p
    raise AssertionError("no agreeing pair shares a signal contact")


def _split_edge_net(cdl: str) -> str:
    """The schematic with the right cell of pair 0 on a net of its own (``m0x``) where the
    layout's shared contact joins it to the left cell's (``m0``)."""
    lines = cdl.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("Xp0b "))
    words = lines[k].split()
    assert words.count("m0") == 1, lines[k]
    lines[k] = " ".join("m0x" if w == "m0" else w for w in words)
    return "\n".join(lines) + "\n"


def _unmirror(mag: str, inst: str) -> str:
    """The .mag with instance ``inst`` (placed mirrored in x) placed unmirrored over the
    same columns."""
    m = re.search(rf"^use \S+\s+{inst}\ntimestamp \d+\ntransform -1 0 (-?\d+) 0 1 (-?\d+)\n"
                  rf"box (-?\d+) -?\d+ (-?\d+) -?\d+$", mag, re.M)
    assert m, f"no mirrored use {inst}"
    c, f, x0, x1 = (int(v) for v in m.groups())
    old = f"transform -1 0 {c} 0 1 {f}"
    start = m.start() + m.group(0).index(old)
    return mag[:start] + f"transform 1 0 {c - x0 - x1} 0 1 {f}" + mag[start + len(old):]


def _copy(written: Path, to: Path) -> Path:
    """A copy of the files ``write_array`` wrote (nothing run on them yet)."""
    shutil.copytree(written, to)
    return to


@pytest.mark.slow
def test_lvs_catches_a_contact_joining_two_nets(tmp_path: Path, record_property) -> None:  # type: ignore[no-untyped-def]
    """A pair sharing a signal contact, written by the product; in a copy, the schematic
    keeps the two cells' edge nets apart while the layout joins them: LVS fails on the
    copy, Magic DRC of the layout stays clean (it is the same layout), and the written
    array itself matches."""
    require_tools("magic", "netgen")
    p = _signal_pair()
    top, dirs, _cdl = merges.write_array([p], tmp_path / "written", "merge_pair0", labels=True)
    edited = _copy(tmp_path / "written", tmp_path / "edited")
    cdl = edited / f"{top}.cdl"
    cdl.write_text(_split_edge_net(cdl.read_text()))
    t0 = time.monotonic()
    bad = merges.pair_lvs(top, dirs, cdl, edited)
    secs = time.monotonic() - t0
    assert not bad.ok and not bad.match, bad.summary()
    drc = merges.array_drc(top, [*dirs.values(), edited], edited, 1)
    assert drc.ok, drc.detail
    good = merges.pair_lvs(top, dirs, tmp_path / "written" / f"{top}.cdl", tmp_path / "written")
    assert good.ok, good.summary()
    record_property("caught", f"merge pair {p.tag}, schematic copy with its edge nets kept "
                              f"apart: netgen LVS ({secs:.1f} s): {bad.summary()[:140]}")


@pytest.mark.slow
def test_drc_catches_a_pair_the_edges_refuse(tmp_path: Path, record_property) -> None:  # type: ignore[no-untyped-def]
    """An inverter (mirrored) sharing VPWR with a mirrored keeper, written by the product
    and DRC clean; in a copy of the layout the keeper is unmirrored over the same columns,
    so its narrow VPWR contact meets the inverter's wide one: the edges refuse that pair,
    and Magic DRC fails on the copy (the keeper gate's end cap within the
    poly-to-diffusion spacing of the wide diffusion)."""
    require_tools("magic")
    agree = merges.Pair("umpa_inv_x1", True, "umpa_rinv_x1", True)
    assert agree in merges.candidate_pairs()
    assert not compatible(_right("umpa_inv_x1", True), {}, _left("umpa_rinv_x1"), {})
    top, dirs, _cdl = merges.write_array([agree], tmp_path / "written")
    edited = _copy(tmp_path / "written", tmp_path / "edited")
    mag = edited / f"{top}.mag"
    mag.write_text(_unmirror(mag.read_text(), "p0b"))
    bad = merges.array_drc(top, [*dirs.values(), edited], edited, 1)
    assert not bad.ok and "poly.4" in bad.detail, bad.detail     # poly to diffusion
    good = merges.array_drc(top, [*dirs.values(), tmp_path / "written"], tmp_path / "written", 1)
    assert good.ok, good.detail
    record_property("caught", f"merge pair umpa_inv_x1(m)+umpa_rinv_x1, layout copy with the "
                              f"keeper unmirrored: Magic DRC ({bad.seconds:.1f} s): "
                              f"{bad.detail[bad.detail.index('DRC errors'):][:200]}")
