"""The project's one list of figures not yet met: ``reports/unmet.md``.

The file is a short preamble and one Markdown table with the columns

    | figure | target | measured | command | source |

``target`` is a bound ``<op> <number> <unit>`` (op one of ``<=``, ``<``, ``>=``, ``>``),
``measured`` the value last measured, ``<number> <unit>`` in the same unit; ``command``
is what measures it and ``source`` where the target comes from (an issue number).

A row stays in the list only while its measured value misses its target: :func:`met`
finds rows that must leave, :func:`update_row` rewrites a row's measured value and
drops the row when the new value meets the target (``umpassadder run`` and other
measuring code call it), :func:`render` writes the file back.  Malformed files raise
:class:`~umpassadder.errors.UserError` naming the file and line.
"""
from __future__ import annotations

import logging
import operator
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

from umpassadder.errors import UserError

log = logging.getLogger(__name__)

REPO = Path(__file__).resolve().parents[2]
UNMET = REPO / "reports" / "unmet.md"

COLUMNS = ("figure", "target", "measured", "command", "source")
OPS: dict[str, Callable[[float, float], bool]] = {
    "<=": operator.le, "<": operator.lt, ">=": operator.ge, ">": operator.gt,
}
_NUM = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
_UNIT = r"[^\s\d.+\-]\S*"                 # a unit starts with no digit or sign
_TARGET = re.compile(rf"^(<=|>=|<|>)\s*({_NUM})\s*({_UNIT})$")
_VALUE = re.compile(rf"^({_NUM})\s*({_UNIT})$")
_SEP = re.compile(r"^\|(\s*:?-{3,}:?\s*\|)+$")


@dataclass(frozen=True)
class Quantity:
    """A number with its unit (``191.8 s``)."""

    value: float
    unit: str

    def __str__(self) -> str:
        return f"{self.value:g} {self.unit}"


@dataclass(frozen=True)
class Target:
    """A bound on a figure (``<= 60 s``)."""

    op: str
    limit: Quantity

    def met_by(self, measured: Quantity) -> bool:
        """True when ``measured`` (in the target's unit) satisfies the bound."""
        if measured.unit != self.limit.unit:
            raise UserError(f"measured unit {measured.unit!r} is not the target's "
                            f"{self.limit.unit!r}")
        return OPS[self.op](measured.value, self.limit.value)

    def __str__(self) -> str:
        return f"{self.op} {self.limit}"


@dataclass(frozen=True)
class Row:
    """One figure not yet met."""

    figure: str
    target: Target
    measured: Quantity
    command: str
    source: str
    target_text: str = ""        # the cells as written, kept when the file is rewritten
    measured_text: str = ""

    @property
    def met(self) -> bool:
        return self.target.met_by(self.measured)

    def cells(self) -> list[str]:
        return [self.figure, self.target_text or str(self.target),
                self.measured_text or str(self.measured), self.command, self.source]


@dataclass(frozen=True)
class UnmetList:
    """The parsed file: the text before the table, the rows, the text after it."""

    head: str
    rows: tuple[Row, ...]
    tail: str = ""


def parse_target(text: str) -> Target:
    """``"<= 6.5 um^2"`` -> Target('<=', Quantity(6.5, 'um^2'))."""
    m = _TARGET.match(text.strip())
    if not m:
        raise UserError(f"target {text.strip()!r} is not '<op> <number> <unit>' "
                        f"(op one of {', '.join(OPS)})")
    return Target(m.group(1), Quantity(float(m.group(2)), m.group(3)))


def parse_quantity(text: str) -> Quantity:
    """``"191.8 s"`` -> Quantity(191.8, 's')."""
    m = _VALUE.match(text.strip())
    if not m:
        raise UserError(f"measured value {text.strip()!r} is not '<number> <unit>'")
    return Quantity(float(m.group(1)), m.group(2))


def _split(line: str) -> list[str]:
    # cells may hold `code` with | only if escaped as \|; keep it simple and strict
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|")):
        raise ValueError("not a table row")
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", body[1:-1])]


