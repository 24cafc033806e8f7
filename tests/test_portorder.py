"""One port order per cell, slice and macro (``verify/portorder.py``), checked by the LVS
step (``cells_check.lvs_cell``, ``slice_checks.lvs_check``).

netgen matches a top cell's pins by name, so a CDL whose subcircuit line has two ports
swapped passes netgen, while every SPICE instance connects by position.  Here: every cell
(each extracted once) and every slice (conftest ``slice_build``: ``check slices``) passes
with its order in every view; a copy with two ports exchanged fails -- the CDL's
subcircuit line (every cell, every slice, the macro), the port numbers of a cell's .mag,
the tree's LEF, Verilog and Liberty; a garbled input (no subcircuit line, a Verilog
module or a Liberty file cut short, a missing file, no view at all) fails, never passes.
"""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable

import pytest

from umpassadder import cores
from umpassadder.cells import library
from umpassadder.cells.geometry import Drawing, Rect
from umpassadder.errors import CheckFailed
from umpassadder.libpaths import TREE
from umpassadder.slices.cdl import slice_ports
from umpassadder.slices.slice import SLICE_NAMES, Slice
from umpassadder.verify import magic_flow as mf
from umpassadder.verify import portorder as po
from umpassadder.verify.cells_check import lvs_cell
from umpassadder.verify.lvs import lvs
from umpassadder.verify.slice_checks import lvs_check

from tool_required import require_tools

CELL = "umpa_n1"            # the cell the view copies are made of: S D0 D1 Y ...
SLICE = "csa4_hybrid"       # the slice the view copies are made of: A0 B0 S0 ...
MACRO = "csa8_hybrid"       # the macro conftest.macro_build builds


def _pool(jobs: list[Callable[[], object]]) -> list:
    with ThreadPoolExecutor(cores.jobs(tasks=len(jobs))) as ex:
        return list(ex.map(lambda f: f(), jobs))


def swap_line(text: str, name: str, i: int = 0, j: int = 1) -> str:
    """``text`` (a CDL) with ports ``i`` and ``j`` of ``.subckt name`` exchanged in the
    subcircuit line only."""
    m = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert m, name
    ports = m.group(1).split()
    ports[i], ports[j] = ports[j], ports[i]
    return text[:m.start(1)] + " ".join(ports) + text[m.end(1):]


# ----------------------------------------------------------------------------- cells
@pytest.fixture(scope="module")
def cell_runs(tmp_path_factory: pytest.TempPathFactory) -> dict[str, tuple]:
    """Per cell: (its extraction, LVS on the hand CDL, LVS on a copy with the first two
    ports of the subcircuit line exchanged), each cell extracted once."""
    require_tools("magic", "netgen")
    root = tmp_path_factory.mktemp("portorder_cells")

    def job(cell: str) -> tuple:
        sp = mf.extract(cell, [library.spec(cell).folder], root / cell / "ext", "lvs")
        good = lvs_cell(cell, root / cell / "good", extracted=sp)
        copy = root / cell / f"{cell}_swapped.cdl"
        copy.write_text(swap_line(library.spec(cell).cdl.read_text(), cell))
        bad = lvs_cell(cell, root / cell / "bad", cdl=copy, extracted=sp)
        return sp, good, bad
    runs = _pool([(lambda c=c: job(c)) for c in library.CELL_NAMES])
    return dict(zip(library.CELL_NAMES, runs))


@pytest.mark.parametrize("cell", library.CELL_NAMES)
def test_every_cell_passes_with_its_one_order(cell: str, cell_runs: dict) -> None:
    _sp, good, _bad = cell_runs[cell]
    assert good.ok, good.detail
    assert f"port order {' '.join(library.pin_order(cell))} in cdl, layout, tree cdl, " \
           f"tree spice, lef, verilog, liberty" in good.detail, good.detail


@pytest.mark.parametrize("cell", library.CELL_NAMES)
def test_cdl_with_two_ports_swapped_fails_the_lvs_step(cell: str, cell_runs: dict) -> None:
    _sp, _good, bad = cell_runs[cell]
    first, second = library.pin_order(cell)[:2]
    assert not bad.ok
    assert f"port order: cdl port 1 is {second} where the contract has {first}" in bad.detail, \
        bad.detail


def test_netgen_alone_matches_the_swapped_copy(cell_runs: dict, tmp_path: Path) -> None:
    """Why the step reads the order itself: netgen pairs the pins by name."""
    sp, _good, _bad = cell_runs[CELL]
    copy = tmp_path / f"{CELL}.cdl"
    copy.write_text(swap_line(library.spec(CELL).cdl.read_text(), CELL, 1, 2))
    assert lvs(sp, CELL, copy, CELL, tmp_path / "lvs").ok


