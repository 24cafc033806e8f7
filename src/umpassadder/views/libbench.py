"""The characterisation decks of the cell Liberty (``views.liberty``): the table grid, the
input edges, the time-step control, the timing deck (one instance per arc and
sensitizing condition, the slews in successive windows, one transient per load) and the
static deck (pin-capacitance instances and the DC instance for leakage).  The
definitions of what is measured are in ``views.liberty``'s docstring."""
from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product

from umpassadder import tools
from umpassadder.cells.arcs import Arc, arcs
from umpassadder.cells.library import CellSpec
from umpassadder.sim.cellbench import Bench, place, supply
from umpassadder.sim.cellconfig import GMIN, TEMP_C
from umpassadder.sim.netlist import Subckt
from umpassadder.tech import corners as cn
from umpassadder.views.libfunc import Cond, conditions

SLEWS_NS = (0.05, 0.15, 0.4, 0.8, 1.5)          # 20-80 % input transition
LOADS_PF = (0.002, 0.005, 0.012, 0.03, 0.08)    # external load per output
SLEW_LO, SLEW_HI = 0.2, 0.8                     # transition thresholds (fraction of VDD)
RAMP = 1.0 / (SLEW_HI - SLEW_LO)                # 0-100 % ramp = slew * RAMP
WARM_SLEW_NS = 0.1                              # warm-up window edge
CAP_SLEW_NS = 0.1                               # capacitance instances' edge
HALF_NS = 20.0                                  # half window (edge to next edge)
T_EDGE_NS = 0.2                                 # edge start after the window start
# Step control.  The kit's devices at 4.5-5 V switch a 2 fF load in 25 ps; with a fixed
# 50 ps maximum step and ngspice's default chgtol (1e-14 C, more than such a node's whole
# charge: the truncation-error check never looked at it) the 20-80 % transitions at the
# smallest load came out up to 35 % long and the delays a few ps off (umpa_inv_x1, ss
# 4.5 V, against a 2 ps fixed-step run).  With chgtol 1e-16 C, trtol 1 and reltol 1e-4
# the step follows every edge and grows to TMAX_PS between them: umpa_inv_x1 within
# 2.4 ps of the 2 ps run at every table point (0.4 % above 20 ps) in a third of the time;
# umpa_n1, umpa_nand2_x1, umpa_rinv_x1 within 2.4 ps (3 %) of a 10 ps fixed-step run.
TSTEP_PS = 10
TMAX_PS = 1000                                  # max. transient step
STEP_OPTIONS = "chgtol=1e-16 trtol=1 reltol=1e-4"


@dataclass
class TimingInst:
    """One timing instance of a characterisation bench: an arc under one condition."""

    name: str
    cond: Cond
    ci: int                  # condition index within the arc
    out_node: str
    src_node: str            # switching input's source node
    meters: list[str]        # current vectors of the instance's sources that deliver energy
    supply: str
    cap: str                 # name of its load capacitor (altered per load)


@dataclass
class CapInst:
    """One input-capacitance instance of a bench: pin, held state, current meter."""

    name: str
    pin: str
    state: dict[str, int]
    meter: str


@dataclass
class CharBench:
    """A cell's characterisation deck with its timing and capacitance instances."""

    bench: Bench
    timing: list[TimingInst] = field(default_factory=list)
    caps: list[CapInst] = field(default_factory=list)
    slews: tuple[float, ...] = SLEWS_NS
    loads: tuple[float, ...] = LOADS_PF
    vectors: list[str] = field(default_factory=list)


def _ramp_edges(slews: tuple[float, ...]) -> list[tuple[float, float]]:
    """(start time s, 0-100 % duration s) of the rising edge of each window; window 0 is
    the warm-up; the falling edge of window k starts HALF_NS later."""
    out = []
    for k, s in enumerate((WARM_SLEW_NS,) + tuple(slews)):
        t0 = k * 2 * HALF_NS + T_EDGE_NS
        out.append((t0 * 1e-9, s * RAMP * 1e-9))
    return out


