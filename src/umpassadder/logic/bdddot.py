"""Graphviz pictures of a :class:`~umpassadder.logic.bdd.Diagram`.

Solid edge: 1-child (then); dashed edge: 0-child (else); an edge with a dot at its head is a
complement edge (an inverter). Nodes of one variable share a rank; roots are boxes on top.
Intermediate variables are drawn in a different colour.
"""
from __future__ import annotations

import logging
import shutil
import subprocess
from pathlib import Path

from umpassadder.logic.bdd import Diagram, Edge

log = logging.getLogger(__name__)


def _edge(src: str, e: Edge, style: str) -> str:
    nid = e >> 1
    dst = "T" if nid == 0 else f"n{nid}"
    head = "odot" if e & 1 else "normal"
    return f'  {src} -> {dst} [style={style}, arrowhead={head}];'


def to_dot(d: Diagram) -> str:
    """Graphviz source of the diagram."""
    ivars = set(d.intermediate_vars)
    lines = ["digraph bdd {", f'  label="{d.title}"; labelloc=t;', "  node [fontsize=10];",
             '  T [shape=square, label="1"];']
    by_var: dict[str, list[int]] = {}
    for nd in d.nodes():
        by_var.setdefault(nd.var, []).append(nd.id)
        colour = "lightblue" if nd.var in ivars else ("lightgrey" if nd.is_literal else "white")
        lines.append(f'  n{nd.id} [shape=circle, style=filled, fillcolor={colour}, '
                     f'label="{nd.var}\\nn{nd.id}"];')
        lines.append(_edge(f"n{nd.id}", nd.lo, "dashed"))
        lines.append(_edge(f"n{nd.id}", nd.hi, "solid"))
    for var in d.order:
        if var in by_var:
            lines.append("  { rank=same; " + " ".join(f"n{i};" for i in by_var[var]) + " }")
    roots = []
    for name, e in d.roots.items():
        rid = f'"root_{name}"'
        roots.append(rid)
        colour = "lightblue" if name in ivars else "white"
        lines.append(f'  {rid} [shape=box, style=filled, fillcolor={colour}, label="{name}"];')
        lines.append(_edge(rid, e, "bold"))
    if roots:
        lines.append("  { rank=source; " + " ".join(f"{r};" for r in roots) + " }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_dot(d: Diagram, path: str | Path, png: bool = True) -> Path | None:
    """Write the Graphviz file; with ``png`` also ``<path>.png`` via ``dot`` if it is on PATH.

    Returns the PNG path, or None if no PNG was made (missing ``dot`` is logged, not raised).
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(to_dot(d))
    if not png:
        return None
    exe = shutil.which("dot")
    if exe is None:
        log.warning("graphviz 'dot' not found: skipped the PNG of %s", path)
        return None
    out = path.with_suffix(".png")
    proc = subprocess.run([exe, "-Tpng", str(path), "-o", str(out)], capture_output=True,
                          text=True, timeout=120, check=False)
    if proc.returncode != 0:
        log.warning("dot failed on %s: %s", path, proc.stderr.strip().splitlines()[:1])
        return None
    return out
