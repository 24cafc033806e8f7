"""``umpassadder views [--check]``: write (or check) the LEF and Verilog views.

Writes lib/umpa_hv/lef/umpa_hv.lef (cells), lib/umpa_hv/verilog/umpa_hv.v (cells),
lib/umpa_hv/verilog/<slice>.v for every named slice, and lib/umpa_hv/lef/<slice>.lef for every slice
built under ``--build`` (``umpassadder build all`` output).  ``--check`` writes nothing:
it regenerates every view and requires it byte-equal to the committed file, checks the
cell LEF against the cells' GDS (pins = port shapes, pins + OBS = li1/met1), each built
slice's LEF against its GDS, the Verilog models with Icarus Verilog against SPEC.logic
(cells) and integer addition (slices), the specify arcs against arcs(), and that yosys
reads the files.
"""
from __future__ import annotations

import argparse
import logging
import tempfile
import time
from pathlib import Path

from umpassadder.commands import userfiles
from umpassadder.errors import CheckFailed, UserError
from umpassadder.slices.slice import SLICE_NAMES, Slice
from umpassadder.verify.result import CheckResult
from umpassadder.views import lef as lefv
from umpassadder.views import lefcheck as lefc
from umpassadder.views import verilog as vv

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("views", help="write or check the LEF and Verilog views")
    p.add_argument("--check", action="store_true", help="regenerate and compare; write nothing")
    p.add_argument("--build", type=Path, default=Path("build"),
                   help="folder of built slices (`umpassadder build all --out DIR`), default build")
    p.add_argument("--slices", default="all", help=f"comma list of slices or 'all' ({', '.join(SLICE_NAMES)})")
    p.add_argument("--work", type=Path, help="keep the check's work files here")


def slice_list(arg: str) -> list[str]:
    if arg == "all":
        return list(SLICE_NAMES)
    names = [s.strip() for s in arg.split(",") if s.strip()]
    bad = [n for n in names if n not in SLICE_NAMES]
    if bad or not names:
        raise UserError(f"unknown slice {', '.join(bad) or arg!r} (known: {', '.join(SLICE_NAMES)})")
    return names


def built(build: Path, name: str) -> bool:
    return (build / name / f"{name}.mag").exists()


def write_views(slices: list[str], build: Path, work: Path) -> list[str]:
    done = [str(lefv.write_text(lefv.CELL_LEF, lefv.render_cell_lef())),
            str(vv.write_text(vv.CELL_V, vv.render_cell_verilog()))]
    for name in slices:
        done.append(str(vv.write_text(vv.VERILOG_DIR / f"{name}.v",
                                      vv.slice_module(Slice.from_name(name).netlist))))
        if built(build, name):
            done.append(str(lefv.write_slice_lef(name, build, lefv.LEF_DIR, work)))
        else:
            log.warning("%s is not built under %s: its LEF was not written", name, build)
    return done


def check_views(slices: list[str], build: Path, work: Path) -> list[CheckResult]:
    """Every check of the module docstring; one CheckResult each."""
    res: list[CheckResult] = []

    def timed(fn):  # type: ignore[no-untyped-def]
        t0 = time.perf_counter()
        out = fn()
        for r in out if isinstance(out, list) else [out]:
            r.seconds = r.seconds or (time.perf_counter() - t0)
            res.append(r)

    cell_lef = lefv.render_cell_lef()
    timed(lambda: lefv.require_equal(cell_lef, lefv.CELL_LEF))
    tmp_lef = work / "umpa_hv.lef"
    tmp_lef.write_text(cell_lef)
    timed(lambda: lefc.check_lef(tmp_lef, lefc.cell_gds(work / "gds"), exact=True))
    cell_v = vv.render_cell_verilog()
    timed(lambda: lefv.require_equal(cell_v, vv.CELL_V))
    tmp_v = work / "umpa_hv.v"
    tmp_v.write_text(cell_v)
    timed(lambda: vv.check_cells(tmp_v, work / "iverilog"))
    timed(lambda: vv.check_specify(cell_v))
    slice_files = []
    for name in slices:
        text = vv.slice_module(Slice.from_name(name).netlist)
        timed(lambda: lefv.require_equal(text, vv.VERILOG_DIR / f"{name}.v"))
        sv = work / f"{name}.v"
        sv.write_text(text)
        slice_files.append(sv)
        timed(lambda: vv.check_slice(name, sv, tmp_v, work / "iverilog"))
        committed = lefv.LEF_DIR / f"{name}.lef"
        if not built(build, name):
            res.append(CheckResult("regen", committed.name, False,
                                   f"{build / name} is not built: run `umpassadder build {name} "
                                   f"--out {build}` first (the slice LEF comes from the layout)"))
            continue
        gds, mag = lefc.slice_gds(name, build, work / "gds")
        new = lefv.render_slice_lef(lefv.slice_macro(name, mag, gds))
        timed(lambda: lefv.require_equal(new, committed))
        lf = work / f"{name}.lef"
        lf.write_text(new)
        timed(lambda: lefc.check_lef(lf, {name: (gds, mag)}, exact=False))
    timed(lambda: vv.yosys_reads([tmp_v, *slice_files], work / "yosys"))
    return res


def run(args: argparse.Namespace) -> int:
    slices = slice_list(args.slices)
    # a --build folder that exists is the user's: every built slice in it must read well
    userfiles.writable_folder(args.build, "--build")
    if args.build.is_dir():
        for name in slices:
            if built(args.build, name):
                userfiles.built_slice(args.build, name, flat_ok=False)
    if args.work is not None:
        userfiles.writable_folder(args.work, "--work")
    t0 = time.perf_counter()
    with tempfile.TemporaryDirectory(prefix="umpa_views_") as tmp:
        work = args.work or Path(tmp)
        work.mkdir(parents=True, exist_ok=True)
        if not args.check:
            for path in write_views(slices, args.build, work):
                print(f"wrote {path}")
            print(f"views written in {time.perf_counter() - t0:.1f} s")
            return 0
        results = check_views(slices, args.build, work)
    for r in results:
        print(f"{r.line()} ({r.seconds:.1f} s)")
    bad = [r for r in results if not r.ok]
    print(f"{len(results) - len(bad)} passed, {len(bad)} failed ({time.perf_counter() - t0:.1f} s)")
    if bad:
        raise CheckFailed(f"{len(bad)} view checks failed, first: {bad[0].item}: {bad[0].detail}")
    return 0
