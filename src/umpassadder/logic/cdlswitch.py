"""Switch-level model of hand-written CDL, evaluated symbolically with z3.

Parsing
    :func:`parse_cdl` reads ``.subckt`` blocks of ``X``/``M`` lines
    (``Xname d g s b model w=.. l=..``; ``+`` continues a line, ``*`` starts a comment).
    Models ``sky130_fd_pr__nfet_*`` / ``sky130_fd_pr__pfet_*`` are transistors (the library
    uses the g5v0d10v5 pair); an ``X`` line naming another ``.subckt`` of the same text is a
    sub-instance and is flattened.  Anything else is a :class:`UserError` of one line
    (``file:line: why``).  Widths/lengths are in um (a bare number or a ``u`` suffix).
    The body terminal is read and kept but plays no part in the switch model.

Switch model (one z3 formula over the input bits; every input vector at once)
    An nfet conducts when its gate is 1, a pfet when its gate is 0.  Sources are ``VPWR``
    (alias ``VPB``) = 1, ``VGND`` (alias ``VNB``) = 0 and the input pins (their value; an
    input pin is an ideal strong full-swing driver).  Paths stop at sources.  For each other net and each value v the formula says whether
    the net conducts to a v-source through on-switches along

    * *any* path (``a``),
    * a *strong* path (``s``): no weak device on it,
    * a *full* path (``f``): pfets only for v = 1, nfets only for v = 0 (an nfet passes a
      1 degraded, Vdd - Vth; a pfet passes a 0 degraded),
    * a *strong full* path (``sf``): both.

    Reachability is unrolled per channel-connected component: ``len(component) - 1`` rounds
    cover every simple path.  Resolution: strong drive decides; both strong values =
    *driven both ways* (fight).  With no strong drive the weak drive decides (both = fight,
    one = *weak only*).  No drive at all = *floating*.  A driven 1 is *degraded* unless some
    full path (of any strength) reaches it: a weak full pull-up beside a degraded strong 1 is
    exactly the keeper restoring a pass node, so that node counts as full.  It is *reduced*
    if its strong drive has no strong full path, restored or not: a reduced level may meet
    only the gates of the instance that owns the keeper (the restoring inverter).

Weak devices and ratioed logic
    A device with ``l >= WEAK_L_UM`` (1.0 um; the keepers of umpa_rinv_* / umpa_n1b are
    w 0.42 l 1, every other device l 0.5) is *weak*: any strong path to the opposite value
    overrides it (the pass chain overpowers the keeper -- whether it does so with margin is
    the simulator's question; mapping.SERIES_MAX bounds the chain for that reason).  A weak
    device connecting two sources of different value is the input driver beating the
    keeper and not an error; a strong one is a short.

Gate values, feedback and floating nets
    Components are evaluated in order of their gate dependencies (depth-first); a gate
    whose net is not evaluated yet -- a feedback net: the keeper's gate on the inverter
    output, or a gate in its own component -- gets an *assumed* value ``fb:<net>`` and the
    constraint ``fb:<net> == value(net)`` joins the *consistency* formula.  A circuit may
    also fix gate values by assumption (``Circuit.assumed``: a tie cell's proven outputs);
    those join the consistency formula the same way.  Claims are proved for every
    consistent assignment (assume-and-check rather than a bounded fixed-point unrolling as
    the semantics: it is exact and needs no bound, and a stable state that does not exist
    or is not unique shows as a z3 model; the driver in :mod:`umpassadder.verify.cdlproofs`
    uses a short unrolling only as a fast witness that a stable state exists, falling back
    to an exact quantified query).  A degraded 1 on a gate counts as 1
    (and is reported unless restored).  A floating net keeps a charge whose value is
    unknown, except that junction leakage pulls a net touching only n-diffusion to 0 and
    one touching only p-diffusion to 1 (this is what settles a tie cell); a fight's value is
    unknown.  Unknown values are free variables, so claims hold for all of them.
"""
from __future__ import annotations

