"""The slice schematic (CDL) for LVS: the leaf cells' hand-written CDL plus a top
subcircuit wiring instances as the mapped netlist says (never read from the layout).

A slice's port order (``slice_ports``) is part of its contract: the CDL's subcircuit
line, the layout's port numbers (``slices.draw``), the Verilog module and the LEF and
Liberty pin lists follow it (``verify.portorder`` checks each)."""
from __future__ import annotations

from pathlib import Path

from umpassadder.cells import library
from umpassadder.slices.netlist import SliceNetlist


def spice_lines(text: str) -> list[str]:
    """The statements of a CDL or SPICE text: ``+`` continuation lines joined, comment
    and blank lines left out."""
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    return lines


def subckt_ports(text: str, name: str) -> list[str] | None:
    """The ports of ``.subckt name`` in a CDL or SPICE text, in order (parameters ``k=v``
    left out); None when the text has no such subcircuit.  The one reader of a
    subcircuit line (each caller names its own error)."""
    for line in spice_lines(text):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            return [t for t in tok[2:] if "=" not in t]
    return None


def file_subckt_ports(cdl: Path, cell: str) -> list[str]:
    """``subckt_ports`` of a CDL file (none there: ValueError)."""
    ports = subckt_ports(cdl.read_text(), cell)
    if ports is None:
        raise ValueError(f"{cdl} has no .subckt {cell}")
    return ports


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
        cport = file_subckt_ports(library.spec(inst.cell).cdl, inst.cell)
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
