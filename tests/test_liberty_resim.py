"""Liberty re-simulation: every arc of every cell, at the two table corners and the
middle of each table, simulated again (ngspice on the extracted cell) and compared with
the committed library within 10 % (delays and transitions); the planted faults (a halved
delay table, a damaged transition table) are caught.  And the benches' time-step control
against a 2 ps fixed-step run, with the old control (tests/patches/liberty_old_step.patch,
applied to a copy of src/ and run from it) caught.
Apart from test_liberty.py so that xdist runs it beside the regeneration."""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

import numpy as np
import pytest

from umpassadder.cells import library
from umpassadder.cells.arcs import arcs
from faults.patching import patched_tree, run_python
from umpassadder.views import libbench
from umpassadder.views import liberty as lib
from umpassadder.views import resim

LIBS = {c: lib.lib_path(c) for c in lib.CORNERS}


@pytest.mark.slow
@pytest.mark.parametrize("corner", lib.CORNERS)
def test_resimulation_matches_tables(corner: str, tmp_path: Path, record_property) -> None:  # type: ignore[no-untyped-def]
    """Every arc of every cell at the two table corners and the middle, delays and
    transitions within 10 %."""
    res = resim.check(LIBS[corner], corner, tmp_path)
    want = sorted(f"{n} {a.pin}->{a.out} {s:g}ns/{l * 1e3:g}fF"
                  for n in library.CELL_NAMES for a in arcs(library.spec(n))
                  for s, l in ((lib.SLEWS_NS[i], lib.LOADS_PF[j]) for i, j in resim.POINTS))
    assert sorted(r.item for r in res) == want and len(want) > 3 * 30
    assert all(f"{k}_err_pct" in r.figures for r in res for k in resim.KINDS)
    worst = max(res, key=lambda r: max(r.figures[f"{k}_err_pct"] for k in resim.KINDS))
    record_property(f"resim_{corner}", f"{len(res)} arc-points, worst {worst.item}: {worst.detail}")
    bad = [r.line() for r in res if not r.ok]
    assert not bad, "\n".join(bad)


def _scaled_tables(text: str, cell: str, group: str, factor: float) -> str:
    """The Liberty text with every value of every ``group`` table of ``cell`` scaled."""
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end

    def scale(m: re.Match[str]) -> str:
        head, values = m.group(0).split("values", 1)
        return head + "values" + re.sub(r"-?\d+\.?\d*(?:e-?\d+)?",
                                        lambda v: repr(float(v.group(0)) * factor), values)
    block, n = re.subn(rf'{group} \("delay_5x5"\) {{[^}}]*}}', scale, text[start:end])
    assert n, f"no {group} table in {cell}"
    return text[:start] + block + text[end:]


def _planted_table(tmp_path: Path, cell: str, group: str, factor: float, arc_points: int
                   ) -> list:  # type: ignore[type-arg]
    """Re-simulate ``cell`` against the tt library with its ``group`` tables scaled: every
    arc-point must fail on that table alone."""
    bad = tmp_path / f"{group}_x{factor:g}.lib"
    bad.write_text(_scaled_tables(LIBS["tt"].read_text(), cell, group, factor))
    res = resim.check(bad, "tt", tmp_path / "w", names=[cell])
    assert len(res) == arc_points and all(not r.ok for r in res), [r.line() for r in res]
    assert all(r.figures[f"{group}_err_pct"] > 10 for r in res)
    for k in set(resim.KINDS) - {group}:                               # only the planted table
        assert all(r.figures[f"{k}_err_pct"] <= 10 for r in res), k
    return res


@pytest.mark.slow
def test_resimulation_catches_a_halved_delay_table(tmp_path: Path, record_property) -> None:  # type: ignore[no-untyped-def]
    res = _planted_table(tmp_path, "umpa_rinv_x1", "cell_rise", 0.5, 3)
    record_property("caught", f"Liberty umpa_rinv_x1 cell_rise halved: re-simulation at 3 "
                              f"points: {res[0].detail[:140]}")


@pytest.mark.slow
def test_resimulation_catches_a_damaged_transition_table(tmp_path: Path, record_property) -> None:  # type: ignore[no-untyped-def]
    """Planted: umpa_nand2_x1's fall_transition tables (both arcs) 1.5 times the real ones."""
    res = _planted_table(tmp_path, "umpa_nand2_x1", "fall_transition", 1.5, 6)
    record_property("caught", f"Liberty umpa_nand2_x1 fall_transition x1.5: re-simulation "
                              f"at 3 points: {res[0].detail[:160]}")