def _swap_mag_ports(text: str, a: str, b: str) -> str:
    """A .mag with the port numbers of labels ``a`` and ``b`` exchanged (each ``flabel``
    line is followed by its ``port <n> ...`` line)."""
    lines = text.splitlines(keepends=True)
    at = {}
    for k, line in enumerate(lines[:-1]):
        if line.startswith("flabel ") and lines[k + 1].startswith("port "):
            at.setdefault(line.split()[-1], []).append(k + 1)
    num = {t: lines[at[t][0]].split()[1] for t in (a, b)}
    assert num[a] != num[b]
    for t, other in ((a, b), (b, a)):
        for k in at[t]:
            head, _n, rest = lines[k].split(" ", 2)
            lines[k] = f"{head} {num[other]} {rest}"
    return "".join(lines)


@pytest.mark.parametrize("cell,a,b", [(CELL, "D0", "D1"), ("umpa_inv_x1", "A", "Y"),
                                      ("umpa_fa_mirror", "VGND", "VPWR")])
def test_mag_with_two_port_numbers_exchanged_fails(cell: str, a: str, b: str,
                                                   tmp_path: Path) -> None:
    require_tools("magic", "netgen")
    folder = tmp_path / "cell"
    folder.mkdir()
    text = library.spec(cell).mag.read_text()
    (folder / f"{cell}.mag").write_text(_swap_mag_ports(text, a, b))
    r = lvs_cell(cell, tmp_path / "work", search=[folder])
    order = list(library.pin_order(cell))
    i = min(order.index(a), order.index(b))
    assert not r.ok
    assert f"port order: layout port {i + 1} is {b if order[i] == a else a}" in r.detail, r.detail


# ----------------------------------------------------------------------------- tree views
def _tree_copy(dst: Path) -> Path:
    for view in ("cdl", "spice", "lef", "verilog", "lib"):
        shutil.copytree(TREE / view, dst / view)
    return dst


def _swap_spans(text: str, x: tuple[int, int], y: tuple[int, int]) -> str:
    """``text`` with the two spans (start, end) exchanged."""
    (a0, a1), (b0, b1) = sorted((x, y))
    assert a1 <= b0
    return text[:a0] + text[b0:b1] + text[a1:b0] + text[a0:a1] + text[b1:]


def _liberty_group(text: str, kind: str, arg: str, start: int) -> tuple[int, int]:
    """The span of the whole ``kind (arg) { ... }`` group (lines) at or after ``start``."""
    m = re.compile(rf"^ *{kind} \({arg}\) {{\n", re.M).search(text, start)
    assert m
    depth, k = 1, m.end()
    while depth:
        k = min(i for i in (text.find("{", k), text.find("}", k)) if i >= 0)
        depth += 1 if text[k] == "{" else -1
        k += 1
    return m.start(), text.index("\n", k) + 1


def _damage(tree: Path, view: str, name: str, a: str, b: str) -> str:
    """Exchange pins ``a`` and ``b`` of ``name`` in one view of the tree copy; returns
    the label the check gives that view."""
    if view == "lef":
        f = tree / "lef" / "umpa_hv.lef"
        text = f.read_text()
        start = text.index(f"MACRO {name}\n")
        pa = re.compile(rf"^  PIN {a}\n.*?^  END {a}\n", re.M | re.S).search(text, start)
        pb = re.compile(rf"^  PIN {b}\n.*?^  END {b}\n", re.M | re.S).search(text, start)
        assert pa and pb
        f.write_text(_swap_spans(text, pa.span(), pb.span()))
        return "lef"
    if view == "verilog":
        f = tree / "verilog" / ("umpa_hv.v" if name in library.CELL_NAMES else f"{name}.v")
        text = f.read_text()
        m = re.search(rf"^module {name} \(\n    (.*)$", text, re.M)
        assert m
        ports = [p.strip() for p in m.group(1).split(",")]
        i, j = ports.index(a), ports.index(b)
        ports[i], ports[j] = ports[j], ports[i]
        f.write_text(text[:m.start(1)] + ", ".join(ports) + text[m.end(1):])
        return "verilog"
    stem = "umpa_hv" if name in library.CELL_NAMES else name
    f = tree / "lib" / f"{stem}_ss_4v50.lib"           # the last corner: every file is read
    text = f.read_text()
    start = text.index(f"cell ({name})")
    f.write_text(_swap_spans(text, _liberty_group(text, "pin", a, start),
                             _liberty_group(text, "pin", b, start)))
    return f"liberty {f.name}"


