"""Switch-level networks of pass elements, built from a BDD or element by element.

Element kinds and pins (every pin names a net; ``out``/``y`` is the driven pin):

==========  =======================  ==========================================================
kind        pins                     meaning
==========  =======================  ==========================================================
``nmos``    sel, d0, d1, out         NMOS pass node: 2:1 mux of two nfets driven by ``sel`` and
                                     its internally inverted select; ``out = sel ? d1 : d0``; a
                                     high level leaves it reduced (Vdd - Vth): *reduced swing*
``tg``      sel, d0, d1, out         CMOS transmission-gate pass node, same function, passes the
                                     level it gets (full swing if its data inputs are)
``inv``     a, y                     static inverter; its input must be full swing
``rinv``    a, y                     restoring inverter (pfet keeper): accepts a reduced-swing
                                     input, output full swing
``buf``     a, y                     non-inverting buffer / input driver; input must be full swing
``tiehi``   y                        constant 1
``tielo``   y                        constant 0
==========  =======================  ==========================================================

A :class:`Network` has primary ``inputs`` (nets), named ``outputs`` (output name -> net) and
``elements``. Build one with :meth:`Network.add`, e.g.
``net.add("nmos", sel="A0", d0="TIE0", d1="B0", out="n1")``. A net without a driver is
*floating*; :mod:`umpassadder.logic.prove` treats it as an unknown value.

:func:`network_from_diagram` maps a BDD (paper Fig. 1): one pass node per non-literal BDD node
(select = the node's variable, ``d0``/``d1`` = its children), literal nodes are the signal
itself, a complement edge is an inverter (``rinv`` in NMOS style, ``inv`` in TG style), an
intermediate variable ``X`` is restored and buffered onto net ``X`` that drives the selects,
terminals are tie cells. Element names: ``p<id>`` pass node of BDD node ``id``, ``i<id>`` its
inverter, ``b<X>``/``r<X>`` buffer of X, ``o<out>`` output driver, ``tie1``/``tie0``.
Element tags: ``node`` (pass node), ``complement`` (complement-edge inverter), ``buffer``
(restoring buffer of an intermediate variable), ``output`` (output driver); the ties carry
none.
"""
from __future__ import annotations

import copy
import logging
from dataclasses import dataclass, field

from umpassadder.errors import UserError
from umpassadder.logic.adder import adder
from umpassadder.logic.bdd import Diagram, Edge

log = logging.getLogger(__name__)

PINS: dict[str, tuple[str, ...]] = {
    "nmos": ("sel", "d0", "d1", "out"),
    "tg": ("sel", "d0", "d1", "out"),
    "inv": ("a", "y"),
    "rinv": ("a", "y"),
    "buf": ("a", "y"),
    "tiehi": ("y",),
    "tielo": ("y",),
}
PASS_KINDS = ("nmos", "tg")
STYLES = ("nmos", "tg")
TIE1 = "TIE1"
TIE0 = "TIE0"


def output_pin(kind: str) -> str:
    """The driven pin of an element kind (``out`` for pass nodes, ``y`` otherwise)."""
    return "out" if kind in PASS_KINDS else "y"


@dataclass
class Element:
    """One element: ``kind`` (see module table), ``pins`` pin -> net, free-form ``tag``."""

    name: str
    kind: str
    pins: dict[str, str]
    tag: str = ""

    def __post_init__(self) -> None:
        want = PINS.get(self.kind)
        if want is None:
            raise UserError(f"unknown element kind {self.kind!r} ({', '.join(PINS)})")
        if set(self.pins) != set(want):
            raise UserError(f"element {self.name} ({self.kind}) needs pins {', '.join(want)}")

    @property
    def output(self) -> str:
        """Net driven by this element."""
        return self.pins[output_pin(self.kind)]

    @property
    def input_pins(self) -> list[str]:
        return [p for p in PINS[self.kind] if p != output_pin(self.kind)]


