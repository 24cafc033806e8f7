"""Input pin capacitances of the leaf cells, read from our own characterised Liberty.

The slice mapper's hybrid rule weighs a node's load; the loads come from here (the
typical-corner Liberty written by ``umpassadder liberty`` from ngspice runs), not from
estimates.  A small reader: it only needs ``cell (...) { pin (...) { capacitance : x``.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from umpassadder.cells.library import LIBERTY_TT
from umpassadder.errors import UserError

_TOKEN = re.compile(r'(cell|pin)\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)|(?<![A-Za-z_])capacitance\s*:\s*([0-9.eE+-]+)\s*;|([{}])')


@lru_cache(maxsize=None)
def pin_caps(path: Path = LIBERTY_TT) -> dict[tuple[str, str], float]:
    """(cell, pin) -> input capacitance in fF, for every pin that states one."""
    if not path.is_file():
        raise UserError(f"no characterised Liberty at {path}: run `umpassadder liberty`")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    out: dict[tuple[str, str], float] = {}
    stack: list[tuple[str, str]] = []
    pending: tuple[str, str] | None = None
    for m in _TOKEN.finditer(text):
        kind, name, cap, brace = m.groups()
        if kind:
            pending = (kind, name)
        elif brace == "{":
            stack.append(pending or ("", ""))
            pending = None
        elif brace == "}":
            if stack:
                stack.pop()
        elif cap is not None and len(stack) >= 2 and stack[-1][0] == "pin" and stack[-2][0] == "cell":
            out.setdefault((stack[-2][1], stack[-1][1]), float(cap) * 1000.0)
    if not out:
        raise UserError(f"{path}: no pin capacitances found")
    return out


def cap_ff(cell: str, pin: str) -> float:
    """Input capacitance (fF) of ``cell``'s ``pin``; a one-line error if it is missing."""
    caps = pin_caps()
    try:
        return caps[(cell, pin)]
    except KeyError:
        raise UserError(f"{LIBERTY_TT} states no capacitance for {cell}/{pin}: "
                        "run `umpassadder liberty`") from None
