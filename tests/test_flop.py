"""The positive-edge D flip-flop umpa_dfxtp_x1: layout checks, the clocked bench after
extraction at tt and ss, its Liberty characterisation and Verilog model, and the two
faults of tests/faults/cells.py on copies of its layout that the checks must catch:
(f) the slave latch's clock cut off, (g) the slave clocked on the master's phase.

The bounds below come from what a flip-flop must do or from device physics, each with
why; none is a measured number copied back.
"""
from __future__ import annotations

import re

import numpy as np
import pytest

from umpassadder.cells import library
from umpassadder.cells.generate import drawing
from umpassadder.logic.cdlswitch import read_cdl
from umpassadder.tech.pitch import H

from tool_required import require_tools

NAME = "umpa_dfxtp_x1"
HVL_AREA_UM2 = 48.84          # the kit's hvl dfxtp_1 (issue 13's anchor, comparison only)
AREA_LIMIT = 1.15             # issue 13: at most 1.15 x the hvl cell
CORNERS = ("tt", "ss")


# ---------------------------------------------------------------- fast: spec, CDL, drawing

def test_spec_is_a_flop_without_truth_table():
    spec = library.spec(NAME)
    assert NAME in library.CELL_NAMES and NAME in library.STATIC_CELLS
    assert spec.kind == "flop" and spec.inputs == ("D", "CLK") and spec.outputs == ("Q",)
    # no combinational function: cellsim, cells_check and the CDL proofs read None as
    # "no truth table"; the next state is stated for the Liberty ff group
    assert spec.logic is None and spec.truth_table() == []
    assert spec.extra["next_state"] == "D" and spec.extra["clocked_on"] == "CLK"


def test_cdl_matches_drawing_and_area():
    spec = library.spec(NAME)
    text = spec.cdl.read_text()
    assert re.search(rf"^\.subckt {NAME} D CLK Q VGND VNB VPB VPWR\s*$", text, re.M)
    _d, b = drawing(NAME)
    written = sorted(
        ("n" if "nfet" in ln else "p",
         round(float(re.search(r"w=([\d.]+)", ln).group(1)) * 1000),
         round(float(re.search(r"l=([\d.]+)", ln).group(1)) * 1000))
        for ln in text.splitlines() if ln.startswith("X") and "fet_g5v0d10v5" in ln)
    assert sorted((d.side, d.w, d.l) for d in b.devices) == written
    assert len(written) == 20
    # every nfet is the full n band, no pfet is wider than the p band
    assert all(w == 1100 for s, w, _l in written if s == "n")
    assert all(w <= 1400 for s, w, _l in written if s == "p")
    area = b.width * H / 1e6
    assert area <= AREA_LIMIT * HVL_AREA_UM2, area


def test_cdl_is_a_master_slave_flop():
    # structure read back from the hand-written CDL: two clock inverters in a chain from
    # CLK, and the four pass devices of each latch gated by complementary clocks
    dev = read_cdl(library.spec(NAME).cdl)[NAME].devices
    gates = {}
    for d in dev:
        gates.setdefault(d.g, []).append(d)
    assert set(gates) >= {"CLK", "CLKB", "CLKI"}
    assert len(gates["CLK"]) == 2                       # only the first clock inverter
    # every device gated by a clock phase other than the inverter chain is a pass device
    # (neither terminal a supply), four per phase: one n and one p per latch
    for ph in ("CLKB", "CLKI"):
        pas = [d for d in gates[ph] if not {d.d, d.s} & {"VPWR", "VGND"}]
        assert len(pas) == 4, (ph, pas)


def test_cdl_proof_proves_the_two_latches():
    """Switch level: master transparent at CLK = 0, slave (Q = master) at CLK = 1, each
    latch holding either value while closed (verify.cdlproofs.prove_flop)."""
    from umpassadder.verify.cdlproofs import PROVED, prove_cell
    res = prove_cell(NAME)
    assert res.status == PROVED, res.line()
    assert "M = D while CLK = 0" in res.line()


# ---------------------------------------------------------------- slow: one parallel run

