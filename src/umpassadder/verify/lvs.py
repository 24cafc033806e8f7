"""netgen LVS of an extracted netlist against a hand-written schematic.

netgen's whole verdict is read from its report (``verdict``): the last ``Final result:``
line must say "Circuits match uniquely.", no cell of the hierarchy may have a property
error (a device's W or L past the setup's tolerance: the top still "matches uniquely",
and the cells are named after "The following cells had property errors", or in a
cell's own summary "... match uniquely with property errors"), and the top cell's pins
must match.  Anything else fails with its reason in one line: netgen exiting non-zero,
no report, a report without a final result, or a final result it does not recognise.

The comparison is device by device (``setup_file``: the kit's setup without its
combining of parallel and series devices, which hid a finger's W error in x2 and x4
cells).

netgen matches a top cell's pins by name, so a schematic whose subcircuit line lists two
ports in another order matches; the port order is checked beside LVS, against the
library's contract (``verify.portorder``).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from umpassadder import tools

FINAL = re.compile(r"^Final result:\s*(.*?)\s*$", re.M)
VERDICTS = {
    "Circuits match uniquely.": "match",
    "Netlists do not match.": "netlists do not match",
    "Top level cell failed pin matching.": "top-level pins do not match",
}
PROPERTY = re.compile(r"^The following cells had property errors:\s*(.*?)\s*$", re.M)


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


def verdict(report_text: str | None, returncode: int = 0) -> tuple[bool, bool, str]:
    """(unique match, property errors, one line) from netgen's report text (None: no
    report) and its exit code (module docstring)."""
    if returncode != 0:
        return False, False, f"netgen exited {returncode}"
    if report_text is None:
        return False, False, "netgen wrote no report"
    finals = FINAL.findall(report_text)
    if not finals:
        return False, False, "the report has no final result"
    last = finals[-1]
    kind = VERDICTS.get(last)
    if kind is None:
        return False, False, f"unrecognised final result: {last!r}"
    cells: list[str] = []
    for m in PROPERTY.finditer(report_text):
        rest = report_text[m.end():].splitlines()[1:]
        cells += [m.group(1)] if m.group(1) else []
        for ln in rest:
            if not ln.startswith((" ", "\t")) or not ln.strip():
                break
            cells.append(ln.strip())
    prop = bool(PROPERTY.search(report_text)) or "Property errors were found" in report_text \
        or "match uniquely with property errors" in report_text
    if prop:
        return kind == "match", True, (f"Final result: {last} property errors in "
                                       f"{' '.join(dict.fromkeys(cells)) or 'the top cell'}")
    return kind == "match", False, f"Final result: {last}" + (
        "" if kind == "match" else f" ({kind})")


def netgen_final(report: Path) -> str:
    """netgen's last 'Final result' line in ``report`` as written (or '': no report, or
    none in it); quoted beside a verdict, e.g. for a cell without devices, where netgen
    compares nothing."""
    if not report.exists():
        return ""
    lines = [ln.strip() for ln in report.read_text(errors="replace").splitlines()
             if ln.startswith("Final result")]
    return lines[-1] if lines else ""


# the devices compared one by one: the kit's setup combines parallel devices (adding
# their W) and series ones (adding their L) before it compares, so one finger of an x2
# cell 1.35 % wide reads 0.68 % off the combined pair and passes its 1 % tolerance
# (umpa_inv_x2, _x4, umpa_rinv_x2, _x4, umpa_nor2_x2, umpa_oai21_x2 passed so); our
# layouts and hand CDLs draw every finger as a device of its own, so no combining is
# needed to match them, and each device keeps the kit's tolerance
DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")


def setup_file(work: Path) -> Path:
    """The kit's netgen setup, then its parallel and series combining switched off for
    DEVICES (a stricter comparison; every tolerance stays the kit's): written into
    ``work``."""
    kit = tools.pdk_file(tools.NETGEN_SETUP)
    lines = [f"# the kit's setup, then no combining of {' / '.join(DEVICES)} (verify/lvs.py)",
             f"source {kit}"]
    for dev in DEVICES:
        for c in ("-circuit1", "-circuit2"):
            lines += [f"if {{[lsearch [cells list {c}] {dev}] >= 0}} {{",
                      f"    property \"{c} {dev}\" parallel disable",
                      f"    property \"{c} {dev}\" series disable", "}"]
    path = work / "umpa_netgen_setup.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path


def lvs(layout_spice: Path, layout_cell: str, schematic: Path, schematic_cell: str,
        work: Path) -> LvsResult:
    work.mkdir(parents=True, exist_ok=True)
    # absolute: netgen runs in ``work``, and a relative report path (a relative --out)
    # would point below it ("Could not open log file", no verdict)
    report = (work / f"{layout_cell}.lvs.txt").resolve()
    report.unlink(missing_ok=True)            # never read an earlier run's report
    setup = setup_file(work).resolve()
    res = tools.run(["netgen", "-batch", "lvs", f"{layout_spice.resolve()} {layout_cell}",
                     f"{schematic.resolve()} {schematic_cell}", str(setup), str(report)],
                    cwd=work, timeout=600, check=False, log_name=f"{layout_cell}.netgen.log")
    text = report.read_text(errors="replace") if report.exists() else None
    match, prop, detail = verdict(text, res.returncode)
    return LvsResult(layout_cell, match, prop, report, detail)
