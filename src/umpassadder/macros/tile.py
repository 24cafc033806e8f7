"""A macro's top cell and schematic: its slices by abutment, and its CDL.

Top cell (Magic): block ``k`` at (0, 4 k H), its column slice at (block width, 4 k H);
nothing is drawn between slices but the port labels of the macro: each block's A, B, S
renamed to the macro's bits (A0 .. A3 of block 1 become A4 .. A7), the carry-in on the
first column slice's bottom edge and the carry-out on the last one's top edge, VPWR and
VGND on the straps.  Rails meet at the seams; the seams themselves are the slices' own
edge ports.

Schematic (CDL, for LVS): the block's (the leaf cells' hand CDL and the block's top from
its mapped netlist), each column slice's top, and the macro's top wiring them as the
design says -- never read from the layout.
"""
from __future__ import annotations

import shutil
import tempfile
from pathlib import Path
from typing import Callable

from umpassadder import tools
from umpassadder.cells import library
from umpassadder.cells.geometry import Drawing, Rect
from umpassadder.cells.magfile import Placement as MagPlacement
from umpassadder.cells.magfile import normalise, port_labels, write_hier
from umpassadder.macros.netlists import block_ports
from umpassadder.slices.cdl import SLICE_SUPPLIES, slice_ports, slice_top_cdl
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.errors import CheckFailed
from umpassadder.tech.pitch import H



def port_order(bits: int) -> list[str]:
    """The macro's signal ports in its subcircuit line: per bit A, B, S; C0; C{bits}."""
    out = []
    for i in range(bits):
        out += [f"A{i}", f"B{i}", f"S{i}"]
    return out + ["C0", f"C{bits}"]


def macro_ports(bits: int) -> list[str]:
    """The macro's ports in the one order of its contract (subcircuit line, the top
    layout's port numbers): ``port_order``, then the supplies as the slices'
    (``slices.cdl.SLICE_SUPPLIES``)."""
    return port_order(bits) + list(SLICE_SUPPLIES)


def write_top(name: str, block: SliceNetlist, columns: list[SliceNetlist], block_cols: int,
              folder: Path, bits: int) -> Path:
    """``<name>_pl.mag`` (the slices placed) and ``<name>_labels.tcl`` in ``folder``; the
    slices' .mag must be there.  Returns the placement .mag (``finish`` makes the top)."""
    from umpassadder.tech.pitch import TRACK
    places: list[MagPlacement] = []
    labels = Drawing(name)
    x_col = block_cols * TRACK
    seen: set[str] = set()
    last = len(columns) - 1
    data_ports = {p.name for p in block.ports if p.side == "left"}     # A, B, S
    for k, col in enumerate(columns):
        y = k * block.rows * H
        places.append(MagPlacement(block.name, f"blk{k}", 0, y))
        places.append(MagPlacement(col.name, f"col{k}", x_col, y))
        ren = block_ports(block, k)
        for text, layer, (x0, y0, x1, y1) in port_labels(folder / f"{block.name}.mag"):
            if text in data_ports:
                new = ren[text]
            elif text in ("VGND", "VPWR") and text not in seen:
                new = text
            else:
                continue
            seen.add(new)
            r = Rect(x0 * 5, y0 * 5 + y, x1 * 5, y1 * 5 + y)
            labels.paint(layer, r)       # paint under the label so it joins the slice's net
            labels.label(new, layer, r, "inout", "signal")
        for text, layer, (x0, y0, x1, y1) in port_labels(folder / f"{col.name}.mag"):
            edge_bottom, edge_top = y0 == 0, y1 * 5 == block.rows * H
            want = (k == 0 and text == "C0" and edge_bottom) or \
                (k == last and text == f"C{bits}" and edge_top)
            if not want:
                continue
            r = Rect(x0 * 5 + x_col, y0 * 5 + y, x1 * 5 + x_col, y1 * 5 + y)
            labels.paint(layer, r)
            labels.label(text, layer, r, "inout", "signal")
            seen.add(text)
    missing = [p for p in macro_ports(bits) if p not in seen]
    if missing:
        raise ValueError(f"{name}: no label for port(s) {', '.join(missing)}")
    labels.number_ports(macro_ports(bits))
    write_hier(folder / f"{name}_pl.mag", places,
               {s.name: folder for s in [block, *columns]})
    (folder / f"{name}_labels.tcl").write_text(labels.to_tcl())
    return folder / f"{name}_pl.mag"


