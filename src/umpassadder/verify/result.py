"""A check's outcome, shared by every checker and the summary table."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class CheckResult:
    """One check on one item (a cell, a slice, an array)."""

    check: str          # e.g. "magic-drc", "klayout-kit", "lvs", "sim-tt", "single-cut"
    item: str
    ok: bool
    detail: str = ""
    seconds: float = 0.0
    figures: dict[str, float | str] = field(default_factory=dict)

    def line(self) -> str:
        mark = "PASS" if self.ok else "FAIL"
        return f"{mark} {self.check:<14} {self.item:<24} {self.detail}"
