"""Shared edge contacts: which edges agree (slices/edges.py), that CP-SAT shares them in
the built slices wherever the netlist allows, and that every agreeing pair of cells,
drawn sharing its contact, is clean in Magic DRC and netgen LVS (verify/merges.py), with
the planted faults that must be caught."""
from __future__ import annotations

from pathlib import Path

import pytest

from umpassadder.slices import merge as merging
from umpassadder.slices.abstract import abstract
from umpassadder.slices.edges import compatible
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


@pytest.mark.slow
@pytest.mark.parametrize("fault", merges.FAULTS)
def test_merge_faults_are_caught(tmp_path: Path, fault: str, record_property) -> None:  # type: ignore[no-untyped-def]
    require_tools("magic", "netgen")
    res = {r.check: r for r in merges.check(tmp_path / fault, fault=fault)}
    if fault == "nets":          # the layout joins what the schematic keeps apart
        assert not res["lvs"].ok and res["magic-drc"].ok, res
        how = res["lvs"].detail
    else:                        # a pair the edges refuse: Magic sees why
        assert not res["magic-drc"].ok, res
        assert not compatible(_right("umpa_inv_x1", True), {}, _left("umpa_rinv_x1"), {})
        how = res["magic-drc"].detail
    record_property("caught", f"merge fault {fault}: {how[:160]}")
