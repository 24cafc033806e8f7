"""Transistor-level simulation of the leaf cells on their Magic-extracted netlists.

Every cell at tt and ss comes from the session's ``check cells`` run (conftest
``cells_run``: one ngspice process per cell and corner, all in parallel); this module
adds its planted faults.  The bounds below come
from device physics, not from the measured numbers; each says why.
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from umpassadder import cores
from umpassadder.cells import library
from umpassadder.sim import cellconfig, cellsim
from faults import magedit

from tool_required import require_tools

pytestmark = pytest.mark.slow

VDD = cellconfig.VDD
VTH0_N = 0.84          # thick-oxide nfet threshold at tt (shared notes, measured)
LOGIC = [n for n in library.CELL_NAMES if library.spec(n).inputs]
CORNERS = cellconfig.CORNERS

# ---------------------------------------------------------------- planted faults
# Each edits a copy of a committed .mag under the test's temp folder.

def _copy(cell: str, root: Path, tag: str) -> tuple[Path, str]:
    folder = root / tag
    folder.mkdir(parents=True)
    text = library.spec(cell).mag.read_text()
    return folder, text


def _contact_in(text: str, layer: str, xlo: int, xhi: int) -> tuple[int, int, int, int]:
    rs = [r for r in magedit.rects(text, layer) if r[0] >= xlo and r[2] <= xhi]
    assert len(rs) == 1, f"expected one {layer} rect in x {xlo}..{xhi}, got {rs}"
    return rs[0]


def fault_d1_contact_removed(root: Path) -> Path:
    """umpa_n1: the only diffusion contact of D1 removed (diffusion left in its place)."""
    folder, text = _copy("umpa_n1", root, "d1_contact")
    _, (x0, _, x1, _) = magedit.labels(text)["D1"]
    r = _contact_in(text, "mvndiffc", x0, x1)
    text = magedit.remove_rect(text, "mvndiffc", r)
    text = magedit.add_rect(text, "mvndiff", r)
    (folder / "umpa_n1.mag").write_text(text)
    return folder


def fault_s_d0_swapped(root: Path) -> Path:
    """umpa_n1: the port labels S and D0 exchanged (the S pin now drives the D0 wire)."""
    folder, text = _copy("umpa_n1", root, "s_d0_swap")
    text = magedit.swap_labels(text, "S", "D0")
    assert magedit.labels(text)["S"] != magedit.labels(library.spec("umpa_n1").mag.read_text())["S"]
    (folder / "umpa_n1.mag").write_text(text)
    return folder


def fault_x_cut(root: Path) -> Path:
    """umpa_n1b: the met1 stitch from the pass node X to the restoring inverter cut."""
    folder, text = _copy("umpa_n1b", root, "x_cut")
    stitch = [r for r in magedit.rects(text, "metal1") if r[1] > 48 and r[3] < 872]
    assert stitch, "umpa_n1b has no met1 stitch between the rails"
    x0 = min(r[0] for r in stitch)
    x1 = max(r[2] for r in stitch)
    mid = (x0 + x1) // 2
    y0 = min(r[1] for r in stitch)
    y1 = max(r[3] for r in stitch)
    # the gap must not fall on a via: move it off any viali under the stitch
    vias = [v for v in magedit.rects(text, "viali") if y0 <= v[1] and v[3] <= y1]
    while any(v[0] - 20 < mid < v[2] + 20 for v in vias):
        mid += 20
    text = magedit.cut(text, "metal1", (mid - 20, y0, mid + 20, y1))
    (folder / "umpa_n1b.mag").write_text(text)
    return folder


CUT, CUT_SP = 34, 34   # 0.17 um licon and its spacing, internal units (5 nm)


def fault_one_of_two_cuts(root: Path) -> Path:
    """umpa_n1: a 2-cut diffusion contact shrunk to one cut (diffusion fills the rest)."""
    folder, text = _copy("umpa_n1", root, "one_cut")
    two = [r for r in magedit.rects(text, "mvndiffc")
           if r[2] - r[0] == CUT and r[3] - r[1] == 2 * CUT + CUT_SP]
    assert two, "umpa_n1 has no 2-cut mvndiffc"
    x0, y0, x1, y1 = two[0]
    text = magedit.remove_rect(text, "mvndiffc", two[0])
    text = magedit.add_rect(text, "mvndiffc", (x0, y0, x1, y0 + CUT))
    text = magedit.add_rect(text, "mvndiff", (x0, y0 + CUT, x1, y1))
    (folder / "umpa_n1.mag").write_text(text)
    return folder


FAULTS = {
    "d1_contact": ("umpa_n1", fault_d1_contact_removed, False),
    "s_d0_swap": ("umpa_n1", fault_s_d0_swapped, False),
    "x_cut": ("umpa_n1b", fault_x_cut, False),
    "one_cut": ("umpa_n1", fault_one_of_two_cuts, True),
}


# ---------------------------------------------------------------- one parallel run

@pytest.fixture(scope="module")
def runs(tmp_path_factory, cells_run):  # type: ignore[no-untyped-def]
    """Every cell at tt and ss from the session's ``check cells`` run (conftest
    ``cells_run``: one cellsim.simulate_cell per cell and corner, which ``check cells``
    runs as its sim-<corner> checks), and this module's planted faults, in parallel."""
    require_tools("magic", "ngspice")
    root = tmp_path_factory.mktemp("cellsim")
    copies = {tag: make(root / "copies") for tag, (_, make, _) in FAULTS.items()}
    results = {}
    with ProcessPoolExecutor(max_workers=cores.jobs(tasks=len(FAULTS))) as pool:
        futs = {("fault", tag): pool.submit(cellsim.simulate_cell, cell, "tt",
                                            root / "fault" / tag, [copies[tag]], False)
                for tag, (cell, _, _) in FAULTS.items()}
        for key, fut in futs.items():
            results[key] = fut.result()
    assert set(cells_run.corners) == set(CORNERS)
    results.update(cells_run.sims)
    cells = [results[(n, c)] for n in library.CELL_NAMES for c in CORNERS]
    cellsim.write_cell_report(cells, root / "reports" / "cells.md", root / "reports" / "cells.csv")
    results["_root"] = root
    return results


