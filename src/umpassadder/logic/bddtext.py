"""Readable text of a :class:`~umpassadder.logic.bdd.Diagram`: one node per line, then totals.

Columns: node id, variable, 0-child (else), 1-child (then), complement flags of the two
edges (``~`` = complement edge, i.e. an inverter; ``.`` = plain), the roots at this node
(``~S0``: the root is the complement of the node), and ``lit`` for literal nodes (the signal
itself, no transistor). Child ``T`` is the terminal 1 (so ``~T`` is the constant 0).
"""
from __future__ import annotations

from umpassadder.logic.bdd import Diagram, Edge


def edge_text(e: Edge) -> str:
    """``n12``, ``~n12``, ``1`` or ``0``."""
    nid = e >> 1
    if nid == 0:
        return "0" if e & 1 else "1"
    return ("~" if e & 1 else "") + f"n{nid}"


def to_text(d: Diagram) -> str:
    """The whole diagram as text (see module docstring)."""
    lines = [f"# {d.title}" if d.title else "# BDD",
             "# order (top to bottom): " + " ".join(d.order)]
    if d.intermediate_vars:
        lines.append("# intermediate variables: " + " ".join(d.intermediate_vars))
    lines.append(f"{'id':>5} {'var':<6} {'else':>6} {'then':>6} {'flags':<5} roots")
    for nd in d.nodes():
        lo = "T" if nd.lo_id == 0 else f"n{nd.lo_id}"
        hi = "T" if nd.hi_id == 0 else f"n{nd.hi_id}"
        flags = ("~" if nd.lo_complement else ".") + ("~" if nd.hi_complement else ".")
        roots = " ".join(d.root_names_of(nd.id))
        lit = " lit" if nd.is_literal else ""
        lines.append(f"{'n' + str(nd.id):>5} {nd.var:<6} {lo:>6} {hi:>6} {flags:<5} {roots}{lit}"
                     .rstrip())
    lines.append("roots: " + ", ".join(f"{k}={edge_text(e)}" for k, e in d.roots.items()))
    depths = d.root_depths()
    lines.append("root depths: " + ", ".join(f"{k}={v}" for k, v in depths.items()))
    lines.append(f"nodes: {d.node_count()} (pass nodes {d.pass_node_count()}, "
                 f"literals {d.node_count() - d.pass_node_count()})")
    lines.append(f"series depth: {d.series_depth()}")
    lines.append(f"unit delay: {d.critical_delay()}")
    return "\n".join(lines)
