"""The 32-bit comparison (issue 14), the paper's Table 1 rebuilt in SKY130 thick oxide.

Rows: NMOS-CSA, CMOSTG-CSA, HYBRID-CSA (``macros.placed``: the 32-bit diagram mapped
onto our pass cells), mirror32 (32 mirror full adders in a ripple), CLA-1 and CLA-2
(``views.cla``: yosys onto our static cells; CLA-2 the fastest the search finds, CLA-1
the smallest whose OpenSTA delay meets HYBRID-CSA's worst delay measured in ngspice at
tt, as the paper's CMOS-CLA-1 "at the same delay as HYBRID-CSA").  Every design is placed
and routed by OpenROAD from the library tree at one core utilisation
(``views.synth_block``), checked (Magic DRC, kit deck, relaxed deck, LVS), extracted by
Magic with capacitance and simulated by ``sim.adder32`` (the same bench, the same
vectors from one seed, one ngspice session per design and corner).

Figures: transistors (the cells' devices), area (the placed core: rows x row length; the
cells' own area beside it), worst delay (the latest output crossing over every vector),
C0 -> C32 (the carry walk, the slower of rising and falling), energy per operation (the
mean over the random vectors of the energy from VPWR), ED = energy x worst delay; ratios
to CLA-1 beside the paper's ("A Pass-transistor Logic Design Method for Adders and Application Examples", sec. 7.2, Table 1: 0.35 um, 3.3 V; for comparison only,
never a pass mark).
"""
from __future__ import annotations

import csv
import hashlib
import json
import logging
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder import libpaths
from umpassadder.errors import CheckFailed, UserError
from umpassadder.sim import adder32 as sim32
from umpassadder.tech import corners as cn
from umpassadder.macros import placed as adder32
from umpassadder.views import lefdata, netlist_parts

log = logging.getLogger(__name__)

BITS = 32
LABEL = {"csa32_nmos": "NMOS-CSA", "csa32_tg": "CMOSTG-CSA", "csa32_hybrid": "HYBRID-CSA",
         "mirror32": "mirror32", "cla1": "CLA-1", "cla2": "CLA-2"}
ORDER = ("csa32_nmos", "csa32_tg", "csa32_hybrid", "mirror32", "cla1", "cla2")
BASE = "cla1"
# "A Pass-transistor Logic Design Method for Adders and Application Examples", sec. 7.2, Table 1 (absolute values; ratios to CMOS-CLA-1 follow from them)
PAPER: dict[str, dict[str, float]] = {
    "CLA-1": {"transistors": 2036, "area": 30041, "delay": 2.31, "energy": 90.7},
    "CLA-2": {"transistors": 2670, "area": 40260, "delay": 1.88, "energy": 106.1},
    "NMOS-CSA": {"transistors": 1710, "area": 24345, "delay": 2.93, "energy": 73.5},
    "CMOSTG-CSA": {"transistors": 2052, "area": 27622, "delay": 2.17, "energy": 67.8},
    "HYBRID-CSA": {"transistors": 1736, "area": 23260, "delay": 2.30, "energy": 62.9},
}
RATIOS = ("transistors", "area", "delay", "energy", "ed")


@dataclass
class Design:
    """One row's layout: what was placed, its checks and its extracted netlist."""

    name: str
    top: str
    transistors: int
    area_um2: float                 # placed core
    cell_area_um2: float
    cells: int
    checks: list[str] = field(default_factory=list)
    extracted: str = ""
    netlist_sha1: str = ""
    note: str = ""
    # what the build read from the library tree (``library_key``): the cells it placed
    # (empty: any cell, a synthesised baseline) and the digest of their views
    library_cells: list[str] = field(default_factory=list)
    library_sha1: str = ""

    def save(self, path: Path) -> None:
        tmp = path.with_suffix(".part")
        tmp.write_text(json.dumps(self.__dict__, indent=1) + "\n")
        tmp.replace(path)

    @classmethod
    def load(cls, path: Path) -> "Design":
        try:
            return cls(**json.loads(path.read_text()))
        except (OSError, ValueError, TypeError) as exc:
            raise UserError(f"{path}: not a 32-bit design summary ({exc})") from None


