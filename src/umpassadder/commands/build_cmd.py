"""``umpassadder build <slice>``: prove, place and route, and write a slice's layout.

Writes into ``--out``/<slice>/: <slice>.mag (hierarchical, using the leaf cells),
<slice>.cdl (schematic from the mapped netlist), <slice>.placement.json (reloadable),
<slice>.choices.txt (per-node style and why) and paths.tcl (Magic addpath lines).
Everything is built in a scratch folder first and moved in place at the end, so a
failed build leaves nothing behind that looks finished.

``umpassadder build csa<N> --style nmos|tg|hybrid`` (N a multiple of 4 from 8 to 32):
the conditional-sum macro of carry-select block slices and carry-column slices tiled by
abutment (``macros.macro``), into ``--out``/csa<N>_<style>/.

``umpassadder build mirror<N>`` (N a multiple of 4 from 12 to 32): N/4 mirror4 slices
stacked by abutment (``macros.mirror``), into ``--out``/mirror<N>/.

``umpassadder build csa32 --style nmos|tg|hybrid --openroad`` / ``build mirror32
--openroad``: the 32-bit adders placed by OpenROAD (``macros.placed``): mapped and proved, written as
structural Verilog, placed and routed by OpenROAD, checked (Magic DRC, kit deck, relaxed
deck, LVS) and extracted with capacitance, into ``--out``/<design>/ (the check lines
printed; a failed check exits 1).
"""
from __future__ import annotations

import argparse
import logging
import shutil
import tempfile
import time
from pathlib import Path

from umpassadder.cells import library
from umpassadder.commands import userfiles
from umpassadder.errors import UserError
from umpassadder.slices.mapping import STYLES
from umpassadder.slices.slice import SLICE_NAMES, SOLVERS, Slice

log = logging.getLogger(__name__)


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("build", help="map, prove, place, route and draw a slice")
    p.add_argument("slice", help=f"slice name ({', '.join(SLICE_NAMES)}), or ripple4/csa4 with --style, or 'all'")
    p.add_argument("--style", choices=None, help=f"pass style for ripple<N>/csa<N>: {', '.join(STYLES)}")
    p.add_argument("--contacts", type=int, default=2, help="1: single cuts; 2: redundant cuts where they fit (default)")
    p.add_argument("--solver", default="cpsat", help=f"{' or '.join(SOLVERS)}")
    p.add_argument("--time-limit", type=float, default=3.0, help="CP-SAT deterministic seconds per solve")
    p.add_argument("--workers", type=int, default=8, help="CP-SAT workers (fixed for reproducibility)")
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--placement", type=Path, help="reuse a saved placement JSON instead of solving")
    p.add_argument("--out", type=Path, default=Path("build"))
    p.add_argument("--openroad", action="store_true",
                   help="csa32: the netlist placed and routed by OpenROAD instead of the macro")


def slice_names(arg: str, style: str | None) -> list[str]:
    if arg == "all":
        if style:
            raise UserError("--style does not go with 'all'")
        return list(SLICE_NAMES)
    if style:
        if style not in STYLES:
            raise UserError(f"unknown style {style!r} (choose {', '.join(STYLES)})")
        if arg.startswith("mirror") or "_" in arg:
            raise UserError(f"--style applies to ripple<N> or csa<N>, not {arg!r}")
        return [f"{arg}_{style}"]
    return [arg]


def build_one(name: str, args: argparse.Namespace) -> Slice:
    t0 = time.perf_counter()
    # a saved placement is read and checked before anything is mapped or drawn
    if args.placement:
        doc = userfiles.check_placement(args.placement, name)
        with userfiles.held_logs():     # the proof's log lines wait for the check
            s = Slice.from_name(name)
            userfiles.check_placement_fits(
                args.placement, doc, s.netlist.rows,
                {i.name: i.row for i in s.netlist.instances}, set(s.netlist.nets()))
    else:
        s = Slice.from_name(name)
    for c in s.choices:
        log.debug("n%d %s -> %s: %s", c.node, c.var, c.style, c.reason)
    if args.placement:
        s.load_placement(args.placement)
    else:
        s.place(solver=args.solver, time_limit=args.time_limit, workers=args.workers,
                seed=args.seed, contacts=args.contacts)
    final = args.out / name
    args.out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f".{name}_", dir=args.out) as tmp:
        work = Path(tmp)
        s.write_mag(work)
        (work / f"{name}.choices.txt").write_text(_choices(s))
        cells = sorted({i.cell for i in s.netlist.instances} | {"umpa_tap", "umpa_end"})
        (work / "paths.tcl").write_text("".join(f"addpath {library.spec(c).folder}\n" for c in cells))
        if final.exists():
            shutil.rmtree(final)
        work.rename(final)
        Path(tmp).mkdir()          # so the context manager finds its folder to remove
    pl = s.placement
    assert pl
    print(f"{name}: {s.width_um:.2f} x {s.height_um:.2f} um = {s.width_um * s.height_um:.1f} um^2, "
          f"{s.transistor_count()} transistors, {pl.solver} {pl.status}, "
          f"cuts {pl.stats.get('doubles', 0)} double / {pl.stats.get('single', 0)} single, "
          f"solve {pl.seconds:.1f} s, total {time.perf_counter() - t0:.1f} s -> {final}")
    if s.choices and args.slice != "all":
        print(_choices(s), end="")
    return s