import logging
import re
from dataclasses import dataclass, field
from pathlib import Path

import z3

from umpassadder.errors import UserError

log = logging.getLogger(__name__)

WEAK_L_UM = 1.0                       # l >= this (um): weak device (keeper)
NFET_PREFIX = "sky130_fd_pr__nfet_"
PFET_PREFIX = "sky130_fd_pr__pfet_"
HIGH, LOW = "VPWR", "VGND"
SUPPLY_ALIASES = {"VPWR": HIGH, "VPB": HIGH, "VGND": LOW, "VNB": LOW}
_NUM = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u|n)?$", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    """One transistor: kind ``n`` or ``p``, terminals d g s b (nets), w/l in um."""

    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    owner: str = ""                   # instance (and cell) it came from, for messages

    @property
    def weak(self) -> bool:
        return self.l >= WEAK_L_UM


@dataclass
class Subckt:
    """A parsed ``.subckt``: ports, devices and sub-instances (inst, subckt, nets)."""

    name: str
    ports: tuple[str, ...]
    devices: list[Device] = field(default_factory=list)
    calls: list[tuple[str, str, tuple[str, ...]]] = field(default_factory=list)


def _um(text: str, where: str) -> float:
    m = _NUM.match(text)
    if not m:
        raise UserError(f"{where}: bad dimension {text!r} (um, e.g. 0.5 or 0.5u)")
    return float(m.group(1)) / (1000.0 if (m.group(2) or "").lower() == "n" else 1.0)


def parse_cdl(text: str, source: str = "<cdl>") -> dict[str, Subckt]:
    """All subcircuits of a CDL text; any syntax problem is one-line :class:`UserError`."""
    lines: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise UserError(f"{source}:{no}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((no, line))
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    call_at: dict[tuple[str, str], tuple[str, bool]] = {}   # (subckt, inst) -> line, has w/l
    for no, line in lines:
        where = f"{source}:{no}"
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise UserError(f"{where}: .subckt {tok[1:2]} inside .subckt {cur.name} (missing .ends)")
            if len(tok) < 2:
                raise UserError(f"{where}: .subckt without a name")
            if tok[1] in subs:
                raise UserError(f"{where}: .subckt {tok[1]} defined twice")
            ports = tuple(t for t in tok[2:] if "=" not in t)
            if len(set(ports)) != len(ports):
                raise UserError(f"{where}: .subckt {tok[1]} repeats a port")
            cur = Subckt(tok[1], ports)
        elif head == ".ends":
            if cur is None:
                raise UserError(f"{where}: .ends without .subckt")
            subs[cur.name] = cur
            cur = None
        elif head == ".end":
            break
        elif head[0] in "xm":
            if cur is None:
                raise UserError(f"{where}: element {tok[0]} outside any .subckt")
            nets = [t for t in tok[1:] if "=" not in t]
            params: dict[str, str] = {}
            for t in tok[1:]:
                if "=" in t:
                    k, _, v = t.partition("=")
                    if not k or not v:
                        raise UserError(f"{where}: bad parameter {t!r}")
                    params[k.lower()] = v
            if any("=" in t for t in tok[1:len(nets) + 1]):
                raise UserError(f"{where}: parameter before the model name in {tok[0]}")
            if not nets:
                raise UserError(f"{where}: element {tok[0]} names no model")
            model = nets.pop()
            if model.lower().startswith((NFET_PREFIX, PFET_PREFIX)):
                if len(nets) != 4:
                    raise UserError(f"{where}: transistor {tok[0]} needs 4 terminals (d g s b), "
                                    f"has {len(nets)}")
                if "w" not in params or "l" not in params:
                    raise UserError(f"{where}: transistor {tok[0]} needs w= and l=")
                kind = "n" if model.lower().startswith(NFET_PREFIX) else "p"
                if any(d.name == tok[0] for d in cur.devices):
                    raise UserError(f"{where}: element {tok[0]} defined twice in {cur.name}")
                cur.devices.append(Device(tok[0], kind, *nets, w=_um(params["w"], where),
                                          l=_um(params["l"], where)))
            elif head[0] == "x":
                cur.calls.append((tok[0], model, tuple(nets)))
                call_at[(cur.name, tok[0])] = (where, "w" in params or "l" in params)
            else:
                raise UserError(f"{where}: unknown transistor model {model!r}")
        elif head.startswith("."):
            raise UserError(f"{where}: unsupported control line {tok[0]}")
        else:
            raise UserError(f"{where}: unsupported element {tok[0]!r} (only X and M lines)")
    if cur is not None:
        raise UserError(f"{source}: .subckt {cur.name} has no .ends")
    for s in subs.values():
        for inst, model, nets in s.calls:
            if model not in subs:
                where, sized = call_at[(s.name, inst)]
                raise UserError(_unknown_call(source, where, s, inst, model, nets, sized))
            if len(nets) != len(subs[model].ports):
                raise UserError(f"{source}: {s.name}/{inst}: {len(nets)} nets for "
                                f"{len(subs[model].ports)} ports of {model}")
    return subs


def _unknown_call(source: str, where: str, sub: Subckt, inst: str, model: str,
                  nets: tuple[str, ...], sized: bool) -> str:
    """The error for an X line whose last name is no subcircuit: a transistor line (fewer
    than 4 nets, and w=/l= given, named XM... or ending on a net) lost terminals or model."""
    used = set(sub.ports) | {n for d in sub.devices for n in (d.d, d.g, d.s, d.b)} | \
        {n for i, _m, ns in sub.calls if i != inst for n in ns}
    if len(nets) >= 4 or not (sized or inst.upper().startswith("XM") or model in used):
        return f"{source}: {sub.name}/{inst}: unknown model or subcircuit {model!r}"
    names = " ".join((*nets, model))    # the last name is a terminal, not a model
    what = (f"too few terminals ({len(nets) + 1}: {names}) and no model" if len(nets) < 3
            else f"no model (its terminals end on the net {model!r})")
    return f"{where}: {inst} has {what}; a transistor needs 4 terminals (d g s b), then its model"


def read_cdl(path: Path) -> dict[str, Subckt]:
    """:func:`parse_cdl` of a file (unreadable file -> UserError)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise UserError(f"cannot read CDL {path}: {exc.__class__.__name__}") from None
    return parse_cdl(text, str(path))