def _sha1(path: Path) -> str:
    return hashlib.sha1(path.read_bytes()).hexdigest()


def _liberty_cells(text: str) -> dict[str, str]:
    """Each ``cell (name)`` group of a Liberty (up to the next one), by name."""
    parts = re.split(r"^(?=  cell \()", text, flags=re.M)[1:]
    return {re.match(r"  cell \((\w+)\)", p).group(1): p for p in parts}  # type: ignore[union-attr]


def library_key(cells: list[str]) -> str:
    """Digest of what a 32-bit build reads from the library tree for ``cells`` (every
    library cell when empty: a synthesised baseline may choose any): the technology LEF,
    each cell's LEF macro, tt Liberty cell and layout (.mag).  A design built on other
    views is built again; its simulations are reused only if the extracted netlist comes
    out the same."""
    lef = libpaths.LIBRARY_LEF.read_text()
    macros = lefdata.macro_texts(lef)
    lib = _liberty_cells((libpaths.TREE_LIB / f"{libpaths.LIB_NAME}_tt_3v30.lib").read_text())
    names = sorted(cells) if cells else sorted(lib)
    h = hashlib.sha1(libpaths.TECH_LEF.read_bytes())
    for c in names:
        mag = libpaths.TREE_MAG / f"{c}.mag"
        for part in (macros.get(c, ""), lib.get(c, ""),
                     mag.read_text() if mag.exists() else ""):
            h.update(part.encode() + b"\0")
    return h.hexdigest()


def _reusable(d: Design) -> bool:
    """An earlier build whose library views and extracted netlist are unchanged."""
    ext = Path(d.extracted)
    return (bool(d.library_sha1) and d.library_sha1 == library_key(d.library_cells)
            and ext.exists() and _sha1(ext) == d.netlist_sha1)


def build_design(name: str, out: Path) -> Design:
    """A pass-transistor design or mirror32 built (or the summary of an earlier build in
    ``out`` whose extracted netlist is still there and unchanged)."""
    summary = out / name / "design.json"
    if summary.exists():
        d = Design.load(summary)
        if d.extracted and _reusable(d):
            log.info("%s: built earlier (%s)", name, summary)
            return d
        log.info("%s: the earlier build in %s is out of date: building again", name, summary)
    a = adder32.build(name, out / name)
    assert a.extracted is not None and a.block is not None
    d = Design(name, name, a.transistors, round(a.area_um2, 1), round(a.cell_area_um2, 1),
               sum(a.cells.values()), [r.line() for r in a.block.results],   # type: ignore[attr-defined]
               str(a.extracted), _sha1(a.extracted),
               library_cells=sorted(a.cells), library_sha1=library_key(sorted(a.cells)))
    d.save(summary)
    return d


def build_cla(kind: int, out: Path, target_ns: float | None) -> Design:
    """CLA-1 / CLA-2 built and extracted with capacitance (or reused, as ``build_design``)."""
    from umpassadder.views import cla
    key = f"cla{kind}"
    summary = out / key / "design.json"
    if summary.exists():
        d = Design.load(summary)
        same = kind == 2 or d.note.split(";")[0] == f"target {target_ns}"
        if same and _reusable(d):
            log.info("%s: built earlier (%s)", key, summary)
            return d
        log.info("%s: the earlier build in %s is out of date: building again", key, summary)
    b = cla.baseline(kind, BITS, target_ns, work=out / key, extraction="c")
    assert b.extracted is not None and b.block is not None
    sb = b.block
    core = sb.core_um                                   # type: ignore[attr-defined]
    d = Design(key, b.top, b.transistors, round(core[0] * core[1], 1), round(b.area_um2, 1),
               sum(b.chosen.cells.values()), [r.line() for r in sb.results],  # type: ignore[attr-defined]
               str(b.extracted), _sha1(b.extracted),
               f"target {target_ns}" if kind == 1 else "fastest",
               library_cells=[], library_sha1=library_key([]))
    d.note += f"; {b.chosen.recipe}, OpenSTA {b.chosen.worst_ns:.3f} ns"
    d.save(summary)
    return d


