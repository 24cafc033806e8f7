"""Transistor-level simulation of every leaf cell on its Magic-extracted netlist.

Conditions (the same for every cell): SKY130 ``sky130.lib.spice`` corner tt or ss,
VDD = 3.3 V, temperature 27 C, netlist extracted by Magic with parasitic capacitance
(mode "c"); the delay is measured on the C and on the RC (mode "rc") netlist and the
RC figure is used when the two differ by more than 2 %.

One ngspice process per cell and corner: a transient over a piecewise-linear sequence of
all input vectors, then (same process, ``.control``) one DC operating point per
truth-table vector.  The transient is re-run with a doubled vector period only if a node
had not settled (periods 4 ns, or 8 ns for benches where a keeper restores a pass level:
the W 0.42 L 1 keeper needs 2-3 ns; max 32 ns).  Inputs are ideal sources with a 100 ps
0-100 % edge.  The bench holds several instances of the cell, all driven by the same
input sources, each with its own metered VPWR:

  m  logic: every output 10 fF; a reduced-swing output also drives a umpa_rinv_x1
     (its extracted netlist with the keeper removed), so its level is the pass network's
     own level; the restoring inverter's output is checked too.
  k  keeper load (cells with reduced-swing outputs): as m but the load is the complete
     extracted umpa_rinv_x1, keeper included: the level after restoration.
  n  no keeper (umpa_n1b, internal node X): keeper pfet removed from the extracted
     netlist: the pass-node level before any keeper action, and the crowbar current.
  p / q  restoring inverters: input A driven from the ideal source through an NMOS pass
     device (nfet_g5v0d10v5 W 1.1 L 0.5, gate at VDD, as in the pass cells); p with the
     keeper, q with the keeper removed.
  d / r  delay: every output loaded with 20 fF only, C netlist (d) and RC netlist (r).
  DC (operating points): s ideal inputs (leak_nA = max I(VPWR) over vectors; for
     umpa_n1b keeper_static_uA = I(VPWR) with X high, restored); ps / qs as p / q
     (keeper_static_uA of the restoring inverters, nokeeper_dc_uA); ns as n.

Figures: swing_high_V:<node> = min over vectors of the pass level at the sample point
(no keeper); swing_high_restored_V:<node> the same with the keeper; swing_high_dc_V the
DC level without keeper (subthreshold conduction keeps raising a pass node for ms, so
the transient level is the operating one); nokeeper_static_uA = I(VPWR) at the sample
point without the keeper (the crowbar the keeper removes); keeper_fight_static_uA = DC
current the pass side carries while holding the node low; keeper_fight_peak_uA = peak
of that current while pulling the node low against the keeper (node charge included).

Vector sequence: each truth-table vector is preceded by the vector whose outputs differ
from it most (so a floating or stuck output cannot keep the right value by accident),
then single-input arcs (toggle one input with the others fixed, where an output
changes) rise and fall.  Each vector is held for one period; every checked node is
sampled at 95 % of the period and compared with ``spec.logic``:
  full-swing / restored nodes: threshold VDD/2 and within 10 % of the rail;
  reduced-swing nodes: threshold VDD/2 for a 1 (the level is recorded), below 10 % VDD
  for a 0 (an NMOS passes a low level fully).
A node has settled if it moved less than 2 % VDD between 50 % and 95 % of the period.
Delay: 50 % input (edge midpoint) to output crossing VDD/2, worst over the single-input
arcs; slew: 10-90 % of the output's own step (so of the reduced swing for pass outputs).

A flip-flop (SPEC kind "flop": no combinational ``logic``) gets a clocked bench instead
(sim/flopsim.py: capture and hold of a D sequence on the C and RC netlists, clock-to-Q,
setup and hold by a bracketing search, leakage over the stored states).

Other cells without logic get DC benches: umpa_tie (its spec: HI = VPWR and LO = VGND within
1 mV under their real load, gates and pass data, which draw leakage only.  The load bench
gives each output TIE_FANOUT load units, each a gate and the data terminal of an OFF pass
pair (nfet W 1.1 and pfet W 1.0, L 0.5, as in umpa_n*/umpa_c*) whose other terminal sits
at the opposite rail: the worst static case for a constant leaf; every slice connects one
pass data pin per tie output, so 4 units is a margin.  The load current is metered.  The
output resistance is measured by a small-signal step: I_TIE_TEST = 1 uA drawn from HI /
pushed into LO (a second instance), R = dV / 1 uA, and the load current that would move an
output by the 1 mV limit, 1 mV / R, is stated); umpa_tap / umpa_end (I(VPWR)
below 1 nA; VPB and VNB left to 1 Gohm pulls towards the wrong rail must read VDD and 0
through a tap; a layout without VPB / VNB pins is labelled on its nwell / pwell in a
copy, so the extraction shows which net the well and substrate belong to).
"""
from __future__ import annotations

import csv
import logging
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable

import numpy as np

from umpassadder import tools
from umpassadder.cells import library
from umpassadder.cells.library import CellSpec
from umpassadder.errors import CheckFailed, ToolMissing
from umpassadder.sim import magedit, ngspice
from umpassadder.sim.netlist import Keeper, Subckt, find_keeper, parse
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.result import CheckResult

log = logging.getLogger(__name__)

