"""The 8-bit comparison (reports/macro.md): each conditional-sum macro against its own
netlist placed by OpenROAD.

For each style (nmos, tg, hybrid) two layouts of one netlist:

* the macro ``csa8_<style>`` (``macros.macro.Macro``: the design, the z3 proof of its
  flat transistors, the slices' CP-SAT placements abutted into one rectangle), written
  into ``<out>/csa8_<style>/`` and checked as a slice is (``verify.slice_checks``: Magic
  DRC, LVS against its CDL, the kit deck, our relaxed deck, the single-cut count);
* ``csa8_<style>_placed``: the macro's flat netlist (``Macro.flat``: the same cells, so
  the same transistors) written as structural Verilog and placed and routed by OpenROAD
  exactly as the 32-bit designs are (``macros.placed.place``: the core sized from the
  cells' area at ``views.synth_block.UTILISATION``, aspect ``ASPECT``; checked: routing,
  taps, merged placement, Magic DRC, LVS, kit deck, relaxed deck).

Both are extracted by Magic the same way: the layout flattened first, then resistance
and capacitance (``sim.macroext.extract_flat``, i.e. ``verify.magic_flow.extract``
with ``flatten``, whose docstring gives why: the hierarchy written flat instead left 288
of csa8_nmos' 314 transistors without source / drain area), each netlist checked there
for floating bodies and lost junction areas, and simulated on the same
bench (``sim.adder32.run``: the same directed vectors and random ones from one seed, one
ngspice session per design and corner).  Parasitic capacitance (``capacitance``): every
capacitor of the extracted RC netlist with a terminal on a signal net, summed; the
capacitors between supply nodes (rails, straps, wells, substrate: they never switch) are
left out of it, and the sum of every capacitor is stated beside it in the report's
layout notes.  ED = energy per operation x worst delay.  Ratios are macro / OpenROAD.

Nothing is reused from an earlier run: every run builds, checks, extracts and simulates
again (the macro comes from the generator's code, which no digest of its inputs
covers), so every figure comes from the run the report's stamp names.  Each
simulation's result goes to ``<out>/<design>/sim_<corner>.json`` (any earlier one is
removed first) and the report is made from those files: a missing or unreadable one
stops it (CheckFailed).
"""
from __future__ import annotations

import csv
import dataclasses
import json
import logging
import math
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from umpassadder.errors import CheckFailed, UserError
from umpassadder.sim import adder32 as sim32
from umpassadder.slices.mapping import STYLES
from umpassadder.tech import corners as cn

log = logging.getLogger(__name__)

BITS = 8
RANDOM = 200                 # random vectors per design and corner (default)
KINDS = ("macro", "openroad")
LAYOUT = {"macro": "macro", "openroad": "OpenROAD"}
# row figure -> (column heading, format); ratios are taken of RATIOS
COLUMNS = {"transistors": ("transistors", "{:.0f}"), "area": ("area um^2", "{:.1f}"),
           "cell_area": ("cell area um^2", "{:.1f}"), "delay": ("worst delay ns", "{:.3f}"),
           "carry": (f"C0->C{BITS} ns", "{:.3f}"), "energy": ("energy pJ/op", "{:.3f}"),
           "ed": ("ED pJ*ns", "{:.3f}"), "parasitic": ("parasitic C pF", "{:.3f}"),
           "wrong": ("wrong vectors", "{:.0f}")}
RATIOS = {"transistors": "transistors", "area": "area", "delay": "worst delay",
          "carry": f"C0->C{BITS}", "energy": "energy", "ed": "ED", "parasitic": "parasitic C"}
_REPO = Path(__file__).resolve().parents[3]
SUPPLY_NODES = {"VPWR", "VGND", "VPB", "VNB", "VSUBS", "0"}
_SUFFIX = re.compile(r"\.[nt]\d+$")


def design_name(style: str, kind: str) -> str:
    return f"csa{BITS}_{style}" + ("_placed" if kind == "openroad" else "")


def check_styles(text: str | None) -> list[str]:
    """``--styles`` (comma-separated; None: all three), in the given order."""
    if text is None:
        return list(STYLES)
    out: list[str] = []
    for s in (p.strip() for p in text.split(",")):
        if not s:
            continue
        if s not in STYLES:
            raise UserError(f"unknown style {s!r} (choose {', '.join(STYLES)})")
        if s not in out:
            out.append(s)
    if not out:
        raise UserError("--styles is empty")
    return out


# ---------------------------------------------------------------------------- the run stamp
@dataclass
class Stamp:
    """The run that made a report: its command, commit and date (never typed in)."""

    command: str
    commit: str
    date: str

    def line(self) -> str:
        return f"`{self.command}`, commit {self.commit}, {self.date}"


