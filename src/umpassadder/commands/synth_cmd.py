"""``umpassadder synth``: n-bit adders synthesised by yosys onto our own Liberty only.

Without ``--cla``: ripple and yosys' prefix adders with registers on inputs and outputs,
timed by OpenSTA (``--block``: also placed, routed and checked); writes reports/synth.md
(area, transistors, cell count, logic depth, worst register-to-register path per
architecture, the x2 drives; see ``views/synth.py``).

With ``--cla 1|2``: the combinational CMOS baseline of issue 14 (``views/cla.py``):
CLA-2 the fastest of the search, CLA-1 the smallest that meets ``--target-ns``; placed and
routed as a standalone block, checked, extracted into a port-ordered SPICE subcircuit;
writes reports/cla<k>_<bits>.md.
"""
from __future__ import annotations

import argparse
import logging
import sys
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.errors import CheckFailed, UserError
from umpassadder.views import synth

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("synth", help="synthesise n-bit adders onto our Liberty")
    p.add_argument("--bits", type=int, default=32, help="adder width (default 32)")
    p.add_argument("--arch", default="all", help=f"architecture: all or one of {', '.join(synth.ARCHS)}")
    p.add_argument("--abc", default=synth.DEFAULT_RECIPE,
                   help=f"abc recipe of the registered adders: {', '.join(synth.ABC_RECIPES)}")
    p.add_argument("--corner", default="tt", help="Liberty corner (tt, ss)")
    p.add_argument("--work", type=Path, default=None,
                   help="work folder (default build/synth, build/cla<k>_<bits> with --cla)")
    p.add_argument("--out", type=Path, default=None,
                   help="report (default reports/synth.md, reports/cla<k>_<bits>.md with --cla)")
    p.add_argument("--block", action="store_true",
                   help="also place and route each (OpenROAD) and check it (DRC, kit deck, LVS)")
    p.add_argument("--cla", type=int, default=None,
                   help="the combinational CMOS baseline: 2 = fastest, 1 = smallest at --target-ns")
    p.add_argument("--target-ns", type=float, default=None, help="CLA-1's delay target (ns)")
    p.add_argument("--jobs", type=int, default=3, help="CLA search runs at a time (default 3)")
    p.add_argument("--extract", default="rc", help="CLA extraction: rc (default) or c")
    p.add_argument("--no-layout", action="store_true", help="CLA: the search only")
    p.add_argument("--vectors", action="store_true",
                   help="CLA: also run the extracted netlist in ngspice on a few vectors")


def _write(out: Path, text: str) -> None:
    tmp = out.with_suffix(".tmp")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text(text)
    tmp.replace(out)
    sys.stdout.write(text)


def run_cla(args: argparse.Namespace) -> int:
    from umpassadder.views import cla, clareport
    cla.check_request(args.cla, args.bits, args.target_ns, args.extract)
    if not 1 <= args.jobs <= 16:
        raise UserError(f"--jobs {args.jobs}: choose 1..16")
    out = args.out or Path("reports") / f"cla{args.cla}_{args.bits}.md"
    userfiles.writable_file(out, "--out")
    work = args.work or Path("build") / f"cla{args.cla}_{args.bits}"
    b = cla.baseline(args.cla, args.bits, args.target_ns, work, args.corner, args.jobs,
                     not args.no_layout, args.extract, args.vectors)
    _write(out, clareport.report_md(b, args.corner))
    if b.extracted is not None:
        log.info("extracted netlist: %s (subcircuit %s, ports %s)", b.extracted, b.top,
                 " ".join(b.ports))
    vc = b.vector_check
    if vc is not None and not vc.ok:
        raise CheckFailed(f"CLA-{args.cla} extracted netlist: {len(vc.wrong)} wrong outputs "
                          f"in ngspice ({'; '.join(vc.wrong[:2])})")
    return 0


def run(args: argparse.Namespace) -> int:
    if not 1 <= args.bits <= 128:
        raise UserError(f"--bits {args.bits}: choose 1..128")
    from umpassadder.views import liberty as lib
    lib.check_corner(args.corner)
    if args.cla is not None or args.target_ns is not None:
        if args.cla is None:
            raise UserError("--target-ns belongs to --cla 1")
        return run_cla(args)
    archs = synth.ARCHS if args.arch == "all" else (synth.check_arch(args.arch),)
    synth.check_recipe(args.abc)
    out = args.out or Path("reports") / "synth.md"
    work = args.work or Path("build") / "synth"
    userfiles.writable_file(out, "--out")
    results, blocks = [], {}
    for i, arch in enumerate(archs, 1):
        log.info("[%d/%d] %d-bit %s: yosys, then OpenSTA", i, len(archs), args.bits, arch)
        r = synth.run_one(args.bits, arch, args.corner, work / arch, args.abc)
        results.append(r)
        if args.block:
            from umpassadder.views.synth_block import run_synth_block
            log.info("[%d/%d] %d-bit %s: OpenROAD, Magic merge, DRC, kit deck, LVS", i,
                     len(archs), args.bits, arch)
            blocks[arch] = run_synth_block(r, work / arch / "block")
    # yosys' default abc script beside them: what the recipe changes
    area = [synth.run_one(args.bits, a, args.corner, work / f"{a}_area", "area")
            for a in archs] if args.abc != "area" else []
    from umpassadder.views import liberty as lib
    from umpassadder.views import synth_drive, synthreport
    drives = [synth_drive.study(r.netlist, r.netlist.name.split(".")[0], lib.lib_path(args.corner),
                                r.netlist.parent / "drive", synth.CLOCK) for r in results]
    rip = next((r for r in results if r.arch == "ripple"), None)
    kept = [synth.architecture_kept(r, rip) for r in results if rip and r is not rip]
    _write(out, synthreport.report_md(results, args.corner, blocks, area, drives, kept))
    bad = [a for a, b in blocks.items() if not b.ok]
    if bad:
        raise CheckFailed(f"synthesised block(s) not clean: {', '.join(bad)} (see {out})")
    lost = [k.item for k in kept if not k.ok]
    if lost:
        raise CheckFailed(f"prefix architecture(s) not kept by abc recipe {args.abc}: "
                          f"{', '.join(lost)} (see {out})")
    return 0