VDD = 3.3
TEMP_C = 27.0
CORNERS = ("tt", "ss")
EDGE = 100e-12            # input 0-100 % edge
C_LOGIC = 10e-15          # output load of the logic instances
C_DELAY = 20e-15          # output load of the delay instances
I_TIE_TEST = 1e-6         # tie cell: small-signal test current for its output resistance
TIE_FANOUT = 4            # tie cell: load units per output (gate + OFF pass pair each)
TIE_PASS_N = "sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5"   # pass devices of umpa_n*/c*
TIE_PASS_P = "sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"
TIE_TOL = 1e-3            # tie cell: within 1 mV of the rail (its spec)
PERIOD0 = 4e-9            # first vector period; doubled while a node has not settled
PERIOD_MAX = 32e-9
# ngspice's default gmin (1e-12 S across every junction) alone gives 3.3 pA per node at
# 3.3 V, above the devices' own leakage, and sets the DC level of an undriven pass node
GMIN = 1e-15
TMAX = 50e-12             # max. time step (vs 20 ps: delays within 0.5 %, measured)
SAMPLE = 0.95             # sample point within a vector (fraction of the period)
SETTLE_FROM = 0.50
SETTLE_TOL = 0.02 * VDD
RAIL_FRAC = 0.10          # full-swing nodes must be within 10 % of the rail
RC_LIMIT_PCT = 2.0
DC_BOUND_A = 1e-9         # cells without devices: |I(VPWR)| below 1 nA
TAP_TOL = 1e-3            # tap: VPB / VNB read through the tap within 1 mV
BIAS_R = 1e9              # tap bench: pulls an unconnected VPB to 0 and VNB to VDD
PASS_DEV = "sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5"
LOAD_CELL = "umpa_rinv_x1"
FULL_ARCS_SIDE_INPUTS = 2  # all side-input assignments up to 3 inputs, a greedy cover above


# ---------------------------------------------------------------- vector sequence

def _vec(spec: CellSpec, bits: Iterable[int]) -> dict[str, int]:
    return dict(zip(spec.inputs, bits))


def vector_sequence(spec: CellSpec) -> list[dict[str, int]]:
    """Truth table with a maximally-different predecessor before each vector, then arcs.

    Arcs: for each input, every sensitizing side-input assignment (cells with up to 3
    inputs); with more inputs, assignments are added greedily until every (output, input
    rise/fall, output rise/fall) combination the logic allows has been exercised.  Each
    chosen assignment toggles the input up and back down.
    """
    rows = spec.truth_table()
    seq: list[dict[str, int]] = []

    def dist(a: dict[str, int], b: dict[str, int]) -> int:
        return sum(a[k] != b[k] for k in a)

    for vec, out in rows:
        best = max(rows, key=lambda r: (dist(r[1], out), -dist(r[0], vec) if r[0] != vec else -99))
        seq += [best[0], vec]
    for inp in spec.free_inputs:
        others = [i for i in spec.free_inputs if i != inp]
        cands = []               # (arcs covered, lo, hi) for every sensitizing side assignment
        for bits in np.ndindex(*(2,) * len(others)) if others else [()]:
            base = dict(zip(others, (int(b) for b in bits)))
            lo = {i: base.get(i, 0) for i in spec.free_inputs}
            hi = {i: base.get(i, 1) for i in spec.free_inputs}
            for d, o in spec.complements:      # a complement input follows its partner
                lo[d], hi[d] = 1 - lo[o], 1 - hi[o]
            ol, oh = spec.logic(lo), spec.logic(hi)
            arcs = set()
            for o in spec.outputs:
                if ol[o] != oh[o]:
                    arcs |= {(o, "r", oh[o]), (o, "f", ol[o])}   # input edge, output value
            if arcs:
                cands.append((arcs, lo, hi))
        chosen = []
        if len(others) <= FULL_ARCS_SIDE_INPUTS:
            chosen = cands       # every side-input assignment
        else:                    # greedy cover of every (output, input edge, output edge)
            todo = set().union(*(c[0] for c in cands)) if cands else set()
            while todo:
                best = max(cands, key=lambda c: len(c[0] & todo))
                todo -= best[0]
                chosen.append(best)
        for _, lo, hi in chosen:
            if not seq or seq[-1] != lo:
                seq.append(lo)
            seq += [hi, lo]
    return seq


