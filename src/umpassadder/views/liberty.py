"""Liberty (NLDM) views of the leaf cells from our own ngspice runs on extracted netlists.

Why not CharLib: charlib 1.0.0 (PyPI) pins ``numpy<2`` (the project needs numpy>=2 for
ortools), imports PySpice without declaring it, runs one simulator process per table
point and measures every output against rail-relative thresholds, so it cannot describe
the reduced-swing NMOS pass outputs.  docs/liberty.md has the details.

Conditions: SKY130 ``sky130.lib.spice`` corner tt or ss, VDD 3.3 V, 27 C (the kit's tt
and ss model corners carry no temperature of their own).  Netlist: the cell's committed
layout extracted by Magic with parasitic C (mode "c", as sim/cellsim's logic benches).
Not RC: on umpa_fa_mirror A->S (4 conditions, 12 fF, 5 slews, tt) the RC netlist moved the
delays by 0.1-0.7 % (rise) and 1.7-2.9 % (fall, RC slower) and took 2.5 x as long; with
RC the whole run did not fit in a few minutes.  The fall delays of the larger cells are
therefore a few % optimistic.

Two ngspice processes per cell and corner, one after the other:
  * the timing deck: one timing instance per (arc, sensitizing side-input condition); the
    input slews are applied one after the other in time windows (a warm-up window first,
    then one window per slew: the switching input rises at the start of the window and
    falls at its middle), so one transient per output load gives every (slew, load)
    point; step control: STEP_OPTIONS (why: views/libbench.py, beside it);
  * the static deck: capacitance instances, one per (input pin, state of the other
    inputs), outputs open, in one short transient; and one DC instance: an operating
    point per input vector (leakage per state).

Definitions (stated in the library header too):
  * delay: input 50 % VDD to output 50 % VDD (last crossing in the final direction
    within the half window);
  * settling: every output must have settled (within 2 % VDD between 70 % and 100 % of
    the half window) before the next edge, except a rising reduced-swing output: an
    NMOS pass node keeps charging by subthreshold conduction for ms, so it must only be
    past 50 % VDD and not fall back; the next (falling) edge starts from the level it
    reached after HALF_NS, the same in every window;
  * transition: 20-80 % VDD for full-swing outputs.  A reduced-swing output (NMOS pass
    node: umpa_n1 Y, umpa_n2 Y0/Y1) never reaches 80 % VDD; its transition is the
    20 %-50 % VDD time times 2 (the 20-80 ramp with the same slope through the part of
    the swing a receiving inverter switches in);
  * input ramps are linear 0-100 % over slew / 0.6;
  * a non-unate arc (mux select, XOR input) and every arc with several sensitizing
    conditions: delay and transition tables hold the worst (max) over the conditions,
    energy tables the mean;
  * internal energy per output transition = energy delivered by all sources of the
    instance (VPWR, the switching input, the side inputs held at VDD) from the input
    edge to the end of its half window, minus what a power tool books separately:
    C_load * VDD^2 for a rising output and C_pin * VDD^2 for a rising input.  For pass
    outputs the load charge comes through a data input, and a reduced-swing output only
    charges the load to ~2.3 V, so those energies are negative (a tool books more
    switching energy than such a net really takes);
  * pin capacitance: charge delivered into the pin over its edge (ramp 0.1 ns) / VDD,
    max over the states of the other inputs, rise and fall separately, outputs open.  A
    pass data input that is selected also carries the output node (and in a circuit the
    load behind it); the table arcs from a data input assume an ideal driver;
  * leakage: total static power delivered by all sources per input vector (DC operating
    point), and their mean as cell_leakage_power.

Tables: input_net_transition SLEWS_NS x total_output_net_capacitance LOADS_PF.
"""
from __future__ import annotations

import logging
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from umpassadder import cores
from umpassadder.libpaths import TREE_LIB
from umpassadder.cells import library
from umpassadder.cells.arcs import Arc, arcs
from umpassadder.cells.library import CellSpec
from umpassadder.errors import CheckFailed
from umpassadder.sim import ngspice
from umpassadder.sim.cellbench import extract_cell
from umpassadder.tech import corners as cn
from umpassadder.sim.netlist import Subckt
from umpassadder.views.libbench import (  # noqa: F401  (the grid and step: lib.SLEWS_NS, ...)
    CAP_RAW, CAP_SLEW_NS, HALF_NS, LOADS_PF, RAMP, SLEW_HI, SLEW_LO, SLEWS_NS, STEP_OPTIONS,
    T_EDGE_NS, TMAX_PS, TSTEP_PS, WARM_SLEW_NS, CapInst, CharBench, TimingInst, _deck,
    _ramp_edges, _raw, _static_deck, build_bench, build_static_bench)
