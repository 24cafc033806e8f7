"""Graphviz pictures of a :class:`~umpassadder.logic.bdd.Diagram`.

Solid edge: 1-child (then); dashed edge: 0-child (else); an edge with a dot at its head is a
complement edge (an inverter). Nodes of one variable share a rank; roots are boxes on top.
Intermediate variables are drawn in a different colour.

The picture needs graphviz's ``dot``: without it :func:`write_dot` raises ToolMissing (the
CLI's exit 3) before writing anything, never a silent skip.
"""
from __future__ import annotations

import logging
import os
import shutil
import subprocess
from pathlib import Path

from umpassadder.errors import CheckFailed, ToolMissing
from umpassadder.logic.bdd import Diagram, Edge

log = logging.getLogger(__name__)

DOT_TIMEOUT_S = 120   # a tool bound, not a project limit: a hung ``dot`` fails the run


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


def dot_exe() -> str:
    """Graphviz ``dot`` on PATH; ToolMissing (the CLI's exit 3) naming it if absent."""
    exe = shutil.which("dot")
    if exe is None:
        raise ToolMissing("'dot' (graphviz) is not on PATH (needed to draw the BDD picture)")
    return exe


def write_dot(d: Diagram, path: str | Path, png: bool = True) -> Path | None:
    """Write the Graphviz file; with ``png`` also ``<path>.png`` drawn by graphviz ``dot``.

    Returns the PNG path (None with ``png`` False).  Without ``dot`` on PATH this raises
    ToolMissing before anything is written; if ``dot`` fails or times out, CheckFailed,
    and no PNG is left (it is drawn into a temporary file renamed only when complete).
    """
    path = Path(path)
    exe = dot_exe() if png else None
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(to_dot(d))
    if exe is None:
        return None
    out = path.with_suffix(".png")
    part = out.with_name(f".{out.name}.{os.getpid()}.part")
    try:
        proc = subprocess.run([exe, "-Tpng", str(path), "-o", str(part)], capture_output=True,
                              text=True, timeout=DOT_TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        part.unlink(missing_ok=True)
        raise CheckFailed(f"dot timed out after {DOT_TIMEOUT_S} s on {path}") from None
    if proc.returncode != 0 or not part.exists() or part.stat().st_size == 0:
        part.unlink(missing_ok=True)
        why = (proc.stderr.strip().splitlines() or [f"exit code {proc.returncode}"])[0]
        raise CheckFailed(f"dot drew no picture of {path}: {why}")
    part.replace(out)
    log.debug("drew %s", out)
    return out
