"""Rows of reports/unmet.md for what is specified and not built yet, each counted from
the repository itself (no report states them: the code and the library tree are the
record), so that a row cannot outlive the part it names or stay unwritten once built.

``COUNTS``: figure -> (unit, a function that counts what exists today).  A count that
cannot be made (a module or file missing) raises UserError, never a zero.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Callable

from umpassadder.errors import UserError
from umpassadder.unmet import REPO, Quantity

LIB = REPO / "lib" / "umpa_hv"
DATASHEETS = REPO / "docs" / "datasheets"
VIEW_MACRO = "csa8_hybrid"         # the macro whose views the library tree should carry


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as exc:
        raise UserError(f"{path}: cannot read ({exc.__class__.__name__})") from None


def _macro_ok(name: str) -> bool:
    from umpassadder.macros.macro import parse_name
    try:
        parse_name(name)
    except UserError:
        return False
    return True


def macro_views() -> float:
    """Views of VIEW_MACRO in the library tree: LEF macro, Liberty, Verilog, datasheet."""
    lef = _read(LIB / "lef" / "umpa_hv.lef")
    have = [bool(re.search(rf"^MACRO {VIEW_MACRO}$", lef, re.M)),
            any((LIB / "lib").glob(f"{VIEW_MACRO}_*.lib")),
            (LIB / "verilog" / f"{VIEW_MACRO}.v").is_file(),
            (DATASHEETS / f"{VIEW_MACRO}.md").is_file()]
    return float(sum(have))


def double_rail() -> float:
    """Double-rail TG designs that build (a 4-bit slice and a 32-bit macro)."""
    from umpassadder.slices.slice import Slice
    built = int(_macro_ok("csa32_tg2"))
    try:
        Slice.from_name("csa4_tg2")
        built += 1
    except UserError:
        pass
    return float(built)


def flop_min_pulse_width() -> float:
    """min_pulse_width tables of umpa_dfxtp_x1 in the typical cell Liberty."""
    text = _read(LIB / "lib" / "umpa_hv_tt_3v30.lib")
    m = re.search(r"cell\s*\(\s*\"?umpa_dfxtp_x1\"?\s*\)", text)
    if not m:
        raise UserError("umpa_hv_tt_3v30.lib has no cell umpa_dfxtp_x1")
    nxt = re.search(r"\n\s*cell\s*\(", text[m.end():])
    body = text[m.end(): m.end() + nxt.start()] if nxt else text[m.end():]
    return float(len(re.findall(r"timing_type\s*:\s*\"?min_pulse_width", body)))


def side_inputs() -> float:
    """Side-input assignments the slice Liberty benches simulate per input: one
    sensitizing condition each (views.slice_logic.condition)."""
    from umpassadder.views.slice_char import INPUTS
    from umpassadder.views.slice_logic import condition
    per_pin = [len({tuple(sorted(condition(p).items()))}) for p in INPUTS]
    return float(max(per_pin))


def rc_extracted_32() -> float:
    """Designs of the committed 32-bit table extracted with resistance and capacitance
    (reports/compare32.md states how its designs were extracted)."""
    text = _read(REPO / "reports" / "compare32.md")
    if "extracted by Magic with resistance and capacitance" in text:
        rows = [ln for ln in text.split("## Figures", 1)[-1].splitlines()
                if ln.startswith("| ") and not ln.startswith("| design")]
        return float(len(rows))
    if "extracted by Magic with capacitance" in text:
        return 0.0
    raise UserError("reports/compare32.md does not say how its designs were extracted")


def glitch_in_worst_delay() -> float:
    """1 when the N-bit bench's worst delay counts an output that crosses VDD/2 and
    comes back (a glitch) after the last output that changes; measured on a made-up
    waveform: one vector, S1 changes at 1 ns, S0 ends where it began but crosses twice
    up to 2 ns."""
    import numpy as np
    from umpassadder.sim import adder32 as s32
    per, vdd = 4.0, 3.3
    t = np.linspace(0, 2 * per * 1e-9, 801)
    w = {o: np.zeros_like(t) for o in s32.ports(2)[1]}
    w["S1"] = np.where(t > per * 1e-9 + 1e-9, vdd, 0.0)
    w["S0"] = np.where((t > per * 1e-9 + 1.5e-9) & (t < per * 1e-9 + 2e-9), vdd, 0.0)
    seq = [(0, 0, 0), (2, 0, 0)]
    res = s32.Result32("probe", "tt", vdd, per, 0, 2, 0)
    s32.analyse(t, w, np.zeros_like(t), seq, 2, per, vdd, res)
    return float(res.worst_delay_ns > 1.5)


def _figures32() -> list[dict[str, str]]:
    """The rows of the "Figures" table of reports/compare32.md."""
    from umpassadder.unmet_reports import tables
    text = _read(REPO / "reports" / "compare32.md")
    if "## Figures" not in text:
        raise UserError("reports/compare32.md has no Figures section")
    found = tables(text.split("## Figures", 1)[1])
    if not found or "design" not in found[0][0]:
        raise UserError("reports/compare32.md: no table of designs under Figures")
    return found[0]


def macro_rows_32() -> float:
    """Rows of the 32-bit table measured on a macro of abutted slices (the design named
    with "macro"); the others are placed by OpenROAD."""
    return float(sum("macro" in r["design"] for r in _figures32()))


def cla1_to_hybrid() -> float:
    """CLA-1's worst delay at tt after extraction over HYBRID-CSA's (the smallest CLA
    should meet it), from the 32-bit table."""
    rows = {r["design"]: r for r in _figures32()}
    try:
        return round(float(rows["CLA-1"]["delay_tt"]) / float(rows["HYBRID-CSA"]["delay_tt"]), 2)
    except (KeyError, ValueError) as exc:
        raise UserError(f"reports/compare32.md: no tt delay of CLA-1 and HYBRID-CSA ({exc})"
                        ) from None


def input_drivers_32() -> float:
    """Designs of the 32-bit table driven through the same input drivers, their energy
    counted (reports/compare32.md says so, or they draw from ideal sources)."""
    text = _read(REPO / "reports" / "compare32.md")
    return float(len(_figures32())) if "driven through the same input drivers" in text else 0.0


COUNTS: dict[str, tuple[str, Callable[[], float]]] = {
    f"views of {VIEW_MACRO} in the library tree (LEF, Liberty, Verilog, datasheet)":
        ("views", macro_views),
    "double-rail TG designs built (csa4_tg2, csa32_tg2)": ("designs", double_rail),
    "umpa_dfxtp_x1 min_pulse_width tables in the tt Liberty": ("tables", flop_min_pulse_width),
    "side-input assignments simulated per input by the slice Liberty benches":
        ("assignments", side_inputs),
    "designs of the 32-bit table extracted with R and C (C alone drops wire capacitance)":
        ("designs", rc_extracted_32),
    "N-bit bench counts a glitching output in the worst delay": ("benches", glitch_in_worst_delay),
    "rows of the 32-bit table measured on macros of abutted slices (csa32 three styles, "
    "mirror32)": ("designs", macro_rows_32),
    "CLA-1 tt delay after extraction / HYBRID-CSA's (the smallest CLA meeting it)":
        ("x", cla1_to_hybrid),
    "32-bit designs driven through the same input drivers, their energy counted":
        ("designs", input_drivers_32),
}


def counted(figure: str) -> Quantity | None:
    """The count of ``figure`` today, or None if it is not one of COUNTS."""
    if figure not in COUNTS:
        return None
    unit, fn = COUNTS[figure]
    return Quantity(fn(), unit)
