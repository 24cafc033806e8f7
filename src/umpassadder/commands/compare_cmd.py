"""``umpassadder compare [slices...]``: one table of all slices against mirror4.

Uses ``sim`` results found in ``--out`` (simulating what is missing: the cache lives only
in that folder, so a fresh ``--out`` recomputes everything), counts single cuts on each
slice's GDS and writes ``--reports``/compare.md and compare.csv.

``umpassadder compare --bits 32 [--random N] [--seed S]``: the 32-bit comparison
(``views.compare32``): builds the 32-bit pass-transistor adders, mirror32, CLA-1 and
CLA-2, simulates each after extraction and writes ``--reports``/compare32.md and .csv
(work in ``--out``, default build/adder32; designs and simulations found there for the
same netlist are reused).

``umpassadder compare --bits 8 [--styles nmos,tg,hybrid] [--random N] [--seed S]``: the
8-bit comparison (``views.macroreport``): each conditional-sum macro csa8_<style> against
its own flat netlist placed and routed by OpenROAD, both checked, extracted with R and C
and simulated on the same vectors (default corners tt,ss, ``macroreport.RANDOM`` random
vectors); writes ``--reports``/macro.md and .csv (work in ``--out``, default build/macro8;
nothing is reused from an earlier run).
"""
from __future__ import annotations

import argparse
import logging
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.commands.sim_cmd import (check_build, check_vdd, layout_folder, parse_corners,
                                          report_suffix, simulate, slice_names)
from umpassadder.errors import CheckFailed, UserError
from umpassadder.sim import compare, sliceconfig, slicereport
from umpassadder.tech import corners as cn

log = logging.getLogger(__name__)

CORNERS32 = "tt,ss,tt_5v00"        # the 32-bit table's corners (issue 14)
CORNERS8 = "tt,ss"                 # the 8-bit table's corners


def add_parser(sub: argparse._SubParsersAction) -> None:
    from umpassadder.slices.slice import SLICE_NAMES
    from umpassadder.views.macroreport import RANDOM as RANDOM8
    p = sub.add_parser("compare", help="comparison table of slices (ratios to mirror4)")
    p.add_argument("slices", nargs="*", help=f"slices (default: all: {', '.join(SLICE_NAMES)})")
    p.add_argument("--corners", default=None,
                   help="comma-separated corners (default tt,ss; with --bits 32 full ids too, "
                        f"default {CORNERS32}: one table at tt and ss 3.3 V and tt 5.0 V)")
    p.add_argument("--vdd", type=float, default=sliceconfig.VDD_DEFAULT,
                   help="supply class (V): 3.3, or 5 (tt 5.0 V, ss 4.5 V)")
    p.add_argument("--out", type=Path, default=Path("build/sim"),
                   help="work folder; sim results found here are reused")
    p.add_argument("--build", type=Path, help="folder of built slices (<slice>/<slice>.mag)")
    p.add_argument("--reports", type=Path, default=Path("reports"),
                   help="compare.md / compare.csv go here; per-slice sim reports to <reports>/sim")
    p.add_argument("--jobs", type=int, default=1, help="sim runs in parallel processes")
    p.add_argument("--no-rc-check", action="store_true")
    p.add_argument("--bits", type=int, default=4,
                   help="4: the slices; 8: the conditional-sum macros against OpenROAD; "
                        "32: the 32-bit adders")
    p.add_argument("--random", type=int, default=None,
                   help="--bits 8 / 32: random vectors per design and corner (default "
                        f"{RANDOM8} / 2000)")
    p.add_argument("--seed", type=int, default=None,
                   help="--bits 8 / 32: seed of the random vectors")
    p.add_argument("--styles", default=None,
                   help="--bits 8: comma-separated styles (default all: nmos,tg,hybrid)")


