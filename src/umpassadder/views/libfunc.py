"""What a cell's Liberty says of its logic: the support of an output, the sensitizing
conditions of an arc, the function as a sum of products (and its evaluator, for the
checks), and the cell's ports in its hand-written CDL."""
from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from umpassadder.cells.arcs import Arc
from umpassadder.cells.library import CellSpec
from umpassadder.errors import CheckFailed, UserError



def support(spec: CellSpec, out: str) -> list[str]:
    """Inputs that can change ``out`` (a complement input with its partner)."""
    assert spec.logic is not None
    keep = []
    for i in spec.inputs:
        for bits in product((0, 1), repeat=len(spec.inputs)):
            v = dict(zip(spec.inputs, bits))
            if v[i] or not spec.legal(v):
                continue
            if spec.logic(v)[out] != spec.logic(spec.flip(v, i))[out]:
                keep.append(i)
                break
    return keep


@dataclass(frozen=True)
class Cond:
    """One sensitizing condition of an arc: side inputs fixed, ``pin`` toggles."""

    arc: Arc
    side: tuple[tuple[str, int], ...]    # every other input of the cell and its value
    positive: bool                       # output rises when the pin rises

    @property
    def when(self) -> str:
        """The condition as a Liberty ``when`` expression ("1": unconditional)."""
        return "&".join(p if v else f"!{p}" for p, v in self.side) or "1"


def conditions(spec: CellSpec, arc: Arc) -> list[Cond]:
    """Every assignment of the output's other support inputs that sensitizes the arc;
    inputs outside the support are held at 0.  The pin's complement partner is no side
    input: it switches with the pin (the bench drives it as the pin's complement)."""
    assert spec.logic is not None
    mate = spec.partner(arc.pin)
    free = [p for p in spec.inputs if p not in (arc.pin, mate) and p not in
            {d for d, _o in spec.complements if spec.partner(d) not in (arc.pin, None)
             and d != arc.pin}]
    sup = [p for p in support(spec, arc.out) if p in free]
    out = []
    for bits in product((0, 1), repeat=len(sup)):
        v = {p: 0 for p in spec.inputs}
        v.update(zip(sup, bits))
        for d, o in spec.complements:          # keep the other pairs complementary
            if arc.pin not in (d, o):
                v[d] = 1 - v[o]
        lo_v = {**v, arc.pin: 0}
        if mate is not None:
            lo_v[mate] = 1
        hi_v = spec.flip(lo_v, arc.pin)
        lo = spec.logic(lo_v)[arc.out]
        hi = spec.logic(hi_v)[arc.out]
        if lo != hi:
            side = tuple((p, v[p]) for p in spec.inputs if p not in (arc.pin, mate))
            out.append(Cond(arc, side, hi > lo))
    return out


def sop(spec: CellSpec, out: str) -> str:
    """A sum of prime implicants equal to ``out`` of ``spec.logic`` (Liberty syntax)."""
    assert spec.logic is not None
    names = list(spec.inputs)
    n = len(names)
    ones = {m for m in range(2 ** n)
            if spec.logic({names[k]: (m >> (n - 1 - k)) & 1 for k in range(n)})[out]}
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    # implicants as (value, mask): mask bit 1 = variable eliminated
    cur = {(m, 0) for m in ones}
    primes: set[tuple[int, int]] = set()
    while cur:
        nxt = set()
        used = set()
        for a in cur:
            for b in cur:
                if a[1] == b[1] and bin(a[0] ^ b[0]).count("1") == 1 and a[0] < b[0]:
                    nxt.add((a[0] & b[0], a[1] | (a[0] ^ b[0])))
                    used |= {a, b}
        primes |= cur - used
        cur = nxt

    def covers(p: tuple[int, int]) -> set[int]:
        return {m for m in ones if (m & ~p[1]) == (p[0] & ~p[1])}

    todo = set(ones)
    chosen = []
    plist = sorted(primes, key=lambda p: (bin(p[1]).count("1"), p), reverse=True)
    # essential primes first, then greedy (deterministic order)
    for m in sorted(ones):
        cov = [p for p in plist if m in covers(p)]
        if len(cov) == 1 and cov[0] not in chosen:
            chosen.append(cov[0])
            todo -= covers(cov[0])
    while todo:
        best = max(plist, key=lambda p: (len(covers(p) & todo), bin(p[1]).count("1"), p))
        chosen.append(best)
        todo -= covers(best)
    terms = []
    for val, mask in chosen:
        lits = [(names[k] if (val >> (n - 1 - k)) & 1 else f"!{names[k]}")
                for k in range(n) if not (mask >> (n - 1 - k)) & 1]
        terms.append("&".join(lits))
    if len(terms) == 1:
        return f"({terms[0]})"
    return "|".join(f"({t})" for t in terms)


def eval_function(expr: str, vec: dict[str, int]) -> int:
    """Evaluate a Liberty function string (! & | ^ parentheses, 0/1, pin names)."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()*+']|\S", expr)
    pos = 0

    def peek() -> str | None:
        return tokens[pos] if pos < len(tokens) else None

    def take() -> str:
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def atom() -> int:
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = orx()
            if take() != ")":
                raise UserError(f"unbalanced parentheses in function {expr!r}")
            return v
        if t in ("0", "1"):
            return int(t)
        if t not in vec:
            raise UserError(f"function {expr!r} names unknown pin {t!r}")
        return vec[t]

    def andx() -> int:
        v = atom()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            v &= atom()
        return v

    def xorx() -> int:
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx() -> int:
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    val = orx()
    if pos != len(tokens):
        raise UserError(f"cannot parse function {expr!r}")
    return val


# ---------------------------------------------------------------- ports of a cell

def cdl_ports(spec: CellSpec) -> list[str]:
    """Port order of the cell's hand-written CDL subcircuit."""
    for line in spec.cdl.read_text().splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and tok[1] == spec.name:
            return tok[2:]
    raise CheckFailed(f"{spec.cdl} has no .subckt {spec.name}")


def pass_outputs(spec: CellSpec, cdl: Path | None = None) -> dict[str, list[str]]:
    """Outputs that are not restored, each with the inputs it reaches: an output is a pass
    output when a path of transistor channels (source/drain to drain/source, never
    through VPWR/VGND) joins it to an input pin in the cell's hand-written CDL, so what
    drives that input drives the output.  An output driven only by gates to the supplies
    (an inverter, a NAND, the output inverter of umpa_n1b / umpa_c1b) is restored.
    ``cdl``: read this file instead of the cell's own."""
    from umpassadder.logic.cdlswitch import HIGH, LOW, flatten, read_cdl
    path = cdl or spec.cdl
    subs = read_cdl(path)
    if spec.name not in subs:
        raise CheckFailed(f"{path} has no .subckt {spec.name}")
    links: dict[str, set[str]] = {}
    for dev in flatten(subs, spec.name):
        links.setdefault(dev.d, set()).add(dev.s)
        links.setdefault(dev.s, set()).add(dev.d)
    out: dict[str, list[str]] = {}
    for o in spec.outputs:
        seen, todo = {o}, [o]
        while todo:
            for nxt in links.get(todo.pop(), ()):
                if nxt not in seen and nxt not in (HIGH, LOW):
                    seen.add(nxt)
                    todo.append(nxt)
        reached = [i for i in spec.inputs if i in seen]
        if reached:
            out[o] = reached
    return out
