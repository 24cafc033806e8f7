"""The leaf-cell faults: damaged COPIES of committed cell layouts that the cell checks
must catch (tests/test_check_cells.py (a)-(e), tests/test_flop.py (f), (g)).

Each fault copies one committed ``.mag`` into a folder of its own under the work folder,
edits the copy (``faults.magedit``) and runs the checks that must see it, with the copy's
folder first on Magic's search path.  The committed files are only read.

  (a) spacing   umpa_inv_x1: the li1 strip of Y widened towards the li1 strip of A until
                they are 0.10 um apart (kit li.3: 0.17 um).  Caught iff Magic DRC (cell
                between taps) and the kit KLayout deck both report errors.
  (b) contact   umpa_n1: the only diffusion contact of D1 removed (diffusion left in its
                place): D1 no longer reaches its pass device.  Caught iff LVS fails and
                the tt simulation fails.
  (c) swap      umpa_n2: port labels S and D00 exchanged (asymmetric inputs).  Caught iff
                LVS fails and the tt simulation fails.
  (d) inner     umpa_n1b: the met1 stitch from pass node X to the restoring inverter cut
                (40 nm gap, off any via).  Caught iff LVS fails and the tt simulation fails.
  (e) one cut   umpa_n1: a two-cut diffusion contact shrunk to one cut (diffusion fills
                the rest).  Harmless electrically: expected LVS match, tt simulation pass,
                and the single-cut count of the cell between taps one above that of the
                committed cell.  ok iff all three hold.
  (f) clock cut umpa_dfxtp_x1: the clock no longer reaches the slave latch: the met1
                stitches carrying CLKB and CLKI each cut (0.4 um gap) between the slave
                multiplexer's gate vias and the rest of the cell (the clock inverters and
                the master), so the slave's four pass devices are left on floating gates.
                Caught iff LVS fails and the tt simulation fails.  (One stitch alone cut
                there leaves the slave clocked by the other phase: measured, the
                transient still captures the sequence with changed timing; only the DC
                hold check failed for the CLKB cut, and nothing for the CLKI cut.)
  (g) swapped enables  umpa_dfxtp_x1: the slave multiplexer's clock gates moved to the
                other phase (the CLKB gates onto the CLKI stitch and the CLKI gate onto the
                CLKB stitch, by moving their mcons and lengthening the CLKI stitch over the
                first gate): the slave is then transparent while CLK is low, as the master
                is.  Caught iff LVS fails and the tt simulation fails.

``run_all(work)`` returns one CheckResult per fault (check ``fault``, item
``(a) spacing umpa_inv_x1`` ...; ok = caught as expected), in parallel processes with
one ngspice thread each; ``FAULTS`` and ``run_fault`` run one.  A fault that can no
longer be planted (the layout changed so the edit finds nothing to damage) is a failed
result saying so, never a silent pass.
"""
from __future__ import annotations

import logging
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from umpassadder import cores
from umpassadder.cells import library
from umpassadder.errors import CheckFailed
from umpassadder.sim.cellsim import simulate_cell
from umpassadder.tech.pitch import H, RAIL_M1_HALF
from umpassadder.verify import arrays
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.cells_check import worker_init
from umpassadder.verify.cuts import single_cuts
from umpassadder.verify.klayout_kit import kit_drc
from umpassadder.verify.lvs import lvs, netgen_final
from umpassadder.verify.result import CheckResult

from faults import magedit

log = logging.getLogger(__name__)

GAP_A = 20                 # (a): 0.10 um in Magic internal units (5 nm)
CUT, CUT_SP = 34, 34       # licon 0.17 um and its spacing, internal units
STITCH_GAP = 40            # (d): half-width of the met1 gap, internal units (0.2 um gap)
FAULT_CORNER = "tt"


class PlantError(CheckFailed):
    """The edit found nothing to damage: the fault could not be planted."""


# ---------------------------------------------------------------- the edits

def _li_strip_towards(text: str, mover: str, target: str, gap: int) -> str:
    """Widen the li1 rect of ``mover``'s strip that faces ``target``'s strip to ``gap``."""
    labs = magedit.labels(text)
    (ml, m), (tl, t) = labs[mover], labs[target]
    if ml != "locali" or tl != "locali":
        raise PlantError(f"{mover}/{target} are not li1 pins")
    rs = [r for r in magedit.rects(text, "locali")
          if r[0] >= m[0] and r[2] <= m[2] and r[1] < t[3] and r[3] > t[1]]
    if not rs:
        raise PlantError(f"no li1 rect of {mover} beside {target}")
    r = max(rs, key=lambda q: q[3] - q[1])
    if r[0] > t[2]:            # mover right of target: move its left edge
        new = (t[2] + gap, r[1], r[2], r[3])
    else:
        new = (r[0], r[1], t[0] - gap, r[3])
    text = magedit.remove_rect(text, "locali", r)
    return magedit.add_rect(text, "locali", new)