def _pwl_toggle(edges: list[tuple[float, float]], vdd: float) -> str:
    pts = [(0.0, 0.0)]
    for t0, d in edges:
        for start, a, b in ((t0, 0.0, vdd), (t0 + HALF_NS * 1e-9, vdd, 0.0)):
            pts += [(start, a), (start + d, b)]
    return "PWL(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in pts) + ")"


def _header(spec: CellSpec, sub: Subckt, corner: str, what: str, slews: tuple[float, ...],
            loads: tuple[float, ...]) -> CharBench:
    """A deck's first lines: the corner's models and supply, the step control
    (STEP_OPTIONS), the cell."""
    vdd = cn.vdd(corner)
    b = Bench(vdd=vdd)
    cb = CharBench(b, slews=tuple(slews), loads=tuple(loads))
    b.lines += [f"* {spec.name} Liberty characterisation ({what}), corner {cn.label(corner)}, "
                f"{TEMP_C:g} C",
                f".lib {tools.pdk_file(tools.SPICE_LIB)} {cn.process(corner)}", f".temp {TEMP_C}",
                f".option gmin={GMIN:g} {STEP_OPTIONS}".rstrip(), f"Vdd vdd 0 {vdd:g}",
                sub.text("dut")]
    return cb


def build_bench(spec: CellSpec, sub: Subckt, corner: str, arcs_: list[Arc] | None = None,
                slews: tuple[float, ...] = SLEWS_NS, loads: tuple[float, ...] = LOADS_PF
                ) -> CharBench:
    """The timing deck's circuit: one timing instance per (arc, condition); the loads are
    applied one transient after the other (``alter`` in the control block), the slews one
    time window after the other.  (Every SKY130 device instance carries its own copy of the
    model's ~60 size bins, so instances, not time points, are what costs memory and
    parse time: 90 fa_mirror instances took 3.5 GB and 5 minutes.)"""
    cb = _header(spec, sub, corner, "timing", slews, loads)
    b, vdd = cb.bench, cb.bench.vdd
    edges = _ramp_edges(cb.slews)
    vec: list[str] = []
    for ai, arc in enumerate(arcs(spec) if arcs_ is None else arcs_):
        for ci, cond in enumerate(conditions(spec, arc)):
            inst = f"a{ai}c{ci}"
            src = f"in_{inst}"
            b.lines.append(f"Vsrc_{inst} {src} 0 {_pwl_toggle(edges, vdd)}")
            vec.append(f"v({src})")
            ports = {"VPWR": supply(b, inst), "VGND": "0", "VNB": "0"}
            ports["VPB"] = ports["VPWR"]
            meters = [b.supplies[inst]]
            b.lines.append(f"Vm_{inst}_sw {src} {inst}_sw 0")
            ports[arc.pin] = f"{inst}_sw"
            meters.append(f"i(vm_{inst}_sw)")
            mate = spec.partner(arc.pin)
            if mate is not None:       # the complement input: an ideal inverted copy
                b.lines.append(f"E{inst}_{mate.lower()} {inst}_{mate.lower()}_c 0 vdd {src} 1")
                ports[mate] = f"{inst}_{mate.lower()}_c"
            for p, v in cond.side:
                if v:
                    b.lines.append(f"Vm_{inst}_{p.lower()} vdd {inst}_{p.lower()} 0")
                    ports[p] = f"{inst}_{p.lower()}"
                    meters.append(f"i(vm_{inst}_{p.lower()})")
                else:
                    ports[p] = "0"
            for o in spec.outputs:
                ports[o] = f"{inst}_o_{o.lower()}"
            place(b, inst, sub, "dut", ports)
            out = ports[arc.out]
            b.lines.append(f"Cl_{inst} {out} 0 {cb.loads[0] * 1e-12:g}")
            cb.timing.append(TimingInst(inst, cond, ci, out, src, meters, b.supplies[inst],
                                        f"cl_{inst}"))
            vec += meters + [f"v({out})"]
    cb.vectors = vec
    return cb