from umpassadder.views.libfunc import Cond, conditions

log = logging.getLogger(__name__)

CORNERS = cn.ALL            # tt, ss at 3.3 V; tt 5.0 V, ss 4.5 V (tech/corners.py)
LIB_DIR = TREE_LIB
LIB_NAME = "umpa_hv_{tag}"                      # tag: tt_3v30, ss_4v50 (cn.tag)
SETTLE_FRAC = 0.02                              # output settled by the half window's end (x VDD)
DIGITS = 5                                      # significant digits in the .lib
MID = (2, 2)                                    # middle table point (slew, load index)


def lib_path(corner: str, folder: Path = LIB_DIR) -> Path:
    """The cell Liberty file of a corner in ``folder``."""
    return folder / f"{library_name(corner)}.lib"


def library_name(corner: str) -> str:
    """The cell library's name at a corner: ``umpa_hv_tt_3v30``."""
    return LIB_NAME.format(tag=cn.tag(corner))


def check_corner(corner: str) -> str:
    """``corner`` if known, else a UserError naming the known ones."""
    return cn.check(corner)



# ---------------------------------------------------------------- measuring

@dataclass
class ArcTables:
    """One arc's tables over slew x load: delays, transitions (ns), energies (pJ)."""

    arc: Arc
    conds: list[Cond]
    cell_rise: np.ndarray        # ns  [slew, load]
    cell_fall: np.ndarray
    rise_tr: np.ndarray          # ns
    fall_tr: np.ndarray
    rise_e: np.ndarray           # pJ
    fall_e: np.ndarray


