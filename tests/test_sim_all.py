"""Every slice on all 512 vectors at tt and ss, on its extracted layout (``compare``).

One module-scoped run of ``umpassadder compare`` over the seven slices built once per
session (conftest ``slice_build``), with the RC check on and the simulations spread
over all cores.  Each slice and corner must pass every vector and reach the stated
reduced-swing level; the bounds below come from physics, each with its reason; the
comparison table must hold every slice with mirror4 as the unit.
"""
from __future__ import annotations

import csv
import json
import subprocess
import sys
from pathlib import Path

import pytest

from umpassadder import cores
from umpassadder.cells import library
from umpassadder.sim import slicesim as ss
from umpassadder.sim import sliceconfig as cfg
from umpassadder.sim import slicevectors as sv
from umpassadder.slices.slice import SLICE_NAMES, Slice

pytestmark = pytest.mark.slow

VDD = cfg.VDD_DEFAULT
CORNERS = ("tt", "ss")
CASES = [(n, c) for n in SLICE_NAMES for c in CORNERS]


@pytest.fixture(scope="module")
def compared(slice_build: tuple[Path, list], tmp_path_factory: pytest.TempPathFactory
             ) -> tuple[subprocess.CompletedProcess[str], Path, Path]:
    build, _ = slice_build
    root = tmp_path_factory.mktemp("sim_all")
    out, rep = root / "out", root / "rep"
    res = subprocess.run([sys.executable, "-m", "umpassadder.cli", "compare",
                          "--corners", ",".join(CORNERS), "--build", str(build),
                          "--out", str(out), "--reports", str(rep),
                          "--jobs", str(cores.jobs())],
                         capture_output=True, text=True, timeout=3600)
    return res, out, rep


def _result(out: Path, name: str, corner: str) -> ss.SliceSim:
    p = out / name / f"{corner}_{VDD:g}V" / "result.json"
    assert p.exists(), f"{name} {corner}: no passing result (failed results are not cached)"
    return ss.SliceSim.from_json(p.read_text())


def test_compare_passes_for_all_seven(compared, slice_build) -> None:  # type: ignore[no-untyped-def]
    res, _out, rep = compared
    assert res.returncode == 0, res.stderr[-3000:]
    table = {r["slice"]: r for r in csv.DictReader((rep / "compare.csv").open())}
    assert set(table) == set(SLICE_NAMES)
    for k in ("transistors", "area", "delay", "energy", "ed"):
        assert float(table["mirror4"][f"ratio_{k}"]) == 1.0, k
        for name in SLICE_NAMES:
            assert float(table[name][f"ratio_{k}"]) > 0, (name, k)
    # every slice has zero single cuts where two fit, so no single-cut ratio exists
    for r in table.values():
        assert float(r["single_cuts"]) == 0, r["slice"]
        assert r["ratio_single_cuts"] == ""
    # area = placement width (columns x 460 nm) x 4 rows x the bit pitch (printed to 4 digits)
    from umpassadder.tech.pitch import H
    for name, r in table.items():
        pl = json.loads((slice_build[0] / name / f"{name}.placement.json").read_text())
        want = pl["width"] * 0.46 * pl["rows"] * H / 1000
        assert pl["rows"] == 4 and abs(float(r["area_um2"]) - want) <= 5e-4 * want, (name, want)
    assert float(table["mirror4"]["transistors"]) == 4 * 28
    for name in SLICE_NAMES:
        assert (rep / "sim" / f"{name}.md").exists() and (rep / "sim" / f"{name}_delays.png").exists()


def _restored(nl, net: str) -> bool:  # type: ignore[no-untyped-def]
    """The net drives a restoring inverter (its keeper pulls the level to VDD)."""
    return any(library.spec(i.cell).kind == "restoring" and i.conn.get("A") == net
               for i in nl.instances)


def _nmos_output(nl, net: str) -> bool:  # type: ignore[no-untyped-def]
    return any(library.spec(i.cell).kind == "pass-nmos"
               and net in [i.conn[o] for o in library.spec(i.cell).outputs]
               for i in nl.instances)


@pytest.mark.parametrize("name,corner", CASES)
def test_slice_corner_all_vectors_and_physics(compared, name: str, corner: str) -> None:  # type: ignore[no-untyped-def]
    _res, out, _rep = compared
    r = _result(out, name, corner)
    assert r.ok, r.detail
    f = r.figures
    assert f["vectors"] == 512 and f["failing_vectors"] == 0
    # the sample point leaves at least the measured settling time twice over
    assert float(f["settle_ns"]) * 2 <= float(f["period_ns"])
    assert 0 < float(f["c0_c4_ps"]) <= float(f["delay_ps"]) < float(f["sample_ns"]) * 1e3
    # energy: at least the output loads' CV^2 for every output rise in the 512 vectors
    order = sv.vector_order()
    rises = sum(1 for k in range(1, len(order)) for o in sv.outputs()
                if sv.expected(order[k])[o] > sv.expected(order[k - 1])[o])
    assert float(f["energy_pJ"]) > rises * cfg.C_OUT * VDD ** 2 / 512 * 1e12
    # static: below 1 uA in every state; an unrestored reduced-swing node at an inverter
    # input draws microamperes (crowbar), the keepers must prevent that
    assert 0 < float(f["leak_max_nA"]) < 1000
    nl = Slice.from_name(name).netlist
    if name != "mirror4":
        assert 0 < float(f["keeper_static_nA"]) < 1000
    if any(library.spec(i.cell).kind == "pass-nmos" for i in nl.instances):
        assert r.levels, "no reduced-swing node was probed"
    else:   # full-swing TG and CMOS slices have no reduced-swing node to probe
        assert not r.levels, r.levels
    # reduced-swing levels: at least the stated level; an NMOS output without a keeper
    # cannot reach VDD (threshold 0.84 V at tt, body effect raises it; 0.34 V allowed for
    # subthreshold creep within a period); a restored one is within 10 % of VDD
    for node, lvl in r.levels.items():
        assert lvl >= library.SWING_MIN_V[corner], f"{node} high level {lvl} V"
        if "." in node:
            continue
        if _restored(nl, node):
            assert lvl > 0.9 * VDD, f"{node}: restored level {lvl} V"
        elif _nmos_output(nl, node):
            assert lvl < VDD - 0.5, f"{node}: an NMOS-only high level of {lvl} V"


def test_ss_slower_than_tt(compared) -> None:  # type: ignore[no-untyped-def]
    _res, out, _rep = compared
    for name in SLICE_NAMES:
        tt, slow = _result(out, name, "tt"), _result(out, name, "ss")
        assert float(slow.figures["delay_ps"]) > float(tt.figures["delay_ps"]), name


def test_second_compare_reuses_the_cached_sims(compared) -> None:  # type: ignore[no-untyped-def]
    res, out, rep = compared
    assert res.returncode == 0
    again = subprocess.run([sys.executable, "-m", "umpassadder.cli", "compare", "mirror4",
                            "csa4_nmos", "--corners", "tt", "--out", str(out),
                            "--reports", str(rep / "again")],
                           capture_output=True, text=True, timeout=900)
    assert again.returncode == 0, again.stderr[-2000:]
    assert "using the results cached" in again.stderr