@pytest.mark.parametrize("view", ["lef", "verilog", "liberty"])
def test_tree_view_with_two_pins_exchanged_fails_the_cell_check(view: str, cell_runs: dict,
                                                                tmp_path: Path) -> None:
    sp, _good, _bad = cell_runs[CELL]
    tree = _tree_copy(tmp_path / "tree")
    assert po.check_cell(CELL, library.spec(CELL).cdl, sp, tree=tree).ok
    what = _damage(tree, view, CELL, "D0", "D1")
    r = po.check_cell(CELL, library.spec(CELL).cdl, sp, tree=tree)
    assert not r.ok and f"port order: {what} port 2 is D1 where the contract has D0" in r.detail, \
        r.detail


@pytest.mark.parametrize("view", ["lef", "verilog", "liberty"])
def test_tree_view_with_two_pins_exchanged_fails_the_slice_check(view: str,
                                                                 tmp_path: Path) -> None:
    contract = slice_ports(Slice.from_name(SLICE).netlist)
    tree = _tree_copy(tmp_path / "tree")
    assert po.check(SLICE, contract, po.tree_views(SLICE, tree)).ok
    what = _damage(tree, view, SLICE, "A0", "B0")
    r = po.check(SLICE, contract, po.tree_views(SLICE, tree))
    assert not r.ok and f"port order: {what} port 1 is B0 where the contract has A0" in r.detail, \
        r.detail


# ----------------------------------------------------------------------------- garbled
def test_cdl_without_its_subcircuit_line_fails(cell_runs: dict, tmp_path: Path) -> None:
    sp, _good, _bad = cell_runs[CELL]
    copy = tmp_path / f"{CELL}.cdl"
    copy.write_text(re.sub(rf"^\.subckt {CELL} .*\n", "", library.spec(CELL).cdl.read_text(),
                           flags=re.M))
    with pytest.raises(CheckFailed, match=f"has no .subckt {CELL}"):   # the step stops
        lvs_cell(CELL, tmp_path / "lvs", cdl=copy, extracted=sp)
    r = po.check_cell(CELL, copy, sp)
    assert not r.ok and f"cdl unreadable: {copy}: no .subckt {CELL} line" in r.detail, r.detail


def test_empty_extraction_fails(tmp_path: Path) -> None:
    empty = tmp_path / f"{CELL}.lvs.spice"
    empty.write_text("* nothing\n")
    r = po.check_cell(CELL, library.spec(CELL).cdl, empty)
    assert not r.ok and "layout unreadable" in r.detail, r.detail


@pytest.mark.parametrize("cut", ["header", "body"])
def test_verilog_module_cut_short_fails(cut: str, cell_runs: dict, tmp_path: Path) -> None:
    """The cell models cut inside umpa_n1's port list, or after it before endmodule."""
    sp, _good, _bad = cell_runs[CELL]
    tree = _tree_copy(tmp_path / "tree")
    f = tree / "verilog" / "umpa_hv.v"
    text = f.read_text()
    start = text.index(f"module {CELL} (")
    at = text.index("D1", start) if cut == "header" else text.index("assign", start)
    f.write_text(text[:at])
    r = po.check_cell(CELL, library.spec(CELL).cdl, sp, tree=tree)
    assert not r.ok and "port order: verilog unreadable" in r.detail, r.detail


def test_liberty_cut_short_or_missing_fails(cell_runs: dict, tmp_path: Path) -> None:
    sp, _good, _bad = cell_runs[CELL]
    tree = _tree_copy(tmp_path / "tree")
    f = tree / "lib" / "umpa_hv_tt_3v30.lib"
    text = f.read_text()
    f.write_text(text[:text.index(f"cell ({CELL})") + 200])
    r = po.check_cell(CELL, library.spec(CELL).cdl, sp, tree=tree)
    assert not r.ok and "liberty umpa_hv_tt_3v30.lib unreadable" in r.detail, r.detail
    f.unlink()
    r = po.check_cell(CELL, library.spec(CELL).cdl, sp, tree=tree)
    assert not r.ok and "liberty umpa_hv_tt_3v30.lib unreadable: no " in r.detail, r.detail


def test_no_view_is_a_failure() -> None:
    r = po.check("csa8_hybrid", ["A0"], [])
    assert not r.ok and "no view" in r.detail


