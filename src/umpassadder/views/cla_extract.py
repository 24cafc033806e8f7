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

``vector_check``: the 32-bit bench of ``sim.adder32`` on that file with ``RANDOM_VECTORS``
random vectors (every sum and the carry read at the end of each period, the C0 -> C{n}
delays of the carry walk).  The full verification (2000 vectors, both corners) is the
32-bit comparison's (``views.compare32``).
"""
from __future__ import annotations

import logging
import re
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder.errors import CheckFailed
from umpassadder.libpaths import TREE
from umpassadder.sim.adder32 import SUPPLIES
from umpassadder.verify import magic_flow as mf
from umpassadder.views.cla import ports

log = logging.getLogger(__name__)

RANDOM_VECTORS = 3


def _subckt_ports(text: str, name: str) -> list[str]:
    from umpassadder.slices.cdl import subckt_ports
    ports = subckt_ports(text, name)
    if ports is None:
        raise CheckFailed(f"the extracted netlist has no .subckt {name}")
    return ports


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


def extract(top: str, mag_dir: Path, bits: int, work: Path, mode: str = "rc",
            extra: list[Path] | tuple[Path, ...] = ()) -> Path:
    """Extract the merged block ``mag_dir/<top>.mag`` and write ``work/<top>.<mode>.spice``
    with the port-ordered wrapper (``extra``: more layout folders, after the tree's)."""
    if mode not in ("c", "rc"):
        raise ValueError(f"extraction mode {mode!r} (c or rc)")
    work = work.resolve()
    raw = mf.extract(top, [TREE / "mag", *extra, mag_dir.resolve()], work / f"magic_{mode}",
                     mode)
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


def vector_check(netlist: Path, top: str, bits: int, work: Path, sta_ns: float,
                 corner: str = "tt", vdd: float = 3.3, n_random: int = RANDOM_VECTORS
                 ) -> VectorCheck:
    """The 32-bit bench (``sim.adder32``: the carry walks, alternating sums and
    ``n_random`` seeded random vectors, one session) at a period of 3 x the OpenSTA delay
    + 2 ns."""
    from umpassadder.sim import adder32 as sim32
    period = round(3 * sta_ns + 2.0, 1)
    r = sim32.run_once(netlist, top, bits, work, corner, vdd, n_random, sim32.SEED, period)
    out = VectorCheck(r.vectors, r.wrong + r.unsettled, r.c0_rise_ns, r.c0_fall_ns, r.cpu_s)
    log.info("%s: %d vectors in ngspice (%s), %d wrong; C0 -> C%d %s / %s ns", top,
             out.vectors, corner, len(out.wrong), bits, out.carry_rise_ns, out.carry_fall_ns)
    return out
