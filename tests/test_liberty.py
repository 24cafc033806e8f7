"""Liberty views: functions and arcs against SPEC, OpenSTA, regeneration, re-simulation.

Fast tests read the committed libraries; the ones marked slow run ngspice.  Every checker
here has a planted fault it must catch: a changed number (regeneration compare), a broken
library (OpenSTA read), a halved delay table (re-simulation).
"""
from __future__ import annotations

import re
from itertools import product
from pathlib import Path

import pytest

from umpassadder import cli
from umpassadder.cells import library
from umpassadder.cells.arcs import arcs
from umpassadder.errors import UserError
from umpassadder.views import liberty as lib
from umpassadder.views import resim, sta

from tool_required import require_tools

LIBS = {c: lib.lib_path(c) for c in lib.CORNERS}
LOGIC = [n for n in library.CELL_NAMES if library.spec(n).logic is not None]


@pytest.fixture
def sta_on_path() -> None:
    """OpenSTA is needed: a missing one fails the test with the CLI's line."""
    require_tools("sta")


@pytest.fixture(scope="module")
def parsed() -> dict[str, lib.Group]:
    return {c: lib.parse_liberty(p) for c, p in LIBS.items()}


# ---------------------------------------------------------------- structure (fast)

def test_every_leaf_cell_is_in_both_libraries(parsed: dict[str, lib.Group]) -> None:
    for c, g in parsed.items():
        names = [x.args[0] for x in g.find("cell")]
        assert names == list(library.CELL_NAMES), c


@pytest.mark.parametrize("name", LOGIC)
def test_function_strings_equal_spec_logic(name: str, parsed: dict[str, lib.Group]) -> None:
    spec = library.spec(name)
    assert spec.logic is not None
    for c, g in parsed.items():
        cell = resim.lib_cell(g, name)
        for o in spec.outputs:
            fn = cell.find("pin", o)[0].attrs["function"]
            for bits in product((0, 1), repeat=len(spec.inputs)):
                vec = dict(zip(spec.inputs, bits))
                assert lib.eval_function(fn, vec) == spec.logic(vec)[o], (c, o, fn, vec)


def test_function_evaluator_catches_a_wrong_function() -> None:
    # planted: a mux with its data inputs swapped must disagree with umpa_n1's logic
    spec = library.spec("umpa_n1")
    assert spec.logic is not None
    wrong = "(S&D0)|(!S&D1)"
    assert any(lib.eval_function(wrong, dict(zip(spec.inputs, b))) != spec.logic(dict(zip(spec.inputs, b)))["Y"]
               for b in product((0, 1), repeat=3))


@pytest.mark.parametrize("name", LOGIC)
def test_timing_arcs_are_exactly_the_cells_arcs(name: str, parsed: dict[str, lib.Group]) -> None:
    want = sorted((a.pin, a.out, a.sense) for a in arcs(library.spec(name)))
    for c, g in parsed.items():
        got = []
        for pin in resim.lib_cell(g, name).find("pin"):
            for t in pin.find("timing"):
                got.append((t.attrs["related_pin"], pin.args[0], t.attrs["timing_sense"]))
        assert sorted(got) == want, c


def test_pg_pins_follow_the_cdl_ports(parsed: dict[str, lib.Group]) -> None:
    for name in library.CELL_NAMES:
        ports = lib.cdl_ports(library.spec(name))
        for g in parsed.values():
            pg = {p.args[0]: p.attrs["pg_type"] for p in resim.lib_cell(g, name).find("pg_pin")}
            want = {"VPWR": "primary_power", "VGND": "primary_ground"}
            want.update({p: k for p, k in (("VPB", "nwell"), ("VNB", "pwell")) if p in ports})
            assert pg == want, name


def test_tables_are_physical(parsed: dict[str, lib.Group]) -> None:
    """Delay grows with load (more charge through the same device) and the slow corner is
    slower than tt at every table point of the restored (full-swing) arcs; transitions are
    positive.  Not the ss-vs-tt order on reduced-swing outputs: there the slow corner's
    higher Vth also lowers the pass level, so a falling edge starts lower and can reach
    50 % VDD sooner (measured: umpa_n1/n2 D->Y fall)."""
    for name in LOGIC:
        spec = library.spec(name)
        for pin in resim.lib_cell(parsed["tt"], name).find("pin"):
            for t in pin.find("timing"):
                ss = resim.lib_timing(parsed["ss"], name,
                                      next(a for a in arcs(library.spec(name))
                                           if a.pin == t.attrs["related_pin"] and a.out == pin.args[0]))
                for kind in ("cell_rise", "cell_fall"):
                    _, _, v = lib.table_of(t.find(kind)[0])
                    _, _, vs = lib.table_of(ss.find(kind)[0])
                    assert (v[:, 1:] > v[:, :-1]).all(), (name, kind)
                    if pin.args[0] not in spec.reduced_swing:
                        assert (vs > v).all(), (name, pin.args[0], kind, "ss not slower")
                for kind in ("rise_transition", "fall_transition"):
                    _, _, v = lib.table_of(t.find(kind)[0])
                    assert (v > 0).all(), (name, kind)