@dataclass
class CellChar:
    """A cell characterised at one corner: arcs, pin capacitances, leakage."""

    name: str
    corner: str
    arcs: list[ArcTables] = field(default_factory=list)
    cap_rise: dict[str, float] = field(default_factory=dict)    # pF
    cap_fall: dict[str, float] = field(default_factory=dict)
    leak: list[tuple[dict[str, int], float]] = field(default_factory=list)   # nW per vector
    seconds: float = 0.0
    levels: dict[str, float] = field(default_factory=dict)      # reduced-swing high, V


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoidal integral of ``y(t)`` from ``t0`` to ``t1``."""
    m = (t >= t0) & (t <= t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def last_cross(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float,
                rising: bool) -> float | None:
    """Time of the last crossing of ``level`` between ``t0`` and ``t1`` (None: none)."""
    xs = ngspice.crossings(t, v, level, t0, t1, rising=rising)
    return xs[-1] if xs else None


def _get(raw: dict[str, np.ndarray], name: str, where: str) -> np.ndarray:
    key = name.lower()
    key = key[2:-1] if key.startswith("v(") else key
    if key not in raw:
        raise CheckFailed(f"ngspice wrote no vector {name!r} ({where})")
    return raw[key]


def measure(spec: CellSpec, cb: CharBench, raws: list[dict[str, np.ndarray]],
            static: CharBench, static_raw: dict[str, np.ndarray] | None, stdout: str,
            corner: str, cap_pf: dict[str, float] | None = None) -> CellChar:
    """Tables from finished runs: the timing deck (one raw per load) and the static deck
    (its raw and its printed operating points).  ``cap_pf``: pin capacitances to book in
    the energy (default: those measured in the static deck)."""
    cc = CellChar(spec.name, corner)
    half = HALF_NS * 1e-9
    vdd = cb.bench.vdd
    settle_tol = SETTLE_FRAC * vdd
    where = f"{spec.name} {corner}"
    if static.caps:
        r0 = static_raw or {}
        t = _get(r0, "time", where)
        for ci in static.caps:
            i = _get(r0, ci.meter, where)
            t0 = T_EDGE_NS * 1e-9
            qr = integral(t, i, t0, t0 + half)
            qf = -integral(t, i, t0 + half, t0 + 2 * half)
            cc.cap_rise[ci.pin] = max(cc.cap_rise.get(ci.pin, -1.0), qr / vdd * 1e12)
            cc.cap_fall[ci.pin] = max(cc.cap_fall.get(ci.pin, -1.0), qf / vdd * 1e12)
    caps = cap_pf if cap_pf is not None else {p: max(cc.cap_rise[p], cc.cap_fall[p])
                                               for p in cc.cap_rise}
    edges = _ramp_edges(cb.slews)[1:]
    ns, nl = len(cb.slews), len(cb.loads)
    by_arc: dict[Arc, list[TimingInst]] = {}
    for ti in cb.timing:
        by_arc.setdefault(ti.cond.arc, []).append(ti)
    problems: list[str] = []
    for arc, insts in by_arc.items():
        nc = len(insts)
        shape = (nc, ns, nl)
        d = {k: np.full(shape, np.nan) for k in ("dr", "df", "tr", "tf", "er", "ef")}
        red = arc.out in spec.reduced_swing
        for ti in insts:
            for li, raw in enumerate(raws):
                t = raw["time"]
                v = _get(raw, ti.out_node, where)
                vin = _get(raw, ti.src_node, where)
                power = np.zeros_like(t)
                for m in ti.meters:
                    cur = _get(raw, m, where)
                    if m == ti.supply:
                        power += vdd * (-cur)
                    elif m.endswith("_sw)"):
                        power += vin * cur
                    else:
                        power += vdd * cur
                cload = cb.loads[li] * 1e-12
                for si, (t0, dur) in enumerate(edges):
                    for ts, in_rise in ((t0, True), (t0 + half, False)):
                        out_rise = in_rise == ti.cond.positive
                        tag = (f"{arc.pin}->{arc.out} {ti.name} slew {cb.slews[si]} load "
                               f"{cb.loads[li]} {'rise' if out_rise else 'fall'}")
                        tin = ts + dur / 2
                        tend = ts + half
                        tc = last_cross(t, v, vdd / 2, ts, tend, out_rise)
                        vend = float(np.interp(tend, t, v))
                        vmid = float(np.interp(ts + 0.7 * half, t, v))
                        if tc is None:
                            problems.append(f"{tag}: no 50 % crossing")
                            continue
                        if red and out_rise:
                            # an NMOS pass node never settles in ns (subthreshold charging
                            # goes on for ms): it must be past 50 % and not fall back
                            if vend < vmid - settle_tol or vend <= vdd / 2:
                                problems.append(f"{tag}: pass level fell back "
                                                f"({vmid:.3f} -> {vend:.3f} V)")
                        elif abs(vend - vmid) > settle_tol:
                            problems.append(f"{tag}: not settled ({vmid:.3f} -> {vend:.3f} V)")
                        t20 = last_cross(t, v, SLEW_LO * vdd, ts, tend, out_rise)
                        if red:
                            tr = abs(tc - t20) * 2 if t20 is not None else np.nan
                        else:
                            t80 = last_cross(t, v, SLEW_HI * vdd, ts, tend, out_rise)
                            tr = abs(t80 - t20) if t20 is not None and t80 is not None else np.nan
                        if tr != tr:
                            problems.append(f"{tag}: no transition")
                        energy = integral(t, power, ts, tend)
                        energy -= cload * vdd ** 2 if out_rise else 0.0
                        energy -= caps.get(arc.pin, 0.0) * 1e-12 * vdd ** 2 if in_rise else 0.0
                        key = "r" if out_rise else "f"
                        d["d" + key][ti.ci, si, li] = (tc - tin) * 1e9
                        d["t" + key][ti.ci, si, li] = tr * 1e9
                        d["e" + key][ti.ci, si, li] = energy * 1e12
                        if red and out_rise:
                            cc.levels[arc.out] = min(cc.levels.get(arc.out, vdd), vend)
        for k, a in d.items():
            if np.isnan(a).any():
                problems.append(f"{arc.pin}->{arc.out}: {k} table incomplete")
        cc.arcs.append(ArcTables(
            arc, [ti.cond for ti in sorted(insts, key=lambda x: x.ci)],
            np.max(d["dr"], axis=0), np.max(d["df"], axis=0),
            np.max(d["tr"], axis=0), np.max(d["tf"], axis=0),
            np.mean(d["er"], axis=0), np.mean(d["ef"], axis=0)))
    if problems:
        more = f" (+{len(problems) - 3} more)" if len(problems) > 3 else ""
        raise CheckFailed(f"{spec.name} {corner}: " + "; ".join(problems[:3]) + more)
    lk: dict[tuple[int, str], float] = {}
    for ln in stdout.splitlines():
        tok = ln.split()
        if len(tok) == 4 and tok[0] == "UMPA_LK":
            lk[(int(tok[1]), tok[2])] = float(tok[3])
    for k, (vec, _) in enumerate(spec.truth_table() or [({}, {})]):
        if (k, "vp_s") not in lk:
            continue
        p = vdd * -lk[(k, "vp_s")]
        p += sum(vec[i] * vdd * -lk[(k, f"vdc_{i.lower()}")] for i in spec.inputs)
        cc.leak.append((vec, p * 1e9))
    return cc


# Magic extraction with parasitic C (see the module docstring for why not RC)
EXTRACT_MODE = "c"


def netlist(name: str, work: Path, search: list[Path] | None = None) -> Subckt:
    """The cell's committed layout, extracted with parasitic C."""
    spec = library.spec(name)
    return extract_cell(name, [Path(p) for p in (search or [spec.folder])], work / EXTRACT_MODE,
                    EXTRACT_MODE)


