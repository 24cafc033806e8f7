"""Static cells against the kit's 3.3 V library (issue 13's targets).

The kit's sky130_fd_sc_hvl is not installed here; the figures below are its public ones,
as the issue quotes them: anchors for comparison, never a source of layout.  Our side
comes from the drawn cell (area) and our own Liberty (delay: the worst ``cell_rise`` /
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

# our cell -> (hvl cell, hvl area um^2, hvl tt delay ns or None)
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
    hvl: str
    area_um2: float
    hvl_area: float
    delay_tt_ns: float | None
    delay_ss_ns: float | None
    hvl_delay: float | None

    @property
    def area_ratio(self) -> float:
        """Our area over hvl's."""
        return self.area_um2 / self.hvl_area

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


def rows(area_of: dict[str, float], lib_tt: Path, lib_ss: Path) -> list[Row]:
    """One row per anchored cell the library has."""
    gt = libread.parse_liberty(lib_tt) if lib_tt.exists() else None
    gs = libread.parse_liberty(lib_ss) if lib_ss.exists() else None
    out = []
    for cell, (hvl, a, d) in HVL.items():
        if cell not in area_of:
            continue
        out.append(Row(cell, hvl, area_of[cell], a,
                       worst_delay(gt, cell) if gt else None,
                       worst_delay(gs, cell) if gs else None, d))
    return out


def targets(rs: list[Row]) -> list[tuple[str, str, str]]:
    """(figure, target, measured) for the list of unmet figures."""
    out = []
    for r in rs:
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
    lines = ["## Static cells against hvl (issue 13)", "",
             f"Delay: worst arc of our Liberty at {SLEW_NS} ns input transition, "
             f"{LOAD_PF * 1000:g} fF load (flop: clock to Q).  hvl: public figures as the "
             "issue quotes them (delay: the larger of rise / fall).  Targets: area <= "
             f"{AREA_RATIO_MAX} x, delay <= {DELAY_RATIO_MAX} x.", "",
             "| cell | area um^2 | hvl | hvl area | area ratio | delay tt ns | delay ss ns "
             "| hvl delay ns | delay ratio |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        dr = r.delay_ratio
        lines.append(f"| {r.cell} | {r.area_um2:.2f} | {r.hvl} | {r.hvl_area:.2f} | "
                     f"{r.area_ratio:.2f} | {f(r.delay_tt_ns)} | {f(r.delay_ss_ns)} | "
                     f"{f(r.hvl_delay, '{:.2f}')} | {f(dr, '{:.2f}')} |")
    lines.append("")
    return lines
