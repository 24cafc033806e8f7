"""``umpassadder run``: the main job on its embedded default.

Builds the seven 4-bit slices (map, z3 proof, CP-SAT place and route, Magic layout) and
writes the mapper's choices per slice (reports/choices/<slice>.md), extracts and
simulates every slice on all 512 vectors at tt and ss (``sim``), writes the comparison
table (``compare``: reports/compare.md / .csv), runs the paper's series
bench (reports/bench/), writes the density report (reports/density.md), synthesises the
32-bit adders onto the static cells and places and routes them (reports/synth.md), and
simulates every slice again at the 5 V corners (reports/compare_5v.md, reports/sim/*_5v.*),
builds, checks and simulates the 32-bit adders at tt and ss 3.3 V and tt 5.0 V with
``--random32`` random vectors each (reports/compare32.md), compares each 8-bit
conditional-sum macro with its own netlist placed by OpenROAD at tt and ss
(``compare --bits 8``: reports/macro.md / .csv), and
puts the measured tables into README.md between its ``results`` markers.  Each measured
figure with a target goes into reports/unmet.md while it misses it.  Everything goes to ``--out`` (not committed) and ``--reports``;
no simulation is reused from an earlier run (``--out``/sim is cleared first).
"""
from __future__ import annotations

import argparse
import logging
import os
import shutil
import time
from pathlib import Path

from umpassadder.commands import build_cmd, compare_cmd, userfiles
from umpassadder.commands.sim_cmd import check_vdd, parse_corners, report_suffix, simulate
from umpassadder.tech import corners as cn
from umpassadder.errors import UserError
from umpassadder.sim import bench, sliceconfig
from umpassadder.slices.slice import SLICE_NAMES

log = logging.getLogger(__name__)

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
RANDOM32 = 100          # random vectors per 32-bit design and corner in `make run`
STEPS = 8


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("run", help="main job: build, extract, simulate and compare the 4-bit slices")
    p.add_argument("--out", type=Path, default=Path("build"), help="work folder")
    p.add_argument("--reports", type=Path, default=Path("reports"))
    p.add_argument("--corners", default="tt,ss")
    p.add_argument("--vdd", type=float, default=sliceconfig.VDD_DEFAULT)
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                   help="simulations in parallel (default: all cores)")
    p.add_argument("--random32", type=int, default=RANDOM32,
                   help=f"random vectors per 32-bit design and corner (default {RANDOM32}; the "
                        "issue's 2000 take hours: `make run32`)")
    p.add_argument("--readme", type=Path, default=Path("README.md"),
                   help="README whose results block is rewritten ('' to leave it alone)")


def _build_all(out: Path) -> list[str]:
    """Build every slice with the build command's defaults; one table line each."""
    ns = argparse.Namespace(slice="all", style=None, contacts=2, solver="cpsat",
                            time_limit=3.0, workers=8, seed=1, placement=None, out=out)
    rows = ["| slice | size um | area um^2 | transistors | CP-SAT status | doubled cuts | "
            "solve s |", "|---|---|---|---|---|---|---|"]
    for i, name in enumerate(SLICE_NAMES, 1):
        log.info("run: building %s (%d of %d)", name, i, len(SLICE_NAMES))
        s = build_cmd.build_one(name, ns)
        pl = s.placement
        assert pl is not None
        rows.append(f"| {name} | {s.width_um:.2f} x {s.height_um:.2f} | "
                    f"{s.width_um * s.height_um:.1f} | {s.transistor_count()} | {pl.status} | "
                    f"{pl.stats.get('doubles', 0):g} of {pl.stats.get('contacts', 0):g} | "
                    f"{pl.seconds:.1f} |")
    return rows


def _section(md: Path, start: str) -> list[str]:
    """The lines of a generated Markdown report from the heading ``start`` to the next
    heading of the same level."""
    lines = md.read_text().splitlines()
    i = lines.index(start)
    level = start.split()[0]
    j = next((k for k in range(i + 1, len(lines)) if lines[k].split(" ")[0] == level), len(lines))
    return lines[i + 1:j]


