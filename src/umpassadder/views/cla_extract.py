"""A placed and routed CMOS baseline (``views.cla``) extracted for ngspice, and a first
check that it runs there.

Extraction: Magic on the merged block (the routed DEF with our cells' .mag), with
parasitic capacitance (mode ``c``) or resistance and capacitance (mode ``rc``,
``extresist``), pinned as the slices' extractions are (``verify.magic_flow.extract``).
Magic names the top subcircuit's ports in its own order; the file written here renames that
subcircuit ``<top>_layout`` and adds a wrapper ``<top>`` whose ports are in the documented
order (``cla.ports``: A0 .. A{n-1}, B0 .. B{n-1}, C0, S0 .. S{n-1}, C{n}, VPWR, VGND), so a
bench writes ``X1 <those nets> <top>`` after ``.lib <kit>/sky130.lib.spice tt`` and
``.include`` of this file.

``vector_check``: one ngspice session with the kit's models on that file: the longest carry
path walked both ways (A all ones, B zero, C0 rising then falling: every sum and C{n}
toggle), two vectors of alternating sum bits and ``RANDOM_VECTORS`` seeded random vectors,
every sum and the carry read at the end of each period, and the C0 -> C{n} delays measured.  The full verification (2000
vectors, both corners) belongs to the 32-bit comparison.
"""
from __future__ import annotations

import logging
import random
import re
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder import tools
from umpassadder.errors import CheckFailed
from umpassadder.libpaths import TREE
from umpassadder.sim.sliceconfig import GMIN, TMAX, TRTOL, TSTEP
from umpassadder.verify import magic_flow as mf
from umpassadder.views.cla import LOAD_PF, SLEW_NS, ports

log = logging.getLogger(__name__)

SUPPLIES = ("VPWR", "VGND")
RANDOM_VECTORS = 3
SEED = 13


def _subckt_ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt {re.escape(name)} ((?:.*\n)(?:\+.*\n)*)", text, re.M)
    if not m:
        raise CheckFailed(f"the extracted netlist has no .subckt {name}")
    return " ".join(ln.lstrip("+") for ln in m.group(1).splitlines()).split()


def port_wrapper(text: str, top: str, bits: int) -> str:
    """The extracted netlist with its top renamed ``<top>_layout`` and the wrapper ``<top>``
    in the documented port order (every port must be there, and nothing else)."""
    have = _subckt_ports(text, top)
    ins, outs = ports(bits)
    want = ins + outs + list(SUPPLIES)
    if sorted(have) != sorted(want):
        missing = sorted(set(want) - set(have))
        extra = sorted(set(have) - set(want))
        raise CheckFailed(f"{top}: extracted ports differ from the documented ones "
                          f"(missing {missing[:6]}, extra {extra[:6]})")
    body, n = re.subn(rf"^\.subckt {re.escape(top)} ", f".subckt {top}_layout ", text,
                      count=1, flags=re.M)
    assert n == 1
    lines = [f"* {top}: extracted by Magic (umpassadder.views.cla_extract); the wrapper "
             f"{top} takes its ports in the documented order:", "* " + " ".join(want),
             body.rstrip("\n"), "", f".subckt {top} {' '.join(want)}",
             f"Xlayout {' '.join(have)} {top}_layout", ".ends", ""]
    return "\n".join(lines)


def extract(top: str, mag_dir: Path, bits: int, work: Path, mode: str = "rc") -> Path:
    """Extract the merged block ``mag_dir/<top>.mag`` and write ``work/<top>.<mode>.spice``
    with the port-ordered wrapper."""
    if mode not in ("c", "rc"):
        raise ValueError(f"extraction mode {mode!r} (c or rc)")
    work = work.resolve()
    raw = mf.extract(top, [TREE / "mag", mag_dir.resolve()], work / f"magic_{mode}", mode)
    out = work / f"{top}.{mode}.spice"
    tmp = out.with_suffix(".tmp")
    tmp.write_text(port_wrapper(raw.read_text(), top, bits))
    tmp.replace(out)
    return out


# ---------------------------------------------------------------------------- ngspice
@dataclass
class VectorCheck:
    vectors: int = 0
    wrong: list[str] = field(default_factory=list)
    carry_rise_ns: float | None = None       # C0 rising -> C{n} rising, 50 %
    carry_fall_ns: float | None = None
    cpu_s: float = 0.0

    @property
    def ok(self) -> bool:
        return self.vectors > 0 and not self.wrong and self.carry_rise_ns is not None \
            and self.carry_fall_ns is not None


