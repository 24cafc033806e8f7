"""Liberty (NLDM) view of the flip-flop umpa_dfxtp_x1 from our own ngspice runs.

The combinational writer (views/liberty.py) has no sequential cell; this module
characterises the flop and returns its ``cell (...) { ... }`` group in the same units,
conventions and templates (``delay_5x5`` / ``energy_5x5`` over ``liberty.SLEWS_NS`` x
``liberty.LOADS_PF``), plus two templates of its own (``templates()``).  To put the flop
into the library files, the writer calls, per corner:

    text = flop_liberty.flop_cell("umpa_dfxtp_x1", corner, work)   # characterise + text
    header += flop_liberty.templates()                             # once per library

Conditions as views/liberty.py: SKY130 ``sky130.lib.spice`` tt or ss, VDD 3.3 V, 27 C,
the committed layout extracted by Magic with parasitic C (not RC, as the other cells;
sim/flopsim.py measured C and RC clock-to-Q within 2 % at the anchor point).  Input
ramps are linear 0-100 % over slew / 0.6; delays 50 % -> 50 % VDD; transitions 20-80 %;
time-step control as views/libbench.py (``STEP_OPTIONS``, ``TMAX_PS``) in the clock-to-Q
and pin benches; the setup / hold searches keep sim/flopsim.py's (50 ps maximum step,
ngspice's default tolerances): with the finer control each search round of 96 flop
instances took 4 minutes instead of a few seconds' share, the flop 16 minutes per corner.
Measured at tt 3.3 V and ss 4.5 V, the finer control moved the setup / hold tables by
at most 17.5 ps except one point (setup, D rising, 68 ps): the constraint tables are
known to that accuracy only.

What is characterised (four kinds of ngspice runs):
  * clock-to-Q (``rising_edge`` arc CLK -> Q): one instance per output load
    (``LOADS_PF``), all driven by one clock whose rising and falling edges take each
    slew of ``SLEWS_NS`` in turn (clock period 10 ns); per slew four cycles: D = 1
    captured (Q rises), D = 1 again (Q stays), D = 0 (Q falls), D = 0 again (Q stays).  D
    moves 2.5 ns before the edge with a 0.15 ns edge.  cell_rise / cell_fall: CLK 50 % to
    the last Q 50 % crossing within the half period; rise / fall_transition 20-80 %.  Q
    must have settled (within 2 % VDD between 70 % and 100 % of the half period).
  * internal energy (pJ), as views/liberty.py books it: everything all sources of the
    instance deliver (VPWR, CLK, D) from the clock edge to the end of its half period,
    minus C_load * VDD^2 for a rising Q and C_CLK * VDD^2 for a rising CLK.  Q pin,
    related_pin CLK: rise_power / fall_power over CLK slew x load (the cycles where Q
    changes).  CLK pin (Q does not change): rise_power from the rising edges where Q
    stays (mean of Q = 0 and Q = 1), fall_power from the falling edges (before which D
    did not move); 1-D over the CLK slew (``passive_energy_5``).  D pin: D toggling with
    CLK held low (master transparent, ``when : "!CLK"``) and held high (``when : "CLK"``),
    each slew of ``SLEWS_NS`` in its own window, minus C_D * VDD^2 for a rising D.
  * pin capacitance: charge into the pin over a 0.1 ns edge / VDD, rise and fall, max
    over the states of the other input (D: CLK low and high; CLK: D low and high).
  * setup_rising and hold_rising of D against CLK: tables ``constraint_3x3`` over CLK
    slew (related_pin_transition) x D slew (constrained_pin_transition) at
    ``CONS_SLEWS_NS`` (0.05, 0.4, 1.5 ns), Q loaded with 10 fF; rise_constraint = the
    constrained D edge rising (setup: D rising into a 1; hold: D rising after the edge
    out of a captured 0), fall_constraint = falling.  Each point by sim/flopsim.py's
    ``constraint_search`` (failure: Q does not cross VDD/2 towards the new value exactly
    once within 3.5 ns of the edge, does not end within 10 % of the rail, or its
    clock-to-Q exceeds 1.10 x the reference's; 4 rounds of 8 offsets, < 2 ps).
  * leakage: total static power of all sources (nW) in each of the eight (CLK, D, IQ)
    states, from flopsim's DC path (``leakage_power`` with ``when``), and their mean as
    cell_leakage_power.

Not characterised: minimum clock pulse widths (no ``min_pulse_width``); the arcs hold for
the clock periods of the benches (40 ns; 10 ns for setup / hold).
"""
from __future__ import annotations

