"""Partial-diagram replacement: 4-bit carry select (paper Fig. 4(2)), 8 and 32 bits.

Measured with the rule of umpassadder.logic.replace (msb-first order):
  4 bits:  C2                                   -> 30 nodes, series depth 4 (was 42, 8)
  8 bits:  C4, C2, C60/C61, C70/C71             -> 65 nodes, series depth 4 (was 132, 16)
  32 bits: C16, C8, C24_0/1, C4, C28_0/1, C12_0/1, C20_0/1, C1, C2_0/1, C30_0/1, C18_0/1,
           C60/C61, C26_0/1, C10_0/1            -> 335 nodes, series depth 9 (was 1680, 64)
"""
import time
from pathlib import Path

import pytest

from umpassadder.logic.bdd import build_adder_bdd
from umpassadder.logic.bddtext import to_text
from umpassadder.logic.bddverify import verify_diagram
from umpassadder.logic.replace import find_groups, replace_isomorphic, replace_isomorphic_steps

from test_bdd import PINNED_4BIT, exhaustive_check

CASES = Path(__file__).parent / "cases"
PINNED_CSA4 = {"nodes": 30, "pass_nodes": 26, "depth": 4}


@pytest.fixture(scope="module")
def csa4():
    return replace_isomorphic(build_adder_bdd(4, "msb-first"))


def test_csa4_pinned(csa4):
    assert csa4.node_count() == PINNED_CSA4["nodes"]
    assert csa4.pass_node_count() == PINNED_CSA4["pass_nodes"]
    assert csa4.series_depth() == PINNED_CSA4["depth"]
    exhaustive_check(csa4)
    assert verify_diagram(csa4, 4).ok


def test_csa4_is_fig4_2(csa4):
    # one new variable, the carry C2, selecting between the C2=0 / C2=1 halves of S2, S3, C4
    assert csa4.intermediate_vars == ["C2"]
    assert csa4.signals["C2"].kind == "carry" and csa4.signals["C2"].k == 2
    assert any(nd.var == "C2" for nd in csa4.nodes())
    for out in ("S2", "S3", "C4"):
        assert csa4.node(csa4.roots[out] >> 1).var == "C2", out
    for out in ("S0", "S1"):
        assert "C2" not in {csa4.node(i).var for i in csa4.reachable([csa4.roots[out]])}
    assert csa4.order.index("C2") == csa4.order.index("A1") + 1


def test_three_4bit_diagrams(csa4):
    ripple = build_adder_bdd(4, "lsb-first")
    plain = build_adder_bdd(4, "msb-first")
    counts = {ripple.node_count(), plain.node_count(), csa4.node_count()}
    assert counts == {PINNED_4BIT["lsb-first"]["nodes"], PINNED_4BIT["msb-first"]["nodes"],
                      PINNED_CSA4["nodes"]}
    assert len(counts) == 3
    assert csa4.series_depth() < ripple.series_depth()
    assert csa4.series_depth() < plain.series_depth()


def test_csa4_text_golden(csa4):
    assert to_text(csa4) + "\n" == (CASES / "logic_csa4.txt").read_text()


def test_groups_of_4bit_msb_first():
    d = build_adder_bdd(4, "msb-first")
    groups = find_groups(d)
    assert groups, "Fig. 4(1) has isomorphic subgraphs"
    # the dashed boxes of Fig. 4(1): the top parts of S2, S3 and C4 compute the same C2
    tops = {d.roots[o] >> 1 for o in ("S2", "S3", "C4")}
    assert any(set(g.members) == tops for g in groups)
    for g in groups:
        assert len(g.members) >= 2


def test_input_not_modified():
    d = build_adder_bdd(4, "msb-first")
    before = to_text(d)
    replace_isomorphic(d)
    assert to_text(d) == before


def test_ripple_has_nothing_to_replace():
    d = build_adder_bdd(4, "lsb-first")
    r, steps = replace_isomorphic_steps(d)
    assert steps == [] and r.node_count() == d.node_count()


def test_8bit():
    r, steps = replace_isomorphic_steps(build_adder_bdd(8, "msb-first"))
    assert [s.name for s in steps] == ["C4", "C2", "C60/C61", "C70/C71"]
    assert sorted(r.intermediate_vars) == ["C2", "C4", "C60", "C61", "C70", "C71"]
    assert (r.node_count(), r.series_depth()) == (65, 4)
    s = r.signals["C60"]
    assert (s.kind, s.k, s.j, s.cin) == ("cond", 6, 4, 0)
    assert verify_diagram(r, 8).ok  # exhaustive, every named carry checked too


@pytest.mark.slow
def test_32bit_under_a_minute():
    t = time.monotonic()
    r = replace_isomorphic(build_adder_bdd(32, "msb-first"))
    took = time.monotonic() - t
    assert took < 60, took
    assert {"C4", "C8", "C16"} <= set(r.intermediate_vars)
    assert (r.node_count(), r.series_depth()) == (335, 9)
    assert r.series_depth() < build_adder_bdd(32, "lsb-first").series_depth()
    assert verify_diagram(r, 32).ok
