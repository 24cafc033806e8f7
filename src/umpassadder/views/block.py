"""The OpenROAD block: a 16-bit adder/subtractor placed and routed by OpenROAD from our
own cells, merged to GDS with Magic and checked (Magic DRC, kit KLayout deck, netgen LVS).

Design (``umpa_block``), every leaf cell type appears in the standard-cell part:

* operand conditioning, per bit pair: two ``umpa_inv_x1`` make B_i', one ``umpa_c2`` (select
  SUB) passes B_i or B_i' (BX = B xor SUB);
* bits 0-3: the mapped ``ripple4_hybrid`` slice netlist as placeable cells, carry in CI;
* bits 4-6: the mapped ``ripple3_tg`` netlist (c1, c1b, inv_x1, rinv_x2, tie);
* bit 7: one ``umpa_fa_mirror``;
* bits 8-11: one ``csa4_hybrid`` slice and bits 12-15: one ``mirror4`` slice, both as
  CLASS BLOCK macros (their built layouts);
* carry out through ``umpa_rinv_x2`` and ``umpa_rinv_x4``;
* one spare instance of each logic cell the mapped parts do not use (inputs on block
  inputs, outputs open), so the block places and routes the whole library;
* taps (``umpa_tap``) and row ends (``umpa_end``, also the filler) placed by the flow.

So S = A + (B xor {16{SUB}}) + CI, CO = carry out (16 bits).

Flow (``views/block/flow.tcl``, filled in here): the library tree lib/umpa_hv/ and nothing
else (lef/umpa_hv_tech.tlef: technology from our rule table, the site; lef/umpa_hv.lef and the
two slices' lef/<slice>.lef; the tt Liberty of the cells and the two slices) + the block's
Verilog netlist; floorplan on our site; tracks on our 0.46 um grid; the two macros fixed
on even row boundaries (their edge rails are VGND like an even row's); tapcell with our
tap and end cells at a per-row tap pitch from the slices' TAP_PITCH; global + detailed
placement; fillers; PDN (met1 rails on the rows, met2 straps); global + detailed routing
on met1..met4 (the slices are opaque up to met3); DEF.  Merge: Magic reads the tech LEF
and the DEF with the tree's mag/ (the cells) and the slices' built .mag on its search
path and saves a hierarchical ``umpa_block.mag``; the checks run on it (Magic DRC,
extraction -> netgen LVS against the Verilog netlist converted to SPICE with the cells'
hand CDL) and on its GDS (kit deck).
"""
from __future__ import annotations

import logging
import os
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder import tools
from umpassadder.cells import library
from umpassadder.errors import CheckFailed, UserError
from umpassadder.libpaths import LIB_NAME, TREE, TREE_LEF, TREE_LIB
from umpassadder.slices.problem import END_W, TAP_PITCH, TAP_W
from umpassadder.tech.pitch import H, SITE_W, TRACK
from umpassadder.tech.rules import R
from umpassadder.verify.result import CheckResult
from umpassadder.views import lef as lefv
from umpassadder.views import verilog as vv

log = logging.getLogger(__name__)

TOP = "umpa_block"
BITS = 16
MACROS = {"u_csa": "csa4_hybrid", "u_mir": "mirror4"}
TEMPLATE = Path(__file__).resolve().parent / "block" / "flow.tcl"
SUPPLY = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}


