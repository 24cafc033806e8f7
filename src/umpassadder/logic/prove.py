"""z3 proof that a switch network computes the n-bit adder, or a concrete counterexample.

Every net becomes a z3 Boolean expression, built in topological order from the primary inputs:
a pass node is ``If(sel, d1, d0)``, an inverter ``Not(a)``, a buffer ``a``, a tie a constant.
A net nobody drives (floating, e.g. a cut wire) is a fresh unconstrained variable, so the proof
only succeeds if the outputs are right for *every* value it might float to. The outputs are
compared with the adder (:func:`umpassadder.logic.adder.ripple_formulas`); a model of
``some output != adder`` is reported as a counterexample and re-checked by plain simulation.

Structural problems (loops, several drivers, a reduced-swing net on a select or gate input,
see :func:`umpassadder.logic.switchnet.structural_errors`) are reported as errors: a network
with errors is never PROVED.

Every z3 query of the project goes through :func:`decide`: a query z3 leaves undecided
(``unknown``: a time-out, a resource limit, an incomplete theory) is a CheckFailed naming
it, never read as "no counterexample".
"""
from __future__ import annotations

import logging
from dataclasses import dataclass, field

import z3

from umpassadder.errors import CheckFailed, UserError
from umpassadder.logic.adder import Adder, adder, ripple_formulas
from umpassadder.logic.switchnet import (
    PASS_KINDS, Network, floating_nets, simulate, structural_errors, topo_order)

log = logging.getLogger(__name__)

PROVED = "PROVED"
COUNTEREXAMPLE = "COUNTEREXAMPLE"
ERROR = "ERROR"


@dataclass
class ProofResult:
    """Outcome of :func:`prove`.

    ``status``: PROVED, COUNTEREXAMPLE or ERROR (structural errors only). For a counterexample:
    ``inputs`` (input name -> bit), the first wrong ``output``, ``expected`` and ``got``.
    """

    status: str
    network: str
    n: int
    inputs: dict[str, int] = field(default_factory=dict)
    output: str = ""
    expected: int = 0
    got: int = 0
    errors: list[str] = field(default_factory=list)
    floating: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.status == PROVED

    def vector(self) -> str:
        """``A=.. B=.. C0=..`` with A and B as binary, most significant bit first."""
        a = "".join(str(self.inputs.get(f"A{i}", 0)) for i in reversed(range(self.n)))
        b = "".join(str(self.inputs.get(f"B{i}", 0)) for i in reversed(range(self.n)))
        return f"A={a} B={b} C0={self.inputs.get('C0', 0)}"

    def line(self) -> str:
        """One-line verdict."""
        if self.status == COUNTEREXAMPLE:
            return (f"COUNTEREXAMPLE: {self.vector()} output {self.output} "
                    f"expected {self.expected} got {self.got}")
        if self.status == ERROR:
            return f"ERROR: {self.errors[0]}" if self.errors else "ERROR"
        return f"PROVED: {self.network} computes the {self.n}-bit adder"


def decide(solver: z3.Solver, what: str) -> bool:
    """True if ``solver``'s assertions are satisfiable, False if not; an undecided query
    raises CheckFailed naming ``what`` and z3's reason."""
    verdict = solver.check()
    if verdict == z3.sat:
        return True
    if verdict == z3.unsat:
        return False
    raise CheckFailed(f"z3 could not decide {what} ({verdict}: {solver.reason_unknown()}):"
                      " not proved")


def net_expressions(net: Network) -> tuple[dict[str, z3.BoolRef], list[str]]:
    """z3 expression of every net (floating nets are free variables) and structural problems."""
    order, problems = topo_order(net)
    expr: dict[str, z3.BoolRef] = {i: z3.Bool(i) for i in net.inputs}

    def get(n: str) -> z3.BoolRef:
        if n not in expr:
            expr[n] = z3.Bool(f"float:{n}")
        return expr[n]

    if problems:
        return expr, problems
    for el in order:
        p = el.pins
        if el.kind in PASS_KINDS:
            v = z3.If(get(p["sel"]), get(p["d1"]), get(p["d0"]))
        elif el.kind in ("inv", "rinv"):
            v = z3.Not(get(p["a"]))
        elif el.kind == "buf":
            v = get(p["a"])
        else:
            v = z3.BoolVal(el.kind == "tiehi")
        expr[el.output] = v
    for o in net.outputs.values():
        get(o)
    return expr, problems


def adder_expressions(add: Adder, inp: dict[str, z3.BoolRef]) -> dict[str, z3.BoolRef]:
    """Output name -> z3 expression of the adder over the input variables."""
    sums, carries = ripple_formulas([inp[x] for x in add.a], [inp[x] for x in add.b], inp["C0"],
                                    z3.Xor, lambda x, y: z3.And(x, y), lambda x, y: z3.Or(x, y))
    out = {f"S{i}": s for i, s in enumerate(sums)}
    out[f"C{add.n}"] = carries[-1]
    return out


def prove(net: Network, adder_n: int) -> ProofResult:
    """Prove that ``net``'s outputs equal ``adder(adder_n)``, or give a counterexample."""
    add = adder(adder_n)
    missing = [o for o in add.outputs if o not in net.outputs]
    if missing:
        raise UserError(f"network {net.name} lacks outputs {', '.join(missing)}")
    errors = structural_errors(net)
    res = ProofResult(PROVED, net.name, adder_n, errors=errors, floating=floating_nets(net))
    expr, problems = net_expressions(net)
    if problems:
        res.status = ERROR
        return res
    inp = {x: expr.get(x, z3.Bool(x)) for x in add.inputs}
    want = adder_expressions(add, inp)
    solver = z3.Solver()
    solver.add(z3.Or([expr[net.outputs[o]] != want[o] for o in add.outputs]))
    if not decide(solver, f"whether {net.name} computes the {adder_n}-bit adder"):
        res.status = ERROR if errors else PROVED
        log.debug("%s: %s", net.name, res.line())
        return res
    model = solver.model()

    def bit(x: z3.BoolRef) -> int:
        return 1 if z3.is_true(model.eval(x, model_completion=True)) else 0

    res.status = COUNTEREXAMPLE
    res.inputs = {x: bit(inp[x]) for x in add.inputs}
    floats = {n: bit(z3.Bool(f"float:{n}")) for n in res.floating}
    for o in add.outputs:
        e, g = bit(want[o]), bit(expr[net.outputs[o]])
        if e != g:
            res.output, res.expected, res.got = o, e, g
            break
    # re-check the counterexample by plain simulation (same floating values)
    sim = simulate(net, res.inputs, floats)
    exp = add.evaluate(res.inputs)
    if sim[net.outputs[res.output]] != res.got or exp[res.output] != res.expected:
        raise RuntimeError(f"counterexample for {net.name} does not replay in simulation")
    log.debug("%s: %s", net.name, res.line())
    return res
