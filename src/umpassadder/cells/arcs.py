"""Timing arcs of a cell from its function: which input changes which output, and how.

Shared by the Liberty writer and the Verilog specify blocks so the two always agree.
An input that never changes an output has no arc; the sense is ``positive_unate`` /
``negative_unate`` when flipping the input only ever moves the output one way, else
``non_unate`` (e.g. a mux select, an XOR input).  A complement input (``spec.complements``,
a select complement supplied from outside) flips together with its partner, over legal
vectors only: it gets the arc its partner's switching implies, seen from its own edge.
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
            for bits in product((0, 1), repeat=len(spec.inputs)):
                v = dict(zip(spec.inputs, bits))
                if v[i] or not spec.legal(v):
                    continue
                lo = spec.logic(v)[o]
                hi = spec.logic(spec.flip(v, i))[o]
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