def _git(*args: str) -> str | None:
    try:
        r = subprocess.run(["git", *args], cwd=_REPO, capture_output=True, text=True,
                           timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return r.stdout.strip() if r.returncode == 0 else None


def run_stamp() -> Stamp:
    """This process's command line, ``git rev-parse HEAD`` of the source tree (marked when
    src/ differs from it) and the date (UTC)."""
    prog = Path(sys.argv[0]).name if sys.argv and sys.argv[0] else "python"
    command = " ".join([prog, *(shlex.quote(a) for a in sys.argv[1:])])
    head = _git("rev-parse", "HEAD")
    if head is None:
        commit = "unknown (not a git checkout)"
    else:
        dirty = _git("status", "--porcelain", "--untracked-files=no", "--", "src")
        commit = head + (" with uncommitted changes in src/" if dirty else "")
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return Stamp(command, commit, date)


# ---------------------------------------------------------------------------- layouts
@dataclass
class Side:
    """One layout of one style: what was built, its checks and its extraction."""

    design: str
    kind: str                       # macro | openroad
    style: str
    transistors: int
    area_um2: float                 # macro: its outline; OpenROAD: the placed core
    cell_area_um2: float            # the cells' own (the same netlist on both sides)
    width_um: float
    height_um: float
    cells: int
    parasitic_pf: float             # capacitors touching a signal net (``capacitance``)
    extracted: str
    checks: list[str] = field(default_factory=list)
    note: str = ""
    seconds: dict[str, float] = field(default_factory=dict)
    total_pf: float = 0.0           # every capacitor, supply to supply too


def _supply(node: str) -> bool:
    return re.split(r"[./]", _SUFFIX.sub("", node))[-1] in SUPPLY_NODES


def capacitance(netlist: Path) -> tuple[float, float]:
    """(pF on signal nets, pF of every capacitor) of a flat extracted netlist (its
    transistors in one subcircuit, with the port wrapper): a capacitor counts for the
    first figure when either terminal is not a supply node (``SUPPLY_NODES``, with
    extresist's ``.n<k>`` / ``.t<k>`` suffixes and any instance path)."""
    from umpassadder.sim.compaction import spice_value
    text = Path(netlist).read_text()
    subckts = sum(1 for ln in text.splitlines() if ln.lower().startswith(".subckt "))
    if subckts != 2:
        raise CheckFailed(f"{netlist}: {subckts} subcircuits, not a flat extraction with its "
                          "wrapper")
    signal = total = 0.0
    for ln in text.splitlines():
        tok = ln.split()
        if len(tok) < 4 or tok[0][0] not in "Cc":
            continue
        v = spice_value(tok[3])
        if v is None:
            raise CheckFailed(f"{netlist}: capacitor value {tok[3]!r} not understood")
        total += v
        if not (_supply(tok[1]) and _supply(tok[2])):
            signal += v
    return signal * 1e12, total * 1e12


def _clean(name: str, results: list) -> list[str]:       # type: ignore[type-arg]
    bad = [r for r in results if not r.ok]
    if not results or bad:
        raise CheckFailed(f"{name}: " + ("no check ran" if not results else
                                         "; ".join(r.line() for r in bad)))
    return [r.line() for r in results]


def build_style(style: str, out: Path) -> tuple[Side, Side]:
    """The macro and its OpenROAD placement of one style: built, checked, extracted (the
    layout flattened, R and C) and their parasitic capacitance counted."""
    from umpassadder.macros import placed
    from umpassadder.macros.macro import Macro
    from umpassadder.sim.macroext import extract_flat
    from umpassadder.verify.slice_checks import all_checks, search_dirs
    from umpassadder.views import synth_block
    name = design_name(style, "macro")
    t0 = time.perf_counter()
    log.info("%s: design and z3 proof of the flat transistors", name)
    m = Macro.from_name(name)
    log.info("%s: placing the slices (CP-SAT) and writing the macro", name)
    m.place()
    folder = m.write(out / name).parent
    t1 = time.perf_counter()
    log.info("%s: checks (Magic DRC, LVS, kit deck, relaxed deck, single cuts)", name)
    checks = _clean(name, all_checks(name, folder, folder / f"{name}.cdl",
                                     out / "checks" / name))
    t2 = time.perf_counter()
    log.info("%s: Magic extraction (layout flattened, R and C)", name)
    ext = extract_flat(name, search_dirs(folder), out / "extract" / name, "rc", BITS)
    info = m.summary()
    cells = placed.cell_counts(m.flat)
    sig, tot = capacitance(ext)
    macro = Side(name, "macro", style, info["transistors"], info["area_um2"],
                 round(placed.cell_area_um2(cells), 1), info["width_um"], info["height_um"],
                 sum(cells.values()), round(sig, 4), str(ext),
                 checks, f"block {info['block']} ({info['block_cols']} columns), column slices "
                 f"{', '.join(info['columns'])} ({info['column_cols']} columns)",
                 {"build": round(t1 - t0, 1), "checks": round(t2 - t1, 1),
                  "extract": round(time.perf_counter() - t2, 1)}, round(tot, 4))
    pname = design_name(style, "openroad")
    log.info("%s: the same flat netlist placed and routed by OpenROAD", pname)
    p = placed.place(dataclasses.replace(m.flat, name=pname), out / pname, extraction="rc",
                     flat=True)
    assert p.extracted is not None and p.block is not None
    sig, tot = capacitance(p.extracted)
    other = Side(pname, "openroad", style, p.transistors, round(p.area_um2, 1),
                 round(p.cell_area_um2, 1), p.core_um[0], p.core_um[1], sum(p.cells.values()),
                 round(sig, 4), str(p.extracted),
                 _clean(pname, p.block.results),                      # type: ignore[attr-defined]
                 f"core at utilisation {synth_block.UTILISATION:g}, aspect "
                 f"{synth_block.ASPECT:g}",
                 {k: round(v, 1) for k, v in p.seconds.items()}, round(tot, 4))
    if other.transistors != macro.transistors:
        raise CheckFailed(f"{pname}: {other.transistors} transistors, the macro has "
                          f"{macro.transistors}: not the same netlist")
    return macro, other


# ---------------------------------------------------------------------------- simulations
def sim_path(out: Path, design: str, corner: str) -> Path:
    return out / design / f"sim_{corner}.json"


def _sim_job(job: tuple[str, str, str, str, int, int, str]) -> str:
    path, top, work, corner, n_random, seed, dest = job
    r = sim32.run(Path(path), top, BITS, Path(work), cn.process(corner), cn.vdd(corner),
                  n_random, seed)
    r.save(Path(dest))
    return r.line()


def simulate(sides: list[Side], out: Path, corners: list[str], n_random: int, seed: int,
             jobs: int) -> None:
    """Every design at every corner (``jobs`` ngspice sessions at a time); each result
    written to ``sim_path``."""
    todo = []
    for s in sides:
        for c in corners:
            dest = sim_path(out, s.design, c)
            dest.parent.mkdir(parents=True, exist_ok=True)
            dest.unlink(missing_ok=True)
            todo.append((s.extracted, s.design, str(out / s.design / "sim" / c), c, n_random,
                         seed, str(dest)))
    log.info("macro8: %d simulations (%d random vectors each, seed %d), %d at a time",
             len(todo), n_random, seed, jobs)
    failed: list[str] = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(_sim_job, j): j for j in todo}
        for k, f in enumerate(as_completed(futures), 1):
            job = futures[f]
            try:
                log.info("macro8: simulation %d of %d: %s", k, len(todo), f.result())
            except (CheckFailed, UserError, OSError) as exc:
                failed.append(f"{job[1]} {job[3]}: {exc}")
                log.error("macro8: simulation %d of %d failed: %s", k, len(todo), failed[-1])
    if failed:
        raise CheckFailed(f"{len(failed)} simulation(s) failed, first {failed[0]}")


