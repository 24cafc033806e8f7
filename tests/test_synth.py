"""Synthesis onto our own Liberty (issue 13): yosys maps registered 32-bit adders onto
the static cells only (no dont_use cell, no other library), OpenSTA times them, and
OpenROAD places and routes one from the library tree alone, clean in Magic DRC, the kit
deck and LVS; LVS catches a netlist that differs from the layout."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from umpassadder.cells import library
from umpassadder.views import liberty as lib
from umpassadder.views import libwrite
from umpassadder.views import synth
from umpassadder.views import block as blk
from umpassadder.views import blockflow

from tool_required import require_tools


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    require_tools("yosys", "sta")
    work = tmp_path_factory.mktemp("synth")
    return {a: synth.run_one(32, a, "tt", work / a) for a in synth.ARCHS}


def test_every_architecture_maps_onto_usable_cells_only(results):
    usable = {c for c in library.CELL_NAMES if libwrite.dont_use_reason(library.spec(c)) is None}
    for arch, r in results.items():
        assert r.cells and set(r.cells) <= usable, (arch, set(r.cells) - usable)
        assert r.cells.get("umpa_dfxtp_x1") == 32 + 32 + 1 + 32 + 1, arch   # a, b, ci, s, co
        text = r.netlist.read_text()
        kinds = set(re.findall(r"^\s*(\w+)\s+\S+\s*\(", text, re.M)) - {"module"}
        assert kinds <= set(library.CELL_NAMES), kinds
        assert "sky130_fd_sc" not in text
        assert r.area_um2 > 0 and r.transistors > 0 and r.worst_ns > 0


def test_prefix_adders_differ_from_ripple_and_are_faster(results):
    rip, ks = results["ripple"], results["kogge-stone"]
    assert ks.cells != rip.cells
    assert ks.worst_ns < 0.7 * rip.worst_ns
    assert ks.area_um2 > rip.area_um2


def test_sta_delay_reacts_to_the_library(results, tmp_path):
    """A damaged Liberty with every table value doubled gives a longer period: the
    figure comes from the tables, not from a constant."""
    r = results["kogge-stone"]
    text = lib.lib_path("tt").read_text()

    def dbl(m: re.Match) -> str:
        return "values ( \\\n" + re.sub(r"[-\d.eE+]+", lambda x: repr(2 * float(x.group(0))),
                                          m.group(1)) + ");"
    bad = tmp_path / "doubled.lib"
    bad.write_text(re.sub(r"values \( \\\n(.*?)\);", dbl, text, flags=re.S))
    top = r.netlist.name.split(".")[0]
    slow = synth.sta_worst(r.netlist, top, bad, tmp_path)
    assert slow > 1.5 * r.worst_ns


@pytest.mark.slow
def test_synthesised_block_is_clean_and_lvs_catches_a_changed_netlist(results, tmp_path,
                                                                       record_property):
    require_tools("openroad", "magic", "netgen", "klayout")
    from umpassadder.views.synth_block import run_synth_block
    sb = run_synth_block(results["han-carlson"], tmp_path / "block")
    bad = [r.line() for r in sb.results if not r.ok]
    assert not bad, bad
    assert {r.check for r in sb.results} == {"drt", "lu-taps", "magic-drc", "lvs", "klayout-kit"}
    # the schematic with two nets of one gate exchanged must not match the layout
    sch = sb.run.out / "views" / f"{sb.top}.spice"
    text = sch.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("X") and ln.endswith(" umpa_nand2_x1"))
    ports = blk.subckt_ports(library.spec("umpa_nand2_x1").cdl.read_text(), "umpa_nand2_x1")
    tok = line.split()
    ia, iy = 1 + ports.index("A"), 1 + ports.index("Y")
    tok[ia], tok[iy] = tok[iy], tok[ia]
    swapped = text.replace(line, " ".join(tok))
    assert swapped != text
    badsch = tmp_path / "bad.spice"
    badsch.write_text(swapped)
    res = blockflow.check_merged(sb.run, badsch, tmp_path / "fault", kit=False)
    lvs = [r for r in res if r.check == "lvs"]
    assert lvs and not lvs[0].ok, [r.line() for r in res]
    record_property("caught", f"synth block: nand2 output and input exchanged in the schematic: {lvs[0].detail[:100]}")


def test_unknown_architecture_is_a_user_error():
    from umpassadder.errors import UserError
    with pytest.raises(UserError, match="unknown adder architecture"):
        synth.check_arch("carry-skip")
    assert Path(synth.__file__).exists()