@pytest.fixture(scope="module")
def runs(cells_run, cell_faults, cell_liberty):  # type: ignore[no-untyped-def]
    """Everything here comes from the session's shared runs: the layout checks and the
    clocked benches from ``check cells`` (conftest ``cells_run``), the faults (f), (g)
    from tests/faults/cells.py (``cell_faults``), and the Liberty characterisation
    at tt and ss from ``umpassadder liberty`` (``cell_liberty``: the FlopChar the flop's
    cell group was written from)."""
    require_tools("magic", "netgen", "klayout", "ngspice", "sta", "iverilog", "vvp")
    from umpassadder.verify.cells_check import STATIC_CHECKS
    from faults.cells import FAULTS
    static = [r for r in cells_run.results if r.item == NAME and r.check in STATIC_CHECKS]
    out = {"static": (static, cells_run.infos[NAME])}
    out.update({("sim", c): cells_run.sims[(NAME, c)] for c in CORNERS})
    keys = [f.key for f in FAULTS if f.cell == NAME]
    assert keys == ["f", "g"], keys
    out.update({("fault", k): cell_faults[k] for k in keys})
    _paths, chars = cell_liberty
    for c in CORNERS:
        raw = next(x for x in chars[c] if x.name == NAME)
        assert raw.char is not None, f"{NAME} {c}: no characterisation kept"
        out[("char", c)] = raw.char
    return out


@pytest.mark.slow
def test_layout_checks_pass(runs):
    res, info = runs["static"]
    assert [r.check for r in res] == ["magic-drc", "klayout-kit", "klayout-relaxed",
                                      "single-cut", "lvs", "no-taps"]
    for r in res:
        assert r.ok, f"{r.check}: {r.detail}"
    assert info.transistors == info.cdl_transistors == 20
    assert info.contacts["regions_single"] == 0


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_sequence_passes(runs, corner):
    r = runs[("sim", corner)]
    assert r.ok, r.detail
    f = r.figures
    # the bench ran on the RC netlist too and compared it (cellsim's 2 % rule)
    assert "delay_rc_ps" in f and "clk_q_rise_rc_ps" in f
    assert (f["figures_from"] == "rc") == (abs(f["delay_rc_ps"] - f["delay_c_ps"])
                                           / f["delay_c_ps"] * 100 > 2.0)
    # clock-to-Q: the clock passes two inverters, a transmission gate and an inverter
    # before Q moves: at least a few tens of ps for these thick-oxide devices, and under
    # 2 ns into 10 fF (every stage has W >= 1.1 um at VDD 3.3 V)
    for k in ("clk_q_rise_ps", "clk_q_fall_ps"):
        assert 50 < f[k] < 2000, (k, f[k])
    # the static states draw leakage only (every path has an OFF device): < 10 nA
    assert 0 <= f["leak_nA"] < 10


@pytest.mark.slow
def test_ss_slower_than_tt(runs):
    tt, ss = runs[("sim", "tt")].figures, runs[("sim", "ss")].figures
    for k in ("clk_q_rise_ps", "clk_q_fall_ps", "delay_ps"):
        assert ss[k] > tt[k], (k, tt[k], ss[k])


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_setup_hold_aperture_positive(runs, corner):
    f = runs[("sim", corner)].figures
    # for each D edge the flop needs D stable over [edge - setup, edge + hold]: a window
    # of zero or negative width would mean it samples D at no time at all
    for d in ("rise", "fall"):
        assert f[f"setup_{d}_ps"] + f[f"hold_{d}_ps"] > 0, f
    # the D -> CLK window sits within a clock-to-Q of the edge on either side: D reaches
    # the slave through the same multiplexer and inverter stages the clock path drives
    for k in ("setup_rise_ps", "setup_fall_ps", "hold_rise_ps", "hold_fall_ps"):
        assert abs(f[k]) < f["clk_q_rise_ps"], (k, f[k])


@pytest.mark.slow
@pytest.mark.parametrize("key", ["f", "g"])
def test_planted_fault_caught(runs, key, record_property):
    r = runs[("fault", key)]
    assert r.ok, r.detail
    assert "LVS fails" in r.detail and "sim-tt fails" in r.detail, r.detail
    # caught by the function, not by a bench that broke
    assert "want" in r.detail, r.detail
    record_property("caught", f"flop fault {r.item}: {r.detail[:160]}")


