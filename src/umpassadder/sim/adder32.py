"""A whole n-bit adder after extraction in ngspice: every sum and the carry checked on
directed and seeded random vectors in one session per corner; worst delay, the carry
walks and the energy per operation.

The netlist is a port-ordered wrapper (``ports``: A0 .. A{n-1}, B0 .. B{n-1}, C0 in,
S0 .. S{n-1}, C{n} out, then VPWR VGND), as ``views.cla_extract`` writes for the CMOS
baselines and ``macros.placed`` for the pass-transistor adders, so every 32-bit design
meets the same bench.

Bench: ideal sources with a ``SLEW_NS`` 20-80 % ramp on every input (the conditions of
the cell comparison), ``LOAD_PF`` on every output, the slices' time-step control
(``sim/sliceconfig.py``).  Vectors (``vectors``), one per period:

* directed: A all ones, B zero, C0 rising then falling (the carry walks from C0 to
  C{n} both ways, every sum toggles), then B0 rising and falling (the carry generated at
  bit 0 walks the same chain), then two vectors of alternating sum bits (neighbouring
  sums differ: an exchange or a short shows);
* ``n_random`` random vectors from ``random.Random(seed)`` (a, b, c0 drawn in that order).

Read back per vector: every output at the end of its period, above 0.9 VDD or below
0.1 VDD and equal to the sum; the delay from the input edge (50 % of the ramp) to the
last crossing of VDD/2 by any output that changes (the worst over every vector is the
worst delay); the C0 -> C{n} and B0 -> C{n} delays of the walks; and the energy each
random vector takes from VPWR (the mean is the energy per operation).  A vector whose
outputs have not settled 0.1 ns before the end of its period makes the period too short:
``run`` finds the period on the directed vectors, then tries the next of ``PERIODS``
while any output is wrong or unsettled.
"""
from __future__ import annotations

import json
import logging
import random
from collections.abc import Sequence
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING

import numpy as np

from umpassadder import tools
from umpassadder.errors import CheckFailed, UserError
from umpassadder.sim.sliceconfig import GMIN, TMAX, TRTOL, TSTEP

if TYPE_CHECKING:
    from umpassadder.sim.ngspice import SpiceRun

log = logging.getLogger(__name__)

SLEW_NS = 0.216            # input transition 20-80 % (cell comparison conditions)
LOAD_PF = 0.010            # on every output
SEED = 2026
RANDOM_VECTORS = 2000      # the comparison's count (issue 14: at least 2000)
PERIODS = (8.0, 12.0, 16.0, 24.0)     # ns, tried in order until every vector settles
BENCH = 2            # the bench's revision, part of every cached result's name (2: the
                     # input ramps written in fixed-point ns; see ``deck``)
GUARD_NS = 0.1
SUPPLIES = ("VPWR", "VGND")
CORNERS = ("tt", "ss")
DIRECTED = 7               # directed vectors at the start of every run

Vector = tuple[int, int, int]            # (a, b, c0)


def ports(bits: int) -> tuple[list[str], list[str]]:
    """(inputs, outputs) in the documented order; the supplies VPWR VGND follow."""
    return ([f"A{i}" for i in range(bits)] + [f"B{i}" for i in range(bits)] + ["C0"],
            [f"S{i}" for i in range(bits)] + [f"C{bits}"])


def vectors(bits: int, n_random: int, seed: int = SEED) -> list[Vector]:
    """The directed vectors, then ``n_random`` seeded random ones (module docstring)."""
    if n_random < 0:
        raise UserError("the random vector count cannot be negative")
    ones = (1 << bits) - 1
    alt = int("01" * bits, 2) & ones
    seq: list[Vector] = [(ones, 0, 0), (ones, 0, 1), (ones, 0, 0), (ones, 1, 0), (ones, 0, 0),
                         (alt, 0, 0), (0, ones ^ alt, 0)]
    assert len(seq) == DIRECTED
    rng = random.Random(seed)
    for _ in range(n_random):
        a, b = rng.getrandbits(bits), rng.getrandbits(bits)
        seq.append((a, b, rng.getrandbits(1)))
    return seq


def _bit(v: Vector, pin: str) -> int:
    k = int(pin[1:])
    return (v[0] >> k) & 1 if pin[0] == "A" else (v[1] >> k) & 1 if pin[0] == "B" else v[2]