import logging
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from umpassadder.cells import library
from umpassadder.cells.library import CellSpec
from umpassadder.errors import CheckFailed
from umpassadder.sim import flopsim as fs
from umpassadder.sim import ngspice
from umpassadder.sim.cellbench import Bench, extract_cell, place
from umpassadder.tech import corners as cn
from umpassadder.sim.netlist import Subckt
from umpassadder.views import liberty as lib
from umpassadder.views import libfunc
from umpassadder.views import libwrite

log = logging.getLogger(__name__)

CELL = "umpa_dfxtp_x1"
HALF = lib.HALF_NS * 1e-9                  # half clock period (as liberty.py's windows)
P = 2 * HALF
D_SLEW = 0.15e-9                           # D edges of the clock-to-Q bench
D_LEAD = 2.5e-9                            # D moves this long before a clock edge
CAP_SLEW = lib.CAP_SLEW_NS * 1e-9
STEP_TMAX = lib.TMAX_PS * 1e-12            # time-step control as views/liberty.py's benches
CONS_SLEWS_NS = (0.05, 0.4, 1.5)
CONS_LOAD = 10e-15
N = len(lib.SLEWS_NS), len(lib.LOADS_PF)
T_DELAY, T_ENERGY = f"delay_{N[0]}x{N[1]}", f"energy_{N[0]}x{N[1]}"
T_CONS = f"constraint_{len(CONS_SLEWS_NS)}x{len(CONS_SLEWS_NS)}"
T_PASSIVE = f"passive_energy_{N[0]}"


def templates() -> list[str]:
    """The template lines the flop adds to a library header (after liberty.py's own)."""
    return [
        f"  lu_table_template ({T_CONS}) {{",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f"    index_1 ({libwrite.row(CONS_SLEWS_NS)});", f"    index_2 ({libwrite.row(CONS_SLEWS_NS)});",
        "  }",
        f"  power_lut_template ({T_PASSIVE}) {{",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({libwrite.row(lib.SLEWS_NS)});",
        "  }",
    ]


def template_names() -> list[str]:
    """Names of every template the flop's cell group uses (liberty.py defines the first two)."""
    return [T_DELAY, T_ENERGY, T_CONS, T_PASSIVE]


@dataclass
class FlopChar:
    """The flip-flop's characterised tables at one corner (clock to Q delays,
    transitions, energies, setup / hold)."""

    name: str
    corner: str
    cell_rise: np.ndarray = field(default_factory=lambda: np.zeros(N))   # ns [slew, load]
    cell_fall: np.ndarray = field(default_factory=lambda: np.zeros(N))
    rise_tr: np.ndarray = field(default_factory=lambda: np.zeros(N))
    fall_tr: np.ndarray = field(default_factory=lambda: np.zeros(N))
    rise_e: np.ndarray = field(default_factory=lambda: np.zeros(N))     # pJ
    fall_e: np.ndarray = field(default_factory=lambda: np.zeros(N))
    clk_rise_e: np.ndarray = field(default_factory=lambda: np.zeros(N[0]))
    clk_fall_e: np.ndarray = field(default_factory=lambda: np.zeros(N[0]))
    d_e: dict[str, tuple[np.ndarray, np.ndarray]] = field(default_factory=dict)  # when -> (rise, fall)
    cap_rise: dict[str, float] = field(default_factory=dict)            # pF
    cap_fall: dict[str, float] = field(default_factory=dict)
    setup: dict[str, np.ndarray] = field(default_factory=dict)          # rise/fall: ns [clk, d]
    hold: dict[str, np.ndarray] = field(default_factory=dict)
    leak: list[tuple[dict[str, int], float]] = field(default_factory=list)   # state, nW
    notes: list[str] = field(default_factory=list)
    seconds: float = 0.0


