"""``umpassadder block``: the OpenROAD block of our cells, merged and checked.

Reads the library tree lib/umpa_hv/ alone (its LEF, tt Liberty, Verilog, CDL and the
layouts of mag/, the csa4_hybrid and mirror4 slices included), writes the block's
netlist, runs OpenROAD (floorplan, taps, placement, PDN, routing), merges the DEF with
Magic and runs Magic DRC, netgen LVS, the kit KLayout deck and the relaxed deck.  Prints
size, cell count, the check results and run times; writes ``<report-dir>/block.md`` and
``block.png``.  Exit 1 if any check fails.
"""
from __future__ import annotations

import argparse
import logging
import time
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.errors import CheckFailed, UserError
from umpassadder.views import block as blk
from umpassadder.views import blockflow
from umpassadder.views import blockreport

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("block", help="OpenROAD block of our cells + two slices, merged and checked")
    p.add_argument("--out", type=Path, default=Path("build") / "block", help="work folder (default build/block)")
    p.add_argument("--report-dir", type=Path, default=Path("reports"), help="where block.md/png go (default reports)")
    p.add_argument("--density", type=float, default=0.6, help="global placement target density (0.3..0.95)")
    p.add_argument("--no-picture", action="store_true", help="do not render block.png")


def run(args: argparse.Namespace) -> int:
    if not 0.3 <= args.density <= 0.95:
        raise UserError(f"--density {args.density} outside 0.3..0.95")
    userfiles.writable_folder(args.out, "--out")
    userfiles.writable_folder(args.report_dir, "--report-dir")
    t0 = time.perf_counter()
    r = blockflow.run_block(args.out, density=args.density)
    png = None
    if not args.no_picture and r.gds is not None:
        png = blockreport.picture(r.gds, args.report_dir / "block.png")
    args.report_dir.mkdir(parents=True, exist_ok=True)
    report = args.report_dir / "block.md"
    tmp = report.with_name(".block.md.tmp")
    tmp.write_text(blockreport.report_md(r, png))
    tmp.replace(report)
    fp = r.floorplan
    assert fp
    die = fp.die
    logic = sum(n for c, n in r.counts.items() if c not in ("umpa_tap", "umpa_end"))
    print(f"{blk.TOP}: die {die[2] / 1000:.2f} x {die[3] / 1000:.2f} um, "
          f"{sum(r.counts.values())} instances ({logic} logic incl. 2 macros, "
          f"{r.counts.get('umpa_tap', 0)} taps, {r.counts.get('umpa_end', 0)} ends/fillers)")
    for res in r.results:
        print(f"{res.line()} ({res.seconds:.1f} s)")
    print("run time: " + ", ".join(f"{k} {v:.1f} s" for k, v in r.seconds.items())
          + f"; the whole command {time.perf_counter() - t0:.1f} s")
    print(f"report: {report}")
    bad = [x for x in r.results if not x.ok]
    if bad:
        raise CheckFailed(f"{len(bad)} block checks failed, first: {bad[0].check} {bad[0].item}: {bad[0].detail}")
    return 0