def parse(text: str, source: str = "unmet list") -> UnmetList:
    """Parse the file's text; UserError (with the line) on any malformed table."""
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.strip().startswith("|")), None)
    if start is None:
        raise UserError(f"{source}: no table (expected | {' | '.join(COLUMNS)} |)")
    header = [c.lower() for c in _split(lines[start])]
    if tuple(header) != COLUMNS:
        raise UserError(f"{source} line {start + 1}: columns {header}, expected "
                        f"{list(COLUMNS)}")
    if start + 1 >= len(lines) or not _SEP.match(lines[start + 1].strip()):
        raise UserError(f"{source} line {start + 2}: expected the |---| separator line")
    rows: list[Row] = []
    end = start + 2
    seen: set[str] = set()
    while end < len(lines) and lines[end].strip().startswith("|"):
        n = end + 1
        try:
            cells = _split(lines[end])
        except ValueError:
            raise UserError(f"{source} line {n}: a table row must start and end with '|'")
        if len(cells) != len(COLUMNS):
            raise UserError(f"{source} line {n}: {len(cells)} cells, expected {len(COLUMNS)}")
        figure, target, measured, command, src = cells
        if not all(cells):
            raise UserError(f"{source} line {n}: empty cell in row {figure!r}")
        if figure in seen:
            raise UserError(f"{source} line {n}: figure {figure!r} listed twice")
        seen.add(figure)
        try:
            row = Row(figure, parse_target(target), parse_quantity(measured), command, src,
                      target, measured)
            row.met                      # the units must agree
        except UserError as exc:
            raise UserError(f"{source} line {n} ({figure}): {exc}") from exc
        rows.append(row)
        end += 1
    if end < len(lines) and lines[end].strip():
        raise UserError(f"{source} line {end + 1}: a table row must start and end with '|' "
                        "(or leave a blank line after the table)")
    rest = "\n".join(lines[end:])
    if any(ln.strip().startswith("|") for ln in lines[end:]):
        raise UserError(f"{source}: more than one table")
    return UnmetList("\n".join(lines[:start]), tuple(rows), rest)


def load(path: Path = UNMET) -> UnmetList:
    """Read and parse the list (UserError if missing or malformed)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as exc:
        raise UserError(f"unmet list {path}: no such file") from exc
    except (OSError, UnicodeDecodeError) as exc:
        raise UserError(f"unmet list {path}: cannot read ({exc})") from exc
    return parse(text, str(path))


def met(rows: tuple[Row, ...] | list[Row]) -> list[Row]:
    """The rows whose measured value meets the target: they must leave the list."""
    return [r for r in rows if r.met]


def render(doc: UnmetList) -> str:
    """The file's text for ``doc`` (an empty list keeps its header and separator)."""
    out = [doc.head.rstrip(), ""] if doc.head.strip() else []
    out.append("| " + " | ".join(COLUMNS) + " |")
    out.append("|" + "---|" * len(COLUMNS))
    for r in doc.rows:
        out.append("| " + " | ".join(c.replace("|", "\\|") for c in r.cells()) + " |")
    text = "\n".join(out) + "\n"
    if doc.tail.strip():
        text += doc.tail.rstrip("\n") + "\n"
    return text


def save(doc: UnmetList, path: Path = UNMET) -> None:
    """Write the list through a temporary file (never half-written)."""
    path = Path(path)
    tmp = path.with_name(f".{path.name}.tmp.{os.getpid()}")
    tmp.write_text(render(doc))
    tmp.replace(path)


def update_row(figure: str, measured: str | float, path: Path = UNMET,
               unit: str | None = None) -> Row | None:
    """Record a new measurement of ``figure``: ``measured`` is ``"<number> <unit>"``, or
    a number with ``unit`` (default: the unit of the row's target).  The row is
    rewritten, or dropped when the value meets the target.  Returns the updated row, or
    None when it was dropped.  UserError if no row has that figure or the unit differs."""
    doc = load(path)
    idx = next((i for i, r in enumerate(doc.rows) if r.figure == figure), None)
    if idx is None:
        raise UserError(f"{path}: no row for figure {figure!r}")
    row = doc.rows[idx]
    if isinstance(measured, str):
        q = parse_quantity(measured)
    else:
        q = Quantity(float(measured), unit or row.target.limit.unit)
    new = replace(row, measured=q, measured_text=str(q))
    rows = list(doc.rows)
    if new.met:
        del rows[idx]
        log.info("unmet: %s now %s meets %s: row removed from %s", figure, q, row.target, path)
        save(replace(doc, rows=tuple(rows)), path)
        return None
    rows[idx] = new
    log.info("unmet: %s now %s (target %s, was %s)", figure, q, row.target, row.measured)
    save(replace(doc, rows=tuple(rows)), path)
    return new


def record(figure: str, target: str, measured: str, command: str, source: str,
           path: Path = UNMET) -> Row | None:
    """Write a fresh measurement of a figure that has a target: its row is added or
    rewritten while the target is not met, and removed once it is.  ``target`` and
    ``measured`` are written as in the file (``"<= 6.5 um^2"``, ``"7.62 um^2"``).
    Returns the row, or None when the figure meets its target."""
    tgt = parse_target(target)
    q = parse_quantity(measured)
    doc = load(path)
    rows = [r for r in doc.rows if r.figure != figure]
    row = Row(figure, tgt, q, command, source, target, measured)
    at = next((i for i, r in enumerate(doc.rows) if r.figure == figure), len(rows))
    if not row.met:
        rows.insert(at, row)
    if tuple(rows) != doc.rows:
        save(replace(doc, rows=tuple(rows)), path)
    log.info("unmet: %s %s (target %s)%s", figure, measured, target,
             "" if not row.met else ": met, not listed")
    return None if row.met else row
