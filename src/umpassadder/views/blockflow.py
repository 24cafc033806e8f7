"""The OpenROAD block run from the library tree ``lib/umpa_hv/`` alone: OpenROAD reads
the documented globs (``lef/*.lef``, ``lib/*_tt_3v30.lib``) and places and routes the
block's netlist (floorplan, taps, placement, routing); Magic merges the routed DEF with
the tech LEF and the layouts of ``mag/`` (cells and slices); the checks run on the merge
(Magic DRC, the kit deck, netgen LVS against the schematic made from ``cdl/umpa_hv.cdl``,
latch-up taps), and Icarus runs the netlist with the models of ``verilog/``.  Nothing of
a cell or a slice is read from anywhere else (``verify.reads`` checks it in the tests).

``check_def`` runs the checks of a merge on any routed DEF it is given (with extra layout
folders searched after the tree's); ``drt_count`` reads OpenROAD's detailed-routing
report and log, and a report that is missing, malformed, cut short or at odds with the
log is a failed check, never zero violations."""
from __future__ import annotations

import logging
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder.tech import corners as cn
from umpassadder import cores, tools
from umpassadder.cells import library
from umpassadder.errors import CheckFailed, UserError
from umpassadder.libpaths import (LIBRARY_CDL, LIBRARY_LEF, TECH_LEF, TREE_MAG, TREE_VERILOG,
                                  flow_lefs, flow_libs)
from umpassadder.tech.pitch import SITE_W
from umpassadder.verify.result import CheckResult
from umpassadder.views import lefdata as lefd
from umpassadder.views import verilog as vv
from umpassadder.views.block import (BITS, MACROS, TOP, BlockNetlist, Floorplan, block_netlist,
                                     block_verilog, def_components, floorplan, render_tcl,
                                     tap_check, verilog_to_spice)

log = logging.getLogger(__name__)


# ---------------------------------------------------------------------------- the run
@dataclass
class BlockRun:
    """Everything one block run produced and measured."""

    out: Path
    top: str = TOP
    floorplan: Floorplan | None = None
    def_path: Path | None = None
    mag_dir: Path | None = None
    gds: Path | None = None
    seconds: dict[str, float] = field(default_factory=dict)
    extra_mag: list[Path] = field(default_factory=list)   # layout folders after the tree's
    openroad_steps: dict[str, float] = field(default_factory=dict)
    counts: dict[str, int] = field(default_factory=dict)
    results: list[CheckResult] = field(default_factory=list)
    drt_violations: int = -1       # -1: the report and the log are not complete and agreed
    drt_problem: str = ""          # why drt_violations is -1
    l1m1_vias: int = 0
    li1_wires: int = -1
    li1_pin_conns: int = 0         # li1 pins on routed nets (two pins or more)
    li1_unreached: list[str] = field(default_factory=list)   # routed nets short of mcons
    wirelength_um: float = 0.0

    @property
    def ok(self) -> bool:
        """Every check ran and passed."""
        return bool(self.results) and all(r.ok for r in self.results)


def _timed(run: BlockRun, key: str, fn):  # type: ignore[no-untyped-def]
    t0 = time.perf_counter()
    try:
        return fn()
    finally:
        run.seconds[key] = time.perf_counter() - t0


def search_dirs(run: BlockRun) -> list[Path]:
    """Where Magic finds the layouts: the tree's mag/ (cells and slices), then the run's
    own merged block."""
    return [TREE_MAG, *run.extra_mag] + ([run.mag_dir] if run.mag_dir else [])


def tree_lefs() -> list[Path]:
    """The LEF a flow reads: the tree's ``lef/*.lef`` (one file: technology, cells, slices)."""
    files = flow_lefs()
    if files != [LIBRARY_LEF]:
        raise UserError(f"lib/umpa_hv/lef/*.lef must be {LIBRARY_LEF.name} alone, found "
                        f"{[p.name for p in files] or 'nothing'}: run `make lib`")
    return files


def liberty_files(corner: str = "tt") -> list[Path]:
    """The Liberty of one corner a flow reads: the tree's ``lib/*_<tag>.lib``."""
    files = flow_libs(corner)
    if not files:
        raise UserError(f"no lib/umpa_hv/lib/*_{cn.tag(corner)}.lib: run `make lib` first")
    return files