def _pwl(values: list[int], period: float) -> str:
    pts = [(0.0, values[0] * VDD)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = k * period
            pts += [(t, values[k - 1] * VDD), (t + EDGE, values[k] * VDD)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


# ---------------------------------------------------------------- netlists

@dataclass
class Netlists:
    c: Subckt
    rc: Subckt | None
    keeper: Keeper | None
    load: Subckt              # umpa_rinv_x1, extracted with C (committed layout)
    load_keeper: Keeper


def _extract(cell: str, search: list[Path], work: Path, mode: str) -> Subckt:
    out = mf.extract(cell, search, work, mode)
    return parse(out, cell, work / f"{cell}.ext")


def _netlists(spec: CellSpec, search: list[Path], work: Path, rc: bool) -> Netlists:
    c = _extract(spec.name, search, work / "c", "c")
    r = _extract(spec.name, search, work / "rc", "rc") if rc and c.devices() else None
    keeper = find_keeper(c, spec.outputs)
    load = _extract(LOAD_CELL, [library.spec(LOAD_CELL).folder], work / "load", "c")
    lk = find_keeper(load, ("Y",))
    if lk is None:
        raise CheckFailed(f"no keeper found in the extracted {LOAD_CELL} (bench load)")
    return Netlists(c, r, keeper, load, lk)


# ---------------------------------------------------------------- bench

@dataclass
class Check:
    node: str
    label: str                                  # e.g. "m:Y", "p:A"
    expect: Callable[[dict[str, int]], int]
    kind: str        # full (VDD/2 and within 10 % of the rail) | reduced (VDD/2 for a 1,
    #                  10 % VDD for a 0) | thr (VDD/2 only: benches without the keeper)


@dataclass
class Bench:
    lines: list[str] = field(default_factory=list)
    checks: list[Check] = field(default_factory=list)
    supplies: dict[str, str] = field(default_factory=dict)    # instance -> i(vector)
    meters: dict[str, list[str]] = field(default_factory=dict)  # instance -> input meters
    delay: dict[str, dict[str, str]] = field(default_factory=dict)  # inst -> out -> node
    probes: dict[str, str] = field(default_factory=dict)      # label -> node
    control: list[str] = field(default_factory=list)          # after the analysis
    nres: int = 0

    def vectors(self) -> list[str]:
        names = {c.node for c in self.checks} | set(self.probes.values())
        for d in self.delay.values():
            names |= set(d.values())
        out = [f"v({n})" for n in sorted(names)]
        out += sorted(self.supplies.values())
        out += sorted(m for ms in self.meters.values() for m in ms)
        return out


def _place(b: Bench, inst: str, sub: Subckt, subname: str, spec_ports: dict[str, str],
           extra: list[str] = ()) -> None:
    """Instantiate ``sub`` connecting each layout pin to its bench node.

    Pins merged by the layout into one port are tied with 1 ohm; a port that is no pin of
    the spec gets its own node with 1 Tohm to ground; a pin that is not a port stays a
    bench node of its own (with 1 Tohm to ground if nothing drives it).
    """
    prio = list(spec_ports)
    conn = []
    used: set[str] = set()
    for p in sub.ports:
        names = [p] + [m for m, k in sub.equiv.items() if k == p]
        names = [n for n in prio if n in names] or names
        if names[0] in spec_ports:
            node = spec_ports[names[0]]
            used.add(names[0])
            for alias in names[1:]:
                if alias in spec_ports and spec_ports[alias] != node:
                    b.nres += 1
                    b.lines.append(f"Ralias{b.nres} {node} {spec_ports[alias]} 1")
                used.add(alias)
        else:
            node = f"{inst}_port_{p.lower()}"
            b.nres += 1
            b.lines.append(f"Rfloat{b.nres} {node} 0 1e12")
        conn.append(node)
    for pin, node in spec_ports.items():
        if pin not in used and node.startswith(f"{inst}_"):
            b.nres += 1
            b.lines.append(f"Rfloat{b.nres} {node} 0 1e12")
    b.lines.append(f"X{inst} {' '.join(conn + list(extra))} {subname}")


def _supply(b: Bench, inst: str) -> str:
    b.lines.append(f"Vp_{inst} vp_{inst} 0 {VDD}")
    b.supplies[inst] = f"i(vp_{inst})"
    return f"vp_{inst}"


def _load_inv(b: Bench, inst: str, out: str, node: str, nets: Netlists, keeper: bool) -> str:
    """A umpa_rinv_x1 (with or without its keeper) driven by ``node``; returns its output."""
    y = f"{inst}_l{out.lower()}"
    sub = "ld_rinv" if keeper else "ld_rinv_nk"
    _place(b, f"{inst}l{out.lower()}", nets.load, sub,
           {"VPWR": "vdd", "VGND": "0", "A": node, "Y": y, "VPB": "vdd", "VNB": "0"})
    return y


def _logic_bench(spec: CellSpec, nets: Netlists, seq: list[dict[str, int]],
                 period: float, corner: str) -> Bench:
    b = Bench()
    b.lines += [f"* {spec.name} corner {corner} VDD {VDD} T {TEMP_C} C, period {period:g}",
                f".lib {tools.pdk_file(tools.SPICE_LIB)} {corner}", f".temp {TEMP_C}", f".option gmin={GMIN:g}",
                f"Vdd vdd 0 {VDD}"]
    for i in spec.inputs:
        b.lines.append(f"Vin_{i.lower()} in_{i.lower()} 0 {_pwl([v[i] for v in seq], period)}")
    # subcircuit definitions
    keeper = nets.keeper
    kport = [keeper.node] if keeper and keeper.node not in nets.c.ports else []
    b.lines.append(nets.c.text("dut_c", kport))
    if keeper:
        b.lines.append(nets.c.text("dut_c_nk", kport, drop={keeper.device.index}))
    if nets.rc is not None:
        b.lines.append(nets.rc.text("dut_rc"))
    b.lines.append(nets.load.text("ld_rinv"))
    b.lines.append(nets.load.text("ld_rinv_nk", drop={nets.load_keeper.device.index}))

    logic = spec.logic
    assert logic is not None

    def out_fn(o: str) -> Callable[[dict[str, int]], int]:
        return lambda v: logic(v)[o]

    def inv_fn(o: str) -> Callable[[dict[str, int]], int]:
        return lambda v: 1 - logic(v)[o]

    def ports(inst: str, inputs: dict[str, str] | None = None) -> dict[str, str]:
        p = {"VPWR": _supply(b, inst), "VGND": "0"}
        p.update(inputs or {i: f"in_{i.lower()}" for i in spec.inputs})
        p.update({o: f"{inst}_{o.lower()}" for o in spec.outputs})
        p.update({"VPB": "vdd", "VNB": "0"})
        return p

    internal_k = keeper is not None and keeper.node not in nets.c.ports
    kname = spec.extra.get("internal_reduced_swing", "K") if internal_k else None

    def logic_inst(inst: str, sub: str, keeper_load: bool, k_kind: str) -> None:
        ins = {}
        if inst == "m":
            b.meters["m"] = []
            for i in spec.inputs:
                b.lines.append(f"Vmi_{i.lower()} in_{i.lower()} m_in_{i.lower()} 0")
                b.meters["m"].append(f"i(vmi_{i.lower()})")
                ins[i] = f"m_in_{i.lower()}"
        p = ports(inst, ins or None)
        extra = [f"{inst}_k"] if internal_k else []
        _place(b, inst, nets.c, sub, p, extra)
        for o in spec.outputs:
            node = p[o]
            b.lines.append(f"Cl_{inst}_{o.lower()} {node} 0 {C_LOGIC:g}")
            red = o in spec.reduced_swing
            kind = "reduced" if red and not keeper_load else "full"
            if inst == "n":
                kind = "thr"          # no keeper: crowbar in the inverter, threshold only
            b.checks.append(Check(node, f"{inst}:{o}", out_fn(o), kind))
            if red:
                y = _load_inv(b, inst, o, node, nets, keeper_load)
                b.checks.append(Check(y, f"{inst}:{o}->rinv", inv_fn(o), "full"))
        if internal_k:
            b.checks.append(Check(f"{inst}_k", f"{inst}:{kname}", inv_fn(keeper.output), k_kind))
            b.probes[f"{inst}:{kname}"] = f"{inst}_k"

    logic_inst("m", "dut_c", False, "full")
    if spec.reduced_swing:
        logic_inst("k", "dut_c", True, "full")
    if internal_k:
        logic_inst("n", "dut_c_nk", False, "reduced")
    if spec.kind == "restoring" and keeper is not None:
        for inst, sub, kind in (("p", "dut_c", "full"), ("q", "dut_c_nk", "reduced")):
            a = f"{inst}_a"
            b.lines.append(f"Vpm_{inst} in_a {inst}_da 0")
            b.lines.append(f"Xpass_{inst} {a} vdd {inst}_da 0 {PASS_DEV}")
            b.meters[inst] = [f"i(vpm_{inst})"]
            p = ports(inst, {"A": a})
            _place(b, inst, nets.c, sub, p, [f"{inst}_k"] if internal_k else [])
            b.lines.append(f"Cl_{inst}_y {p['Y']} 0 {C_LOGIC:g}")
            b.checks.append(Check(p["Y"], f"{inst}:Y", out_fn("Y"),
                                  "full" if inst == "p" else "thr"))
            b.checks.append(Check(a, f"{inst}:A", lambda v: v["A"], kind))
    # DC instances (operating point per truth-table vector, after the transient, same
    # process): s = ideal inputs; ps / qs = restoring inverter with A driven through the
    # pass device, with / without keeper; ns = internal keeper removed.
    dcp = {i: f"dc_{i.lower()}" for i in spec.inputs}
    for i in spec.inputs:
        b.lines.append(f"Vdc_{i.lower()} dc_{i.lower()} 0 0")
    sins = {i: f"s_in_{i.lower()}" for i in spec.inputs}
    for i in spec.inputs:          # meters: current the s instance's inputs carry
        b.lines.append(f"Vms_{i.lower()} dc_{i.lower()} s_in_{i.lower()} 0")
    dc_meters = {"s": [f"vms_{i.lower()}" for i in spec.inputs]}
    dc_insts = [("s", "dut_c", sins)]
    if internal_k:
        dc_insts.append(("ns", "dut_c_nk", dcp))
    if spec.kind == "restoring" and keeper is not None:
        for inst, sub in (("ps", "dut_c"), ("qs", "dut_c_nk")):
            b.lines += [f"Vpm_{inst} dc_a {inst}_da 0",
                        f"Xpass_{inst} {inst}_a vdd {inst}_da 0 {PASS_DEV}"]
            dc_meters[inst] = [f"vpm_{inst}"]
            dc_insts.append((inst, sub, {"A": f"{inst}_a"}))
            b.probes[f"{inst}:A"] = f"{inst}_a"
    for inst, sub, ins in dc_insts:
        p = ports(inst, ins)
        _place(b, inst, nets.c, sub, p, [f"{inst}_k"] if internal_k else [])
        if internal_k:
            b.probes[f"{inst}:K"] = f"{inst}_k"
    for k, (vec, _) in enumerate(spec.truth_table()):
        b.control += [f"alter vdc_{i.lower()} dc = {vec[i] * VDD:g}" for i in spec.inputs]
        b.control.append("op")
        for inst, _, _ in dc_insts:
            b.control.append(f"echo UMPA_DC {k} {inst} $&i(vp_{inst})")
            for m in dc_meters.get(inst, []):
                b.control.append(f"echo UMPA_DC {k} {m} $&i({m})")
        for lab, node in b.probes.items():
            if lab.split(":")[0] in {d[0] for d in dc_insts}:
                b.control.append(f"echo UMPA_DCV {k} {lab} $&v({node})")
    for inst, sub in (("d", "dut_c"), ("r", "dut_rc")):
        if inst == "r" and nets.rc is None:
            continue
        p = ports(inst)
        extra = [f"{inst}_k"] if internal_k and inst == "d" else []
        _place(b, inst, nets.c if inst == "d" else nets.rc, sub, p, extra)
        b.delay[inst] = {}
        for o in spec.outputs:
            b.lines.append(f"Cl_{inst}_{o.lower()} {p[o]} 0 {C_DELAY:g}")
            b.delay[inst][o] = p[o]
            red = o in spec.reduced_swing
            b.checks.append(Check(p[o], f"{inst}:{o}", out_fn(o), "reduced" if red else "full"))
    return b


def _deck(b: Bench, tstop: float, raw: str, analysis: str) -> str:
    ctl = [".control", "set filetype=binary", analysis.format(tstop=f"{tstop:.6g}"),
           f"write {raw} " + " ".join(b.vectors())] + b.control + [".endc", ".end"]
    return "\n".join(b.lines + ctl) + "\n"


# ---------------------------------------------------------------- analysis

@dataclass
class Analysis:
    ok: bool = True
    errors: list[str] = field(default_factory=list)
    figures: dict[str, float | str] = field(default_factory=dict)
    unsettled: list[str] = field(default_factory=list)


def _sig(x: float, digits: int = 4) -> float:
    """``x`` to ``digits`` significant digits (and no negative zero)."""
    return float(f"{x:.{digits}g}") + 0.0


def _at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, v))


