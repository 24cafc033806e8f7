"""Reading a Magic-extracted SPICE netlist well enough to build benches around it.

Magic writes ``.subckt <cell> <ports...>`` in its own port order, names internal nets
``a_<x>_<y>#`` (C extraction) and, with R extraction, splits each net into terminals
``<net>.t<N>`` / ``<net>.n<N>`` joined by resistors.  Ports that are one net in the
layout (e.g. VPB and VPWR in a tap cell) appear once; the ``equiv`` lines of the cell's
.ext file say which names were merged.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder.errors import CheckFailed

_TERMINAL = re.compile(r"^(.*)\.[tn]\d+$")


def net_of(node: str) -> str:
    """The layout net a (possibly R-split) node belongs to."""
    m = _TERMINAL.match(node)
    return m.group(1).rstrip("#") if m else node.rstrip("#")


@dataclass
class Device:
    index: int            # line index in Subckt.body
    name: str
    nodes: list[str]      # d g s b
    model: str
    params: dict[str, str]

    @property
    def is_pfet(self) -> bool:
        return "pfet" in self.model

    @property
    def is_nfet(self) -> bool:
        return "nfet" in self.model


@dataclass
class Subckt:
    name: str
    ports: list[str]
    body: list[str]                     # element lines between .subckt and .ends
    equiv: dict[str, str] = field(default_factory=dict)   # merged port name -> kept name

    def devices(self) -> list[Device]:
        out = []
        for i, line in enumerate(self.body):
            tok = line.split()
            if not tok or tok[0][0].upper() != "X":
                continue
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) < 5:
                continue
            out.append(Device(i, tok[0], pos[:4], pos[4], params))
        return out

    def port_of(self, name: str) -> str | None:
        """The extracted port carrying the layout pin ``name`` (None if not a port)."""
        if name in self.ports:
            return name
        kept = self.equiv.get(name)
        if kept and kept in self.ports:
            return kept
        for p in self.ports:                       # the pin was merged into another name
            if self.equiv.get(p) == name:
                return p
        return None

    def text(self, name: str | None = None, extra_ports: list[str] = (),
             drop: set[int] = frozenset()) -> str:
        """The subckt renamed, with internal nodes brought out as ports, lines dropped."""
        lines = [f".subckt {name or self.name} {' '.join(self.ports + list(extra_ports))}"]
        lines += [ln for i, ln in enumerate(self.body) if i not in drop]
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def parse(path: Path, cell: str, ext: Path | None = None) -> Subckt:
    text = path.read_text()
    joined: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.rstrip())
    sub: Subckt | None = None
    for line in joined:
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and tok[1] == cell:
            sub = Subckt(cell, tok[2:], [])
            continue
        if sub is not None:
            if tok[0].lower() == ".ends":
                break
            if not line.startswith("*"):
                sub.body.append(line)
    if sub is None:
        raise CheckFailed(f"{path} has no .subckt {cell}")
    if ext and ext.exists():
        for m in re.finditer(r'(?m)^equiv "([^"]+)" "([^"]+)"', ext.read_text()):
            a, b = m.group(1), m.group(2)
            kept, merged = (a, b) if a in sub.ports else (b, a)
            sub.equiv[merged] = kept
    return sub


@dataclass
class Keeper:
    device: Device
    node: str          # the node the keeper pulls up (the restoring inverter's input)
    output: str        # the inverter output that gates the keeper


def find_keeper(sub: Subckt, outputs: tuple[str, ...], vpwr: str = "VPWR") -> Keeper | None:
    """A pfet from VPWR to node K gated by output O, where K drives an inverter onto O."""
    devs = sub.devices()
    for d in devs:
        if not d.is_pfet:
            continue
        dr, g, s, _ = (net_of(n) for n in d.nodes)
        if net_of(g) not in outputs:
            continue
        if vpwr not in (dr, s) or dr == s:
            continue
        k_net = s if dr == vpwr else dr
        # K must be the gate of an nfet whose drain/source is O (the restoring inverter)
        for n in devs:
            if n.is_nfet and net_of(n.nodes[1]) == k_net and \
                    net_of(g) in (net_of(n.nodes[0]), net_of(n.nodes[2])):
                return Keeper(d, n.nodes[1], net_of(g))
    return None
