"""Leaf-cell verification after extraction: every check on every cell, in parallel.

Per cell (``cell_static`` and ``cell_sim``, one process each):
  magic-drc        Magic drc(full) of ``END TAP cell TAP END`` (verify.arrays) = 0 errors
  klayout-kit      the kit's KLayout deck on that row's GDS = 0
  klayout-relaxed  our relaxed-rule deck (latch-up distance included: the row has taps) = 0
  single-cut       contact regions with one cut where two fit, on that row = 0
  no-taps          no tap in a logic cell's .mag or GDS (verify.notaps); both in umpa_tap
  lvs              netgen on the Magic extraction of the cell alone against its hand CDL:
                   "match uniquely" and no property errors.  A CDL without devices
                   (umpa_tap, umpa_end: netgen says "no elements ... Not checked") is
                   checked instead as: zero extracted devices, exactly the CDL's port
                   set, and no two port names merged into one net (Magic's ``equiv``: a
                   rail short or a stray label); netgen's own verdict is quoted.
  sim-<corner>     sim.cellsim.simulate_cell with parasitics (C, delay also on RC)
Once per run (``array_checks``):
  magic-drc / klayout-kit on the abutment array (verify.arrays.write_abutment: every cell
  beside every cell and itself, plain and mirrored, rows flipped) = 0
  magic-drc / lvs  on the merge array (verify.merges: every pair of cells whose edge
                   contacts may be shared, drawn sharing it) = 0 / every pair matches
  kit-xor          our cells (in the abutment array's GDS) against every kit cell: no equal

``run_cells`` returns a CellsRun (results in table order, per-cell figures);
verify/cells_report.py prints its summary and writes cells.md, cells.csv and the
pictures.
A missing tool (ToolMissing) stops the run; any other failure of a step is a failed
result naming the exception.
"""
from __future__ import annotations

import logging
import os
import time
from concurrent.futures import Future, ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as db

from umpassadder import cores
from umpassadder.cells import library
from umpassadder.cells.generate import drawing
from umpassadder.errors import CheckFailed, ToolMissing, UserError
from umpassadder.sim import cellconfig, cellsim
from umpassadder.sim.netlist import parse
from umpassadder.tech.layers import GDS
from umpassadder.tech.pitch import H
from umpassadder.verify import arrays, merges, notaps, portorder
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.cuts import count_cuts, single_cuts
from umpassadder.verify.kit_xor import xor_against_kit
from umpassadder.verify.klayout_kit import kit_drc
from umpassadder.verify.lvs import lvs, netgen_final
from umpassadder.verify.relaxed_deck import relaxed_drc
from umpassadder.verify.result import CheckResult
from umpassadder import tools

log = logging.getLogger(__name__)

STATIC_CHECKS = ("magic-drc", "klayout-kit", "klayout-relaxed", "single-cut", "lvs", notaps.CHECK)
ARRAY_ITEM = "abutment array"
XOR_ITEM = "all cells"
PNG_WIDTH = 1000
PNG_MAX_H = 1600
REPO = Path(__file__).resolve().parents[3]


# ---------------------------------------------------------------- arguments

def parse_cells(arg: str | None) -> list[str]:
    """``a,b,...`` -> cell names (default: the whole library, in library order)."""
    if arg is None:
        return list(library.CELL_NAMES)
    names = [n.strip() for n in arg.split(",") if n.strip()]
    if not names:
        raise UserError("--cells is empty")
    bad = [n for n in names if n not in library.CELL_NAMES]
    if bad:
        raise UserError(f"unknown cell {bad[0]!r} (known: {', '.join(library.CELL_NAMES)})")
    return [n for n in library.CELL_NAMES if n in names]


def parse_corners(arg: str | None, vdd: float | None = None) -> list[str]:
    """``--corners`` / ``--vdd``: corner ids (tech/corners.py); default tt, ss at 3.3 V."""
    from umpassadder.tech import corners as cn
    return cn.from_args(arg, vdd, tuple(cellconfig.CORNERS))


# ---------------------------------------------------------------- helpers

def _timed(check: str, item: str, fn: Callable[[], CheckResult]) -> CheckResult:
    """Run one step; its exceptions (a missing tool apart) become a failed result."""
    t0 = time.perf_counter()
    try:
        res = fn()
    except ToolMissing:
        raise
    except Exception as exc:  # noqa: BLE001 - a step that breaks is a failed check, named
        res = CheckResult(check, item, False, f"{type(exc).__name__}: {exc}")
    res.check, res.item = check, item
    res.seconds = time.perf_counter() - t0
    return res