def test_readers() -> None:
    """Continuation lines, ifdef / ifndef / else, ANSI declarations with ranges."""
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        cdl = Path(tmp) / "a.cdl"
        cdl.write_text("* x\n.subckt top A B\n+ C W=1\n+ D\nM1 A B C D n\n.ends\n")
        assert po.spice_ports(cdl, "top") == ["A", "B", "C", "D"]
        v = Path(tmp) / "a.v"
        v.write_text("module m (\n input [3:0] A, // c\n output Y\n`ifndef USE_POWER_PINS\n"
                     " , Z\n`else\n , VGND /* g */ , VPWR\n`endif\n);\nendmodule\n")
        assert po.verilog_ports(v, "m") == ["A", "Y", "VGND", "VPWR"]
        v.write_text("module m (A, Y);\n`ifdef USE_POWER_PINS\nendmodule\n")
        with pytest.raises(CheckFailed, match="ifdef without"):
            po.verilog_ports(v, "m")
    assert po.difference(["A", "B"], ["A", "B"]) is None
    assert po.difference(["A", "B", "C"], ["A", "B"]) == \
        "ends after 2 ports, where the contract goes on with C"


def test_number_ports_takes_the_contract_and_refuses_a_stray_label() -> None:
    d = Drawing("x")
    r = Rect(0, 0, 10, 10)
    for t in ("VGND", "Y", "A"):
        d.label(t, "metal1", r)
    d.number_ports(["A", "Y", "VGND"])
    assert [(lab.text, lab.order) for lab in d.labels] == [("VGND", 3), ("Y", 2), ("A", 1)]
    with pytest.raises(ValueError, match="not a port: VGND"):
        d.number_ports(["A", "Y"])
    with pytest.raises(ValueError, match="no label: B"):
        d.number_ports(["A", "Y", "VGND", "B"])


# ----------------------------------------------------------------------------- slices, macro
def test_every_slice_passes_with_its_one_order(slice_build: tuple[Path, list]) -> None:
    _built, results = slice_build
    for name in SLICE_NAMES:
        r = next(r for r in results if r.item == name and r.check == "lvs")
        want = " ".join(slice_ports(Slice.from_name(name).netlist))
        assert r.ok and f"port order {want} in cdl, layout, tree cdl, tree spice, lef, " \
            f"verilog, liberty" in r.detail, r.detail


@pytest.mark.parametrize("name", SLICE_NAMES)
def test_slice_cdl_with_two_ports_swapped_fails_the_lvs_step(name: str, slice_build: tuple,
                                                             tmp_path: Path) -> None:
    built, _results = slice_build
    folder = built / name
    sp = folder / "checks" / "ext" / f"{name}.lvs.spice"
    ports = slice_ports(Slice.from_name(name).netlist)
    copy = tmp_path / f"{name}.cdl"
    copy.write_text(swap_line((folder / f"{name}.cdl").read_text(), name))
    r = lvs_check(name, folder, copy, tmp_path / "lvs", extracted=sp, ports=ports)
    assert not r.ok
    assert f"port order: cdl port 1 is {ports[1]} where the contract has {ports[0]}" in r.detail, \
        r.detail


def test_macro_lvs_checks_its_order(macro_build: Path, tmp_path: Path) -> None:
    from umpassadder.macros.tile import macro_ports
    from umpassadder.verify.slice_checks import search_dirs
    sp = mf.extract(MACRO, search_dirs(macro_build), tmp_path / "ext", "lvs")
    ports = macro_ports(8)
    cdl = macro_build / f"{MACRO}.cdl"
    good = lvs_check(MACRO, macro_build, cdl, tmp_path / "good", extracted=sp, ports=ports)
    assert good.ok and f"port order {' '.join(ports)} in cdl, layout" in good.detail, good.detail
    copy = tmp_path / f"{MACRO}.cdl"
    copy.write_text(swap_line(cdl.read_text(), MACRO, 0, len(ports) - 1))
    bad = lvs_check(MACRO, macro_build, copy, tmp_path / "bad", extracted=sp, ports=ports)
    assert not bad.ok and "port order: cdl port 1 is VPWR where the contract has A0" in \
        bad.detail, bad.detail


def test_macro_summary_without_bits_fails(tmp_path: Path) -> None:
    """The macro's contract needs its width: a summary without it is a failed check."""
    from umpassadder.verify.macro_checks import check_macro
    for suffix, text in ((".mag", "magic\n"), (".cdl", "* x\n"),
                         (".macro.json", '{"macro": "csa8_hybrid"}\n')):
        (tmp_path / f"{MACRO}{suffix}").write_text(text)
    res = check_macro(MACRO, tmp_path, tmp_path / "work")
    assert [r.ok for r in res] == [False] and "no bits" in res[0].detail, res
