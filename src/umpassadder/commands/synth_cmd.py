"""``umpassadder synth``: n-bit adders synthesised by yosys onto our own Liberty only
(ripple and yosys' prefix adders), registers on inputs and outputs, timed by OpenSTA.
Writes reports/synth.md (area, transistors, cell count, worst register-to-register
path per architecture; see ``views/synth.py``)."""
from __future__ import annotations

import argparse
import logging
import sys
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.errors import UserError
from umpassadder.views import synth

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("synth", help="synthesise registered n-bit adders onto our Liberty")
    p.add_argument("--bits", type=int, default=32, help="adder width (default 32)")
    p.add_argument("--arch", default="all", help=f"architecture: all or one of {', '.join(synth.ARCHS)}")
    p.add_argument("--corner", default="tt", help="Liberty corner (tt, ss)")
    p.add_argument("--work", type=Path, default=Path("build") / "synth", help="work folder")
    p.add_argument("--out", type=Path, default=Path("reports") / "synth.md")
    p.add_argument("--block", action="store_true",
                   help="also place and route each (OpenROAD) and check it (DRC, kit deck, LVS)")


def run(args: argparse.Namespace) -> int:
    if not 1 <= args.bits <= 128:
        raise UserError(f"--bits {args.bits}: choose 1..128")
    archs = synth.ARCHS if args.arch == "all" else (synth.check_arch(args.arch),)
    userfiles.writable_file(args.out, "--out")
    from umpassadder.views import liberty as lib
    lib.check_corner(args.corner)
    results, blocks = [], {}
    for i, arch in enumerate(archs, 1):
        log.info("[%d/%d] %d-bit %s: yosys, then OpenSTA", i, len(archs), args.bits, arch)
        r = synth.run_one(args.bits, arch, args.corner, args.work / arch)
        results.append(r)
        if args.block:
            from umpassadder.views.synth_block import run_synth_block
            log.info("[%d/%d] %d-bit %s: OpenROAD, Magic merge, DRC, kit deck, LVS", i,
                     len(archs), args.bits, arch)
            blocks[arch] = run_synth_block(r, args.work / arch / "block")
    text = synth.report_md(results, args.corner, blocks)
    tmp = args.out.with_suffix(".tmp")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text(text)
    tmp.replace(args.out)
    sys.stdout.write(text)
    bad = [a for a, b in blocks.items() if not b.ok]
    if bad:
        from umpassadder.errors import CheckFailed
        raise CheckFailed(f"synthesised block(s) not clean: {', '.join(bad)} (see {args.out})")
    return 0