def _analyse(spec: CellSpec, b: Bench, run: ngspice.SpiceRun, seq: list[dict[str, int]],
             period: float, nets: Netlists) -> Analysis:
    a = Analysis()
    t = run.v("time")
    fig = a.figures
    thr = VDD / 2
    lvl: dict[str, list[float]] = {}
    settle = 0.0
    for c in b.checks:
        v = run.v(c.node)
        for k, vec in enumerate(seq):
            t0 = k * period
            vs = _at(t, v, t0 + SAMPLE * period)
            win = (t >= t0) & (t <= t0 + SAMPLE * period)
            away = np.nonzero(np.abs(v[win] - vs) > SETTLE_TOL)[0]
            if away.size:
                settle = max(settle, float(t[win][away[-1]] - t0))
            vm = _at(t, v, t0 + SETTLE_FROM * period)
            want = c.expect(vec)
            if abs(vs - vm) > SETTLE_TOL:
                a.unsettled.append(f"{c.label} vector {k}")
            if want:
                good = vs > thr and (c.kind != "full" or vs > (1 - RAIL_FRAC) * VDD)
                lvl.setdefault(f"high:{c.label}", []).append(vs)
            else:
                good = vs < RAIL_FRAC * VDD if c.kind in ("full", "reduced") else vs < thr
                lvl.setdefault(f"low:{c.label}", []).append(vs)
            if not good:
                a.ok = False
                a.errors.append(f"{c.label}={vs:.2f}V want {want} at "
                                f"{''.join(str(vec[i]) for i in spec.inputs)}")
    fig["settle_ns"] = round(settle * 1e9, 3)
    # levels
    for o in spec.reduced_swing:
        if f"high:m:{o}" in lvl:
            fig[f"swing_high_V:{o}"] = round(min(lvl[f"high:m:{o}"]), 4)
        if f"high:k:{o}" in lvl:
            fig[f"swing_high_restored_V:{o}"] = round(min(lvl[f"high:k:{o}"]), 4)
    for inst, key in (("n", "swing_high_V"), ("m", "swing_high_restored_V")):
        for label, node in b.probes.items():          # internal keeper node (X)
            if label.startswith(f"{inst}:") and f"high:{label}" in lvl:
                fig[f"{key}:{label.split(':')[1]}"] = round(min(lvl[f"high:{label}"]), 4)
    if "high:q:A" in lvl:
        fig["swing_high_V:A"] = round(min(lvl["high:q:A"]), 4)
        fig["swing_high_restored_V:A"] = round(min(lvl["high:p:A"]), 4)
    highs = [min(v) for k, v in lvl.items() if k.startswith("high:m:") and
             k.split(":")[2] in spec.outputs and k.split(":")[2] not in spec.reduced_swing]
    lows = [max(v) for k, v in lvl.items() if k.startswith("low:m:")]
    if highs:
        fig["full_high_min_V"] = round(min(highs), 4)
    if lows:
        fig["low_max_V"] = round(max(lows), 4)

    # static currents.  Tran: at the sample point of each vector (positive = drawn from
    # the supply).  DC: operating point per truth-table vector (UMPA_DC lines).
    def static(inst: str, vec_ok: Callable[[dict[str, int]], bool]) -> float:
        i = -run.v(b.supplies[inst])
        return max(_at(t, i, k * period + SAMPLE * period) for k, vec in enumerate(seq)
                   if vec_ok(vec))

    table = [vec for vec, _ in spec.truth_table()]
    dc_i: dict[tuple[int, str], float] = {}
    dc_v: dict[tuple[int, str], float] = {}
    for ln in run.stdout.splitlines():
        tok = ln.split()
        if len(tok) == 4 and tok[0] in ("UMPA_DC", "UMPA_DCV"):
            (dc_i if tok[0] == "UMPA_DC" else dc_v)[(int(tok[1]), tok[2])] = float(tok[3])
    if not dc_i:
        raise CheckFailed(f"ngspice printed no DC operating points ({run.deck})")

    def dc(inst: str, vec_ok: Callable[[dict[str, int]], bool]) -> float:
        return max(-dc_i[(k, inst)] for k, vec in enumerate(table) if vec_ok(vec))

    fig["leak_nA"] = _sig(dc("s", lambda v: True) * 1e9)
    logic = spec.logic
    assert logic is not None
    keeper = nets.keeper
    fight = None
    if spec.kind == "restoring" and "p" in b.supplies:
        a_hi = lambda v: v["A"] == 1                          # noqa: E731
        fig["keeper_static_uA"] = _sig(dc("ps", a_hi) * 1e6)
        fig["nokeeper_static_uA"] = _sig(static("q", a_hi) * 1e6)
        fig["nokeeper_dc_uA"] = _sig(dc("qs", a_hi) * 1e6)
        fig["swing_high_dc_V:A"] = round(min(dc_v[(k, "qs:A")] for k, v in enumerate(table)
                                             if a_hi(v)), 4)
        fight = (np.abs(run.v("i(vpm_p)")), lambda v: not a_hi(v), ["vpm_ps"])
    elif keeper is not None and "n" in b.supplies:
        xhigh = lambda v: 1 - logic(v)[keeper.output] == 1    # noqa: E731
        fig["keeper_static_uA"] = _sig(dc("s", xhigh) * 1e6)
        fig["nokeeper_static_uA"] = _sig(static("n", xhigh) * 1e6)
        fig["nokeeper_dc_uA"] = _sig(dc("ns", xhigh) * 1e6)
        kn = spec.extra.get("internal_reduced_swing", "K")
        fig[f"swing_high_dc_V:{kn}"] = round(min(dc_v[(k, "ns:K")] for k, v in enumerate(table)
                                                 if xhigh(v)), 4)
        meters = [np.abs(run.v(m)) for m in b.meters["m"]]
        fight = (np.sum(np.vstack(meters), axis=0), lambda v: not xhigh(v),
                 [f"vms_{i.lower()}" for i in spec.inputs])
    if fight is not None:
        # current the input (pass) side carries: static (DC operating point) while the node
        # is held low, and its peak (transient) while pulling the node down against the
        # keeper (the node's capacitive charge included)
        cur, low, dcm = fight
        fig["keeper_fight_static_uA"] = _sig(max(
            sum(abs(dc_i[(k, m)]) for m in dcm) for k, v in enumerate(table) if low(v)) * 1e6)
        peaks = [float(np.max(cur[(t >= k * period) & (t < (k + 1) * period)]))
                 for k in range(1, len(seq)) if not low(seq[k - 1]) and low(seq[k])]
        fig["keeper_fight_peak_uA"] = _sig(max(peaks) * 1e6) if peaks else float("nan")

    # delays and slews on single-input arcs
    for inst, outs in b.delay.items():
        worst_d, worst_s, arc = -1.0, -1.0, ""
        for k in range(1, len(seq)):
            u, v = seq[k - 1], seq[k]
            changed = [i for i in spec.free_inputs if u[i] != v[i]]
            if len(changed) != 1:
                continue
            t0 = k * period
            for o, node in outs.items():
                lu, lv = logic(u)[o], logic(v)[o]
                if lu == lv:
                    continue
                w = run.v(node)
                xs = ngspice.crossings(t, w, thr, t0, t0 + period, rising=bool(lv))
                if not xs:
                    continue                  # logic check reports it
                d = xs[0] - (t0 + EDGE / 2)
                v0 = _at(t, w, t0 - (1 - SAMPLE) * period)
                v1 = _at(t, w, t0 + SAMPLE * period)
                a10 = ngspice.crossings(t, w, v0 + 0.1 * (v1 - v0), t0, t0 + period, bool(lv))
                a90 = ngspice.crossings(t, w, v0 + 0.9 * (v1 - v0), t0, t0 + period, bool(lv))
                s = (a90[0] - a10[0]) if a10 and a90 else float("nan")
                if d > worst_d:
                    worst_d = d
                    arc = f"{changed[0]}{'r' if v[changed[0]] else 'f'}->{o}{'r' if lv else 'f'}"
                if s == s and s > worst_s:
                    worst_s = s
        tag = "c" if inst == "d" else "rc"
        if worst_d >= 0:
            fig[f"delay_{tag}_ps"] = round(worst_d * 1e12, 2)
            fig[f"slew_{tag}_ps"] = round(worst_s * 1e12, 2)
            fig[f"worst_arc_{tag}"] = arc
    if "delay_c_ps" in fig:
        use = "c"
        if "delay_rc_ps" in fig:
            pct = 100 * (float(fig["delay_rc_ps"]) - float(fig["delay_c_ps"])) / \
                float(fig["delay_c_ps"])
            fig["rc_delta_pct"] = round(pct, 2)
            if abs(pct) > RC_LIMIT_PCT:
                use = "rc"
        fig["delay_ps"] = fig[f"delay_{use}_ps"]
        fig["slew_ps"] = fig[f"slew_{use}_ps"]
        fig["worst_arc"] = fig[f"worst_arc_{use}"]
        fig["figures_from"] = use
    return a