STEP_CELL, STEP_CORNER = "umpa_inv_x1", "ss_4v50"
STEP_SLEWS, STEP_LOADS = lib.SLEWS_NS, lib.LOADS_PF[:2]
TABLES = ("cell_rise", "cell_fall", "rise_tr", "fall_tr")
OLD_STEP = "liberty_old_step.patch"      # the step control the library had before
# run from the patched copy: the same characterisation, its tables as JSON on the last line
_STEP_RUN = """
import json, sys
from pathlib import Path
from umpassadder.views import liberty as lib
cc = lib.characterise(sys.argv[1], sys.argv[2], Path(sys.argv[3]), slews=tuple(json.loads(
    sys.argv[4])), loads=tuple(json.loads(sys.argv[5])), caps=False, leakage=False)
print(json.dumps({"module": lib.__file__,
                  "arcs": [{k: getattr(a, k).tolist() for k in sys.argv[6:]} for a in cc.arcs]}))
"""

Tables = list[dict[str, np.ndarray]]


def _tables(cc: lib.CellChar) -> Tables:
    return [{k: np.asarray(getattr(a, k)) for k in TABLES} for a in cc.arcs]


def _step_errors(got: Tables, ref: Tables) -> list[tuple[float, str]]:
    """(excess over the allowance in ns, where) per table point: |got - ref| against
    3 % of |ref| or 2 ps, whichever is larger."""
    out = []
    for a, r in zip(got, ref, strict=True):
        for k in TABLES:
            x, y = a[k], r[k]
            for (i, j), v in np.ndenumerate(y):
                d = abs(x[i, j] - v) - max(0.03 * abs(v), 0.002)
                out.append((d, f"{k} slew {STEP_SLEWS[i]} ns load {STEP_LOADS[j] * 1e3:g} fF: "
                               f"{x[i, j] * 1e3:.1f} ps vs {v * 1e3:.1f} ps"))
    return out


def _deck_control(work: Path) -> tuple[str, str]:
    """The ``.option`` line and the first ``tran`` line of the timing deck in ``work``."""
    deck = (work / f"{STEP_CELL}_{STEP_CORNER}.sp").read_text().splitlines()
    return (next(ln for ln in deck if ln.startswith(".option")),
            next(ln for ln in deck if ln.startswith("tran ")))


@pytest.mark.slow
def test_step_control_matches_a_fine_fixed_step_run(tmp_path: Path, monkeypatch,
                                                    record_property) -> None:  # type: ignore[no-untyped-def]
    """umpa_inv_x1 at ss 4.5 V (edges of 25-50 ps at the smallest loads), every slew at the
    two smallest loads: the characteriser's step control gives every delay and transition
    within 3 % (or 2 ps) of a 2 ps fixed-step run.  The old control (tests/patches/
    liberty_old_step.patch: 50 ps maximum step, ngspice's default tolerances), run from a
    patched copy of the source, is caught.

    The reference is this test's own run: the benches' step constants set in-process for
    it (monkeypatch restores them), the product's code path otherwise unchanged."""
    kw = dict(slews=STEP_SLEWS, loads=STEP_LOADS, caps=False, leakage=False)
    got = _tables(lib.characterise(STEP_CELL, STEP_CORNER, tmp_path / "lib", **kw))
    with monkeypatch.context() as mp:
        mp.setattr(libbench, "STEP_OPTIONS", "")       # ngspice's default tolerances
        mp.setattr(libbench, "TMAX_PS", 2)             # 2 ps maximum (and first) step
        ref = _tables(lib.characterise(STEP_CELL, STEP_CORNER, tmp_path / "fine", **kw))
    opt, tran = _deck_control(tmp_path / "fine")
    assert "chgtol" not in opt and tran.startswith("tran 2p ") and tran.endswith(" 0 2p"), tran
    opt, tran = _deck_control(tmp_path / "lib")
    assert lib.STEP_OPTIONS in opt and tran.endswith(f" 0 {lib.TMAX_PS}p"), (opt, tran)
    errs = _step_errors(got, ref)
    assert len(errs) == 4 * len(STEP_SLEWS) * len(STEP_LOADS)
    assert max(errs)[0] <= 0, [w for d, w in errs if d > 0]

    tree = patched_tree(OLD_STEP, tmp_path / "copy")
    t0 = time.monotonic()
    proc = run_python(tree, "-c", _STEP_RUN, STEP_CELL, STEP_CORNER, str(tmp_path / "old"),
                      json.dumps(STEP_SLEWS), json.dumps(STEP_LOADS), *TABLES, timeout=1800)
    secs = time.monotonic() - t0
    assert proc.returncode == 0, proc.stderr[-2000:]
    out = json.loads(proc.stdout.splitlines()[-1])
    assert Path(out["module"]).is_relative_to(tree / "src"), out["module"]
    opt, tran = _deck_control(tmp_path / "old")
    assert "chgtol" not in opt and tran.endswith(" 0 50p"), (opt, tran)
    old = [{k: np.asarray(a[k]) for k in TABLES} for a in out["arcs"]]
    caught = [w for d, w in sorted(_step_errors(old, ref), reverse=True) if d > 0]
    assert caught, "the old step control was not caught"
    record_property("caught", f"{OLD_STEP} (50 ps / default tolerances), from a patched copy "
                              f"({secs:.0f} s): step-control check, umpa_inv_x1 ss 4.5 V, "
                              f"{len(caught)} table points off, worst {caught[0]}")
