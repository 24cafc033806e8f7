"""The 32-bit conditional-sum macro csa32_hybrid, built from abutted slices: its sign-off
and its two damaged copies.

The macro is built once in this module (``Macro``: design, transistor-level proof, the
slices' CP-SAT placements, the top cell and its CDL).  Sign-off (``verify.macro_checks``):
the tiling of its seams, Magic DRC, the kit deck, the relaxed deck, single cuts, LVS
against its CDL with the port order.  Damaged copies (tests/faults/macro.py): the C16
select cut where C16 enters the column, and every contact of one pass-node diffusion in
block 1 removed; each must fail LVS and give a wrong sum or carry in ngspice (tt, the
32-bit bench's directed vectors and FAULT_RANDOM random ones, extracted with C).
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from faults.macro import copy_macro, damaged_copy, simulate
from tool_required import require_tools
from umpassadder.macros.macro import Macro
from umpassadder.verify.macro_checks import check_macro
from umpassadder.verify.slice_checks import lvs_check

MACRO = "csa32_hybrid"
FAULT_RANDOM = 4           # random vectors after the directed ones, per simulation


@pytest.fixture(scope="module")
def built(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """csa32_hybrid built once: the folder holding csa32_hybrid.mag."""
    require_tools("magic", "netgen", "ngspice", "klayout")
    out = tmp_path_factory.mktemp("macro32")
    m = Macro.from_name(MACRO)
    m.place()
    return m.write(out / MACRO).parent


@pytest.fixture(scope="module")
def signoff(built: Path, tmp_path_factory: pytest.TempPathFactory) -> list:
    return check_macro(MACRO, built, tmp_path_factory.mktemp("signoff32"))


@pytest.mark.slow
@pytest.mark.parametrize("check", ["tiling", "magic-drc", "klayout-kit", "relaxed-drc",
                                   "single-cut", "lvs"])
def test_signoff(signoff, check, record_property):  # type: ignore[no-untyped-def]
    got = [r for r in signoff if r.check == check]
    assert len(got) == 1, [r.check for r in signoff]
    assert got[0].ok, got[0].detail
    record_property("table", f"{MACRO} {check}: {got[0].detail[:160]}")


def test_macro_is_eight_blocks_and_eight_column_slices(built):  # type: ignore[no-untyped-def]
    s = json.loads((built / f"{MACRO}.macro.json").read_text())
    assert s["bits"] == 32 and len(s["columns"]) == 8
    outs = {st["out"]: st for st in s["stages"]}
    assert [outs[c]["sel"] for c in ("C4", "C8", "C16", "C32")] == ["C0", "C4", "C8", "C16"]


def _simulate(folder: Path, work: Path):  # type: ignore[no-untyped-def]
    return simulate(folder, work, MACRO, 32, FAULT_RANDOM)


@pytest.mark.slow
def test_undamaged_copy_simulates_right(built, tmp_path):  # type: ignore[no-untyped-def]
    """The bench of the damaged copies on the undamaged macro: nothing wrong, so the
    damaged copies' wrong outputs come from the damage."""
    sim = _simulate(copy_macro(built, tmp_path / "copy"), tmp_path)
    assert sim.vectors > FAULT_RANDOM and not sim.wrong and not sim.unsettled, sim.line()


@pytest.mark.slow
@pytest.mark.parametrize("kind", ["c16-select-cut", "block-diffusion-contacts"])
def test_damaged_copy_is_caught(kind, built, tmp_path, record_property):  # type: ignore[no-untyped-def]
    cp, what = damaged_copy(built, tmp_path / "copy", MACRO, kind)
    lvs = lvs_check(MACRO, cp, cp / f"{MACRO}.cdl", tmp_path / "lvs")
    assert not lvs.ok, f"{what}: LVS still matches ({lvs.detail})"
    sim = _simulate(cp, tmp_path)
    assert sim.wrong, f"{what}: every output right on {sim.vectors} vectors"
    record_property("caught", f"{MACRO} {kind} ({what}): LVS fails; ngspice tt "
                              f"{len(sim.wrong)} wrong outputs in {sim.vectors} vectors, "
                              f"first {sim.wrong[0]}")
