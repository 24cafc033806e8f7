"""Edits of switch networks for the tests: each function takes a Network the product built
(``umpassadder.logic.switchnet.network_from_diagram``) and returns a wrong copy, the
original untouched, so that the z3 proof can be seen to find a counterexample.

* :func:`swap_select_and_data`  one pass node's select and one data input exchanged
* :func:`cut_net`               every load of a net cut off its driver (floating or tied)
* :func:`drop_complement`       one complement-edge inverter removed (input wired to output)

An element these functions add or change carries the tag ``damaged``.
"""
from __future__ import annotations

import logging

from umpassadder.logic.switchnet import PASS_KINDS, Element, Network

log = logging.getLogger(__name__)

TAG = "damaged"
CUT_MODES = ("float", "tie0", "tie1")


def _first_pass_node_of_output(net: Network, output: str) -> Element:
    """The pass node that drives ``output`` through inverters and buffers (else the
    network's first pass node)."""
    drivers = net.drivers()
    n = net.outputs.get(output)
    seen = set()
    while n is not None and n not in seen:
        seen.add(n)
        els = drivers.get(n, [])
        if not els:
            break
        if els[0].kind in PASS_KINDS:
            return els[0]
        n = els[0].pins.get("a")
    for el in net.elements:
        if el.kind in PASS_KINDS:
            return el
    raise ValueError(f"{net.name} has no pass node")


def swap_select_and_data(net: Network, element: str | None = None, data_pin: str = "d0"
                         ) -> Network:
    """Copy with select and one data input of one pass node exchanged.

    Default element: the pass node nearest the last output (the carry out).
    """
    if data_pin not in ("d0", "d1"):
        raise ValueError(f"data pin must be d0 or d1, not {data_pin!r}")
    dup = net.copy(f"{net.name} [swapped select/{data_pin}]")
    el = dup.element(element) if element else _first_pass_node_of_output(dup, list(dup.outputs)[-1])
    if el.kind not in PASS_KINDS:
        raise ValueError(f"element {el.name} is not a pass node")
    el.pins["sel"], el.pins[data_pin] = el.pins[data_pin], el.pins["sel"]
    el.tag = TAG
    log.debug("swapped sel/%s of %s", data_pin, el.name)
    return dup


def _rewire(net: Network, old: str, new: str) -> None:
    """Every input pin and output of ``net`` on net ``old`` moved to ``new``."""
    for el in net.elements:
        for p in el.input_pins:
            if el.pins[p] == old:
                el.pins[p] = new
    for o, n in net.outputs.items():
        if n == old:
            net.outputs[o] = new


def cut_net(net: Network, name: str = "C2", mode: str = "float") -> Network:
    """Copy with every load of net ``name`` disconnected from its driver.

    ``float``: the loads see an undriven net; ``tie0``/``tie1``: the loads are tied to 0/1.
    """
    if mode not in CUT_MODES:
        raise ValueError(f"unknown cut mode {mode!r} (choose {', '.join(CUT_MODES)})")
    if not net.loads(name):
        raise ValueError(f"net {name} does not exist or has no loads in {net.name}")
    dup = net.copy(f"{net.name} [cut {name} {mode}]")
    cut = f"{name}_cut"
    _rewire(dup, name, cut)
    if mode != "float":
        dup.add("tiehi" if mode == "tie1" else "tielo", name=f"cut_{mode}", tag=TAG, y=cut)
    return dup


def drop_complement(net: Network, element: str | None = None) -> Network:
    """Copy with one complement-edge inverter removed (its input wired straight to its
    readers).  Default: the first element tagged ``complement``.
    """
    dup = net.copy(f"{net.name} [complement dropped]")
    if element:
        el = dup.element(element)
        if el.kind not in ("inv", "rinv"):
            raise ValueError(f"element {el.name} is not an inverter")
    else:
        cands = [e for e in dup.elements if e.tag == "complement"]
        if not cands:
            raise ValueError(f"{net.name} has no complement-edge inverter")
        el = cands[0]
    dup.elements.remove(el)
    a, y = el.pins["a"], el.pins["y"]
    _rewire(dup, y, a)
    log.debug("dropped inverter %s (%s -> %s)", el.name, a, y)
    return dup
