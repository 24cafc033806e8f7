"""A 32-bit pass-transistor adder end to end (slow): csa32_hybrid mapped and proved,
placed and routed by OpenROAD from the library tree, checked (Magic DRC, kit deck,
relaxed deck, LVS, merged placement, taps), extracted with capacitance and verified in
ngspice at tt and ss (directed vectors and seeded random ones, one session per corner);
two damaged copies of its routed DEF (``faults.placed``: the select carry C16 unrouted, a
cell without diffusion contacts) caught.  The full comparison (every design, 2000
random vectors) is `umpassadder compare --bits 32` (reports/compare32.md)."""
from __future__ import annotations

import time

import pytest

from umpassadder.sim import adder32 as sim32
from umpassadder.macros import placed as adder32
from umpassadder.views import blockflow

from faults import placed as fplaced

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


@pytest.mark.parametrize("kind", fplaced.FAULTS)
def test_damaged_copy_is_caught(built, kind, tmp_path, record_property):
    """A damaged copy of the routed DEF (``faults.placed``), merged by Magic and checked
    (``blockflow.check_def``): LVS must fail; select-cut, extracted with capacitance,
    must also give a wrong sum or carry on the directed vectors in ngspice at tt."""
    t0 = time.perf_counter()
    run = built.block.run
    clean = run.def_path.read_text()
    bad, extra, what = fplaced.plant(clean, kind, tmp_path)
    assert bad != clean, f"{kind}: nothing planted"
    fdef = tmp_path / f"{NAME}.def"
    fdef.write_text(bad)
    schematic = run.out / "views" / f"{NAME}.spice"
    frun = blockflow.check_def(fdef, schematic, tmp_path / "merged", NAME, kit=False,
                               extra=extra)
    lvs = next(r for r in frun.results if r.check == "lvs")
    assert not lvs.ok, f"{kind} ({what}): LVS passes: {lvs.detail}"
    how = "LVS fails"
    if kind == "select-cut":
        sp = adder32.extract(NAME, frun.mag_dir, built.bits, tmp_path / "extract", "c",
                             extra=extra)
        r = sim32.run_once(sp, NAME, built.bits, tmp_path / "sim", "tt", 3.3, 0, sim32.SEED,
                           sim32.PERIODS[0])
        assert r.wrong, f"{kind} ({what}): every directed vector right in ngspice"
        how += f"; ngspice: {len(r.wrong)} directed vectors wrong, first {r.wrong[0]}"
    record_property("caught", f"32-bit {NAME} {kind}: {what}: {how} "
                              f"({time.perf_counter() - t0:.1f} s)")


def test_unknown_design_is_a_user_error():
    from umpassadder.errors import UserError
    with pytest.raises(UserError, match="unknown 32-bit design"):
        adder32.mapped("csa32_cmos")