def write_cdl(name: str, block: SliceNetlist, columns: list[SliceNetlist],
              top_nets: list[tuple[SliceNetlist, dict[str, str]]], bits: int, path: Path) -> Path:
    """The macro's schematic; ``top_nets``: per instance of the top, the slice and its
    port -> macro net."""
    from umpassadder.cells import library
    cells = sorted({i.cell for nl in [block, *columns] for i in nl.instances}
                   | {"umpa_tap", "umpa_end"})
    text = [f"* {name}: conditional-sum macro schematic from its design (hand CDL of each "
            "leaf cell below)"]
    text += [library.spec(c).cdl.read_text().rstrip() for c in cells]
    text.append(f"* {block.name}: the carry-select block from its mapped netlist")
    text.append(slice_top_cdl(block).rstrip())
    done = {block.name}
    for col in columns:
        if col.name not in done:
            text.append(f"* {col.name}: carry-column slice from the design")
            text.append(slice_top_cdl(col).rstrip())
            done.add(col.name)
    text.append(f"* {name}: the macro from its design")
    text.append(f".subckt {name} {' '.join(macro_ports(bits))}")
    for k, (nl, nets) in enumerate(top_nets):
        conn = [nets.get(p, p) for p in slice_ports(nl)]
        text.append(f"X{k} {' '.join(conn)} {nl.name}")
    text.append(".ends")
    path.write_text("\n".join(text) + "\n")
    return path


def finish_top(name: str, work: Path, labels_tcl: str, width: int, height: int) -> None:
    """``<name>.mag`` in ``work`` from ``<name>_pl.mag`` (the slices placed): Magic adds
    the port labels (``labels_tcl``) and the fixed bounding box (``width`` x ``height``,
    Magic's internal units) and saves the top; the scratch files go."""
    dirs = [library.spec(c).folder for c in library.CELL_NAMES]
    script = "\n".join([*(f"addpath {p.resolve()}" for p in dirs), f"addpath {work.resolve()}",
                        "tech unlock *", f"load {name}_pl", f"cellname rename {name}_pl {name}",
                        "select top cell", "edit", labels_tcl,
                        f"property FIXED_BBOX {{0 0 {width} {height}}}", f"save {name}"])
    tools.magic(script, work, log_name="top.log")
    if not (work / f"{name}.mag").is_file():
        raise CheckFailed(f"{name}: Magic wrote no top cell (see {work / 'top.log'})")
    normalise(work / f"{name}.mag")
    for f in (f"{name}_pl.mag", f"{name}_labels.tcl"):
        (work / f).unlink(missing_ok=True)


def publish(out: Path, name: str, fill: Callable[[Path], set[str]]) -> Path:
    """A macro's folder ``out``, complete or not at all: ``fill`` writes everything into
    a scratch folder beside it and returns the leaf cells used (paths.tcl lists their
    folders); the scratch folder then takes ``out``'s place.  Returns the top .mag."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f".{name}_", dir=out.parent) as tmp:
        work = Path(tmp)
        cells = sorted(fill(work) | {"umpa_tap", "umpa_end"})
        (work / "paths.tcl").write_text("".join(f"addpath {library.spec(c).folder}\n"
                                                for c in cells))
        if out.exists():
            shutil.rmtree(out)
        work.rename(out)
        Path(tmp).mkdir()
    return out / f"{name}.mag"