def load_result(path: Path, design: str, corner: str, n_random: int, seed: int
                ) -> sim32.Result32:
    """A simulation result written by ``simulate``; missing, unreadable or not this
    design, corner and vector set: CheckFailed."""
    if not path.is_file():
        raise CheckFailed(f"{path}: no simulation result for {design} at {corner}")
    try:
        r = sim32.Result32(**json.loads(path.read_text()))
    except (OSError, ValueError, TypeError) as exc:
        raise CheckFailed(f"{path}: not a simulation result ({exc})") from None
    nums = (r.worst_delay_ns, r.energy_pj, r.vdd, r.period_ns)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in nums) \
            or not isinstance(r.wrong, list) or not isinstance(r.unsettled, list):
        raise CheckFailed(f"{path}: garbled simulation result (figures not numbers)")
    want = (design, cn.process(corner), n_random, seed)
    if (r.top, r.corner, r.n_random, r.seed) != want or abs(r.vdd - cn.vdd(corner)) > 1e-9:
        raise CheckFailed(f"{path}: the result of {r.top} {r.corner} {r.vdd:g} V, {r.n_random} "
                          f"random from seed {r.seed}, not of {design} {corner}, {n_random} "
                          f"from seed {seed}")
    if r.vectors != sim32.DIRECTED + n_random or r.worst_delay_ns <= 0 or r.energy_pj <= 0:
        raise CheckFailed(f"{path}: garbled simulation result ({r.vectors} vectors, worst "
                          f"delay {r.worst_delay_ns}, energy {r.energy_pj})")
    return r