def _sim_job(job: tuple[str, str, str, str, str, float, int, int]) -> sim32.Result32:
    path, top, work, corner, key, vdd, n_random, seed = job
    return sim32.run(Path(path), top, BITS, Path(work), cn.process(corner), cn.vdd(corner),
                     n_random, seed)


def simulate(designs: list[Design], out: Path, corners: list[str], n_random: int,
             seed: int, jobs: int) -> dict[tuple[str, str], sim32.Result32]:
    """Every design at every corner (ids of ``tech/corners.py``, each at its own supply;
    cached in ``out``/<design>/sim_<corner>_<V>V_<n>_<seed>_b<bench>.json for the same
    netlist and bench revision)."""
    res: dict[tuple[str, str], sim32.Result32] = {}
    todo = []
    for d in designs:
        for c in corners:
            cache = (out / d.name /
                     f"sim_{cn.process(c)}_{cn.vdd(c):g}V_{n_random}_{seed}_b{sim32.BENCH}.json")
            if cache.exists():
                r = sim32.Result32.load(cache)
                if (cache.with_suffix(".sha1").exists()
                        and cache.with_suffix(".sha1").read_text() == d.netlist_sha1):
                    res[(d.name, c)] = r
                    continue
            todo.append((d, c, cache))
    log.info("32-bit simulations: %d to run (%d reused), %d at a time", len(todo),
             len(res), jobs)
    args = [(d.extracted, d.top, str(out / d.name / "sim" / c), c, d.name, cn.vdd(c), n_random,
             seed)
            for d, c, _cache in todo]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (d, c, cache), r in zip(todo, pool.map(_sim_job, args)):
            r.save(cache)
            cache.with_suffix(".sha1").write_text(d.netlist_sha1)
            res[(d.name, c)] = r
            log.info("%s", r.line())
    return res


def figures(d: Design, sims: dict[tuple[str, str], sim32.Result32], corners: list[str]
            ) -> dict[str, float]:
    f: dict[str, float] = {"transistors": d.transistors, "area": d.area_um2,
                           "cell_area": d.cell_area_um2, "cells": d.cells}
    for c in corners:
        r = sims[(d.name, c)]
        f[f"delay_{c}"] = r.worst_delay_ns
        f[f"carry_{c}"] = max(x for x in (r.c0_rise_ns, r.c0_fall_ns) if x is not None)
        f[f"energy_{c}"] = r.energy_pj
        f[f"ed_{c}"] = round(r.energy_pj * r.worst_delay_ns, 3)
        f[f"wrong_{c}"] = len(r.wrong)
    return f


def ratio_table(rows: dict[str, dict[str, float]], corner: str = "tt") -> dict[str, dict[str, float]]:
    base = rows[BASE]
    key = {"transistors": "transistors", "area": "area", "delay": f"delay_{corner}",
           "energy": f"energy_{corner}", "ed": f"ed_{corner}"}
    return {name: {k: round(f[key[k]] / base[key[k]], 2) for k in RATIOS} for name, f in rows.items()}


def paper_ratio(label: str, k: str) -> float | None:
    p, b = PAPER.get(label), PAPER["CLA-1"]
    if p is None:
        return None
    if k == "ed":
        return round(p["energy"] * p["delay"] / (b["energy"] * b["delay"]), 2)
    return round(p[k] / b[k], 2)


