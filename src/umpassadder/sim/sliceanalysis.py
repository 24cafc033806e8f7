"""Reading a finished slice run: per vector the outputs at the sample point against the
adder, the settling time, the delay of the transition; the worst delay, the C0 -> C4
delay, the energy per operation and the levels of the reduced-swing nodes."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from umpassadder.sim import ngspice
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.sim.sliceconfig import SAMPLE, BAND
from umpassadder.sim.slicevectors import (inputs, outputs, Vector, pins, expected, describe,
                                          evaluate, Probe)


# ---------------------------------------------------------------- analysis

def _at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, v))


@dataclass
class StepResult:
    k: int
    vec: Vector
    delay_ps: float | None
    arc: str
    settle_ns: float
    wrong: list[str]
    settle_out: str = ""


@dataclass
class RunAnalysis:
    steps: list[StepResult]
    first_fail: str | None
    n_fail: int
    settle_ns: float
    worst_delay_ps: float
    worst_vector: str
    worst_step: int
    c0_c4_ps: float
    c0_c4_vector: str
    energy_pJ: float
    energy_vpwr_pJ: float
    energy_inputs_pJ: float
    levels: dict[str, float]
    settle_vector: str = ""


def analyse(run: ngspice.SpiceRun, seq: list[Vector], period: float, vdd: float,
            corner: str, prefix: str, probes: dict[str, str], nl: SliceNetlist | None,
            probe_objs: list[Probe], n_energy: int) -> RunAnalysis:
    t = run.v("time")
    ins, outs = inputs(), outputs()
    vin = {p: run.v(f"{prefix}{p.lower()}") for p in ins}
    vout = {o: run.v(f"{prefix}{o.lower()}") for o in outs}
    thr = vdd / 2
    steps: list[StepResult] = []
    first_fail = None
    n_fail = 0
    for k, vec in enumerate(seq):
        t0 = k * period
        ts = t0 + SAMPLE * period
        want = expected(vec)
        wrong = []
        settle = 0.0
        settle_out = ""
        win = (t >= t0) & (t <= ts)
        for o in outs:
            vs = _at(t, vout[o], ts)
            target = vdd * want[o]
            if abs(vs - target) > BAND * vdd:
                got = "1" if vs > thr else "0"
                wrong.append(f"{o} expected {want[o]} got {got} ({vs:.2f} V)")
            away = np.nonzero(np.abs(vout[o][win] - vs) > BAND * vdd)[0]
            if away.size and float(t[win][away[-1]] - t0) > settle:
                settle = float(t[win][away[-1]] - t0)
                settle_out = o
        delay, arc = None, ""
        if k > 0:
            prev = seq[k - 1]
            changed = [p for p in ins if pins(prev)[p] != pins(vec)[p]]
            tin = [x for p in changed for x in ngspice.crossings(t, vin[p], thr, t0, t0 + period)]
            last, lo = -1.0, ""
            for o in outs:
                xs = ngspice.crossings(t, vout[o], thr, t0, ts)
                if xs and xs[-1] > last:
                    last, lo = xs[-1], o
            if tin and last > 0:
                t_in = min(tin)
                delay = (last - t_in) * 1e12
                src = min(changed, key=lambda p: min(
                    ngspice.crossings(t, vin[p], thr, t0, t0 + period) or [1.0]))
                arc = f"{src}->{lo}"
        if wrong:
            n_fail += 1
            if first_fail is None:
                first_fail = (f"{describe(vec)} (step {k} of {len(seq)}): "
                              f"{'; '.join(wrong)} at {corner}")
        steps.append(StepResult(k, vec, delay, arc, settle * 1e9, wrong, settle_out))
    ok_delays = [s for s in steps if s.delay_ps is not None and not s.wrong]
    worst = max(ok_delays, key=lambda s: s.delay_ps, default=None)  # type: ignore[arg-type]
    # C0 -> C4 arcs: only C0 changes and C4 changes
    c4 = outputs()[-1]
    best_c = (-1.0, "")
    for k in range(1, len(seq)):
        u, v = seq[k - 1], seq[k]
        if u[:2] != v[:2] or u[2] == v[2] or expected(u)[c4] == expected(v)[c4]:
            continue
        t0 = k * period
        xi = ngspice.crossings(t, vin["C0"], thr, t0, t0 + period)
        xo = ngspice.crossings(t, vout[c4], thr, t0, t0 + SAMPLE * period)
        if xi and xo and xo[-1] - xi[0] > best_c[0]:
            best_c = (xo[-1] - xi[0], f"{describe(v)} (C0 {'rise' if v[2] else 'fall'})")
    # energy over the first n_energy vectors
    tend = n_energy * period
    sel = t <= tend
    ivp = -run.v(f"i(vvpwr_{prefix or 'm'})")
    # charge the drivers' supply delivers into the slice inputs: the meter current while
    # it flows into the slice (the pull-up of the driver sources it from its supply)
    idr = sum(np.clip(run.v(f"i(vin_{prefix}{p.lower()})"), 0, None) for p in ins)
    e_vp = vdd * float(np.trapezoid(ivp[sel], t[sel])) / n_energy
    e_in = vdd * float(np.trapezoid(idr[sel], t[sel])) / n_energy
    # reduced-swing levels at the sample point of vectors where the node is 1
    levels: dict[str, float] = {}
    if nl is not None:
        vals = [evaluate(nl, pins(v)) for v in seq[:n_energy]]
        for p in probe_objs:
            if p.label not in probes:
                continue
            w = run.v(probes[p.label])
            hs = []
            for k, val in enumerate(vals):
                bit = val.get(p.net) if p.net else (1 - val[p.inverse_of]
                                                    if p.inverse_of in val else None)
                if bit == 1:
                    hs.append(_at(t, w, k * period + SAMPLE * period))
            if hs:
                levels[p.label] = round(min(hs), 4)
    slow = max(steps, key=lambda s: s.settle_ns)
    slow_txt = (f"{describe(slow.vec)} after {describe(seq[slow.k - 1])}: {slow.settle_out}"
                if slow.k > 0 else "")
    return RunAnalysis(
        steps, first_fail, n_fail, slow.settle_ns,
        worst.delay_ps if worst else float("nan"),
        f"{describe(seq[worst.k - 1])} -> {describe(worst.vec)} ({worst.arc})" if worst else "",
        worst.k if worst else -1,
        best_c[0] * 1e12 if best_c[0] > 0 else float("nan"), best_c[1],
        (e_vp + e_in) * 1e12, e_vp * 1e12, e_in * 1e12, levels, slow_txt)
