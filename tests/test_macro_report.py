"""The 8-bit comparison (views.macroreport, reports/macro.md): the writer on fixed figures
(golden rows within a tolerance, the run stamp, macro / OpenROAD ratios with the larger
figure on either side), simulation result files that are missing or garbled, the
extraction checks and the capacitance count on small netlists written here, a bad
``--styles`` on the command line, and one style's OpenROAD placement of csa8 (the only
test here that runs tools: about 30 CPU-s).  The full table, every style at tt and ss,
is `umpassadder compare --bits 8`."""
from __future__ import annotations

import csv
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from umpassadder.errors import CheckFailed
from umpassadder.macros import placed
from umpassadder.sim import adder32 as sim32
from umpassadder.sim import macroext
from umpassadder.views import macroreport as mr

EXE = Path(sys.executable).parent / "umpassadder"
ROOT = Path(__file__).resolve().parents[1]
SEED, N = 7, 2


def _side(style: str, kind: str, area: float, pf: float) -> mr.Side:
    return mr.Side(mr.design_name(style, kind), kind, style, 300, area, 1400.0, 40.0,
                   area / 40.0, 104, pf, f"/x/{style}_{kind}.spice", ["PASS lvs x match"],
                   "note", {"build": 1.0}, pf + 0.5)


def _sim(design: str, corner: str, delay: float, energy: float, carry: float,
         wrong: int = 0) -> sim32.Result32:
    return sim32.Result32(design, corner, 3.3, 8.0, SEED, sim32.DIRECTED + N, N,
                          wrong=[f"vector {k}" for k in range(wrong)], worst_delay_ns=delay,
                          c0_rise_ns=carry, c0_fall_ns=carry / 2, energy_pj=energy)


# nmos: the macro is smaller, slower and spends more; tg: the other way round
SIDES = {("nmos", "macro"): _side("nmos", "macro", 2000.0, 1.2),
         ("nmos", "openroad"): _side("nmos", "openroad", 3200.0, 1.0),
         ("tg", "macro"): _side("tg", "macro", 4000.0, 0.9),
         ("tg", "openroad"): _side("tg", "openroad", 2500.0, 1.8)}
FIG = {("csa8_nmos", "tt"): (4.0, 6.0, 2.0), ("csa8_nmos_placed", "tt"): (3.2, 5.0, 2.5),
       ("csa8_tg", "tt"): (2.0, 3.0, 1.0), ("csa8_tg_placed", "tt"): (2.5, 4.5, 1.6)}
# style, layout: transistors, area, cell area, delay, C0->C8, energy, ED, parasitic, wrong
GOLDEN = {("nmos", "macro"): [300, 2000.0, 1400.0, 4.0, 2.0, 6.0, 24.0, 1.2, 0],
          ("nmos", "OpenROAD"): [300, 3200.0, 1400.0, 3.2, 2.5, 5.0, 16.0, 1.0, 0],
          ("tg", "macro"): [300, 4000.0, 1400.0, 2.0, 1.0, 3.0, 6.0, 0.9, 0],
          ("tg", "OpenROAD"): [300, 2500.0, 1400.0, 2.5, 1.6, 4.5, 11.25, 1.8, 0]}
# transistors, area, delay, C0->C8, energy, ED, parasitic C: macro / OpenROAD
GOLDEN_RATIOS = {"nmos": [1.0, 0.625, 1.25, 0.8, 1.2, 1.5, 1.2],
                 "tg": [1.0, 1.6, 0.8, 0.625, 0.6667, 0.5333, 0.5]}


def _sims() -> dict[tuple[str, str], sim32.Result32]:
    return {k: _sim(k[0], k[1], *v) for k, v in FIG.items()}


def _rows(text: str, heading: str) -> list[list[str]]:
    """The table rows (cells) under ``heading``."""
    part = text.split(heading, 1)[1].split("\n## ", 1)[0]
    rows = [ln.strip("|").split("|") for ln in part.splitlines() if ln.startswith("| ")]
    return [[c.strip() for c in r] for r in rows[1:]]


@pytest.fixture
def written(tmp_path: Path) -> tuple[str, Path]:
    md, csv_path = tmp_path / "macro.md", tmp_path / "macro.csv"
    mr.write(SIDES, _sims(), ["nmos", "tg"], ["tt"], N, SEED, md, csv_path)
    return md.read_text(), csv_path


def test_golden_figures_and_ratios(written):
    text, _csv = written
    rows = _rows(text, "## Figures")
    assert len(rows) == 4
    for r in rows:
        style, corner, layout, design = r[:4]
        assert corner == "tt" and design == mr.design_name(
            style, "macro" if layout == "macro" else "openroad")
        assert [float(x) for x in r[4:]] == pytest.approx(GOLDEN[(style, layout)], rel=2e-3)
    ratios = _rows(text, "## Ratios macro / OpenROAD")
    assert {r[0] for r in ratios} == {"nmos", "tg"}
    for r in ratios:
        assert [float(x) for x in r[2:]] == pytest.approx(GOLDEN_RATIOS[r[0]], rel=2e-3), r