def parts_section(designs: dict[str, Design], rows: dict[str, dict[str, float]]) -> list[str]:
    """What each design is made of and its parasitic capacitance, read from its extracted
    netlist (``views.netlist_parts``): the measured side of the area and energy ratios."""
    got = {n: netlist_parts.parts(Path(d.extracted)) for n, d in designs.items()
           if d.extracted and Path(d.extracted).exists()}
    if not got:
        return []
    out = ["", "## What each design is made of (read from its extracted netlist)", "",
           "Cells by kind, the transistors Magic extracted in them and their own area; "
           "parasitic capacitance: every capacitor of the extracted hierarchy "
           "(`views/netlist_parts.py`).", "",
           "| design | part | cells | transistors | cell area um^2 | um^2 per transistor |",
           "|---|---|---|---|---|---|"]
    for name, p in got.items():
        for group, g in p.groups.items():
            per = g.um2_per_transistor
            out.append(f"| {LABEL[name]} | {group} | {g.cells} | {g.transistors} | "
                       f"{g.area_um2:.1f} | {'-' if per is None else f'{per:.2f}'} |")
    base = got.get(BASE)
    eb = rows.get(BASE, {}).get("energy_tt")
    out += ["", "| design | parasitic C pF | to CLA-1 | energy tt pJ/op | to CLA-1 |",
            "|---|---|---|---|---|"]
    for name, p in got.items():
        e = rows.get(name, {}).get("energy_tt")
        out.append(f"| {LABEL[name]} | {p.parasitic_pf:.2f} | "
                   f"{f'{p.parasitic_pf / base.parasitic_pf:.2f}' if base else '-'} | "
                   f"{'-' if e is None else f'{e:g}'} | "
                   f"{f'{e / eb:.2f}' if e is not None and eb else '-'} |")
    return out


