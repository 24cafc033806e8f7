"""mirror32: eight mirror4 slices stacked by abutment (``macros.mirror``), its sign-off
and damaged copies.

Built once in this module; signed off as the macros are (``verify.macro_checks``: the
stack's tiling, Magic DRC, the kit deck, the relaxed deck, single cuts, LVS with the port
order).  Damaged copies: two port labels of the top exchanged (LVS must fail), the
carry-out pin of mirror4 moved off the carry-in's column (the tiling check must fail),
and mirror4's carry-out pin cut from its edge (LVS must fail: no carry reaches the next
slice).
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from faults import magedit
from tool_required import require_tools
from umpassadder.errors import UserError
from umpassadder.macros.mirror import MirrorStack, parse_name, slice_nets
from umpassadder.verify.macro_checks import check_macro, stack_seams
from umpassadder.verify.slice_checks import lvs_check

NAME = "mirror32"


@pytest.fixture(scope="module")
def built(tmp_path_factory: pytest.TempPathFactory) -> Path:
    require_tools("magic", "netgen", "klayout")
    m = MirrorStack.from_name(NAME)
    m.place()
    return m.write(tmp_path_factory.mktemp("mirror32") / NAME).parent


def _copy(built: Path, work: Path) -> Path:
    shutil.copytree(built, work)
    return work


def test_signoff(built, tmp_path, record_property):  # type: ignore[no-untyped-def]
    res = check_macro(NAME, built, tmp_path / "checks")
    assert sorted(r.check for r in res) == ["klayout-kit", "lvs", "magic-drc", "relaxed-drc",
                                            "single-cut", "tiling"]
    bad = [f"{r.check}: {r.detail}" for r in res if not r.ok]
    assert not bad, bad
    s = json.loads((built / f"{NAME}.macro.json").read_text())
    assert (s["count"], s["transistors"]) == (8, 8 * 112)
    record_property("table", f"{NAME}: {s['width_um']} x {s['height_um']} um = "
                             f"{s['area_um2']} um^2, {s['transistors']} transistors, signed off")


def test_carries_chain() -> None:
    assert slice_nets(0, 7)["C0"] == "C0" and slice_nets(0, 7)["C4"] == "C4"
    assert slice_nets(3, 7)["C0"] == "C12" and slice_nets(3, 7)["A2"] == "A14"
    assert slice_nets(7, 7)["C4"] == "C32"


@pytest.mark.parametrize("name,why", [("mirror36", "a multiple of 4 bits from 12 to 32"),
                                      ("mirror14", "a multiple of 4"), ("mirror", "unknown")])
def test_bad_names(name, why) -> None:  # type: ignore[no-untyped-def]
    with pytest.raises(UserError, match=why):
        parse_name(name)


def test_top_labels_exchanged_fail_lvs(built, tmp_path, record_property):  # type: ignore[no-untyped-def]
    cp = _copy(built, tmp_path / "copy")
    top = cp / f"{NAME}.mag"
    text = top.read_text()
    bad = magedit.swap_labels(text, "A4", "B4")
    assert bad != text
    top.write_text(bad)
    r = lvs_check(NAME, cp, cp / f"{NAME}.cdl", tmp_path / "lvs")
    assert not r.ok, r.detail
    record_property("caught", f"{NAME} top labels A4 and B4 exchanged: LVS fails ({r.detail[:100]})")


def test_carry_pin_off_column_fails_tiling(built, tmp_path, record_property):  # type: ignore[no-untyped-def]
    cp = _copy(built, tmp_path / "copy")
    mag = cp / "mirror4.mag"
    lines = mag.read_text().splitlines()
    for i, ln in enumerate(lines):
        p = ln.split()
        if p[:1] == ["flabel"] and p[-1] == "C4":
            p[2], p[4] = str(int(p[2]) + 92), str(int(p[4]) + 92)
            lines[i] = " ".join(p)
            break
    else:
        raise AssertionError("mirror4 has no C4 label")
    mag.write_text("\n".join(lines) + "\n")
    r = stack_seams(cp, json.loads((cp / f"{NAME}.macro.json").read_text()))
    assert not r.ok and "only on the" in r.detail, r.detail
    record_property("caught", f"{NAME} mirror4 C4 pin moved one column: tiling fails ({r.detail})")


def test_carry_out_cut_fails_lvs(built, tmp_path, record_property):  # type: ignore[no-untyped-def]
    cp = _copy(built, tmp_path / "copy")
    mag = cp / "mirror4.mag"
    text = mag.read_text()
    _layer, (x0, y0, x1, y1) = magedit.labels(text)["C4"]
    cut = [r for r in magedit.rects(text, "metal2") if r[3] == y1 and r[0] < x1 and r[2] > x0]
    assert cut, "no met2 of C4 at the top edge"
    for r in cut:
        text = magedit.remove_rect(text, "metal2", r)
    mag.write_text(text)
    r = lvs_check(NAME, cp, cp / f"{NAME}.cdl", tmp_path / "lvs")
    assert not r.ok, r.detail
    record_property("caught", f"{NAME} mirror4's C4 pin cut from the top edge ({len(cut)} met2 "
                              f"shapes): LVS fails ({r.detail[:100]})")