def vectors(bits: int, seed: int = SEED, n_random: int = RANDOM_VECTORS
            ) -> list[tuple[int, int, int]]:
    """(a, b, c0): the carry walk (C0 up, then down), alternating bits on every output
    (neighbouring sums differ: an exchange or a short shows), and seeded random vectors."""
    ones = (1 << bits) - 1
    alt = int("01" * bits, 2) & ones
    rng = random.Random(seed)
    seq = [(ones, 0, 0), (ones, 0, 1), (ones, 0, 0), (alt, 0, 0), (0, ones ^ alt, 0)]
    seq += [(rng.getrandbits(bits), rng.getrandbits(bits), rng.getrandbits(1))
            for _ in range(n_random)]
    return seq


def bench(netlist: Path, top: str, bits: int, corner: str, period_ns: float, vdd: float = 3.3,
          n_random: int = RANDOM_VECTORS) -> tuple[str, list[tuple[int, int, int]]]:
    ins, outs = ports(bits)
    seq = vectors(bits, n_random=n_random)
    ramp = SLEW_NS / 0.6                                   # 20-80 % = SLEW_NS

    def bit(v: tuple[int, int, int], p: str) -> int:
        k = int(p[1:])
        return (v[0] >> k) & 1 if p[0] == "A" else (v[1] >> k) & 1 if p[0] == "B" else v[2]
    lines = [f"* {top}: vector check of the extracted netlist ({corner})",
             f".lib {tools.pdk_file(tools.SPICE_LIB)} {corner}", f".include {netlist}",
             # the slices' time-step control (sim/sliceconfig.py)
             f".option gmin={GMIN:g} trtol={TRTOL:g} klu", f"Vpwr VPWR 0 DC {vdd:g}",
             "Vgnd VGND 0 DC 0"]
    for p in ins:
        pts = [f"0 {vdd * bit(seq[0], p):g}"]
        for k in range(1, len(seq)):
            if bit(seq[k], p) != bit(seq[k - 1], p):
                t = k * period_ns
                pts += [f"{t:g}n {vdd * bit(seq[k - 1], p):g}",
                        f"{t + ramp:.4g}n {vdd * bit(seq[k], p):g}"]
        lines.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
    lines += [f"C{o} {o} 0 {LOAD_PF:g}p" for o in outs]
    lines.append(f"X1 {' '.join(ins + outs + list(SUPPLIES))} {top}")
    tstop = len(seq) * period_ns
    lines += [".control", "set filetype=binary", f"tran {TSTEP:g} {tstop:g}n 0 {TMAX:g}",
              "write vec.raw time " + " ".join(f"v({p})" for p in ["C0"] + outs),
              ".endc", ".end", ""]
    return "\n".join(lines), seq


def vector_check(netlist: Path, top: str, bits: int, work: Path, sta_ns: float,
                 corner: str = "tt", vdd: float = 3.3, n_random: int = RANDOM_VECTORS
                 ) -> VectorCheck:
    """Run the bench (module docstring) and read it back."""
    from umpassadder.sim.ngspice import crossings, run_deck
    period = round(3 * sta_ns + 2.0, 1)
    deck, seq = bench(netlist.resolve(), top, bits, corner, period, vdd, n_random)
    run = run_deck(deck, work.resolve(), f"{top}_vectors", raw="vec.raw", timeout=3600)
    t = run.v("time")
    _ins, outs = ports(bits)
    out = VectorCheck(cpu_s=run.cpu_seconds)
    for k, (a, b, c) in enumerate(seq):
        total = a + b + c
        at = (k + 1) * period * 1e-9 - 0.05e-9
        i = min(int(t.searchsorted(at)), len(t) - 1)
        for j, o in enumerate(outs):
            want = (total >> j) & 1
            v = float(run.v(o)[i])
            if (v > 0.9 * vdd) != bool(want) or 0.1 * vdd < v < 0.9 * vdd:
                out.wrong.append(f"vector {k} ({a:#x} + {b:#x} + {c}): {o} = {v:.2f} V, "
                                 f"want {want}")
        out.vectors += 1
    half = vdd / 2
    c0, cn = run.v("C0"), run.v(outs[-1])
    for k, rising in ((1, True), (2, False)):
        t0, t1 = k * period * 1e-9, (k + 1) * period * 1e-9
        a = crossings(t, c0, half, t0, t1, rising)
        b = crossings(t, cn, half, t0, t1, rising)
        if a and b:
            d = round((b[0] - a[0]) * 1e9, 4)
            if rising:
                out.carry_rise_ns = d
            else:
                out.carry_fall_ns = d
    log.info("%s: %d vectors in ngspice (%s), %d wrong; C0 -> %s %s / %s ns", top, out.vectors,
             corner, len(out.wrong), outs[-1], out.carry_rise_ns, out.carry_fall_ns)
    return out