def write_readme(readme: Path, reports: Path, build_rows: list[str], speed: str,
                 secs: float) -> None:
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise UserError(f"{readme} has no {BEGIN} ... {END} block")
    cmp_md = reports / "compare.md"
    bench_md = reports / "bench" / "series.md"
    body = [BEGIN, "",
            f"Written by `make run` (`umpassadder run`, {secs / 60:.0f} min on {os.cpu_count()} "
            "cores); every figure below comes from that run.", "",
            "### Build (CP-SAT, fixed seed and workers)", "", *build_rows, "",
            "### Simulation speed", "", speed, "",
            "### Slices: all 512 vectors on the extracted layout (reports/compare.md)", ""]
    body += [ln for ln in _section(cmp_md, "## Figures") if ln.strip()] + [""]
    body += ["Ratios to mirror4:", ""]
    body += [ln for ln in _section(cmp_md, "## Ratios to mirror4 (delay/energy/ED at tt unless named)")
             if ln.strip()] + [""]
    body += ["### The paper's pass-node chains (reports/bench/series.md)", "",
             "![Fig. 6(a)](reports/bench/series_fig6a.png) ![Fig. 6(b)](reports/bench/series_fig6b.png)", ""]
    body += [ln for ln in bench_md.read_text().splitlines() if ln.startswith(("### ", "- "))]
    dens = reports / "density.md"
    if dens.exists():
        body += ["", "### Density targets (reports/density.md)", ""]
        body += [ln for ln in _section(dens, "## Targets (issue 10)") if ln.strip()]
        body += ["", "### Static cells against hvl (reports/density.md)", ""]
        body += [ln for ln in _section(dens, "## Static cells against hvl (issue 13)")
                 if ln.startswith("|")]
    syn = reports / "synth.md"
    if syn.exists():
        body += ["", "### 32-bit adders synthesised onto the static cells (reports/synth.md)", ""]
        body += [ln for ln in _section(syn, "# Synthesised adders on our own cells")
                 if ln.startswith("|") or ln.startswith("Same cells")]
    c5 = reports / "compare_5v.md"
    if c5.exists():
        body += ["", "### Slices at the 5 V corners, tt 5.0 V and ss 4.5 V (reports/compare_5v.md)",
                 ""]
        body += [ln for ln in _section(c5, "## Figures") if ln.strip()]
    c32 = reports / "compare32.md"
    if c32.exists():
        body += ["", "### 32-bit adders, the paper's Table 1 (reports/compare32.md)", ""]
        body += [ln for ln in _section(c32, "## Figures") if ln.strip()]
        ratios = next((ln for ln in c32.read_text().splitlines()
                       if ln.startswith("## Ratios to CLA-1")), None)
        if ratios:
            body += ["", ratios[3:] + ":", ""]
            body += [ln for ln in _section(c32, ratios) if ln.strip()]
    m8 = reports / "macro.md"
    if m8.exists():
        body += ["", "### 8-bit: the conditional-sum macros against OpenROAD (reports/macro.md)",
                 ""]
        body += [ln for ln in m8.read_text().splitlines() if ln.startswith("Run: ")]
        body += ["", "Ratios macro / OpenROAD:", ""]
        body += [ln for ln in _section(m8, "## Ratios macro / OpenROAD") if ln.strip()]
    body += ["", END]
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    tmp = readme.with_suffix(".tmp")
    tmp.write_text(head + "\n".join(body) + tail)
    tmp.rename(readme)


