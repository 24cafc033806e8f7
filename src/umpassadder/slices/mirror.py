"""The CMOS baseline slice: n static mirror full adders, one per bit row, carry rippling
up on met2."""
from __future__ import annotations

from umpassadder.slices.netlist import Instance, Port, SliceNetlist


def mirror_netlist(bits: int = 4) -> SliceNetlist:
    """The static baseline: ``bits`` mirror full adders in a ripple chain, one per row."""
    nl = SliceNetlist(f"mirror{bits}", bits)
    for i in range(bits):
        nl.add(Instance(f"fa{i}", "umpa_fa_mirror", i,
                        {"A": f"A{i}", "B": f"B{i}", "CI": f"C{i}", "S": f"S{i}", "CO": f"C{i + 1}"},
                        note="mirror full adder"))
        nl.ports += [Port(f"A{i}", "input", "left", i), Port(f"B{i}", "input", "left", i),
                     Port(f"S{i}", "output", "left", i)]
    nl.ports += [Port("C0", "input", "bottom", -1), Port(f"C{bits}", "output", "top", bits)]
    return nl