def test_ratio_is_macro_over_openroad_in_both_orders():
    a = {"transistors": 100, "area": 50.0, "delay": 2.0, "carry": 4.0, "energy": 1.0,
         "ed": 2.0, "parasitic": 0.5}
    b = {"transistors": 100, "area": 100.0, "delay": 1.0, "carry": 8.0, "energy": 3.0,
         "ed": 3.0, "parasitic": 2.0}
    ab, ba = mr.ratios(a, b), mr.ratios(b, a)
    assert ab == pytest.approx({"transistors": 1.0, "area": 0.5, "delay": 2.0, "carry": 0.5,
                                "energy": 1 / 3, "ed": 2 / 3, "parasitic": 0.25})
    for k in mr.RATIOS:
        assert ab[k] * ba[k] == pytest.approx(1.0)
    assert mr.ratios(a, {**b, "area": 0.0})["area"] is None
    assert mr.ratios({**a, "carry": None}, b)["carry"] is None


def test_the_run_stamp_is_written_by_the_writer(written):
    text, csv_path = written
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    commit = head or "unknown (not a git checkout)"
    m = re.search(r"^Run: `(.+)`, commit (.+?), (\d{4}-\d\d-\d\d \d\d:\d\d UTC)\.", text,
                  re.M)
    assert m, text[:400]
    assert m.group(1) and m.group(2).startswith(commit)
    assert m.group(2) in (commit, f"{commit} with uncommitted changes in src/")
    with csv_path.open() as fh:
        rows = list(csv.DictReader(fh))
    assert len(rows) == 4
    assert {r["run_commit"] for r in rows} == {m.group(2)}
    assert {r["run_date"] for r in rows} == {m.group(3)}
    assert float(rows[0]["ed"]) == pytest.approx(24.0)


def _save(path: Path, r: sim32.Result32) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    r.save(path)
    return path


def test_missing_or_garbled_results_fail(tmp_path: Path):
    good = _sim("csa8_tg", "ss", 2.0, 3.0, 1.0)
    p = _save(mr.sim_path(tmp_path, "csa8_tg", "ss"), good)
    assert mr.load_result(p, "csa8_tg", "ss", N, SEED).worst_delay_ns == 2.0
    with pytest.raises(CheckFailed, match="no simulation result"):
        mr.load_result(tmp_path / "nothing.json", "csa8_tg", "ss", N, SEED)
    cases = {"not json": "{ half", "a list": "[1, 2]",
             "a field missing": json.dumps({"top": "csa8_tg"}),
             "a text figure": p.read_text().replace('"worst_delay_ns": 2.0',
                                                    '"worst_delay_ns": "fast"')}
    for what, text in cases.items():
        bad = tmp_path / f"bad_{what.replace(' ', '_')}.json"
        bad.write_text(text)
        with pytest.raises(CheckFailed):
            mr.load_result(bad, "csa8_tg", "ss", N, SEED)
    for args in (("csa8_tg_placed", "ss", N, SEED), ("csa8_tg", "tt", N, SEED),
                 ("csa8_tg", "ss", N + 1, SEED), ("csa8_tg", "ss", N, SEED + 1)):
        with pytest.raises(CheckFailed, match="not of"):
            mr.load_result(p, *args)
    for change in ({"energy_pj": 0.0}, {"vectors": 3}):
        r = _sim("csa8_tg", "ss", 2.0, 3.0, 1.0)
        for k, v in change.items():
            setattr(r, k, v)
        with pytest.raises(CheckFailed, match="garbled"):
            mr.load_result(_save(tmp_path / "odd.json", r), "csa8_tg", "ss", N, SEED)


def test_run_stops_on_a_missing_result_and_fails_on_a_wrong_sum(tmp_path: Path, monkeypatch):
    """run(): a simulation that left no file stops the report; a wrong sum is reported,
    then fails."""
    monkeypatch.setattr(mr, "build_style", lambda style, out: (SIDES[(style, "macro")],
                                                               SIDES[(style, "openroad")]))
    written_by_sim: list[str] = []

    def fake_sim(sides, out, corners, n_random, seed, jobs):
        for s in sides:
            for c in corners:
                if s.design == "csa8_tg_placed" and not written_by_sim:
                    continue                                    # the first run loses one
                d, e, w = FIG[(s.design, c)]
                _save(mr.sim_path(out, s.design, c),
                      _sim(s.design, c, d, e, w, wrong=int(s.design == "csa8_nmos")))
        written_by_sim.append("once")
    monkeypatch.setattr(mr, "simulate", fake_sim)
    rep = tmp_path / "rep"
    with pytest.raises(CheckFailed, match="no simulation result for csa8_tg_placed"):
        mr.run(tmp_path / "out", rep, ["nmos", "tg"], ["tt"], N, SEED)
    assert not (rep / "macro.md").exists()
    with pytest.raises(CheckFailed, match="csa8_nmos tt: vector 0"):
        mr.run(tmp_path / "out", rep, ["nmos", "tg"], ["tt"], N, SEED)
    assert "| nmos | tt | macro | csa8_nmos |" in (rep / "macro.md").read_text()


