"""`umpassadder check cells`: the leaf-cell checks on every cell of the library, the
leaf-cell faults (a)-(e) of tests/faults/cells.py that those checks must catch, the
device-less LVS substitute, and the CLI's handling of bad input (``check faults`` and
``--no-faults`` are gone: the faults live in tests/, not in the product).

Every cell of the library (``library.CELL_NAMES``, a hand-written list; a cell folder
under src/umpassadder/cells/ that the list misses fails
``test_every_cell_folder_is_listed``, so a cell added later cannot escape these checks)
runs every check of ``check cells`` at tt and ss: Magic DRC (full) and the kit deck
between tap cells and on the abutment array, the relaxed deck, the single-cut count,
no tap in a logic cell, netgen LVS against its hand CDL, and simulation after
extraction, and the merge array (every pair of cells sharing an edge contact); each must pass, and
each must have run (a missing check cannot pass by being absent).  ``run_cells``
parallelises over cells and corners; it runs once per test session (conftest
``cells_run``), and the faults once (``cell_faults``).
"""
from __future__ import annotations

import dataclasses
import re
import struct
from pathlib import Path

import pytest

from umpassadder import cli
from umpassadder.cells import library
from umpassadder.verify import cells_check, cells_report, merges
from umpassadder.verify.result import CheckResult

from faults import cells as cell_damage
from faults import magedit

from tool_required import require_tools

SUBSET = list(library.CELL_NAMES)       # every cell, not a sample
CORNERS = ["tt", "ss"]
TOOLS = ("magic", "netgen", "ngspice", "klayout")


def _need_tools() -> None:
    require_tools(*TOOLS)


# ---------------------------------------------------------------- fast: CLI and helpers

@pytest.mark.parametrize("argv,words", [
    (["check", "cells", "--cells", "nosuch"], "nosuch"),
    (["check", "cells", "--corners", "ff9"], "ff9"),
    (["check", "nosuch"], "nosuch"),
    (["check", "cells", "--jobs", "0"], "--jobs"),
    # the faults are the tests' own: no target, no switch for them in the product
    (["check", "faults"], "faults"),
    (["check", "faults", "--cells", "umpa_n1"], "faults"),
    (["check", "cells", "--no-faults"], "--no-faults"),
    (["check", "slices", "--no-faults"], "--no-faults"),
])
def test_bad_input_exits_2_with_one_line(argv, words, capsys):
    try:
        rc = cli.main(argv)
    except SystemExit as exc:       # argparse's own error (an unknown option): exit 2
        rc = exc.code
    err = capsys.readouterr().err
    assert rc == 2
    lines = err.strip().splitlines()
    assert len(lines) == 1 and words in lines[0] and "Traceback" not in err, err


def test_bad_input_leaves_no_report(tmp_path):
    rep = tmp_path / "rep"
    assert cli.main(["check", "cells", "--cells", "nosuch", "--report-dir", str(rep)]) == 2
    assert not rep.exists()


def cell_folders(root: Path) -> set[str]:
    """Folders under ``root`` holding a cell's sources: its generator (__init__.py), its
    hand-written CDL or its .mag."""
    return {d.name for d in root.iterdir() if d.is_dir() and any(
        (d / f).exists() for f in ("__init__.py", f"{d.name}.cdl", f"{d.name}.mag"))}


def test_every_cell_folder_is_listed():
    folders = cell_folders(library.CELLS_DIR)
    assert folders == set(library.CELL_NAMES), (
        f"cell folders missing from library.CELL_NAMES: {sorted(folders - set(library.CELL_NAMES))}; "
        f"listed without a folder: {sorted(set(library.CELL_NAMES) - folders)}")


def test_planted_unlisted_cell_folder_is_caught(tmp_path):
    """A copy of the cell folders' layout plus a new cell (a generator only) that
    CELL_NAMES does not list: the comparison above must see it."""
    for name in library.CELL_NAMES:
        (tmp_path / name).mkdir()
        (tmp_path / name / "__init__.py").write_text("")
    (tmp_path / "__pycache__").mkdir()              # not a cell
    assert cell_folders(tmp_path) == set(library.CELL_NAMES)
    (tmp_path / "umpa_nand4_x1").mkdir()
    (tmp_path / "umpa_nand4_x1" / "umpa_nand4_x1.cdl").write_text("* new\n")
    assert cell_folders(tmp_path) - set(library.CELL_NAMES) == {"umpa_nand4_x1"}