def write(rows: dict[str, dict[str, float]], designs: dict[str, Design],
          sims: dict[tuple[str, str], sim32.Result32], corners: list[str],
          n_random: int, seed: int, md: Path, csv_path: Path) -> None:
    """reports/compare32.md and .csv."""
    ratios = ratio_table(rows)
    cols = ["transistors", "area", "cell_area", "cells"]
    for c in corners:
        cols += [f"delay_{c}", f"carry_{c}", f"energy_{c}", f"ed_{c}", f"wrong_{c}"]
    with csv_path.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["design", *cols])
        for name in rows:
            w.writerow([LABEL[name], *(rows[name][k] for k in cols)])
    some = next(iter(sims.values()))
    lines = [
        "# 32-bit adders: the paper's Table 1 in SKY130 thick oxide", "",
        f"Written by `umpassadder compare --bits 32` (src/umpassadder/views/compare32.py).  "
        f"Corners {', '.join(f'{c} ({cn.label(c)})' for c in corners)}; every design placed and routed by "
        "OpenROAD from lib/umpa_hv/ at one core utilisation, checked (Magic DRC, kit deck, "
        "relaxed deck, LVS), extracted by Magic with capacitance, and simulated in ngspice "
        f"in one session per design and corner: {sim32.DIRECTED} directed vectors (the carry "
        f"walks C0 -> C32 and B0 -> C32 both ways, alternating sums) and {n_random} random "
        f"vectors from seed {seed}, period {some.period_ns:g} ns or the next of "
        f"{', '.join(f'{p:g}' for p in sim32.PERIODS)} ns where an output had not settled; "
        f"{sim32.SLEW_NS} ns input transition, {sim32.LOAD_PF * 1000:g} fF on every output; "
        "every sum and C32 checked at the end of every period.", "",
        f"Random vectors per design and corner: **{n_random}** (seed {seed}; the issue asks "
        f"for at least {sim32.RANDOM_VECTORS}).", "",
        "Area: the placed core (rows x row length); cell area: the cells' own.  Delay: the "
        "latest output crossing of VDD/2 after an input edge, over every vector.  Carry: "
        "C0 -> C32, the slower of rising and falling.  Energy: per random vector, from VPWR.  "
        "ED = energy x delay.", "",
        "## Figures", "",
        "| design | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]
    for name in rows:
        lines.append(f"| {LABEL[name]} | " + " | ".join(f"{rows[name][k]:g}" for k in cols) + " |")
    lines += ["", f"## Ratios to CLA-1 at tt (the paper's beside, in brackets)", "",
              "| design | " + " | ".join(RATIOS) + " |", "|---|" + "---|" * len(RATIOS)]
    for name in rows:
        cells = []
        for k in RATIOS:
            p = paper_ratio(LABEL[name], k)
            cells.append(f"{ratios[name][k]:g}" + (f" ({p:g})" if p is not None else ""))
        lines.append(f"| {LABEL[name]} | " + " | ".join(cells) + " |")
    lines += parts_section(designs, rows)
    lines += ["", "## The paper's Table 1 (0.35 um, 3.3 V; for comparison only)", "",
              "| design | transistors | area um^2 | delay ns | energy pJ |", "|---|---|---|---|---|"]
    for label, p in PAPER.items():
        lines.append(f"| {label} | {p['transistors']:g} | {p['area']:g} | {p['delay']:g} | "
                     f"{p['energy']:g} |")
    lines += ["", "## Designs", ""]
    for name, d in designs.items():
        lines.append(f"- **{LABEL[name]}** (`{d.top}`): {d.cells} cells, {d.transistors} "
                     f"transistors{'; ' + d.note if d.note else ''}.  Checks: "
                     + "; ".join(ln.split(None, 2)[0] + " " + ln.split(None, 2)[1]
                                 for ln in d.checks) + ".")
    lines += ["", "## Simulations", ""]
    for (name, c), r in sims.items():
        lines.append(f"- {LABEL[name]} {c}: {r.vectors} vectors, period {r.period_ns:g} ns, "
                     f"{len(r.wrong)} wrong; worst {r.worst_delay_ns:.3f} ns ({r.worst_vector}); "
                     f"C0 -> C32 {r.c0_rise_ns} / {r.c0_fall_ns} ns, B0 -> C32 {r.b0_rise_ns} / "
                     f"{r.b0_fall_ns} ns (rise / fall); {r.energy_pj:.3f} pJ/op; "
                     f"{r.cpu_s:.0f} s of ngspice CPU")
    tmp = md.with_suffix(".part")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(md)


def run(out: Path, reports: Path, corners: list[str],
        n_random: int = sim32.RANDOM_VECTORS, seed: int = sim32.SEED, jobs: int = 4
        ) -> dict[str, dict[str, float]]:
    """Build, baseline, simulate and write the comparison; a wrong output is a
    CheckFailed (after the report is written)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    designs: dict[str, Design] = {}
    for name in adder32.DESIGNS:
        designs[name] = build_design(name, out)
    designs["cla2"] = build_cla(2, out, None)
    for c in corners:
        cn.check(c)
    sims = simulate(list(designs.values()), out, corners, n_random, seed, jobs)
    target = sims[("csa32_hybrid", "tt" if "tt" in corners else corners[0])].worst_delay_ns
    designs["cla1"] = build_cla(1, out, round(target, 3))
    sims.update(simulate([designs["cla1"]], out, corners, n_random, seed, jobs))
    rows = {name: figures(designs[name], sims, corners) for name in ORDER if name in designs}
    reports.mkdir(parents=True, exist_ok=True)
    write(rows, designs, sims, corners, n_random, seed, reports / "compare32.md",
          reports / "compare32.csv")
    bad = [r for r in sims.values() if not r.ok]
    if bad:
        raise CheckFailed(f"{bad[0].top} {bad[0].corner}: "
                          f"{(bad[0].wrong or bad[0].unsettled or ['no carry walk measured'])[0]}")
    return rows
