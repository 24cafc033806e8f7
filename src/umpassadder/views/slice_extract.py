"""Magic RC extraction of a built slice that gives the same netlist every time.

Magic orders its output and sums its capacitances along hash tables of memory addresses:
with another environment, another folder of inputs or randomised addresses, the same
layout came out with other element orders, other split-net numbers and a capacitance
differing in its 6th digit (measured: csa4_hybrid, 1.38396f / 1.38395f on C4).
``verify.magic_flow.extract`` (mode rc) copies the layouts into the extraction folder and
runs Magic pinned (``tools.magic_pinned``): the same layout gave the same bytes from
different folders and parent environments.  The netlist is parsed as
``sim.extraction.extract`` parses it.
"""
from __future__ import annotations

import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from umpassadder.errors import CheckFailed
from umpassadder.sim import slicevectors as sv
from umpassadder.sim import extraction as sx
from umpassadder.sim.netlist import parse
from umpassadder.verify import magic_flow as mf
from umpassadder.slices.netlist import SliceNetlist

EXTRACT_MODE = "rc"
IDEAL_RAILS = True            # the top cell's VGND/VPWR resistor mesh dropped (measured: no effect)
INPUTS = tuple(sv.inputs())
OUTPUTS = tuple(sv.outputs())


@dataclass
class Prepared:
    """An extracted slice, ready for benches."""
    name: str
    ex: sx.Extracted
    netlist: SliceNetlist
    extract_s: float


def layout(name: str, build: Path, work: Path) -> sx.Layout:
    """The built slice under ``build`` (``<build>/<name>/<name>.mag``); not thread-safe
    (the slice's netlist is mapped and proved with z3)."""
    return sx.prepare(name, Path(work), Path(build))


def extract_rc(lay: sx.Layout, work: Path) -> sx.Extracted:
    """Magic RC extraction of the slice in ``work`` (emptied first): ``magic_flow.extract``
    in mode rc, which copies the layouts into ``work`` and runs Magic pinned."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    out = mf.extract(lay.name, [lay.folder, *lay.search], work, "rc")
    return _parse_extracted(lay.name, out, work)


def _parse_extracted(top_name: str, path: Path, work: Path) -> sx.Extracted:
    """The extracted netlist as ``extraction.Extracted`` (as ``extraction.extract`` parses)."""
    blocks, order = sx.subckt_blocks(path, top_name)
    broken = sx.rc_split_nets({n: b[1:] for n, b in blocks.items() if n != top_name})
    if broken:
        raise CheckFailed(f"{path}: RC extraction leaves nets in pieces: {', '.join(broken[:5])}")
    top = blocks[top_name]
    subckts = {n: parse(path, n, work / f"{n}.ext") for n in order if n != top_name}
    body = [ln for ln in top[1:] if not ln.split()[0].lower() == ".ends"]
    inst: dict[str, dict[str, str]] = {}
    for ln in body:
        tok = [t for t in ln.split() if "=" not in t]
        if tok[0][0].upper() == "X" and tok[-1] in subckts:
            inst[tok[0][1:]] = dict(zip(subckts[tok[-1]].ports, tok[1:-1]))
    defs = ["\n".join(blocks[n]) for n in order if n != top_name]
    return sx.Extracted("rc", path, top_name, top[0].split()[2:], defs, body, subckts, inst)


def prepare(name: str, build: Path, work: Path, lay: sx.Layout | None = None) -> Prepared:
    """The built slice under ``build``, RC-extracted (``lay``: from :func:`layout`)."""
    t0 = time.monotonic()
    lay = lay or layout(name, build, work)
    ex = extract_rc(lay, Path(work) / f"ext_{EXTRACT_MODE}")
    missing = [p for p in INPUTS + OUTPUTS + ("VGND", "VPWR") if p not in ex.top_ports]
    if missing:
        raise CheckFailed(f"{name}: the extracted slice has no port {', '.join(missing)}")
    return Prepared(name, ex, lay.netlist, time.monotonic() - t0)


