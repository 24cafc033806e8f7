"""OpenSTA through a slice Liberty against ngspice on the extracted slice.

For one slice and corner, at the stated input transition ``SLEW_NS`` and output load
``LOAD_PF`` (off the table grid on both axes, so OpenSTA interpolates):

* OpenSTA (``sta`` batch) reads the slice library, links a top module holding one
  instance of the slice (every port to a top port), sets the input transition on every
  input and the load on every output, and reports the worst path
  (``report_checks -unconstrained``) and, for every input -> output pair, the worst
  arrival with the output rising and with it falling (``-rise_to`` / ``-fall_to``);
* ngspice, in a deck of its own (``slice_char.measure_all_arcs``: the same RC-extracted
  slice, each input starting high and falling first, one event per edge at exactly that
  slew and load) measures every arc and output edge.  It is not a look-up of the table:
  another deck, another event order, a point between the grid points.

Pass: OpenSTA's worst path is within ``TOL`` (10 %) of ngspice's delay of the same arc
and output edge, and so is every other arc and edge (so one halved delay anywhere in the
library is caught, not only on the worst path).  Any Warning or Error line from OpenSTA
fails the check.
"""
from __future__ import annotations

import logging
import re
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder import tools
from umpassadder.errors import CheckFailed
from umpassadder.views import slice_char as sch

log = logging.getLogger(__name__)

SLEW_NS = 0.3          # input transition (20-80 %), between the grid points 0.15 and 0.4
LOAD_PF = 0.02         # on every output, between the grid points 12 and 30 fF
TOL = 0.10
_BAD = re.compile(r"\b(warning|error)\b", re.I)


@dataclass
class StaPath:
    """OpenSTA's worst path through a slice: endpoints, edge and arrival."""

    start: str
    end: str
    end_rising: bool
    arrival_ns: float


@dataclass
class ArcRow:
    """One arc edge: OpenSTA through the slice Liberty against ngspice."""

    pin: str
    out: str
    out_rising: bool
    sta_ns: float
    spice_ns: float

    @property
    def err(self) -> float:
        """Relative error of sta against ngspice."""
        return (self.sta_ns - self.spice_ns) / self.spice_ns

    @property
    def ok(self) -> bool:
        """Within TOL."""
        return abs(self.err) <= TOL

    def text(self) -> str:
        """One line for the table."""
        return (f"{self.pin}->{self.out} {'rise' if self.out_rising else 'fall'}: sta "
                f"{self.sta_ns:.4f} ns, ngspice {self.spice_ns:.4f} ns ({100 * self.err:+.1f} %)")


@dataclass
class SliceCheck:
    """The sta-vs-ngspice comparison of one slice and corner."""

    slice_name: str
    corner: str
    libfile: Path
    worst: StaPath
    worst_spice_ns: float
    rows: list[ArcRow] = field(default_factory=list)

    @property
    def worst_err(self) -> float:
        """Relative error of the worst path."""
        return (self.worst.arrival_ns - self.worst_spice_ns) / self.worst_spice_ns

    @property
    def bad(self) -> list[ArcRow]:
        """Arc edges outside TOL."""
        return [r for r in self.rows if not r.ok]

    @property
    def ok(self) -> bool:
        """Worst path and every arc edge within TOL."""
        return abs(self.worst_err) <= TOL and not self.bad

    def line(self) -> str:
        """PASS/FAIL line with the worst path and the arcs outside."""
        w = self.worst
        head = (f"{'PASS' if self.ok else 'FAIL'} sta-vs-ngspice {self.slice_name} {self.corner}: "
                f"worst path {w.start}->{w.end} {'rise' if w.end_rising else 'fall'} sta "
                f"{w.arrival_ns:.4f} ns, ngspice {self.worst_spice_ns:.4f} ns "
                f"({100 * self.worst_err:+.1f} %); {len(self.rows) - len(self.bad)} of "
                f"{len(self.rows)} arc edges within {TOL * 100:g} %")
        if self.bad:
            head += "; outside: " + "; ".join(r.text() for r in self.bad[:4])
        return head


def _top(slice_name: str) -> str:
    ports = list(sch.INPUTS + sch.OUTPUTS)
    return "\n".join([
        f"module top ({', '.join(ports)});",
        f"  input {', '.join(sch.INPUTS)};", f"  output {', '.join(sch.OUTPUTS)};",
        f"  {slice_name} u ({', '.join(f'.{p}({p})' for p in ports)});",
        "endmodule", ""])


def _script(libfile: Path, verilog: Path, slew: float, load: float) -> str:
    lines = [f"read_liberty {libfile}", f"read_verilog {verilog}", "link_design top",
             "puts UMPA_LINKED", f"set_input_transition {slew:g} [all_inputs]",
             f"set_load {load:g} [all_outputs]", "puts UMPA_WORST",
             "report_checks -unconstrained -path_delay max -digits 5", "puts UMPA_END"]
    for p, o in sch.arcs():
        for edge in ("rise", "fall"):
            lines += [f"puts \"UMPA_ARC {p} {o} {edge}\"",
                      f"report_checks -unconstrained -path_delay max -from [get_ports {p}] "
                      f"-{edge}_to [get_ports {o}] -digits 5", "puts UMPA_END"]
    return "\n".join(lines + ["exit"]) + "\n"


