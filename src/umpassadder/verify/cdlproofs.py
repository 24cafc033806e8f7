"""Switch-level proofs from the hand-written CDL: every leaf cell and every slice.

The transistor model (sources, strengths, degraded levels, keepers, feedback) is
:mod:`umpassadder.logic.cdlswitch`; :func:`check` states and proves the claims with z3,
for every input vector at once:

1. a stable state exists for every input: first by a short fixed-point unrolling (feedback
   nets start at 0 and are re-evaluated up to ``len(feedback) + 1`` rounds; if the result
   is consistent for all inputs that is a constructive proof), else by the exact query
   "some input for which every assumed value is inconsistent" (quantified, slower);
2. optionally (cells) that the stable state is unique -- else SEQUENTIAL;
3. in *every* stable state no condition of :func:`~umpassadder.logic.cdlswitch.problems`
   holds; a model of one is a counterexample (the vector and what is wrong).

Cells (:func:`prove_cell`): the cell's ``.subckt`` (inputs = ``SPEC.inputs``, whatever their
names, e.g. an ``SB`` pin; outputs = ``SPEC.outputs``) is proved against ``SPEC.logic`` (its
truth table): every output equals the function, is neither floating, driven both ways nor
held only by a keeper, and is full swing unless listed in ``SPEC.reduced_swing`` (then a
degraded *high* is allowed there, nowhere else); every internal gate net is driven,
uncontested and full swing or keeper-restored.  A cell with two stable states for one
input vector is SEQUENTIAL ("sequential: not proved combinationally", not a failure) when
its SPEC says so (``logic`` None or a kind naming one of :data:`SEQUENTIAL_KINDS`);
otherwise it fails.  A flip-flop (SPEC kind ``flop``) is proved as two latches
(:func:`prove_flop`: master transparent while the clock is low, Q = master while it is
high, each latch holding either value while closed, nothing floating or fighting).  A
cell without ``logic`` and without pins (tap, end, a decap) must hold no devices or only
supply-tied ones with no static short.

Slices (:func:`prove_slice`): the **flat transistor netlist** -- every instance's CDL with
its pins mapped to slice nets, internal nodes prefixed ``<instance>/``, VPWR/VGND (and the
body pins) global -- is proved in one z3 formula against the n-bit adder: every sum and the
carry out equal the adder for all 2^(2n+1) inputs, full swing, not floating, not contested,
not weak.  Reduced-swing levels may reach a transistor gate only where a keeper restores
them (the inputs of umpa_rinv_* and the X node of umpa_n1b); a degraded level on any other
gate is a failure naming that gate.  No cell-level abstraction is used, with one stated
exception: the gates of a constant cell (tie) see its proven outputs (``HI = 1, LO = 0``)
by assumption, checked for consistency.  Reason: a tie is a loop closed only by junction
leakage; proved unique in isolation, but in a slice LO can reach a keeper through a pass
nfet, and switch level cannot decide that power-up race (a simulation question).
Results are cached per process by content (netlist and CDL texts).  Every query goes
through :func:`umpassadder.logic.prove.decide`: one z3 leaves undecided fails the proof
(CheckFailed naming the claim), never counts as "no counterexample".
"""
from __future__ import annotations

import hashlib
import logging
import time
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import z3

from umpassadder.cells import library
from umpassadder.errors import UserError
from umpassadder.logic.adder import adder
from umpassadder.logic.cdlswitch import Circuit, Evaluation, flatten, problems, read_cdl
from umpassadder.logic.prove import adder_expressions, decide
from umpassadder.slices.netlist import SliceNetlist

log = logging.getLogger(__name__)

PROVED, FAILED, SEQUENTIAL = "PROVED", "FAILED", "SEQUENTIAL"


@dataclass
class Verdict:
    """Outcome of :func:`check`: status, what failed (first vector found), size, time."""

    subject: str
    status: str
    problems: list[str] = field(default_factory=list)
    vector: dict[str, int] = field(default_factory=dict)
    outputs: dict[str, str] = field(default_factory=dict)     # output -> "got (want w)"
    devices: int = 0
    feedback: int = 0
    seconds: float = 0.0
    notes: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.status in (PROVED, SEQUENTIAL)

    def vector_text(self) -> str:
        return " ".join(f"{k}={v}" for k, v in self.vector.items())

    def line(self) -> str:
        """One-line verdict."""
        size = f"{self.devices} transistors, {self.feedback} feedback nets, {self.seconds:.2f} s"
        if self.status == PROVED:
            return f"PROVED: {self.subject} ({size})" + (
                f"; {'; '.join(self.notes)}" if self.notes else "")
        if self.status == SEQUENTIAL:
            return f"SEQUENTIAL: {self.subject}: sequential: not proved combinationally " \
                   f"(two stable states at {self.vector_text()})"
        outs = ", ".join(f"{o}={g}" for o, g in self.outputs.items())
        return (f"COUNTEREXAMPLE: {self.subject}: {self.vector_text()}: "
                f"{'; '.join(self.problems[:3])}" + (f" [outputs {outs}]" if outs else ""))