def _choices(s: Slice) -> str:
    if not s.choices:
        return f"{s.name}: static CMOS mirror adders, no pass nodes\n"
    lines = [f"{s.name}: style and cell per BDD node (rules: mapping.py docstring; loads from "
             "the characterised Liberty's pin capacitances)"]
    lines.append(f"{'node':<6}{'var':<7}{'row':>4}  {'style':<6}{'series':>7}{'load fF':>9}  "
                 f"{'cell':<6} reason; cell choice")
    for c in s.choices:
        lines.append(f"n{c.node:<5}{c.var:<7}{c.row:>4}  {c.style:<6}{c.series:>7}{c.load_ff:>9.1f}  "
                     f"{c.cell:<6} {c.reason}; {c.cell_reason}")
    return "\n".join(lines) + "\n"


def build32(name: str, args: argparse.Namespace) -> int:
    from umpassadder.macros import placed as adder32
    userfiles.writable_folder(args.out, "--out")
    if args.placement is not None:
        raise UserError(f"{name} is placed by OpenROAD: --placement applies to the slices")
    args.out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{name}_", dir=args.out) as tmp:
        a = adder32.build(name, Path(tmp) / name)
        dst = args.out / name
        if dst.exists():
            shutil.rmtree(dst)
        shutil.move(str(Path(tmp) / name), dst)
    for r in a.block.results:                            # type: ignore[attr-defined]
        print(r.line())
    print(f"{name}: {sum(a.cells.values())} cells, {a.transistors} transistors, core "
          f"{a.core_um[0]:.1f} x {a.core_um[1]:.1f} um = {a.area_um2:.0f} um^2 -> {dst}")
    return 0


def build_macro(name: str, args: argparse.Namespace) -> int:
    """``build csa<N> --style S`` / ``build csa<N>_<S>``: the conditional-sum macro
    (``macros.macro``): designed and proved, its slices placed by CP-SAT, the top cell
    and CDL written into ``--out``/<name>/ (complete, or nothing)."""
    from umpassadder.macros import mirror
    from umpassadder.macros.macro import Macro, parse_name
    from umpassadder.macros.mirror import MirrorStack, is_stack_name
    (mirror.parse_name if is_stack_name(name) else parse_name)(name)
    if args.placement is not None:
        raise UserError(f"{name} is a macro of slices: --placement applies to one slice")
    if args.solver != "cpsat":
        raise UserError(f"{name}: a macro's slices are placed by cpsat")
    if args.contacts != 2:
        raise UserError(f"{name}: a macro's slices take redundant cuts (--contacts 2)")
    if args.time_limit <= 0:
        raise UserError("--time-limit must be positive")
    userfiles.writable_folder(args.out, "--out")
    t0 = time.perf_counter()
    log.info("%s: design and proof", name)
    m = MirrorStack.from_name(name) if is_stack_name(name) else Macro.from_name(name)
    log.info("%s: placing its slices", name)
    m.place(time_limit=args.time_limit, workers=args.workers, seed=args.seed)
    mag = m.write(args.out / name)
    s = m.summary()
    parts = (f"{s['count']} x {s['slice']} ({s['slice_cols']} columns)" if s.get("kind") == "stack"
             else f"block {s['block']} ({s['block_cols']} columns) x {m.design.blocks}, column "
                  f"slices {s['column_cols']} columns")               # type: ignore[union-attr]
    print(f"{name}: {s['width_um']:.2f} x {s['height_um']:.2f} um = {s['area_um2']:.1f} um^2, "
          f"{s['transistors']} transistors, {parts}, {time.perf_counter() - t0:.1f} s -> "
          f"{mag.parent}")
    return 0


def run(args: argparse.Namespace) -> int:
    from umpassadder.macros import placed as adder32
    name32 = f"{args.slice}_{args.style}" if args.style else args.slice
    if args.slice == "csa32" and not args.style:
        raise UserError("csa32 needs --style (nmos, tg or hybrid)")
    if args.openroad:
        if not name32.startswith(("csa32_", "mirror32")):
            raise UserError(f"--openroad applies to the 32-bit designs, not {name32}")
        return build32(adder32.check_design(name32), args)
    from umpassadder.macros.macro import is_macro_name
    from umpassadder.macros.mirror import is_stack_name
    if is_macro_name(name32) or is_stack_name(name32):
        return build_macro(name32, args)
    if args.solver not in SOLVERS:
        raise UserError(f"unknown solver {args.solver!r} (choose {' or '.join(SOLVERS)})")
    if args.contacts not in (1, 2):
        raise UserError("--contacts is 1 or 2")
    names = slice_names(args.slice, args.style)
    userfiles.writable_folder(args.out, "--out")
    if args.placement is not None:
        if len(names) != 1:
            raise UserError("--placement goes with one slice, not 'all'")
        userfiles.check_placement(args.placement, names[0])
    for name in names:
        build_one(name, args)
    return 0
