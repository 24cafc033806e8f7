"""Checks on a built slice (or any assembly of our cells): Magic DRC (full), the kit's
KLayout deck, our relaxed-rule deck, netgen LVS of the extraction against the slice CDL,
and the single-cut count.  Each returns CheckResults; nothing here builds layout."""
from __future__ import annotations

import logging
import time
from pathlib import Path
from typing import Sequence

from umpassadder.cells import library
from umpassadder.verify import magic_flow as mf
from umpassadder.verify import portorder
from umpassadder.verify.cuts import single_cuts
from umpassadder.verify.klayout_kit import kit_drc
from umpassadder.verify.lvs import lvs
from umpassadder.verify.relaxed_deck import relaxed_drc
from umpassadder.verify.result import CheckResult

log = logging.getLogger(__name__)


def search_dirs(folder: Path) -> list[Path]:
    return [library.spec(c).folder for c in library.CELL_NAMES] + [folder]


def _timed(check: str, item: str, fn) -> CheckResult:  # type: ignore[no-untyped-def]
    t0 = time.perf_counter()
    try:
        res = fn()
    except Exception as exc:  # a tool that fails is a failed check, named
        res = CheckResult(check, item, False, f"{type(exc).__name__}: {exc}")
    res.seconds = time.perf_counter() - t0
    return res


def magic_drc(top: str, folder: Path, work: Path) -> CheckResult:
    def go() -> CheckResult:
        r = mf.drc(top, search_dirs(folder), work / "drc")
        return CheckResult("magic-drc", top, r.clean, r.summary(), figures={"errors": r.count})
    return _timed("magic-drc", top, go)


def lvs_check(top: str, folder: Path, cdl: Path, work: Path,
              extracted: Path | None = None, ports: Sequence[str] | None = None) -> CheckResult:
    """netgen LVS of ``top`` (a slice, a macro) against ``cdl``; ``extracted``: its
    extraction (LVS mode) made earlier, else Magic extracts it here.  ``ports``: the
    contract's port order (``slices.cdl.slice_ports``, ``macros.tile.macro_ports``); the
    CDL's subcircuit line, the extraction's and, for a slice of the tree, the tree's
    views must follow it (``verify.portorder.check_top``; netgen matches the pins by
    name, so it passes a CDL with two ports swapped)."""
    def go() -> CheckResult:
        sp = extracted or mf.extract(top, search_dirs(folder), work / "ext", "lvs")
        r = lvs(sp, top, cdl, top, work / "lvs")
        if ports is None:
            return CheckResult("lvs", top, r.ok, r.summary())
        order = portorder.check_top(top, ports, cdl, sp)
        return CheckResult("lvs", top, r.ok and order.ok, f"{r.summary()}; {order.detail}")
    return _timed("lvs", top, go)


def gds_checks(top: str, folder: Path, work: Path) -> list[CheckResult]:
    """Kit deck, relaxed deck and single-cut count on one GDS of ``top``."""
    gds = work / f"{top}.gds"
    out: list[CheckResult] = []
    try:
        mf.write_gds(top, search_dirs(folder), gds)
    except Exception as exc:
        return [CheckResult("gds", top, False, str(exc))]
    out.append(_timed("klayout-kit", top, lambda: kit_drc(gds, top, work / "kit")))
    out.append(_timed("klayout-relaxed", top, lambda: relaxed_drc(gds, top, work / "relaxed")))
    out.append(_timed("single-cut", top, lambda: single_cuts(gds, top)))
    return out


def all_checks(top: str, folder: Path, cdl: Path, work: Path,
               ports: Sequence[str] | None = None) -> list[CheckResult]:
    """Magic DRC, LVS (with the port order when ``ports`` is given), the GDS checks."""
    work.mkdir(parents=True, exist_ok=True)
    return [magic_drc(top, folder, work), lvs_check(top, folder, cdl, work, ports=ports),
            *gds_checks(top, folder, work)]
