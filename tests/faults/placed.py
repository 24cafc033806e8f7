"""Damaged copies of a 32-bit design's routed DEF (``macros.placed``), for the tests.  An
edit that finds nothing to damage is a ValueError (the test fails: a fault not planted is
never caught).

* ``select-cut``: every wire of the carry C16 removed: the selects of the upper half
  left floating;
* ``diff-contacts``: one ``CONTACT_CELL`` instance (the first in the DEF) takes a copy of
  the cell, ``<cell>_nc``, whose ``CONTACT_PIN`` diffusion has no contact left (the
  diffusion stays where the contacts were), in a folder of its own.
"""
from __future__ import annotations

import re
from pathlib import Path

from umpassadder.libpaths import TREE_MAG

from faults import magedit
from faults.block import unroute

FAULTS = ("select-cut", "diff-contacts")
SELECT_NET = "C16"          # the conditional-sum carry that selects the upper half
CONTACT_CELL, CONTACT_PIN = "umpa_n1sb", "D0"


def open_contacts_cell(work: Path, cell: str = CONTACT_CELL, pin: str = CONTACT_PIN
                       ) -> tuple[str, Path]:
    """A copy of the tree's ``cell`` layout with every diffusion contact under ``pin``
    turned back into plain diffusion, saved as ``<cell>_nc.mag`` in ``work``; returns its
    name and folder."""
    text = (TREE_MAG / f"{cell}.mag").read_text()
    labels = magedit.labels(text)
    if pin not in labels:
        raise ValueError(f"{cell} has no pin {pin}")
    _layer, (x0, _y0, x1, _y1) = labels[pin]
    found = 0
    for layer, base in (("mvndiffc", "mvndiff"), ("mvpdiffc", "mvpdiff")):
        for r in [r for r in magedit.rects(text, layer) if r[0] >= x0 and r[2] <= x1]:
            text = magedit.add_rect(magedit.remove_rect(text, layer, r), base, r)
            found += 1
    if not found:
        raise ValueError(f"no diffusion contact under {cell} {pin}")
    name = f"{cell}_nc"
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.mag").write_text(text)
    return name, work


def plant(def_text: str, kind: str, work: Path) -> tuple[str, list[Path], str]:
    """A damaged copy of the routed DEF (``FAULTS``), the layout folders it needs after the
    tree's, and what was done."""
    if kind == "select-cut":
        return unroute(def_text, SELECT_NET), [], f"every wire of {SELECT_NET} removed"
    if kind == "diff-contacts":
        name, folder = open_contacts_cell(work / "cells")
        m = re.search(rf"^(\s*- (\S+) ){CONTACT_CELL}(\s)", def_text, re.M)
        if m is None:
            raise ValueError(f"no {CONTACT_CELL} in the DEF")
        new = def_text[:m.start()] + f"{m.group(1)}{name}{m.group(3)}" + def_text[m.end():]
        return new, [folder], (f"{m.group(2)} ({CONTACT_CELL}): every contact of its "
                               f"{CONTACT_PIN} diffusion removed")
    raise ValueError(f"no fault {kind!r} here (known: {', '.join(FAULTS)})")
