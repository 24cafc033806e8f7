"""The slice schematic (CDL) for LVS: the leaf cells' hand-written CDL plus a top
subcircuit wiring instances as the mapped netlist says (never read from the layout)."""
from __future__ import annotations

from pathlib import Path

from umpassadder.cells import library
from umpassadder.slices.netlist import SliceNetlist


def _subckt_ports(cdl: Path, cell: str) -> list[str]:
    for line in cdl.read_text().splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise ValueError(f"{cdl} has no .subckt {cell}")


def slice_top_cdl(nl: SliceNetlist) -> str:
    """The slice's top subcircuit alone: one X line per instance, wired as the mapped
    netlist says (the cells' subcircuits are not included)."""
    ports = list(dict.fromkeys(p.name for p in nl.ports)) + ["VGND", "VPWR"]
    out = [f".subckt {nl.name} {' '.join(ports)}"]
    supply = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
    for inst in nl.instances:
        cport = _subckt_ports(library.spec(inst.cell).cdl, inst.cell)
        nets = [inst.conn.get(p) or supply[p] for p in cport]
        out.append(f"X{inst.name} {' '.join(nets)} {inst.cell}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def slice_cdl(nl: SliceNetlist) -> str:
    """The slice schematic: each used cell's hand CDL, then the top subcircuit."""
    cells = sorted({i.cell for i in nl.instances} | {"umpa_tap", "umpa_end"})
    out = [f"* {nl.name}: slice schematic from the mapped netlist (hand CDL of each leaf cell below)"]
    for c in cells:
        out.append(library.spec(c).cdl.read_text().rstrip())
    return "\n".join(out) + "\n" + slice_top_cdl(nl)


def write_cdl(nl: SliceNetlist, path: Path) -> Path:
    """Write :func:`slice_cdl` to ``path``; returns it."""
    path.write_text(slice_cdl(nl))
    return path
