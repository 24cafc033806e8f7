"""A slice as a netlist of leaf-cell instances, assigned to bit rows.

Ports: data inputs/outputs of a bit (A_i, B_i, S_i) leave on met1 at the slice's left
edge in their bit's row; the carry enters at the bottom edge and leaves at the top edge
on met2 at the fixed carry column (tech/pitch.py), so slices tile by abutment.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from umpassadder.cells import library
from umpassadder.errors import UserError

POWER = ("VGND", "VPWR")


@dataclass
class Instance:
    """One placed leaf cell of a slice: cell, row, pin -> net."""

    name: str
    cell: str
    row: int
    conn: dict[str, str]          # cell pin -> net (signal pins only)
    note: str = ""                # why this cell (style choice), for reports


@dataclass
class Port:
    """One slice port: direction and the edge (and row) it leaves on."""

    name: str
    direction: str                # input | output
    side: str                     # left | bottom | top
    row: int                      # row of a left port; -1 bottom, rows top


@dataclass
class SliceNetlist:
    """A slice's cell instances and ports, row by row."""

    name: str
    rows: int
    instances: list[Instance] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)

    def add(self, inst: Instance) -> Instance:
        """Add an instance (a repeated name is a ValueError); returns it."""
        if any(i.name == inst.name for i in self.instances):
            raise ValueError(f"duplicate instance {inst.name}")
        self.instances.append(inst)
        return inst

    def nets(self) -> dict[str, list[tuple[Instance, str]]]:
        """Net -> the (instance, pin) pairs on it."""
        out: dict[str, list[tuple[Instance, str]]] = {}
        for inst in self.instances:
            for pin, net in inst.conn.items():
                out.setdefault(net, []).append((inst, pin))
        return out

    def port(self, name: str) -> Port | None:
        """The port called ``name`` (None: no such port)."""
        return next((p for p in self.ports if p.name == name), None)

    def validate(self) -> None:
        """Every cell pin connected, every net driven once and used, ports exist."""
        nets = self.nets()
        for inst in self.instances:
            spec = library.spec(inst.cell)
            want = set(spec.inputs) | set(spec.outputs)
            if set(inst.conn) != want:
                raise UserError(f"{self.name}: {inst.name} ({inst.cell}) pins {sorted(inst.conn)} != {sorted(want)}")
        for net, pins in nets.items():
            drivers = [(i, p) for i, p in pins if p in library.spec(i.cell).outputs]
            port = self.port(net)
            if port and port.direction == "input":
                drivers.append((None, net))  # type: ignore[arg-type]
            if len(drivers) != 1:
                raise UserError(f"{self.name}: net {net} has {len(drivers)} drivers")
            loads = len(pins) - (len(drivers) - (1 if port and port.direction == "input" else 0))
            spare_tie = all(i.cell == "umpa_tie" for i, _ in pins)
            if loads < 1 and not (port and port.direction == "output") and not spare_tie:
                raise UserError(f"{self.name}: net {net} drives nothing")
        for p in self.ports:
            if p.name not in nets:
                raise UserError(f"{self.name}: port {p.name} is not connected")