def flatten(subs: dict[str, Subckt], top: str, conn: dict[str, str] | None = None,
            prefix: str = "", owner: str = "", _depth: int = 0) -> list[Device]:
    """Transistors of ``top`` with ports mapped by ``conn`` (port -> net; a missing port
    keeps its name, supplies map to VPWR/VGND) and internal nets named ``prefix + net``."""
    if top not in subs:
        raise UserError(f"no .subckt {top} (have: {', '.join(sorted(subs)) or 'none'})")
    if _depth > 20:
        raise UserError(f"subcircuit {top} instantiates itself")
    sub = subs[top]
    conn = conn or {}

    def net(n: str) -> str:
        if n in conn:
            return SUPPLY_ALIASES.get(conn[n], conn[n])
        if n in SUPPLY_ALIASES:
            return SUPPLY_ALIASES[n]
        return n if n in sub.ports else prefix + n

    out = [Device(prefix + d.name, d.kind, net(d.d), net(d.g), net(d.s), net(d.b), d.w, d.l,
                  owner or top) for d in sub.devices]
    for inst, model, nets in sub.calls:
        sub_conn = {p: net(n) for p, n in zip(subs[model].ports, nets)}
        out += flatten(subs, model, sub_conn, f"{prefix}{inst}/", owner or top, _depth + 1)
    return out