def cdl_ports_devices(cdl: Path, cell: str) -> tuple[list[str], int]:
    """Ports and device count of ``.subckt cell`` in a hand-written CDL."""
    ports: list[str] | None = None
    n = 0
    inside = False
    for raw in cdl.read_text().splitlines():
        tok = raw.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports, inside = tok[2:], True
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0].upper() in "XM":
            n += 1
    if ports is None:
        raise CheckFailed(f"{cdl} has no .subckt {cell}")
    return ports, n


def lvs_cell(name: str, work: Path, search: list[Path] | None = None, cdl: Path | None = None,
             extracted: Path | None = None) -> CheckResult:
    """netgen LVS of the cell alone against its hand CDL (``cdl``: another copy of it);
    devices-free cells by device and port count.  ``extracted``: the cell's extraction
    (LVS mode) made earlier, else Magic extracts it here.  Then the port order
    (``verify.portorder.check_cell``): the CDL's subcircuit line, the extraction's and the
    tree's LEF, Verilog and Liberty against ``library.pin_order`` -- netgen matches the
    pins by name, so a CDL with two ports swapped passes it; the step fails on either."""
    spec = library.spec(name)
    cdl = cdl or spec.cdl
    search = search or [spec.folder]
    sp = extracted or mf.extract(name, search, work / "ext", "lvs")
    r = lvs(sp, name, cdl, name, work / "lvs")
    final = netgen_final(r.report)
    ports, ndev = cdl_ports_devices(cdl, name)
    order = portorder.check_cell(name, cdl, sp)
    if ndev == 0:
        ext = sp.parent / f"{name}.ext"
        sub = parse(sp, name, ext if ext.exists() else None)
        got = sorted(sub.ports)
        merged = sorted(f"{a}={b}" for a, b in sub.equiv.items())
        n_ext = len(sub.devices())
        ok = n_ext == 0 and got == sorted(ports) and not merged
        detail = (f"no devices in the CDL (netgen: {final or r.detail}): checked instead "
                  f"{n_ext} extracted devices (want 0), ports {' '.join(got)} "
                  f"({'=' if got == sorted(ports) else '!='} CDL {' '.join(sorted(ports))}), "
                  f"merged port names: {', '.join(merged) or 'none'}")
        return CheckResult("lvs", name, ok and order.ok, f"{detail}; {order.detail}",
                           figures={"devices": n_ext})
    detail = r.summary() + (f" [{final}]" if final and not r.ok else "")
    return CheckResult("lvs", name, r.ok and order.ok, f"{detail}; {order.detail}",
                       figures={"devices": ndev})


def _layer_count(layout: db.Layout, cell: db.Cell, name: str) -> int:
    idx = layout.find_layer(*GDS[name])
    if idx is None:
        return 0
    return db.Region(cell.begin_shapes_rec(idx)).merged().count()


def contact_counts(gds: Path, cell: str) -> dict[str, int]:
    """Cut counts of one cell: licon (diff / tap / poly), mcon, via1, and the diffusion
    and tap contact regions with two or more cuts and with one cut."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    rep = count_cuts(layout, top)
    licon = _layer_count(layout, top, "licon")
    on_dt = sum(len(r.cuts) for r in rep.regions)
    return {
        "licon": licon,
        "licon_diff": sum(len(r.cuts) for r in rep.regions if r.kind == "diff"),
        "licon_tap": sum(len(r.cuts) for r in rep.regions if r.kind == "tap"),
        "licon_poly": licon - on_dt,
        "mcon": _layer_count(layout, top, "mcon"),
        "via1": _layer_count(layout, top, "via1"),
        "regions": len(rep.regions),
        "regions_multi": sum(1 for r in rep.regions if len(r.cuts) >= 2),
        "regions_single": sum(1 for r in rep.regions if len(r.cuts) == 1),
    }


_RENDER = r"""
import pya
view = pya.LayoutView()
view.load_layout($gds, True)
if $lyp:
    view.load_layer_props($lyp)
view.max_hier()
hollow = $hollow
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if (node.source_layer, node.source_datatype) in hollow:
        node.dither_pattern = 1
    it.next()
for k, v in (("background-color", "#ffffff"), ("grid-visible", "false"),
             ("text-visible", "true"), ("default-text-size", "0.25"),
             ("text-color", "#000000"), ("text-font", "1")):
    view.set_config(k, v)