def _bit(model: z3.ModelRef, e: z3.BoolRef) -> int:
    return 1 if z3.is_true(model.eval(e, model_completion=True)) else 0


def _witness(ev: Evaluation, cons: z3.BoolRef, legal: z3.BoolRef) -> bool:
    """True if iterating the feedback nets from 0 (unknown charges 0) reaches a stable state
    for every input within ``len(feedback) + 1`` rounds: a constructive proof that a stable
    state exists.  False means "not shown this way" (the caller then asks z3 with a
    quantifier, which is exact but slower)."""
    fbn = list(ev.feedback)
    zero = [(u, z3.BoolVal(False)) for u in ev.unknowns]
    w = {n: z3.BoolVal(False) for n in fbn}
    for rounds in range(len(fbn) + 2):
        sub = [(ev.feedback[m], w[m]) for m in fbn] + zero
        s = z3.Solver()
        s.add(legal, z3.Not(z3.substitute(cons, *sub)) if sub else z3.Not(cons))
        verdict = s.check()
        if verdict == z3.unsat:
            log.debug("%s: stable state reached in %d rounds", ev.circ.name, rounds)
            return True
        if verdict != z3.sat:
            # undecided here is "not shown this way": the exact query that follows
            # must decide (``decide``), or the proof fails
            log.debug("%s: witness round %d undecided (%s)", ev.circ.name, rounds,
                      s.reason_unknown())
            return False
        w = {n: z3.substitute(ev.states[n].value, *sub) if sub else ev.states[n].value
             for n in fbn}
    return False


def check(circ: Circuit, expected, reduced_swing: frozenset[str] = frozenset(),  # type: ignore[no-untyped-def]
          unique: bool = False, care=None) -> Verdict:
    """Prove ``circ`` against ``expected(inputs) -> {output: z3 expr}`` for every input
    (every input satisfying ``care(inputs)``, when given: e.g. SB = !S on a cell whose
    select complement is a pin).

    Claims, each for every input vector: a stable state exists (the consistency formula is
    satisfiable for some assumed feedback values), and in every stable state no condition
    of :func:`problems` holds.  With ``unique``, a vector with two stable states that differ
    on a feedback net returns SEQUENTIAL (the caller decides whether that is allowed).
    """
    t0 = time.perf_counter()
    inp = {i: z3.Bool(i) for i in circ.inputs}
    ev = Evaluation(circ, inp)
    res = Verdict(circ.name, PROVED, devices=len(circ.devices))
    want = expected(inp)
    legal = care(inp) if care else z3.BoolVal(True)
    cons = z3.And(ev.consistency(), legal)
    res.feedback = len(ev.feedback)

    def vector(m: z3.ModelRef) -> dict[str, int]:
        return {i: _bit(m, inp[i]) for i in circ.inputs}

    if ev.feedback or circ.assumed:
        s = z3.Solver()
        free = list(ev.feedback.values()) + ev.unknowns
        s.add(legal, z3.ForAll(free, z3.Not(cons)) if free else z3.Not(cons))
        if not _witness(ev, cons, legal) and decide(s, f"a stable state of {circ.name}"):
            res.status, res.vector = FAILED, vector(s.model())
            res.problems = ["no stable state (the feedback loop has no consistent value)"]
            res.seconds = time.perf_counter() - t0
            return res
        if unique:
            ev2 = Evaluation(circ, inp, tag="'")
            s = z3.Solver()
            s.add(cons, ev2.consistency(),
                  z3.Or([fb != ev2.feedback[n] for n, fb in ev.feedback.items()
                         if n in ev2.feedback]))
            if decide(s, f"a second stable state of {circ.name}"):
                res.status, res.vector = SEQUENTIAL, vector(s.model())
                res.seconds = time.perf_counter() - t0
                return res
    probs = problems(ev, want, reduced_swing)
    s = z3.Solver()
    s.add(cons, z3.Or([c for _, c in probs] or [z3.BoolVal(False)]))
    if decide(s, f"the claims of {circ.name}"):
        m = s.model()
        res.status, res.vector = FAILED, vector(m)
        res.problems = [name for name, c in probs if _bit(m, c)]
        for o, w in want.items():
            st = ev.states.get(o)
            got = ("float" if st is not None and _bit(m, st.floating) else
                   "X" if st is not None and _bit(m, st.fight) else str(_bit(m, ev.value(o))))
            res.outputs[o] = got if got == str(_bit(m, w)) else f"{got} (want {_bit(m, w)})"
    else:
        restored = sorted(n for n in circ.kept() if n in circ.gate_loads() and n in ev.states)
        if restored:
            res.notes.append(f"reduced swing allowed only at the {len(restored)} gate net(s) "
                             "behind keepers")
    res.seconds = time.perf_counter() - t0
    log.debug("%s", res.line())
    return res