@dataclass
class Network:
    """A network of elements with primary inputs and named outputs (output name -> net)."""

    name: str
    inputs: list[str]
    outputs: dict[str, str] = field(default_factory=dict)
    elements: list[Element] = field(default_factory=list)

    def add(self, kind: str, name: str | None = None, tag: str = "", **pins: str) -> Element:
        """Append an element; ``name`` defaults to ``e<index>``."""
        el = Element(name or f"e{len(self.elements)}", kind, dict(pins), tag)
        if any(e.name == el.name for e in self.elements):
            raise UserError(f"duplicate element name {el.name}")
        self.elements.append(el)
        return el

    def element(self, name: str) -> Element:
        for el in self.elements:
            if el.name == name:
                return el
        raise UserError(f"no element named {name!r} in {self.name}")

    def drivers(self) -> dict[str, list[Element]]:
        """Net -> elements driving it."""
        out: dict[str, list[Element]] = {}
        for el in self.elements:
            out.setdefault(el.output, []).append(el)
        return out

    def loads(self, net: str) -> list[tuple[Element, str]]:
        """(element, pin) pairs reading ``net``."""
        return [(el, p) for el in self.elements for p in el.input_pins if el.pins[p] == net]

    def nets(self) -> set[str]:
        s = set(self.inputs) | set(self.outputs.values())
        for el in self.elements:
            s |= set(el.pins.values())
        return s

    def copy(self, name: str | None = None) -> "Network":
        dup = copy.deepcopy(self)
        if name:
            dup.name = name
        return dup

    def count(self) -> dict[str, int]:
        """Number of elements per kind."""
        out: dict[str, int] = {}
        for el in self.elements:
            out[el.kind] = out.get(el.kind, 0) + 1
        return out


def topo_order(net: Network) -> tuple[list[Element], list[str]]:
    """Elements in evaluation order and a list of problems (loops, multiple drivers)."""
    problems = []
    drivers = net.drivers()
    for n, els in drivers.items():
        if len(els) > 1:
            problems.append(f"net {n} has {len(els)} drivers: {', '.join(e.name for e in els)}")
        if n in net.inputs:
            problems.append(f"primary input {n} is driven by {els[0].name}")
    state: dict[str, int] = {}
    order: list[Element] = []
    for start in net.elements:
        if start.name in state:
            continue
        stack: list[tuple[Element, int]] = [(start, 0)]
        while stack:
            el, i = stack.pop()
            if i == 0:
                if state.get(el.name) == 2:
                    continue
                state[el.name] = 1
            pins = el.input_pins
            if i < len(pins):
                stack.append((el, i + 1))
                for d in drivers.get(el.pins[pins[i]], [])[:1]:
                    st = state.get(d.name)
                    if st == 1:
                        problems.append(f"combinational loop through {d.name}")
                    elif st is None:
                        stack.append((d, 0))
            else:
                state[el.name] = 2
                order.append(el)
    return order, sorted(set(problems))


def simulate(net: Network, inputs: dict[str, int], floating: dict[str, int] | None = None
             ) -> dict[str, int]:
    """Logic value of every net for one input vector (floating nets from ``floating``, else 0)."""
    floating = floating or {}
    val: dict[str, int] = {k: v & 1 for k, v in inputs.items()}
    order, problems = topo_order(net)
    if problems:
        raise UserError(f"cannot simulate {net.name}: {problems[0]}")

    def get(n: str) -> int:
        if n not in val:
            val[n] = floating.get(n, 0) & 1
        return val[n]

    for el in order:
        p = el.pins
        if el.kind in PASS_KINDS:
            v = get(p["d1"]) if get(p["sel"]) else get(p["d0"])
        elif el.kind in ("inv", "rinv"):
            v = 1 - get(p["a"])
        elif el.kind == "buf":
            v = get(p["a"])
        else:
            v = 1 if el.kind == "tiehi" else 0
        val[el.output] = v
    for n in net.nets():
        get(n)
    return val


def reduced_swing_nets(net: Network) -> set[str]:
    """Nets that carry a reduced high level: NMOS pass outputs, and TG outputs fed by one."""
    order, _ = topo_order(net)
    weak: set[str] = set()
    for el in order:
        if el.kind == "nmos":
            weak.add(el.output)
        elif el.kind == "tg" and (el.pins["d0"] in weak or el.pins["d1"] in weak):
            weak.add(el.output)
    return weak


