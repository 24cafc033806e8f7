"""``umpassadder views [--check]``: write (or check) the LEF and Verilog views.

Writes lib/umpa_hv/lef/umpa_hv.lef (the library LEF: technology section, every cell, every
slice; a slice's macro from its layout built under ``--build``, else the committed macro
is kept), lib/umpa_hv/verilog/umpa_hv.v (cells) and lib/umpa_hv/verilog/<slice>.v for
every named slice.  ``--check`` writes nothing: it regenerates every view and requires it
byte-equal to the committed file, checks the cell macros against the cells' GDS (pins =
port shapes, pins + OBS = li1/met1) and their antenna areas against Magic's extraction,
each built slice's macro against its GDS and its ports' antenna areas against its
flattened extraction, the Verilog models with Icarus Verilog against
SPEC.logic (cells) and integer addition (slices), the specify arcs against arcs(), and
that yosys reads the files.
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
from umpassadder.verify.slice_checks import search_dirs
from umpassadder.views import antenna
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


def slice_macros(slices: list[str], build: Path, work: Path) -> tuple[dict[str, str], list[str]]:
    """The slices' MACRO texts for the library LEF: regenerated from the layout for each
    slice of ``slices`` built under ``build``, the committed text for every other slice;
    and the slices of ``slices`` that are not built."""
    macros = lefv.committed_slice_macros()
    missing = []
    for name in slices:
        if built(build, name):
            macros[name] = lefv.slice_macro_text(name, build, work / "gds")
        else:
            missing.append(name)
    return macros, missing


def write_views(slices: list[str], build: Path, work: Path) -> list[str]:
    """Write the library LEF and the Verilog of the cells and of ``slices``."""
    macros, missing = slice_macros(slices, build, work)
    for name in missing:
        log.warning("%s is not built under %s: its LEF macro is the committed one", name, build)
    done = [str(lefv.write_text(lefv.LIBRARY_LEF, lefv.render_library_lef(macros))),
            str(vv.write_text(vv.CELL_V, vv.render_cell_verilog()))]
    for name in slices:
        done.append(str(vv.write_text(vv.VERILOG_DIR / f"{name}.v",
                                      vv.slice_module(Slice.from_name(name).netlist))))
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

    macros, missing = slice_macros(slices, build, work)
    for name in missing:
        res.append(CheckResult("regen", name, False,
                               f"{build / name} is not built: run `umpassadder build {name} "
                               f"--out {build}` first (the slice LEF comes from the layout)"))
    lib_lef = lefv.render_library_lef(macros)
    timed(lambda: lefv.require_equal(lib_lef, lefv.LIBRARY_LEF))
    tmp_lef = work / "umpa_hv.lef"
    tmp_lef.write_text(lib_lef)
    timed(lambda: lefc.check_lef(tmp_lef, lefc.cell_gds(work / "gds"), exact=True))
    timed(lambda: antenna.check_lef_antenna(tmp_lef, work / "antenna"))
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
        if name not in missing:
            timed(lambda: lefc.check_lef(tmp_lef, {name: lefc.slice_gds(name, build, work / "gds")},
                                         exact=False))
            timed(lambda: antenna.check_slice_antenna(tmp_lef, name, search_dirs(build / name),
                                                      work / "antenna"))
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
