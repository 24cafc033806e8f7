"""netgen LVS of an extracted netlist against a hand-written schematic.

A pass needs "Circuits match uniquely" as the final verdict, no pin-matching failure and
no property error in any cell of the hierarchy (a W mismatch still prints the match
line; one in a subcell is named only in "The following cells had property errors")."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from umpassadder import tools


@dataclass
class LvsResult:
    cell: str
    match: bool
    property_errors: bool
    report: Path
    detail: str

    @property
    def ok(self) -> bool:
        return self.match and not self.property_errors

    def summary(self) -> str:
        if self.ok:
            return f"{self.cell}: LVS match"
        why = "property errors" if self.match else "netlists do not match"
        return f"{self.cell}: LVS FAIL ({why}; {self.detail}) see {self.report}"


def lvs(layout_spice: Path, layout_cell: str, schematic: Path, schematic_cell: str,
        work: Path) -> LvsResult:
    work.mkdir(parents=True, exist_ok=True)
    # absolute: netgen runs in ``work``, and a relative report path (a relative --out)
    # would point below it ("Could not open log file", no verdict)
    report = (work / f"{layout_cell}.lvs.txt").resolve()
    setup = tools.pdk_file(tools.NETGEN_SETUP)
    res = tools.run(["netgen", "-batch", "lvs", f"{layout_spice.resolve()} {layout_cell}",
                     f"{schematic.resolve()} {schematic_cell}", str(setup), str(report)],
                    cwd=work, timeout=600, check=False, log_name=f"{layout_cell}.netgen.log")
    text = report.read_text(errors="replace") if report.exists() else ""
    log_text = res.stdout + text
    # the final (top-level) verdict is the last one netgen prints
    verdicts = [ln for ln in log_text.splitlines()
                if "Circuits match uniquely" in ln or "Netlists do not match" in ln
                or "Circuits match with" in ln]
    match = bool(verdicts) and "match uniquely" in verdicts[-1] \
        and "failed pin matching" not in log_text
    # a property error in any cell of the hierarchy: netgen says so in one of these
    # (a subcell's: "The following cells had property errors", and the top still
    # "Circuits match uniquely.")
    prop = any(s in log_text for s in ("Property errors were found", "had property errors",
                                       "match uniquely with property errors"))
    detail = verdicts[-1].strip() if verdicts else "no verdict"
    return LvsResult(layout_cell, match, prop, report, detail)