# ---------------------------------------------------------------- DC benches

def _dc_cell(spec: CellSpec, search: list[Path], corner: str, work: Path) -> CheckResult:
    t0 = time.monotonic()
    fig: dict[str, float | str] = {"corner": corner, "temp_C": TEMP_C, "vdd_V": VDD}
    notes: list[str] = []
    if spec.kind in ("tap", "end"):
        # The bench reads VPB / VNB at the layout's well / substrate.  A layout without a
        # VPB or VNB pin gets one (in a copy) on its nwell / pwell, so the extraction tells
        # which net the well and the substrate belong to.
        mag = next((Path(d) / f"{spec.name}.mag" for d in search
                    if (Path(d) / f"{spec.name}.mag").exists()), None)
        if mag is None:
            raise CheckFailed(f"no {spec.name}.mag in {', '.join(map(str, search))}")
        text = mag.read_text()
        have = magedit.labels(text)
        for pin, well in (("VPB", "nwell"), ("VNB", "pwell")):
            fig[f"{pin.lower()}_pin_in_layout"] = str(pin in have)
            if pin not in have:
                wr = magedit.rects(text, well)
                if wr:
                    text = magedit.add_port_label(text, well, wr[0], pin)
                    notes.append(f"no {pin} pin in the layout: labelled its {well}")
                else:
                    notes.append(f"no {pin} pin and no {well} in the layout")
        if notes:
            copy = work / "labelled"
            copy.mkdir(parents=True, exist_ok=True)
            (copy / mag.name).write_text(text)
            search = [copy] + search
    c = _extract(spec.name, search, work / "c", "c")
    b = Bench()
    b.lines += [f"* {spec.name} DC, corner {corner} VDD {VDD} T {TEMP_C} C",
                f".lib {tools.pdk_file(tools.SPICE_LIB)} {corner}", f".temp {TEMP_C}", f".option gmin={GMIN:g}",
                f"Vdd vdd 0 {VDD}", c.text("dut_c")]
    errors: list[str] = []
    # u: normal bench, VPWR metered: leakage
    pu = {"VPWR": _supply(b, "u"), "VGND": "0", "VPB": "vdd", "VNB": "0"}
    pu.update({o: f"u_{o.lower()}" for o in spec.outputs})
    _place(b, "u", c, "dut_c", pu)
    b.probes.update({f"u:{o}": f"u_{o.lower()}" for o in spec.outputs})
    if spec.kind == "tie":
        # l: the real load (leakage only), metered per output
        pl = {"VPWR": _supply(b, "l"), "VGND": "0", "VPB": "vdd", "VNB": "0",
              "HI": "l_hi", "LO": "l_lo"}
        _place(b, "l", c, "dut_c", pl)
        b.meters["l"] = []
        for pin, other, off_n, off_p in (("HI", "0", "0", "vdd"), ("LO", "vdd", "0", "vdd")):
            if pin not in spec.outputs:
                continue
            node, bus = f"l_{pin.lower()}", f"l_{pin.lower()}_ld"
            b.lines.append(f"Vml_{pin.lower()} {node} {bus} 0")
            b.meters["l"].append(f"i(vml_{pin.lower()})")
            for k in range(TIE_FANOUT):
                t = f"{pin.lower()}{k}"
                # OFF pass pair: data terminal on the tie, other terminal at the other rail
                b.lines.append(f"Xldn_{t} {bus} {off_n} {other} 0 {TIE_PASS_N}")
                b.lines.append(f"Xldp_{t} {bus} {off_p} {other} vdd {TIE_PASS_P}")
                # the gate of a pass device (channel at the other rail)
                b.lines.append(f"Xldg_{t} {other} {bus} {other} 0 {TIE_PASS_N}")
            b.probes[f"l:{pin}"] = node
        # r: output resistance, I_TIE_TEST drawn from HI and pushed into LO
        pr = {"VPWR": _supply(b, "r"), "VGND": "0", "VPB": "vdd", "VNB": "0",
              "HI": "r_hi", "LO": "r_lo"}
        _place(b, "r", c, "dut_c", pr)
        if "HI" in spec.outputs:
            b.lines.append(f"Ihi r_hi 0 {I_TIE_TEST:g}")
            b.probes["r:HI"] = "r_hi"
        if "LO" in spec.outputs:
            b.lines.append(f"Ilo vdd r_lo {I_TIE_TEST:g}")
            b.probes["r:LO"] = "r_lo"
    else:
        # f: VPB / VNB not driven by the bench, only biased the wrong way through 1 Gohm
        pf = {"VPWR": _supply(b, "f"), "VGND": "0", "VPB": "f_vpb", "VNB": "f_vnb"}
        _place(b, "f", c, "dut_c", pf)
        b.lines += [f"Rbias_vpb f_vpb 0 {BIAS_R:g}", f"Rbias_vnb f_vnb vdd {BIAS_R:g}"]
        b.probes.update({"f:VPB": "f_vpb", "f:VNB": "f_vnb"})
    run = ngspice.run_deck(_deck(b, 0, "dc.raw", "op"), work, f"{spec.name}_{corner}_dc",
                           raw="dc.raw")
    val = {k: float(run.v(n)[0]) for k, n in b.probes.items()}
    leak = -float(run.v(b.supplies["u"])[0])
    fig["leak_nA"] = _sig(leak * 1e9)
    if spec.kind == "tie":
        load = f"under its real load ({TIE_FANOUT} gate + OFF pass pair units)"
        meters = dict(zip([p for p in ("HI", "LO") if p in spec.outputs],
                          (float(run.v(m)[0]) for m in b.meters["l"])))   # into the load
        fig["tie_fanout"] = TIE_FANOUT
        for pin, want, word in (("HI", VDD, "VDD"), ("LO", 0.0, "0")):
            if pin not in spec.outputs:
                continue
            k = pin.lower()
            v0, v = val[f"u:{pin}"], val[f"l:{pin}"]
            r_out = ((v0 - val["r:HI"]) if pin == "HI" else (val["r:LO"] - v0)) / I_TIE_TEST
            fig.update({f"tie_{k}_V": round(v0, 6) + 0.0, f"tie_{k}_load_V": round(v, 6) + 0.0,
                        f"tie_{k}_{'drop' if pin == 'HI' else 'rise'}_mV": _sig(abs(want - v) * 1e3),
                        f"tie_{k}_load_nA": _sig(abs(meters[pin]) * 1e9),
                        f"tie_rout_{k}_ohm": _sig(r_out),
                        f"tie_imax_1mV_{k}_uA": _sig(TIE_TOL / r_out * 1e6) if r_out > 0 else "inf"})
            if abs(want - v) > TIE_TOL:
                errors.append(f"{pin} {v:.4f} V {load}: {abs(want - v) * 1e3:.2f} mV from {word} (spec 1 mV)")
            if not r_out > 0:
                errors.append(f"{pin} output resistance {r_out:.4g} ohm not positive: the output is "
                              "not driven by its device")
    else:
        vpb, vnb = val["f:VPB"], val["f:VNB"]
        fig.update({"vpb_read_V": round(vpb, 6), "vnb_read_V": round(vnb, 6),
                    "vpb_is_vpwr": str(c.port_of("VPB") is not None and
                                       c.port_of("VPB") == c.port_of("VPWR")),
                    "vnb_is_vgnd": str(c.port_of("VNB") is not None and
                                       c.port_of("VNB") == c.port_of("VGND"))})
        if abs(leak) > DC_BOUND_A:
            errors.append(f"|I(VPWR)| {leak * 1e9:.3f} nA > {DC_BOUND_A * 1e9:.0f} nA")
        if spec.kind == "tap":
            if abs(vpb - VDD) > TAP_TOL:
                errors.append(f"VPB reads {vpb:.4f} V through the tap (want VDD)")
            if abs(vnb) > TAP_TOL:
                errors.append(f"VNB reads {vnb:.4f} V through the tap (want 0)")
    fig["wall_s"] = round(time.monotonic() - t0, 2)
    ok = not errors
    detail = "; ".join(errors + notes) if errors else ("; ".join(notes) + " " if notes else "") + (
        f"{corner}: " + ", ".join(f"{k}={v}" for k, v in fig.items()
                                  if k not in ("corner", "temp_C", "vdd_V", "wall_s")))
    return CheckResult(f"sim-{corner}", spec.name, ok, detail, fig["wall_s"], fig)


