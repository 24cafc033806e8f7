"""The process kit's own KLayout DRC deck (sky130A_mr.drc) on a GDS.

The deck is run in batch mode with ``feol=1 beol=1 offgrid=1`` (without feol/beol it
checks nothing and reports zero) and ``thr`` = the number of cores.  Its XML report
(lyrdb) is parsed: the check is ok iff the report holds no item.

A run that proves nothing is an error, not a pass: if no report is written, the report
is no KLayout report database (not XML, cut short, no ``<items>`` list, an item whose
multiplicity is no whole number), it names another top cell, or it lacks the categories
of the FEOL (``poly.1a``), BEOL (``m1.1``) and off-grid (``poly_OFFGRID``) sections,
``CheckFailed`` is raised.

Note (see /work/shared/notes/sky130-hv-flow.md): the kit deck checks almost no
thick-oxide (HV/MV) rule; ``relaxed_deck`` covers those.
"""
from __future__ import annotations

import logging
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from umpassadder import cores, tools
from umpassadder.errors import CheckFailed
from umpassadder.verify.result import CheckResult

log = logging.getLogger(__name__)

# one category from each section the run must have executed
_SECTION_PROBES = {"feol": "poly.1a", "beol": "m1.1", "offgrid": "poly_OFFGRID"}


def parse_lyrdb(report: Path) -> tuple[str, set[str], Counter[str], dict[str, str]]:
    """(top cell, category names, item count per category, first item value per
    category); a report that is not a whole KLayout report database is a CheckFailed
    naming what is wrong."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise CheckFailed(f"kit DRC report {report} is not valid XML: {exc}") from exc
    except OSError as exc:
        raise CheckFailed(f"cannot read kit DRC report {report}: {exc.strerror or exc}") from None
    if root.tag != "report-database":
        raise CheckFailed(f"kit DRC report {report} is no KLayout report database "
                          f"(root <{root.tag}>)")
    categories: set[str] = set()

    def walk(node: ET.Element, prefix: str) -> None:
        for cat in node.findall("category"):
            name = (cat.findtext("name") or "").strip()
            full = f"{prefix}.{name}" if prefix else name
            categories.add(full)
            sub = cat.find("categories")
            if sub is not None:
                walk(sub, full)

    top = root.find("categories")
    if top is not None:
        walk(top, "")
    items = root.find("items")
    if items is None:
        raise CheckFailed(f"kit DRC report {report} has no <items> list: cut short")
    counts: Counter[str] = Counter()
    first: dict[str, str] = {}
    for item in items.findall("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        text = (item.findtext("multiplicity") or "1").strip()
        if not text.isdigit() or int(text) < 1:
            raise CheckFailed(f"kit DRC report {report}: item of {cat} with multiplicity "
                              f"{text!r}")
        counts[cat] += int(text)
        if cat not in first:
            first[cat] = (item.findtext("values/value") or "").strip()
    return (root.findtext("top-cell") or "").strip(), categories, counts, first


def kit_drc(gds: Path, top: str, work: Path) -> CheckResult:
    """Run the kit deck (feol, beol, offgrid) on ``top`` of ``gds``; ok iff 0 items."""
    t0 = time.monotonic()
    deck = tools.pdk_file(tools.KLAYOUT_DRC)
    work.mkdir(parents=True, exist_ok=True)
    report = work / f"{top}.kit_drc.lyrdb"
    if report.exists():
        report.unlink()
    # as many threads as free tool slots (all cores when slots are off); the deck's
    # result does not depend on its thread count
    with cores.slot(cores.tool_threads()) as thr:
        cmd = ["klayout", "-b", "-r", str(deck),
               "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
               "-rd", f"report={report.resolve()}",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={thr}"]
        log.info("kit DRC of %s (%s), %d threads", top, gds, thr)
        tools.run(cmd, cwd=work, timeout=1800, log_name=f"{top}.kit_drc.log", slot=False)
    if not report.exists():
        raise CheckFailed(f"the kit deck wrote no report for {top} (see {work}/{top}.kit_drc.log):"
                          " it did not run")
    named, categories, counts, first = parse_lyrdb(report)
    if named != top:
        raise CheckFailed(f"the kit deck report {report} is of cell {named or '(none)'!r},"
                          f" not {top!r}")
    missing = [f"{sec} ({probe})" for sec, probe in _SECTION_PROBES.items()
               if probe not in categories]
    if missing:
        raise CheckFailed(f"the kit deck report for {top} lacks sections {', '.join(missing)}:"
                          " those checks did not run")
    total = sum(counts.values())
    secs = time.monotonic() - t0
    if total:
        detail = f"{total} violations: " + "; ".join(
            f"{c} x{n} at {first[c]}" for c, n in sorted(counts.items()))
    else:
        detail = f"0 violations ({len(categories)} rule categories ran)"
    figures: dict[str, float | str] = {"violations": total, "categories": len(categories)}
    figures.update({f"n:{c}": n for c, n in counts.items()})
    return CheckResult("klayout-kit", top, total == 0, detail, secs, figures)
