"""The 4-bit adder seen as one cell: its arcs, their senses, the Liberty functions, and
the sensitizing condition of each input (``views.slice_char`` measures with it)."""
from __future__ import annotations

from itertools import product

from umpassadder.errors import CheckFailed
from umpassadder.sim import sliceconfig as cfg
from umpassadder.sim import slicevectors as sv

INPUTS = tuple(sv.inputs())
OUTPUTS = tuple(sv.outputs())


def pins_of(vec: dict[str, int]) -> sv.Vector:
    """(a, b, c0) of an input vector given per pin."""
    a = sum(vec[f"A{i}"] << i for i in range(cfg.BITS))
    b = sum(vec[f"B{i}"] << i for i in range(cfg.BITS))
    return (a, b, vec["C0"])


def outputs_of(vec: dict[str, int]) -> dict[str, int]:
    """The adder's outputs per pin for an input vector given per pin."""
    return sv.expected(pins_of(vec))


def _all_vectors() -> list[dict[str, int]]:
    return [dict(zip(INPUTS, bits)) for bits in product((0, 1), repeat=len(INPUTS))]


def arcs() -> list[tuple[str, str]]:
    """Every (input, output) pair where some vector makes a change of the input change
    the output, in INPUTS x OUTPUTS order."""
    out = []
    vecs = _all_vectors()
    for p in INPUTS:
        for o in OUTPUTS:
            if any(outputs_of(v)[o] != outputs_of({**v, p: 1 - v[p]})[o] for v in vecs if not v[p]):
                out.append((p, o))
    return out


def sense(pin: str, out: str) -> str:
    """positive_unate / negative_unate / non_unate of ``out`` in ``pin`` over all vectors."""
    pos = neg = False
    for v in _all_vectors():
        if v[pin]:
            continue
        lo, hi = outputs_of(v)[out], outputs_of({**v, pin: 1})[out]
        pos |= hi > lo
        neg |= hi < lo
    return "non_unate" if pos and neg else ("positive_unate" if pos else "negative_unate")


def functions() -> dict[str, str]:
    """Liberty function strings: S_i = A_i ^ B_i ^ c_i, c_{i+1} = A_i B_i + (A_i ^ B_i) c_i."""
    carry = "C0"
    out = {}
    for i in range(cfg.BITS):
        a, b = f"A{i}", f"B{i}"
        out[f"S{i}"] = f"({a}^{b}^{carry})"
        carry = f"(({a}&{b})|(({a}^{b})&{carry}))"
    out[OUTPUTS[-1]] = carry
    return out


def condition(pin: str) -> dict[str, int]:
    """The side inputs of ``pin``'s events: among all assignments, one under which a
    change of ``pin`` changes every output ``pin`` has an arc to; of those, the one with
    A_i != B_i in every other bit (propagate), then the lowest (A, B, C0) number.  The
    value of ``pin`` itself is 0 in the returned dict (it toggles)."""
    want = {o for p, o in arcs() if p == pin}
    best: tuple[tuple[int, int], dict[str, int]] | None = None
    for v in _all_vectors():
        if v[pin]:
            continue
        hit = {o for o in OUTPUTS if outputs_of(v)[o] != outputs_of({**v, pin: 1})[o]}
        if hit != want:
            continue
        bit = int(pin[1:]) if pin[0] in "AB" else -1
        prop = sum(v[f"A{i}"] != v[f"B{i}"] for i in range(cfg.BITS) if i != bit)
        a, b, c = pins_of(v)
        key = (-prop, (c << 8) | (b << 4) | a)
        if best is None or key < best[0]:
            best = (key, v)
    if best is None:
        raise CheckFailed(f"no side-input assignment makes {pin} toggle all its outputs")
    return best[1]


def describe_condition(pin: str) -> str:
    """The sensitizing condition of ``pin`` as ``P=v`` words."""
    v = condition(pin)
    return " ".join(f"{p}={v[p]}" for p in INPUTS if p != pin)