SEQUENTIAL_KINDS = ("sequential", "dff", "flop", "flip-flop", "latch", "register")
_CACHE: dict[str, Verdict] = {}


def _legal(spec: library.CellSpec):  # type: ignore[no-untyped-def]
    """``care(inputs)``: the input vectors the SPEC calls legal (``CellSpec.legal``: a
    select complement pin is the complement of its select), or None if all are."""
    legal = getattr(spec, "legal", None)
    vecs = [dict(zip(spec.inputs, bits)) for bits in product((0, 1), repeat=len(spec.inputs))]
    if legal is None or all(legal(v) for v in vecs):
        return None

    def care(inp: dict[str, z3.BoolRef]) -> z3.BoolRef:
        return z3.Or([z3.And([inp[i] if b else z3.Not(inp[i]) for i, b in v.items()])
                      for v in vecs if legal(v)] or [z3.BoolVal(False)])
    return care


def _truth_table(spec: library.CellSpec):  # type: ignore[no-untyped-def]
    """``expected(inputs)``: SPEC.logic as z3 sums of minterms."""
    def expected(inp: dict[str, z3.BoolRef]) -> dict[str, z3.BoolRef]:
        terms: dict[str, list[z3.BoolRef]] = {o: [] for o in spec.outputs}
        for bits in product((0, 1), repeat=len(spec.inputs)):
            vec = dict(zip(spec.inputs, bits))
            legal = getattr(spec, "legal", None)
            if legal is not None and not legal(vec):
                continue                          # outside the function (see _legal)
            got = spec.logic(vec)  # type: ignore[misc]
            lits = z3.And([inp[i] if b else z3.Not(inp[i]) for i, b in vec.items()]
                          or [z3.BoolVal(True)])
            for o in spec.outputs:
                if int(got[o]) & 1:
                    terms[o].append(lits)
        return {o: z3.Or(t) if t else z3.BoolVal(False) for o, t in terms.items()}
    return expected


def cell_circuit(name: str, cdl: Path | None = None) -> Circuit:
    """The flat transistor circuit of cell ``name`` from its CDL (or ``cdl``)."""
    spec = library.spec(name)
    path = Path(cdl) if cdl else spec.cdl
    subs = read_cdl(path)
    if name not in subs:
        raise UserError(f"{path}: no .subckt {name}")
    ports = set(subs[name].ports)
    pins = set(spec.inputs) | set(spec.outputs)
    if not pins <= ports:
        raise UserError(f"{path}: .subckt {name} lacks pins {', '.join(sorted(pins - ports))}")
    other = ports - pins - {"VPWR", "VGND", "VPB", "VNB"}
    if other:
        raise UserError(f"{path}: {name} ports {', '.join(sorted(other))} are neither "
                        "SPEC inputs, outputs nor supplies")
    return Circuit(name, flatten(subs, name), list(spec.inputs), list(spec.outputs))


