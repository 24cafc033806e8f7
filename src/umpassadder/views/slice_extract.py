"""Magic RC extraction of a built slice that gives the same netlist every time.

Magic orders its output and sums its capacitances along hash tables of memory addresses:
with another environment, another folder of inputs or randomised addresses, the same
layout came out with other element orders, other split-net numbers and a capacitance
differing in its 6th digit (measured: csa4_hybrid, 1.38396f / 1.38395f on C4).  Here the
layouts are copied into the extraction folder (``addpath .``) and Magic runs with address
randomisation off (``setarch -R``) in a fixed environment (``env -i`` with PATH, HOME,
PDK_ROOT and PDK only): the same layout gave the same bytes from different folders and
parent environments.  The script is that of ``verify.magic_flow.extract`` (mode rc); the
netlist is parsed as ``sim.slicesim.extract`` parses it.
"""
from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from umpassadder import tools
from umpassadder.errors import CheckFailed
from umpassadder.sim import slicesim as ss
from umpassadder.sim.netlist import parse
from umpassadder.slices.netlist import SliceNetlist

EXTRACT_MODE = "rc"
IDEAL_RAILS = True            # the top cell's VGND/VPWR resistor mesh dropped (measured: no effect)
INPUTS = tuple(ss.inputs())
OUTPUTS = tuple(ss.outputs())


@dataclass
class Prepared:
    """An extracted slice, ready for benches."""
    name: str
    ex: ss.Extracted
    netlist: SliceNetlist
    extract_s: float


def layout(name: str, build: Path, work: Path) -> ss.Layout:
    """The built slice under ``build`` (``<build>/<name>/<name>.mag``); not thread-safe
    (the slice's netlist is mapped and proved with z3)."""
    return ss.prepare(name, Path(work), Path(build))


_USE = re.compile(r"^use\s+(\S+)", re.M)
MAGIC_PATH = "/usr/local/bin:/usr/bin:/bin"     # the fixed environment Magic runs in
MAGIC_HOME = "/nonexistent"


def _magic_inputs(lay: ss.Layout) -> dict[str, Path]:
    """Cell name -> .mag file of the slice and every cell it uses (recursively), found
    along the layout's search path as Magic would (first folder that has it)."""
    found: dict[str, Path] = {}
    todo = [lay.name]
    while todo:
        cell = todo.pop()
        if cell in found:
            continue
        path = next((Path(d) / f"{cell}.mag" for d in [lay.folder, *lay.search]
                     if (Path(d) / f"{cell}.mag").exists()), None)
        if path is None:
            raise CheckFailed(f"{lay.name}: no {cell}.mag on the search path")
        found[cell] = path
        todo += sorted(set(_USE.findall(path.read_text())))
    return found


def extract_rc(lay: ss.Layout, work: Path) -> ss.Extracted:
    """Magic RC extraction of the slice in ``work`` (emptied first); see the module
    docstring for why it runs this way."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for cell, path in sorted(_magic_inputs(lay).items()):
        shutil.copyfile(path, work / f"{cell}.mag")
    out = work / f"{lay.name}.rc.spice"
    script = "\n".join([
        "addpath .", f"load {lay.name}", "select top cell", "extract path .",
        "extract do local", "extract do capacitance", "extract do coupling",
        "extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
        "extresist tolerance 10", "extresist all", "ext2spice lvs", "ext2spice cthresh 0",
        "ext2spice rthresh 0", "ext2spice extresist on", "ext2spice subcircuit top on",
        f"ext2spice -o {out.name}", "quit -noprompt"]) + "\n"
    (work / "_run.tcl").write_text(script)
    rc = tools.pdk_file(tools.MAGICRC)
    cmd = ["env", "-i", f"PATH={MAGIC_PATH}", f"HOME={MAGIC_HOME}",
           f"PDK_ROOT={tools.PDK_ROOT}", f"PDK={tools.PDK}", tools.which("setarch"), "-R",
           tools.which("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), "_run.tcl"]
    tools.run(cmd, cwd=work, timeout=600, log_name="extract_rc.log")
    if not out.exists():
        raise CheckFailed(f"Magic wrote no netlist for {lay.name} (see {work}/extract_rc.log)")
    return _parse_extracted(lay.name, out, work)


def _parse_extracted(top_name: str, path: Path, work: Path) -> ss.Extracted:
    """The extracted netlist as ``slicesim.Extracted`` (as ``slicesim.extract`` parses)."""
    blocks, order = ss.subckt_blocks(path, top_name)
    broken = ss.rc_split_nets({n: b[1:] for n, b in blocks.items() if n != top_name})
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
    return ss.Extracted("rc", path, top_name, top[0].split()[2:], defs, body, subckts, inst)


def prepare(name: str, build: Path, work: Path, lay: ss.Layout | None = None) -> Prepared:
    """The built slice under ``build``, RC-extracted (``lay``: from :func:`layout`)."""
    t0 = time.monotonic()
    lay = lay or layout(name, build, work)
    ex = extract_rc(lay, Path(work) / f"ext_{EXTRACT_MODE}")
    missing = [p for p in INPUTS + OUTPUTS + ("VGND", "VPWR") if p not in ex.top_ports]
    if missing:
        raise CheckFailed(f"{name}: the extracted slice has no port {', '.join(missing)}")
    return Prepared(name, ex, lay.netlist, time.monotonic() - t0)


