"""The slice schematic (CDL) for LVS: the leaf cells' hand-written CDL plus a top
subcircuit wiring instances as the mapped netlist says (never read from the layout).

A slice's port order (``slice_ports``) is part of its contract: the CDL's subcircuit
line, the layout's port numbers (``slices.draw``), the Verilog module and the LEF and
Liberty pin lists follow it (``verify.portorder`` checks each)."""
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


# the slice net each supply pin of a leaf cell is tied to
SUPPLY_NETS: dict[str, str] = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
# the slice's own supplies, after its signal ports
SLICE_SUPPLIES: tuple[str, ...] = ("VGND", "VPWR")


def slice_ports(nl: SliceNetlist) -> list[str]:
    """The slice's ports in the one order of its contract: the mapped netlist's ports in
    its order (a net on two edges once, where it first appears), then SLICE_SUPPLIES."""
    return list(dict.fromkeys(p.name for p in nl.ports)) + list(SLICE_SUPPLIES)


def slice_top_cdl(nl: SliceNetlist) -> str:
    """The slice's top subcircuit alone: one X line per instance, wired as the mapped
    netlist says (the cells' subcircuits are not included)."""
    out = [f".subckt {nl.name} {' '.join(slice_ports(nl))}"]
    for inst in nl.instances:
        cport = _subckt_ports(library.spec(inst.cell).cdl, inst.cell)
        nets = [inst.conn.get(p) or SUPPLY_NETS[p] for p in cport]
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