def test_parse_cells_keeps_library_order():
    assert cells_check.parse_cells("umpa_tap,umpa_inv_x1") == ["umpa_inv_x1", "umpa_tap"]
    assert cells_check.parse_cells(None) == list(library.CELL_NAMES)
    assert cells_check.parse_corners("ss") == ["ss"]


def test_summary_counts_failures():
    rs = [CheckResult("lvs", "a", True, "ok", 1.0), CheckResult("lvs", "b", False, "bad", 2.0)]
    text = cells_report.summary_table(rs)
    assert text.splitlines()[-1] == "1 passed, 1 failed"
    assert "FAIL lvs b: bad" in text


def test_cdl_ports_devices():
    ports, n = cells_check.cdl_ports_devices(library.spec("umpa_n2").cdl, "umpa_n2")
    assert n == 6 and ports[:2] == ["S", "D00"] and "VPWR" in ports
    ports, n = cells_check.cdl_ports_devices(library.spec("umpa_tap").cdl, "umpa_tap")
    assert n == 0 and sorted(ports) == ["VGND", "VPWR"]


def test_check_faults_is_gone(capsys):
    """``check`` offers only its product targets; its help names no fault switch."""
    from umpassadder.commands import check_cmd
    assert "faults" not in check_cmd.TARGETS
    with pytest.raises(SystemExit) as exc:
        cli.main(["check", "--help"])
    assert exc.value.code == 0
    out = capsys.readouterr().out
    assert not re.search(r"\bfaults?\b", out, re.I), out


def test_every_fault_plants_an_edit():
    # each edit must change the committed text (a fault that plants nothing would "pass"
    # its harmless variant or fail for the wrong reason)
    assert [f.key for f in cell_damage.FAULTS] == list("abcdefg")
    for f in cell_damage.FAULTS:
        text = library.spec(f.cell).mag.read_text()
        assert f.plant(text) != text, f.tag


def test_fault_that_finds_nothing_is_a_failed_result(tmp_path, monkeypatch):
    """An edit that finds nothing to damage, or changes nothing, gives a failed result
    saying so before any tool runs: never a pass, not even for the harmless (e)."""
    def finds_nothing(text: str) -> str:
        return magedit.remove_rect(text, "metal1", (-1, -1, -1, -1))   # no such rect

    def changes_nothing(text: str) -> str:
        return text
    for key in ("a", "e"):
        for edit, words in ((finds_nothing, "nothing to damage"),
                            (changes_nothing, "changed nothing")):
            monkeypatch.setattr(cell_damage, "FAULTS", tuple(
                dataclasses.replace(f, plant=edit) if f.key == key else f
                for f in cell_damage.FAULTS))
            r = cell_damage.run_fault(key, tmp_path / f"{key}_{edit.__name__}")
            assert not r.ok and words in r.detail, r.detail
            assert r.figures["caught"] == "False"


# ---------------------------------------------------------------- slow: the real tools

@pytest.fixture(scope="module")
def subset_run(cells_run):  # type: ignore[no-untyped-def]
    """The session's ``check cells`` run on every cell (conftest ``cells_run``)."""
    assert cells_run.cells == SUBSET and cells_run.corners == CORNERS
    return cells_run, cells_run.work.parent


@pytest.mark.slow
def test_subset_every_check_runs_and_passes(subset_run):
    run, _ = subset_run
    want = {(c, n) for n in SUBSET
            for c in (*cells_check.STATIC_CHECKS, *(f"sim-{k}" for k in CORNERS))}
    want |= {("magic-drc", cells_check.ARRAY_ITEM), ("klayout-kit", cells_check.ARRAY_ITEM),
             ("kit-xor", cells_check.XOR_ITEM), ("magic-drc", merges.ITEM), ("lvs", merges.ITEM)}
    got = {(r.check, r.item) for r in run.results}
    assert want <= got, want - got
    bad = [f"{r.check} {r.item}: {r.detail}" for r in run.results if not r.ok]
    assert not bad, bad


