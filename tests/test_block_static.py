"""The static cells in real logic in the OpenROAD block (issue 13): every static cell is an
instance of the registered circuit of ``views.block_static`` (no spare), every output it
drives reaches a gate, a flop or a block output, and the block netlist computes the
circuit's model in iverilog; a gate with two inputs exchanged is caught."""
from __future__ import annotations

import pytest

from umpassadder.cells import library
from umpassadder.views import block as blk
from umpassadder.views import block_static as bs
from umpassadder.views import verilog as vv

from tool_required import require_tools


@pytest.fixture(scope="module")
def bn() -> blk.BlockNetlist:
    return blk.block_netlist()


def test_every_static_cell_is_wired_not_spare(bn: blk.BlockNetlist) -> None:
    wired = {c for i, c, _n in bn.instances if i.startswith("u_st_")}
    assert set(library.STATIC_CELLS) <= wired, set(library.STATIC_CELLS) - wired
    assert not [i for i, c, _n in bn.instances
                if i.startswith("u_spare_") and c in library.STATIC_CELLS]


def test_every_static_output_is_read(bn: blk.BlockNetlist) -> None:
    """Each output of the circuit's cells drives another pin or is a block output."""
    readers: dict[str, int] = {}
    for _i, cell, conn in bn.instances:
        spec = library.spec(cell) if cell in library.CELL_NAMES else None
        for pin, net in conn.items():
            if spec is None or pin in spec.inputs:
                readers[net] = readers.get(net, 0) + 1
    for inst, cell, conn in bn.instances:
        if not inst.startswith("u_st_"):
            continue
        for pin in library.spec(cell).outputs:
            net = conn[pin]
            assert readers.get(net, 0) > 0 or net in bn.outputs, (inst, pin, net)
    assert set(bs.OUTPUTS) <= set(bn.outputs) and bs.CLOCK in bn.inputs


def test_model_is_the_sum_and_the_formulas() -> None:
    for a in range(16):
        for b in range(16):
            for c in (0, 1):
                z = bs.model(a, b, c)
                assert sum(z[f"Z{i}"] << i for i in range(5)) == a + b + c


def _files(tmp_path, bn: blk.BlockNetlist, instances=None):
    from umpassadder.slices.slice import Slice
    cells_v = vv.write_text(tmp_path / "umpa_hv.v", vv.render_cell_verilog())
    slices = [vv.write_text(tmp_path / f"{n}.v", vv.slice_module(Slice.from_name(n).netlist))
              for n in blk.MACROS.values()]
    text = vv.structural_module(bn.name, bn.inputs, bn.outputs, instances or bn.instances)
    return [cells_v, *slices, vv.write_text(tmp_path / "block.v", text)]


def test_block_netlist_computes_the_model(tmp_path, bn: blk.BlockNetlist) -> None:
    require_tools("iverilog", "vvp")
    r = bs.check(_files(tmp_path, bn), bn.name, bn.inputs, bn.outputs, tmp_path / "sim")
    assert r.ok, r.line()
    assert r.figures["vectors"] == bs.VECTORS


def test_static_check_catches_exchanged_inputs(tmp_path, bn: blk.BlockNetlist,
                                               record_property) -> None:
    """Planted fault: the sum-bit mux2 with its data inputs exchanged."""
    require_tools("iverilog", "vvp")
    bad = []
    for inst, cell, conn in bn.instances:
        if inst == "u_st_m3":
            conn = {**conn, "A0": conn["A1"], "A1": conn["A0"]}
        bad.append((inst, cell, conn))
    r = bs.check(_files(tmp_path, bn, bad), bn.name, bn.inputs, bn.outputs, tmp_path / "sim")
    assert not r.ok and "Z3" in r.detail, r.line()
    record_property("caught", f"block static circuit: mux2 data exchanged: {r.detail[:100]}")