@dataclass
class Circuit:
    """Flat transistors with named inputs and outputs (VPWR/VGND are implicit sources)."""

    name: str
    devices: list[Device]
    inputs: list[str]
    outputs: list[str]
    assumed: dict[str, bool] = field(default_factory=dict)   # net -> value gates see

    def nets(self) -> set[str]:
        return {n for d in self.devices for n in (d.d, d.g, d.s)} | set(self.outputs)

    def gate_loads(self) -> dict[str, list[Device]]:
        out: dict[str, list[Device]] = {}
        for d in self.devices:
            out.setdefault(d.g, []).append(d)
        return out

    def kept(self) -> dict[str, set[str]]:
        """Nets with a weak device to a supply (a keeper restores them) -> keeper owners."""
        out: dict[str, set[str]] = {}
        for d in self.devices:
            for x, y in ((d.d, d.s), (d.s, d.d)):
                if d.weak and y in (HIGH, LOW) and x not in (HIGH, LOW):
                    out.setdefault(x, set()).add(d.owner)
        return out


@dataclass
class NetState:
    """z3 conditions of one net (over inputs, assumed feedback values and unknowns)."""

    value: z3.BoolRef
    floating: z3.BoolRef
    fight: z3.BoolRef
    weak_only: z3.BoolRef
    degraded_high: z3.BoolRef         # after any keeper restored it
    degraded_low: z3.BoolRef
    reduced: z3.BoolRef               # strong drive degraded (before restoration), either value


def _or(xs: list[z3.BoolRef]) -> z3.BoolRef:
    return z3.BoolVal(False) if not xs else xs[0] if len(xs) == 1 else z3.Or(xs)


