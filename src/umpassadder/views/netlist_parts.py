"""What a placed-and-routed design is made of, read from its extracted netlist: the library
cells it holds, grouped by kind (pass nodes, inverters, restoring inverters, static gates,
full adders, ties, taps and ends), with their transistors (the devices Magic extracted
in each cell) and cell area (the cells' own width x the row height), and the parasitic
capacitance of the whole hierarchy (every capacitor of every subcircuit, times the
instances of that subcircuit).  The 32-bit comparison (``views.compare32``) states these
beside its figures, as the measured reasons for its area and energy ratios.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from umpassadder.cells import library
from umpassadder.errors import CheckFailed
from umpassadder.sim.compaction import spice_value
from umpassadder.sim.extraction import subckt_blocks
from umpassadder.macros.placed import cell_area_um2

# cell kind (CellSpec.kind) -> the group a report names
GROUPS: dict[str, str] = {
    "pass-nmos": "pass nodes", "pass-tg": "pass nodes", "inverter": "inverters",
    "restoring": "restoring inverters", "static": "static gates", "adder": "full adders",
    "tie": "ties", "tap": "taps and ends", "end": "taps and ends",
}
GROUP_ORDER = ("pass nodes", "inverters", "restoring inverters", "static gates",
               "full adders", "ties", "taps and ends")


@dataclass
class Group:
    cells: int = 0
    transistors: int = 0
    area_um2: float = 0.0

    @property
    def um2_per_transistor(self) -> float | None:
        return self.area_um2 / self.transistors if self.transistors else None


@dataclass
class Parts:
    groups: dict[str, Group] = field(default_factory=dict)
    parasitic_pf: float = 0.0

    @property
    def logic(self) -> Group:
        """Every group that holds transistors (ties, taps and ends left out)."""
        out = Group()
        for name, g in self.groups.items():
            if name not in ("ties", "taps and ends"):
                out.cells += g.cells
                out.transistors += g.transistors
                out.area_um2 += g.area_um2
        return out


def _farad(token: str) -> float:
    v = spice_value(token)
    if v is None:
        raise CheckFailed(f"capacitor value {token!r} not understood")
    return v


def _cell_of(tokens: list[str]) -> str:
    """The subcircuit an X line instantiates: its last token that is not a parameter."""
    return [t for t in tokens[1:] if "=" not in t][-1]


def parts(netlist: Path) -> Parts:
    """The parts of the design in ``netlist`` (a hierarchical Magic extraction)."""
    text = Path(netlist).read_text()
    first = next((ln.split()[1] for ln in text.splitlines()
                  if ln.lower().startswith(".subckt ") and len(ln.split()) > 1), None)
    if first is None:
        raise CheckFailed(f"{netlist}: no .subckt")
    blocks, order = subckt_blocks(Path(netlist), first)
    caps: dict[str, float] = {}
    uses: dict[str, list[str]] = {}
    fets: dict[str, int] = {}
    for name, lines in blocks.items():
        caps[name], uses[name], fets[name] = 0.0, [], 0
        for ln in lines[1:]:
            tok = ln.split()
            if not tok or tok[0].startswith("*") or tok[0].lower() == ".ends":
                continue
            if tok[0][0] in "Cc" and len(tok) >= 4:
                caps[name] += _farad(tok[3])
            elif tok[0][0] in "Xx":
                sub = _cell_of(tok)
                if sub in blocks:
                    uses[name].append(sub)
                elif "fet" in sub:
                    fets[name] += 1
    used = {s for v in uses.values() for s in v}
    count: dict[str, int] = {}

    def visit(name: str, times: int) -> None:
        count[name] = count.get(name, 0) + times
        for sub in uses[name]:
            visit(sub, times)

    for root in (n for n in order if n not in used):
        visit(root, 1)
    out = Parts(parasitic_pf=sum(caps[n] * k for n, k in count.items()) * 1e12)
    names = set(library.CELL_NAMES)
    for cell, k in count.items():
        if cell not in names:
            continue
        g = out.groups.setdefault(GROUPS.get(library.spec(cell).kind, "other"), Group())
        g.cells += k
        g.transistors += fets[cell] * k
        g.area_um2 += cell_area_um2({cell: k})
    out.groups = {n: out.groups[n] for n in (*GROUP_ORDER, "other") if n in out.groups}
    return out