# ---------------------------------------------------------------- public API

def simulate_cell(name: str, corner: str, work: Path, search: list[Path] | None = None,
                  rc: bool = True) -> CheckResult:
    """Simulate one cell at one corner on its extracted netlist; see the module docstring.

    ``search``: folders holding the .mag files (default: the cell's library folder; the
    planted-fault tests pass a folder with an edited copy).  ``rc``: also extract with R
    and measure the delay on it.
    """
    spec = library.spec(name)
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} (known: {', '.join(CORNERS)})")
    if spec.kind == "flop":          # sequential: a clocked bench (sim/flopsim.py)
        from umpassadder.sim import flopsim
        return flopsim.simulate_flop(name, corner, work, search, rc)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    search = [Path(p) for p in (search or [spec.folder])]
    t0 = time.monotonic()
    try:
        if spec.logic is None or not spec.inputs:
            return _dc_cell(spec, search, corner, work)
        nets = _netlists(spec, search, work, rc)
        seq = vector_sequence(spec)
        # a keeper restoring a pass level (W 0.42 L 1 pfet) needed 2-4 ns in the first
        # measurements: such benches start at the doubled period (still verified below)
        restores = bool(spec.reduced_swing) or nets.keeper is not None
        period = 2 * PERIOD0 if restores else PERIOD0
        runs = 0
        while True:
            runs += 1
            b = _logic_bench(spec, nets, seq, period, corner)
            tstop = len(seq) * period
            run = ngspice.run_deck(
                _deck(b, tstop, "tran.raw", f"tran 10p {{tstop}} 0 {TMAX:g}"), work,
                f"{name}_{corner}", raw="tran.raw")
            an = _analyse(spec, b, run, seq, period, nets)
            if not an.unsettled or period * 2 > PERIOD_MAX:
                break
            log.info("%s %s: not settled at %g ns (%s), doubling", name, corner,
                     period * 1e9, an.unsettled[0])
            period *= 2
    except (CheckFailed, ToolMissing) as exc:
        secs = time.monotonic() - t0
        return CheckResult(f"sim-{corner}", name, False, str(exc), secs,
                           {"corner": corner, "wall_s": round(secs, 2)})
    fig = an.figures
    need_keeper = spec.kind == "restoring" or "internal_reduced_swing" in spec.extra
    if need_keeper and nets.keeper is None:
        an.ok = False
        an.errors.insert(0, "no keeper pfet found in the extracted netlist")
    if an.unsettled:
        an.ok = False
        an.errors.insert(0, f"not settled at {period * 1e9:g} ns period: "
                            f"{', '.join(an.unsettled[:3])}")
    secs = time.monotonic() - t0
    fig.update({"corner": corner, "temp_C": TEMP_C, "vdd_V": VDD, "period_ns": period * 1e9,
                "vectors": len(spec.truth_table()), "steps": len(seq), "spice_runs": runs,
                "wall_s": round(secs, 2)})
    if an.ok:
        keys = ("delay_ps", "slew_ps") + tuple(k for k in fig if k.startswith("swing_high")) + \
            ("keeper_static_uA", "leak_nA")
        detail = f"{corner}: {len(spec.truth_table())} vectors ok; " + ", ".join(
            f"{k}={fig[k]}" for k in keys if k in fig)
    else:
        more = f" (+{len(an.errors) - 4} more)" if len(an.errors) > 4 else ""
        detail = f"{corner}: " + "; ".join(an.errors[:4]) + more
    return CheckResult(f"sim-{corner}", name, an.ok, detail, secs, fig)