def run32(args: argparse.Namespace, corners: list[str], vdd: float) -> int:
    from umpassadder.sim import adder32 as sim32
    from umpassadder.views import compare32
    if args.slices:
        raise UserError("--bits 32 compares the 32-bit designs; name no slices")
    n_random = sim32.RANDOM_VECTORS if args.random is None else args.random
    if n_random < 1:
        raise UserError("--random must be at least 1")
    seed = sim32.SEED if args.seed is None else args.seed
    out = Path("build/adder32") if args.out == Path("build/sim") else args.out
    userfiles.writable_folder(out, "--out")
    userfiles.writable_folder(args.reports, "--reports")
    compare32.run(out, args.reports, corners, n_random, seed, args.jobs)
    print((args.reports / "compare32.md").read_text())
    return 0


def run8(args: argparse.Namespace, corners: list[str]) -> int:
    from umpassadder.sim import adder32 as sim32
    from umpassadder.views import macroreport
    if args.slices:
        raise UserError("--bits 8 compares the conditional-sum macros; name no slices "
                        "(--styles chooses them)")
    styles = macroreport.check_styles(args.styles)
    for c in corners:
        if cn.process(c) not in sim32.CORNERS:
            raise UserError(f"--bits 8: corner {c!r} is not one of {', '.join(sim32.CORNERS)}")
    n_random = macroreport.RANDOM if args.random is None else args.random
    if n_random < 1:
        raise UserError("--random must be at least 1")
    seed = sim32.SEED if args.seed is None else args.seed
    out = Path("build/macro8") if args.out == Path("build/sim") else args.out
    userfiles.writable_folder(out, "--out")
    userfiles.writable_folder(args.reports, "--reports")
    macroreport.run(out, args.reports, styles, corners, n_random, seed, args.jobs)
    print((args.reports / "macro.md").read_text())
    return 0


def run(args: argparse.Namespace) -> int:
    vdd = check_vdd(args.vdd)
    if args.jobs < 1:
        raise UserError("--jobs must be at least 1")
    if args.bits not in (4, 8, 32):
        raise UserError(f"--bits {args.bits}: choose 4 (the slices), 8 (the macros) or 32")
    if args.bits != 8 and getattr(args, "styles", None) is not None:
        raise UserError("--styles belongs to --bits 8")
    if args.bits == 8:
        return run8(args, cn.parse(args.corners or CORNERS8, vdd))
    if args.bits == 32:
        return run32(args, cn.parse(args.corners or CORNERS32, vdd), vdd)
    corners = parse_corners(args.corners or "tt,ss")
    if args.random is not None or args.seed is not None:
        raise UserError("--random / --seed belong to --bits 32 or --bits 8")
    names: list[str] = []
    for a in args.slices or ["all"]:
        names += [n for n in slice_names(a) if n not in names]
    check_build(args.build, names)
    userfiles.writable_folder(args.out, "--out")
    userfiles.writable_folder(args.reports, "--reports")
    sims = simulate(names, corners, vdd, args.out, args.build, not args.no_rc_check,
                    args.jobs, use_cache=True)
    with userfiles.staged(args.reports / "sim") as stage:
        for name, rs in sims.items():
            slicereport.write_slice_report(rs, stage, report_suffix(vdd))
    cuts = {}
    for name in names:
        folder = layout_folder(name, args.out, args.build, reuse=True)
        cuts[name] = compare.cut_counts(name, folder, args.out / name / "cuts")
    rows = compare.build_rows(sims, cuts, corners)
    sources = compare.__doc__.split("Sources of every figure:")[1].strip()
    cond = (f"Measured by `umpassadder compare`, corners "
            f"{', '.join(f'{c} at {cn.at(c, vdd):g} V' for c in corners)}; "
            "delay/energy from `umpassadder sim` (all 512 vectors on the extracted layout; "
            "method, conditions and the netlist used (C or RC) in reports/sim/<slice>.md).\n\n"
            "Sources:\n\n" + sources)
    sfx = report_suffix(vdd)
    md, csv_path = args.reports / f"compare{sfx}.md", args.reports / f"compare{sfx}.csv"
    with userfiles.staged(args.reports) as stage:
        compare.write_table(rows, corners, stage / md.name, stage / csv_path.name, cond)
    print(md.read_text())
    bad = [r for r in rows if r.notes]
    if bad:
        raise CheckFailed(f"{bad[0].slice}: {bad[0].notes[0]}")
    return 0
