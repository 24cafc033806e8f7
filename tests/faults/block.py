"""Damaged copies of a routed DEF (the OpenROAD block's, a 32-bit design's), for the tests.
Every function takes and returns the DEF text; an edit that finds nothing to damage is a
ValueError (the test fails: a fault not planted is never caught).

* ``open-net``: every wire of the carry net c8 (fa7 -> csa4 C0) removed -- LVS must fail;
* ``narrow-met1``: a met1 wire 0.10 um wide (met1.1: 0.14) added to VGND in the die
  margin -- Magic DRC and the kit deck must fail;
* ``missing-tap``: the tap nearest to a logic cell of its row removed -- the latch-up tap
  check must fail.
"""
from __future__ import annotations

import re

from umpassadder.cells import library
from umpassadder.views.block import def_components

FAULTS = ("open-net", "narrow-met1", "missing-tap")
# the check (or checks) that must fail on each
CATCHERS = {"open-net": {"lvs"}, "narrow-met1": {"magic-drc", "klayout-kit"},
            "missing-tap": {"lu-taps"}}
OPEN_NET = "c8"
NARROW_WIRE = "NEW met1 100 + SHAPE STRIPE ( 1000 1000 ) ( 3000 1000 )"


def unroute(def_text: str, net: str) -> str:
    """The DEF with every wire of ``net`` removed (its pins left on the net, unconnected)."""
    pat = re.compile(rf"^(\s*- {re.escape(net)} (?:\( [^)]* \)\s*)+)\+ USE SIGNAL\s*\+ ROUTED.*?;",
                     re.S | re.M)
    new, n = pat.subn(r"\1+ USE SIGNAL ;", def_text)
    if n != 1:
        raise ValueError(f"net {net} not found routed in the DEF ({n} matches)")
    return new


def narrow_met1(def_text: str) -> str:
    """The DEF with ``NARROW_WIRE`` added to the routing of the special net VGND."""
    special = re.search(r"^SPECIALNETS \d+ ;$.*?^END SPECIALNETS$", def_text, re.S | re.M)
    if special is None:
        raise ValueError("no SPECIALNETS section in the DEF")
    vgnd = re.compile(r"^    - VGND .*?\n(\s*\+ ROUTED [^\n;]*)\n", re.S | re.M).search(
        def_text, special.start(), special.end())
    if vgnd is None:
        raise ValueError("no routed VGND special net in the DEF")
    at = vgnd.end(1)
    return def_text[:at] + "\n      " + NARROW_WIRE + def_text[at:]


def remove_tap(def_text: str) -> tuple[str, str]:
    """The DEF without the tap nearest to a logic cell of its row (COMPONENTS count
    lowered), and the tap's name."""
    comps = def_components(def_text)
    taps = [c for c in comps if c.cell == "umpa_tap"]
    logic = [c for c in comps if c.cell in library.CELL_NAMES
             and c.cell not in ("umpa_tap", "umpa_end", "umpa_fa_mirror")]
    pairs = [(abs(t.x - c.x), t.name) for c in logic for t in taps if t.y == c.y]
    if not pairs:
        raise ValueError("no logic cell shares a row with a tap in the DEF")
    victim = min(pairs)[1]
    new, n = re.subn(rf"^\s*- {re.escape(victim)} umpa_tap .*?;\n", "", def_text, flags=re.M)
    if n != 1:
        raise ValueError(f"tap {victim} not found as one component statement ({n})")
    new, n = re.subn(r"^COMPONENTS (\d+) ;", lambda m: f"COMPONENTS {int(m.group(1)) - 1} ;",
                     new, count=1, flags=re.M)
    if n != 1:
        raise ValueError("no COMPONENTS count in the DEF")
    return new, victim


def plant(def_text: str, kind: str) -> tuple[str, str]:
    """A damaged copy of a routed DEF (``FAULTS``) and what was done to it."""
    if kind == "open-net":
        return unroute(def_text, OPEN_NET), f"every wire of net {OPEN_NET} removed"
    if kind == "narrow-met1":
        return narrow_met1(def_text), "met1 wire 0.10 um wide at (1.0-3.0, 1.0) um on VGND"
    if kind == "missing-tap":
        new, victim = remove_tap(def_text)
        return new, f"tap {victim} removed"
    raise ValueError(f"no fault {kind!r} here (known: {', '.join(FAULTS)})")