@dataclass
class BlockNetlist:
    name: str
    inputs: list[str]
    outputs: list[str]
    instances: list[tuple[str, str, dict[str, str]]] = field(default_factory=list)

    def add(self, inst: str, cell: str, conn: dict[str, str]) -> None:
        if any(i == inst for i, _c, _n in self.instances):
            raise ValueError(f"duplicate instance {inst}")
        self.instances.append((inst, cell, conn))

    def cells(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for _i, c, _n in self.instances:
            out[c] = out.get(c, 0) + 1
        return out


def _embed(bn: BlockNetlist, prefix: str, slice_name: str, port_map: dict[str, str]) -> None:
    """Add a mapped slice netlist's instances as placeable cells (nets renamed)."""
    from umpassadder.slices.slice import Slice
    s = Slice.from_name(slice_name)
    for inst in s.netlist.instances:
        conn = {p: port_map.get(n, f"{prefix}{n}") for p, n in inst.conn.items()}
        bn.add(f"{prefix}{inst.name}", inst.cell, conn)


def block_netlist() -> BlockNetlist:
    """The block's netlist (see the module docstring)."""
    ins = [f"A{i}" for i in range(BITS)] + [f"B{i}" for i in range(BITS)] + ["CI", "SUB"]
    outs = [f"S{i}" for i in range(BITS)] + ["CO"]
    bn = BlockNetlist(TOP, ins, outs)
    for k in range(0, BITS, 2):
        for i in (k, k + 1):
            bn.add(f"u_binv{i}", "umpa_inv_x1", {"A": f"B{i}", "Y": f"bn{i}"})
        bn.add(f"u_bsel{k}", "umpa_c2", {"S": "SUB", "D00": f"B{k}", "D01": f"bn{k}",
                                          "D10": f"B{k + 1}", "D11": f"bn{k + 1}",
                                          "Y0": f"bx{k}", "Y1": f"bx{k + 1}"})

    def ports(lo: int, n: int, cin: str, cout: str) -> dict[str, str]:
        m = {"C0": cin, f"C{n}": cout}
        for j in range(n):
            m.update({f"A{j}": f"A{lo + j}", f"B{j}": f"bx{lo + j}", f"S{j}": f"S{lo + j}"})
        return m

    _embed(bn, "r0_", "ripple4_hybrid", ports(0, 4, "CI", "c4"))
    _embed(bn, "r1_", "ripple3_tg", ports(4, 3, "c4", "c7"))
    bn.add("u_fa7", "umpa_fa_mirror", {"A": "A7", "B": "bx7", "CI": "c7", "S": "S7", "CO": "c8"})
    for inst, (lo, cin, cout) in zip(MACROS, ((8, "c8", "c12"), (12, "c12", "c16"))):
        bn.add(inst, MACROS[inst], ports(lo, 4, cin, cout))
    bn.add("u_co1", "umpa_rinv_x2", {"A": "c16", "Y": "c16_b"})
    bn.add("u_co2", "umpa_rinv_x4", {"A": "c16_b", "Y": "CO"})
    _spares(bn)
    return bn


def _spares(bn: BlockNetlist) -> None:
    """One instance of every logic cell the mapped parts do not use (the block places and
    routes every cell of the library): inputs on block inputs, a complement input on
    its partner's inverse (an inverter of the block's own), outputs left open."""
    used = set(bn.cells())
    feed = [f"A{i}" for i in range(BITS)] + [f"B{i}" for i in range(BITS)]
    k = 0
    for name in library.CELL_NAMES:
        spec = library.spec(name)
        if name in used or spec.kind in ("tap", "end") or not (spec.inputs or spec.outputs):
            continue
        conn: dict[str, str] = {}
        for pin in spec.free_inputs:
            conn[pin] = feed[k % len(feed)]
            k += 1
        for dep, of in spec.complements:
            conn[dep] = f"{conn[of]}_spare_b"
            if not any(i == f"u_spinv_{conn[of]}" for i, _c, _n in bn.instances):
                bn.add(f"u_spinv_{conn[of]}", "umpa_inv_x1", {"A": conn[of], "Y": conn[dep]})
        for o in spec.outputs:
            conn[o] = f"spare_{name}_{o}"
        bn.add(f"u_spare_{name}", name, conn)


def block_verilog(bn: BlockNetlist) -> str:
    return ("// generated by umpassadder.views.block -- do not edit\n`timescale 1ns / 1ps\n"
            + vv.structural_module(bn.name, bn.inputs, bn.outputs, bn.instances,
                                   "S = A + (B ^ {16{SUB}}) + CI, CO = carry out"))


# ---------------------------------------------------------------------------- Verilog -> SPICE
_INST = re.compile(r"^\s*(\w+)\s+(\\\S+ |\w+)\s*\((.*)\)\s*;\s*$")
_MOD = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;")
_DIR = re.compile(r"^\s*(input|output)\s+(\w+)\s*;")
_CONN = re.compile(r"\.(\w+)\((\\\S+ |\w+)\)")


def subckt_ports(cdl_text: str, cell: str) -> list[str]:
    for line in cdl_text.splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise UserError(f"no .subckt {cell} in the CDL")


def subckt_text(cdl_text: str, cell: str) -> str:
    m = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b.*?$", cdl_text, re.S | re.M | re.I)
    if not m:
        raise UserError(f"no .subckt {cell} in the CDL")
    return m.group(0)


def verilog_to_spice(vtext: str, top: str, block_cdls: dict[str, Path]) -> str:
    """Convert our structural Verilog (one module, named ports) to a SPICE netlist.

    Leaf cells take their port order (and supply pins: VGND/VNB -> VGND, VPB/VPWR ->
    VPWR) from their hand CDL; a block (slice) from its built CDL's top subcircuit.  The
    cells' and the slices' subcircuits are included, each once."""
    mod = None
    ports: list[str] = []
    insts: list[tuple[str, str, dict[str, str]]] = []
    # one statement per line whatever the writer's layout (yosys breaks long statements)
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", vtext, flags=re.S))
    text = re.sub(r"^\s*`[^\n]*", "", text, flags=re.M)       # compiler directives
    if re.search(r"^\s*assign\b", text, re.M):
        raise UserError("verilog_to_spice reads instances only (an assign is in the netlist)")
    for line in (" ".join(st.split()) + ";" for st in text.split(";")):
        m = _MOD.match(line)
        if m:
            if mod is not None:
                raise UserError("verilog_to_spice reads one module")
            mod = m.group(1)
            ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
            continue
        m = _INST.match(line)
        if m and m.group(1) not in ("module", "input", "output", "wire"):
            conn = {p: n.strip().lstrip("\\") for p, n in _CONN.findall(m.group(3))}
            insts.append((m.group(2).strip().lstrip("\\"), m.group(1), conn))
    if mod != top:
        raise UserError(f"the Verilog holds module {mod!r}, not {top!r}")
    cells = sorted({c for _i, c, _n in insts if c in library.CELL_NAMES})
    blocks = sorted({c for _i, c, _n in insts if c not in library.CELL_NAMES})
    out = [f"* {top}: from its Verilog netlist, with the leaf cells' hand CDL"]
    cdl_of: dict[str, str] = {}
    for c in sorted(set(cells) | {"umpa_tap", "umpa_end"}):
        cdl_of[c] = library.spec(c).cdl.read_text()
        out.append(subckt_text(cdl_of[c], c))
    for b in blocks:
        if b not in block_cdls:
            raise UserError(f"no CDL for block {b}")
        text = block_cdls[b].read_text()
        cdl_of[b] = text
        for c in re.findall(r"^\.subckt (\S+)", text, re.M | re.I):
            if c not in cdl_of:
                cdl_of[c] = text
                out.append(subckt_text(text, c))
        out.append(subckt_text(text, b))
    out.append(f".subckt {top} {' '.join(ports)} VGND VPWR")
    for inst, cell, conn in insts:
        order = subckt_ports(cdl_of[cell], cell)
        nets = []
        for p in order:
            if p in conn:
                nets.append(conn[p])
            elif p in SUPPLY:
                nets.append(SUPPLY[p])
            else:
                raise UserError(f"{inst} ({cell}): pin {p} unconnected in the Verilog")
        out.append(f"X{inst} {' '.join(nets)} {cell}")
    out.append(".ends")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------- floorplan
@dataclass
class Floorplan:
    """Die, core and macro origins in nm (all on the column / row grid)."""

    cols: int                    # core width in columns
    rows: int                    # core height in rows
    margin_x: int                # die edge to core, nm (a whole number of columns)
    margin_y: int                # nm (a whole number of rows)
    macros: dict[str, tuple[int, int]] = field(default_factory=dict)   # inst -> (col, row)

    @property
    def core(self) -> tuple[int, int, int, int]:
        return (self.margin_x, self.margin_y, self.margin_x + self.cols * SITE_W,
                self.margin_y + self.rows * H)

    @property
    def die(self) -> tuple[int, int, int, int]:
        c = self.core
        return (0, 0, c[2] + self.margin_x, c[3] + self.margin_y)


def floorplan(slice_cols: dict[str, int], rows: int = 12, gap_cols: int = 24,
              left_cols: int = 24, right_cols: int = 16) -> Floorplan:
    """Macros side by side on rows 0-3 (an even row boundary: their edge rails are VGND),
    with room for routing to their left-edge pins; standard rows above and beside."""
    x = left_cols
    # the core starts a whole number of rows up: OpenROAD lays its rows on multiples of
    # the site height from the die origin, and the macros' rows must meet them
    fp = Floorplan(0, rows, 10 * TRACK, 2 * H)
    for inst in MACROS:
        fp.macros[inst] = (x, 0)
        x += slice_cols[MACROS[inst]] + gap_cols
    fp.cols = x - gap_cols + right_cols
    return fp


def _um(nm: int | float) -> str:
    return f"{nm / 1000:.3f}"


def render_tcl(fp: Floorplan, out: Path, netlist: Path, lefs: list[Path],
               liberty: list[Path] = (), density: float = 0.6, top: str = TOP) -> str:
    die, core = fp.die, fp.core
    places = []
    for inst, (col, row) in fp.macros.items():
        places.append(f"place_inst -name {inst} -origin {{{_um(core[0] + col * SITE_W)} "
                      f"{_um(core[1] + row * H)}}} -orientation R0 -status FIRM")
    subst = {
        "lef": "\n".join(f"read_lef {p}" for p in lefs),
        "liberty": "\n".join(f"read_liberty {p}" for p in liberty),
        "netlist": str(netlist), "top": top, "site": "umpa_hv_site",
        "die": " ".join(_um(v) for v in die), "core": " ".join(_um(v) for v in core),
        "half": _um(TRACK // 2), "track": _um(TRACK),
        "macro_places": "\n".join(places),
        "tap": "umpa_tap", "end": "umpa_end",
        "tap_pitch": str(TAP_PITCH), "tap_cols": str(TAP_W), "end_cols": str(END_W),
        "density": f"{density:.2f}",
        "rail_w": _um(480), "strap_w": _um(1600), "strap_pitch": _um(40 * TRACK),
        "strap_offset": _um(5 * TRACK), "out": str(out), "threads": str(os.cpu_count() or 1),
    }
    text = TEMPLATE.read_text()
    for k, v in subst.items():
        text = text.replace("@{" + k + "}", v)
    left = re.findall(r"@\{(\w+)\}", text)
    if left:
        raise ValueError(f"{TEMPLATE}: placeholders without a value: {left}")
    return text


# ---------------------------------------------------------------------------- DEF reading
_COMP = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+.*?\+\s+(PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


@dataclass(frozen=True)
class Component:
    name: str
    cell: str
    x: int
    y: int
    orient: str


def def_components(def_text: str) -> list[Component]:
    """Placed components of a DEF (name, cell, origin in DEF units = nm, orientation)."""
    m = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", def_text, re.S | re.M)
    if not m:
        raise UserError("the DEF has no COMPONENTS section")
    out = []
    for stmt in m.group(1).split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        cm = _COMP.match(stmt)
        if not cm:
            raise UserError(f"unplaced or malformed DEF component: {stmt[:80]}")
        out.append(Component(cm.group(1), cm.group(2), int(cm.group(4)), int(cm.group(5)),
                             cm.group(6)))
    return out


def def_units(def_text: str) -> int:
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+)", def_text, re.M)
    if not m or int(m.group(1)) != 1000:
        raise UserError("the DEF must use 1000 units per micron")
    return 1000


def tap_check(def_text: str) -> CheckResult:
    """Latch-up: in every row, every cell with diffusion lies within LU_TAP_DIST (rule
    table, relaxed) of a tap diffusion in the same row -- the slices' rule, checked on
    the placed DEF.  A tap diffusion is the umpa_tap's tap (its builder's ``taps``) or a
    cell's own in-cell tap (the mirror adder).  Cells without devices (tap, end) and the
    slices (their own rows keep their taps) are skipped.  The cell extent stands in for
    its diffusion (conservative: diffusion sits inside the cell)."""
    from umpassadder.cells.generate import drawing
    def_units(def_text)
    lu = R.LU_TAP_DIST.nm
    comps = def_components(def_text)
    rows: dict[int, list[Component]] = {}
    for c in comps:
        rows.setdefault(c.y, []).append(c)
    width: dict[str, int] = {}
    taps_of: dict[str, list[tuple[int, int]]] = {}
    for name in library.CELL_NAMES:
        d, b = drawing(name)
        width[name] = d.width
        taps_of[name] = list(b.taps) if b else []
    worst = 0
    bad: list[str] = []
    checked = 0
    for y, cs in sorted(rows.items()):
        reach: list[tuple[int, int]] = []
        for c in cs:
            if c.cell not in width:
                continue
            for t0, t1 in taps_of[c.cell]:
                if c.orient in ("FN", "S"):       # mirrored in x
                    t0, t1 = width[c.cell] - t1, width[c.cell] - t0
                reach.append((c.x + t0 - lu, c.x + t1 + lu))
        reach.sort()
        for c in cs:
            if c.cell not in width or c.cell in ("umpa_tap", "umpa_end"):
                continue
            checked += 1
            lo, hi = c.x, c.x + width[c.cell]
            # walk the union of the tap reaches over [lo, hi]
            pos = lo
            for r0, r1 in reach:
                if r0 <= pos < r1:
                    pos = max(pos, r1)
                if pos >= hi:
                    break
            if pos < hi:
                gap = hi - pos
                worst = max(worst, gap)
                bad.append(f"{c.name} ({c.cell}) at ({c.x / 1000:.2f}, {y / 1000:.2f}) um: "
                           f"{gap / 1000:.2f} um beyond {lu / 1000:.1f} um of any tap")
    ok = not bad and checked > 0
    detail = (f"{checked} cells within {lu / 1000:.1f} um of a tap in their row" if ok else
              f"{len(bad)} cells too far from a tap: " + "; ".join(bad[:3]) if bad else
              "no cell checked")
    return CheckResult("lu-taps", TOP, ok, detail, figures={"cells": checked, "far": len(bad)})


# ---------------------------------------------------------------------------- the run
SLICE_DEFAULTS = {"solver": "cpsat", "time_limit": 3.0, "workers": 8, "seed": 1, "contacts": 2}


@dataclass
class BlockRun:
    """Everything one block run produced and measured."""

    out: Path
    top: str = TOP
    floorplan: Floorplan | None = None
    def_path: Path | None = None
    mag_dir: Path | None = None
    gds: Path | None = None
    slice_dirs: dict[str, Path] = field(default_factory=dict)
    seconds: dict[str, float] = field(default_factory=dict)
    openroad_steps: dict[str, float] = field(default_factory=dict)
    counts: dict[str, int] = field(default_factory=dict)
    results: list[CheckResult] = field(default_factory=list)
    drt_violations: int = -1
    l1m1_vias: int = 0
    li1_wires: int = -1
    li1_pin_conns: int = 0
    wirelength_um: float = 0.0

    @property
    def ok(self) -> bool:
        return bool(self.results) and all(r.ok for r in self.results)


def _timed(run: BlockRun, key: str, fn):  # type: ignore[no-untyped-def]
    t0 = time.perf_counter()
    try:
        return fn()
    finally:
        run.seconds[key] = time.perf_counter() - t0


def ensure_slices(build_dir: Path | None, out: Path) -> dict[str, Path]:
    """Folders of the built macros: taken from ``build_dir`` (``umpassadder build``
    output) or built here into ``out``/slices with the build command's defaults."""
    from umpassadder.slices.slice import Slice
    dirs: dict[str, Path] = {}
    for name in MACROS.values():
        if build_dir is not None:
            folder = build_dir / name
            if not (folder / f"{name}.mag").exists() or not (folder / f"{name}.cdl").exists():
                raise UserError(f"{folder} holds no built {name} (run `umpassadder build {name} "
                                f"--out {build_dir}`)")
            dirs[name] = folder
            continue
        folder = out / "slices" / name
        log.info("building slice %s into %s", name, folder)
        s = Slice.from_name(name)
        s.place(**SLICE_DEFAULTS)
        tmp = folder.with_name(f".{name}.tmp")
        if tmp.exists():
            shutil.rmtree(tmp)
        s.write_mag(tmp)
        if folder.exists():
            shutil.rmtree(folder)
        tmp.rename(folder)
        dirs[name] = folder
    return dirs


def search_dirs(run: BlockRun) -> list[Path]:
    dirs = [TREE / "mag"] + list(run.slice_dirs.values())
    if run.mag_dir:
        dirs.append(run.mag_dir)
    return dirs


def tree_lefs(macros: tuple[str, ...]) -> list[Path]:
    """The library tree's LEF a flow reads: the tech LEF, the cells, the used slices."""
    files = [TREE_LEF / f"{LIB_NAME}_tech.tlef", TREE_LEF / f"{LIB_NAME}.lef",
             *(TREE_LEF / f"{n}.lef" for n in macros)]
    missing = [p for p in files if not p.exists()]
    if missing:
        raise UserError(f"no {missing[0]}: run `make lib` first")
    return files


def liberty_files(macros: tuple[str, ...], corner: str = "tt") -> list[Path]:
    """The library tree's Liberty of one corner: the cells and the used slices."""
    files = [TREE_LIB / f"{LIB_NAME}_{corner}_3v30.lib",
             *(TREE_LIB / f"{n}_{corner}_3v30.lib" for n in macros)]
    missing = [p for p in files if not p.exists()]
    if missing:
        raise UserError(f"no {missing[0]}: run `make lib` first")
    return files


def merge_magic(def_path: Path, slice_dirs: dict[str, Path], work: Path, tech_lef: Path,
                top: str = TOP) -> Path:
    """Magic reads the library's tech LEF (layers, vias) and the routed DEF; the
    components resolve to our .mag cells and the slices' .mag on the search path.  Saves
    ``<top>.mag``."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    dirs = [TREE / "mag"] + list(slice_dirs.values())
    mag = work / f"{top}.mag"
    if mag.exists():
        mag.unlink()
    script = "\n".join([*(f"addpath {d.resolve()}" for d in dirs),
                        f"lef read {tech_lef.resolve()}",
                        f"def read {def_path.resolve()}",
                        f"save {top}"])
    res = tools.magic(script, work, log_name="def_read.log")
    if not mag.exists():
        raise CheckFailed(f"Magic wrote no {top}.mag (see {work}/def_read.log)")
    missing = re.findall(r"[Cc]ell (\S+) .*(?:not found|could not be found)", res.stdout)
    if missing:
        raise CheckFailed(f"Magic could not find cells {sorted(set(missing))} on its search path")
    return mag


def drt_violation_count(report: Path) -> int:
    if not report.exists():
        return -1
    return sum(1 for ln in report.read_text().splitlines() if ln.startswith("violation type"))


def run_openroad(run: BlockRun, fp: Floorplan, netlist: Path, lefs: list[Path],
                 liberty: list[Path], density: float = 0.6) -> Path:
    work = run.out / "openroad"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    tcl = render_tcl(fp, work, netlist, lefs, liberty, density, run.top)
    (work / "flow.tcl").write_text(tcl)
    log.info("OpenROAD: floorplan, taps, placement, PDN, routing (log: %s)", work / "openroad.log")
    res = tools.run(["openroad", "-no_init", "-no_splash", "-exit", str(work / "flow.tcl")],
                    cwd=work, timeout=3600, check=False, log_name="openroad.log")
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
    run.drt_violations = drt_violation_count(work / "drt_violations.rpt")
    wl = re.findall(r"^Total wire length = ([\d.]+) um", text, re.M)
    run.wirelength_um = float(wl[-1]) if wl else 0.0
    return def_path


def count_cells(def_text: str) -> dict[str, int]:
    out: dict[str, int] = {}
    for c in def_components(def_text):
        out[c.cell] = out.get(c.cell, 0) + 1
    return dict(sorted(out.items()))


def li1_pin_connections() -> int:
    """Connections of the block's netlist to leaf-cell pins drawn on li1 (from the cell
    LEF): each needs at least one mcon from the router."""
    macros = lefv.parse_lef(lefv.render_cell_lef())
    li1 = {(m, p.name) for m, mac in macros.items() for p in mac.pins
           if p.shapes and all(lay == "li1" for lay, _b in p.shapes)}
    return sum(1 for _i, cell, conn in block_netlist().instances for pin in conn
               if (cell, pin) in li1)


def check_merged(run: BlockRun, schematic: Path, work: Path, kit: bool = True
                 ) -> list[CheckResult]:
    """Magic DRC, LVS (extraction vs the Verilog netlist as SPICE) and the kit deck on
    the merged block in ``run.mag_dir``."""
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

    (work / "gds").mkdir(parents=True, exist_ok=True)
    step("magic-drc", drc)
    step("lvs", lvs_check)
    if kit:
        step("klayout-kit", kit_check)
    return res


def run_block(out: Path, build_dir: Path | None = None, density: float = 0.6,
              kit: bool = True) -> BlockRun:
    """The whole flow (see the module docstring); checks land in ``run.results``."""
    t_all = time.perf_counter()
    out = out.resolve()                 # the tools run in their own folders
    build_dir = build_dir.resolve() if build_dir is not None else None
    out.mkdir(parents=True, exist_ok=True)
    run = BlockRun(out)
    run.slice_dirs = _timed(run, "slices", lambda: ensure_slices(build_dir, out))
    views = out / "views"
    views.mkdir(parents=True, exist_ok=True)

    def make_views() -> tuple[list[Path], Path, Path]:
        # OpenROAD reads the library tree lib/umpa_hv/ and nothing else (tech LEF, cell
        # and slice LEF, tt Liberty); the block's own netlist is written here
        lefs = tree_lefs(tuple(MACROS.values()))
        bn = block_netlist()
        netlist = vv.write_text(views / f"{TOP}.v", block_verilog(bn))
        sch = vv.write_text(views / f"{TOP}.spice", verilog_to_spice(
            netlist.read_text(), TOP, {n: d / f"{n}.cdl" for n, d in run.slice_dirs.items()}))
        return lefs, netlist, sch

    lefs, netlist, schematic = _timed(run, "views", make_views)
    # the netlist's function, before any layout: iverilog against a + (b ^ SUB) + ci
    from umpassadder.slices.slice import Slice
    cells_v = vv.write_text(views / "umpa_hv.v", vv.render_cell_verilog())
    slice_v = [vv.write_text(views / f"{n}.v", vv.slice_module(Slice.from_name(n).netlist))
               for n in MACROS.values()]
    sim = _timed(run, "verilog-sim", lambda: vv.check_adder(
        [cells_v, *slice_v, netlist], TOP, BITS, out / "sim", cin="CI", cout="CO", sub="SUB"))
    sim.seconds = run.seconds["verilog-sim"]
    run.results.append(sim)
    cols = {n: lefv.parse_lef((TREE_LEF / f"{n}.lef").read_text())[n].width // SITE_W
            for n in MACROS.values()}
    run.floorplan = fp = floorplan(cols)
    run.def_path = _timed(run, "openroad", lambda: run_openroad(
        run, fp, netlist, lefs, liberty_files(tuple(MACROS.values())), density))
    def_text = run.def_path.read_text()
    run.counts = count_cells(def_text)
    nets = def_text.split("\nNETS", 1)[-1]
    run.l1m1_vias = len(re.findall(r"\bL1M1_PR\w*", nets))
    run.li1_wires = len(re.findall(r"\bli1 \( -?\d+ -?\d+ \) \(", nets))
    run.li1_pin_conns = li1_pin_connections()
    run.results.append(CheckResult(
        "drt", TOP, run.drt_violations == 0,
        f"{run.drt_violations} detailed-routing violations" if run.drt_violations >= 0
        else "no violation report", run.openroad_steps.get("detailed_route", 0.0),
        figures={"violations": run.drt_violations}))
    lu = tap_check(def_text)
    run.results.append(lu)
    log.info("DEF: %d components, %d drt violations; Magic merge and checks", len(def_components(def_text)),
             run.drt_violations)
    run.mag_dir = out / "magic"
    _timed(run, "merge", lambda: merge_magic(run.def_path, run.slice_dirs, run.mag_dir,  # type: ignore[arg-type]
                                             lefs[0], run.top))
    run.results += check_merged(run, schematic, out / "checks", kit=kit)
    run.seconds["total"] = time.perf_counter() - t_all
    return run


# ---------------------------------------------------------------------------- planted faults
FAULTS = ("open-net", "narrow-met1", "missing-tap")


def plant(def_text: str, kind: str) -> tuple[str, str]:
    """A damaged copy of a routed DEF and what was done to it.

    open-net: the routing of the carry net c8 (fa7 -> csa4 C0) is removed (LVS must fail);
    narrow-met1: a 0.10 um wide met1 wire (met1.1 is 0.14) is added to VGND in the die
    margin (Magic DRC and the kit deck must fail); missing-tap: the tap nearest to a logic
    cell is removed (the latch-up tap check must fail)."""
    if kind == "open-net":
        pat = re.compile(r"^(\s*- c8 (?:\( [^)]* \) ?)+)\+ USE SIGNAL\s*\+ ROUTED.*?;", re.S | re.M)
        new, n = pat.subn(r"\1+ USE SIGNAL ;", def_text)
        if n != 1:
            raise CheckFailed("planted fault: net c8 not found routed in the DEF")
        return new, "routing of net c8 removed"
    if kind == "narrow-met1":
        anchor = "\n    - VGND "
        i = def_text.find(anchor, def_text.find("SPECIALNETS"))
        j = def_text.find("\n", def_text.find("+ ROUTED", i))
        if i < 0 or j < 0:
            raise CheckFailed("planted fault: no routed VGND special net in the DEF")
        wire = "\n      NEW met1 100 + SHAPE STRIPE ( 1000 1000 ) ( 3000 1000 )"
        return def_text[:j] + wire + def_text[j:], "met1 wire 0.10 um wide at (1.0-3.0, 1.0) um"
    if kind == "missing-tap":
        comps = def_components(def_text)
        taps = [c for c in comps if c.cell == "umpa_tap"]
        logic = [c for c in comps if c.cell in library.CELL_NAMES
                 and c.cell not in ("umpa_tap", "umpa_end", "umpa_fa_mirror")]
        if not taps or not logic:
            raise CheckFailed("planted fault: no tap or no logic cell in the DEF")
        pairs = [(abs(t.x - c.x), t.name) for c in logic for t in taps if t.y == c.y]
        if not pairs:
            raise CheckFailed("planted fault: no logic cell shares a row with a tap")
        victim = min(pairs)[1]
        pat = re.compile(rf"^\s*- {re.escape(victim)} umpa_tap .*?;\n", re.M)
        new, n = pat.subn("", def_text)
        if n != 1:
            raise CheckFailed(f"planted fault: tap {victim} not found")
        new = re.sub(r"^COMPONENTS (\d+) ;", lambda m: f"COMPONENTS {int(m.group(1)) - 1} ;",
                     new, count=1, flags=re.M)
        return new, f"tap {victim} removed"
    raise UserError(f"unknown planted fault {kind!r} (known: {', '.join(FAULTS)})")


def planted_faults(run: BlockRun, work: Path) -> list[CheckResult]:
    """Each fault on a copy of the run's DEF; ok = caught by the check that must catch it."""
    assert run.def_path
    work = work.resolve()
    text = run.def_path.read_text()
    schematic = run.out / "views" / f"{TOP}.spice"
    out = []
    for kind in FAULTS:
        log.info("planted fault %s", kind)
        t0 = time.perf_counter()
        bad, what = plant(text, kind)
        fw = work / kind
        if fw.exists():
            shutil.rmtree(fw)
        fw.mkdir(parents=True)
        (fw / f"{TOP}.def").write_text(bad)
        if kind == "missing-tap":
            results = [tap_check(bad)]
            want = {"lu-taps"}
        else:
            frun = BlockRun(fw, slice_dirs=dict(run.slice_dirs))
            frun.mag_dir = fw / "magic"
            merge_magic(fw / f"{TOP}.def", run.slice_dirs, frun.mag_dir,
                        tree_lefs(tuple(MACROS.values()))[0])
            results = check_merged(frun, schematic, fw / "checks", kit=kind == "narrow-met1")
            want = {"lvs"} if kind == "open-net" else {"magic-drc", "klayout-kit"}
        failed = {r.check for r in results if not r.ok}
        caught = want <= failed
        detail = (f"{what}: caught by {', '.join(sorted(want))}" if caught else
                  f"{what}: NOT caught (failed checks: {sorted(failed) or 'none'}; wanted {sorted(want)})")
        extra = "; ".join(r.detail.split(" see ")[0][:120] for r in results if r.check in want)
        out.append(CheckResult("fault", kind, caught, f"{detail} [{extra}]",
                               time.perf_counter() - t0))
    return out


# ---------------------------------------------------------------------------- report
def report_md(run: BlockRun, faults: list[CheckResult], png: Path | None) -> str:
    fp = run.floorplan
    assert fp
    die, core = fp.die, fp.core
    w, h = (die[2] - die[0]) / 1000, (die[3] - die[1]) / 1000
    cw, ch = (core[2] - core[0]) / 1000, (core[3] - core[1]) / 1000
    logic = {c: n for c, n in run.counts.items() if c not in ("umpa_tap", "umpa_end")}
    n_logic = sum(logic.values())
    lines = [f"# {TOP}: OpenROAD block of our own HV cells",
             "",
             "Generated by `umpassadder block` (src/umpassadder/views/block.py) -- do not edit.",
             "",
             "S = A + (B xor {16{SUB}}) + CI over 16 bits, CO = carry out: operand conditioning "
             "(umpa_inv_x1 + umpa_c2 per bit pair), bits 0-3 the mapped ripple4_nmos netlist, "
             "bits 4-6 ripple3_tg, bit 7 umpa_fa_mirror, bits 8-11 a csa4_hybrid macro, bits "
             "12-15 a mirror4 macro, carry out through umpa_rinv_x2 and umpa_rinv_x4.",
             "",
             "## Size",
             "",
             f"* die {w:.2f} x {h:.2f} um = {w * h:.0f} um^2; core {cw:.2f} x {ch:.2f} um "
             f"({fp.rows} rows of {H / 1000:.2f} um, {fp.cols} columns of {SITE_W / 1000:.2f} um)",
             f"* instances: {sum(run.counts.values())} = {n_logic} logic (2 macros) + "
             f"{run.counts.get('umpa_tap', 0)} taps + {run.counts.get('umpa_end', 0)} umpa_end "
             "(row ends and fillers)",
             f"* detailed routing: {run.drt_violations} violations; {run.li1_pin_conns} "
             f"connections to li1 pins, reached by {run.l1m1_vias} mcon (L1M1) vias; "
             f"{run.li1_wires} li1 wires"
             + (f"; wire length {run.wirelength_um:.0f} um" if run.wirelength_um else ""),
             "",
             "| cell | count |", "|---|---:|"]
    lines += [f"| {c} | {n} |" for c, n in run.counts.items()]
    lines += ["", "## Checks", "", "| check | result | detail | seconds |", "|---|---|---|---:|"]
    for r in run.results:
        lines.append(f"| {r.check} | {'PASS' if r.ok else 'FAIL'} | {r.detail.replace('|', '/')} | "
                     f"{r.seconds:.1f} |")
    if faults:
        lines += ["", "## Planted faults (each on a copy of the routed DEF)", "",
                  "| fault | caught | detail | seconds |", "|---|---|---|---:|"]
        for r in faults:
            lines.append(f"| {r.item} | {'yes' if r.ok else 'NO'} | {r.detail.replace('|', '/')} | "
                         f"{r.seconds:.1f} |")
    lines += ["", "## Run time (s, measured)", "", "| step | seconds |", "|---|---:|"]
    for k, v in run.seconds.items():
        lines.append(f"| {k} | {v:.1f} |")
    lines += ["", "OpenROAD steps:", "", "| step | seconds |", "|---|---:|"]
    for k, v in run.openroad_steps.items():
        lines.append(f"| {k} | {v:.2f} |")
    lines += ["", "## Notes", "",
              "* LEF and Liberty: the library tree's own (lib/umpa_hv/lef/umpa_hv.lef: technology "
              "from our rule table, the site, every cell and the two slices' macros; "
              "lib/umpa_hv/lib: the typical corner); nothing of the kit's libraries is read. "
              "Tracks: li1/met1/met2 on our 0.46 um grid "
              "(met1 offset 0.23 from every row, met2 on the site boundaries), met3 and met4 "
              "the hd pitches.",
              "* Pin access: our signal pins are li1 strips. li1 is a routing layer of the "
              "tech LEF but routing is limited to met1..met4; the detailed router drops an "
              "mcon via (L1M1_PR*) from met1 onto the li1 strip (counts above, from the DEF); "
              "LVS proves every pin connected.",
              "* Taps: per row like the slices (first after the row end, then every TAP_PITCH "
              "columns, one more at the far end when needed); the lu-taps check measures it on "
              "the DEF. OpenROAD's checkerboard tapcell left the short odd-row segments beside "
              "the macros without a tap, so it is not used.",
              "* Macros sit on an even row boundary (their edge rails are VGND like an even "
              "row's); their rails join the rows' rails through the row-end cells by abutment.",
              "* Merge: Magic reads the tech LEF and the DEF with our .mag cells and the slices' "
              ".mag on its search path (hierarchical); DRC and extraction run on that, the kit "
              "deck on its GDS."]
    if png:
        lines += ["", f"![{TOP}]({png.name})"]
    return "\n".join(lines) + "\n"


_PICTURE = r"""
import pya
keep = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
view = pya.LayoutView()
view.load_layout(GDS, True)
if LYP:
    view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    info = view.cellview(0).layout().get_info(lp.layer_index()) if lp.layer_index() >= 0 else None
    lp.visible = bool(info) and (info.layer, info.datatype) in keep
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, W, HT)
"""


def picture(gds: Path, png: Path, width: int = 1600, height: int = 900) -> Path:
    """PNG of the merged block (KLayout), only nwell, diff, poly, li1, met1..met3 shown
    (the per-cell HVI outlines of the ~1000 one-column fillers would hide the rest)."""
    lyp = tools.TECH / "klayout" / "tech" / f"{tools.PDK}.lyp"
    script = (f"GDS = {str(gds.resolve())!r}\nPNG = {str(png.resolve())!r}\n"
              f"LYP = {str(lyp) if lyp.exists() else ''!r}\nW = {width}\nHT = {height}\n" + _PICTURE)
    png.parent.mkdir(parents=True, exist_ok=True)
    work = gds.parent
    py = work / "_picture.py"
    py.write_text(script)
    tools.run(["klayout", "-zz", "-r", str(py)], cwd=work, timeout=300, log_name="_picture.log")
    if not png.exists():
        raise CheckFailed(f"KLayout wrote no {png} (see {work}/_picture.log)")
    return png
