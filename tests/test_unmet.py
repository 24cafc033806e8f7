"""The list of figures not yet met (reports/unmet.md), its reader, and the release gate.

The committed list must be true: no row may hold a measurement that already meets its
target (such a row must be removed).  Each checker here has a planted fault: a met row,
a malformed target, a unit that differs, a release asked for while rows remain.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from umpassadder import unmet, unmet_reports
from umpassadder.errors import UserError

REPO = Path(__file__).resolve().parents[1]
EXE = Path(sys.executable).parent / "umpassadder"

HEAD = "# Figures not yet met\n\nSome words.\n"
TABLE = "| figure | target | measured | command | source |\n|---|---|---|---|---|\n"


def write(tmp: Path, *rows: str) -> Path:
    p = tmp / "unmet.md"
    p.write_text(HEAD + "\n" + TABLE + "".join(r + "\n" for r in rows))
    return p


def row(figure: str, target: str, measured: str) -> str:
    return f"| {figure} | {target} | {measured} | `umpassadder x` | issue 12 |"


# ---------------------------------------------------------------- the committed list
def test_committed_list_parses_and_holds_no_met_row() -> None:
    doc = unmet.load()
    assert doc.rows, "the list is empty: then it should say so by having no rows and " \
                     "this test should be changed with it"
    met = unmet.met(doc.rows)
    assert not met, "rows whose committed measurement meets the target (remove them): " + \
        "; ".join(f"{r.figure}: {r.measured} {r.target}" for r in met)


def test_committed_rows_name_command_and_source() -> None:
    for r in unmet.load().rows:
        assert re.search(r"`[^`]+`", r.command), (r.figure, "command in backquotes")
        assert re.search(r"\bissue \d+\b", r.source), (r.figure, r.source)


def test_committed_rows_agree_with_their_reports() -> None:
    """Each row's measured value is the one the committed report of its command states
    (umpassadder.unmet_reports: density.md, bench/sim_speed.md, docs/ci.md, compare32.md)."""
    assert unmet_reports.stale(unmet.load()) == []


def test_planted_stale_row_is_caught(tmp_path: Path) -> None:
    """A row whose measured value the report does not bear out, and a row no report
    states, are both named."""
    doc = unmet.load()
    inv = next(r for r in doc.rows if r.figure == "umpa_inv_x1 area")
    rows = [replace(r, measured=unmet.Quantity(r.measured.value + 0.01, r.measured.unit),
                    measured_text="") if r is inv else r for r in doc.rows]
    rows.append(unmet.Row("a figure nobody measures", unmet.parse_target("<= 1 s"),
                          unmet.parse_quantity("2 s"), "`x`", "issue 12"))
    found = unmet_reports.stale(replace(doc, rows=tuple(rows)))
    assert len(found) == 2, found
    assert found[0].startswith("umpa_inv_x1 area: the list says 7.63 um^2, density.md says")
    assert found[1] == "a figure nobody measures: density.md states no such figure"


def _with_every_report(doc: unmet.UnmetList) -> unmet.UnmetList:
    """The committed list, plus a row for each report-read figure it no longer holds
    (a met target leaves the list), measured as its committed report states, so that
    every report reader keeps a row to check."""
    rows = list(doc.rows)
    for figure, unit in ((unmet_reports.SIM_FIGURE, "s"), (unmet_reports.CI_FIGURE, "min"),
                         (unmet_reports.RANDOM32_FIGURE, "vectors")):
        if any(r.figure == figure for r in rows):
            continue
        _, got = unmet_reports.reported(figure)
        assert got is not None, figure
        rows.append(unmet.Row(figure, unmet.parse_target(f"<= {got.value / 2:g} {unit}"),
                              unmet.parse_quantity(f"{got.value:g} {unit}"), "`x`", "issue 12"))
    return replace(doc, rows=tuple(rows))


@pytest.mark.parametrize("report,old,new,figure", [
    ("density", "| umpa_n2 area | 39.57 um^2 | <= 23 um^2 | 30.47 um^2 | no |",
     "| umpa_n2 area | 39.57 um^2 | <= 23 um^2 | 30.50 um^2 | no |", "umpa_n2 area"),
    ("density", "| umpa_mux2_x1 | 30.47 | 12 | 0.451 | 0.499 | mux2_1 | 21.49 | 1.42 |",
     "| umpa_mux2_x1 | 30.47 | 12 | 0.451 | 0.499 | mux2_1 | 21.49 | 1.41 |",
     "umpa_mux2_x1 area / hvl mux2_1"),
    ("sim_speed", "**The command: ", "**The command: 1", unmet_reports.SIM_FIGURE),
    ("ci_doc", f"{unmet_reports.CI_FIGURE}: **", f"{unmet_reports.CI_FIGURE}: **1",
     unmet_reports.CI_FIGURE),
    ("compare32", "Random vectors per design and corner: **",
     "Random vectors per design and corner: **1", unmet_reports.RANDOM32_FIGURE),
])
def test_planted_changed_report_is_caught(tmp_path: Path, report: str, old: str, new: str,
                                          figure: str) -> None:
    """A copy of a report whose figure moved: the row no longer agrees."""
    src = {"density": unmet_reports.DENSITY, "sim_speed": unmet_reports.SIM_SPEED,
           "ci_doc": unmet_reports.CI_DOC, "compare32": unmet_reports.COMPARE32}[report]
    text = src.read_text()
    assert old in text, (src, old)
    copy = tmp_path / src.name
    copy.write_text(text.replace(old, new, 1))
    doc = _with_every_report(unmet.load())
    assert unmet_reports.stale(doc) == []
    found = unmet_reports.stale(doc, **{report: copy})
    assert [f.split(":")[0] for f in found] == [figure], found


def test_missing_report_is_caught(tmp_path: Path) -> None:
    found = unmet_reports.stale(_with_every_report(unmet.load()), sim_speed=tmp_path / "nosuch.md")
    assert found == [f"{unmet_reports.SIM_FIGURE}: {tmp_path / 'nosuch.md'}: cannot read "
                     "(FileNotFoundError)"]


def test_render_round_trip() -> None:
    text = unmet.UNMET.read_text()
    assert unmet.render(unmet.parse(text)) == text


# ---------------------------------------------------------------- parsing
@pytest.mark.parametrize("text,op,value,unit", [
    ("<= 60 s", "<=", 60.0, "s"),
    ("<= 6.5 um^2", "<=", 6.5, "um^2"),
    ("<=4.14 um", "<=", 4.14, "um"),
    ("< 1e3 ps", "<", 1000.0, "ps"),
    (">= 0.35 V", ">=", 0.35, "V"),
])
def test_parse_target(text: str, op: str, value: float, unit: str) -> None:
    t = unmet.parse_target(text)
    assert (t.op, t.limit.value, t.limit.unit) == (op, value, unit)


@pytest.mark.parametrize("text", ["about 60 s", "<= s", "60 s", "<= 60", "=< 60 s", ""])
def test_parse_target_rejects(text: str) -> None:
    with pytest.raises(UserError):
        unmet.parse_target(text)


@pytest.mark.parametrize("target,measured,met", [
    ("<= 60 s", "191.8 s", False),
    ("<= 60 s", "60 s", True),
    ("< 60 s", "60 s", False),
    ("<= 6.5 um^2", "6.4 um^2", True),
    (">= 2 x", "1.5 x", False),
    (">= 2 x", "2.5 x", True),
])
def test_met(target: str, measured: str, met: bool) -> None:
    assert unmet.parse_target(target).met_by(unmet.parse_quantity(measured)) is met


# ---------------------------------------------------------------- planted faults
def test_planted_met_row_is_caught(tmp_path: Path) -> None:
    """A row whose measured value meets its target: met() finds it, and the CLI (what
    .ci/run prints with) exits 1 naming it."""
    p = write(tmp_path, row("slow thing", "<= 60 s", "191.8 s"),
              row("small thing", "<= 6.5 um^2", "6.2 um^2"))
    doc = unmet.load(p)
    assert [r.figure for r in unmet.met(doc.rows)] == ["small thing"]
    res = subprocess.run([str(EXE), "unmet", "--file", str(p)], capture_output=True, text=True)
    assert res.returncode == 1 and "small thing" in res.stderr
    assert len(res.stderr.splitlines()) == 1 and "Traceback" not in res.stderr


def test_planted_unit_mismatch_is_caught(tmp_path: Path) -> None:
    p = write(tmp_path, row("ci", "<= 15 min", "900 s"))
    with pytest.raises(UserError, match="unit"):
        unmet.load(p)


@pytest.mark.parametrize("bad", [
    "| only | three | cells |",
    row("x", "<= 1 s", "fast"),
    row("x", "", "2 s"),
    "no pipe at the start |",
])
def test_planted_malformed_rows_are_caught(tmp_path: Path, bad: str) -> None:
    p = write(tmp_path, row("ok", "<= 1 s", "2 s"), bad)
    with pytest.raises(UserError):
        unmet.load(p)


def test_planted_duplicate_figure_is_caught(tmp_path: Path) -> None:
    p = write(tmp_path, row("x", "<= 1 s", "2 s"), row("x", "<= 1 s", "3 s"))
    with pytest.raises(UserError, match="twice"):
        unmet.load(p)


# ---------------------------------------------------------------- update_row
def test_update_row_rewrites_and_drops(tmp_path: Path) -> None:
    p = write(tmp_path, row("speed", "<= 60 s", "191.8 s"), row("area", "<= 900 um^2", "1350 um^2"))
    new = unmet.update_row("speed", "120 s", p)
    assert new is not None and new.measured == unmet.Quantity(120.0, "s")
    doc = unmet.load(p)
    assert [(r.figure, str(r.measured)) for r in doc.rows] == [("speed", "120 s"),
                                                               ("area", "1350 um^2")]
    assert doc.head.startswith("# Figures not yet met")
    assert unmet.update_row("speed", 59.5, p) is None           # met: dropped
    assert [r.figure for r in unmet.load(p).rows] == ["area"]
    assert unmet.update_row("area", 900, p) is None
    assert unmet.load(p).rows == ()
    with pytest.raises(UserError, match="no row"):
        unmet.update_row("speed", "10 s", p)


def test_update_row_refuses_another_unit(tmp_path: Path) -> None:
    p = write(tmp_path, row("ci", "<= 15 min", "20.5 min"))
    before = p.read_text()
    with pytest.raises(UserError, match="unit"):
        unmet.update_row("ci", "900 s", p)
    assert p.read_text() == before


# ---------------------------------------------------------------- CLI and release gate
def test_cli_prints_the_list() -> None:
    res = subprocess.run([str(EXE), "unmet"], capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    n = len(unmet.load().rows)
    assert res.stdout.count("\n| ") == n + 1          # header + one line per row
    assert f"{n} figure(s) not yet met" in res.stdout


def _make_release(unmet_file: Path | None) -> subprocess.CompletedProcess[str]:
    # -n: make expands the recipe (the gate is evaluated then) but runs nothing, so the
    # test never creates a tag
    extra = [f"UNMET_FILE={unmet_file}"] if unmet_file else []
    return subprocess.run(["make", "-n", "--no-print-directory", "release", *extra], cwd=REPO,
                          capture_output=True, text=True)


def test_release_refused_while_rows_remain() -> None:
    assert shutil.which("make"), "make is not on PATH"
    tags = subprocess.run(["git", "tag"], cwd=REPO, capture_output=True, text=True).stdout
    res = _make_release(None)
    assert res.returncode != 0
    assert len(res.stderr.strip().splitlines()) == 1 and "release refused" in res.stderr
    assert "git tag" not in res.stdout
    assert subprocess.run(["git", "tag"], cwd=REPO, capture_output=True,
                          text=True).stdout == tags


def test_release_would_tag_when_the_list_is_empty(tmp_path: Path) -> None:
    """The gate is not a constant refusal: with no rows, make would run `git tag v...`."""
    p = write(tmp_path)
    res = _make_release(p)
    assert res.returncode == 0, res.stderr
    assert re.search(r"^git tag v", res.stdout, re.M), res.stdout


def test_release_refused_on_a_malformed_list(tmp_path: Path) -> None:
    p = tmp_path / "unmet.md"
    p.write_text("no table here\n")
    res = _make_release(p)
    assert res.returncode != 0 and "release refused" in res.stderr


# ----------------------------------------------------------------- not built yet (counted)
def test_built_counts_agree_with_the_list() -> None:
    from umpassadder import unmet_built
    doc = unmet.load()
    listed = {r.figure for r in doc.rows}
    assert set(unmet_built.COUNTS) <= listed, set(unmet_built.COUNTS) - listed
    for figure in unmet_built.COUNTS:
        row = next(r for r in doc.rows if r.figure == figure)
        assert unmet_built.counted(figure) == row.measured, figure


def test_planted_built_part_makes_its_row_stale(monkeypatch) -> None:
    """Once csa32_tg2 builds (the double rail), its row (0 designs) is stale."""
    from umpassadder.macros import macro
    real = macro.parse_name
    monkeypatch.setattr(macro, "parse_name",
                        lambda name: (32, "tg2") if name == "csa32_tg2" else real(name))
    found = unmet_reports.stale(unmet.load())
    assert any(f.startswith("double-rail TG designs built (csa4_tg2, csa32_tg2): the list says "
                            "0 designs") and "1 designs" in f for f in found), found


def test_built_count_without_its_file_fails(monkeypatch, tmp_path: Path) -> None:
    """A count that cannot be made is an error, not a zero."""
    from umpassadder import unmet_built
    monkeypatch.setattr(unmet_built, "LIB", tmp_path)
    with pytest.raises(UserError):
        unmet_built.counted("umpa_dfxtp_x1 min_pulse_width tables in the tt Liberty")
    found = unmet_reports.stale(unmet.load())
    assert any(f.startswith("views of csa8_hybrid") and "cannot read" in f for f in found), found
