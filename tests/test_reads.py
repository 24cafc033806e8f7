"""The read audit (``verify.reads``) that the block test uses to prove the block reads
the library tree alone: a run that takes a cell's layout or netlist from the package (or
any place outside the allowed folders) is caught, through Python's opens, the scripts
the tools were given and Magic's log of the cells it loaded; the same run on the tree
passes."""
from __future__ import annotations

from umpassadder.cells import library
from umpassadder.libpaths import TREE, TREE_MAG
from umpassadder.verify import magic_flow as mf
from umpassadder.verify import reads

from tool_required import require_tools


def test_a_run_on_the_tree_reads_nothing_foreign(tmp_path):
    require_tools("magic")
    with reads.recording() as rec:
        mf.drc("umpa_inv_x1", [TREE_MAG], tmp_path / "drc")
        (TREE / "cdl" / "umpa_hv.cdl").read_text()
    assert any(o.endswith("umpa_hv.cdl") for o in rec.opened)
    assert rec.commands and rec.commands[0][0].endswith("magic")
    assert reads.foreign_reads(rec, [TREE, tmp_path], tmp_path) == []


def test_reads_from_the_package_are_caught(tmp_path, record_property):
    """Planted: Magic given the cell's package folder, Python reading its hand CDL."""
    require_tools("magic")
    spec = library.spec("umpa_inv_x1")
    with reads.recording() as rec:
        mf.drc("umpa_inv_x1", [spec.folder], tmp_path / "drc")
        spec.cdl.read_text()
    bad = reads.foreign_reads(rec, [TREE, tmp_path], tmp_path)
    assert f"Python opened: {spec.cdl}" in bad
    assert f"Magic read cell umpa_inv_x1: {spec.mag}" in bad
    assert f"_run.tcl reads: {spec.folder}" in bad
    record_property("caught", f"read audit: a cell taken from the package: {bad}")


def test_recording_stops_at_the_end_of_the_block(tmp_path):
    with reads.recording() as rec:
        pass
    (tmp_path / "x.lef").write_text("x")
    assert rec.opened == [] and rec.commands == []