class Evaluation:
    """Every net of a :class:`Circuit` as z3 conditions (see module docstring).

    ``tag`` suffixes the names of assumed and unknown variables, so two evaluations of one
    circuit can sit in one solver (uniqueness of the stable state).
    """

    def __init__(self, circ: Circuit, inputs: dict[str, z3.BoolRef], tag: str = "") -> None:
        self.circ = circ
        self.tag = tag
        self.sources: dict[str, z3.BoolRef] = {HIGH: z3.BoolVal(True), LOW: z3.BoolVal(False)}
        for i in circ.inputs:
            self.sources[i] = inputs[i]
        self.states: dict[str, NetState] = {}
        self.feedback: dict[str, z3.BoolRef] = {}
        self.unknowns: list[z3.BoolRef] = []
        self.shorts: list[tuple[str, z3.BoolRef]] = []
        self._build()

    # -- helpers
    def gate(self, net: str) -> z3.BoolRef:
        """Logic value seen by a gate on ``net`` (assumed if the net is not evaluated yet)."""
        if net in self.sources:
            return self.sources[net]
        if net in self.circ.assumed:
            return z3.BoolVal(self.circ.assumed[net])
        if net in self.states:
            return self.states[net].value
        if net not in self.feedback:
            self.feedback[net] = z3.Bool(f"fb:{net}{self.tag}")
        return self.feedback[net]

    def value(self, net: str) -> z3.BoolRef:
        return self.sources[net] if net in self.sources else self.states[net].value

    def consistency(self) -> z3.BoolRef:
        """Every assumed gate value equals the value its net resolves to."""
        return z3.And([fb == self.states[n].value for n, fb in self.feedback.items()]
                      + [self.states[n].value == z3.BoolVal(v)
                         for n, v in self.circ.assumed.items() if n in self.states]
                      or [z3.BoolVal(True)])

    def _unknown(self, what: str, net: str) -> z3.BoolRef:
        v = z3.Bool(f"{what}:{net}{self.tag}")
        self.unknowns.append(v)
        return v

    # -- construction
    def _build(self) -> None:
        circ, src = self.circ, self.sources
        parent: dict[str, str] = {n: n for n in circ.nets() if n not in src}

        def find(n: str) -> str:
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n

        for d in circ.devices:
            if d.d not in src and d.s not in src:
                parent[find(d.d)] = find(d.s)
        comps: dict[str, list[str]] = {}
        for n in sorted(parent):
            comps.setdefault(find(n), []).append(n)
        touching: dict[str, list[Device]] = {}
        for d in circ.devices:
            if d.d in src and d.s in src:
                if d.d != d.s and not d.weak:
                    on = self.gate(d.g) if d.kind == "n" else z3.Not(self.gate(d.g))
                    self.shorts.append((f"{d.owner}/{d.name} shorts {d.d} to {d.s}",
                                        z3.And(on, src[d.d] != src[d.s])))
                continue
            touching.setdefault(find(d.d if d.d not in src else d.s), []).append(d)
        order: list[str] = []
        seen: set[str] = set()
        for root in comps:                       # iterative depth-first post-order
            if root in seen:
                continue
            stack = [(root, iter(sorted({find(d.g) for d in touching.get(root, [])
                                         if d.g not in src})))]
            seen.add(root)
            while stack:
                c, it = stack[-1]
                nxt = next((x for x in it if x not in seen), None)
                if nxt is None:
                    order.append(c)
                    stack.pop()
                else:
                    seen.add(nxt)
                    stack.append((nxt, iter(sorted({find(d.g) for d in touching.get(nxt, [])
                                                    if d.g not in src}))))
        for c in order:
            self._component(comps[c], touching.get(c, []))
        for n, fb in self.feedback.items():
            log.debug("%s: feedback net %s", circ.name, n)
        log.debug("%s: %d devices, %d nets, %d components, %d feedback nets", circ.name,
                  len(circ.devices), len(parent), len(comps), len(self.feedback))

    def _component(self, nets: list[str], devices: list[Device]) -> None:
        src = self.sources
        on = {id(d): (self.gate(d.g) if d.kind == "n" else z3.Not(self.gate(d.g)))
              for d in devices}
        diff: dict[str, set[str]] = {n: set() for n in nets}
        for d in devices:
            for t in (d.d, d.s):
                if t in diff:
                    diff[t].add(d.kind)
        rel: dict[tuple[str, int], dict[str, z3.BoolRef]] = {}
        for v in (1, 0):
            full_kind = "p" if v else "n"
            for r, pred in (("a", lambda d: True), ("s", lambda d: not d.weak),
                            ("f", lambda d, k=full_kind: d.kind == k),
                            ("sf", lambda d, k=full_kind: d.kind == k and not d.weak)):
                seeds: dict[str, list[z3.BoolRef]] = {n: [] for n in nets}
                adj: dict[str, list[tuple[z3.BoolRef, str]]] = {n: [] for n in nets}
                for d in devices:
                    if not pred(d) or d.d == d.s:
                        continue
                    for x, y in ((d.d, d.s), (d.s, d.d)):
                        if x in src:
                            continue
                        if y in src:
                            sv = src[y] if v else z3.Not(src[y])
                            seeds[x].append(z3.And(on[id(d)], sv))
                        else:
                            adj[x].append((on[id(d)], y))
                cur = {n: _or(seeds[n]) for n in nets}
                for _ in range(len(nets) - 1):
                    cur = {n: _or([cur[n]] + [z3.And(o, cur[m]) for o, m in adj[n]])
                           if adj[n] else cur[n] for n in nets}
                rel[(r, v)] = cur
        for n in nets:
            a1, a0, s1, s0 = rel[("a", 1)][n], rel[("a", 0)][n], rel[("s", 1)][n], rel[("s", 0)][n]
            f1, f0 = rel[("f", 1)][n], rel[("f", 0)][n]
            floating = z3.And(z3.Not(a1), z3.Not(a0))
            fight = z3.Or(z3.And(s1, s0), z3.And(z3.Not(s1), z3.Not(s0), a1, a0))
            weak_only = z3.And(z3.Not(s1), z3.Not(s0), z3.Xor(a1, a0))
            driven = z3.Or(s1, z3.And(z3.Not(s0), a1))
            if diff[n] == {"n"}:
                leak = z3.BoolVal(False)
            elif diff[n] == {"p"}:
                leak = z3.BoolVal(True)
            else:
                leak = self._unknown("charge", n)
            value = z3.If(floating, leak, z3.If(fight, self._unknown("fight", n), driven))
            ok = z3.And(z3.Not(floating), z3.Not(fight))
            self.states[n] = NetState(value, floating, fight, weak_only,
                                      z3.And(ok, driven, z3.Not(f1)),
                                      z3.And(ok, z3.Not(driven), z3.Not(f0)),
                                      z3.And(ok, z3.If(driven, z3.And(s1, z3.Not(rel[("sf", 1)][n])),
                                                       z3.And(s0, z3.Not(rel[("sf", 0)][n])))))


