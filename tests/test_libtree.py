"""The shipped library tree lib/umpa_hv/: laid out one folder per view, every file
regenerates byte-equal (the files ``umpassadder lib`` owns here; LEF, Verilog and
Liberty have their own regeneration tests), a damaged file is caught, and the tech LEF +
cell LEF + Liberty read cleanly in OpenROAD on their own."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from umpassadder import cli
from umpassadder.cells import library
from umpassadder.libpaths import TREE
from umpassadder.slices.slice import SLICE_NAMES
from umpassadder.views import libtree

from tool_required import require_tools

VIEWS = ("cdl", "lef", "lib", "maglef", "mag", "spice", "verilog")


def test_tree_has_one_folder_per_view_and_no_package_views():
    assert sorted(p.name for p in TREE.iterdir() if p.is_dir() and p.name != "gds") == sorted(VIEWS)
    pkg = Path(libtree.__file__).resolve().parent
    for old in ("lef", "liberty", "verilog"):
        assert not (pkg / old).exists(), f"views left inside the package: {pkg / old}"
    lef = {p.name for p in (TREE / "lef").iterdir()}
    assert lef == {"umpa_hv_tech.tlef", "umpa_hv.lef", *(f"{n}.lef" for n in SLICE_NAMES)}
    for corner in ("tt", "ss"):
        libs = {p.name for p in (TREE / "lib").glob(f"*_{corner}_3v30.lib")}
        assert libs == {f"umpa_hv_{corner}_3v30.lib", *(f"{n}_{corner}_3v30.lib" for n in SLICE_NAMES)}
    mags = {p.stem for p in (TREE / "mag").glob("*.mag")}
    assert mags == set(library.CELL_NAMES)
    abstracts = {p.stem for p in (TREE / "maglef").glob("*.mag")}
    assert abstracts == set(library.CELL_NAMES) | set(SLICE_NAMES)


@pytest.fixture(scope="module")
def regen(tmp_path_factory):
    require_tools("magic")
    return libtree.check_tree(TREE, tmp_path_factory.mktemp("tree"))


def test_tree_regenerates_equal(regen):
    bad = [f"{r.item}: {r.detail}" for r in regen if not r.ok]
    assert not bad, bad
    items = {r.item for r in regen}
    assert "lef/umpa_hv_tech.tlef" in items and "cdl/umpa_hv.cdl" in items
    assert "maglef/csa4_hybrid.mag" in items


def test_damaged_tree_file_is_caught(tmp_path, record_property):
    require_tools("magic")
    import shutil
    copy = tmp_path / "tree"
    shutil.copytree(TREE, copy)
    cdl = copy / "cdl" / "umpa_hv.cdl"
    cdl.write_text(cdl.read_text().replace("umpa_nand2_x1", "umpa_nand2_xx", 1))
    (copy / "mag" / "stale_cell.mag").write_text("magic\n")
    res = libtree.check_tree(copy, tmp_path / "work")
    bad = {r.item for r in res if not r.ok}
    assert bad == {"cdl/umpa_hv.cdl", "mag/stale_cell.mag"}, bad
    record_property("caught", f"tree: changed cdl and a stale mag caught: {sorted(bad)}")


def test_maglef_abstract_has_pins_and_no_devices():
    text = (TREE / "maglef" / "umpa_nand2_x1.mag").read_text()
    assert "<< labels >>" in text and "port" in text
    assert "ndiff" not in text and "poly" not in text


def test_openroad_reads_the_tree_alone(tmp_path):
    require_tools("openroad")
    lefs = [TREE / "lef" / "umpa_hv_tech.tlef", TREE / "lef" / "umpa_hv.lef",
            *sorted(p for p in (TREE / "lef").glob("*.lef") if p.name != "umpa_hv.lef")]
    libs = sorted((TREE / "lib").glob("*_tt_3v30.lib"))
    tcl = tmp_path / "read.tcl"
    tcl.write_text("\n".join([*(f"read_lef {p}" for p in lefs), *(f"read_liberty {p}" for p in libs),
                              "puts UMPA_READ_OK", "exit", ""]))
    res = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                         capture_output=True, text=True, timeout=300, cwd=tmp_path)
    out = res.stdout + res.stderr
    assert res.returncode == 0 and "UMPA_READ_OK" in out, out[-2000:]
    warn = [ln for ln in out.splitlines() if "ERROR" in ln or "[WARNING" in ln]
    assert not warn, warn[:5]


def test_lib_command_bad_input_is_one_line(tmp_path, capsys):
    f = tmp_path / "afile"
    f.write_text("x")
    assert cli.main(["lib", "--out", str(f)]) == 2
    assert "is not a folder" in capsys.readouterr().err
