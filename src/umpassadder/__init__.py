"""umpassadder: pass-transistor adder topologies in SKY130 thick-oxide devices.

The Python API, as the statement of work writes it::

    from umpassadder import Slice, adder
    s = Slice.from_bdd(adder(4), style="tg")   # map the adder's BDD, prove it (z3)
    s.place(solver="cpsat")                     # CP-SAT place and route
    s.write_mag()                               # -> build/ripple4_tg/ripple4_tg.mag

``Slice`` is :class:`umpassadder.slices.slice.Slice`, ``adder`` is
:func:`umpassadder.logic.adder.adder` (both imported on first use).

Layers (dependencies point one way):
tech <- cells/layout <- slices <- views/verify/sim <- cli.
``logic`` (adder function, BDD, switch networks, z3 proofs) depends on nothing else here.
"""
from __future__ import annotations

from typing import Any

__version__ = "0.1.0"
__all__ = ["Slice", "adder", "__version__"]


def __getattr__(name: str) -> Any:
    """``Slice`` and ``adder`` are imported when first asked for (the package itself
    stays light: the command line imports only what a command needs)."""
    if name == "Slice":
        from umpassadder.slices.slice import Slice
        return Slice
    if name == "adder":
        from umpassadder.logic.adder import adder
        return adder
    raise AttributeError(f"module 'umpassadder' has no attribute {name!r}")