def prove_cell(name: str, cdl: Path | None = None) -> Verdict:
    """Prove cell ``name`` from its transistors (see module docstring)."""
    spec = library.spec(name)
    if spec.kind == "flop":
        return prove_flop(name, cdl)
    circ = cell_circuit(name, cdl)
    sequential_ok = spec.logic is None or any(k in spec.kind.lower() for k in SEQUENTIAL_KINDS)
    if spec.logic is None:
        if spec.inputs or spec.outputs:
            if not circ.devices:
                return Verdict(name, FAILED, [f"pins {spec.inputs + spec.outputs} but no devices"])
            res = check(circ, lambda inp: {}, unique=True)
            if res.status != SEQUENTIAL:
                res.status = FAILED
                res.problems = res.problems or ["has pins and devices but no SPEC.logic and "
                                                "is not sequential"]
            return res
        res = check(circ, lambda inp: {})
        if res.ok:
            res.notes.append("no logic: " + (f"{len(circ.devices)} supply-tied devices, no "
                                             "static short" if circ.devices else "no devices"))
        return res
    care = _legal(spec)
    res = check(circ, _truth_table(spec), frozenset(spec.reduced_swing), unique=True,
                care=care)
    if care is not None:
        pairs = ", ".join(f"{p} = !{o}" for p, o in getattr(spec, "complements", ()))
        res.notes.append(f"legal vectors only ({pairs or 'CellSpec.legal'})")
    if res.status == SEQUENTIAL and not sequential_ok:
        res.status = FAILED
        res.problems = [f"two stable states at {res.vector_text()} but SPEC kind "
                        f"{spec.kind!r} is combinational"]
    return res


def prove_flop(name: str, cdl: Path | None = None) -> Verdict:
    """A positive-edge D flip-flop from its transistors, as two latches.

    ``SPEC.extra`` names the clock, data and output pins and the master latch's storage
    net (``master``).  Claims, each for every input and every stable state (z3):

    1. a stable state exists for every (D, CLK);
    2. nothing is wrong in any stable state: no gate net or Q floating, driven both ways,
       held only weakly or degraded, no fight on any net, no supply short;
    3. CLK = 0: the master follows D (``master`` = D);
    4. CLK = 1: Q shows the master (Q = ``master``);
    5. CLK = 1: the master holds: for every D, a stable state with ``master`` = 0 and one
       with ``master`` = 1;
    6. CLK = 0: the slave holds: for every D, a stable state with Q = 0 and one with Q = 1.

    So Q takes at the rising edge the D the master held, and keeps it until the next
    rising edge.  A failing claim gives the vector and the claim."""
    spec = library.spec(name)
    ex = spec.extra
    clk, d, q, master = ex.get("clock"), ex.get("data"), ex.get("output"), ex.get("master")
    if not (clk and d and q and master):
        raise UserError(f"{name}: SPEC.extra must name clock, data, output and master")
    t0 = time.perf_counter()
    circ = cell_circuit(name, cdl)
    inp = {i: z3.Bool(i) for i in circ.inputs}
    ev = Evaluation(circ, inp)
    res = Verdict(name, PROVED, devices=len(circ.devices), feedback=len(ev.feedback))
    if master not in ev.states:
        raise UserError(f"{name}: the CDL has no net {master} (SPEC.extra master)")
    cons = ev.consistency()
    m_val, q_val = ev.value(master), ev.value(q)

    def fail(claim: str, model: z3.ModelRef) -> Verdict:
        res.status = FAILED
        res.vector = {i: _bit(model, inp[i]) for i in circ.inputs}
        res.problems = [claim]
        res.outputs = {q: str(_bit(model, q_val)), master: str(_bit(model, m_val))}
        res.seconds = time.perf_counter() - t0
        return res

    # 1. a stable state for every input
    free = list(ev.feedback.values()) + ev.unknowns
    s = z3.Solver()
    s.add(z3.ForAll(free, z3.Not(cons)) if free else z3.Not(cons))
    if decide(s, f"a stable state of {name}"):
        return fail("no stable state (the feedback loops have no consistent value)", s.model())
    # 2. nothing wrong in any stable state
    probs = problems(ev, {q: q_val})
    s = z3.Solver()
    s.add(cons, z3.Or([c for _, c in probs] or [z3.BoolVal(False)]))
    if decide(s, f"the claims of {name}"):
        m = s.model()
        return fail("; ".join(n for n, c in probs if _bit(m, c)), m)
    # 3, 4: the transparent latch passes its input in every stable state
    for claim, phase, bad in ((f"CLK = 0 but {master} != {d} (master not transparent)",
                               z3.Not(inp[clk]), m_val != inp[d]),
                              (f"CLK = 1 but {q} != {master} (slave not transparent)",
                               inp[clk], q_val != m_val)):
        s = z3.Solver()
        s.add(cons, phase, bad)
        if decide(s, f"{name}: {claim}"):
            return fail(claim, s.model())
    # 5, 6: the closed latch keeps either value, whatever D does
    for clk_v, net, val, who in ((True, master, m_val, "master"), (False, q, q_val, "slave")):
        for dv, kept in product((False, True), repeat=2):
            s = z3.Solver()
            s.add(cons, inp[clk] == clk_v, inp[d] == dv, val == kept)
            if not decide(s, f"{name}: the {who} holding {net} = {int(kept)}"):
                s2 = z3.Solver()
                s2.add(inp[clk] == clk_v, inp[d] == dv)
                decide(s2, f"{name}: the vector CLK = {int(clk_v)}, D = {int(dv)}")
                return fail(f"CLK = {int(clk_v)}: the {who} cannot hold {net} = {int(kept)}",
                            s2.model())
    res.notes.append(f"positive-edge flip-flop: {master} = {d} while {clk} = 0, {q} = "
                     f"{master} while {clk} = 1, each latch holds either value while closed")
    res.seconds = time.perf_counter() - t0
    return res


