"""Each row of the list of figures not yet met (reports/unmet.md) against the committed
report that its measuring command writes, so that the list cannot go stale.

Where each figure is written (``reported``):

* reports/density.md (``umpassadder density``): the issue-10 targets table (a row per
  figure: its ``measured`` column) and the issue-13 table of static cells against hvl
  (``<cell> area / hvl <cell>``: its ``area ratio``; ``<cell> tt delay / hvl <cell>
  (...)``: its ``delay ratio``; both in ``x``);
* reports/bench/sim_speed.md (``bench/sim_speed.py``): the slice simulation wall time,
  the line ``**The command: <s> s wall**``;
* docs/ci.md: the CI wall time on a clean clone, the line ``CI wall time on a clean
  clone, 8 cores: **<min> min**`` (measured with ``.ci/run`` on a clean clone);
* reports/compare32.md (``umpassadder compare --bits 32``, step 7 of ``make run``): the
  random vectors per 32-bit design and corner, the line ``Random vectors per design and
  corner: **<n>**``;
* what is specified and not built yet (``umpassadder.unmet_built``): counted from the
  repository itself (the macro generator, the library tree, the Liberty files).

``stale`` lists every row whose measured value differs from its report, names a figure
no report states, or whose report is missing.  Values compare at the report's printed
precision (both sides are parsed as written).
"""
from __future__ import annotations

import re
from pathlib import Path

from umpassadder import unmet
from umpassadder.errors import UserError

DENSITY = unmet.REPO / "reports" / "density.md"
SIM_SPEED = unmet.REPO / "reports" / "bench" / "sim_speed.md"
CI_DOC = unmet.REPO / "docs" / "ci.md"
COMPARE32 = unmet.REPO / "reports" / "compare32.md"

SIM_FIGURE = "slice simulation wall time, csa4_hybrid at tt, 8 cores"
CI_FIGURE = "CI wall time on a clean clone, 8 cores"
SIM_LINE = re.compile(r"\*\*The command: ([\d.]+) s wall\*\*")
CI_LINE = re.compile(rf"^{re.escape(CI_FIGURE)}: \*\*([\d.]+) min\*\*", re.M)
RANDOM32_FIGURE = "random vectors per 32-bit design and corner"
RANDOM32_LINE = re.compile(r"^Random vectors per design and corner: \*\*(\d+)\*\*", re.M)
_HVL_AREA = re.compile(r"^(\S+) area / hvl (\S+)$")
_HVL_DELAY = re.compile(r"^(\S+) tt delay / hvl (\S+) \(.+\)$")


def tables(text: str) -> list[list[dict[str, str]]]:
    """Every Markdown table of ``text``: a list of rows, each column name -> cell."""
    out: list[list[dict[str, str]]] = []
    lines = text.splitlines()
    i = 0
    while i < len(lines) - 1:
        head, sep = lines[i].strip(), lines[i + 1].strip()
        if head.startswith("|") and re.fullmatch(r"\|(\s*:?-{3,}:?\s*\|)+", sep):
            cols = [c.strip() for c in head.strip("|").split("|")]
            rows = []
            i += 2
            while i < len(lines) and lines[i].strip().startswith("|"):
                cells = [c.strip() for c in lines[i].strip().strip("|").split("|")]
                rows.append(dict(zip(cols, cells)))
                i += 1
            out.append(rows)
        else:
            i += 1
    return out


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as exc:
        raise UserError(f"{path}: cannot read ({exc.__class__.__name__})") from None


def _density(figure: str, path: Path) -> unmet.Quantity | None:
    rows = [r for t in tables(_read(path)) for r in t]
    for r in rows:
        if r.get("figure") == figure and "measured" in r:
            return unmet.parse_quantity(r["measured"])
    for pattern, column in ((_HVL_AREA, "area ratio"), (_HVL_DELAY, "delay ratio")):
        m = pattern.match(figure)
        if m:
            for r in rows:
                if r.get("cell") == m.group(1) and r.get("hvl") == m.group(2) and column in r:
                    return unmet.parse_quantity(f"{r[column]} x")
    return None


def reported(figure: str, density: Path = DENSITY, sim_speed: Path = SIM_SPEED,
             ci_doc: Path = CI_DOC, compare32: Path = COMPARE32
             ) -> tuple[Path, unmet.Quantity | None]:
    """(the report that states ``figure``, the value it states or None if it does not)."""
    if figure == SIM_FIGURE:
        m = SIM_LINE.search(_read(sim_speed))
        return sim_speed, unmet.Quantity(float(m.group(1)), "s") if m else None
    if figure == CI_FIGURE:
        m = CI_LINE.search(_read(ci_doc))
        return ci_doc, unmet.Quantity(float(m.group(1)), "min") if m else None
    if figure == RANDOM32_FIGURE:
        m = RANDOM32_LINE.search(_read(compare32))
        return compare32, unmet.Quantity(float(m.group(1)), "vectors") if m else None
    from umpassadder import unmet_built
    if figure in unmet_built.COUNTS:
        return unmet.REPO, unmet_built.counted(figure)
    return density, _density(figure, density)


def stale(doc: unmet.UnmetList, **reports: Path) -> list[str]:
    """One line per row of ``doc`` that its report does not bear out."""
    out = []
    for r in doc.rows:
        try:
            path, got = reported(r.figure, **reports)
        except UserError as exc:
            out.append(f"{r.figure}: {exc}")
            continue
        if got is None:
            out.append(f"{r.figure}: {path.name} states no such figure")
        elif (got.value, got.unit) != (r.measured.value, r.measured.unit):
            out.append(f"{r.figure}: the list says {r.measured}, {path.name} says {got}")
    return out