def problems(ev: Evaluation, expected: dict[str, z3.BoolRef],
             reduced_swing: frozenset[str] = frozenset()) -> list[tuple[str, z3.BoolRef]]:
    """Named conditions, each true for a vector where something is wrong.

    Outputs: wrong value, floating, fight, weak only, degraded (a degraded high is allowed
    on ``reduced_swing`` outputs only).  Gate nets: floating, fight, weak only, degraded
    (a degraded level on a gate that no keeper restores; a reduced level -- even one a
    keeper restores -- on a gate of a device that is not part of the keeper's own
    instance, i.e. not the restoring inverter).  Any net: fight.  Sources
    shorted by a strong device.
    """
    circ = ev.circ
    out: list[tuple[str, z3.BoolRef]] = list(ev.shorts)
    for o, want in expected.items():
        if o in ev.sources:
            out.append((f"output {o} is wrong", ev.sources[o] != want))
            continue
        if o not in ev.states:
            raise UserError(f"{circ.name}: output {o} is connected to no device")
        st = ev.states[o]
        out += [(f"output {o} floats", st.floating),
                (f"output {o} is driven both ways", st.fight),
                (f"output {o} is held only by a weak device", st.weak_only),
                (f"output {o} has a degraded low (pfet-passed 0)", st.degraded_low),
                (f"output {o} is wrong", z3.And(z3.Not(st.floating), z3.Not(st.fight),
                                                st.value != want))]
        if o not in reduced_swing:
            out.append((f"output {o} has a degraded high (nfet-passed 1; not declared "
                        "reduced_swing)", st.degraded_high))
    kept = circ.kept()
    for g, loads in sorted(circ.gate_loads().items()):
        if g in ev.sources:
            continue
        st = ev.states[g]
        who = ", ".join(sorted({f"{d.owner}/{d.name}" for d in loads})[:4])
        restore = "its keeper is off" if g in kept else "no keeper restores it"
        foreign = sorted({f"{d.owner}/{d.name}" for d in loads if d.owner not in kept.get(g, ())})
        if g in kept and foreign:
            out.append((f"reduced-swing level on gate net {g} reaches gates outside the "
                        f"restoring inverter ({', '.join(foreign[:4])})", st.reduced))
        out += [(f"gate net {g} floats (gates {who})", st.floating),
                (f"gate net {g} is driven both ways (gates {who})", st.fight),
                (f"gate net {g} is held only by a weak device (gates {who})", st.weak_only),
                (f"reduced-swing high on gate net {g} ({restore}; gates {who})",
                 st.degraded_high),
                (f"reduced-swing low on gate net {g} ({restore}; gates {who})",
                 st.degraded_low)]
    for n in sorted(set(ev.states) - set(expected) - set(circ.gate_loads())):
        out.append((f"net {n} is driven both ways", ev.states[n].fight))
    return out

