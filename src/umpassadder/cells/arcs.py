"""Timing arcs of a cell from its function: which input changes which output, and how.

Shared by the Liberty writer and the Verilog specify blocks so the two always agree.
An input that never changes an output has no arc; the sense is ``positive_unate`` /
``negative_unate`` when flipping the input only ever moves the output one way, else
``non_unate`` (e.g. a mux select, an XOR input).
"""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from umpassadder.cells.library import CellSpec


@dataclass(frozen=True)
class Arc:
    pin: str       # related (input) pin
    out: str       # output pin
    sense: str     # positive_unate | negative_unate | non_unate


def arcs(spec: CellSpec) -> list[Arc]:
    if spec.logic is None:
        return []
    out: list[Arc] = []
    for o in spec.outputs:
        for i in spec.inputs:
            rises = falls = False
            others = [p for p in spec.inputs if p != i]
            for bits in product((0, 1), repeat=len(others)):
                v = dict(zip(others, bits))
                lo = spec.logic({**v, i: 0})[o]
                hi = spec.logic({**v, i: 1})[o]
                if hi > lo:
                    rises = True
                elif hi < lo:
                    falls = True
            if rises and falls:
                out.append(Arc(i, o, "non_unate"))
            elif rises:
                out.append(Arc(i, o, "positive_unate"))
            elif falls:
                out.append(Arc(i, o, "negative_unate"))
    return out
