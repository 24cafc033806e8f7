"""Static CMOS cells, group A (issue 13): inverters, buffers, nand2/nor2/nand3/nor3.

Fast checks only (no EDA run): each SPEC.logic equals the Boolean function written
again here, the hand-written CDL holds as many transistors as the generator draws, and
the drawn width is the reported one (a regression guard on area).
"""
import re
from itertools import product

import pytest

from umpassadder.cells import library
from umpassadder.cells.generate import drawing
from umpassadder.tech.pitch import H

# name -> (inputs, intended function, width in um, transistors, kind "static")
CELLS = {
    "umpa_inv_x2": (("A",), lambda a: not a, 2.76, 4),
    "umpa_inv_x4": (("A",), lambda a: not a, 4.60, 8),
    "umpa_buf_x1": (("A",), lambda a: a, 2.76, 4),
    "umpa_buf_x2": (("A",), lambda a: a, 3.68, 6),
    "umpa_buf_x4": (("A",), lambda a: a, 5.52, 10),
    "umpa_nand2_x1": (("A", "B"), lambda a, b: not (a and b), 2.76, 4),
    "umpa_nand2_x2": (("A", "B"), lambda a, b: not (a and b), 4.60, 8),
    "umpa_nor2_x1": (("A", "B"), lambda a, b: not (a or b), 2.76, 4),
    "umpa_nor2_x2": (("A", "B"), lambda a, b: not (a or b), 4.60, 8),
    "umpa_nand3_x1": (("A", "B", "C"), lambda a, b, c: not (a and b and c), 3.68, 6),
    "umpa_nor3_x1": (("A", "B", "C"), lambda a, b, c: not (a or b or c), 3.68, 6),
}
DEVICE = re.compile(r"^X\S+(\s+\S+){4}\s+sky130_fd_pr__[np]fet_g5v0d10v5\s", re.M)


def test_group_is_in_the_library():
    assert set(CELLS) <= set(library.CELL_NAMES)
    assert set(CELLS) <= set(library.STATIC_CELLS)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_truth_table(name):
    inputs, fn, _w, _n = CELLS[name]
    spec = library.spec(name)
    assert spec.kind == "static"
    assert spec.inputs == inputs and spec.outputs == ("Y",)
    rows = spec.truth_table()
    assert len(rows) == 2 ** len(inputs)
    for bits in product((0, 1), repeat=len(inputs)):
        vec = dict(zip(inputs, bits))
        assert spec.logic(vec) == {"Y": int(bool(fn(*bits)))}, (name, vec)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cdl_matches_generator(name):
    _i, _f, _w, ntr = CELLS[name]
    spec = library.spec(name)
    text = spec.cdl.read_text()
    assert re.search(rf"^\.subckt {name} {' '.join(spec.inputs)} Y VGND VNB VPB VPWR\s*$",
                     text, re.M)
    cdl = DEVICE.findall(text)
    _d, b = drawing(name)
    assert b is not None
    assert len(cdl) == len(b.devices) == ntr
    # every drawn device W/L appears in the CDL with the same multiset of sizes
    drawn = sorted((d.side, d.w, d.l) for d in b.devices)
    written = sorted(
        ("n" if "nfet" in m.group(0) else "p",
         round(float(re.search(r"w=([\d.]+)", m.group(0)).group(1)) * 1000),
         round(float(re.search(r"l=([\d.]+)", m.group(0)).group(1)) * 1000))
        for m in re.finditer(r"^X.*$", text, re.M) if "fet_g5v0d10v5" in m.group(0))
    assert drawn == written


@pytest.mark.parametrize("name", sorted(CELLS))
def test_width_is_the_reported_one(name):
    _i, _f, width_um, _n = CELLS[name]
    _d, b = drawing(name)
    assert b.width == round(width_um * 1000)
    assert b.width * H / 1e6 == pytest.approx(width_um * 4.14)