def test_compare_catches_one_changed_number(tmp_path: Path) -> None:
    src = LIBS["tt"]
    assert lib.compare(src, src) == []
    text = src.read_text()
    m = re.search(r"cell_fall \(\"delay_5x5\"\) \{.*?values \( \\\n\s*\"([-0-9.e]+)", text, re.S)
    assert m
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:m.start(1)] + repr(float(m.group(1)) * 1.0001) + text[m.end(1):])
    diffs = lib.compare(src, bad)
    assert len(diffs) == 1 and "cell_fall" in diffs[0]


def test_malformed_liberty_is_a_user_error(tmp_path: Path) -> None:
    bad = tmp_path / "bad.lib"
    bad.write_text(LIBS["tt"].read_text()[:5000])
    with pytest.raises(UserError):
        lib.parse_liberty(bad)


def test_cli_bad_corner_exits_2(capsys: pytest.CaptureFixture[str]) -> None:
    assert cli.main(["liberty", "--corners", "ff", "--check"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "unknown corner" in err


# ---------------------------------------------------------------- OpenSTA

@pytest.mark.usefixtures("sta_on_path")
@pytest.mark.parametrize("corner", lib.CORNERS)
def test_opensta_reads_library_without_warnings(corner: str, tmp_path: Path) -> None:
    assert sta.read_only(LIBS[corner], tmp_path) == []


@pytest.mark.usefixtures("sta_on_path")
def test_opensta_read_catches_a_broken_library(tmp_path: Path) -> None:
    # planted: a timing arc related to a pin that does not exist
    text = LIBS["tt"].read_text().replace('related_pin : "A";', 'related_pin : "NOPE";', 1)
    bad = tmp_path / "broken.lib"
    bad.write_text(text)
    assert sta.read_only(bad, tmp_path) != []


@pytest.mark.usefixtures("sta_on_path")
def test_opensta_times_the_slice_paths(tmp_path: Path) -> None:
    res = {c: sta.run_sta(c, tmp_path / c) for c in lib.CORNERS}
    for c, r in res.items():
        assert r.warnings == [], c
        assert [(p.start, p.end) for p in r.paths] == list(sta.PATHS)
    for a, b in zip(res["tt"].paths, res["ss"].paths):
        # a path crosses at least one cell, so it is at least as long as the fastest arc
        # of the library; the slow corner is slower
        assert a.arrival_ns > 0 and b.arrival_ns > a.arrival_ns, (a.start, a.end)


# ---------------------------------------------------------------- slow: ngspice

@pytest.mark.slow
def test_regeneration_equals_committed(tmp_path: Path) -> None:
    """ngspice and Magic are deterministic: the regenerated files must carry the same
    numbers (tolerance 0 at the 5 printed digits)."""
    from umpassadder.commands.liberty_cmd import generate
    paths = generate(lib.CORNERS, tmp_path / "out", tmp_path / "work")
    for c, p in zip(lib.CORNERS, paths):
        assert lib.compare(LIBS[c], p, 0.0) == [], c


@pytest.mark.slow
@pytest.mark.parametrize("corner", lib.CORNERS)
def test_resimulation_matches_tables(corner: str, tmp_path: Path) -> None:
    res = resim.check(LIBS[corner], corner, tmp_path)
    # one arc per cell that has timing arcs (umpa_tie drives constants: no arc)
    timed = [n for n in LOGIC if arcs(library.spec(n))]
    assert sorted(r.item for r in res) == sorted(timed) and "umpa_inv_x1" in timed
    bad = [r.line() for r in res if not r.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.slow
def test_resimulation_catches_a_halved_delay_table(tmp_path: Path, record_property) -> None:  # type: ignore[no-untyped-def]
    cell = "umpa_rinv_x1"
    pt = next(p for p in resim.points(resim.DEFAULT_SEED) if p.cell == cell)
    g = lib.parse_liberty(LIBS["tt"])
    assert resim.lib_timing(g, cell, pt.arc)
    text = LIBS["tt"].read_text()
    start = text.index(f"cell ({cell})")
    i = text.index('cell_rise ("delay_5x5")', start)
    j = text.index("}", i)
    block = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?",
                   lambda m: repr(float(m.group(0)) / 2) if "values" in text[i:j] else m.group(0),
                   text[i:j].split("values", 1)[1])
    bad = tmp_path / "halved.lib"
    bad.write_text(text[:i] + text[i:j].split("values", 1)[0] + "values" + block + text[j:])
    res = resim.check(bad, "tt", tmp_path / "w", names=[cell])
    assert len(res) == 1 and not res[0].ok, res[0].line()
    assert res[0].figures["cell_rise_err_pct"] > 10
    record_property("caught", f"Liberty {cell} cell_rise halved: re-simulation: "
                              f"{res[0].detail[:140]}")