def prove_cells(names: list[str] | None = None) -> list[Verdict]:
    """:func:`prove_cell` of every name (default: every cell in CELL_NAMES)."""
    out = []
    for n in names or list(library.CELL_NAMES):
        res = prove_cell(n)
        log.info("%s", res.line())
        out.append(res)
    return out


def slice_circuit(nl: SliceNetlist) -> Circuit:
    """Flat transistors of a slice netlist (pins -> slice nets, internals ``inst/net``)."""
    cache: dict[str, dict] = {}
    devices = []
    assumed: dict[str, bool] = {}
    for inst in nl.instances:
        spec = library.spec(inst.cell)
        if spec.logic is not None and not spec.inputs:        # constant cell (tie)
            for o, v in spec.logic({}).items():
                assumed[inst.conn[o]] = bool(v)
        if inst.cell not in cache:
            cache[inst.cell] = read_cdl(spec.cdl)
        subs = cache[inst.cell]
        if inst.cell not in subs:
            raise UserError(f"{spec.cdl}: no .subckt {inst.cell}")
        ports = subs[inst.cell].ports
        unknown = set(inst.conn) - set(ports)
        if unknown:
            raise UserError(f"{nl.name}: {inst.name} connects {sorted(unknown)}, not ports of "
                            f"{inst.cell}")
        missing = [p for p in ports if p not in inst.conn
                   and p not in ("VPWR", "VGND", "VPB", "VNB")]
        if missing:
            raise UserError(f"{nl.name}: {inst.name} ({inst.cell}) leaves {missing} open")
        devices += flatten(subs, inst.cell, dict(inst.conn), f"{inst.name}/",
                           f"{inst.name}({inst.cell})")
    ins = [p.name for p in nl.ports if p.direction == "input"]
    outs = [p.name for p in nl.ports if p.direction == "output"]
    return Circuit(nl.name, devices, ins, outs, assumed)


def _key(nl: SliceNetlist) -> str:
    h = hashlib.sha256(repr((nl.name, [(i.name, i.cell, sorted(i.conn.items()))
                                       for i in nl.instances],
                             [(p.name, p.direction) for p in nl.ports])).encode())
    for c in sorted({i.cell for i in nl.instances}):
        h.update(library.spec(c).cdl.read_bytes())
    return h.hexdigest()


def prove_slice(nl: SliceNetlist) -> Verdict:
    """Prove the flat transistors of slice ``nl`` equal the adder (see module docstring)."""
    key = _key(nl)
    if key in _CACHE:
        return _CACHE[key]
    n = sum(1 for p in nl.ports if p.direction == "input" and p.name.startswith("A"))
    add = adder(n)
    circ = slice_circuit(nl)
    if sorted(circ.inputs) != sorted(add.inputs) or sorted(circ.outputs) != sorted(add.outputs):
        raise UserError(f"{nl.name}: ports {circ.inputs} -> {circ.outputs} are not those of "
                        f"the {n}-bit adder")
    res = check(circ, lambda inp: adder_expressions(add, inp))
    res.subject = f"{nl.name} (flat transistors = {n}-bit adder)"
    _CACHE[key] = res
    log.debug("%s", res.line())
    return res


__all__ = ["PROVED", "FAILED", "SEQUENTIAL", "prove_cell", "prove_cells", "prove_slice",
           "cell_circuit", "slice_circuit", "SEQUENTIAL_KINDS"]
