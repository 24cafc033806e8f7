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


SIDES = ("left", "right", "bottom", "top")


@dataclass
class Port:
    """One slice port: direction and the edge (and row) it leaves on.

    A left or right port is a met1 (a left one also met3) trunk that runs to that edge
    in its row; ``track`` fixes its met1 track (a seam between two slices side by side:
    both take the same track).  A bottom or top port is a met2 vertical that meets that
    edge at column ``col`` (None: the carry column, ``tech.pitch.CARRY_COL``).  A net may
    leave on several edges: one Port per edge (the first names its direction)."""

    name: str
    direction: str                # input | output
    side: str                     # left | right | bottom | top
    row: int                      # row of a left / right port; -1 bottom, rows top
    track: int | None = None      # left / right: the met1 track, fixed (None: the router's)
    col: int | None = None        # bottom / top: the met2 column (None: CARRY_COL)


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
        """The port called ``name`` (None: no such port); the first of a net that leaves
        on several edges."""
        return next((p for p in self.ports if p.name == name), None)

    def ports_of(self, name: str) -> list[Port]:
        """Every edge the net ``name`` leaves on."""
        return [p for p in self.ports if p.name == name]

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
            if p.side not in SIDES:
                raise UserError(f"{self.name}: port {p.name} on side {p.side!r} (choose "
                                f"{', '.join(SIDES)})")
            # a net with no pin that leaves on two edges only passes through
            if p.name not in nets and len({q.side for q in self.ports_of(p.name)}) < 2:
                raise UserError(f"{self.name}: port {p.name} is not connected")