# ---------------------------------------------------------------- benches

def _meters(b: Bench, inst: str, clk: str, d: str) -> tuple[str, str]:
    """Metered CLK and D connections of an instance: (clk node, d node)."""
    b.lines += [f"Vmc_{inst} {clk} {inst}_clk 0", f"Vmd_{inst} {d} {inst}_d 0"]
    return f"{inst}_clk", f"{inst}_d"


def _power(raw: dict[str, np.ndarray], inst: str, clk: str, d: str, vdd: float) -> np.ndarray:
    """Power delivered by all sources of an instance (W, over time)."""
    return (vdd * -raw[f"i(vp_{inst})"] + raw[clk] * raw[f"i(vmc_{inst})"]
            + raw[d] * raw[f"i(vmd_{inst})"])


def _clock_schedule() -> tuple[list, list, list[tuple[int, float, float, int, int]]]:
    """CLK and D edges of the clock-to-Q bench and its cycles (slew index, edge time,
    ramp, D captured, Q before)."""
    clk_e, d_e, cycles = [], [], []
    q, d = 0, 0
    t = HALF
    r0 = fs.ramp(lib.SLEWS_NS[1] * 1e-9)
    clk_e += [(t, 1, r0), (t + HALF, 0, r0)]             # initialising cycle: D = 0
    for si, s in enumerate(lib.SLEWS_NS):
        rp = fs.ramp(s * 1e-9)
        for dv in (1, 1, 0, 0):
            t += P
            if dv != d:
                d_e.append((t - D_LEAD, dv, fs.ramp(D_SLEW)))
            clk_e += [(t, 1, rp), (t + HALF, 0, rp)]
            cycles.append((si, t, rp, dv, q))
            q, d = dv, dv
    return clk_e, d_e, cycles