def tree_verilog(macros: tuple[str, ...]) -> list[Path]:
    """The tree's Verilog models: the cells and the given slices."""
    files = [TREE_VERILOG / "umpa_hv.v", *(TREE_VERILOG / f"{n}.v" for n in macros)]
    missing = [p for p in files if not p.exists()]
    if missing:
        raise UserError(f"no {missing[0]}: run `make lib` first")
    return files


def merge_magic(def_path: Path, work: Path, top: str = TOP, tech_lef: Path = TECH_LEF,
                extra: list[Path] | tuple[Path, ...] = ()) -> Path:
    """Magic reads the library's tech LEF (layers, vias) and the routed DEF; the
    components resolve to the layouts in the tree's mag/ (cells and slices).  Saves
    ``<top>.mag``.

    Every component's layout is loaded before the DEF, leaf cells first: a cell Magic
    meets first inside a slice's layout is only a placeholder with the bounding box of
    that ``use`` (its rails included) until Magic reads it, and the DEF reader placed a
    top-level instance of it by that box instead of the cell's FIXED_BBOX (0.24 um too
    high: a spare umpa_c1 after csa4_hybrid shorted its rails to its neighbours').
    ``extra``: folders of layouts searched after the tree's (a cell variant that a
    component of the DEF names)."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    dirs = [TREE_MAG, *extra]
    mag = work / f"{top}.mag"
    if mag.exists():
        mag.unlink()
    masters = sorted({c.cell for c in def_components(def_path.read_text())},
                     key=lambda m: (m not in library.CELL_NAMES, m))
    script = "\n".join([*(f"addpath {d.resolve()}" for d in dirs),
                        f"lef read {tech_lef.resolve()}",
                        *(f"load {m} -quiet" for m in masters),
                        f"def read {def_path.resolve()}",
                        f"load {top} -quiet",
                        f"save {top}"])
    res = tools.magic(script, work, log_name="def_read.log")
    if not mag.exists():
        raise CheckFailed(f"Magic wrote no {top}.mag (see {work}/def_read.log)")
    missing = re.findall(r"[Cc]ell (\S+) .*(?:not found|could not be found)", res.stdout)
    if missing:
        raise CheckFailed(f"Magic could not find cells {sorted(set(missing))} on its search path")
    return mag


DRT_REPORT = "drt_violations.rpt"
# what OpenROAD's detailed router (TritonRoute, ``detailed_route -output_drc``) writes:
# the report is one record of three lines per violation left after the last iteration
# (empty when none is left); the log closes the routing with DRT-0198 after the count of
# the last iteration (DRT-0199)
_DRT_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$", re.M)
_DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
_NUM = r"-?\d+(?:\.\d+)?"
_RECORD = (re.compile(r"violation type: \S.*"),
           re.compile(r"\tsrcs:(?: \S+)*"),
           re.compile(rf"\tbbox = \({_NUM}, {_NUM}\) - \({_NUM}, {_NUM}\) on Layer \S+"))


def drt_count(report: Path, log_text: str) -> tuple[int, str]:
    """(violations, "") from a detailed-routing report and OpenROAD's log when both are
    complete and agree; (-1, the reason) otherwise: no report, a line that is not a
    record's, a report ending inside a record or a line, a log without the routing's end
    (DRT-0198) or its last count (DRT-0199), or a count the report does not list."""
    if not report.is_file():
        return -1, f"no detailed-routing report {report.name} (OpenROAD wrote none)"
    text = report.read_text(errors="replace")
    if text and not text.endswith("\n"):
        return -1, f"{report.name} is cut short: its last line has no end"
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        if not _RECORD[k % 3].fullmatch(ln):
            return -1, f"{report.name} line {k + 1} is not a violation record's: {ln[:60]!r}"
    if len(lines) % 3:
        return -1, f"{report.name} is cut short: it ends inside a violation record"
    listed = len(lines) // 3
    done = _DRT_DONE.search(log_text)
    if done is None:
        return -1, "the OpenROAD log has no end of detailed routing (DRT-0198)"
    counts = _DRT_COUNT.findall(log_text, 0, done.start())
    if not counts:
        return -1, "the OpenROAD log has no violation count (DRT-0199) before DRT-0198"
    if int(counts[-1]) != listed:
        return -1, (f"{report.name} lists {listed} violations, the OpenROAD log counts "
                    f"{counts[-1]}")
    return listed, ""


def drt_result(run: BlockRun) -> CheckResult:
    """The detailed-routing check of a run: zero violations, by a complete report that
    agrees with the log (``drt_count``)."""
    n = run.drt_violations
    ok = n == 0 and not run.drt_problem
    detail = run.drt_problem or f"{n} detailed-routing violations (report and log agree)"
    return CheckResult("drt", run.top, ok, detail, run.openroad_steps.get("detailed_route", 0.0),
                       figures={"violations": n})


def run_openroad(run: BlockRun, fp: Floorplan, netlist: Path, lefs: list[Path],
                 liberty: list[Path], density: float = 0.6) -> Path:
    """Run the OpenROAD flow in ``run.out``/openroad; returns the routed DEF (a
    failed run is a CheckFailed naming the first errors)."""
    work = run.out / "openroad"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    tcl = render_tcl(fp, work, netlist, lefs, liberty, density, run.top)
    (work / "flow.tcl").write_text(tcl)
    log.info("OpenROAD: floorplan, taps, placement, PDN, routing (log: %s)", work / "openroad.log")
    # OpenROAD runs as many threads as the machine has cores (block.render_tcl): it holds
    # every tool slot that is free (cores), so that other tools wait rather than crowd it
    with cores.slot(cores.cores()):
        res = tools.run(["openroad", "-no_init", "-no_splash", "-exit", str(work / "flow.tcl")],
                        cwd=work, timeout=3600, check=False, log_name="openroad.log", slot=False)
    text = res.stdout + res.stderr
    prev = 0.0
    for m in re.finditer(r"^UMPA_STEP (\S+) ([\d.]+)", text, re.M):
        run.openroad_steps[m.group(1)] = float(m.group(2)) - prev
        prev = float(m.group(2))
    def_path = work / f"{run.top}.def"
    if res.returncode != 0 or not def_path.exists():
        errs = [ln for ln in text.splitlines() if "ERROR" in ln or ln.startswith("Error")]
        raise CheckFailed(f"OpenROAD failed ({'; '.join(errs[:3]) or f'exit {res.returncode}'}); "
                          f"see {work}/openroad.log")
    run.drt_violations, run.drt_problem = drt_count(work / DRT_REPORT, text)
    wl = re.findall(r"^Total wire length = ([\d.]+) um", text, re.M)
    run.wirelength_um = float(wl[-1]) if wl else 0.0
    return def_path


def count_cells(def_text: str) -> dict[str, int]:
    """Placed components per cell type of a DEF, sorted by name."""
    out: dict[str, int] = {}
    for c in def_components(def_text):
        out[c.cell] = out.get(c.cell, 0) + 1
    return dict(sorted(out.items()))


def li1_pins_per_net(def_text: str) -> list[tuple[str, int, int]]:
    """(net, leaf-cell pins drawn on li1 (from the library LEF), L1M1 vias) of every routed
    net of the DEF: a net with two pins or more.  Routing is met1 and up, so each such
    li1 pin needs an mcon of its own; a net with one pin (a spare cell's open output) is
    not routed and needs none."""
    macros = lefd.parse_lef(LIBRARY_LEF.read_text(), str(LIBRARY_LEF))
    li1 = {(m, p.name) for m, mac in macros.items() for p in mac.pins
           if p.shapes and all(lay == "li1" for lay, _b in p.shapes)}
    comps = {c.name: c.cell for c in def_components(def_text)}
    out = []
    nets = def_text.split("\nNETS", 1)[-1].split("END NETS", 1)[0]
    for block in nets.split(";"):
        m = re.match(r"\s*- (\S+)", block)
        if not m:
            continue
        conns = re.findall(r"\( (\S+) (\S+) \)", block.split("+", 1)[0])
        if len(conns) < 2:
            continue
        n_li1 = sum(1 for inst, pin in conns if (comps.get(inst), pin) in li1)
        out.append((m.group(1), n_li1, len(re.findall(r"\bL1M1_PR\w*", block))))
    return out


_USE = re.compile(r"^use (\S+)\s+(\S+).*?^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) "
                  r"(-?\d+)$", re.S | re.M)
MAG_NM = 5          # a .mag unit under "magscale 1 2" in sky130A: 5 nm


def placement_problems(mag_text: str, def_text: str, sizes: dict[str, tuple[int, int]]
                     ) -> list[str]:
    """Instances of the merged .mag whose cell box (0, 0, width, height) from the LEF,
    under the ``use``'s transform, is not the DEF component's box; and DEF components
    the .mag lacks."""
    placed: dict[str, tuple[int, int, int, int]] = {}
    for m in _USE.finditer(mag_text):
        cell, inst = m.group(1), m.group(2)
        a, b, c, d, e, f = (int(v) * (MAG_NM if k in (2, 5) else 1)
                            for k, v in enumerate(m.groups()[2:]))
        w, h = sizes.get(cell, (0, 0))
        xs = [a * x + b * y + c for x, y in ((0, 0), (w, h))]
        ys = [d * x + e * y + f for x, y in ((0, 0), (w, h))]
        placed[inst] = (min(xs), min(ys), max(xs), max(ys))
    out = []
    for comp in def_components(def_text):
        if comp.cell not in sizes:
            out.append(f"{comp.name}: cell {comp.cell} not in the LEF")
            continue
        w, h = sizes[comp.cell]
        if comp.orient in ("E", "W", "FE", "FW"):
            w, h = h, w
        want = (comp.x, comp.y, comp.x + w, comp.y + h)
        got = placed.get(comp.name)
        if got is None:
            out.append(f"{comp.name} ({comp.cell}): not in the merged layout")
        elif got != want:
            out.append(f"{comp.name} ({comp.cell}): at ({got[0] / 1000:.3f}, {got[1] / 1000:.3f})"
                       f" um in the merged layout, ({want[0] / 1000:.3f}, {want[1] / 1000:.3f})"
                       f" um in the DEF")
    return out


def placement_check(run: BlockRun) -> CheckResult:
    """The merged layout holds every DEF component where the DEF puts it."""
    if run.def_path is None or run.mag_dir is None:
        raise CheckFailed("placement check: the run has no routed DEF or merged layout")
    sizes = {n: (m.width, m.height)
             for n, m in lefd.parse_lef(LIBRARY_LEF.read_text(), str(LIBRARY_LEF)).items()}
    bad = placement_problems((run.mag_dir / f"{run.top}.mag").read_text(),
                           run.def_path.read_text(), sizes)
    n = len(def_components(run.def_path.read_text()))
    return CheckResult("merge-placement", run.top, not bad,
                       f"{len(bad)} of {n} instances misplaced: {'; '.join(bad[:3])}" if bad
                       else f"{n} instances where the DEF puts them", figures={"misplaced": len(bad)})


def check_merged(run: BlockRun, schematic: Path, work: Path, kit: bool = True
                 ) -> list[CheckResult]:
    """Magic DRC, LVS (extraction vs the Verilog netlist as SPICE), the kit deck and our
    relaxed deck (its latch-up distance too) on the merged block in ``run.mag_dir``."""
    from umpassadder.verify import magic_flow as mf
    from umpassadder.verify.klayout_kit import kit_drc
    from umpassadder.verify.lvs import lvs
    search = search_dirs(run)
    work = work.resolve()
    res: list[CheckResult] = []

    def step(check: str, fn) -> None:  # type: ignore[no-untyped-def]
        t0 = time.perf_counter()
        try:
            r = fn()
        except (CheckFailed, UserError) as exc:
            r = CheckResult(check, run.top, False, f"{type(exc).__name__}: {exc}")
        r.seconds = time.perf_counter() - t0
        run.seconds[check] = r.seconds
        res.append(r)

    log.info("checks on %s: Magic DRC, extraction + LVS%s", run.top, ", kit deck" if kit else "")

    def drc() -> CheckResult:
        d = mf.drc(run.top, search, work / "drc")
        return CheckResult("magic-drc", run.top, d.clean, d.summary(), figures={"errors": d.count})

    def lvs_check() -> CheckResult:
        t0 = time.perf_counter()
        sp = mf.extract(run.top, search, work / "ext", "lvs")
        run.seconds["extract"] = time.perf_counter() - t0
        r = lvs(sp, run.top, schematic, run.top, work / "lvs")
        return CheckResult("lvs", run.top, r.ok, r.summary())

    def kit_check() -> CheckResult:
        t0 = time.perf_counter()
        gds = mf.write_gds(run.top, search, work / "gds" / f"{run.top}.gds")
        run.gds = gds
        run.seconds["gds"] = time.perf_counter() - t0
        return kit_drc(gds, run.top, work / "kit")

    def relaxed_check() -> CheckResult:
        from umpassadder.verify.relaxed_deck import relaxed_drc
        if run.gds is None:
            raise CheckFailed("relaxed deck: no GDS of the merged block")
        r = relaxed_drc(run.gds, run.top, work / "relaxed")
        return r

    (work / "gds").mkdir(parents=True, exist_ok=True)
    step("merge-placement", lambda: placement_check(run))
    step("magic-drc", drc)
    step("lvs", lvs_check)
    if kit:
        step("klayout-kit", kit_check)
        step("relaxed-drc", relaxed_check)
    return res


def run_block(out: Path, netlist: BlockNetlist | None = None, density: float = 0.6,
              kit: bool = True) -> BlockRun:
    """The whole flow (see the module docstring) on ``netlist`` (default: the library
    block's, ``block.block_netlist``); checks land in ``run.results``."""
    t_all = time.perf_counter()
    out = out.resolve()                 # the tools run in their own folders
    out.mkdir(parents=True, exist_ok=True)
    run = BlockRun(out)
    views = out / "views"
    views.mkdir(parents=True, exist_ok=True)
    bn = netlist or block_netlist()

    def make_views() -> tuple[list[Path], Path, Path]:
        # OpenROAD reads the library tree lib/umpa_hv/ and nothing else (lef/*.lef, the
        # tt Liberty); the block's own netlist and schematic are written here
        lefs = tree_lefs()
        v = vv.write_text(views / f"{TOP}.v", block_verilog(bn))
        sch = vv.write_text(views / f"{TOP}.spice", verilog_to_spice(
            v.read_text(), TOP, LIBRARY_CDL.read_text()))
        return lefs, v, sch

    lefs, netlist_v, schematic = _timed(run, "views", make_views)
    # the netlist's function, before any layout: iverilog with the tree's models against
    # a + (b ^ SUB) + ci
    models = tree_verilog(tuple(MACROS.values()))
    sim = _timed(run, "verilog-sim", lambda: vv.check_adder(
        [*models, netlist_v], TOP, BITS, out / "sim", cin="CI", cout="CO", sub="SUB"))
    sim.seconds = run.seconds["verilog-sim"]
    run.results.append(sim)
    from umpassadder.views import block_static
    run.results.append(_timed(run, "verilog-static", lambda: block_static.check(
        [*models, netlist_v], TOP, bn.inputs, bn.outputs, out / "sim_static")))
    macros = lefd.parse_lef(LIBRARY_LEF.read_text(), str(LIBRARY_LEF))
    cols = {n: macros[n].width // SITE_W for n in MACROS.values()}
    run.floorplan = fp = floorplan(cols)
    run.def_path = _timed(run, "openroad", lambda: run_openroad(
        run, fp, netlist_v, lefs, liberty_files(), density))
    def_text = run.def_path.read_text()
    run.counts = count_cells(def_text)
    nets = def_text.split("\nNETS", 1)[-1]
    run.l1m1_vias = len(re.findall(r"\bL1M1_PR\w*", nets))
    run.li1_wires = len(re.findall(r"\bli1 \( -?\d+ -?\d+ \) \(", nets))
    per_net = li1_pins_per_net(def_text)
    run.li1_pin_conns = sum(n for _net, n, _v in per_net)
    run.li1_unreached = [f"{net} ({n} li1 pins, {v} mcon)" for net, n, v in per_net if v < n]
    run.results.append(drt_result(run))
    lu = tap_check(def_text)
    run.results.append(lu)
    log.info("DEF: %d components, %d drt violations; Magic merge and checks", len(def_components(def_text)),
             run.drt_violations)
    run.mag_dir = out / "magic"
    _timed(run, "merge", lambda: merge_magic(run.def_path, run.mag_dir, run.top))  # type: ignore[arg-type]
    run.results += check_merged(run, schematic, out / "checks", kit=kit)
    run.seconds["total"] = time.perf_counter() - t_all
    return run


def check_def(def_path: Path, schematic: Path, work: Path, top: str = TOP, kit: bool = True,
              extra: list[Path] | tuple[Path, ...] = ()) -> BlockRun:
    """The checks of a merge on a routed DEF it is given: Magic merges ``def_path`` in
    ``work``/magic (``extra``: layout folders searched after the tree's), then
    ``check_merged`` against ``schematic`` (``kit``: the kit and relaxed decks too).  The
    returned run holds the merge and the results; nothing is written outside ``work``."""
    work = Path(work).resolve()
    run = BlockRun(work, top=top)
    run.def_path, run.mag_dir, run.extra_mag = Path(def_path).resolve(), work / "magic", list(extra)
    t0 = time.perf_counter()
    merge_magic(run.def_path, run.mag_dir, top, extra=extra)
    run.seconds["merge"] = time.perf_counter() - t0
    run.results = check_merged(run, schematic, work / "checks", kit=kit)
    return run