def _job(args: tuple[str, str, str, bool]) -> CheckResult:
    name, corner, work, rc = args
    return simulate_cell(name, corner, Path(work), rc=rc)


def simulate_cells(names: Iterable[str] | None = None, corners: Iterable[str] = CORNERS,
                   work: Path = Path("build/cellsim"), jobs: int | None = None,
                   rc: bool = True) -> list[CheckResult]:
    """simulate_cell for every (cell, corner) in parallel processes (default: all cores)."""
    names = list(names or library.CELL_NAMES)
    tasks = [(n, c, str(Path(work) / n / c), rc) for n in names for c in corners]
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(tasks)))
    if jobs == 1:
        return [_job(t) for t in tasks]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_job, tasks))


REPORT_COLUMNS = ("cell", "corner", "ok", "delay_ps", "slew_ps", "worst_arc", "rc_delta_pct",
                  "figures_from", "swing_high_V", "swing_high_restored_V", "keeper_static_uA",
                  "nokeeper_static_uA", "keeper_fight_peak_uA", "leak_nA", "other", "wall_s")


def _row(r: CheckResult) -> dict[str, str]:
    f = r.figures

    def per_node(prefix: str) -> str:
        return " ".join(f"{k.split(':', 1)[1]}={f[k]}" for k in sorted(f)
                        if k.startswith(prefix + ":"))

    other = {k: f[k] for k in f if k.startswith(("tie_", "vpb_", "vnb_"))}
    row = {"cell": r.item, "corner": str(f.get("corner", r.check.split("-")[-1])),
           "ok": "PASS" if r.ok else "FAIL",
           "swing_high_V": per_node("swing_high_V"),
           "swing_high_restored_V": per_node("swing_high_restored_V"),
           "other": " ".join(f"{k}={v}" for k, v in other.items())}
    for k in REPORT_COLUMNS:
        if k not in row:
            row[k] = "" if f.get(k) is None else str(f[k])
    return row