def _clk_q(spec: CellSpec, sub: Subckt, corner: str, work: Path, fc: FlopChar,
           cap_clk: float) -> None:
    vdd = cn.vdd(corner)
    b = Bench(vdd=vdd)
    b.lines += fs.header(spec, corner, "Liberty clock-to-Q bench", lib.STEP_OPTIONS)
    b.lines.append(sub.text("dut"))
    clk_e, d_e, cycles = _clock_schedule()
    b.lines += [f"Vclk clk 0 {fs.pwl(0, clk_e, vdd)}", f"Vd d 0 {fs.pwl(0, d_e, vdd)}"]
    qs = []
    for li, load in enumerate(lib.LOADS_PF):
        inst = f"k{li}"
        c, d = _meters(b, inst, "clk", "d")
        qs.append(fs.place_flop(b, inst, sub, "dut", c, d, load * 1e-12))
    vecs = ["v(clk)", "v(d)"] + [f"v({q})" for q in qs] + sorted(b.supplies.values())
    vecs += [f"i(vm{k}_k{li})" for li in range(N[1]) for k in "cd"]
    tstop = cycles[-1][1] + P
    run = ngspice.run_deck(fs.deck(b, tstop, "clkq.raw", vecs, STEP_TMAX), work,
                           f"{spec.name}_{corner}_clkq", raw="clkq.raw")
    raw, t = run.vectors, run.v("time")
    problems: list[str] = []
    clk_rise = np.zeros((N[0], 2, N[1]))
    clk_fall = np.zeros((N[0], 2, N[1]))
    for li, load in enumerate(lib.LOADS_PF):
        inst, q = f"k{li}", raw[qs[li]]
        pw = _power(raw, inst, "clk", "d", vdd)
        stays = {si: 0 for si in range(N[0])}
        falls = {si: 0 for si in range(N[0])}
        for si, te, rp, dv, q0 in cycles:
            t0, tend = te - rp / 2, te - rp / 2 + HALF
            e = lib.integral(t, pw, t0, tend) - cap_clk * 1e-12 * vdd ** 2
            vend = float(np.interp(tend, t, q))
            vmid = float(np.interp(t0 + 0.7 * HALF, t, q))
            tag = f"slew {lib.SLEWS_NS[si]} load {load} edge {te * 1e9:.1f} ns"
            if (abs(vend - dv * vdd) > fs.RAIL_FRAC * vdd
                    or abs(vend - vmid) > lib.SETTLE_FRAC * vdd):
                problems.append(f"{tag}: Q {vmid:.3f} -> {vend:.3f} V (want {dv})")
                continue
            if dv != q0:
                tc = lib.last_cross(t, q, vdd / 2, t0, tend, bool(dv))
                t20 = lib.last_cross(t, q, lib.SLEW_LO * vdd, t0, tend, bool(dv))
                t80 = lib.last_cross(t, q, lib.SLEW_HI * vdd, t0, tend, bool(dv))
                if tc is None or t20 is None or t80 is None:
                    problems.append(f"{tag}: no Q edge")
                    continue
                if dv:
                    fc.cell_rise[si, li] = (tc - te) * 1e9
                    fc.rise_tr[si, li] = abs(t80 - t20) * 1e9
                    fc.rise_e[si, li] = (e - load * 1e-12 * vdd ** 2) * 1e12
                else:
                    fc.cell_fall[si, li] = (tc - te) * 1e9
                    fc.fall_tr[si, li] = abs(t80 - t20) * 1e9
                    fc.fall_e[si, li] = e * 1e12
            else:
                clk_rise[si, stays[si], li] = e * 1e12
                stays[si] += 1
                # the falling edge before the next cycle: D does not move in it
                f0 = te + HALF - rp / 2
                clk_fall[si, falls[si], li] = lib.integral(t, pw, f0 - P, f0 - P + HALF) * 1e12
                falls[si] += 1
    if problems:
        raise CheckFailed(f"{spec.name} {corner} clock-to-Q: " + "; ".join(problems[:3]))
    # Q does not change in these: the load does not matter; the mean over states and loads
    fc.clk_rise_e = clk_rise.mean(axis=(1, 2))
    fc.clk_fall_e = clk_fall.mean(axis=(1, 2))