def structural_errors(net: Network) -> list[str]:
    """Loops, multiple drivers, and reduced-swing nets driving a select or gate input."""
    _, errors = topo_order(net)
    weak = reduced_swing_nets(net)
    for el in net.elements:
        if el.kind in PASS_KINDS and el.pins["sel"] in weak:
            errors.append(f"reduced-swing net {el.pins['sel']} drives select of {el.name}")
        if el.kind in ("inv", "buf") and el.pins["a"] in weak:
            errors.append(f"reduced-swing net {el.pins['a']} drives gate input of {el.name} "
                          f"({el.kind}, not restoring)")
    return errors


def floating_nets(net: Network) -> list[str]:
    """Nets read by an element or named as output that nothing drives (inputs excluded)."""
    driven = set(net.drivers()) | set(net.inputs)
    read = {el.pins[p] for el in net.elements for p in el.input_pins} | set(net.outputs.values())
    return sorted(read - driven)


# ----- from a BDD ------------------------------------------------------------------------------
def network_from_diagram(d: Diagram, style: str = "nmos", name: str | None = None) -> Network:
    """Pass-transistor network of a diagram (see module docstring for the mapping)."""
    if style not in STYLES:
        raise UserError(f"unknown style {style!r} (choose {' or '.join(STYLES)})")
    add = adder(d.n)
    net = Network(name or f"{d.title} [{style}]", list(add.inputs))
    inverter = "rinv" if style == "nmos" else "inv"
    ivars = set(d.intermediate_vars)
    node_net: dict[int, str] = {}
    for rname, e in d.roots.items():
        nid = e >> 1
        if e & 1 or nid == 0 or d.node(nid).is_literal or nid in node_net:
            continue
        node_net[nid] = f"{rname}_raw" if rname in ivars else rname
    ties: set[str] = set()
    inverted: dict[str, str] = {}

    def tie(v: int) -> str:
        t = TIE1 if v else TIE0
        if t not in ties:
            ties.add(t)
            net.add("tiehi" if v else "tielo", name=t.lower(), y=t)
        return t

    def invert(src: str, tag_id: str, weak: bool) -> str:
        if src not in inverted:
            y = f"{src}_b"
            net.add(inverter if weak else "inv", name=f"i{tag_id}", tag="complement", a=src, y=y)
            inverted[src] = y
        return inverted[src]

    def data(e: Edge) -> str:
        nid = e >> 1
        if nid == 0:
            return tie(0 if e & 1 else 1)
        nd = d.node(nid)
        if nd.is_literal:
            src = nd.var
            return invert(src, src, False) if e & 1 else src
        src = node_net.setdefault(nid, f"n{nid}")
        return invert(src, str(nid), style == "nmos") if e & 1 else src

    for nd in d.nodes():
        if nd.is_literal:
            continue
        out = node_net.setdefault(nd.id, f"n{nd.id}")
        net.add(style, name=f"p{nd.id}", tag="node", sel=nd.var, d0=data(nd.lo), d1=data(nd.hi),
                out=out)
    for x in d.intermediate_vars:
        raw = data(d.roots[x])
        if style == "nmos":
            net.add("rinv", name=f"r{x}", tag="buffer", a=raw, y=f"{x}_n")
            net.add("inv", name=f"b{x}", tag="buffer", a=f"{x}_n", y=x)
        else:
            net.add("buf", name=f"b{x}", tag="buffer", a=raw, y=x)
    for o in add.outputs:
        e = d.roots[o]
        src = data(e)
        if src == o:
            net.outputs[o] = o
            continue
        nid = e >> 1
        weak = style == "nmos" and nid != 0 and not d.node(nid).is_literal
        if e & 1 or nid == 0:
            # the complement inverter / tie already made: drive the output name from it
            net.outputs[o] = src
        elif weak:
            net.add("rinv", name=f"o{o}_r", tag="output", a=src, y=f"{o}_n")
            net.add("inv", name=f"o{o}", tag="output", a=f"{o}_n", y=o)
            net.outputs[o] = o
        else:
            net.add("buf", name=f"o{o}", tag="output", a=src, y=o)
            net.outputs[o] = o
    log.debug("network %s: %s", net.name, net.count())
    return net
