"""The conditional-sum macro csa8_hybrid: its design, its sign-off, the planted faults.

The macro is built once per session (conftest ``macro_build``).  Sign-off: the tiling of
its seams, Magic DRC, the kit deck, the relaxed deck, single cuts, LVS against its CDL
(``verify.macro_checks``).  Faults, on copies (tests/faults/macro.py): the C4 select cut
inside the macro, and every contact of one pass-node diffusion in block 1 removed; each
must fail LVS and give a wrong sum or carry in ngspice on the bench's fixed vectors.
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

MACRO = "csa8_hybrid"      # the macro conftest.macro_build builds
from faults.macro import copy_macro, damaged_copy, simulate
from umpassadder.errors import UserError
from umpassadder.macros import netlists
from umpassadder.macros.macro import Macro, parse_name
from umpassadder.verify.macro_checks import check_macro, seams
from umpassadder.verify.slice_checks import lvs_check

FAULT_RANDOM = 20          # random vectors after the directed ones, per fault simulation


# ----------------------------------------------------------------------------- design
def test_column_in_powers_of_two():
    """C4, C8, C16, C32 on the carry path, each selected by the one before; the upper
    carries from the latest power of two; pairs combined in halves (sec. 7.1)."""
    st = {s.out: s for s in netlists.column_stages(8)}
    assert [st[c].sel for c in ("C4", "C8", "C16", "C32")] == ["C0", "C4", "C8", "C16"]
    assert (st["C12"].sel, st["C20"].sel, st["C24"].sel, st["C28"].sel) == \
        ("C8", "C16", "C16", "C24")
    assert (st["C32"].d0, st["C32"].d1) == ("P4_8_0", "P4_8_1")
    assert (st["P4_8_1"].sel, st["P4_8_1"].d0, st["P4_8_1"].d1) == ("P4_6_1", "P6_8_0", "P6_8_1")
    assert len(st) == 16 and all(s.at == int(s.out[1:].split("_")[0]) // 4 - 1
                                 for s in st.values() if s.out.startswith("C"))
    assert [s.out for s in netlists.column_stages(2)] == ["C4", "C8"]


@pytest.mark.parametrize("name", ["csa8", "csa8_hybrid_x", "csa6_hybrid", "csa36_tg",
                                  "csa8_nokit"])
def test_bad_macro_names(name):
    with pytest.raises(UserError):
        parse_name(name)


@pytest.fixture(scope="module")
def design():
    return Macro.from_name(MACRO)


def test_flat_netlist_proved_and_counted(design):
    """The flat transistors were proved equal to the 8-bit adder in from_name; the
    count is two blocks and two carry stages."""
    blk = sum(1 for i in design.flat.instances if i.name.startswith("b0_"))
    assert blk == len(design.design.block.instances)
    assert sum(1 for i in design.flat.instances if i.name.startswith("s_")) == \
        2 * len(design.design.stage.cells)
    assert design.transistor_count() == 348


# ----------------------------------------------------------------------------- sign-off
@pytest.fixture(scope="module")
def signoff(macro_build, tmp_path_factory):
    return check_macro(MACRO, macro_build, tmp_path_factory.mktemp("signoff"))


@pytest.mark.parametrize("check", ["tiling", "magic-drc", "lvs", "klayout-kit", "relaxed-drc",
                                   "single-cut"])
def test_signoff(signoff, check, record_property):
    res = [r for r in signoff if r.check == check]
    assert len(res) == 1, [r.line() for r in signoff]
    record_property("detail", res[0].detail)
    assert res[0].ok, res[0].line()


def test_summary_figures(macro_build):
    s = json.loads((macro_build / f"{MACRO}.macro.json").read_text())
    assert s["bits"] == 8 and s["transistors"] == 348
    assert s["height_um"] == pytest.approx(8 * 4.14)
    assert s["area_um2"] == pytest.approx(s["width_um"] * s["height_um"], rel=1e-3)


def test_missing_summary_fails(macro_build, tmp_path):
    cp = copy_macro(macro_build, tmp_path / "m")
    (cp / f"{MACRO}.macro.json").unlink()
    res = check_macro(MACRO, cp, tmp_path / "w")
    assert len(res) == 1 and not res[0].ok and "no built macro" in res[0].detail


def test_tiling_label_one_track_off_fails(macro_build, tmp_path):
    """A seam port one track (0.46 um) off on the column side: the tiling check fails."""
    cp = copy_macro(macro_build, tmp_path / "m")
    s = json.loads((cp / f"{MACRO}.macro.json").read_text())
    col = cp / f"{s['columns'][1]}.mag"
    lines = col.read_text().splitlines()
    for i, ln in enumerate(lines):
        p = ln.split()
        if p and p[0] == "flabel" and int(p[2]) == 0 and p[-1].startswith("G1_"):
            p[3], p[5] = str(int(p[3]) + 92), str(int(p[5]) + 92)
            lines[i] = " ".join(p)
            break
    else:
        raise AssertionError("no pair label on the column's left edge")
    col.write_text("\n".join(lines) + "\n")
    r = seams(cp, s)
    assert not r.ok and "only on the" in r.detail


def test_tiling_missing_slice_fails(macro_build, tmp_path):
    cp = copy_macro(macro_build, tmp_path / "m")
    s = json.loads((cp / f"{MACRO}.macro.json").read_text())
    (cp / f"{s['columns'][0]}.mag").unlink()
    assert not seams(cp, s).ok


# ----------------------------------------------------------------------------- faults
def _simulate(folder: Path, work: Path):
    return simulate(folder, work, MACRO, 8, FAULT_RANDOM)


@pytest.mark.parametrize("kind", ["c4-select-cut", "block-diffusion-contacts"])
def test_planted_fault_caught(kind, macro_build, tmp_path, record_property):
    cp, what = damaged_copy(macro_build, tmp_path / "copy", MACRO, kind)
    lvs = lvs_check(MACRO, cp, cp / f"{MACRO}.cdl", tmp_path / "lvs")
    sim = _simulate(cp, tmp_path)
    assert not lvs.ok, f"{what}: LVS still matches ({lvs.detail})"
    assert sim.wrong, f"{what}: every output right on {sim.vectors} vectors"
    record_property("caught", f"{MACRO} {kind} ({what}): LVS fails; ngspice tt "
                              f"{len(sim.wrong)} wrong outputs in {sim.vectors} vectors")


def test_undamaged_copy_simulates_right(macro_build, tmp_path):
    """The same bench on the undamaged macro: nothing wrong (so the faults' wrong
    vectors come from the damage)."""
    sim = _simulate(copy_macro(macro_build, tmp_path / "copy"), tmp_path)
    assert sim.vectors == 7 + FAULT_RANDOM and not sim.wrong and not sim.unsettled


def test_counterexample_stops_before_layout(monkeypatch, tmp_path):
    """A copy of the flat netlist with one carry stage's data inputs exchanged: the
    transistor-level proof gives a counterexample and Macro.from_name draws nothing."""
    import copy
    from umpassadder.errors import CheckFailed
    from umpassadder.macros import macro as macro_mod
    real = macro_mod.flat_netlist

    def damaged(d):
        nl = copy.deepcopy(real(d))
        node = next(i for i in nl.instances if i.name.startswith("s_C8_") and "D0" in i.conn)
        node.conn["D0"], node.conn["D1"] = node.conn["D1"], node.conn["D0"]
        return nl
    monkeypatch.setattr(macro_mod, "flat_netlist", damaged)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(CheckFailed, match="COUNTEREXAMPLE.*no layout drawn"):
        Macro.from_name(MACRO)
    assert list(tmp_path.iterdir()) == []


def test_lvs_fails_on_a_property_error_in_a_subcell(macro_build, tmp_path):
    """The macro's CDL copy with umpa_inv_x1's nfet W 1.35 % off (1.1 -> 1.115 um, past
    the setup's 1 % tolerance): the top still matches uniquely, the leaf cell has a
    property error, and LVS fails."""
    import re
    cp = copy_macro(macro_build, tmp_path / "m")
    cdl = cp / f"{MACRO}.cdl"
    text = cdl.read_text()
    body = re.search(r"^\.subckt umpa_inv_x1 .*?^\.ends", text, re.M | re.S)
    assert body
    new, n = re.subn(r"(sky130_fd_pr__nfet_g5v0d10v5 .*?)w=1\.1\b", r"\g<1>w=1.115",
                     body.group(0), count=1)
    assert n == 1
    cdl.write_text(text[:body.start()] + new + text[body.end():])
    r = lvs_check(MACRO, cp, cdl, tmp_path / "lvs")
    assert not r.ok and "property errors" in r.detail, r.detail