def _pins(spec: CellSpec, sub: Subckt, corner: str, work: Path, fc: FlopChar) -> None:
    """Pin capacitances and the D pin's internal energy (CLK held low / high)."""
    vdd = cn.vdd(corner)
    b = Bench(vdd=vdd)
    b.lines += fs.header(spec, corner, "Liberty pin bench", lib.STEP_OPTIONS)
    b.lines.append(sub.text("dut"))
    rc = fs.ramp(CAP_SLEW)
    t0 = lib.T_EDGE_NS * 1e-9 + rc / 2
    b.lines.append(f"Vcap cap 0 {fs.pwl(0, [(t0, 1, rc), (t0 + HALF, 0, rc)], vdd)}")
    caps = []
    for pin, other in (("D", "CLK"), ("CLK", "D")):
        for v in (0, 1):
            inst = f"c{pin.lower()}{v}"
            b.lines.append(f"Vm_{inst} cap {inst}_pin 0")
            ports = {pin: f"{inst}_pin", other: "vdd" if v else "0"}
            q = f"{inst}_q"
            place(b, inst, sub, "dut", {"VPWR": "vdd", "VGND": "0", "VPB": "vdd",
                                         "VNB": "0", "Q": q, **ports})
            caps.append((pin, inst))
    # D energy: each slew in its own window (rise at the start, fall at the middle)
    d_e, t = [], 0.0
    wins = []
    for s in lib.SLEWS_NS:
        rp = fs.ramp(s * 1e-9)
        t += 2 * HALF
        d_e += [(t, 1, rp), (t + HALF, 0, rp)]
        wins.append((t, rp))
    b.lines.append(f"Vdt dt 0 {fs.pwl(0, d_e, vdd)}")
    for v in (0, 1):
        inst = f"e{v}"
        b.lines.append(f"Vc_{inst} {inst}_clkv 0 {v * vdd:g}")
        c, d = _meters(b, inst, f"{inst}_clkv", "dt")
        fs.place_flop(b, inst, sub, "dut", c, d, 0.0)
    vecs = [f"i(vm_{inst})" for _p, inst in caps] + ["v(dt)", "v(e0_clkv)", "v(e1_clkv)"]
    vecs += [f"i({k}_e{v})" for v in (0, 1) for k in ("vp", "vmc", "vmd")]
    tstop = t + 2 * HALF
    run = ngspice.run_deck(fs.deck(b, tstop, "pins.raw", vecs, STEP_TMAX), work,
                           f"{spec.name}_{corner}_pins", raw="pins.raw")
    raw, tt = run.vectors, run.v("time")
    for pin, inst in caps:
        i = raw[f"i(vm_{inst})"]
        a = t0 - rc / 2
        qr = lib.integral(tt, i, a, a + HALF)
        qf = -lib.integral(tt, i, a + HALF, a + 2 * HALF)
        fc.cap_rise[pin] = max(fc.cap_rise.get(pin, -1.0), qr / vdd * 1e12)
        fc.cap_fall[pin] = max(fc.cap_fall.get(pin, -1.0), qf / vdd * 1e12)
    cap_d = max(fc.cap_rise["D"], fc.cap_fall["D"])
    for v, when in ((0, "!CLK"), (1, "CLK")):
        inst = f"e{v}"
        pw = _power(raw, inst, f"{inst}_clkv", "dt", vdd)
        rise, fall = np.zeros(N[0]), np.zeros(N[0])
        for si, (tw, rp) in enumerate(wins):
            a = tw - rp / 2
            rise[si] = (lib.integral(tt, pw, a, a + HALF) - cap_d * 1e-12 * vdd ** 2) * 1e12
            fall[si] = lib.integral(tt, pw, a + HALF, a + 2 * HALF) * 1e12
        fc.d_e[when] = (rise, fall)


def _constraints(spec: CellSpec, sub: Subckt, corner: str, work: Path, fc: FlopChar) -> None:
    """Setup and hold over CLK slew x D slew: one search per CLK slew, side by side."""
    n = len(CONS_SLEWS_NS)

    def one(ci: int) -> list[fs.Test]:
        cs = CONS_SLEWS_NS[ci] * 1e-9
        tests = [fs.Test(kind, rising, cs, ds * 1e-9, CONS_LOAD)
                 for kind in ("setup", "hold") for rising in (True, False)
                 for ds in CONS_SLEWS_NS]
        return fs.constraint_search(spec, sub, corner, work / f"clk{ci}", tests, tag=f"_c{ci}")

    with ThreadPoolExecutor(max_workers=n) as pool:
        results = list(pool.map(one, range(n)))
    for kind, store in (("setup", fc.setup), ("hold", fc.hold)):
        for d_rising, key in ((True, "rise"), (False, "fall")):
            arr = np.zeros((n, n))
            for ci, tests in enumerate(results):
                for tst in tests:
                    if tst.kind == kind and tst.d_rising == d_rising:
                        di = CONS_SLEWS_NS.index(round(tst.d_slew * 1e9, 6))
                        arr[ci, di] = tst.value * 1e9
                        fc.notes += [f"{tst.name} clk {CONS_SLEWS_NS[ci]} d "
                                     f"{CONS_SLEWS_NS[di]}: {x}" for x in tst.notes]
            store[key] = arr


