"""The 32-bit bench's reading (sim.adder32) on waveforms written here: the vectors from
one seed, a right adder passes, a wrong or unsettled output is caught, the delays and the
energy come out as drawn; and the deck holds every vector in one session."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from umpassadder.errors import UserError
from umpassadder.sim import adder32 as s32

BITS = 4
VDD = 3.3
PERIOD = 8.0


def test_vectors_directed_then_seeded_random():
    a = s32.vectors(32, 5, seed=7)
    assert a == s32.vectors(32, 5, seed=7) and a != s32.vectors(32, 5, seed=8)
    assert len(a) == s32.DIRECTED + 5
    ones = (1 << 32) - 1
    # the carry walks: C0 up and down, then B0 up and down, A all ones
    assert a[:5] == [(ones, 0, 0), (ones, 0, 1), (ones, 0, 0), (ones, 1, 0), (ones, 0, 0)]
    # random draws are the seed's (a, b, c0) in that order
    import random
    rng = random.Random(7)
    first = (rng.getrandbits(32), rng.getrandbits(32), rng.getrandbits(1))
    assert a[s32.DIRECTED] == first
    with pytest.raises(UserError):
        s32.vectors(32, -1)


def _waves(seq, delay_ns=1.0, bad=None, late=None, amps=1e-4):
    """Ideal outputs: every changing output crosses VDD/2 ``delay_ns`` after the input
    edge on a 0.1 ns ramp (``late``: vector k's carry out crosses 0.02 ns before the end
    of its period instead); ``bad``: (vector, output) at the wrong level; VPWR draws
    ``amps`` for 1 ns of every period."""
    _ins, outs = s32.ports(BITS)
    per = PERIOD * 1e-9
    edge = s32.SLEW_NS / 0.6 / 2 * 1e-9
    t = np.arange(0, len(seq) * per, 0.01e-9)
    vals = {}
    for j, o in enumerate(outs):
        levels = []
        for k, v in enumerate(seq):
            want = ((v[0] + v[1] + v[2]) >> j) & 1
            levels.append(VDD * (1 - want if bad == (k, o) else want))
        v_o = np.full_like(t, levels[0])
        for k in range(1, len(seq)):
            cross = k * per + edge + delay_ns * 1e-9
            if late == k and j == len(outs) - 1:
                cross = (k + 1) * per - 0.02e-9
            # (off the sample grid: a sample exactly at VDD/2 is no sign change)
            ramp = np.clip((t - cross) / 0.1e-9 + 0.5 + 0.013, 0, 1)
            seg = t >= k * per
            v_o[seg] = levels[k - 1] + (levels[k] - levels[k - 1]) * ramp[seg]
        vals[o] = v_o
    ipwr = np.zeros_like(t)
    for k in range(len(seq)):
        ipwr[(t >= k * per) & (t < k * per + 1e-9)] = -amps
    return t, vals, ipwr


def _analyse(seq, t, vals, ipwr):
    res = s32.Result32("dut", "tt", VDD, PERIOD, s32.SEED, len(seq), len(seq) - s32.DIRECTED)
    return s32.analyse(t, vals, ipwr, seq, BITS, PERIOD, VDD, res)


def test_a_right_adder_passes_with_its_delays_and_energy():
    seq = s32.vectors(BITS, 6)
    r = _analyse(seq, *_waves(seq, delay_ns=1.0))
    assert r.ok, (r.wrong[:2], r.unsettled[:2])
    assert r.worst_delay_ns == pytest.approx(1.0, abs=0.02)
    assert r.c0_rise_ns == pytest.approx(1.0, abs=0.02) and r.c0_fall_ns == pytest.approx(1.0, abs=0.02)
    # 0.1 mA for 1 ns at 3.3 V: 0.33 pJ per vector
    assert r.energy_pj == pytest.approx(0.33, rel=0.02)


def test_a_wrong_output_is_caught():
    seq = s32.vectors(BITS, 6)
    r = _analyse(seq, *_waves(seq, bad=(s32.DIRECTED + 2, "S1")))
    assert not r.ok and len(r.wrong) == 1 and r.wrong[0].startswith(f"vector {s32.DIRECTED + 2} ")
    assert "S1" in r.wrong[0]


def test_an_output_settling_in_the_guard_band_is_unsettled():
    seq = s32.vectors(BITS, 6)
    r = _analyse(seq, *_waves(seq, late=1))
    assert not r.ok and r.unsettled and r.unsettled[0].startswith("vector 1 ")


def test_deck_is_one_session_with_every_vector(tmp_path: Path):
    seq = s32.vectors(32, 3)
    text = s32.deck(tmp_path / "x.spice", "top", 32, seq, "tt", PERIOD, VDD)
    assert text.count(".control") == 1 and text.count("tran ") == 1
    assert f"tran {s32.TSTEP:g} {len(seq) * PERIOD:g}n" in text
    ins, outs = s32.ports(32)
    assert text.count("\nV") == len(ins) + 2                 # every input + VPWR, VGND
    assert all(f"C{o} {o} 0 {s32.LOAD_PF:g}p" in text for o in outs)
    assert f"X1 {' '.join(ins + outs)} VPWR VGND top" in text


def _ramp_faults(text: str, ramp_ns: float) -> list[str]:
    """Every input edge of the deck whose PWL points are not strictly increasing in time or
    whose ramp does not last ``ramp_ns`` (to 1 fs)."""
    import re
    bad = []
    for m in re.finditer(r"^V([AB]\d+|C0) \S+ 0 PWL\((.*)\)$", text, re.M):
        pts = [(float(a.rstrip("n")), float(b)) for a, b in
               zip(m.group(2).split()[::2], m.group(2).split()[1::2])]
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if t1 <= t0:
                bad.append(f"{m.group(1)}: {t1} n after {t0} n")
            elif v0 != v1 and abs(t1 - t0 - ramp_ns) > 1e-6:
                bad.append(f"{m.group(1)}: edge at {t0} n lasts {t1 - t0:g} ns")
    return bad


def test_every_input_edge_keeps_its_ramp_in_a_long_run(tmp_path: Path):
    """2000 random vectors at the longest period (48 us): every edge of every input is a
    ramp of SLEW_NS / 0.6 starting at its vector's start.  Planted: the times written with
    4 significant digits (as the bench once did) put ramp ends onto their starts."""
    import re
    seq = s32.vectors(32, 2000)
    text = s32.deck(tmp_path / "x.spice", "top", 32, seq, "tt", s32.PERIODS[-1], VDD)
    ramp = s32.SLEW_NS / 0.6
    assert _ramp_faults(text, ramp) == []
    assert text.count("PWL(") == 65 and len(text) > 10 ** 5
    old = re.sub(r"(\d+\.\d+)n", lambda m: f"{float(m.group(1)):.4g}n", text)
    assert len(_ramp_faults(old, ramp)) > 1000


def test_bad_requests_are_user_errors(tmp_path: Path):
    with pytest.raises(UserError, match="unknown corner"):
        s32.run(tmp_path / "x.spice", "top", 32, tmp_path, corner="ff")
    with pytest.raises(UserError, match="no extracted netlist"):
        s32.run(tmp_path / "missing.spice", "top", 32, tmp_path)


def test_mirror32_netlist_and_verilog():
    """The mirror ripple as the 32-bit flow writes it: 32 full adders, 28 transistors
    each, ports in the documented order; a netlist with a port missing is refused."""
    from umpassadder.errors import CheckFailed
    from umpassadder.macros import placed as adder32
    nl = adder32.mapped("mirror32")
    cells = adder32.cell_counts(nl)
    assert cells == {"umpa_fa_mirror": 32} and adder32.transistors(cells) == 32 * 28
    text = adder32.verilog(nl)
    ins, outs = s32.ports(32)
    assert f"module mirror32 ({', '.join(ins + outs)});" in text
    assert text.count("umpa_fa_mirror ") == 32
    nl.ports = [p for p in nl.ports if p.name != "S7"]
    with pytest.raises(CheckFailed, match="differ from the documented"):
        adder32.verilog(nl)
