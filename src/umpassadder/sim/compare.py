"""The comparison table of the slices: area, delay, energy, ED, transistors, single cuts,
each as a ratio to the static CMOS mirror-adder slice (mirror4), beside the paper's
Table 1 ratios (shown for comparison only; they are 32-bit adders in 0.35 um against a
synthesised CMOS carry-lookahead adder, so nothing here is checked against them).

Sources of every figure:
* area: placement width (columns x 460 nm) x rows x 4.14 um (the row height, docs/pitch.md);
* delay, energy: ``umpassadder sim`` (slicesim: all 512 vectors, extracted layout);
  ED = energy per operation x worst delay (pJ x ns), per corner;
* transistors: devices in the extracted netlist (hierarchy expanded);
* single cuts: verify/cuts.single_cuts on the slice's GDS (Magic): diffusion / tap
  contact regions with one cut where two fit, plus via regions (mcon, via1) with one cut
  where two fit.
"""
from __future__ import annotations

import csv
import logging
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder.sim.slicesim import SliceSim
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.cuts import single_cuts
from umpassadder.verify.slice_checks import search_dirs

log = logging.getLogger(__name__)

BASELINE = "mirror4"

# The paper ("A Pass-transistor Logic Design Method for Adders and Application Examples",
# sec. 7.2, Table 1): 32-bit adders, ratios to CMOS-CLA-1, copied from the table's
# parenthesised values (ED: its "ED 積 (比)" row).
PAPER = "A Pass-transistor Logic Design Method for Adders and Application Examples"
PAPER_TABLE1: dict[str, dict[str, float]] = {
    "NMOS-CSA": {"transistors": 0.84, "area": 0.81, "delay": 1.27, "energy": 0.81, "ed": 1.03},
    "CMOSTG-CSA": {"transistors": 1.01, "area": 0.92, "delay": 0.94, "energy": 0.75, "ed": 0.70},
    "HYBRID-CSA": {"transistors": 0.85, "area": 0.77, "delay": 1.00, "energy": 0.69, "ed": 0.69},
}
PAPER_OF = {"csa4_nmos": "NMOS-CSA", "csa4_tg": "CMOSTG-CSA", "csa4_hybrid": "HYBRID-CSA"}
RATIO_KEYS = ("transistors", "area", "delay", "energy", "ed")


@dataclass
class Row:
    slice: str
    figures: dict[str, float] = field(default_factory=dict)
    ratios: dict[str, float] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)


def cut_counts(name: str, folder: Path, work: Path) -> dict[str, float]:
    """single_cuts on the slice's GDS: diffusion/tap singles and via singles where two fit."""
    work.mkdir(parents=True, exist_ok=True)
    gds = mf.write_gds(name, search_dirs(folder), work / f"{name}.gds")
    r = single_cuts(gds, name)
    f = r.figures
    return {"single_contacts": float(f["single_where_two_fit"]),
            "single_vias": float(f["single_vias_where_two_fit"]),
            "single_cuts": float(f["single_where_two_fit"]) + float(f["single_vias_where_two_fit"]),
            "contact_regions": float(f["total_regions"]), "via_regions": float(f["via_regions"])}


def build_rows(sims: dict[str, list[SliceSim]], cuts: dict[str, dict[str, float]],
               corners: list[str]) -> list[Row]:
    """One row per slice with its figures and ratios to mirror4 (if mirror4 is there)."""
    rows: list[Row] = []
    for name, rs in sims.items():
        row = Row(name)
        by = {r.corner: r for r in rs}
        any_r = rs[0]
        row.figures["area_um2"] = float(any_r.figures.get("area_um2", float("nan")))
        row.figures["transistors"] = float(any_r.figures.get("devices", float("nan")))
        for c in corners:
            r = by.get(c)
            if r is None or not r.ok:
                row.notes.append(f"{c}: {'no result' if r is None else 'FAILED: ' + r.detail}")
                continue
            d = float(r.figures["delay_ps"])
            e = float(r.figures["energy_pJ"])
            row.figures[f"delay_{c}_ps"] = d
            row.figures[f"c0_c4_{c}_ps"] = float(r.figures["c0_c4_ps"])
            row.figures[f"energy_{c}_pJ"] = e
            row.figures[f"ed_{c}_pJns"] = round(e * d / 1000, 4)
            row.figures[f"leak_{c}_nA"] = float(r.figures.get("leak_nA", float("nan")))
            row.figures[f"netlist_{c}"] = r.figures.get("netlist", "")  # type: ignore[assignment]
        row.figures.update(cuts.get(name, {}))
        rows.append(row)
    base = next((r for r in rows if r.slice == BASELINE), None)
    if base is not None:
        c0 = corners[0]
        pairs = {"transistors": "transistors", "area": "area_um2", "delay": f"delay_{c0}_ps",
                 "energy": f"energy_{c0}_pJ", "ed": f"ed_{c0}_pJns",
                 "single_cuts": "single_cuts"}
        for c in corners[1:]:
            pairs[f"delay_{c}"] = f"delay_{c}_ps"
            pairs[f"energy_{c}"] = f"energy_{c}_pJ"
            pairs[f"ed_{c}"] = f"ed_{c}_pJns"
        for r in rows:
            for key, fk in pairs.items():
                a, b = r.figures.get(fk), base.figures.get(fk)
                if isinstance(a, float) and isinstance(b, float) and b == b and b != 0 and a == a:
                    r.ratios[key] = round(a / b, 2)
    return rows