def _leakage(spec: CellSpec, sub: Subckt, corner: str, work: Path, fc: FlopChar) -> None:
    vdd = cn.vdd(corner)
    b = Bench(vdd=vdd)
    b.lines += fs.header(spec, corner, "Liberty leakage (DC path)") + [sub.text("dut_c")]
    fs.add_leakage(b, sub)
    ctl = [".control", "set filetype=binary"] + b.control + [".endc", ".end"]
    ngspice.run_deck("\n".join(b.lines + ctl) + "\n", work, f"{spec.name}_{corner}_leak")
    leak = fs.read_leakage(work, vdd)
    errors: list[str] = []
    fs.held_problems(leak, errors, vdd)
    if errors:
        raise CheckFailed(f"{spec.name} {corner}: " + "; ".join(errors))
    for (clk, d, iq), lk in sorted(leak.items()):
        fc.leak.append(({"CLK": clk, "D": d, "IQ": iq}, lk.power * 1e9))


def characterise(name: str, corner: str, work: Path, search: list[Path] | None = None) -> FlopChar:
    """Every table of the flop at ``corner`` (see the module docstring)."""
    lib.check_corner(corner)
    spec = library.spec(name)
    if spec.kind != "flop":
        raise CheckFailed(f"{name} is no flip-flop (kind {spec.kind!r})")
    t0 = time.monotonic()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sub = extract_cell(name, [Path(p) for p in (search or [spec.folder])], work / "c", "c")
    fc = FlopChar(name, corner)
    _pins(spec, sub, corner, work / "pins", fc)
    cap_clk = max(fc.cap_rise["CLK"], fc.cap_fall["CLK"])
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(_clk_q, spec, sub, corner, work / "clkq", fc, cap_clk),
                pool.submit(_constraints, spec, sub, corner, work / "cons", fc),
                pool.submit(_leakage, spec, sub, corner, work / "leak", fc)]
        for j in jobs:
            j.result()
    fc.seconds = time.monotonic() - t0
    log.info("%s %s characterised in %.0f s", name, corner, fc.seconds)
    return fc


# ---------------------------------------------------------------- writing

def _table2(kind: str, template: str, arr: np.ndarray, i1, i2, ind: str) -> list[str]:  # type: ignore[no-untyped-def]
    return libwrite.table(kind, template, arr, ind, tuple(i1), tuple(i2))


def _table1(kind: str, template: str, vals: np.ndarray, i1, ind: str) -> list[str]:  # type: ignore[no-untyped-def]
    return [f"{ind}{kind} (\"{template}\") {{", f"{ind}  index_1 ({libwrite.row(i1)});",
            f"{ind}  values ({libwrite.row(vals)});", f"{ind}}}"]


