"""Damage on copies of a built slice, and the check that must catch it (nothing here is
product code).  The same fixed list on every slice (``FAULTS``), each copy in a folder of
its own:

* ``c2-cut``: the slice redrawn from its saved placement without the met2 vertical(s) of
  its bit-2 carry (and their via1 / via2): C2 where the slice has a C2 net drawn as a
  vertical (csa4_*, mirror4); in a ripple slice the carry into bit 2 is an internal net,
  the output of the pass node that A1 selects (``carry_net``: of the two nodes A1
  selects, the one whose output reaches a data input of bit 2's nodes, directly or
  through inverters -- the other drives S1; n12 in ripple4_tg, its complement n12_b
  where that node is an inverting n1bsb) -> LVS fails;
* ``no-contact``: one instance of a pass cell (``PASS_NODE``: a cell the slice uses, and
  its pass output) loses every contact of that output's diffusion (the cuts under the
  pin's li column turned back into plain diffusion, in a renamed copy of the cell used
  by that one instance).  mirror4 is static: the same damage on the output diffusion
  of one umpa_fa_mirror, its CO (the drains of its carry inverter).  The renamed copy
  without the damage must match (the control: the failure then comes from the cuts, not
  from the renaming) -> LVS fails;
* ``one-cut``: one of the two mcons of a doubled pin contact deleted in a copy of the
  slice layout (its met1 pad kept, so two would still fit there) -> LVS still matches,
  and the count of single cuts where two fit rises by exactly one.

A fault that cannot be planted (the edit finds nothing) raises ``NotPlanted``;
``run_fault`` then returns an error, never a catch.  The helpers ``open_diffusion_text``
and ``use_copy`` are shared with the macro's damage (tests/faults/macro.py).
"""
from __future__ import annotations

import copy
import logging
import re
import shutil
import threading
import time
from dataclasses import dataclass, replace
from pathlib import Path

from umpassadder.cells import library
from umpassadder.slices.cdl import slice_ports
from umpassadder.slices.draw import row_y
from umpassadder.slices.placement import Placement
from umpassadder.slices.slice import Slice
from umpassadder.tech import layers as L
from umpassadder.tech.pitch import col_x
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.cuts import single_cuts
from umpassadder.verify.slice_checks import lvs_check, search_dirs

from faults import magedit

log = logging.getLogger(__name__)

FAULTS = ("c2-cut", "no-contact", "one-cut")
EXPECT = {"c2-cut": "LVS fails", "no-contact": "LVS fails",
          "one-cut": "LVS matches, single cuts where two fit +1"}
# slice -> (pass cell the slice uses, the pin on its pass output); mirror4: a static
# cell's output
PASS_NODE = {
    "ripple4_nmos": ("umpa_n1sb", "Y"), "ripple4_tg": ("umpa_c1sb", "Y"),
    "ripple4_hybrid": ("umpa_c1sb", "Y"), "csa4_nmos": ("umpa_n1sb", "Y"),
    "csa4_tg": ("umpa_c1sb", "Y"), "csa4_hybrid": ("umpa_c1", "Y"),
    "mirror4": ("umpa_fa_mirror", "CO"),
}
SINGLE_VIAS = "single_vias_where_two_fit"     # single_cuts' figure (an mcon is a via there)


class NotPlanted(Exception):
    """The edit found nothing to damage (the reason in its text)."""


@dataclass
class FaultRun:
    """One fault on one slice: what was damaged, whether the check said what it must."""

    slice: str
    fault: str
    what: str = "-"
    caught: bool = False        # the check's verdict as EXPECT says
    by: str = ""                # the check and its verdict, in short
    detail: str = ""            # what the check said, in full
    error: str = ""             # the fault was not planted, or a step broke
    seconds: float = 0.0


_SLICES: dict[str, Slice] = {}
_SLICES_LOCK = threading.Lock()


def _slice(name: str) -> Slice:
    """``Slice.from_name`` once per slice and process, one thread at a time (its proofs
    run z3, which is not safe across threads); callers take a copy to change."""
    with _SLICES_LOCK:
        if name not in _SLICES:
            _SLICES[name] = Slice.from_name(name)
        return _SLICES[name]


def _placement(name: str, built: Path) -> Placement:
    return Placement.load(built / name / f"{name}.placement.json")


