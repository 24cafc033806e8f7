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
* every static cell in real logic: a small registered circuit on A3..A0, B3..B0, CI and a
  clock CLK, outputs Z0..Z7 from D flip-flops (``views.block_static``: a 4-bit sum and
  carry, two detect functions and the carry out of a + b, checked against its model in
  iverilog);
* one spare instance of each remaining logic cell the mapped parts do not use (inputs on
  block inputs, outputs open), so the block places and routes the whole library;
* taps (``umpa_tap``) and row ends (``umpa_end``, also the filler) placed by the flow.

So S = A + (B xor {16{SUB}}) + CI, CO = carry out (16 bits); Z = the static circuit's
registered outputs.

Flow (``views/block/flow.tcl``, filled in here): the library tree lib/umpa_hv/ and nothing
else, read through the globs a user is told to use (``lef/*.lef`` = lef/umpa_hv.lef:
technology from our rule table, the site, every cell and slice; ``lib/*_tt_3v30.lib``: the
tt Liberty of the cells and the slices) + the block's Verilog netlist; floorplan on our site; tracks on our 0.46 um grid; the two macros fixed
on even row boundaries (their edge rails are VGND like an even row's); tapcell with our
tap and end cells at a per-row tap pitch from the slices' TAP_PITCH; global + detailed
placement; fillers; PDN (met1 rails on the rows, met2 straps); global + detailed routing
on met1..met4 (the slices are opaque up to met3); DEF.  Merge: Magic reads the tech LEF
(lef/umpa_hv_tech.tlef) and the DEF with the tree's mag/ (cells and slices) on its search
path and saves a hierarchical ``umpa_block.mag``; the checks run on it (Magic DRC,
extraction -> netgen LVS against the Verilog netlist converted to SPICE with the
subcircuits of cdl/umpa_hv.cdl) and on its GDS (kit deck).
"""
from __future__ import annotations

import logging
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder.cells import library
from umpassadder.errors import UserError
from umpassadder.slices.problem import END_W, TAP_PITCH, TAP_W
from umpassadder.tech.pitch import H, SITE_W, TRACK
from umpassadder.tech.rules import R
from umpassadder.verify.result import CheckResult
from umpassadder.views import verilog as vv

log = logging.getLogger(__name__)

TOP = "umpa_block"
BITS = 16
MACROS = {"u_csa": "csa4_hybrid", "u_mir": "mirror4"}
TEMPLATE = Path(__file__).resolve().parent / "block" / "flow.tcl"
SUPPLY = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}


@dataclass
class BlockNetlist:
    """The block's netlist: ports and (instance, cell, pin -> net) in order."""

    name: str
    inputs: list[str]
    outputs: list[str]
    instances: list[tuple[str, str, dict[str, str]]] = field(default_factory=list)

    def add(self, inst: str, cell: str, conn: dict[str, str]) -> None:
        """Add one instance (a repeated instance name is a ValueError)."""
        if any(i == inst for i, _c, _n in self.instances):
            raise ValueError(f"duplicate instance {inst}")
        self.instances.append((inst, cell, conn))

    def cells(self) -> dict[str, int]:
        """Instances per cell type."""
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
    from umpassadder.views.block_static import add_static_logic
    add_static_logic(bn)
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
    """The block's structural Verilog (one module, named connections)."""
    return ("// generated by umpassadder.views.block -- do not edit\n`timescale 1ns / 1ps\n"
            + vv.structural_module(bn.name, bn.inputs, bn.outputs, bn.instances,
                                   "S = A + (B ^ {16{SUB}}) + CI, CO = carry out; "
                                   "Z: registered static circuit (views.block_static)"))


# ---------------------------------------------------------------------------- Verilog -> SPICE
_INST = re.compile(r"^\s*(\w+)\s+(\\\S+ |\w+)\s*\((.*)\)\s*;\s*$")
_MOD = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;")
_DIR = re.compile(r"^\s*(input|output)\s+(\w+)\s*;")
_CONN = re.compile(r"\.(\w+)\((\\\S+ |\w+)\)")


def subckt_ports(cdl_text: str, cell: str) -> list[str]:
    """Port order of ``.subckt cell`` in a CDL text (missing: UserError)."""
    from umpassadder.slices.cdl import subckt_ports as read
    ports = read(cdl_text, cell)
    if ports is None:
        raise UserError(f"no .subckt {cell} in the CDL")
    return ports


def subckt_text(cdl_text: str, cell: str) -> str:
    """The whole ``.subckt cell ... .ends`` block of a CDL text (missing: UserError)."""
    m = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b.*?$", cdl_text, re.S | re.M | re.I)
    if not m:
        raise UserError(f"no .subckt {cell} in the CDL")
    return m.group(0)


def parse_structural(vtext: str) -> tuple[str | None, list[str],
                                           list[tuple[str, str, dict[str, str]]]]:
    """Our structural Verilog (one module, named ports, instances only): the module's
    name, its ports and its instances (name, cell, pin -> net)."""
    mod = None
    ports: list[str] = []
    insts: list[tuple[str, str, dict[str, str]]] = []
    # one statement per line whatever the writer's layout (yosys breaks long statements)
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", vtext, flags=re.S))
    text = re.sub(r"^\s*`[^\n]*", "", text, flags=re.M)       # compiler directives
    if re.search(r"^\s*assign\b", text, re.M):
        raise UserError("the structural Verilog reader reads instances only (an assign is "
                        "in the netlist)")
    for line in (" ".join(st.split()) + ";" for st in text.split(";")):
        m = _MOD.match(line)
        if m:
            if mod is not None:
                raise UserError("the structural Verilog reader reads one module")
            mod = m.group(1)
            ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
            continue
        m = _INST.match(line)
        if m and m.group(1) not in ("module", "input", "output", "wire"):
            conn = {p: n.strip().lstrip("\\") for p, n in _CONN.findall(m.group(3))}
            insts.append((m.group(2).strip().lstrip("\\"), m.group(1), conn))
    return mod, ports, insts


def subckt_closure(cdl_text: str, roots: list[str]) -> list[str]:
    """The subcircuits of ``roots`` and of everything they instantiate, each once, every
    one after the subcircuits it uses (a name missing from the CDL: UserError)."""
    names = {m.lower(): m for m in re.findall(r"^\.subckt (\S+)", cdl_text, re.M | re.I)}
    done: list[str] = []
    out: list[str] = []

    def visit(cell: str, depth: int = 0) -> None:
        if cell in done:
            return
        if depth > 20:
            raise UserError(f"subcircuit {cell} instantiates itself")
        text = subckt_text(cdl_text, cell)
        for line in text.splitlines()[1:]:
            tok = line.split()
            if tok and tok[0][:1].upper() == "X" and tok[-1].lower() in names \
                    and "=" not in tok[-1]:
                visit(names[tok[-1].lower()], depth + 1)
        done.append(cell)
        out.append(text)

    for r in roots:
        visit(r)
    return out


def verilog_to_spice(vtext: str, top: str, cdl_text: str) -> str:
    """Convert our structural Verilog (one module, named ports) to a SPICE netlist.

    Every instance takes its port order (and supply pins: VGND/VNB -> VGND, VPB/VPWR ->
    VPWR) from its subcircuit in ``cdl_text`` (the library's CDL: the cells' hand-written
    subcircuits and the slices' tops); the subcircuits used are included, each once."""
    mod, ports, insts = parse_structural(vtext)
    if mod != top:
        raise UserError(f"the Verilog holds module {mod!r}, not {top!r}")
    used = sorted({c for _i, c, _n in insts} | {"umpa_tap", "umpa_end"})
    out = [f"* {top}: from its Verilog netlist, with the library's CDL subcircuits"]
    out += subckt_closure(cdl_text, used)
    out.append(f".subckt {top} {' '.join(ports)} VGND VPWR")
    for inst, cell, conn in insts:
        order = subckt_ports(cdl_text, cell)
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
        """Core area (x0, y0, x1, y1) nm: the rows inside the margins."""
        return (self.margin_x, self.margin_y, self.margin_x + self.cols * SITE_W,
                self.margin_y + self.rows * H)

    @property
    def die(self) -> tuple[int, int, int, int]:
        """Die area (x0, y0, x1, y1) nm: the core with its margins."""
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


def tap_tail_cols() -> int:
    """Columns from the last tap of a row to the place a final tap would take (before the
    row end) that the row's tail may hold without that tap: every diffusion up to the row
    end within LU_TAP_DIST of the last tap's narrower tap diffusion (p-diffusion needs the
    n-tap).  Half a tap pitch was too many: 7 cells of csa32_tg stood 0.01 um beyond."""
    from umpassadder.cells.generate import drawing
    _d, b = drawing("umpa_tap")
    assert b and b.taps
    reach = R.LU_TAP_DIST.nm + min(t1 for _t0, t1 in b.taps)   # from the last tap's left edge
    return (reach - TAP_W * TRACK) // TRACK


def render_tcl(fp: Floorplan, out: Path, netlist: Path, lefs: list[Path],
               liberty: list[Path] = (), density: float = 0.6, top: str = TOP) -> str:
    """The OpenROAD script (``block/flow.tcl`` filled in): the given LEF and Liberty, the
    netlist, floorplan, macro placement, taps, placement, PDN, routing, DEF into ``out``."""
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
        "tap_tail": str(tap_tail_cols()),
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
    """One placed DEF component: instance, cell, origin (nm) and orientation."""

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
    """The DEF's database units per micron (must be 1000: UserError otherwise)."""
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
        # per tap type (the k-th tap diffusion of a cell: the tap cell's p-tap, n-tap)
        reaches: dict[int, list[tuple[int, int]]] = {}
        for c in cs:
            if c.cell not in width:
                continue
            for k, (t0, t1) in enumerate(taps_of[c.cell]):
                if c.orient in ("FN", "S"):       # mirrored in x
                    t0, t1 = width[c.cell] - t1, width[c.cell] - t0
                reaches.setdefault(k, []).append((c.x + t0 - lu, c.x + t1 + lu))
        for c in cs:
            if c.cell not in width or c.cell in ("umpa_tap", "umpa_end"):
                continue
            checked += 1
            lo, hi = c.x, c.x + width[c.cell]
            # walk the union of each tap type's reaches over [lo, hi]; the type that
            # covers least decides (n-diffusion needs a p-tap, p-diffusion an n-tap)
            pos = hi if reaches else lo
            for reach in reaches.values():
                p_ = lo
                for r0, r1 in sorted(reach):
                    if r0 <= p_ < r1:
                        p_ = max(p_, r1)
                    if p_ >= hi:
                        break
                pos = min(pos, p_)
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