def read_sims(out: Path, sides: list[Side], corners: list[str], n_random: int, seed: int
              ) -> dict[tuple[str, str], sim32.Result32]:
    return {(s.design, c): load_result(sim_path(out, s.design, c), s.design, c, n_random, seed)
            for s in sides for c in corners}


# ---------------------------------------------------------------------------- figures
def figures(side: Side, r: sim32.Result32) -> dict[str, float | None]:
    walks = [x for x in (r.c0_rise_ns, r.c0_fall_ns) if x is not None]
    return {"transistors": side.transistors, "area": side.area_um2,
            "cell_area": side.cell_area_um2, "delay": r.worst_delay_ns,
            "carry": max(walks) if len(walks) == 2 else None, "energy": r.energy_pj,
            "ed": r.energy_pj * r.worst_delay_ns, "parasitic": side.parasitic_pf,
            "wrong": len(r.wrong)}


def ratios(macro: dict[str, float | None], other: dict[str, float | None]
           ) -> dict[str, float | None]:
    """macro / OpenROAD for each of RATIOS (None where either is missing or the
    OpenROAD figure is zero)."""
    out: dict[str, float | None] = {}
    for k in RATIOS:
        a, b = macro.get(k), other.get(k)
        out[k] = None if a is None or b is None or b == 0 else a / b
    return out


def _fmt(v: float | None, spec: str) -> str:
    return "-" if v is None else spec.format(v)


