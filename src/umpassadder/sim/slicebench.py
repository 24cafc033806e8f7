"""The ngspice deck of a slice bench: sources ahead of the input drivers, the flattened
slice with its loads and meters, the header (models, options) and the control block;
the deck is compacted and its model library trimmed per the sliceconfig switches."""
from __future__ import annotations

import logging
import re
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder import tools
from umpassadder.cells import library
from umpassadder.errors import CheckFailed
from umpassadder.sim.netlist import Subckt, find_keeper
from umpassadder.sim import sliceconfig as cfg
from umpassadder.sim.sliceconfig import TEMP_C, EDGE, C_OUT, DRIVER, GMIN, TSTEP
from umpassadder.sim.slicevectors import inputs, outputs, Vector, pins, Probe
from umpassadder.sim.extraction import Extracted, Namer, flatten
from umpassadder.sim.compaction import compact_netlist
from umpassadder.sim.modellib import model_lib

log = logging.getLogger(__name__)


# ---------------------------------------------------------------- bench

@dataclass
class Bench:
    lines: list[str] = field(default_factory=list)
    saves: list[str] = field(default_factory=list)
    control: list[str] = field(default_factory=list)


def _pwl(values: list[float], period: float, vdd: float) -> str:
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = k * period
            pts += [(t, values[k - 1]), (t + EDGE, values[k])]
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


def _driver(drv: Subckt, inst: str, a: str, y: str, supply: str) -> str:
    conn = {"A": a, "Y": y, "VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"}
    nodes = []
    for p in drv.ports:
        names = [p] + [m for m, k in drv.equiv.items() if k == p]
        hit = next((conn[n] for n in names if n in conn), None)
        if hit is None:
            raise CheckFailed(f"extracted {DRIVER} has an unexpected port {p}")
        nodes.append(hit)
    return f"X{inst} {' '.join(nodes)} drv_inv"


@dataclass
class Dut:
    """One flattened copy of the slice in a bench."""
    prefix: str
    namer: Namer
    probes: dict[str, str]            # probe label -> bench node


def _add_dut(b: Bench, ex: Extracted, drv: Subckt, prefix: str, suffix: str, vdd: float,
             probes: list[Probe], seq_inputs: list[str], ideal_rails: bool = False) -> Dut:
    ins, outs = inputs(), outputs()
    ports = {p: f"{prefix}{p.lower()}" for p in ins + outs}
    ports["VGND"] = "0"
    ports["VPWR"] = f"{prefix}vpwr"
    missing = [p for p in ins + outs + ["VGND", "VPWR"] if p not in ex.top_ports]
    if missing:
        raise CheckFailed(f"{ex.top}: the extracted slice has no port {', '.join(missing)}")
    namer = Namer(ports, prefix)
    cells = ex.cells_of
    expose: dict[str, str] = {}
    pr: dict[str, str] = {}
    for p in probes:
        cell = cells.get(p.inst, "")
        sub = ex.subckts.get(cell)
        node = ex.inst.get(p.inst, {}).get(p.port)
        if sub is None:
            continue
        if p.net is not None:
            if node is not None:
                pr[p.label] = namer(node)
            continue
        # an internal node: the keeper's node in this extraction (with R it is a terminal
        # of the keeper pfet, not the port of the C extraction)
        k = find_keeper(sub, library.spec(cell).outputs)
        if k is None:
            continue
        if k.node in sub.ports:
            inode = ex.inst[p.inst].get(k.node)
            if inode is not None:
                pr[p.label] = namer(inode)
        else:
            expose[cell] = k.node
            pr[p.label] = f"{prefix}k_{p.inst.lower()}"
    defs, body = flatten(ex, namer, suffix, ideal_rails, expose)
    b.lines += defs
    b.lines.append(f"Vvpwr_{prefix or 'm'} {prefix}vpwr 0 DC {vdd:g}")
    b.lines.append(f"Vdrv_{prefix or 'm'} {prefix}vdrv 0 DC {vdd:g}")
    for p in ins:
        src = f"src_{p.lower()}"
        mid = f"{prefix}d_{p.lower()}"
        b.lines.append(_driver(drv, f"drv_{prefix}{p.lower()}", src, mid, f"{prefix}vdrv"))
        # 0 V meter: the current the driver pushes into the slice input
        b.lines.append(f"Vin_{prefix}{p.lower()} {mid} {ports[p]} 0")
    b.lines += body
    for o in outs:
        b.lines.append(f"Cload_{prefix}{o.lower()} {ports[o]} 0 {C_OUT:g}")
    b.saves += [f"v({ports[p]})" for p in ins + outs] + [f"v({n})" for n in pr.values()]
    tag = prefix or "m"
    b.saves += [f"i(vvpwr_{tag})"] + [f"i(vin_{prefix}{p.lower()})" for p in ins]
    return Dut(prefix, namer, pr)


def _header(b: Bench, name: str, corner: str, vdd: float, period: float, note: str) -> None:
    b.lines += [f"* {name} corner {corner} VDD {vdd:g} T {TEMP_C:g} C period {period:g} {note}",
                f".lib {tools.pdk_file(tools.SPICE_LIB)} {corner}", f".temp {TEMP_C:g}",
                f".option gmin={GMIN:g} trtol={cfg.TRTOL:g}{' klu' if cfg.KLU else ''}"]


def _sources(b: Bench, seq: list[Vector], period: float, vdd: float,
             dc: Vector | None = None) -> None:
    """Ideal sources ahead of the (inverting) input drivers: the source carries NOT bit."""
    for p in inputs():
        vals = [vdd * (1 - pins(v)[p]) for v in seq]
        dcv = vdd * (1 - pins(dc)[p]) if dc else vals[0]
        b.lines.append(f"Vsrc_{p.lower()} src_{p.lower()} 0 DC {dcv:g} {_pwl(vals, period, vdd)}")


def _deck(b: Bench, tstop: float, raw: str, period: float, compact: bool | None = None,
          work: Path | None = None) -> str:
    tmax = min(cfg.TMAX, period / 4)
    ctl = [".control", "set filetype=binary", f"tran {TSTEP:g} {tstop:.6g} 0 {tmax:.4g}",
           f"write {raw} " + " ".join(["time"] + b.saves)] + b.control + [".endc", ".end"]
    lines = b.lines
    if cfg.COMPACT if compact is None else compact:
        metered = {m.group(1).lower() for s in b.saves for m in [re.fullmatch(r"i\((\S+)\)", s)]
                   if m}
        lines, n = compact_netlist(b.lines, metered, cfg.RC_TAU_MAX)
        if n:
            log.debug("bench compacted: R %d -> %d -> %d, C %d -> %d -> %d, %d quick nodes "
                      "removed", n["r_before"], n["r_merged"], n["r_after"], n["c_before"],
                      n["c_merged"], n["c_after"], n["quick_nodes"])
    k = next((i for i, ln in enumerate(lines) if ln.startswith(".lib ")), None)
    if cfg.TRIM_MODELS and work is not None and k is not None:
        devices = {t for ln in "\n".join(lines).splitlines() if ln[:1] in "Xx"
                   for t in ln.split() if t.startswith("sky130_fd_pr__")}
        corner = lines[k].split()[-1]
        lib = model_lib(corner, devices, work / "models") if devices else None
        if lib is not None:
            lines = [*lines[:k], f".lib {lib} {corner}", *lines[k + 1:]]
    return "\n".join(lines + [".save " + " ".join(b.saves)] + ctl) + "\n"