def write_cell_report(results: list[CheckResult], path_md: Path, path_csv: Path) -> None:
    """A Markdown table and a CSV file of the per-cell figures."""
    rows = [_row(r) for r in results]
    path_md, path_csv = Path(path_md), Path(path_csv)
    path_md.parent.mkdir(parents=True, exist_ok=True)
    path_csv.parent.mkdir(parents=True, exist_ok=True)
    with path_csv.open("w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=REPORT_COLUMNS)
        w.writeheader()
        w.writerows(rows)
    cols = ("cell", "corner", "ok", "delay_ps", "slew_ps", "worst_arc", "rc_delta_pct",
            "swing_high_V", "swing_high_restored_V", "keeper_static_uA", "nokeeper_static_uA",
            "leak_nA", "other")
    lines = [
        "# Leaf-cell simulation", "",
        f"Magic-extracted netlists with parasitic C (delay also on RC; RC used when it moves "
        f"the delay by more than {RC_LIMIT_PCT:g} %), SKY130 g5v0d10v5 devices, "
        f"VDD {VDD} V, {TEMP_C:g} C. Inputs ideal with a {EDGE * 1e12:.0f} ps edge. "
        f"Delay/slew at {C_DELAY * 1e15:.0f} fF per output, worst single-input arc "
        f"(50 % in to VDD/2 out; slew 10-90 % of the output's own swing). Levels at "
        f"{C_LOGIC * 1e15:.0f} fF plus a umpa_rinv_x1 input on reduced-swing outputs: "
        "swing_high = pass-network level (no keeper), swing_high_restored = with the keeper. "
        "keeper_static = I(VPWR) with the input high through an NMOS pass device after the "
        "keeper restored it; nokeeper_static = the same with the keeper removed; leak = "
        "I(VPWR) max over vectors with ideal inputs.", "",
        "| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for r in rows:
        lines.append("| " + " | ".join(r[c] for c in cols) + " |")
    fails = [r for r in results if not r.ok]
    if fails:
        lines += ["", "## Failures", ""] + [f"- {r.item} {r.check}: {r.detail}" for r in fails]
    path_md.write_text("\n".join(lines) + "\n")
