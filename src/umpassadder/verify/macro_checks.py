"""Sign-off of a built macro (``umpassadder check macros``): the slice checks on its top
cell (Magic DRC full, the kit's KLayout deck, the relaxed deck, single cuts where two
fit, netgen LVS of the extraction against the macro's CDL from its design, with both
subcircuit lines in the order of ``macros.tile.macro_ports``), and the tiling: every
seam where two slices abut carries the same port on both sides.

Tiling (``seams``), read from the slices' .mag port labels, never from the design:
* block / column slice (a vertical seam): each label on the block's right edge has a
  label of the same net (the block's CI / G0 / G1 are C{4k} / G{k}_0 / G{k}_1 at block
  k) on the column slice's left edge at the same height, on the same layer, and the
  other way round;
* column slice / column slice (a horizontal seam): each label on a slice's top edge has
  one of the same net on the next slice's bottom edge at the same x, on the same layer
  (the first slice's bottom and the last one's top are the macro's carry ports);
* every column slice as wide as the others (the VGND straps and the macro's right edge
  line up);
* a stack of one slice (mirror<N>, ``stack_seams``): the slice's top edge ports meet its
  bottom edge ports (same x, same layer).
A missing summary or label file is a failed check, never a pass.
"""
from __future__ import annotations

import json
import logging
import time
from pathlib import Path

from umpassadder.cells.magfile import port_labels
from umpassadder.macros.netlists import seam_ports
from umpassadder.macros.tile import macro_ports
from umpassadder.verify.result import CheckResult
from umpassadder.verify.slice_checks import all_checks

log = logging.getLogger(__name__)

def _bbox(mag: Path) -> tuple[int, int, int, int]:
    from umpassadder.cells.magfile import bbox
    for line in mag.read_text().splitlines():
        if line.startswith("string FIXED_BBOX "):
            return tuple(int(v) for v in line.split()[2:6])    # type: ignore[return-value]
    return bbox(mag)


def seams(folder: Path, summary: dict) -> CheckResult:
    """The tiling check of the module docstring on the slices in ``folder``."""
    t0 = time.perf_counter()
    name = summary["macro"]
    problems: list[str] = []
    block = folder / f"{summary['block']}.mag"
    cols = [folder / f"{c}.mag" for c in summary["columns"]]
    for f in [block, *cols]:
        if not f.is_file():
            return CheckResult("tiling", name, False, f"no {f.name} in {folder}")
    bx = _bbox(block)
    block_right = {(t, lay, r[1], r[3]) for t, lay, r in port_labels(block) if r[2] == bx[2]}
    widths = set()
    seen_pairs = 0
    for k, col in enumerate(cols):
        cb = _bbox(col)
        widths.add(cb[2] - cb[0])
        left = {(t, lay, r[1], r[3]) for t, lay, r in port_labels(col) if r[0] == cb[0]}
        # the block's seam ports by the macro's names at block k
        ren = seam_ports(k)
        right = {(ren.get(t, t), lay, y0, y1) for t, lay, y0, y1 in block_right}
        if not right or not left:
            problems.append(f"{col.stem}: no port on the block / column seam")
        for lab in sorted(right ^ left):
            side = "block right edge" if lab in right else f"{col.stem} left edge"
            problems.append(f"{col.stem}: {lab[0]} ({lab[1]}, y {lab[2] * 5 / 1000:.3f} um) "
                            f"only on the {side}")
        seen_pairs += len(right & left)
        if k + 1 < len(cols):
            nb = _bbox(cols[k + 1])
            top = {(t, lay, r[0], r[2]) for t, lay, r in port_labels(col) if r[3] == cb[3]}
            bot = {(t, lay, r[0], r[2]) for t, lay, r in port_labels(cols[k + 1]) if r[1] == nb[1]}
            for lab in sorted(top ^ bot):
                side = f"{col.stem} top" if lab in top else f"{cols[k + 1].stem} bottom"
                problems.append(f"{lab[0]} ({lab[1]}, x {lab[2] * 5 / 1000:.3f} um) only on the "
                                f"{side} edge")
            seen_pairs += len(top & bot)
    if len(widths) > 1:
        problems.append(f"column slices of {len(widths)} widths: "
                        f"{', '.join(f'{w * 5 / 1000:.2f} um' for w in sorted(widths))}")
    ok = not problems
    detail = (f"{seen_pairs} seam ports meet, {len(cols)} column slices of one width" if ok
              else "; ".join(problems[:4]) + (f" (+{len(problems) - 4} more)" if len(problems) > 4
                                               else ""))
    return CheckResult("tiling", name, ok, detail, time.perf_counter() - t0)


def stack_seams(folder: Path, summary: dict) -> CheckResult:
    """The tiling of a stack of one slice (``macros.mirror``): each port label on the
    slice's top edge has one on its bottom edge at the same x, on the same layer, and the
    other way round (the carry-out of one copy meets the carry-in of the next)."""
    t0 = time.perf_counter()
    name, mag = summary["macro"], folder / f"{summary.get('slice')}.mag"
    if not mag.is_file():
        return CheckResult("tiling", name, False, f"no {mag.name} in {folder}")
    b = _bbox(mag)
    labs = port_labels(mag)
    top = {(lay, r[0], r[2]) for _t, lay, r in labs if r[3] == b[3]}
    bot = {(lay, r[0], r[2]) for _t, lay, r in labs if r[1] == b[1]}
    problems = [f"{lay} x {x0 * 5 / 1000:.3f} um only on the {'top' if (lay, x0, x1) in top else 'bottom'}"
                f" edge" for lay, x0, x1 in sorted(top ^ bot)]
    if not top:
        problems.append(f"{mag.stem}: no port on its top edge")
    ok = not problems
    detail = (f"{len(top)} carry port(s) meet at each of {summary.get('count', 0) - 1} seams"
              if ok else "; ".join(problems[:4]))
    return CheckResult("tiling", name, ok, detail, time.perf_counter() - t0)


def check_macro(name: str, folder: Path, work: Path) -> list[CheckResult]:
    """Every sign-off check of the macro built in ``folder`` (module docstring)."""
    summary_path = folder / f"{name}.macro.json"
    cdl = folder / f"{name}.cdl"
    if not summary_path.is_file() or not (folder / f"{name}.mag").is_file() or not cdl.is_file():
        return [CheckResult("macro", name, False, f"no built macro {name} in {folder} "
                            f"({name}.mag, {name}.cdl and {name}.macro.json)")]
    try:
        summary = json.loads(summary_path.read_text())
    except ValueError as exc:
        return [CheckResult("macro", name, False, f"{summary_path.name}: {exc}")]
    work.mkdir(parents=True, exist_ok=True)
    if not isinstance(summary.get("bits"), int):
        return [CheckResult("macro", name, False, f"{summary_path.name}: no bits (an integer)")]
    tiling = stack_seams if summary.get("kind") == "stack" else seams
    return [tiling(folder, summary),
            *all_checks(name, folder, cdl, work, macro_ports(summary["bits"]))]
