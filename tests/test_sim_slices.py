"""Slice simulation on the extracted layout (sim/slicesim.py, ``umpassadder sim``).

Fast tests: the vector order, the C0 arcs, the netlist evaluator, CLI bad input.
Slow tests (the session's csa4_hybrid build; all slices on all vectors are in
test_sim_all.py): two planted faults -- the C2 net cut in the slice layout, and a pass cell whose
select and data connections are swapped in the slice's routing -- must fail naming the
first failing vector.  Bounds come from physics, each with its reason.
"""
from __future__ import annotations

import csv
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from umpassadder.sim import slicesim as ss
from umpassadder.sim import sliceconfig as cfg
from umpassadder.sim import slicevectors as sv
from umpassadder.sim import extraction as sx
from umpassadder.sim import rcbound
from umpassadder.tech.pitch import H, col_x

VDD = cfg.VDD_DEFAULT
FAIL_LINE = re.compile(r"A=\d+ B=\d+ C0=[01] \(step \d+ of \d+\): [SC]\d expected [01] got [01]")


# ---------------------------------------------------------------- fast

def test_vector_order_covers_all_and_is_greedy_max_distance() -> None:
    order = sv.vector_order()
    assert len(order) == 512 and len(set(order)) == 512
    outs = [sv.expected(v) for v in order]
    left = set(order)
    left.discard(order[0])
    for k in range(1, len(order)):
        best = max(sv.distance(sv.expected(v), outs[k - 1]) for v in left)
        assert sv.distance(outs[k], outs[k - 1]) == best, f"step {k} is not a farthest vector"
        left.discard(order[k])
    # optimum: all 5 outputs flip only between output words s and 31 - s; the 16 such
    # pairs need at least 15 steps that leave a pair, so at most 511 - 15 steps flip all
    five = sum(1 for k in range(1, 512) if sv.distance(outs[k], outs[k - 1]) == 5)
    assert five == 511 - 15


def test_carry_arcs_toggle_c4() -> None:
    arcs = sv.carry_arcs()
    for u, v in zip(arcs, arcs[1:]):
        if u[:2] == v[:2]:
            # A xor B all ones: every bit propagates, so C4 follows C0
            assert sv.expected(u)["C4"] != sv.expected(v)["C4"]


def test_evaluate_mapped_netlist_matches_adder() -> None:
    from umpassadder.slices.slice import Slice
    nl = Slice.from_name("csa4_hybrid").netlist
    for v in sv.vector_order():
        val = sv.evaluate(nl, sv.pins(v))
        assert {o: val[o] for o in sv.outputs()} == sv.expected(v), sv.describe(v)


@pytest.mark.parametrize("argv", [["sim", "nosuchslice"],
                                  ["sim", "csa4_hybrid", "--corners", "ff9"],
                                  ["sim", "csa4_hybrid", "--vdd", "-1"],
                                  ["sim", "ripple5_nmos", "--corners", "tt"]])
