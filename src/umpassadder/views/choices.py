"""The mapper's choices per slice (reports/choices/<slice>.md), written by ``make run``.

Per BDD node: its select variable, row, style and why (the hybrid rule), the chain it
sits in, its load from our Liberty's pin capacitances, and which cell draws it and why.
Per select variable and row: whether one select inverter is shared (and its output
net) or every node keeps its own, with the widths compared.  Everything comes from the
mapping alone (``Slice.from_name``: no layout, no simulation), so the committed files
must equal a fresh render.
"""
from __future__ import annotations

import logging
import re
from pathlib import Path

from umpassadder.slices.cellplan import SB_PLANS
from umpassadder.slices.slice import SLICE_NAMES, Slice

log = logging.getLogger(__name__)
_SB = re.compile(r"; SB from (\S+)")

CELL_OF = {"n1": "umpa_n1", "n1sb": "umpa_n1sb", "n1b": "umpa_n1b", "n1bsb": "umpa_n1bsb",
           "pair": "umpa_n2", "pairsb": "umpa_n2sb", "c1": "umpa_c1", "c1sb": "umpa_c1sb",
           "c1b": "umpa_c1b"}


def _esc(text: str) -> str:
    return text.replace("|", "\\|")


def render(s: Slice) -> str:
    lines = [f"# {s.name}: the mapper's choices", "",
             "Written by `make run` (`umpassadder run`) from the mapping alone "
             "(`src/umpassadder/slices/mapping.py` for the style rule, `slices/cellplan.py` "
             "for the cells and the shared select inverters).  Loads: our typical-corner "
             "Liberty's pin capacitances.", ""]
    if not s.choices:
        lines += ["Static CMOS mirror adders: no pass nodes, nothing to choose.", ""]
        return "\n".join(lines)
    lines += ["## Select inverters, per variable and row", "",
              "| variable | row | nodes | select inverter | why |", "|---|---|---|---|---|"]
    groups: dict[tuple[str, int], list] = {}
    for c in s.choices:
        groups.setdefault((c.var, c.row), []).append(c)
    for (var, row), cs in sorted(groups.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        shared = [c for c in cs if c.cell in SB_PLANS]
        inside = [c for c in cs if c.cell not in SB_PLANS]
        m = _SB.search(shared[0].cell_reason) if shared else None
        net = m.group(1) if m else "?"
        what = []
        if shared:
            what.append(f"shared, output {net} ({len(shared)} node(s))")
        if inside:
            what.append(f"inside the cell ({len(inside)} node(s))")
        why = _SB.sub("", cs[0].cell_reason.split(": ", 1)[-1])
        lines.append(f"| {var} | {row} | {len(cs)} | {'; '.join(what)} | {_esc(why)} |")
    lines += ["", "## Nodes", "",
              "| node | select | row | style | why (style) | series | load fF | cell |",
              "|---|---|---|---|---|---|---|---|"]
    for c in s.choices:
        lines.append(f"| n{c.node} | {c.var} | {c.row} | {c.style} | {_esc(c.reason)} | "
                     f"{c.series} | {c.load_ff:.1f} | {CELL_OF.get(c.cell, c.cell)} |")
    lines += ["", "Rows are the mapper's; the build may move a cell to a neighbouring row to "
              "even the row widths (`balance_rows`).", ""]
    return "\n".join(lines)


def write(out: Path, names: tuple[str, ...] = SLICE_NAMES) -> list[Path]:
    """reports/choices/<slice>.md for every slice (staged, then moved into place)."""
    out.mkdir(parents=True, exist_ok=True)
    done = []
    for name in names:
        path = out / f"{name}.md"
        tmp = path.with_suffix(".tmp")
        tmp.write_text(render(Slice.from_name(name)))
        tmp.replace(path)
        done.append(path)
    log.info("wrote the choices of %d slices into %s", len(done), out)
    return done