def fig(r, key):
    assert key in r.figures, f"{r.item} {r.check}: no figure {key} ({r.detail})"
    return float(r.figures[key])


# ---------------------------------------------------------------- logic

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_logic_cell_passes(runs, name, corner):
    r = runs[(name, corner)]
    assert r.ok, r.detail
    assert r.figures["vectors"] == len(library.spec(name).truth_table())


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_delay_and_slew_sensible(runs, name, corner):
    r = runs[(name, corner)]
    d, s = fig(r, "delay_ps"), fig(r, "slew_ps")
    # Lower bound: the output load is 20 fF and the strongest device here is a few kohm
    # (thick oxide, L 0.5): R*C is already > 20 ps, and the 50 % point of the 100 ps input
    # edge is the reference, so a delay below 10 ps means the output is not driven by it.
    assert 10 < d, d
    # Upper bound: 2 ns to move 20 fF by VDD/2 is an average drive of 16 uA; every on-path
    # here (even three series devices of W 1.1) carries tens of uA or more at VDD 3.3 V.
    assert d < 2000, d
    assert 10 < s < 4000, s
    # both C and RC netlists were simulated; RC is used when it moves the delay > 2 %
    dc, drc = fig(r, "delay_c_ps"), fig(r, "delay_rc_ps")
    assert (r.figures["figures_from"] == "rc") == (abs(drc - dc) / dc * 100 > 2.0)


@pytest.mark.parametrize("name", LOGIC)
def test_ss_slower_than_tt(runs, name):
    # slow-slow models have lower mobility and higher |Vth| at the same VDD and temperature
    assert fig(runs[(name, "ss")], "delay_ps") > fig(runs[(name, "tt")], "delay_ps")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_leakage_small(runs, name, corner):
    # With full-swing inputs every pull-up/pull-down path has an OFF device (Vgs = 0,
    # Vth ~0.84 V, ~90 mV/decade subthreshold slope: I_off << 1 nA/um), and the cells have
    # at most ~50 um of device width: 10 nA is a generous ceiling for static I(VPWR).
    assert 0 <= fig(runs[(name, corner)], "leak_nA") < 10


# ---------------------------------------------------------------- reduced swing, keepers

