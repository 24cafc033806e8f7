"""The mapper's cell choice: one select inverter per variable and row across styles, the
inverter-inside cells only where narrower or faster, the SB cells (N1SB, N2SB, N1BSB,
C1SB), the hybrid rule's loads from our Liberty, and the committed choices reports."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from umpassadder.slices import cellplan, mapping
from umpassadder.slices.slice import SLICE_NAMES, Slice
from umpassadder.views import choices, libread
from umpassadder.views import liberty as lib

REPO = Path(__file__).resolve().parents[1]
WIDTHS = re.compile(r"shared select inverter (\d+) cols vs inverter inside (\d+) cols")


@pytest.fixture(scope="module")
def slices() -> dict[str, Slice]:
    return {n: Slice.from_name(n) for n in SLICE_NAMES if not n.startswith("mirror")}


def test_one_select_inverter_per_variable_and_row(slices: dict[str, Slice]) -> None:
    """Every SB node of one select variable in one mapper row takes its SB from one net,
    whatever its style (the audit: csa4_hybrid's TG node 4 beside the shared B0_b)."""
    for name, s in slices.items():
        sb: dict[tuple[str, int], set[str]] = {}
        for c in s.choices:
            m = re.search(r"; SB from (\S+)", c.cell_reason)
            if c.cell in cellplan.SB_PLANS:
                assert m, (name, c)
                sb.setdefault((c.var, c.row), set()).add(m.group(1))
        assert all(len(v) == 1 for v in sb.values()), (name, sb)
    hyb = {c.node: c for c in slices["csa4_hybrid"].choices}
    assert hyb[4].cell == "c1sb" and "SB from B0_b" in hyb[4].cell_reason
    assert hyb[19].cell == "c1sb" and "SB from B2_b" in hyb[19].cell_reason


def test_inside_only_where_narrower_or_faster(slices: dict[str, Slice]) -> None:
    for name, s in slices.items():
        for c in s.choices:
            m = WIDTHS.search(c.cell_reason)
            assert m, (name, c)
            shared, inside = int(m.group(1)), int(m.group(2))
            if c.style == "tg" and c.var in ("C0", "C2"):
                assert c.cell == "c1" and "late carry" in c.cell_reason, (name, c)
            elif c.cell in cellplan.SB_PLANS:
                assert shared <= inside, (name, c)          # a tie goes to sharing
            else:
                assert inside < shared, (name, c)


@dataclass
class _P:
    node: int
    var: str
    style: str
    out: str
    row: int


@dataclass
class _I:
    kind: str
    a: str
    y: str
    row: int
    drive: int = 1


def test_a_tie_goes_to_the_shared_inverter() -> None:
    """One NMOS node: N1 (10 columns) against an inverter and an N1SB (4 + 6)."""
    w = cellplan.width
    assert w("umpa_n1") == w("umpa_inv_x1") + w("umpa_n1sb")
    plan, why, groups = cellplan.plan_cells([_P(1, "A0", "nmos", "n1", 0)], [], {}, set(), set())
    assert plan[1] == "n1sb" and groups[0].shared, why[1]
    # with the variable's complement already in the row, sharing is narrower still
    plan, why, groups = cellplan.plan_cells([_P(1, "A0", "nmos", "n1", 0)],
                                            [_I("inv", "A0", "A0_b", 0)], {}, set(), set())
    assert plan[1] == "n1sb" and groups[0].sb_net == "A0_b", why[1]


def test_own_output_inverter_makes_n1bsb_and_late_tg_keeps_c1() -> None:
    passes = [_P(1, "B2", "nmos", "n1", 2), _P(2, "C2", "tg", "n2", 2)]
    invs = [_I("rinv", "n1", "n1_b", 2), _I("inv", "n2", "n2_b", 2)]
    loads = {"n1": ["in1_b"], "n2": ["in2_b"]}
    plan, why, _g = cellplan.plan_cells(passes, invs, loads, set(), {"C2"})
    assert plan[1] == "n1bsb", why[1]
    assert plan[2] == "c1" and "late carry" in why[2], why[2]
    w = cellplan.width
    assert w("umpa_n1bsb") < w("umpa_n1sb") + w("umpa_rinv_x1") < w("umpa_n1b")


def test_n2sb_only_where_narrower() -> None:
    """N2SB is as wide as two N1SB: the mapper keeps the singles (which may share a
    data contact) and says so."""
    w = cellplan.width
    assert w("umpa_n2sb") == 2 * w("umpa_n1sb")
    passes = [_P(1, "B0", "nmos", "n1", 0), _P(2, "B0", "nmos", "n2", 0)]
    plan, why, _g = cellplan.plan_cells(passes, [], {}, set(), set())
    assert plan == {1: "n1sb", 2: "n1sb"}, why
    assert "2 umpa_n1sb vs umpa_n2" in why[1]


def test_sb_cells_appear_in_the_slices(slices: dict[str, Slice]) -> None:
    cells = {i.cell for s in slices.values() for i in s.netlist.instances}
    assert {"umpa_n1sb", "umpa_n1bsb", "umpa_c1sb"} <= cells
    for s in slices.values():
        for i in s.netlist.instances:
            if i.cell in ("umpa_n1sb", "umpa_n1bsb", "umpa_c1sb", "umpa_n2sb"):
                drivers = [j for j in s.netlist.instances if j.conn.get("Y") == i.conn["SB"]]
                assert len(drivers) == 1 and drivers[0].conn["A"] == i.conn["S"], i


# ---------------------------------------------------------------- loads from our Liberty

def _liberty_cap_ff(cell: str, pin: str) -> float:
    g = libread.parse_liberty(lib.lib_path("tt"))
    p = g.find("cell", cell)[0].find("pin", pin)[0]
    return float(p.attrs["capacitance"]) * 1000.0


def test_pin_caps_are_the_liberty_values() -> None:
    """The hybrid rule's load model reads our characterised tt Liberty (read here with
    the Liberty reader, not the mapper's), not estimates: an estimate differs from the
    characterised value (S 3.5 fF was assumed for a select; the tt Liberty says 7.68 fF
    for umpa_n1's and 2.65 fF for umpa_n1sb's)."""
    caps = mapping.pin_cap_ff()
    want = {"S": ("umpa_n1sb", "S"), "D": ("umpa_n1sb", "D0"), "A_rinv": ("umpa_rinv_x1", "A"),
            "A_inv": ("umpa_inv_x1", "A"), "out": ("umpa_n1sb", "D0")}
    for key, (cell, pin) in want.items():
        assert caps[key] == pytest.approx(_liberty_cap_ff(cell, pin), abs=1e-6), key


def test_the_load_model_uses_the_pin_caps(monkeypatch: pytest.MonkeyPatch) -> None:
    """Double every pin capacitance: every hybrid node's load doubles (the loads are a
    sum of them), so nothing else feeds the rule."""
    base = {c.node: c.load_ff for c in Slice.from_name("csa4_hybrid").choices}
    real = mapping.pin_cap_ff()
    monkeypatch.setattr(mapping, "pin_cap_ff", lambda: {k: 2 * v for k, v in real.items()})
    from umpassadder.logic.bdd import build_adder_bdd
    from umpassadder.logic.replace import replace_isomorphic
    m = mapping.map_diagram(replace_isomorphic(build_adder_bdd(4, "msb-first")), "hybrid", "x")
    for c in m.choices:
        assert c.load_ff == pytest.approx(2 * base[c.node]), c
    assert any(v > 0 for v in base.values())


# ---------------------------------------------------------------- the choices reports

@pytest.mark.parametrize("name", SLICE_NAMES)
def test_committed_choices_report_is_fresh(name: str) -> None:
    committed = REPO / "reports" / "choices" / f"{name}.md"
    assert committed.read_text() == choices.render(Slice.from_name(name)), (
        f"{committed} is stale: `umpassadder run` (make run) rewrites it")


def test_choices_report_names_the_shared_inverter() -> None:
    text = choices.render(Slice.from_name("csa4_hybrid"))
    assert "| B0 | 0 | 5 | shared, output B0_b (5 node(s))" in text
    assert "| C0 | 0 | 3 | inside the cell (3 node(s))" in text
    assert "| n4 | B0 | 0 | tg |" in text and "umpa_c1sb |" in text