def write(sides: dict[tuple[str, str], Side], sims: dict[tuple[str, str], sim32.Result32],
          styles: list[str], corners: list[str], n_random: int, seed: int, md: Path,
          csv_path: Path) -> dict[tuple[str, str, str], dict[str, float | None]]:
    """reports/macro.md and .csv, stamped with this run; returns the rows by (style,
    corner, kind)."""
    stamp = run_stamp()
    rows = {(s, c, k): figures(sides[(s, k)], sims[(design_name(s, k), c)])
            for s in styles for c in corners for k in KINDS}
    some = next(iter(sims.values()))
    heads = [COLUMNS[k][0] for k in COLUMNS]
    lines = [
        f"# {BITS}-bit adders: the conditional-sum macro against OpenROAD", "",
        f"Run: {stamp.line()}.  Every figure below comes from this run (nothing reused).", "",
        f"Written by `umpassadder compare --bits {BITS}` (views/macroreport.py).  For each "
        f"style two layouts of one netlist: the macro `csa{BITS}_<style>` (the slices' CP-SAT "
        "placements abutted, checked by Magic DRC, LVS against its CDL, the kit deck and our "
        f"relaxed deck) and `csa{BITS}_<style>_placed`, the macro's flat netlist (the same "
        "cells and transistors) placed and routed by OpenROAD from lib/umpa_hv/ exactly as "
        "the 32-bit designs are (core from the cells' area at one utilisation; checked: "
        "routing, taps, Magic DRC, LVS, kit deck, relaxed deck).  Both extracted by Magic "
        "the same way, the layout flattened first, then R and C (every netlist checked: no "
        "floating transistor body, source / drain areas kept), and simulated in ngspice on "
        f"the same bench, one session per design and corner: {sim32.DIRECTED} directed "
        f"vectors (the carry walks C0 -> C{BITS} and B0 -> C{BITS} both ways, alternating "
        f"sums) and {n_random} random "
        f"vectors from seed {seed}, period {some.period_ns:g} ns or the next of "
        f"{', '.join(f'{p:g}' for p in sim32.PERIODS)} ns where an output had not settled; "
        f"{sim32.SLEW_NS} ns input transition, {sim32.LOAD_PF * 1000:g} fF on every output; "
        f"corners {', '.join(f'{c} ({cn.label(c)})' for c in corners)}.", "",
        "Area: the macro's outline; OpenROAD's placed core (rows x row length); cell area: "
        f"the cells' own.  Worst delay: the latest output crossing of VDD/2 after an input "
        f"edge, over every vector.  C0->C{BITS}: the carry walk, the slower of rising and "
        "falling.  Energy: per random vector, from VPWR.  ED = energy x worst delay.  "
        "Parasitic C: every capacitor of the extracted RC netlist with a terminal on a "
        "signal net, summed (the capacitors between supply nodes -- rails, straps, wells, "
        "substrate -- never switch and are left out; every capacitor is in the layout notes; "
        "the transistors' junctions are in their models, not here).  Wrong vectors: outputs "
        "wrong at the end of a period.  Ratios: macro / OpenROAD.", "",
        "## Figures", "",
        "| style | corner | layout | design | " + " | ".join(heads) + " |",
        "|---|---|---|---|" + "---|" * len(heads)]
    for (s, c, k), f in rows.items():
        lines.append(f"| {s} | {c} | {LAYOUT[k]} | {design_name(s, k)} | "
                     + " | ".join(_fmt(f[key], COLUMNS[key][1]) for key in COLUMNS) + " |")
    lines += ["", "## Ratios macro / OpenROAD", "",
              "| style | corner | " + " | ".join(RATIOS.values()) + " |",
              "|---|---|" + "---|" * len(RATIOS)]
    for s in styles:
        for c in corners:
            q = ratios(rows[(s, c, "macro")], rows[(s, c, "openroad")])
            lines.append(f"| {s} | {c} | " + " | ".join(_fmt(q[k], "{:.3f}") for k in RATIOS)
                         + " |")
    lines += ["", "## Layouts", ""]
    for (s, k), d in sides.items():
        lines.append(f"- **{d.design}** ({LAYOUT[k]}): {d.width_um:.2f} x {d.height_um:.2f} um, "
                     f"{d.cells} cells, {d.transistors} transistors; {d.note}; "
                     f"parasitic C {d.parasitic_pf:.3f} pF on signal nets, {d.total_pf:.3f} pF "
                     "with the supply-to-supply capacitors; "
                     + ", ".join(f"{step} {v:.0f} s" for step, v in d.seconds.items())
                     + ".  Checks: " + "; ".join(" ".join(ln.split()[:2]) for ln in d.checks)
                     + ".")
    lines += ["", "## Simulations", ""]
    for (name, c), r in sims.items():
        lines.append(f"- {name} {c}: {r.vectors} vectors, period {r.period_ns:g} ns, "
                     f"{len(r.wrong)} wrong; worst {r.worst_delay_ns:.3f} ns ({r.worst_vector}); "
                     f"C0 -> C{BITS} {r.c0_rise_ns} / {r.c0_fall_ns} ns, B0 -> C{BITS} "
                     f"{r.b0_rise_ns} / {r.b0_fall_ns} ns (rise / fall); {r.energy_pj:.3f} "
                     f"pJ/op; {r.cpu_s:.0f} s of ngspice CPU")
    md.parent.mkdir(parents=True, exist_ok=True)
    tmp = md.with_suffix(".part")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(md)
    tmp = csv_path.with_suffix(".part")
    with tmp.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["style", "corner", "layout", "design", *COLUMNS,
                    "run_command", "run_commit", "run_date"])
        for (s, c, k), f in rows.items():
            w.writerow([s, c, LAYOUT[k], design_name(s, k),
                        *(_fmt(f[key], COLUMNS[key][1]) for key in COLUMNS),
                        stamp.command, stamp.commit, stamp.date])
    tmp.replace(csv_path)
    return rows


def run(out: Path, reports: Path, styles: list[str], corners: list[str],
        n_random: int = RANDOM, seed: int = sim32.SEED, jobs: int = 1
        ) -> dict[tuple[str, str, str], dict[str, float | None]]:
    """Build both layouts of every style, simulate them and write reports/macro.md and
    .csv; a wrong output is a CheckFailed (after the report is written)."""
    for c in corners:
        if cn.process(c) not in sim32.CORNERS:
            raise UserError(f"corner {c!r}: the {BITS}-bit bench runs {', '.join(sim32.CORNERS)}")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    sides: dict[tuple[str, str], Side] = {}
    for k, style in enumerate(styles, 1):
        log.info("macro8: style %s (%d of %d): the macro, then its OpenROAD placement", style,
                 k, len(styles))
        sides[(style, "macro")], sides[(style, "openroad")] = build_style(style, out)
    simulate(list(sides.values()), out, corners, n_random, seed, jobs)
    sims = read_sims(out, list(sides.values()), corners, n_random, seed)
    rows = write(sides, sims, styles, corners, n_random, seed, reports / "macro.md",
                 reports / "macro.csv")
    bad = [r for r in sims.values() if not r.ok]
    if bad:
        raise CheckFailed(f"{bad[0].top} {bad[0].corner}: "
                          f"{(bad[0].wrong or bad[0].unsettled or ['no carry walk measured'])[0]}")
    return rows
