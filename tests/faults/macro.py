"""Damage on copies of a built macro, for the tests (nothing here is product code).

* ``cut_carry``: the carry ``net`` cut where it enters a column slice: every met2 shape of
  that slice on the net's bottom-edge column that starts at the bottom edge (its pin and
  its vertical) removed, with the pin's label.  For C4 in csa8 that leaves the selects
  it drives -- block 1's sums and the C8 select -- floating.
* ``open_diffusion``: one pass node of one block loses every contact of its output
  diffusion: a copy of the leaf cell with those cuts turned back into plain diffusion,
  used by that one instance, in a copy of the block used by that one block (the leaf
  cell's copy and the renaming: tests/faults/slices.py).

Each returns the folder of the damaged copy (the macro's files, renamed cells beside).
``damaged_copy`` picks one of the two by the tests' name of the damage; ``simulate`` is
the bench that judges a copy (tt, extracted with C, the N-bit bench's directed vectors
and a few random ones at its first period).
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

from faults import magedit
from faults.slices import open_diffusion_text, use_copy

Rect = tuple[int, int, int, int]


def copy_macro(folder: Path, work: Path) -> Path:
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(folder, work)
    return work


def _flabels(text: str) -> list[tuple[str, str, Rect, str]]:
    """(text, layer, rect, the whole line) of every flabel."""
    out = []
    for line in text.splitlines():
        p = line.split()
        if p and p[0] == "flabel" and len(p) >= 12:
            out.append((p[-1], p[1], (int(p[2]), int(p[3]), int(p[4]), int(p[5])), line))
    return out


def cut_carry(folder: Path, work: Path, name: str, net: str) -> tuple[Path, str]:
    """The copy with ``net`` cut at the bottom edge of the column slice it enters."""
    out = copy_macro(folder, work)
    for mag in sorted(out.glob(f"{name}_col*.mag")):
        text = mag.read_text()
        pins = [lab for lab in _flabels(text) if lab[0] == net and lab[2][1] == 0]
        if not pins:
            continue
        _t, layer, (x0, _y0, x1, _y1), line = pins[0]
        cut = [r for r in magedit.rects(text, "metal2") if r[1] == 0 and r[0] < x1 and r[2] > x0]
        if not cut:
            raise AssertionError(f"{mag.name}: no met2 of {net} at the bottom edge")
        for r in cut:
            text = magedit.remove_rect(text, "metal2", r)
        text = text.replace(line + "\n", "")
        mag.write_text(text)
        return out, f"{mag.stem}: {len(cut)} met2 shape(s) of {net} from the bottom edge removed"
    raise AssertionError(f"{net} enters no column slice of {name} at its bottom edge")


def open_diffusion(folder: Path, work: Path, name: str, block: str, block_k: int,
                   cell: str = "umpa_n1sb", pin: str = "Y") -> tuple[Path, str]:
    """The copy where block ``block_k``'s first ``cell`` instance has no contact left on
    its ``pin`` diffusion (the same damage as the slices' no-contact fault)."""
    out = copy_macro(folder, work)
    text, found = open_diffusion_text(cell, pin)
    damaged = f"{cell}_nc"
    (out / f"{damaged}.mag").write_text(text)
    btext, inst = use_copy((out / f"{block}.mag").read_text(), cell, damaged)
    (out / f"{block}_f.mag").write_text(btext)
    top = out / f"{name}.mag"
    ttext, n = re.subn(rf"^use {block}(\s+)blk{block_k}$", rf"use {block}_f\g<1>blk{block_k}",
                       top.read_text(), flags=re.M)
    if n != 1:
        raise AssertionError(f"{name}: no block instance blk{block_k}")
    top.write_text(ttext)
    return out, (f"blk{block_k}/{inst} ({cell}): {found} contact(s) of its {pin} diffusion "
                 "removed")


def damaged_copy(folder: Path, work: Path, name: str, kind: str) -> tuple[Path, str]:
    """``c<N>-select-cut``: ``cut_carry`` of C<N>; ``block-diffusion-contacts``:
    ``open_diffusion`` in block 1."""
    m = re.fullmatch(r"c(\d+)-select-cut", kind)
    if m:
        return cut_carry(folder, work, name, f"C{m.group(1)}")
    if kind == "block-diffusion-contacts":
        s = json.loads((folder / f"{name}.macro.json").read_text())
        return open_diffusion(folder, work, name, s["block"], 1)
    raise ValueError(f"unknown macro damage {kind!r}")


def simulate(folder: Path, work: Path, name: str, bits: int, n_random: int):  # type: ignore[no-untyped-def]
    """The copy in ``folder`` extracted with C and simulated at tt (the N-bit bench)."""
    from umpassadder.sim import adder32 as sim32
    from umpassadder.sim.macroext import extract
    sp = extract(name, folder, work / "ext", "c")
    return sim32.run_once(sp, name, bits, work / "sim", "tt", 3.3, n_random, sim32.SEED,
                          sim32.PERIODS[0])