def _parse(body: str) -> StaPath:
    arr = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", body, re.M)
    sp = re.search(r"^Startpoint: (\S+)", body, re.M)
    ep = re.search(r"^Endpoint: (\S+)", body, re.M)
    edge = re.search(r"^\s*-?[\d.]+\s+-?[\d.]+\s+([v^])\s+\S+\s+\(out\)", body, re.M)
    if not (arr and sp and ep and edge):
        raise CheckFailed("OpenSTA reported no path: " + " | ".join(body.strip().splitlines()[:4]))
    return StaPath(sp.group(1), ep.group(1), edge.group(1) == "^", float(arr.group(1)))


def run_sta(libfile: Path, slice_name: str, work: Path, slew: float = SLEW_NS,
            load: float = LOAD_PF) -> tuple[StaPath, dict[tuple[str, str, bool], float]]:
    """(worst path, (pin, out, out rising) -> arrival ns) from OpenSTA on ``libfile``."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    v = work / "top.v"
    v.write_text(_top(slice_name))
    tcl = work / "slice_sta.tcl"
    tcl.write_text(_script(Path(libfile).resolve(), v.resolve(), slew, load))
    res = tools.run(["sta", "-no_init", "-no_splash", "-exit", tcl.name], cwd=work,
                    timeout=300, check=False, log_name="slice_sta.log")
    text = res.stdout + res.stderr
    bad = [ln.strip() for ln in text.splitlines() if _BAD.search(ln)]
    if bad:
        raise CheckFailed(f"OpenSTA on {Path(libfile).name}: {bad[0]}")
    if "UMPA_LINKED" not in text:
        raise CheckFailed(f"OpenSTA did not link {slice_name} with {libfile}: "
                          + " | ".join(text.strip().splitlines()[-4:]))
    m = re.search(r"UMPA_WORST\n(.*?)UMPA_END", text, re.S)
    if not m:
        raise CheckFailed(f"OpenSTA printed no worst path ({work / 'slice_sta.log'})")
    worst = _parse(m.group(1))
    arcs: dict[tuple[str, str, bool], float] = {}
    for m in re.finditer(r"UMPA_ARC (\S+) (\S+) (rise|fall)\n(.*?)UMPA_END", text, re.S):
        p = _parse(m.group(4))
        rising = m.group(3) == "rise"
        if (p.start, p.end, p.end_rising) != (m.group(1), m.group(2), rising):
            raise CheckFailed(f"OpenSTA reported {p.start}->{p.end} for {m.group(1)}->{m.group(2)}")
        arcs[(m.group(1), m.group(2), rising)] = p.arrival_ns
    if len(arcs) != 2 * len(sch.arcs()):
        raise CheckFailed(f"OpenSTA reported {len(arcs)} of {2 * len(sch.arcs())} arc edges")
    return worst, arcs


def compare(slice_name: str, corner: str, libfile: Path, spice: dict[tuple[str, str, bool], float],
            work: Path, slew: float = SLEW_NS, load: float = LOAD_PF) -> SliceCheck:
    """OpenSTA on ``libfile`` against ngspice delays measured at the same (slew, load)."""
    worst, arcs = run_sta(libfile, slice_name, work, slew, load)
    key = (worst.start, worst.end, worst.end_rising)
    if key not in spice:
        raise CheckFailed(f"ngspice has no delay for OpenSTA's worst path {key}")
    rows = [ArcRow(p, o, r, arcs[(p, o, r)], spice[(p, o, r)]) for (p, o, r) in sorted(arcs)]
    return SliceCheck(slice_name, corner, Path(libfile), worst, spice[key], rows)


def check(slice_name: str, corner: str, libfile: Path, build: Path, work: Path,
          slew: float = SLEW_NS, load: float = LOAD_PF,
          pr: sch.Prepared | None = None) -> tuple[SliceCheck, dict[tuple[str, str, bool], float]]:
    """Extract the built slice, measure every arc in ngspice at (slew, load), compare with
    OpenSTA on ``libfile``.  Returns the check and the ngspice delays (for reuse)."""
    work = Path(work)
    pr = pr or sch.prepare(slice_name, build, work / "layout")
    spice = sch.measure_all_arcs(pr, corner, slew, load, work / "ngspice")
    return compare(slice_name, corner, libfile, spice, work / "sta", slew, load), spice


def table(checks: list[SliceCheck]) -> str:
    """The comparison table (markdown): one row per slice and corner."""
    lines = [f"OpenSTA worst path through the slice Liberty vs ngspice on the extracted slice, "
             f"input transition {SLEW_NS:g} ns, load {LOAD_PF * 1e3:g} fF on every output",
             "", "| slice | corner | worst path | sta ns | ngspice ns | diff % | arc edges within "
             f"{TOL * 100:g} % | worst arc-edge diff % |", "|---|---|---|---|---|---|---|---|"]
    for c in checks:
        w = c.worst
        worst_row = max(c.rows, key=lambda r: abs(r.err))
        lines.append(f"| {c.slice_name} | {c.corner} | {w.start}->{w.end} "
                     f"{'rise' if w.end_rising else 'fall'} | {w.arrival_ns:.4f} | "
                     f"{c.worst_spice_ns:.4f} | {100 * c.worst_err:+.1f} | "
                     f"{len(c.rows) - len(c.bad)}/{len(c.rows)} | {100 * worst_row.err:+.1f} "
                     f"({worst_row.pin}->{worst_row.out}) |")
    return "\n".join(lines) + "\n"