def _fmt(v: object) -> str:
    if isinstance(v, float):
        if v != v:
            return ""
        return f"{v:.4g}" if abs(v) < 1000 else f"{v:.0f}"
    return str(v)


def write_table(rows: list[Row], corners: list[str], md: Path, csv_path: Path,
                conditions: str) -> None:
    """reports/compare.md and reports/compare.csv."""
    c0 = corners[0]
    fig_cols = ["area_um2", "transistors"]
    for c in corners:
        fig_cols += [f"delay_{c}_ps", f"c0_c4_{c}_ps", f"energy_{c}_pJ", f"ed_{c}_pJns"]
    fig_cols += ["single_contacts", "single_vias", "single_cuts"]
    ratio_cols = ["transistors", "area", "delay", "energy", "ed", "single_cuts"]
    for c in corners[1:]:
        ratio_cols += [f"delay_{c}", f"energy_{c}", f"ed_{c}"]
    md.parent.mkdir(parents=True, exist_ok=True)
    with csv_path.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["slice"] + fig_cols + [f"ratio_{k}" for k in ratio_cols] +
                   [f"paper_{k}" for k in RATIO_KEYS] + ["notes"])
        for r in rows:
            paper = PAPER_TABLE1.get(PAPER_OF.get(r.slice, ""), {})
            w.writerow([r.slice] + [_fmt(r.figures.get(k, "")) for k in fig_cols] +
                       [_fmt(r.ratios.get(k, "")) for k in ratio_cols] +
                       [_fmt(paper.get(k, "")) for k in RATIO_KEYS] + ["; ".join(r.notes)])
    lines = ["# Slice comparison", "", conditions, "",
             "## Figures", "", "| slice | " + " | ".join(fig_cols) + " |",
             "|---|" + "---|" * len(fig_cols)]
    for r in rows:
        lines.append(f"| {r.slice} | " + " | ".join(_fmt(r.figures.get(k, "")) for k in fig_cols)
                     + " |")
    lines += ["", f"## Ratios to {BASELINE} (delay/energy/ED at {c0} unless named)", "",
              "| slice | " + " | ".join(ratio_cols) + " |", "|---|" + "---|" * len(ratio_cols)]
    for r in rows:
        lines.append(f"| {r.slice} | " + " | ".join(_fmt(r.ratios.get(k, "")) for k in ratio_cols)
                     + " |")
    lines += ["", "## The paper's Table 1 (for comparison only, not a pass mark)", "",
              "32-bit adders, 0.35 um, 3.3 V, HSPICE on extracted wiring C; ratios to "
              "CMOS-CLA-1 (a synthesised carry-lookahead adder, not a mirror-adder ripple "
              f"slice), copied from \"{PAPER}\", sec. 7.2, Table 1.", "",
              "| paper adder | our slice | " + " | ".join(RATIO_KEYS) + " |",
              "|---|---|" + "---|" * len(RATIO_KEYS)]
    for ours, theirs in PAPER_OF.items():
        p = PAPER_TABLE1[theirs]
        mine = next((r for r in rows if r.slice == ours), None)
        got = (" (ours: " + ", ".join(_fmt(mine.ratios.get(k, "")) for k in RATIO_KEYS) + ")"
               if mine else "")
        lines.append(f"| {theirs} | {ours}{got} | " + " | ".join(f"{p[k]:.2f}" for k in RATIO_KEYS)
                     + " |")
    base = next((r for r in rows if r.slice == BASELINE), None)
    if base is not None and base.figures.get("single_cuts") == 0.0:
        lines += ["", f"single_cuts ratio: none, {BASELINE} has no single cut where two fit "
                  "(the counts are in the figures table)."]
    notes = [f"- {r.slice}: {n}" for r in rows for n in r.notes]
    if notes:
        lines += ["", "## Notes", ""] + notes
    md.write_text("\n".join(lines) + "\n")