def characterise(name: str, corner: str, work: Path, arcs_: list[Arc] | None = None,
                 slews: tuple[float, ...] = SLEWS_NS, loads: tuple[float, ...] = LOADS_PF,
                 caps: bool = True, leakage: bool = True,
                 cap_pf: dict[str, float] | None = None) -> CellChar:
    """Two ngspice processes, one after the other: every requested table point of one cell
    at one corner (the timing deck), its pin capacitances and leakage (the static deck);
    step control: STEP_OPTIONS, TMAX_PS (views/libbench.py)."""
    check_corner(corner)
    spec = library.spec(name)
    t0 = time.monotonic()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sub = netlist(name, work)
    cb = build_bench(spec, sub, corner, arcs_, slews, loads)
    st = build_static_bench(spec, sub, corner, caps=caps and bool(spec.inputs),
                            leakage=leakage)
    for f in [_raw(li) for li in range(len(loads))] + [CAP_RAW]:
        (work / f).unlink(missing_ok=True)
    raws = []
    if cb.vectors:
        ngspice.run_deck(_deck(cb), work, f"{name}_{corner}", timeout=1800)
        for li in range(len(loads)):
            if not (work / _raw(li)).exists():
                raise CheckFailed(f"ngspice wrote no {_raw(li)} ({work})")
            raws.append(ngspice.read_raw(work / _raw(li)))
    stdout, static_raw = "", None
    if st.vectors or st.bench.control:
        run = ngspice.run_deck(_static_deck(st), work, f"{name}_{corner}_static", timeout=1800)
        stdout = run.stdout
        if st.vectors:
            if not (work / CAP_RAW).exists():
                raise CheckFailed(f"ngspice wrote no {CAP_RAW} ({work})")
            static_raw = ngspice.read_raw(work / CAP_RAW)
    cc = measure(spec, cb, raws, st, static_raw, stdout, corner, cap_pf)
    cc.seconds = time.monotonic() - t0
    log.info("%s %s characterised in %.1f s (%d timing, %d capacitance instances)", name,
             corner, cc.seconds, len(cb.timing), len(st.caps))
    return cc


@dataclass
class RawCell:
    """A cell group characterised elsewhere (the flop: ``views.flop_liberty``), as text,
    with the characterisation it was written from (``char``: its FlopChar)."""
    name: str
    corner: str
    text: str
    templates: list[str]
    seconds: float = 0.0
    char: object = None


def _job(args: tuple[str, str, str]) -> "CellChar | RawCell":
    name, corner, work = args
    if library.spec(name).kind == "flop":
        from umpassadder.views import flop_liberty
        t0 = time.monotonic()
        fc = flop_liberty.characterise(name, corner, Path(work))     # as flop_cell does
        return RawCell(name, corner, flop_liberty.cell_group(fc), flop_liberty.templates(),
                       time.monotonic() - t0, fc)
    return characterise(name, corner, Path(work))


def characterise_all(corners: tuple[str, ...], work: Path, names: list[str] | None = None,
                     jobs: int | None = None) -> "dict[str, list[CellChar | RawCell]]":
    """Every (cell, corner) in parallel processes; returns corner -> cells in library order."""
    names = list(names or library.CELL_NAMES)
    # biggest benches first so the pool drains evenly (the flop's benches are the longest)
    size = {n: 10 ** 6 if library.spec(n).kind == "flop" else
            sum(len(conditions(library.spec(n), a)) for a in arcs(library.spec(n))) *
            len(library.spec(n).inputs or "x") for n in names}
    tasks = sorted(((n, c, str(Path(work) / c / n)) for c in corners for n in names),
                   key=lambda x: -size[x[0]])
    jobs = cores.jobs(jobs, len(tasks))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        res = list(pool.map(_job, tasks))
    out: dict[str, list[CellChar]] = {c: [] for c in corners}
    got = {(r.name, r.corner): r for r in res}
    for c in corners:
        out[c] = [got[(n, c)] for n in names]
    return out