# ----------------------------------------------------------------------------- c2-cut
def carry_net(name: str, pl: Placement) -> str:
    """The slice's bit-2 carry drawn as a met2 vertical (module docstring)."""
    drawn = {v.net for v in pl.verticals}
    if "C2" in drawn:
        return "C2"
    insts = _slice(name).netlist.instances
    inverted = {i.conn["A"]: i.conn["Y"] for i in insts if set(i.conn) == {"A", "Y"}}
    bit2_data = {i.conn[p] for i in insts if i.conn.get("S") == "B2" for p in ("D0", "D1")
                 if p in i.conn}

    def reaches_bit2(net: str) -> bool:        # directly, or through inverters
        seen = set()
        while net not in seen:
            seen.add(net)
            if net in bit2_data:
                return True
            if net not in inverted:
                return False
            net = inverted[net]
        return False
    outs = [net for i in insts if i.conn.get("S") == "A1"
            for pin, net in i.conn.items() if pin in ("Y", "YB") and reaches_bit2(net)]
    if len(outs) != 1:
        raise NotPlanted(f"{name}: no C2 vertical, and {len(outs)} pass nodes selected by A1 "
                         "feed bit 2")
    if outs[0] not in drawn:
        raise NotPlanted(f"{name}: the carry into bit 2 ({outs[0]}) has no met2 vertical")
    return outs[0]


def cut_carry(name: str, built: Path, work: Path) -> tuple[Path, str]:
    """The slice redrawn into ``work`` without its bit-2 carry's verticals."""
    pl = _placement(name, built)
    net = carry_net(name, pl)
    cut = copy.deepcopy(pl)
    cut.verticals = [v for v in pl.verticals if v.net != net]
    gone = len(pl.verticals) - len(cut.verticals)
    cut.contacts = [c for c in pl.contacts if not (c.kind in ("via1", "via2") and c.net == net)]
    vias = len(pl.contacts) - len(cut.contacts)
    replace(_slice(name), placement=cut).write_mag(work)
    return work, f"{net}: {gone} met2 vertical(s) and {vias} via(s) on them removed"


# ----------------------------------------------------------------------------- no-contact
def open_diffusion_text(cell: str, pin: str) -> tuple[str, int]:
    """The library .mag text of ``cell`` with every diffusion contact under ``pin``'s li
    column turned back into plain diffusion, and how many there were."""
    text = library.spec(cell).mag.read_text()
    labels = magedit.labels(text)
    if pin not in labels:
        raise NotPlanted(f"{cell}: no pin {pin}")
    layer, (x0, _y0, x1, _y1) = labels[pin]
    if layer != L.LI:
        raise NotPlanted(f"{cell}: pin {pin} is on {layer}, not on an li column")
    found = 0
    for cut_layer, base in ((L.MVNDC, L.MVNDIFF), (L.MVPDC, L.MVPDIFF)):
        for r in [r for r in magedit.rects(text, cut_layer) if r[0] >= x0 and r[2] <= x1]:
            text = magedit.add_rect(magedit.remove_rect(text, cut_layer, r), base, r)
            found += 1
    if not found:
        raise NotPlanted(f"{cell}: no diffusion contact under {pin}")
    return text, found


def use_copy(text: str, cell: str, renamed: str) -> tuple[str, str]:
    """``text`` (a .mag) with its first instance of ``cell`` (by instance name) using
    ``renamed`` instead, and that instance's name."""
    uses = re.findall(rf"^use {re.escape(cell)}\s+(\S+)$", text, re.M)
    if not uses:
        raise NotPlanted(f"no instance of {cell}")
    inst = sorted(uses)[0]
    new, n = re.subn(rf"^use {re.escape(cell)}(\s+){re.escape(inst)}$",
                     rf"use {renamed}\g<1>{inst}", text, count=1, flags=re.M)
    assert n == 1
    return new, inst


def open_pass_node(name: str, built: Path, work: Path, damaged: bool = True) -> tuple[Path, str]:
    """A copy of the slice in ``work`` whose first PASS_NODE instance uses a renamed copy
    of its cell, without the contacts of its output diffusion (``damaged=False``: the
    renamed copy undamaged, the control)."""
    cell, pin = PASS_NODE[name]
    text, found = open_diffusion_text(cell, pin)
    renamed = f"{cell}_nc"
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{renamed}.mag").write_text(text if damaged else library.spec(cell).mag.read_text())
    top, inst = use_copy((built / name / f"{name}.mag").read_text(), cell, renamed)
    (work / f"{name}.mag").write_text(top)
    if not damaged:
        return work, f"{inst} ({cell}) on an undamaged renamed copy"
    return work, f"{inst} ({cell}): {found} contact(s) of its {pin} diffusion removed"