@pytest.mark.slow
def test_subset_figures(subset_run):
    run, _ = subset_run
    inv = run.infos["umpa_inv_x1"]
    # an inverter is 2 transistors, its CDL says the same; area is width times the pitch
    assert inv.transistors == inv.cdl_transistors == 2
    from umpassadder.tech.pitch import H
    assert abs(inv.area_um2 - inv.width_um * H / 1000) < 1e-6
    # umpa_tap has taps only: no devices, tap contacts but no diffusion or poly contacts
    tap = run.infos["umpa_tap"]
    assert tap.transistors == 0
    assert tap.contacts["licon_tap"] >= 2 and tap.contacts["licon_diff"] == 0
    assert tap.contacts["licon_poly"] == 0
    # the single-cut check passed, so every tap/diffusion contact region of these cells
    # that has room for two cuts has two
    n1 = run.infos["umpa_n1"]
    assert n1.contacts["regions_multi"] >= 1
    lvs_tap = next(r for r in run.results if r.check == "lvs" and r.item == "umpa_tap")
    assert "0 extracted devices" in lvs_tap.detail


@pytest.mark.slow
def test_subset_reports(subset_run):
    run, root = subset_run
    md = (root / "reports" / "cells.md").read_text()
    csv_text = (root / "reports" / "cells.csv").read_text()
    for n in SUBSET:
        assert n in md and n in csv_text
        png = root / "reports" / "cells" / f"{n}.png"
        head = png.read_bytes()[:24]
        assert head[:8] == b"\x89PNG\r\n\x1a\n"
        width = struct.unpack(">I", head[16:20])[0]
        assert width == cells_check.PNG_WIDTH
    assert f"{len(run.results) - len(run.failed)} passed, {len(run.failed)} failed" in md
    # no half-written staging folder left behind
    assert not list((root / "reports").glob(".cells_report_*"))


@pytest.mark.slow
@pytest.mark.parametrize("fault", ["stray_port", "rail_short"])
def test_devless_lvs_catches_faults(tmp_path, fault):
    """Planted faults for the substitute LVS of device-less cells (netgen checks nothing
    there): a stray port label on VGND, and a met1 strap shorting VPWR to VGND."""
    _need_tools()
    spec = library.spec("umpa_tap")
    text = spec.mag.read_text()
    layer, (x0, y0, x1, y1) = magedit.labels(text)["VGND"]
    if fault == "stray_port":
        bad_text = magedit.add_port_label(text, layer, (x0, y0, x1, y1), "STRAY")
    else:
        _, top = magedit.labels(text)["VPWR"]
        mid = (x0 + x1) // 2
        bad_text = magedit.add_rect(text, "metal1", (mid - 30, y0, mid + 30, top[3]))
    copy = tmp_path / "copy"
    copy.mkdir()
    (copy / "umpa_tap.mag").write_text(bad_text)
    good = cells_check.lvs_cell("umpa_tap", tmp_path / "good")
    bad = cells_check.lvs_cell("umpa_tap", tmp_path / "bad", [copy, spec.folder])
    assert good.ok, good.detail
    assert not bad.ok, bad.detail


@pytest.mark.slow
def test_every_fault_ran(cell_faults):
    """The session's run of tests/faults/cells.py (conftest ``cell_faults``) gave one
    result per fault, in table order ((f), (g) are judged in test_flop)."""
    assert list(cell_faults) == [f.key for f in cell_damage.FAULTS]
    assert [r.item for r in cell_faults.values()] == [f.item for f in cell_damage.FAULTS]
    assert all(r.check == "fault" for r in cell_faults.values())


@pytest.mark.slow
@pytest.mark.parametrize("key", list("abcde"))
def test_cell_fault_caught(cell_faults, key, record_property):
    r = cell_faults[key]
    assert r.ok, f"{r.item}: {r.detail}"
    if key == "a":
        # both DRC engines saw errors
        assert int(r.figures["magic_drc_errors"]) > 0, r.detail
        assert int(r.figures["kit_violations"]) > 0, r.detail
    elif key == "e":
        # not a failure: LVS and simulation pass; exactly one more single cut
        assert "LVS matches" in r.detail and "sim-tt passes" in r.detail, r.detail
        assert (int(r.figures["single_cuts_fault"])
                == int(r.figures["single_cuts_committed"]) + 1), r.figures
    else:
        # (b)-(d): LVS and simulation both failed
        assert "LVS fails" in r.detail and "sim-tt fails" in r.detail, r.detail
    record_property("caught", f"cell fault {r.item}: {r.detail[:160]}")


@pytest.mark.slow
def test_lvs_in_a_relative_work_folder(tmp_path, monkeypatch):
    """netgen runs in its work folder: a relative one (``--out build``) must still give
    a verdict (its report path was once relative to it and never written)."""
    _need_tools()
    from pathlib import Path
    monkeypatch.chdir(tmp_path)
    r = cells_check.lvs_cell("umpa_inv_x1", Path("rel") / "work")
    assert r.ok, r.detail
