"""The fixed list of LVS damages (tests/faults/lvs.py) on a copy of every cell's hand CDL
and of every slice's CDL: LVS alone (``cells_check.lvs_cell``, ``slice_checks.lvs_check``)
must fail each "past" and "swap" copy and match the undamaged copy and each "inside"
copy.

Each cell and each slice is extracted once (Magic, LVS mode) and netgen runs once per
damaged copy against that extraction; the runs of the module go through one thread
pool, each netgen or Magic process holding a tool slot (``umpassadder.cores``), so the
module on its one xdist worker (``--dist loadfile``) still uses the machine when it is
free.  A copy counts as failed by LVS only when the LVS step ran to a verdict (netgen's
final result, or the step's own check): a step that cannot run fails its case whatever
was expected.  ``test_tally`` prints what LVS said for each kind (copies failed /
matched); a case LVS gets wrong stays in as a failing test.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import pytest

from umpassadder import cores
from umpassadder.cells import library
from umpassadder.slices.cdl import slice_ports
from umpassadder.slices.slice import SLICE_NAMES, Slice
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.cells_check import lvs_cell
from umpassadder.verify.lvs import verdict
from umpassadder.verify.result import CheckResult
from umpassadder.verify.slice_checks import lvs_check, search_dirs

from faults import lvs as D
from tool_required import require_tools

# netgen's and the step's words for "did not run to a verdict" (verify.lvs.verdict)
NO_VERDICT = ("netgen exited", "netgen wrote no report", "the report has no final result",
              "unrecognised final result", "Magic wrote no netlist", "timed out")
RAISED = re.compile(r"^[A-Z]\w*(Error|Failed|Exception|Missing)\b:")


def _cell_plan() -> tuple[list[tuple[str, str]], dict[tuple[str, str], str]]:
    """(cell, kind) of every damage that applies (hand CDLs only: cheap at collection),
    and why each other one does not."""
    cases, skipped = [], {}
    for cell in library.CELL_NAMES:
        text = library.spec(cell).cdl.read_text()
        for kind, _, _ in D.KINDS:
            try:
                D.cell_damage(text, cell, kind)
            except D.NotApplicable as why:
                skipped[(cell, kind)] = str(why)
                continue
            cases.append((cell, kind))
    return cases, skipped


CELL_CASES, CELL_NOT_APPLIED = _cell_plan()
# every slice has devices in its leaf cells and more than two signal ports: every kind
# applies (a kind that turns out not to apply fails its case, with the reason)
SLICE_CASES = [(s, kind) for s in SLICE_NAMES for kind, _, _ in D.SLICE_KINDS]


@dataclass
class Run:
    item: str
    kind: str
    what: str                  # the damage, in one line
    outcome: str               # "fail" (LVS failed the copy), "match", "error" (no verdict)
    detail: str                # the LVS step's line, or why it did not run
    netgen: str                # netgen's verdict line read from its report ("" if none)
    netgen_ok: bool | None = None   # netgen's verdict alone (None: no final result)


def _outcome(res: CheckResult, report: Path) -> tuple[str, str, bool | None]:
    """(the step's outcome, netgen's verdict line, netgen's verdict alone)."""
    text = report.read_text(errors="replace") if report.exists() else None
    match, prop, line = verdict(text) if text is not None else (False, False, "")
    # netgen's own verdict; none where it gave no final result it knows (a cell without
    # devices: "... has no elements and/or nodes.  Not checked.")
    alone = (match and not prop) if line.startswith("Final result:") else None
    if res.ok:
        return "match", line, alone
    if RAISED.match(res.detail) or any(w in res.detail for w in NO_VERDICT):
        return "error", line, alone
    return "fail", line, alone


def _run(item: str, kind: str, make: Callable[[], D.Damage], work: Path,
         step: Callable[[Path, Path], CheckResult], top: str) -> Run:
    """One damaged copy through the LVS step (``step(cdl, work)``); never raises."""
    try:
        dmg = make()
    except D.NotApplicable as why:
        return Run(item, kind, "-", "error", f"the damage does not apply: {why}", "")
    except Exception as exc:  # noqa: BLE001 - a damage that cannot be made fails its case
        return Run(item, kind, "-", "error", f"{type(exc).__name__}: {exc}", "")
    work.mkdir(parents=True, exist_ok=True)
    cdl = work / f"{top}.cdl"
    cdl.write_text(dmg.text)
    try:
        res = step(cdl, work)
    except Exception as exc:  # noqa: BLE001 - a step that breaks did not run to a verdict
        return Run(item, kind, dmg.what, "error", f"{type(exc).__name__}: {exc}", "")
    outcome, line, alone = _outcome(res, work / "lvs" / f"{top}.lvs.txt")
    return Run(item, kind, dmg.what, outcome, res.detail, line, alone)


def _pool(jobs: list[Callable[[], object]]) -> list:
    with ThreadPoolExecutor(cores.jobs(tasks=len(jobs))) as ex:
        return list(ex.map(lambda f: f(), jobs))


def _extract(top: str, search: list[Path], work: Path) -> Path | str:
    try:
        return mf.extract(top, search, work, "lvs")
    except Exception as exc:  # noqa: BLE001 - reported on every case of the item
        return f"extraction failed: {type(exc).__name__}: {exc}"


@pytest.fixture(scope="module")
def cell_runs(tmp_path_factory: pytest.TempPathFactory) -> dict[tuple[str, str], Run]:
    """Every applicable (cell, kind): each cell extracted once, netgen per copy."""
    require_tools("magic", "netgen")
    root = tmp_path_factory.mktemp("lvs_damage_cells")
    cells = list(dict.fromkeys(c for c, _ in CELL_CASES))
    ext = dict(zip(cells, _pool([
        (lambda c=c: _extract(c, [library.spec(c).folder], root / c / "ext")) for c in cells])))

    def job(cell: str, kind: str) -> Run:
        sp = ext[cell]
        if isinstance(sp, str):
            return Run(cell, kind, "-", "error", sp, "")
        text = library.spec(cell).cdl.read_text()
        return _run(cell, kind, lambda: D.cell_damage(text, cell, kind), root / cell / kind,
                    lambda cdl, work: lvs_cell(cell, work, cdl=cdl, extracted=sp), cell)
    runs = _pool([(lambda c=c, k=k: job(c, k)) for c, k in CELL_CASES])
    return {(r.item, r.kind): r for r in runs}


@pytest.fixture(scope="module")
def slice_runs(slice_build: tuple[Path, list],
               tmp_path_factory: pytest.TempPathFactory) -> dict[tuple[str, str], Run]:
    """Every (slice, kind) on a copy of the CDL the session's build wrote: each slice
    extracted once here, netgen per copy.  The LVS step runs as the slice checks run it
    (``slices_check``): with the contract's port order, ``slice_ports`` of the slice's
    mapped netlist."""
    require_tools("magic", "netgen")
    built, _ = slice_build
    root = tmp_path_factory.mktemp("lvs_damage_slices")
    ext = dict(zip(SLICE_NAMES, _pool([
        (lambda s=s: _extract(s, search_dirs(built / s), root / s / "ext"))
        for s in SLICE_NAMES])))
    contract = {s: slice_ports(Slice.from_name(s).netlist) for s in SLICE_NAMES}

    def job(top: str, kind: str) -> Run:
        sp = ext[top]
        if isinstance(sp, str):
            return Run(top, kind, "-", "error", sp, "")
        src = built / top / f"{top}.cdl"
        if not src.exists():
            return Run(top, kind, "-", "error", f"the build wrote no {src}", "")
        text = src.read_text()
        return _run(top, kind, lambda: D.slice_damage(text, top, kind), root / top / kind,
                    lambda cdl, work: lvs_check(top, built / top, cdl, work, extracted=sp,
                                                ports=contract[top]), top)
    runs = _pool([(lambda s=s, k=k: job(s, k)) for s, k in SLICE_CASES])
    return {(r.item, r.kind): r for r in runs}


def _judge(run: Run, undamaged: Run) -> None:
    """A "fail" kind must fail and its item's undamaged copy match (else the failure says
    nothing of the damage); a "match" kind must match."""
    want = D.EXPECT[run.kind]
    head = f"{run.item} {D.WORDS[run.kind]} ({run.what})"
    if run.outcome == "error":
        pytest.fail(f"{head}: LVS did not run to a verdict: {run.detail}", pytrace=False)
    if want == "fail":
        assert run.outcome == "fail", (
            f"{head}: LVS matched the damaged copy: {run.detail} [netgen: {run.netgen}]")
        assert undamaged.outcome == "match", (
            f"{head}: LVS failed it, but the undamaged copy fails too, so the failure "
            f"says nothing of the damage: {undamaged.detail}")
    else:
        assert run.outcome == "match", (
            f"{head}: LVS failed a copy it must match: {run.detail} [netgen: {run.netgen}]")


@pytest.mark.parametrize("cell,kind", CELL_CASES, ids=[f"{c}-{k}" for c, k in CELL_CASES])
def test_cell_damage(cell_runs: dict, cell: str, kind: str) -> None:
    _judge(cell_runs[(cell, kind)], cell_runs[(cell, "undamaged")])


@pytest.mark.parametrize("top,kind", SLICE_CASES, ids=[f"{s}-{k}" for s, k in SLICE_CASES])
def test_slice_damage(slice_runs: dict, top: str, kind: str) -> None:
    _judge(slice_runs[(top, kind)], slice_runs[(top, "undamaged")])


def tally(cell_runs: dict[tuple[str, str], Run], slice_runs: dict[tuple[str, str], Run]) -> str:
    """Per damage kind, cells and slices: copies the LVS step failed / matched (those
    with no verdict, and those whose item's undamaged copy fails too: "blind"), netgen's
    verdict alone, the cells the kind does not apply to; then every copy LVS got wrong
    and the damages that do not apply."""
    def step(runs: dict, kind: str) -> str:
        rs = [r for (_, k), r in runs.items() if k == kind]
        if not rs:
            return "-"
        n = {o: sum(r.outcome == o for r in rs) for o in ("fail", "match", "error")}
        blind = sum(runs[(r.item, "undamaged")].outcome != "match" for r in rs)
        return (f"{n['fail']}/{n['match']}" + (f" +{n['error']}?" if n["error"] else "")
                + (f" ({blind} blind)" if blind and kind != "undamaged" else ""))

    def alone(runs: dict, kind: str) -> str:
        rs = [r for (_, k), r in runs.items() if k == kind]
        if not rs:
            return "-"
        return f"{sum(r.netgen_ok is False for r in rs)}/{sum(r.netgen_ok is True for r in rs)}"
    cell_kinds = {k for k, _, _ in D.KINDS}
    out = [f"LVS damages: copies LVS failed / matched ({len(library.CELL_NAMES)} cells, "
           f"{len(SLICE_NAMES)} slices; step: lvs_cell / lvs_check, netgen: its verdict "
           "alone; ?: no verdict)",
           f"{'damage':<51}{'must':<6}{'cells step':>20}{'netgen':>8}{'n/a':>5}"
           f"{'slices step':>18}{'netgen':>8}"]
    for kind, want, words in D.SLICE_KINDS:
        na = str(sum(k == kind for _, k in CELL_NOT_APPLIED)) if kind in cell_kinds else "-"
        out.append(f"{words:<51}{want:<6}{step(cell_runs, kind):>20}"
                   f"{alone(cell_runs, kind):>8}{na:>5}{step(slice_runs, kind):>18}"
                   f"{alone(slice_runs, kind):>8}")
    out.append("blind: the item's undamaged copy fails too, so the failure says nothing "
               "of the damage")
    wrong = [r for runs in (cell_runs, slice_runs) for r in runs.values()
             if r.outcome != D.EXPECT[r.kind]
             or (D.EXPECT[r.kind] == "fail" and runs[(r.item, "undamaged")].outcome != "match")]
    out.append(f"wrong today: {len(wrong)} copies")
    said = {"fail": "LVS failed", "match": "LVS matched", "error": "no verdict",
            "blind": "LVS failed, as it failed the undamaged copy"}
    groups: dict[tuple[str, str], list[Run]] = {}
    for r in wrong:
        groups.setdefault((r.kind, r.outcome if r.outcome != D.EXPECT[r.kind] else "blind"),
                          []).append(r)
    for (kind, outcome), rs in groups.items():
        out.append(f"  {D.WORDS[kind]}: {said[outcome]} {len(rs)}: "
                   f"{' '.join(r.item for r in rs)}")
        if outcome != "blind":
            for r in rs:
                out.append(f"    {r.item}: {r.what}: {r.detail[:160]}")
    why: dict[str, list[str]] = {}
    for (cell, kind), reason in CELL_NOT_APPLIED.items():
        why.setdefault(reason, []).append(kind)
    out.append("not applied (no such damage exists for the cell):")
    for reason, kinds in why.items():
        out.append(f"  {reason}: {' '.join(kinds)}")
    return "\n".join(out)


def test_tally(cell_runs: dict, slice_runs: dict,
               record_property: Callable[[str, object], None]) -> None:
    """Print the tally; every planned case has its run."""
    table = tally(cell_runs, slice_runs)
    print(table)
    record_property("table", table)
    for kind, want, words in D.SLICE_KINDS:
        for label, runs in (("cells", cell_runs), ("slices", slice_runs)):
            rs = [r for (_, k), r in runs.items() if k == kind]
            if rs and want == "fail":
                n = sum(r.outcome == "fail" and runs[(r.item, "undamaged")].outcome == "match"
                        for r in rs)
                record_property("caught", f"LVS damage, {words}: LVS failed {n} of "
                                          f"{len(rs)} {label}' copies")
    assert set(cell_runs) == set(CELL_CASES) and set(slice_runs) == set(SLICE_CASES)