def _mono(a: np.ndarray, axis: int) -> bool:
    return bool(np.all(np.diff(a, axis=axis) > 0))


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_tables_sensible(runs, corner):
    fc = runs[("char", corner)]
    # clock-to-Q and the output transition grow with the load (more charge through the
    # same output inverter) and the delay with the clock slew (the inverters switch later)
    for a in (fc.cell_rise, fc.cell_fall, fc.rise_tr, fc.fall_tr):
        assert _mono(a, 1), a
    for a in (fc.cell_rise, fc.cell_fall):
        assert _mono(a, 0), a
        assert np.all(a > 0)
    # pins: the CLK pin is the first inverter's gate (n 1.1 + p 1.4 um x 0.5 um): a few
    # fF; D is a transmission-gate terminal and, while the master is open, the latch node
    for p in ("D", "CLK"):
        assert 0.5e-3 < fc.cap_rise[p] < 0.05 and 0.5e-3 < fc.cap_fall[p] < 0.05
    # an edge moving Q costs more than an edge that only clocks the cell
    assert np.all(fc.rise_e.min() > fc.clk_rise_e.max())
    for d in ("rise", "fall"):
        assert np.all(fc.setup[d] + fc.hold[d] > 0), (fc.setup[d], fc.hold[d])
    assert len(fc.leak) == 8 and all(0 < p < 33 for _s, p in fc.leak)   # < 10 nA at 3.3 V
    assert not fc.notes, fc.notes


@pytest.mark.slow
def test_liberty_read_and_timed_by_opensta(runs, tmp_path):
    from umpassadder import tools
    from umpassadder.views import flop_liberty as fl
    from umpassadder.views import sta
    fc = runs[("char", "tt")]
    libf = fl.standalone_library(fl.cell_group(fc), "tt", tmp_path / "flop_tt.lib")
    assert sta.read_only(libf, tmp_path / "read") == []
    # two flops back to back: OpenSTA must find the flop-to-flop path with the library's
    # setup and hold (a path with no library setup/hold would mean the arcs were not read)
    (tmp_path / "top.v").write_text(
        "module top (clk, d, q);\n  input clk, d; output q; wire n1;\n"
        f"  {NAME} u1 (.D(d), .CLK(clk), .Q(n1));\n  {NAME} u2 (.D(n1), .CLK(clk), .Q(q));\n"
        "endmodule\n")
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {libf}\nread_verilog top.v\nlink_design top\n"
        "create_clock -name clk -period 5 [get_ports clk]\n"
        "set_input_transition 0.216 [all_inputs]\n"
        "report_checks -path_delay max -from u1/CLK -to u2/D\n"
        "report_checks -path_delay min -from u1/CLK -to u2/D\nexit\n")
    res = tools.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                    timeout=120, check=False, log_name="sta.log")
    text = res.stdout + res.stderr
    assert "library setup time" in text and "library hold time" in text, text
    slacks = [float(x) for x in re.findall(r"(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", text)]
    # back-to-back flops on one clock must meet hold (clock-to-Q > hold time) and the
    # 5 ns setup check (one clock-to-Q + setup << 5 ns)
    assert len(slacks) == 2 and all(s > 0 for s in slacks), text


@pytest.mark.slow
def test_verilog_model(runs, tmp_path):
    from umpassadder.views import flop_liberty as fl
    from umpassadder.views import flop_verilog as fv
    fc = runs[("char", "tt")]
    libf = fl.standalone_library(fl.cell_group(fc), "tt", tmp_path / "flop_tt.lib")
    text = fv.flop_module(libf)
    vals = fv.specify_values(libf)
    assert f"({vals['clk_q_rise']:.3f}, {vals['clk_q_fall']:.3f})" in text
    r = fv.check_model(text, tmp_path / "good")
    assert r.ok, r.detail
    # the check can fail: a negative-edge model and a model without delays are caught
    bad = fv.check_model(text.replace("posedge CLK) IQ", "negedge CLK) IQ"), tmp_path / "neg")
    assert not bad.ok
    zero = re.sub(r"= \([\d.]+, [\d.]+\)", "= (0.000, 0.000)", text)
    assert not fv.check_model(zero, tmp_path / "zero").ok