# ----------------------------------------------------------------- extracted netlists
WRAP = ".subckt top A Y VPWR VGND\nXl A Y VPWR VGND top_layout\n.ends\n"


def _netlist(tmp_path: Path, body: str, name: str = "n.spice") -> Path:
    p = tmp_path / name
    p.write_text(".subckt top_layout A Y VPWR VGND\n" + body + ".ends\n" + WRAP)
    return p


def test_extraction_problems_and_capacitance(tmp_path: Path):
    fet = "sky130_fd_pr__nfet_g5v0d10v5"
    good = _netlist(tmp_path, f"X0 Y.t0 A.t0 VGND.t0 x.VNB.t0 {fet} ad=0.4 pd=2 as=0.4 ps=2 "
                              "w=1.1 l=0.5\nR0 Y Y.t0 10\nR1 A A.t0 10\nR2 VGND VGND.t0 5\n"
                              "R3 VGND x.VNB.t0 500\nC0 Y VGND.n3 2f\nC1 A Y 1f\n"
                              "C2 VPWR VGND 7f\nC3 x.VNB.t0 VPWR.t1 3f\n", "good.spice")
    assert macroext.extraction_problems(good) == []
    assert mr.capacitance(good) == pytest.approx((0.003, 0.013))
    floating = good.read_text().replace("R3 VGND x.VNB.t0 500\n", "")
    (tmp_path / "f.spice").write_text(floating)
    assert any("body x.VNB.t0 reaches no port" in f
               for f in macroext.extraction_problems(tmp_path / "f.spice"))
    bare = good.read_text().replace("ad=0.4 pd=2 as=0.4", "ad=0 pd=0 as=0")
    (tmp_path / "b.spice").write_text(bare)
    assert macroext.extraction_problems(tmp_path / "b.spice") == [
        "1 of 1 transistors have no source / drain area"]
    (tmp_path / "g.spice").write_text(good.read_text().replace("C1 A Y 1f", "C1 A Y lots"))
    with pytest.raises(CheckFailed, match="not understood"):
        mr.capacitance(tmp_path / "g.spice")
    (tmp_path / "h.spice").write_text(".subckt cell A Y\n.ends\n" + good.read_text())
    with pytest.raises(CheckFailed, match="not a flat extraction"):
        mr.capacitance(tmp_path / "h.spice")


def test_bad_styles_on_the_command_line(tmp_path: Path):
    for argv, msg in ((["--styles", "nosuch"], "unknown style 'nosuch'"),
                      (["--styles", ","], "--styles is empty"),
                      (["--random", "0"], "--random must be at least 1"),
                      (["csa4_tg"], "name no slices")):
        r = subprocess.run([str(EXE), "compare", "--bits", "8", *argv, "--out",
                            str(tmp_path / "o"), "--reports", str(tmp_path / "r")],
                           cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert r.returncode == 2, (argv, r.stderr)
        lines = r.stderr.strip().splitlines()
        assert len(lines) == 1 and lines[0].startswith("umpassadder: error:"), r.stderr
        assert msg in lines[0]
        assert not (tmp_path / "o").exists() and not (tmp_path / "r").exists()
    r = subprocess.run([str(EXE), "compare", "--bits", "4", "--styles", "tg"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 2 and "--styles belongs to --bits 8" in r.stderr


def test_one_style_placed_by_openroad(tmp_path: Path, record_property):
    """csa8_hybrid's flat netlist placed and routed by OpenROAD as the 32-bit designs are,
    checked, extracted flattened with R and C: clean, the macro's transistors, every body
    on a supply, junction areas kept."""
    from tool_required import require_tools
    from umpassadder.macros.macro import Macro
    from umpassadder.views import synth_block
    require_tools("magic", "netgen", "klayout", "openroad")
    m = Macro.from_name("csa8_hybrid")
    nl = m.flat
    nl.name = "csa8_hybrid_placed"
    p = placed.place(nl, tmp_path / nl.name, extraction="rc", flat=True)
    assert p.ok, [r.line() for r in p.block.results if not r.ok]
    assert p.bits == 8 and p.transistors == m.transistor_count()
    assert p.area_um2 == pytest.approx(p.cell_area_um2 / synth_block.UTILISATION, rel=0.25)
    assert p.extracted is not None and macroext.extraction_problems(p.extracted) == []
    sig, tot = mr.capacitance(p.extracted)
    assert 0 < sig < tot
    record_property("macro8", f"csa8_hybrid_placed: core {p.area_um2:.0f} um^2, "
                              f"{sig:.3f} pF on signal nets")