def run(args: argparse.Namespace) -> int:
    corners = parse_corners(args.corners)
    vdd = check_vdd(args.vdd)
    if args.jobs < 1:
        raise UserError("--jobs must be at least 1")
    if args.random32 < 1:
        raise UserError("--random32 must be at least 1")
    readme = args.readme if str(args.readme) not in ("", ".") else None
    if readme is not None:
        # checked now, not after the 16-minute run that rewrites it
        text = userfiles.read_text(readme, "--readme")
        if BEGIN not in text or END not in text or text.index(BEGIN) > text.index(END):
            raise UserError(f"--readme {readme} has no {BEGIN} ... {END} block")
    userfiles.writable_folder(args.out, "--out")
    userfiles.writable_folder(args.reports, "--reports")
    t0 = time.monotonic()
    builds = args.out / "slices"
    if (args.out / "sim").exists():
        # the figures of this run must come from this run: no simulation is reused
        log.info("run: removing the earlier simulations in %s", args.out / "sim")
        shutil.rmtree(args.out / "sim")
    log.info("run: step 1 of %d: build the %d slices into %s", STEPS, len(SLICE_NAMES), builds)
    rows = _build_all(builds)
    from umpassadder.views import choices
    choices.write(args.reports / "choices")
    log.info("run: step 2 of %d: csa4_hybrid at %s alone (the speed benchmark), then every "
             "slice and corner (%d in parallel) and the comparison", STEPS, corners[0], args.jobs)
    alone = simulate(["csa4_hybrid"], corners[:1], vdd, args.out / "sim", builds, True, 1,
                     use_cache=True)["csa4_hybrid"][0]
    speed = (f"`umpassadder sim csa4_hybrid --corners {corners[0]}` alone: "
             f"{alone.figures.get('wall_s')} s wall (extraction, RC check and all 512 vectors; "
             f"ngspice {alone.figures.get('netlist', '?')} netlist), "
             f"{'PASS' if alone.ok else 'FAIL'}.")
    compare_cmd.run(argparse.Namespace(slices=[], corners=",".join(corners), vdd=vdd,
                                       out=args.out / "sim", build=builds, reports=args.reports,
                                       jobs=args.jobs, no_rc_check=False, bits=4,
                                       random=None, seed=None))
    log.info("run: step 3 of %d: the series bench", STEPS)
    bench.run_bench(cn.ids(corners, vdd), args.out / "bench", args.reports / "bench",
                    report_suffix(vdd))
    # the slice simulation's row of reports/unmet.md is bench/sim_speed.py's (the figure
    # is measured alone on a quiet machine); this run's time goes into the README only
    log.info("run: step 4 of %d: the density report", STEPS)
    from umpassadder.views import density
    density.write(builds, args.reports / "density.md")
    log.info("run: step 5 of %d: 32-bit adders synthesised, placed, routed and checked", STEPS)
    from umpassadder.commands import synth_cmd
    synth_cmd.run(argparse.Namespace(bits=32, arch="all", corner="tt", work=args.out / "synth",
                                     out=args.reports / "synth.md", block=True,
                                     abc=synth_cmd.synth.DEFAULT_RECIPE, cla=None,
                                     target_ns=None))
    if cn.supply_class(vdd) == cn.DEFAULT_SUPPLY:
        log.info("run: step 6 of %d: every slice at the 5 V corners (tt 5.0 V, ss 4.5 V)", STEPS)
        compare_cmd.run(argparse.Namespace(slices=[], corners=",".join(corners), vdd=5.0,
                                           out=args.out / "sim", build=builds,
                                           reports=args.reports, jobs=args.jobs,
                                           no_rc_check=False, bits=4, random=None, seed=None))
    log.info("run: step 7 of %d: the 32-bit adders placed, routed, checked, extracted and "
             "simulated (%d random vectors per design and corner)", STEPS, args.random32)
    compare_cmd.run(argparse.Namespace(slices=[], corners=None, vdd=cn.DEFAULT_SUPPLY,
                                       out=args.out / "adder32", build=None,
                                       reports=args.reports, jobs=args.jobs, no_rc_check=False,
                                       bits=32, random=args.random32, seed=None))
    log.info("run: step 8 of %d: the 8-bit conditional-sum macros against their netlists "
             "placed by OpenROAD (reports/macro.md)", STEPS)
    compare_cmd.run(argparse.Namespace(slices=[], corners=",".join(corners),
                                       vdd=cn.DEFAULT_SUPPLY, out=args.out / "macro8",
                                       build=None, reports=args.reports, jobs=args.jobs,
                                       no_rc_check=False, bits=8, random=None, seed=None,
                                       styles=None))
    secs = time.monotonic() - t0
    if readme is not None:
        write_readme(readme, args.reports, rows, speed, secs)
        log.info("run: results written into %s", readme)
    log.info("run: done in %.0f s", secs)
    return 0
