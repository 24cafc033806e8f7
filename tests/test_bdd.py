"""Shared BDD with complement edges: canonical form, the 4-bit diagrams, text, dot, verify."""
import itertools
import re
import logging

import pytest

from umpassadder.errors import UserError
from umpassadder.logic import bdddot
from umpassadder.logic.adder import adder
from umpassadder.logic.bdd import FALSE, TRUE, Diagram, build_adder_bdd, variable_order
from umpassadder.logic.bddtext import to_text
from umpassadder.logic.bddverify import verify_diagram

from tool_required import require_tools

# Derived once by the code, pinned here; each is cross-checked by exhaustive evaluation below.
PINNED_4BIT = {
    "lsb-first": {"nodes": 21, "pass_nodes": 20, "depth": 8},
    "msb-first": {"nodes": 42, "pass_nodes": 38, "depth": 8},
}


def walk(d: Diagram, edge: int, values: dict[str, int]) -> int:
    """Independent evaluation: follow one path from ``edge`` to the terminal."""
    parity = 0
    while edge >> 1:
        parity ^= edge & 1
        nd = d.node(edge >> 1)
        v = values[nd.var] if nd.var in values else walk(d, d.roots[nd.var], values)
        edge = nd.hi if v else nd.lo
    parity ^= edge & 1
    return 1 ^ parity  # terminal is 1; a complemented terminal edge is 0


def exhaustive_check(d: Diagram) -> None:
    add = adder(d.n)
    for idx in range(1 << add.nvars):
        bits = {name: (idx >> k) & 1 for k, name in enumerate(add.inputs)}
        out = add.evaluate(bits)
        for o in add.outputs:
            assert walk(d, d.roots[o], bits) == out[o], (o, bits)
        for name, sig in d.signals.items():
            if sig.kind == "carry":
                assert walk(d, d.roots[name], bits) == add.carry(bits, sig.k), name


@pytest.mark.parametrize("order", ["lsb-first", "msb-first"])
def test_4bit_pinned(order):
    d = build_adder_bdd(4, order)
    pin = PINNED_4BIT[order]
    assert d.node_count() == pin["nodes"]
    assert d.pass_node_count() == pin["pass_nodes"]
    assert d.series_depth() == pin["depth"]
    exhaustive_check(d)
    assert verify_diagram(d, 4).ok


def test_orders():
    assert variable_order(2, "lsb-first") == ["A1", "B1", "A0", "B0", "C0"]
    assert variable_order(2, "msb-first") == ["C0", "B0", "A0", "B1", "A1"]
    with pytest.raises(UserError):
        variable_order(2, "sideways")
    with pytest.raises(UserError):
        build_adder_bdd(4, "sideways")
    with pytest.raises(UserError):
        build_adder_bdd(0, "lsb-first")


@pytest.mark.parametrize("n,order", [(1, "lsb-first"), (3, "msb-first"), (6, "lsb-first")])
def test_canonical_form(n, order):
    d = build_adder_bdd(n, order)
    seen = set()
    for nd in d.nodes():
        assert not nd.hi_complement, "then-edge must never be complemented"
        assert nd.lo != nd.hi
        key = (nd.var, nd.lo, nd.hi)
        assert key not in seen
        seen.add(key)
        for child in (nd.lo_id, nd.hi_id):
            if child:
                assert d.pos(d.node(child).var) > d.pos(nd.var), "order violated"
    exhaustive_check(d)


def test_ripple_carries_are_shared_nodes():
    d = build_adder_bdd(4, "lsb-first")
    assert [k for k in d.roots if k.startswith("C")] == ["C4", "C1", "C2", "C3"]
    for k in (1, 2, 3):
        carry = d.roots[f"C{k}"] >> 1
        assert carry in d.reachable([d.roots[f"S{k}"]]), f"S{k} must reuse C{k}"
        assert carry in d.reachable([d.roots["C4"]]), "C4 ripples through C" + str(k)
    # msb-first: no carry is a node of the diagram
    m = build_adder_bdd(4, "msb-first")
    assert [k for k in m.roots if k.startswith("C")] == ["C4"]


def test_root_depths_4bit_ripple():
    d = build_adder_bdd(4, "lsb-first")
    assert d.root_depths() == {"S0": 2, "S1": 4, "S2": 6, "S3": 8, "C4": 8,
                               "C1": 2, "C2": 4, "C3": 6}