# ----------------------------------------------------------------------------- one-cut
def drop_redundant_mcon(name: str, built: Path, work: Path) -> tuple[Path, str]:
    """A copy of the slice layout in ``work`` with the second mcon of its first doubled
    pin contact deleted (the met1 under it put back: Magic's mcon type holds its met1)."""
    pl = _placement(name, built)
    victim = next((c for c in pl.contacts if c.kind == "mcon" and c.double is not None), None)
    if victim is None:
        raise NotPlanted(f"{name}: no doubled mcon")
    cx, cy = col_x(victim.col) // 5, row_y(pl, victim.row, victim.double) // 5
    text = (built / name / f"{name}.mag").read_text()
    hit = [r for r in magedit.rects(text, L.MCON) if r[0] < cx < r[2] and r[1] < cy < r[3]]
    if len(hit) != 1:
        raise NotPlanted(f"{name}: {len(hit)} mcon rects at the second cut of {victim.net}")
    text = magedit.add_rect(magedit.remove_rect(text, L.MCON, hit[0]), L.M1, hit[0])
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.mag").write_text(text)
    return work, (f"one of the two mcons of {victim.net} at column {victim.col}, row "
                  f"{victim.row} removed")


# ----------------------------------------------------------------------------- checks
def _lvs(name: str, built: Path, folder: Path, work: Path):  # type: ignore[no-untyped-def]
    """The slice sign-off's LVS step (``slice_checks.lvs_check``, with the contract's port
    order) on the layout in ``folder`` (found before the library's cells)."""
    sp = mf.extract(name, search_dirs(folder), work / "ext", "lvs")
    return lvs_check(name, folder, built / name / f"{name}.cdl", work, extracted=sp,
                     ports=slice_ports(_slice(name).netlist))


def _single_vias(name: str, search: list[Path], gds: Path) -> int:
    gds.parent.mkdir(parents=True, exist_ok=True)
    return int(single_cuts(mf.write_gds(name, search, gds), name).figures.get(SINGLE_VIAS, 0))


def _said(r) -> str:  # type: ignore[no-untyped-def]
    """LVS's verdict in short: netgen's final result, else the step's first words."""
    if r.ok:
        return "LVS match"
    m = re.search(r"Final result: (.*?\.)", r.detail)
    return f"LVS: {m.group(1) if m else r.detail[:120]}"


Verdict = tuple[str, bool, str, str]      # what was damaged, caught, by, detail


def _c2(name: str, built: Path, work: Path) -> Verdict:
    folder, what = cut_carry(name, built, work / "layout")
    r = _lvs(name, built, folder, work)
    return what, not r.ok, _said(r), r.detail


def _no_contact(name: str, built: Path, work: Path) -> Verdict:
    folder, _ = open_pass_node(name, built, work / "control", damaged=False)
    ctl = _lvs(name, built, folder, work / "control")
    folder, what = open_pass_node(name, built, work / "layout")
    r = _lvs(name, built, folder, work)
    if not ctl.ok:
        return what, False, "control", f"the undamaged renamed copy fails LVS too: {ctl.detail}"
    return what, not r.ok, _said(r), r.detail


def _one_cut(name: str, built: Path, work: Path) -> Verdict:
    folder, what = drop_redundant_mcon(name, built, work / "layout")
    r = _lvs(name, built, folder, work)
    before = _single_vias(name, search_dirs(built / name), work / "good" / f"{name}.gds")
    after = _single_vias(name, search_dirs(folder), work / "bad" / f"{name}.gds")
    by = f"{_said(r)}; single cuts where two fit {before} -> {after}"
    return what, r.ok and after == before + 1, by, by if r.ok else f"{by}; {r.detail}"


STEPS = {"c2-cut": _c2, "no-contact": _no_contact, "one-cut": _one_cut}


def run_fault(name: str, fault: str, built: Path, work: Path) -> FaultRun:
    """Plant ``fault`` on a copy of slice ``name`` (built in ``built/<name>``) in
    ``work`` (emptied first) and run the check that must catch it."""
    t0 = time.perf_counter()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run = FaultRun(name, fault)
    try:
        run.what, run.caught, run.by, run.detail = STEPS[fault](name, built, work)
    except NotPlanted as why:
        run.error = f"not planted: {why}"
    except Exception as exc:  # noqa: BLE001 - a step that breaks is a failed case, named
        run.error = f"{type(exc).__name__}: {exc}"
    run.seconds = time.perf_counter() - t0
    log.info("%s %s: %s; %s (%.1f s)", name, fault, run.what, run.error or run.by,
             run.seconds)
    return run
