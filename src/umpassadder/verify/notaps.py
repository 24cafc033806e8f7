"""No taps inside a logic cell: taps stand in tap cells only (template v2).

Checked on the layout, twice: the committed .mag holds no tap type (Magic's MV and LV
p- and n-taps and their contacts), and the cell's GDS, as Magic writes it, has no shape
on the kit's tap layer (65/44).  The tap cell is the one cell that must hold both taps.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from umpassadder.cells import library
from umpassadder.tech import layers as L
from umpassadder.tech.layers import GDS
from umpassadder.verify.result import CheckResult

TAP_TYPES = (L.MVPTAP, L.MVNTAP, L.MVPTAPC, L.MVNTAPC,
             "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont")
CHECK = "no-taps"


def mag_tap_types(text: str) -> list[str]:
    """Tap types with at least one rectangle in a .mag's paint sections."""
    found, sec = [], ""
    for line in text.splitlines():
        if line.startswith("<<"):
            sec = line.strip("<> ")
        elif sec in TAP_TYPES and line.startswith("rect ") and sec not in found:
            found.append(sec)
    return found


def gds_tap_area(gds: Path, cell: str) -> float:
    """Area (um^2) of the tap layer in ``cell`` of ``gds``, its subcells included."""
    layout = db.Layout()
    layout.read(str(gds))
    idx = layout.find_layer(*GDS["tap"])
    if idx is None or not layout.has_cell(cell):
        return 0.0
    region = db.Region(layout.cell(cell).begin_shapes_rec(idx)).merged()
    return region.area() * layout.dbu * layout.dbu


def check_cell(name: str, gds: Path | None, mag_text: str | None = None) -> CheckResult:
    """The cell's .mag (``mag_text``, default the committed one) and its GDS: no tap in a
    logic cell; both taps in the tap cell."""
    text = library.spec(name).mag.read_text() if mag_text is None else mag_text
    types = mag_tap_types(text)
    area = gds_tap_area(gds, name) if gds is not None else None
    if library.spec(name).kind == "tap":
        ok = {L.MVPTAP, L.MVNTAP} <= set(types) and bool(area)
        detail = f"tap cell: tap types {', '.join(types) or 'none'}, tap layer {area} um^2"
    else:
        ok = not types and area == 0.0
        detail = ("no tap in the layout (.mag and GDS tap layer 65/44)" if ok else
                  f"taps in a logic cell: .mag types {', '.join(types) or 'none'}, "
                  f"GDS tap layer {area} um^2")
    return CheckResult(CHECK, name, ok, detail)