def test_boolean_ops():
    d = Diagram(2, ["x", "y"])
    x, y = d.var_edge("x"), d.var_edge("y")
    assert d.xor(x, x) == FALSE and d.xor(x, x ^ 1) == TRUE
    assert d.and_(x, x ^ 1) == FALSE and d.or_(x, x ^ 1) == TRUE
    assert d.ite(x, y, y ^ 1) == d.xor(x, y) ^ 1
    assert d.xor(x, y) == d.xor(x ^ 1, y ^ 1)
    assert d.support(d.and_(x, y)) == ["x", "y"]


def test_text_lists_every_node_and_totals():
    d = build_adder_bdd(4, "msb-first")
    text = to_text(d)
    node_lines = [ln for ln in text.splitlines() if re.match(r"\s*n\d+ ", ln)]
    assert len(node_lines) == 42
    assert "nodes: 42" in text and "series depth: 8" in text
    assert any(ln.split()[-1] == "C4" for ln in node_lines)


def test_three_texts_differ():
    from umpassadder.logic.replace import replace_isomorphic
    texts = {to_text(build_adder_bdd(4, "lsb-first")), to_text(build_adder_bdd(4, "msb-first")),
             to_text(replace_isomorphic(build_adder_bdd(4, "msb-first")))}
    assert len(texts) == 3


def test_dot_and_png(tmp_path):
    require_tools("dot")          # graphviz is installed by `make setup`: a missing one fails
    d = build_adder_bdd(3, "lsb-first")
    src = bdddot.to_dot(d)
    assert src.startswith("digraph") and src.count("->") == 2 * d.node_count() + len(d.roots)
    png = bdddot.write_dot(d, tmp_path / "r3.dot")
    assert (tmp_path / "r3.dot").exists()
    assert png is not None and png.stat().st_size > 0


def test_no_dot_is_a_missing_tool_and_leaves_no_picture(tmp_path, monkeypatch, capsys):
    """``bdd --dot`` without graphviz's dot on PATH: exit 3, one line naming the tool,
    nothing printed and no file written (it used to warn, skip the PNG and exit 0)."""
    from umpassadder.cli import main
    from umpassadder.errors import ToolMissing
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ToolMissing, match="'dot'"):
        bdddot.write_dot(build_adder_bdd(2, "msb-first"), tmp_path / "x.dot")
    assert not (tmp_path / "x.dot").exists() and not (tmp_path / "x.png").exists()
    out = tmp_path / "pic" / "r2.dot"
    assert main(["bdd", "--bits", "2", "--order", "msb-first", "--dot", str(out)]) == 3
    cap = capsys.readouterr()
    assert cap.err.strip().splitlines() == [
        "umpassadder: missing tool: 'dot' (graphviz) is not on PATH (needed to draw the BDD "
        "picture)"]
    assert cap.out == ""
    assert not list(tmp_path.glob("pic/*")) and not list(tmp_path.glob("*.png"))


def test_a_failing_dot_leaves_no_picture(tmp_path, monkeypatch):
    """dot that exits non-zero after writing part of the PNG: CheckFailed, no PNG left."""
    from umpassadder.errors import CheckFailed
    fake = tmp_path / "bin" / "dot"
    fake.parent.mkdir()
    fake.write_text('#!/bin/sh\nfor a; do out="$a"; done\nprintf half > "$out"\n'
                    'echo "dot: broken" >&2\nexit 1\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(CheckFailed, match="dot drew no picture.*broken"):
        bdddot.write_dot(build_adder_bdd(2, "msb-first"), tmp_path / "x.dot")
    assert not list(tmp_path.glob("*.png")) and not list(tmp_path.glob(".*.part"))


def test_verify_catches_a_wrong_root():
    d = build_adder_bdd(4, "lsb-first")
    d.roots["S2"], d.roots["S3"] = d.roots["S3"], d.roots["S2"]
    res = verify_diagram(d, 4)
    assert not res.ok and set(res.failed) == {"S2", "S3"}


def test_verify_z3_catches_a_wrong_root():
    d = build_adder_bdd(10, "msb-first")
    assert verify_diagram(d).ok and verify_diagram(d).method == "z3"
    d.roots["S9"] ^= 1
    res = verify_diagram(d)
    assert not res.ok and res.failed == ["S9"]


def test_verify_width_mismatch():
    assert not verify_diagram(build_adder_bdd(2, "lsb-first"), 3).ok


@pytest.mark.parametrize("n", [1, 2, 8])
def test_all_widths_verify(n):
    for order in ("lsb-first", "msb-first"):
        assert verify_diagram(build_adder_bdd(n, order), n).ok


def test_exhaustive_walk_small():
    for order, n in itertools.product(("lsb-first", "msb-first"), (1, 2, 5)):
        exhaustive_check(build_adder_bdd(n, order))
