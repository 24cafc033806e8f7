"""Transistor-level simulation of every leaf cell on its Magic-extracted netlist.

Conditions (the same for every cell): SKY130 ``sky130.lib.spice`` corner tt or ss at
its supply (``tech/corners.py``: 3.3 V, or 5.0 V tt / 4.5 V ss), temperature 27 C, netlist extracted by Magic with parasitic capacitance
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
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from typing import Iterable

from umpassadder import cores
from umpassadder.cells import library
from umpassadder.errors import CheckFailed, ToolMissing
from umpassadder.sim import ngspice
from umpassadder.tech import corners
from umpassadder.verify.result import CheckResult
from umpassadder.sim.cellconfig import (TEMP_C, CORNERS, EDGE, C_LOGIC, C_DELAY, PERIOD0,
                                        PERIOD_MAX, TMAX, RC_LIMIT_PCT)
from umpassadder.sim.cellbench import vector_sequence, netlists, logic_bench, deck
from umpassadder.sim.cellanalysis import analyse
from umpassadder.sim.celldc import dc_cell

log = logging.getLogger(__name__)


def simulate_cell(name: str, corner: str, work: Path, search: list[Path] | None = None,
                  rc: bool = True) -> CheckResult:
    """Simulate one cell at one corner on its extracted netlist; see the module docstring.

    ``search``: folders holding the .mag files (default: the cell's library folder;
    a folder listed first overrides it, e.g. an edited copy).  ``rc``: also extract with R
    and measure the delay on it.
    """
    spec = library.spec(name)
    corners.check(corner)
    if spec.kind == "flop":          # sequential: a clocked bench (sim/flopsim.py)
        from umpassadder.sim import flopsim
        return flopsim.simulate_flop(name, corner, work, search, rc)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    search = [Path(p) for p in (search or [spec.folder])]
    t0 = time.monotonic()
    try:
        if spec.logic is None or not spec.inputs:
            return dc_cell(spec, search, corner, work)
        nets = netlists(spec, search, work, rc)
        seq = vector_sequence(spec)
        # a keeper restoring a pass level (W 0.42 L 1 pfet) needed 2-4 ns in the first
        # measurements: such benches start at the doubled period (still verified below)
        restores = bool(spec.reduced_swing) or nets.keeper is not None
        period = 2 * PERIOD0 if restores else PERIOD0
        runs = 0
        while True:
            runs += 1
            b = logic_bench(spec, nets, seq, period, corner)
            tstop = len(seq) * period
            run = ngspice.run_deck(
                deck(b, tstop, "tran.raw", f"tran 10p {{tstop}} 0 {TMAX:g}"), work,
                f"{name}_{corner}", raw="tran.raw")
            an = analyse(spec, b, run, seq, period, nets)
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
    fig.update({"corner": corner, "temp_C": TEMP_C, "vdd_V": corners.vdd(corner), "period_ns": period * 1e9,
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
    jobs = cores.jobs(jobs, len(tasks))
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
    seen = list(dict.fromkeys(r["corner"] for r in rows if r["corner"] in corners.CORNERS))
    corner_list = ", ".join(f"{c}: {corners.label(c)}" for c in seen) or "none"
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
        f"VDD per corner ({corner_list}), {TEMP_C:g} C. Inputs ideal with a {EDGE * 1e12:.0f} ps edge. "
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
