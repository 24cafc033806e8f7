"""Static cells against the kit's 3.3 V library (issue 13's targets).

Every static cell (``library.STATIC_CELLS`` and the inverter umpa_inv_x1 they share with
the pass-adder library) gets a row: area, transistors, tt and ss delay.  The kit's
sky130_fd_sc_hvl is not installed here; the figures below are its public ones, as the issue
quotes them (cell of the same function and drive): anchors for comparison, never a source of
layout; a cell the issue quotes nothing for says "no public figure".  Our side comes from
the drawn cell (area, transistors) and our own Liberty (delay: the worst ``cell_rise`` /
``cell_fall`` over the cell's arcs, interpolated at ``SLEW_NS`` input transition and
``LOAD_PF`` load; for the flop the clock-to-Q arc).  Targets: area <= 1.15 x hvl, delay
<= 1.10 x hvl; the delay anchor is the larger of the issue's rise / fall figures.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from umpassadder.views import libread

SLEW_NS = 0.216
LOAD_PF = 0.010
AREA_RATIO_MAX = 1.15
DELAY_RATIO_MAX = 1.10

NO_FIGURE = "no public figure"
# our cell -> (hvl cell, hvl area um^2, hvl tt delay ns or None), as issue 13 quotes them
HVL: dict[str, tuple[str, float, float | None]] = {
    "umpa_inv_x1": ("inv_1", 5.86, 0.16),
    "umpa_nand2_x1": ("nand2_1", 9.77, 0.20),
    "umpa_aoi21_x1": ("a21oi_1", 13.68, None),
    "umpa_oai21_x1": ("o21ai_1", 13.68, None),
    "umpa_xor2_x1": ("xor2_1", 21.49, 0.33),
    "umpa_mux2_x1": ("mux2_1", 21.49, None),
    "umpa_dfxtp_x1": ("dfxtp_1", 48.84, 0.58),
}


@dataclass
class Row:
    """One static cell beside its sky130_fd_sc_hvl counterpart (area, delays)."""

    cell: str
    hvl: str | None                 # None: the issue quotes no hvl cell for it
    area_um2: float
    hvl_area: float | None
    delay_tt_ns: float | None
    delay_ss_ns: float | None
    hvl_delay: float | None
    transistors: int = 0

    @property
    def area_ratio(self) -> float | None:
        """Our area over hvl's (None where the issue quotes no hvl figure)."""
        return None if self.hvl_area is None else self.area_um2 / self.hvl_area

    @property
    def delay_ratio(self) -> float | None:
        """Our tt delay over hvl's (None where either is unknown)."""
        if self.hvl_delay is None or self.delay_tt_ns is None:
            return None
        return self.delay_tt_ns / self.hvl_delay


def worst_delay(libg: libread.Group, cell: str, slew: float = SLEW_NS,
                load: float = LOAD_PF) -> float | None:
    """The worst propagation delay (ns) over the cell's timing arcs; None: no arc."""
    cells = libg.find("cell", cell)
    if not cells:
        return None
    worst = None
    for pin in cells[0].find("pin"):
        for t in pin.find("timing"):
            if t.attrs.get("timing_type", "combinational") not in (
                    "combinational", "rising_edge", "falling_edge"):
                continue
            for kind in ("cell_rise", "cell_fall"):
                for g in t.find(kind):
                    d = libread.interpolate(g, slew, load)
                    worst = d if worst is None else max(worst, d)
    return worst


def rows(area_of: dict[str, float], lib_tt: Path, lib_ss: Path,
         transistors_of: dict[str, int] | None = None,
         cells: tuple[str, ...] | None = None) -> list[Row]:
    """One row per static cell the library has (``cells``: default every static cell)."""
    from umpassadder.cells import library
    gt = libread.parse_liberty(lib_tt) if lib_tt.exists() else None
    gs = libread.parse_liberty(lib_ss) if lib_ss.exists() else None
    names = cells if cells is not None else ("umpa_inv_x1", *library.STATIC_CELLS)
    out = []
    for cell in names:
        if cell not in area_of:
            continue
        hvl, a, d = HVL.get(cell, (None, None, None))
        out.append(Row(cell, hvl, area_of[cell], a,
                       worst_delay(gt, cell) if gt else None,
                       worst_delay(gs, cell) if gs else None, d,
                       (transistors_of or {}).get(cell, 0)))
    return out


def targets(rs: list[Row]) -> list[tuple[str, str, str]]:
    """(figure, target, measured) for the list of unmet figures: the cells with an hvl
    figure only."""
    out = []
    for r in rs:
        if r.area_ratio is not None:
            out.append((f"{r.cell} area / hvl {r.hvl}", f"<= {AREA_RATIO_MAX:.2f} x",
                        f"{r.area_ratio:.2f} x"))
        if r.delay_ratio is not None:
            out.append((f"{r.cell} tt delay / hvl {r.hvl} ({SLEW_NS} ns, {LOAD_PF * 1000:g} fF)",
                        f"<= {DELAY_RATIO_MAX:.2f} x", f"{r.delay_ratio:.2f} x"))
    return out


def render(rs: list[Row]) -> list[str]:
    """The comparison table as Markdown lines."""
    def f(x: float | None, fmt: str = "{:.3f}") -> str:
        return "-" if x is None else fmt.format(x)

    def hv(x: float | None, fmt: str) -> str:
        return NO_FIGURE if x is None else fmt.format(x)
    lines = ["## Static cells against hvl (issue 13)", "",
             f"Every static cell.  Delay: worst arc of our Liberty at {SLEW_NS} ns input "
             f"transition, {LOAD_PF * 1000:g} fF load (flop: clock to Q).  hvl: public figures "
             "of the cell of the same function and drive, as the issue quotes them (delay: the "
             f"larger of rise / fall); \"{NO_FIGURE}\" where it quotes none (ratio \"-\").  "
             f"Targets: area <= {AREA_RATIO_MAX} x, delay <= {DELAY_RATIO_MAX} x; a ratio above "
             "its target is a row of reports/unmet.md.", "",
             "| cell | area um^2 | transistors | delay tt ns | delay ss ns | hvl | hvl area "
             "um^2 | area ratio | hvl delay ns | delay ratio |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        lines.append(f"| {r.cell} | {r.area_um2:.2f} | {r.transistors or '-'} | "
                     f"{f(r.delay_tt_ns)} | {f(r.delay_ss_ns)} | {r.hvl or NO_FIGURE} | "
                     f"{hv(r.hvl_area, '{:.2f}')} | {f(r.area_ratio, '{:.2f}')} | "
                     f"{hv(r.hvl_delay, '{:.2f}')} | {f(r.delay_ratio, '{:.2f}')} |")
    lines.append("")
    return lines