def test_cli_bad_input_exits_2_with_one_line(argv: list[str], tmp_path: Path) -> None:
    res = subprocess.run([sys.executable, "-m", "umpassadder.cli", *argv, "--out",
                          str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert res.returncode == 2, res.stderr
    lines = [ln for ln in res.stderr.splitlines() if not ln.startswith("INFO")]
    assert len(lines) == 1 and lines[0].startswith("umpassadder: error:"), res.stderr
    assert "Traceback" not in res.stderr
    assert not any(tmp_path.iterdir()), "bad input left files behind"


# ---------------------------------------------------------------- slow

@pytest.fixture(scope="module")
def built(slice_build: tuple[Path, list]) -> Path:
    """csa4_hybrid as built for the session (conftest), CP-SAT."""
    return slice_build[0] / "csa4_hybrid"


def _cut_net_vertical(folder: Path, name: str, net: str, row_frac: float) -> None:
    """Cut the met2 vertical of ``net`` at ``row_frac`` rows (in the slice .mag)."""
    pl = json.loads((folder / f"{name}.placement.json").read_text())
    v = next(v for v in pl["verticals"] if v["net"] == net)
    x = col_x(v["col"]) // 5
    y = int(row_frac * H) // 5
    mag = folder / f"{name}.mag"
    lines = mag.read_text().splitlines()
    i = lines.index("<< metal2 >>") + 1
    while lines[i].startswith("rect "):
        a0, b0, a1, b1 = map(int, lines[i].split()[1:5])
        if a0 <= x <= a1 and b0 < y - 20 and b1 > y + 20:
            lines[i:i + 1] = [f"rect {a0} {b0} {a1} {y - 20}", f"rect {a0} {y + 20} {a1} {b1}"]
            mag.write_text("\n".join(lines) + "\n")
            return
        i += 1
    raise AssertionError(f"no met2 rect of {net} at x {x} y {y}")


@pytest.mark.slow
def test_fault_pass_select_data_swapped_fails(tmp_path: Path, record_property) -> None:  # type: ignore[no-untyped-def]
    """A pass cell whose select and data pins (its spec's asymmetric pair) are wired to
    each other's net in the routing."""
    from umpassadder.cells import library
    from umpassadder.slices.slice import Slice
    s = Slice.from_name("csa4_hybrid")
    inst = next(i for i in s.netlist.instances if library.spec(i.cell).kind == "pass-nmos"
                and library.spec(i.cell).asymmetric)
    a, b = library.spec(inst.cell).asymmetric
    inst.conn[a], inst.conn[b] = inst.conn[b], inst.conn[a]
    s.place(solver="cpsat")       # the greedy solver finds no routable csa4_hybrid
    s.write_mag(tmp_path / "swap")
    r = ss.simulate_slice("csa4_hybrid", "tt", tmp_path / "w", build=tmp_path / "swap",
                          rc_check=False)
    assert not r.ok
    assert r.first_fail and FAIL_LINE.search(r.first_fail), r.first_fail
    record_property("caught", f"csa4_hybrid {inst.name} ({inst.cell}) {a}/{b} swapped in the "
                              f"routing: sim fails: {r.first_fail}")


@pytest.fixture(scope="module")
def c2cut(built: Path, tmp_path_factory: pytest.TempPathFactory
          ) -> tuple[subprocess.CompletedProcess[str], Path]:
    """C2 (the intermediate carry selecting S2, S3, C4) cut between rows 1 and 3 of
    csa4_hybrid, simulated once through the command line."""
    root = tmp_path_factory.mktemp("c2cut")
    bad = root / "c2cut"
    shutil.copytree(built, bad)
    pl = json.loads((bad / "csa4_hybrid.placement.json").read_text())
    v = next(v for v in pl["verticals"] if v["net"] == "C2")
    assert v["row_lo"] <= 1 and v["row_hi"] >= 3, v
    _cut_net_vertical(bad, "csa4_hybrid", "C2", 2.5)
    # relative folders, run from ``root``, as README's `make run` passes them (ngspice
    # runs inside the work folder: every path a deck reads must still resolve)
    res = subprocess.run([sys.executable, "-m", "umpassadder.cli", "sim", "csa4_hybrid",
                          "--corners", "tt", "--build", "c2cut", "--no-rc-check",
                          "--out", "out", "--reports", "rep"],
                         capture_output=True, text=True, timeout=1800, cwd=root)
    return res, root


@pytest.mark.slow
def test_fault_c2_cut_fails_naming_first_vector(c2cut, record_property) -> None:  # type: ignore[no-untyped-def]
    res, root = c2cut
    assert res.returncode == 1, res.stderr[-2000:]
    last = res.stderr.strip().splitlines()[-1]
    assert last.startswith("umpassadder: FAILED:") and FAIL_LINE.search(last), last
    assert not list((root / "out").rglob("result.json")), "a failed run was cached"
    assert (root / "rep" / "csa4_hybrid.md").read_text().count("FAIL") >= 1
    row = next(csv.DictReader((root / "rep" / "csa4_hybrid.csv").open()))
    assert row["ok"] == "FAIL" and "C2" in row["split_nets"].split(), row["split_nets"]
    assert FAIL_LINE.search(row["first_fail"]), row["first_fail"]
    # only outputs that C2 selects can be wrong
    assert re.search(r": (S2|S3|C4) expected", row["first_fail"]), row["first_fail"]
    record_property("caught", f"csa4_hybrid C2 cut: sim exits 1: {row['first_fail']}")


def test_rc_split_nets_catches_a_missing_resistor() -> None:
    """Planted fault for the RC-netlist check: one resistor of a gate net removed."""
    body = ["X0 VPWR.t0 S.t2 SB.t1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5",
            "X1 Y.t0 SB.t3 D1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5",
            "R0 SB.t1 SB.n0 300", "R1 SB.n0 SB.t3 100", "R2 S.t2 S 50", "R3 Y.t0 Y 40",
            "R4 VPWR.t0 VPWR 10", "C0 SB.n0 VGND 0.1f"]
    assert sx.rc_split_nets({"cell": body}) == []
    assert sx.rc_split_nets({"cell": [ln for ln in body if not ln.startswith("R1 ")]}) == \
        ["cell:SB"]


def test_rc_bound_check_and_its_planted_faults() -> None:
    """The reduced-RC error bound (sim/rcbound.py) as bench/sim_study.py --rc-bound checks
    it: within the limits it passes; one transition moved past the step limit, a figure
    moved past its limit, or a transition missing each fail."""
    fig = {"delay_ps": 2600.0, "c0_c4_ps": 1860.0, "energy_pJ": 5.17}
    full = [1000.0, None, 2500.0, 1800.0]
    near = [1000.0 + rcbound.MAX_STEP_PS / 2, None, 2500.0, 1800.0]
    assert rcbound.check(fig, near, fig, full).ok
    moved = [1000.0 + 2 * rcbound.MAX_STEP_PS, None, 2500.0, 1800.0]
    r = rcbound.check(fig, moved, fig, full)
    assert not r.ok and r.worst_step_ps == pytest.approx(2 * rcbound.MAX_STEP_PS)
    energy = {**fig, "energy_pJ": 5.17 * (1 + 2 * rcbound.MAX_FIGURE_PCT / 100)}
    assert not rcbound.check(energy, full, fig, full).ok
    assert not rcbound.check(fig, [1000.0, None, None, 1800.0], fig, full).ok
    assert not rcbound.check(fig, full[:3], fig, full).ok