def deck(netlist: Path, top: str, bits: int, seq: list[Vector], corner: str, period_ns: float,
         vdd: float, probes: Sequence[str] = (), record: Sequence[str] = ()) -> str:
    """The bench (module docstring) as one deck; writes ``adder.raw``.  ``probes``: more
    ports of ``top`` after VPWR VGND (nodes inside it brought out, ``sim.macrosim``), each
    on a net of that name, written to the raw file with ``record`` (nets of the bench,
    such as inputs); without either the deck is the bench's own."""
    ins, outs = ports(bits)
    ramp = SLEW_NS / 0.6                                   # 0-100 % for a 20-80 % of SLEW_NS
    lines = [f"* {top}: {len(seq)} vectors, {corner}, {vdd:g} V, period {period_ns:g} ns",
             f".lib {tools.SPICE_LIB} {corner}", f".include {netlist}",
             f".option gmin={GMIN:g} trtol={TRTOL:g} klu",
             f"Vpwr VPWR 0 DC {vdd:g}", "Vgnd VGND 0 DC 0"]
    for p in ins:
        pts = [f"0 {vdd * _bit(seq[0], p):g}"]
        for k in range(1, len(seq)):
            if _bit(seq[k], p) != _bit(seq[k - 1], p):
                # fixed-point ns: with 4 significant digits the ramp's end fell onto its
                # start past 1000 ns (a 24 ns period from vector 42 on), and ngspice ramped
                # from the previous point instead: outputs moved before their vector began
                t = k * period_ns
                pts += [f"{t:.6f}n {vdd * _bit(seq[k - 1], p):g}",
                        f"{t + ramp:.6f}n {vdd * _bit(seq[k], p):g}"]
        lines.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
    lines += [f"C{o} {o} 0 {LOAD_PF:g}p" for o in outs]
    lines.append(f"X1 {' '.join(ins + outs + list(SUPPLIES) + list(probes))} {top}")
    tstop = len(seq) * period_ns
    lines += [".control", "set filetype=binary", f"tran {TSTEP:g} {tstop:g}n 0 {TMAX:g}",
              "write adder.raw time i(Vpwr) " + " ".join(f"v({p})" for p in
                                                          [*outs, *record, *probes]),
              ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Result32:
    """What one run measured (times in ns, energy in pJ)."""

    top: str
    corner: str
    vdd: float
    period_ns: float
    seed: int
    vectors: int
    n_random: int
    wrong: list[str] = field(default_factory=list)
    unsettled: list[str] = field(default_factory=list)
    worst_delay_ns: float = 0.0
    worst_vector: str = ""
    c0_rise_ns: float | None = None           # C0 rising -> C{n} rising (the walk)
    c0_fall_ns: float | None = None
    b0_rise_ns: float | None = None           # B0 rising -> C{n} rising
    b0_fall_ns: float | None = None
    energy_pj: float = 0.0                    # per random vector (per operation)
    cpu_s: float = 0.0
    wall_s: float = 0.0

    @property
    def ok(self) -> bool:
        return (self.vectors > 0 and not self.wrong and not self.unsettled
                and None not in (self.c0_rise_ns, self.c0_fall_ns))

    def line(self) -> str:
        return (f"{self.top} {self.corner} {self.vdd:g} V: {self.vectors} vectors "
                f"({self.n_random} random, seed {self.seed}), period {self.period_ns:g} ns, "
                f"{len(self.wrong)} wrong outputs, worst delay {self.worst_delay_ns:.3f} ns, "
                f"C0->C rise/fall {self.c0_rise_ns} / {self.c0_fall_ns} ns, "
                f"energy {self.energy_pj:.3f} pJ/op, {self.cpu_s:.0f} CPU-s")

    def save(self, path: Path) -> None:
        tmp = path.with_suffix(".part")
        tmp.write_text(json.dumps(asdict(self), indent=1) + "\n")
        tmp.replace(path)

    @classmethod
    def load(cls, path: Path) -> "Result32":
        try:
            return cls(**json.loads(path.read_text()))
        except (OSError, ValueError, TypeError) as exc:
            raise UserError(f"{path}: not a 32-bit simulation result ({exc})") from None


def _describe(v: Vector) -> str:
    return f"{v[0]:#x} + {v[1]:#x} + {v[2]}"


def analyse(t: np.ndarray, outs_v: dict[str, np.ndarray], ipwr: np.ndarray, seq: list[Vector],
            bits: int, period_ns: float, vdd: float, res: Result32) -> Result32:
    """Fill ``res`` from the waveforms (module docstring)."""
    from umpassadder.sim.ngspice import crossings
    _ins, outs = ports(bits)
    per = period_ns * 1e-9
    half = vdd / 2
    edge = SLEW_NS / 0.6 / 2 * 1e-9                        # 50 % of the input ramp
    energies = []
    for k, v in enumerate(seq):
        total = v[0] + v[1] + v[2]
        t_end = (k + 1) * per
        i = min(int(t.searchsorted(t_end - 0.05e-9)), len(t) - 1)
        for j, o in enumerate(outs):
            want = (total >> j) & 1
            lvl = float(outs_v[o][i])
            if (lvl > 0.9 * vdd) != bool(want) or 0.1 * vdd < lvl < 0.9 * vdd:
                res.wrong.append(f"vector {k} ({_describe(v)}): {o} = {lvl:.2f} V, want {want}")
        if k == 0:
            continue
        t_in = k * per + edge
        prev = seq[k - 1][0] + seq[k - 1][1] + seq[k - 1][2]
        last, last_o = None, ""
        for j, o in enumerate(outs):
            if ((prev >> j) & 1) == ((total >> j) & 1):
                continue
            cs = crossings(t, outs_v[o], half, k * per, t_end, None)
            if cs:
                if last is None or cs[-1] > last:
                    last, last_o = cs[-1], o
        if last is not None:
            d = (last - t_in) * 1e9
            if d > res.worst_delay_ns:
                res.worst_delay_ns, res.worst_vector = round(d, 4), \
                    f"vector {k} ({_describe(v)}), {last_o}"
            if last > t_end - GUARD_NS * 1e-9:
                res.unsettled.append(f"vector {k} ({_describe(v)}): {last_o} at "
                                     f"{(last - k * per) * 1e9:.2f} ns of {period_ns:g}")
        if k >= DIRECTED:
            m = (t >= k * per) & (t <= t_end)
            energies.append(float(np.trapezoid(-ipwr[m], t[m])) * vdd * 1e12)
    cn = outs_v[outs[-1]]
    for attr, k, rising in (("c0_rise_ns", 1, True), ("c0_fall_ns", 2, False),
                            ("b0_rise_ns", 3, True), ("b0_fall_ns", 4, False)):
        cs = crossings(t, cn, half, k * per, (k + 1) * per, rising)
        if cs:
            setattr(res, attr, round((cs[0] - (k * per + edge)) * 1e9, 4))
    res.energy_pj = round(float(np.mean(energies)), 4) if energies else 0.0
    return res


def run_once(netlist: Path, top: str, bits: int, work: Path, corner: str, vdd: float,
             n_random: int, seed: int, period_ns: float) -> Result32:
    """One ngspice session on every vector at one period."""
    return session(netlist, top, bits, work, corner, vdd, n_random, seed, period_ns)[0]


def session(netlist: Path, top: str, bits: int, work: Path, corner: str, vdd: float,
            n_random: int, seed: int, period_ns: float, probes: Sequence[str] = (),
            record: Sequence[str] = ()) -> tuple[Result32, "SpiceRun", list[Vector]]:
    """``run_once`` that also returns the session's waveforms and vectors (``probes`` and
    ``record``: see ``deck``)."""
    from umpassadder.sim.ngspice import run_deck
    seq = vectors(bits, n_random, seed)
    text = deck(netlist.resolve(), top, bits, seq, corner, period_ns, vdd, probes, record)
    log.info("%s: %d vectors at %s, %g V, period %g ns (one ngspice session)", top, len(seq),
             corner, vdd, period_ns)
    r = run_deck(text, work.resolve(), f"{top}_{corner}", raw="adder.raw",
                 timeout=max(3600.0, 20.0 * len(seq)))
    _ins, outs = ports(bits)
    res = Result32(top, corner, vdd, period_ns, seed, len(seq), n_random,
                   cpu_s=round(r.cpu_seconds, 1), wall_s=round(r.seconds, 1))
    return analyse(r.v("time"), {o: r.v(o) for o in outs}, r.v("i(vpwr)"), seq, bits,
                   period_ns, vdd, res), r, seq


def run(netlist: Path, top: str, bits: int, work: Path, corner: str = "tt", vdd: float = 3.3,
        n_random: int = RANDOM_VECTORS, seed: int = SEED,
        periods: tuple[float, ...] = PERIODS) -> Result32:
    """Every vector in one session at the first period of ``periods`` where they all
    settle.  The period is found on the directed vectors alone first (the carry walks are
    the longest paths; a short session each), then the whole run at that period; an output
    that is wrong or still moving there moves the run to the next period (a slow output
    reads wrong at the sample point), and at the last period a wrong output is the
    result."""
    if corner not in CORNERS:
        raise UserError(f"unknown corner {corner!r} (choose {', '.join(CORNERS)})")
    if not netlist.is_file():
        raise UserError(f"no extracted netlist {netlist}")
    if not periods:
        raise UserError("no period to run at")
    start = len(periods) - 1
    for k, period in enumerate(periods):
        probe = run_once(netlist, top, bits, work / f"probe_p{period:g}", corner, vdd, 0, seed,
                         period)
        if probe.ok:
            start = k
            break
        log.info("%s %s: the directed vectors do not settle right at %g ns (%s)", top, corner,
                 period, (probe.unsettled or probe.wrong or ["no carry walk measured"])[0])
    res = None
    for period in periods[start:]:
        res = run_once(netlist, top, bits, work / f"p{period:g}", corner, vdd, n_random, seed,
                       period)
        log.info("%s", res.line())
        if not res.unsettled and not res.wrong:
            return res
        log.info("%s %s: %d wrong, %d not settled at %g ns", top, corner, len(res.wrong),
                 len(res.unsettled), period)
    assert res is not None
    if res.unsettled and not res.wrong:
        raise CheckFailed(f"{top} {corner}: outputs still moving at the longest period "
                          f"{periods[-1]:g} ns: {res.unsettled[0]}")
    return res
