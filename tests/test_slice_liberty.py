"""Slice timing models (OpenSTA write_timing_model): regeneration, OpenSTA read-back,
agreement with the path report of ``views.sta``, and planted faults each check must catch.

All of it runs OpenSTA on the committed cell libraries (a few seconds); no ngspice.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from umpassadder import cli
from umpassadder.errors import CheckFailed
from umpassadder.views import liberty as lib
from umpassadder.views import slice_liberty as slib
from umpassadder.views import sta

from tool_required import require_tools


@pytest.fixture(scope="module", autouse=True)
def _sta_on_path() -> None:
    """Every test here runs OpenSTA: without it each one fails with the CLI's line."""
    require_tools("sta")


SLICES = slib.slice_names()
PAIRS = [(s, c) for c in lib.CORNERS for s in SLICES]
REL_TOL = 0.03          # model vs path report: "within a few %"


@pytest.fixture(scope="module")
def regen(tmp_path_factory: pytest.TempPathFactory) -> dict[tuple[str, str], slib.CheckResult]:
    tmp = tmp_path_factory.mktemp("slib")
    res = slib.check_all(lib.CORNERS, lib.LIB_DIR, tmp / "new", tmp / "work")
    return {(r.slice_name, r.corner): r for r in res}


def test_every_slice_and_corner_has_a_committed_model() -> None:
    assert len(SLICES) == 7 and len(PAIRS) == 14
    for s, c in PAIRS:
        p = slib.slice_lib_path(s, c)
        assert p.exists(), p
        g = lib.parse_liberty(p)
        assert g.args == [f"{s}_{c}_3v30"]
        assert [x.args[0] for x in g.find("cell")] == [s]
        # the cell name is the LEF macro of the slice
        assert re.search(rf"^MACRO {s}$", (slib.LEF_DIR / f"{s}.lef").read_text(), re.M)
        text = p.read_text()
        assert not re.search(r"\b(date|revision)\s*:", text)
        assert str(Path.home()) not in text and "/work/" not in text


@pytest.mark.parametrize("slice_name,corner", PAIRS)
def test_regenerated_model_equals_committed(slice_name: str, corner: str,
                                            regen: dict[tuple[str, str], slib.CheckResult]) -> None:
    r = regen[(slice_name, corner)]
    assert r.n_numbers > 100
    assert r.ok, r.line()


@pytest.mark.parametrize("slice_name,corner", PAIRS)
def test_opensta_reads_the_model_without_warnings(slice_name: str, corner: str,
                                                  tmp_path: Path) -> None:
    assert sta.read_only(slib.slice_lib_path(slice_name, corner), tmp_path) == []


def _model_c0_c4(libfile: Path) -> float:
    d = slib.arc_delay(libfile, "C4", "C0", sta.OUTPUT_LOAD_PF)
    assert set(d) == {"cell_rise", "cell_fall"}
    return max(d.values())


@pytest.mark.parametrize("corner", lib.CORNERS)
def test_model_c0_c4_matches_the_sta_path_report(corner: str, tmp_path: Path,
                                                 record_property) -> None:  # type: ignore[no-untyped-def]
    """Same conditions on both sides: the model was made with input transition
    sta.INPUT_SLEW_NS; it is read at sta.OUTPUT_LOAD_PF, the load run_sta sets."""
    assert slib.INPUT_SLEW_NS == sta.INPUT_SLEW_NS
    r = sta.run_sta(corner, tmp_path, slice_name="csa4_hybrid")
    path = next(p for p in r.paths if (p.start, p.end) == ("C0", "C4"))
    model = _model_c0_c4(slib.slice_lib_path("csa4_hybrid", corner))
    record_property(f"c0_c4_{corner}", f"model {model:.4f} ns, path report {path.arrival_ns:.4f} ns")
    assert path.arrival_ns > 0
    assert abs(model - path.arrival_ns) <= REL_TOL * path.arrival_ns, (model, path.arrival_ns)


def _halve_c0_c4_rise(text: str) -> str:
    """The csa4_hybrid C0 -> C4 cell_rise table with its 5 fF value (index 1) halved."""
    c4 = text.index('pin("C4")')
    arc = text.index('related_pin : "C0";', c4)
    vals = text.index("values(", text.index("cell_rise(", arc))
    end = text.index(")", vals)
    nums = text[vals + len('values("'):end - 1].split(",")
    nums[1] = f"{float(nums[1]) / 2:.5f}"
    return text[:vals] + 'values("' + ",".join(nums) + '")' + text[end + 1:]


def test_planted_halved_delay_fails_the_equality_check(tmp_path: Path,
                                                       capsys: pytest.CaptureFixture[str]) -> None:
    ref = tmp_path / "ref"
    ref.mkdir()
    for c in lib.CORNERS:
        shutil.copy(lib.lib_path(c), ref)
        for s in SLICES:
            shutil.copy(slib.slice_lib_path(s, c), ref)
    target = slib.slice_lib_path("csa4_hybrid", "tt", ref)
    target.write_text(_halve_c0_c4_rise(target.read_text()))
    args = ["liberty", "--slices-only", "--check", "--out", str(ref), "--work", str(tmp_path / "w")]
    assert cli.main(args) == 1
    out = capsys.readouterr().out
    fails = [ln for ln in out.splitlines() if ln.startswith("FAIL")]
    assert len(fails) == 1 and "csa4_hybrid tt: 1 of" in fails[0] and "cell_rise" in fails[0], out
    assert out.count("PASS liberty-slice") == 13
    # the unplanted copy passes: the failure is the planted value, nothing else
    target.write_text(slib.slice_lib_path("csa4_hybrid", "tt").read_text())
    assert cli.main(args) == 0


def test_planted_halved_delay_fails_the_path_comparison(tmp_path: Path) -> None:
    bad = tmp_path / "halved.lib"
    good = slib.slice_lib_path("csa4_hybrid", "tt")
    bad.write_text(_halve_c0_c4_rise(good.read_text()))
    path = next(p for p in sta.run_sta("tt", tmp_path / "sta").paths if p.end == "C4")
    # with the rise arc halved the model's worst C0 -> C4 is the (shorter) fall arc
    assert abs(_model_c0_c4(bad) - path.arrival_ns) > REL_TOL * path.arrival_ns


def test_opensta_warning_fails_with_the_line(tmp_path: Path) -> None:
    # planted: a cell library with a timing arc related to a pin that does not exist
    text = lib.lib_path("tt").read_text().replace('related_pin : "A";', 'related_pin : "NOPE";', 1)
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    with pytest.raises(CheckFailed, match=r"(?i)csa4_hybrid tt: .*(warning|error)"):
        slib.write_slice_liberty("csa4_hybrid", "tt", tmp_path / "out.lib", tmp_path / "w",
                                 cell_lib=broken)
    assert not (tmp_path / "out.lib").exists()


def test_postprocess_is_deterministic_and_completes_the_area_line() -> None:
    raw = ('library (x) {\n  comment                        : "";\n  date : "Tue Dec 16";\n'
           '  cell ("csa4_hybrid") {\n    area : 1040.443 \n    is_macro_cell : true;\n  }\n}\n')
    out = slib.postprocess(raw, "csa4_hybrid", "tt", 1350.008)
    assert "    area : 1350.008;\n    is_macro_cell : true;" in out
    assert "date" not in out and f"input transition {slib.INPUT_SLEW_NS:g} ns" in out
    assert slib.postprocess(raw, "csa4_hybrid", "tt", 1350.008) == out
    with pytest.raises(CheckFailed):
        slib.postprocess(raw.replace("area", "aera"), "csa4_hybrid", "tt", 1.0)
