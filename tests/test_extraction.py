"""Magic extraction with parasitics (``verify.magic_flow.extract``, modes c / rc): the
netlist is of the layout on the search path now, never of a copy an earlier extraction
left in the same work folder; ``flatten`` gives one subcircuit whose every transistor has
its source / drain areas, and no script writes a hierarchy flat any more."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from umpassadder.cells.library import spec
from umpassadder.verify import magic_flow as mf
from tool_required import require_tools


def _fets(netlist: Path) -> int:
    return len(re.findall(r"^X\S* .*fet_g5v0d10v5", netlist.read_text(), re.M))


def _as(cell: str, name: str, folder: Path) -> Path:
    """The layout of ``cell`` as a cell named ``name`` in ``folder``."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spec(cell).folder / f"{cell}.mag", folder / f"{name}.mag")
    return folder


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_a_second_extraction_reads_the_new_layout(tmp_path: Path, mode: str) -> None:
    """The same top name extracted twice into one work folder, from two layouts (an
    inverter, then a NAND2): the second netlist has the NAND2's four transistors.
    Before the fix the inverter's copy in the work folder was found first."""
    require_tools("magic")
    work = tmp_path / "work"
    first = mf.extract("top", [_as("umpa_inv_x1", "top", tmp_path / "a")], work, mode)
    assert _fets(first) == 2
    second = mf.extract("top", [_as("umpa_nand2_x1", "top", tmp_path / "b")], work, mode)
    assert _fets(second) == 4, second.read_text()[:400]


def test_the_work_folder_on_the_search_path_is_refused(tmp_path: Path) -> None:
    work = _as("umpa_inv_x1", "top", tmp_path / "w")
    with pytest.raises(ValueError, match="on the search path"):
        mf.extract("top", [work], work, "c")


def _pair(folder: Path) -> Path:
    """A top cell ``pair`` placing two umpa_inv_x1 side by side (x0, x1), the inverter's
    layout beside it: a hierarchy, as a macro's blocks and columns are."""
    folder = _as("umpa_inv_x1", "umpa_inv_x1", folder)
    uses = "".join(f"use umpa_inv_x1 x{k}\ntimestamp 0\ntransform 1 0 {368 * k} 0 1 0\n"
                   "box 0 0 368 828\n" for k in range(2))
    (folder / "pair.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
                                     + uses + "<< properties >>\n<< end >>\n")
    return folder


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_flatten_gives_one_subcircuit_with_every_area(tmp_path: Path, mode: str) -> None:
    """``flatten``: the two inverters' four transistors in one subcircuit, each with source
    and drain area and perimeter, nodes named by their pins' dotted paths; the same
    layout without it stays hierarchical (the inverter's own subcircuit)."""
    require_tools("magic")
    folder = _pair(tmp_path / "lay")
    flat = mf.extract("pair", [folder], tmp_path / "flat", mode, flatten=True).read_text()
    assert re.findall(r"(?m)^\.subckt (\S+)", flat) == ["pair"]
    fets = re.findall(r"(?m)^X\S* .*fet_g5v0d10v5.*$", flat)
    assert len(fets) == 4
    for line in fets:
        p = dict(t.split("=", 1) for t in line.split() if "=" in t)
        assert min(float(p[k]) for k in ("ad", "as", "pd", "ps")) > 0, line
    for pin in ("x0.A", "x0.Y", "x1.A", "x1.Y"):
        assert re.search(rf"(?m)[ ]{re.escape(pin)}(\.[tn]\d+)?[ ]", flat), pin
    hier = mf.extract("pair", [folder], tmp_path / "hier", mode).read_text()
    assert re.findall(r"(?m)^\.subckt (\S+)", hier) == ["umpa_inv_x1", "pair"]


def test_no_extraction_writes_a_hierarchy_flat(tmp_path: Path, monkeypatch: pytest.MonkeyPatch
                                               ) -> None:
    """Every script ``extract`` can run (each mode, with and without ``flatten``), recorded
    instead of run: none writes a hierarchy flat (``ext2spice hierarchy off``, which lost
    the source / drain areas), the flatten option is refused for LVS and there is no
    ``flat`` option any more."""
    from umpassadder import tools
    from umpassadder.errors import CheckFailed
    scripts: list[str] = []

    def record(script: str, work: Path, log_name: str = "") -> subprocess.CompletedProcess[str]:
        scripts.append(script)
        return subprocess.CompletedProcess(["magic"], 0, "", "")
    monkeypatch.setattr(tools, "magic", record)
    monkeypatch.setattr(tools, "magic_pinned", record)
    folder = _pair(tmp_path / "lay")
    for mode, flatten in (("lvs", False), ("c", False), ("rc", False), ("c", True),
                          ("rc", True)):
        with pytest.raises(CheckFailed, match="wrote no netlist"):
            mf.extract("pair", [folder], tmp_path / f"w_{mode}_{flatten}", mode, flatten=flatten)
    assert len(scripts) == 5
    assert not any("hierarchy" in s for s in scripts)
    assert ["flatten pair_flat" in s for s in scripts] == [False] * 3 + [True] * 2
    with pytest.raises(ValueError, match="flatten is for the c and rc"):
        mf.extract("pair", [folder], tmp_path / "w", "lvs", flatten=True)
    with pytest.raises(TypeError):
        mf.extract("pair", [folder], tmp_path / "w", "c", flat=True)  # type: ignore[call-arg]