def build_static_bench(spec: CellSpec, sub: Subckt, corner: str, caps: bool = True,
                       leakage: bool = True) -> CharBench:
    """The static deck's circuit: the capacitance instances (one per input pin and state of
    the other inputs, one CAP_SLEW_NS edge each way, outputs open) and one DC instance
    (an operating point per input vector).  A deck of its own, one 2 x HALF_NS transient:
    in the timing deck these instances (80 for umpa_n2) rode along every load's transient
    and took most of its time."""
    cb = _header(spec, sub, corner, "pin capacitance and leakage", (), ())
    b, vdd = cb.bench, cb.bench.vdd
    vec: list[str] = []
    if caps:
        b.lines.append(f"* capacitance instances: one {CAP_SLEW_NS} ns edge each way")
        cap_edges = [(T_EDGE_NS * 1e-9, CAP_SLEW_NS * RAMP * 1e-9)]
        for pin in spec.inputs:
            src = f"cap_{pin.lower()}"
            b.lines.append(f"Vcap_{pin.lower()} {src} 0 {_pwl_toggle(cap_edges, vdd)}")
            others = [p for p in spec.inputs if p != pin]
            for k, bits in enumerate(product((0, 1), repeat=len(others))):
                inst = f"cp_{pin.lower()}_{k}"
                state = dict(zip(others, bits))
                if not spec.legal(state):
                    continue          # a complement pair held equal is no state of the cell
                ports = {"VPWR": "vdd", "VGND": "0", "VNB": "0", "VPB": "vdd"}
                b.lines.append(f"Vm_{inst} {src} {inst}_pin 0")
                ports[pin] = f"{inst}_pin"
                for p, v in state.items():
                    ports[p] = "vdd" if v else "0"
                for o in spec.outputs:
                    ports[o] = f"{inst}_o_{o.lower()}"
                place(b, inst, sub, "dut", ports)
                cb.caps.append(CapInst(inst, pin, state, f"i(vm_{inst})"))
                vec.append(f"i(vm_{inst})")
    if leakage:
        ports = {"VPWR": supply(b, "s"), "VGND": "0", "VNB": "0"}
        ports["VPB"] = ports["VPWR"]
        for i in spec.inputs:
            b.lines.append(f"Vdc_{i.lower()} dc_{i.lower()} 0 0")
            ports[i] = f"dc_{i.lower()}"
        for o in spec.outputs:
            ports[o] = f"s_o_{o.lower()}"
        place(b, "s", sub, "dut", ports)
        for k, (v, _) in enumerate(spec.truth_table() or [({}, {})]):
            b.control += [f"alter vdc_{i.lower()} dc = {v[i] * vdd:g}" for i in spec.inputs]
            b.control.append("op")
            b.control.append(f"echo UMPA_LK {k} vp_s $&i(vp_s)")
            b.control += [f"echo UMPA_LK {k} vdc_{i.lower()} $&i(vdc_{i.lower()})"
                          for i in spec.inputs]
    cb.vectors = vec
    return cb


def _raw(li: int) -> str:
    return f"char_l{li}.raw"


CAP_RAW = "char_caps.raw"


def _deck(cb: CharBench) -> str:
    """The timing deck: one transient per load over every slew window."""
    nwin = len(cb.slews) + 1
    tstop = nwin * 2 * HALF_NS
    ctl = [".control", "set filetype=binary"]
    if cb.vectors:
        for li, load in enumerate(cb.loads):
            ctl += [f"alter {ti.cap} = {load * 1e-12:g}" for ti in cb.timing]
            ctl += [f"tran {min(TSTEP_PS, TMAX_PS):g}p {tstop:g}n 0 {TMAX_PS:g}p",
                    f"write {_raw(li)} time " + " ".join(sorted(set(cb.vectors))),
                    "destroy all"]
    ctl += cb.bench.control + [".endc", ".end"]
    return "\n".join(cb.bench.lines + ctl) + "\n"


def _static_deck(cb: CharBench) -> str:
    """The static deck: one transient over the capacitance edges, then the operating
    points."""
    ctl = [".control", "set filetype=binary"]
    if cb.vectors:
        ctl += [f"tran {TSTEP_PS}p {T_EDGE_NS + 2 * HALF_NS:g}n 0 {TMAX_PS}p",
                f"write {CAP_RAW} time " + " ".join(sorted(set(cb.vectors))),
                "destroy all"]
    ctl += cb.bench.control + [".endc", ".end"]
    return "\n".join(cb.bench.lines + ctl) + "\n"