REDUCED = [(n, o) for n in LOGIC for o in library.spec(n).reduced_swing] + \
    [("umpa_n1b", "X")] + [(n, "A") for n in LOGIC if library.spec(n).kind == "restoring"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name,node", REDUCED)
def test_reduced_swing_levels(runs, name, node, corner):
    r = runs[(name, corner)]
    hi = fig(r, f"swing_high_V:{node}")
    # An NMOS pass device stops conducting (strongly) when its source is a threshold below
    # its gate (VDD); the body effect raises that threshold further.  A level within 0.5 V
    # of VDD (well under Vth0 = 0.84 V) would mean something other than the pass device
    # pulls the node up.  Above 1.8 V: the restoring inverter (switching near VDD/2)
    # needs the high level clearly above its threshold.
    assert 1.8 < hi < VDD - 0.5, hi
    # The keeper is a pfet from VPWR with no threshold loss: it restores the node to VDD
    # up to leakage times its on-resistance (nA * 100 kohm ~ 0.1 mV); 10 mV is generous.
    assert fig(r, f"swing_high_restored_V:{node}") > VDD - 0.01


KEEPERS = [n for n in LOGIC if library.spec(n).kind == "restoring"] + ["umpa_n1b"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", KEEPERS)
def test_keeper_currents(runs, name, corner):
    r = runs[(name, corner)]
    kept, crowbar = fig(r, "keeper_static_uA"), fig(r, "nokeeper_static_uA")
    # Restored to VDD, the inverter's pfet is fully off (Vgs = 0): only leakage remains
    # (see test_leakage_small): below 10 nA.
    assert kept < 0.01, kept
    # Without the keeper the inverter input sits at VDD - Vth_n(body) ~ VDD - 1 V, so the
    # pfet sees |Vgs| ~ Vth: near-threshold conduction of at least ~0.1 uA for W >= 1.4 um,
    # orders of magnitude above leakage.  This is what the keeper is for.
    assert crowbar > 0.1 and crowbar > 100 * kept, (crowbar, kept)
    # Once the node is low, the inverter output is high and the keeper's gate is at VDD:
    # the pass network only carries leakage.
    assert fig(r, "keeper_fight_static_uA") < 0.01


@pytest.mark.parametrize("corner", CORNERS)
def test_crowbar_scales_with_drive(runs, corner):
    # the crowbar current flows through the inverter's pfet fingers: x2 and x4 have 2 and
    # 4 fingers of the x1 device, so the current must grow with the drive strength
    c = [fig(runs[(f"umpa_rinv_x{k}", corner)], "nokeeper_static_uA") for k in (1, 2, 4)]
    assert c[0] < c[1] < c[2], c


# ---------------------------------------------------------------- tie, tap, end

@pytest.mark.parametrize("corner", CORNERS)
def test_tie_levels(runs, corner):
    r = runs[("umpa_tie", corner)]
    # unloaded: no path for DC current, so the ties sit at the rails
    assert abs(fig(r, "tie_hi_V") - VDD) < 1e-3 and abs(fig(r, "tie_lo_V")) < 1e-3
    # the cell's spec: within 1 mV of the rail under its real load (gates and OFF pass
    # data terminals: leakage only)
    assert r.ok, r.detail
    assert abs(fig(r, "tie_hi_load_V") - VDD) < 1e-3 and abs(fig(r, "tie_lo_load_V")) < 1e-3
    # the load is really there and is leakage: positive, and below 10 nA (a few OFF
    # devices of ~1 um at Vgs = 0, I_off << 1 nA/um; the same ceiling as the cells' leakage)
    for k in ("tie_hi_load_nA", "tie_lo_load_nA"):
        assert 0 < fig(r, k) < 10, (k, r.figures[k])


@pytest.mark.parametrize("corner", CORNERS)
def test_tie_output_resistance(runs, corner):
    r = runs[("umpa_tie", corner)]
    r_hi, r_lo = fig(r, "tie_rout_hi_ohm"), fig(r, "tie_rout_lo_ohm")
    # HI comes from a pfet W 1.0 L 0.5 and LO from an nfet W 0.7 L 0.5, both at full gate
    # drive (|Vgs| = 3.3 V, Vth ~0.85 V) in the linear region: R = L / (W k' (Vgs - Vth))
    # with k' of tens of uA/V^2 gives kilo-ohms.  Below 500 ohm would need devices far
    # wider than drawn; above 100 kohm the output is not driven by its device (weak or
    # open).
    for v in (r_hi, r_lo):
        assert 500 < v < 1e5, (r_hi, r_lo)
    # hole mobility is 2-3x below electron mobility; the pfet's W/L (2) is only 1.4x the
    # nfet's (1.4): HI must be the weaker output
    assert r_hi > r_lo, (r_hi, r_lo)
    # the stated load limit is the 1 mV spec divided by R
    assert abs(fig(r, "tie_imax_1mV_hi_uA") - 1e-3 / r_hi * 1e6) < 0.01 * fig(r, "tie_imax_1mV_hi_uA")


@pytest.mark.parametrize("corner", CORNERS)
def test_tap_ties_wells(runs, corner):
    r = runs[("umpa_tap", corner)]
    assert r.ok, r.detail
    # VPB / VNB left to the bench's 1 Gohm pulls the wrong way must still read the rails
    assert abs(fig(r, "vpb_read_V") - VDD) < 1e-3 and abs(fig(r, "vnb_read_V")) < 1e-3
    assert r.figures["vpb_is_vpwr"] == "True" and r.figures["vnb_is_vgnd"] == "True"


@pytest.mark.parametrize("corner", CORNERS)
def test_end_has_no_current(runs, corner):
    r = runs[("umpa_end", corner)]
    assert r.ok, r.detail
    # no devices and no rail-to-rail path: I(VPWR) is zero up to the solver's precision
    assert abs(fig(r, "leak_nA")) < 1


def test_report_written(runs):
    root = runs["_root"]
    md = (root / "reports" / "cells.md").read_text()
    csv_text = (root / "reports" / "cells.csv").read_text()
    for n in library.CELL_NAMES:
        assert n in md and n in csv_text


# ---------------------------------------------------------------- planted faults

@pytest.mark.parametrize("tag", [t for t, f in FAULTS.items() if not f[2]])
def test_planted_fault_caught(runs, tag, record_property):
    r = runs[("fault", tag)]
    assert not r.ok, f"{tag}: simulation passed on a broken layout: {r.detail}"
    assert "want" in r.detail, f"{tag}: failed for another reason: {r.detail}"
    record_property("caught", f"cell sim fault {tag}: cellsim fails: {r.detail[:120]}")


def test_one_of_two_cuts_is_harmless(runs):
    r = runs[("fault", "one_cut")]
    assert r.ok, r.detail
