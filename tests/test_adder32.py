"""A 32-bit pass-transistor adder end to end (slow): csa32_hybrid mapped and proved,
placed and routed by OpenROAD from the library tree, checked (Magic DRC, kit deck,
relaxed deck, LVS, merged placement, taps), extracted with capacitance and verified in
ngspice at tt and ss (directed vectors and seeded random ones, one session per corner);
the two planted faults of issue 14 caught.  The full comparison (every design, 2000
random vectors) is `umpassadder compare --bits 32` (reports/compare32.md)."""
from __future__ import annotations

import pytest

from umpassadder.sim import adder32 as sim32
from umpassadder.macros import placed as adder32

pytestmark = pytest.mark.slow

NAME = "csa32_hybrid"
RANDOM = 4


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return adder32.build(NAME, tmp_path_factory.mktemp("a32") / NAME)


def test_block_is_clean_and_counted(built):
    assert built.ok, [r.line() for r in built.block.results if not r.ok]
    checks = {r.check for r in built.block.results}
    assert {"drt", "lu-taps", "merge-placement", "magic-drc", "lvs", "klayout-kit",
            "relaxed-drc"} <= checks
    assert built.transistors == adder32.transistors(built.cells) > 1500
    assert built.area_um2 > built.cell_area_um2 > 0
    text = built.netlist_v.read_text()
    ins, outs = sim32.ports(32)
    assert f"module {NAME} ({', '.join(ins + outs)});" in text


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_every_sum_and_carry_after_extraction(built, corner, tmp_path, record_property):
    r = sim32.run(built.extracted, NAME, 32, tmp_path, corner, 3.3, RANDOM)
    assert r.ok, (r.wrong[:3], r.unsettled[:3])
    assert r.vectors == sim32.DIRECTED + RANDOM
    assert 0 < r.c0_rise_ns < r.worst_delay_ns + 1e-9 and r.energy_pj > 0
    record_property("sim32", r.line())


@pytest.mark.parametrize("kind", adder32.FAULTS)
def test_planted_fault_is_caught(built, kind, tmp_path, record_property):
    res = adder32.planted_fault(built, kind, tmp_path, simulate=kind == "select-cut")
    assert res.ok, res.detail
    record_property("caught", f"32-bit fault {res.item}: {res.detail[:160]}")


def test_unknown_design_and_fault_are_user_errors(tmp_path):
    from umpassadder.errors import UserError
    with pytest.raises(UserError, match="unknown 32-bit design"):
        adder32.mapped("csa32_cmos")
    with pytest.raises(UserError, match="unknown planted fault"):
        adder32.plant("", "short", tmp_path)