def plant_spacing(text: str) -> str:
    """(a) umpa_inv_x1: li1 of Y to 0.10 um from li1 of A."""
    return _li_strip_towards(text, "Y", "A", GAP_A)


def plant_contact(text: str) -> str:
    """(b) umpa_n1: the only diffusion contact of D1 removed."""
    _, (x0, _, x1, _) = magedit.labels(text)["D1"]
    rs = [r for r in magedit.rects(text, "mvndiffc") if r[0] >= x0 and r[2] <= x1]
    if len(rs) != 1:
        raise PlantError(f"expected one mvndiffc under D1, found {len(rs)}")
    text = magedit.remove_rect(text, "mvndiffc", rs[0])
    return magedit.add_rect(text, "mvndiff", rs[0])


def plant_swap(text: str) -> str:
    """(c) umpa_n2: labels S and D00 exchanged."""
    labs = magedit.labels(text)
    if "S" not in labs or "D00" not in labs:
        raise PlantError("umpa_n2 has no S / D00 labels")
    out = magedit.swap_labels(text, "S", "D00")
    if magedit.labels(out)["S"] != labs["D00"]:
        raise PlantError("label swap did not take")
    return out


def plant_inner_cut(text: str) -> str:
    """(d) umpa_n1b: a gap in the met1 stitch from X to the restoring inverter."""
    rail = RAIL_M1_HALF // 5               # Magic internal units (5 nm)
    stitch = [r for r in magedit.rects(text, "metal1") if r[1] >= rail and r[3] <= H // 5 - rail]
    if not stitch:
        raise PlantError("umpa_n1b has no met1 stitch between the rails")
    x0, x1 = min(r[0] for r in stitch), max(r[2] for r in stitch)
    y0, y1 = min(r[1] for r in stitch), max(r[3] for r in stitch)
    mid = (x0 + x1) // 2
    vias = [v for v in magedit.rects(text, "viali") if y0 <= v[1] and v[3] <= y1]
    while any(v[0] - STITCH_GAP < mid < v[2] + STITCH_GAP for v in vias):
        mid += STITCH_GAP
    if not x0 + STITCH_GAP < mid < x1 - STITCH_GAP:
        raise PlantError("no via-free place on the umpa_n1b stitch")
    return magedit.cut(text, "metal1", (mid - STITCH_GAP, y0, mid + STITCH_GAP, y1))


def plant_one_cut(text: str) -> str:
    """(e) umpa_n1: a two-cut diffusion contact shrunk to one cut."""
    two = [r for r in magedit.rects(text, "mvndiffc")
           if r[2] - r[0] == CUT and r[3] - r[1] == 2 * CUT + CUT_SP]
    if not two:
        raise PlantError("umpa_n1 has no 2-cut mvndiffc")
    x0, y0, x1, y1 = two[0]
    text = magedit.remove_rect(text, "mvndiffc", two[0])
    text = magedit.add_rect(text, "mvndiffc", (x0, y0, x1, y0 + CUT))
    return magedit.add_rect(text, "mvndiff", (x0, y0 + CUT, x1, y1))


MCON = 34                  # mcon size, internal units (0.17 um)
FLOP_GAP = 40              # (f): half-width of the met1 gap, internal units (0.4 um gap)


def _flop_tracks() -> tuple[int, int, list[int], int]:
    """(CLKB track y, CLKI track y, the slave multiplexer's CLKB gate slots' x, its CLKI
    gate slot x) of umpa_dfxtp_x1, internal units, from its generator."""
    from umpassadder.cells import umpa_dfxtp_x1 as ff
    from umpassadder.tech.pitch import slot_x, track_y
    return (track_y(ff.T_CLKB) // 5, track_y(ff.T_CLKI) // 5,
            [slot_x(k) // 5 for k in ff.SLAVE_CLKB], slot_x(ff.SLAVE_CLKI) // 5)


def _bar_on(text: str, y: int) -> tuple[int, int, int, int]:
    """The outline of the met1 stitch on track height ``y`` (internal units; Magic
    stores a stitch as several rects around its vias)."""
    rail = RAIL_M1_HALF // 5
    rs = [r for r in magedit.rects(text, "metal1")
          if r[1] < y + MCON and r[3] > y - MCON and r[1] >= rail and r[3] <= H // 5 - rail]
    if not rs:
        raise PlantError(f"no met1 stitch at y {y}")
    box = (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs),
           max(r[3] for r in rs))
    if any(r[2] < box[0] or r[0] > box[2] for r in rs) or box[3] - box[1] > 2 * MCON:
        raise PlantError(f"the met1 at y {y} is not one stitch")
    return box


def _mcon_at(text: str, x: int, y: int) -> tuple[int, int, int, int]:
    vs = [v for v in magedit.rects(text, "viali") if v[0] < x < v[2] and v[1] < y < v[3]]
    if len(vs) != 1:
        raise PlantError(f"expected one mcon at ({x}, {y}), found {len(vs)}")
    return vs[0]


def _cut_after(text: str, y: int, x: int) -> str:
    """Cut the stitch on track ``y`` between its via at ``x`` and the next via on its right."""
    bar = _bar_on(text, y)
    vias = sorted(v for v in magedit.rects(text, "viali") if bar[1] <= v[1] and v[3] <= bar[3])
    at = [k for k, v in enumerate(vias) if v[0] < x < v[2]]
    if not at or at[0] + 1 >= len(vias):
        raise PlantError(f"no via at x {x} with a via after it on the stitch at y {y}")
    a, b = vias[at[0]], vias[at[0] + 1]
    mid = (a[2] + b[0]) // 2
    if not a[2] + FLOP_GAP < mid < b[0] - FLOP_GAP:
        raise PlantError("no room for the cut between the two vias")
    return magedit.cut(text, "metal1", (mid - FLOP_GAP, bar[1], mid + FLOP_GAP, bar[3]))


def plant_clock_cut(text: str) -> str:
    """(f) umpa_dfxtp_x1: the slave latch's clock cut off: the CLKB stitch cut right of
    the slave's last CLKB gate via and the CLKI stitch right of its CLKI gate via."""
    yb, yi, xbs, xi = _flop_tracks()
    text = _cut_after(text, yb, max(xbs))
    return _cut_after(text, yi, xi)


def plant_enable_swap(text: str) -> str:
    """(g) umpa_dfxtp_x1: the slave multiplexer's CLKB gates onto CLKI and its CLKI gate
    onto CLKB (mcons moved between the two clock stitches; li1 and the CLKI stitch
    lengthened where the new mcons need them)."""
    yb, yi, xbs, xi = _flop_tracks()
    half = MCON // 2
    # the CLKI gate's mcon goes down to the CLKB stitch (its li1 strip passes there)
    text = magedit.remove_rect(text, "viali", _mcon_at(text, xi, yi))
    text = magedit.add_rect(text, "viali", (xi - half, yb - half, xi + half, yb + half))
    # the CLKB gates' mcons go up to the CLKI stitch: li1 strips lengthened, stitch extended
    bar = _bar_on(text, yi)
    for xb in xbs:
        v = _mcon_at(text, xb, yb)
        text = magedit.remove_rect(text, "viali", v)
        text = magedit.add_rect(text, "locali", (v[0], v[1], v[2], yi + half + 8))
        text = magedit.add_rect(text, "viali", (xb - half, yi - half, xb + half, yi + half))
    left = min(xbs) - half - 16
    if left < bar[0]:
        text = magedit.add_rect(text, "metal1", (left, bar[1], bar[0], bar[3]))
    return text


@dataclass(frozen=True)
class Fault:
    tag: str                       # "(a) spacing"
    cell: str
    plant: Callable[[str], str]
    expect: str                    # what the checks must say
    harmless: bool = False         # (e): the checks must pass; only the cut count moves

    @property
    def item(self) -> str:
        return f"{self.tag} {self.cell}"

    @property
    def key(self) -> str:
        return self.tag[1]          # "a" ... "g"


FAULTS: tuple[Fault, ...] = (
    Fault("(a) spacing", "umpa_inv_x1", plant_spacing,
          "li1 0.10 um apart: Magic DRC and the kit deck flag it"),
    Fault("(b) contact", "umpa_n1", plant_contact,
          "D1's only contact removed: LVS and simulation fail"),
    Fault("(c) swap", "umpa_n2", plant_swap,
          "labels S and D00 swapped: LVS and simulation fail"),
    Fault("(d) inner", "umpa_n1b", plant_inner_cut,
          "X stitch cut: LVS and simulation fail"),
    Fault("(e) one cut", "umpa_n1", plant_one_cut,
          "2-cut contact to 1 cut: LVS and simulation pass, single cuts +1", harmless=True),
    Fault("(f) clock cut", "umpa_dfxtp_x1", plant_clock_cut,
          "clock cut off the slave latch: LVS and simulation fail"),
    Fault("(g) swapped enables", "umpa_dfxtp_x1", plant_enable_swap,
          "slave clocked on the master's phase: LVS and simulation fail"),
)


# ---------------------------------------------------------------- running one

def _copy(fault: Fault, work: Path) -> Path:
    folder = work / "copy"
    folder.mkdir(parents=True, exist_ok=True)
    src = library.spec(fault.cell).mag
    text = src.read_text()
    try:
        damaged = fault.plant(text)
    except (ValueError, KeyError, IndexError) as exc:   # magedit found nothing to edit
        raise PlantError(f"the edit found nothing to damage: {type(exc).__name__}: {exc}")
    if damaged == text:
        raise PlantError("the edit changed nothing")
    (folder / src.name).write_text(damaged)
    return folder


def _taprow(cell: str, first: list[Path], work: Path) -> tuple[str, list[Path]]:
    work.mkdir(parents=True, exist_ok=True)
    top, dirs = arrays.write_between_taps(cell, work)
    return top, [*first, *dirs.values(), work]


def _single_cut_count(cell: str, first: list[Path], work: Path) -> int:
    top, search = _taprow(cell, first, work)
    gds = mf.write_gds(top, search, work / f"{top}.gds")
    r = single_cuts(gds, top)
    return int(r.figures["single_where_two_fit"])


def _lvs_sim(fault: Fault, copy: Path, work: Path) -> tuple[bool, str, bool, str]:
    spec = library.spec(fault.cell)
    sp = mf.extract(fault.cell, [copy, spec.folder], work / "ext", "lvs")
    lv = lvs(sp, fault.cell, spec.cdl, fault.cell, work / "lvs")
    sim = simulate_cell(fault.cell, FAULT_CORNER, work / "sim", [copy, spec.folder], rc=False)
    final = netgen_final(lv.report)
    text = lv.summary() + (f" [{final}]" if final and not lv.ok else "")
    return lv.ok, text, sim.ok, sim.detail


def run_fault(key: str, work: Path) -> CheckResult:
    """Plant fault ``key`` ("a" ... "g") in a copy under ``work`` and run its checks."""
    fault = next(f for f in FAULTS if f.key == key)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    figures: dict[str, float | str] = {}
    try:
        copy = _copy(fault, work)
        if fault.key == "a":
            top, search = _taprow(fault.cell, [copy], work / "row")
            d = mf.drc(top, search, work / "row" / "drc")
            gds = mf.write_gds(top, search, work / "row" / f"{top}.gds")
            k = kit_drc(gds, top, work / "row" / "kit")
            figures.update({"magic_drc_errors": d.count,
                            "kit_violations": k.figures.get("violations", 0)})
            caught = (not d.clean) and (not k.ok)
            detail = (f"Magic DRC {'flags' if not d.clean else 'MISSES'} it ({d.summary()}); "
                      f"kit deck {'flags' if not k.ok else 'MISSES'} it ({k.detail})")
        elif fault.harmless:
            lv_ok, lv_txt, sim_ok, sim_txt = _lvs_sim(fault, copy, work)
            n_ref = _single_cut_count(fault.cell, [], work / "ref")
            n_bad = _single_cut_count(fault.cell, [copy], work / "row")
            figures.update({"single_cuts_committed": n_ref, "single_cuts_fault": n_bad})
            caught = lv_ok and sim_ok and n_bad == n_ref + 1
            detail = (f"LVS {'matches' if lv_ok else 'FAILS'} ({lv_txt}); "
                      f"sim-{FAULT_CORNER} {'passes' if sim_ok else 'FAILS'}; "
                      f"single cuts {n_ref} -> {n_bad} (want {n_ref + 1})")
            if not sim_ok:
                detail += f" [{sim_txt}]"
        else:
            lv_ok, lv_txt, sim_ok, sim_txt = _lvs_sim(fault, copy, work)
            caught = (not lv_ok) and (not sim_ok)
            detail = (f"LVS {'fails' if not lv_ok else 'MISSES it (match)'} ({lv_txt}); "
                      f"sim-{FAULT_CORNER} {'fails' if not sim_ok else 'MISSES it (pass)'}"
                      f" ({sim_txt})")
    except CheckFailed as exc:
        caught, detail = False, f"{type(exc).__name__}: {exc}"
    secs = time.perf_counter() - t0
    figures["caught"] = str(caught)
    res = CheckResult("fault", fault.item, caught, f"{fault.expect}: {detail}", secs, figures)
    log.info("fault %s: %s (%.1f s)", fault.item, "caught" if caught else "NOT caught",
             secs)
    return res


def _job(args: tuple[str, str]) -> CheckResult:
    return run_fault(args[0], Path(args[1]))


def run_all(work: Path, jobs: int | None = None) -> list[CheckResult]:
    """Every fault, in parallel processes (one ngspice thread each); one result per
    fault, in FAULTS order (ok = caught)."""
    work = Path(work)
    tasks = [(f.key, str(work / f"fault_{f.key}")) for f in FAULTS]
    jobs = cores.jobs(jobs, len(tasks))
    if jobs == 1:
        return [_job(t) for t in tasks]
    with ProcessPoolExecutor(max_workers=jobs, initializer=worker_init) as pool:
        return list(pool.map(_job, tasks))