def cell_group(fc: FlopChar) -> str:
    """The ``cell (...) { ... }`` group of a characterised flop (two-space indented, as a
    group inside ``library``)."""
    from umpassadder.cells.generate import drawing
    spec = library.spec(fc.name)
    dr, _ = drawing(fc.name)
    area = dr.width * dr.height / 1e6
    ports = libfunc.cdl_ports(spec)
    bias = [p for p in ("VPB", "VNB") if p in ports]
    x = spec.extra
    L = [f"  cell ({fc.name}) {{", f"    area : {libwrite.num(area)};",
         f"    /* {spec.function}; clock-to-Q, setup and hold: views/flop_liberty.py */"]
    if fc.leak:
        L.append(f"    cell_leakage_power : {libwrite.num(sum(p for _, p in fc.leak) / len(fc.leak))};")
        for st, p in fc.leak:
            when = "&".join(k if st[k] else f"!{k}" for k in ("CLK", "D", "IQ"))
            L += ["    leakage_power () {", f"      when : \"{when}\";",
                  f"      value : {libwrite.num(p)};", "    }"]
    L += [f"    ff ({x['state']}, {x['state_n']}) {{", f"      next_state : \"{x['next_state']}\";",
          f"      clocked_on : \"{x['clocked_on']}\";", "    }"]
    rel = ["      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
    ind = "        "
    # D: capacitance, setup / hold, internal power
    cr, cf = fc.cap_rise["D"], fc.cap_fall["D"]
    L += ["    pin (D) {", "      direction : input;", f"      capacitance : {libwrite.num(max(cr, cf))};",
          f"      rise_capacitance : {libwrite.num(cr)};", f"      fall_capacitance : {libwrite.num(cf)};",
          f"      max_transition : {libwrite.num(lib.SLEWS_NS[-1])};"] + rel
    for kind, store in (("setup_rising", fc.setup), ("hold_rising", fc.hold)):
        L += ["      timing () {", "        related_pin : \"CLK\";", f"        timing_type : {kind};"]
        L += _table2("rise_constraint", T_CONS, store["rise"], CONS_SLEWS_NS, CONS_SLEWS_NS, ind)
        L += _table2("fall_constraint", T_CONS, store["fall"], CONS_SLEWS_NS, CONS_SLEWS_NS, ind)
        L.append("      }")
    for when, (rise, fall) in sorted(fc.d_e.items()):
        L += ["      internal_power () {", f"        when : \"{when}\";"]
        L += _table1("rise_power", T_PASSIVE, rise, lib.SLEWS_NS, ind)
        L += _table1("fall_power", T_PASSIVE, fall, lib.SLEWS_NS, ind)
        L.append("      }")
    L.append("    }")
    # CLK
    cr, cf = fc.cap_rise["CLK"], fc.cap_fall["CLK"]
    L += ["    pin (CLK) {", "      direction : input;", "      clock : true;",
          f"      capacitance : {libwrite.num(max(cr, cf))};",
          f"      rise_capacitance : {libwrite.num(cr)};", f"      fall_capacitance : {libwrite.num(cf)};",
          f"      max_transition : {libwrite.num(lib.SLEWS_NS[-1])};"] + rel
    L += ["      internal_power () {"]
    L += _table1("rise_power", T_PASSIVE, fc.clk_rise_e, lib.SLEWS_NS, ind)
    L += _table1("fall_power", T_PASSIVE, fc.clk_fall_e, lib.SLEWS_NS, ind)
    L += ["      }", "    }"]
    # Q
    L += ["    pin (Q) {", "      direction : output;", f"      function : \"{x['q_function']}\";",
          f"      max_capacitance : {libwrite.num(lib.LOADS_PF[-1])};"] + rel
    L += ["      timing () {", "        related_pin : \"CLK\";", "        timing_type : rising_edge;",
          "        timing_sense : non_unate;"]
    L += libwrite.table("cell_rise", T_DELAY, fc.cell_rise, ind)
    L += libwrite.table("rise_transition", T_DELAY, fc.rise_tr, ind)
    L += libwrite.table("cell_fall", T_DELAY, fc.cell_fall, ind)
    L += libwrite.table("fall_transition", T_DELAY, fc.fall_tr, ind)
    L += ["      }", "      internal_power () {", "        related_pin : \"CLK\";"]
    L += libwrite.table("rise_power", T_ENERGY, fc.rise_e, ind)
    L += libwrite.table("fall_power", T_ENERGY, fc.fall_e, ind)
    L += ["      }", "    }", *libwrite.pg_pins(bias), "  }"]     # supplies after the pins
    return "\n".join(L) + "\n"


def flop_cell(name: str, corner: str, work: Path, search: list[Path] | None = None) -> str:
    """Characterise ``name`` at ``corner`` and return its Liberty cell group."""
    return cell_group(characterise(name, corner, work, search))


def standalone_library(cell_text: str, corner: str, path: Path) -> Path:
    """A library holding only the flop (liberty.py's header with no other cell, plus
    ``templates()``): for reading the group with a tool before it joins the real files."""
    libwrite.write_liberty([], corner, path)
    text = path.read_text().rstrip()
    if not text.endswith("}"):
        raise CheckFailed(f"{path}: unexpected library text from libwrite.write_liberty")
    path.write_text(text[:-1] + "\n".join(templates()) + "\n" + cell_text + "}\n")
    return path