view.zoom_fit()
view.save_image($png, $w, $h)
"""
# wells, implants, HVI and marker layers drawn as outlines only, so devices, contacts
# and wiring stay visible through them (the kit's layer properties fill them)
HOLLOW = {(64, 20), (64, 5), (64, 59), (64, 16), (122, 16), (75, 20), (93, 44), (94, 20),
          (81, 4), (81, 2), (78, 44), (235, 4)}


def render_cell(gds: Path, png: Path, width: int, height: int) -> Path:
    """A readable layout picture of a cell (KLayout, the kit's colours; wells hollow)."""
    lyp = tools.TECH / "klayout" / "tech" / "sky130A.lyp"
    script = (_RENDER.replace("$gds", repr(str(gds.resolve())))
              .replace("$lyp", repr(str(lyp) if lyp.exists() else ""))
              .replace("$hollow", repr(HOLLOW))
              .replace("$png", repr(str(png.resolve())))
              .replace("$w", str(width)).replace("$h", str(height)))
    png.parent.mkdir(parents=True, exist_ok=True)
    py = png.parent / f"_render_{png.stem}.py"
    py.write_text(script)
    if png.exists():
        png.unlink()
    tools.run(["klayout", "-zz", "-r", str(py.resolve())], cwd=png.parent, timeout=300,
              log_name=f"_render_{png.stem}.log")
    if not png.exists():
        raise CheckFailed(f"KLayout wrote no picture {png}")
    return png


# ---------------------------------------------------------------- jobs

@dataclass
class CellInfo:
    """Per-cell figures for the report (everything picklable)."""

    name: str
    width_um: float
    area_um2: float
    transistors: int
    cdl_transistors: int
    contacts: dict[str, int] = field(default_factory=dict)
    png: str = ""


def cell_info(name: str) -> CellInfo:
    d, builder = drawing(name)
    spec = library.spec(name)
    _, n_cdl = cdl_ports_devices(spec.cdl, name)
    n = len(builder.devices) if builder is not None else n_cdl
    w = d.width / 1000
    return CellInfo(name, w, round(w * H / 1000, 4), n, n_cdl)


def cell_static(name: str, work: Path) -> tuple[list[CheckResult], CellInfo]:
    """DRC (Magic, kit, relaxed), single cuts (cell between taps), LVS, picture."""
    work = Path(work)
    row = work / "row"
    row.mkdir(parents=True, exist_ok=True)
    top, dirs = arrays.write_between_taps(name, row)
    search = [*dirs.values(), row]
    out: list[CheckResult] = []

    def magic() -> CheckResult:
        r = mf.drc(top, search, row / "drc")
        return CheckResult("", "", r.clean, f"between taps: {r.summary()}",
                           figures={"errors": r.count})
    out.append(_timed("magic-drc", name, magic))
    try:
        gds: Path | None = mf.write_gds(top, search, row / f"{top}.gds")
    except CheckFailed as exc:
        gds = None
        out += [CheckResult(c, name, False, f"no GDS of the row: {exc}")
                for c in ("klayout-kit", "klayout-relaxed", "single-cut")]
    if gds is not None:
        g = gds
        out.append(_timed("klayout-kit", name, lambda: kit_drc(g, top, row / "kit")))
        out.append(_timed("klayout-relaxed", name,
                          lambda: relaxed_drc(g, top, row / "relaxed", latchup=True)))
        out.append(_timed("single-cut", name, lambda: single_cuts(g, top)))
    out.append(_timed("lvs", name, lambda: lvs_cell(name, work)))
    info = cell_info(name)
    try:
        cgds = mf.write_gds(name, [library.spec(name).folder], work / "cell" / f"{name}.gds")
        out.append(_timed(notaps.CHECK, name, lambda: notaps.check_cell(name, cgds)))
        info.contacts = contact_counts(cgds, name)
        aspect = (H / 1000) / max(info.width_um, 1e-3)
        h = int(min(PNG_MAX_H, max(300, PNG_WIDTH * aspect * 1.1)))
        info.png = str(render_cell(cgds, work / "png" / f"{name}.png", PNG_WIDTH, h))
    except CheckFailed as exc:
        log.warning("%s: no cell GDS / picture: %s", name, exc)
        if not any(r.check == notaps.CHECK for r in out):
            out.append(CheckResult(notaps.CHECK, name, False, f"no cell GDS: {exc}"))
    log.info("%s: static checks %s", name,
             ", ".join(f"{r.check} {'ok' if r.ok else 'FAIL'}" for r in out))
    return out, info


def cell_sim(name: str, corner: str, work: Path) -> CheckResult:
    return _timed(f"sim-{corner}", name,
                  lambda: cellsim.simulate_cell(name, corner, Path(work) / "sim" / corner))


def array_checks(cells: list[str], work: Path) -> list[CheckResult]:
    """Magic DRC and the kit deck on the abutment array; the kit XOR on its GDS."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    top, dirs, pairs = arrays.write_abutment(cells, work)
    search = [*dirs.values(), work]
    out: list[CheckResult] = []

    def magic() -> CheckResult:
        r = mf.drc(top, search, work / "drc")
        return CheckResult("", "", r.clean, f"{pairs} abutted pairs: {r.summary()}",
                           figures={"errors": r.count, "pairs": pairs})
    out.append(_timed("magic-drc", ARRAY_ITEM, magic))
    try:
        gds = mf.write_gds(top, search, work / f"{top}.gds")
    except CheckFailed as exc:
        return out + [CheckResult("klayout-kit", ARRAY_ITEM, False, str(exc)),
                      CheckResult("kit-xor", XOR_ITEM, False, str(exc))]
    out.append(_timed("klayout-kit", ARRAY_ITEM, lambda: kit_drc(gds, top, work / "kit")))
    out.append(_timed("kit-xor", XOR_ITEM, lambda: xor_against_kit(gds, top, work / "xor")))
    try:
        out += merges.check(work / "merges", cells)
    except ToolMissing:
        raise
    except Exception as exc:  # noqa: BLE001 - a step that breaks is a failed check, named
        out.append(CheckResult("lvs", merges.ITEM, False, f"{type(exc).__name__}: {exc}"))
    log.info("abutment array: %s", ", ".join(f"{r.check} {'ok' if r.ok else 'FAIL'}"
                                             for r in out))
    return out


# ---------------------------------------------------------------- the run


@dataclass
class CellsRun:
    cells: list[str]
    corners: list[str]
    results: list[CheckResult]            # table order
    infos: dict[str, CellInfo]
    sims: dict[tuple[str, str], CheckResult]
    seconds: float
    jobs: int
    work: Path

    @property
    def failed(self) -> list[CheckResult]:
        return [r for r in self.results if not r.ok]


def worker_init() -> None:
    """One thread per ngspice in a process pool (it is built with OpenMP and would take
    every core in each process: simulations ran several times slower, measured)."""
    os.environ["OMP_NUM_THREADS"] = "1"


def run_cells(cells: list[str], corners: list[str], work: Path, jobs: int | None = None,
              with_arrays: bool = True) -> CellsRun:
    """Every check on ``cells`` in ``jobs`` processes (default: all cores)."""
    t0 = time.perf_counter()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    jobs = cores.jobs(jobs)
    statics: dict[str, tuple[list[CheckResult], CellInfo]] = {}
    sims: dict[tuple[str, str], CheckResult] = {}
    arr: list[CheckResult] = []
    with ProcessPoolExecutor(max_workers=jobs, initializer=worker_init) as pool:
        futs: dict[Future, tuple[str, ...]] = {}
        # longest first: the array, the biggest simulations, then the short jobs
        if with_arrays:
            futs[pool.submit(array_checks, cells, work / "array")] = ("array",)
        for name in sorted(cells, key=lambda n: -len(library.spec(n).inputs)):
            for c in corners:
                futs[pool.submit(cell_sim, name, c, work / "cells" / name)] = ("sim", name, c)
        for name in cells:
            futs[pool.submit(cell_static, name, work / "cells" / name)] = ("static", name)
        done = 0
        for fut in as_completed(futs):
            key = futs[fut]
            res = fut.result()          # ToolMissing propagates from here
            done += 1
            if key[0] == "array":
                arr = res
            elif key[0] == "sim":
                sims[(key[1], key[2])] = res
            else:
                statics[key[1]] = res
            log.info("[%d/%d] %s done (%.0f s)", done, len(futs), " ".join(key),
                     time.perf_counter() - t0)
    results: list[CheckResult] = []
    for name in cells:
        results += statics[name][0]
        results += [sims[(name, c)] for c in corners]
    results += arr
    return CellsRun(cells, corners, results, {n: statics[n][1] for n in cells}, sims,
                    time.perf_counter() - t0, jobs, work)
