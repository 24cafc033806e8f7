"""``check slices``: build every slice, check each (Magic DRC, kit deck, relaxed deck,
LVS, single cuts), tile them by abutment (two csa4 = 8 bits; csa4 + ripple4 + mirror4)
with DRC and LVS across the carry seams, and catch the planted slice faults:

* C2 cut inside csa4 (its met2 vertical left out of the routing) -> LVS fails;
* every contact of one pass-node diffusion removed (a copy of FAULT_CELL with no cut on
  its output diffusion, found first on the search path) -> LVS fails;
* one redundant cut removed (one mcon of a doubled pin contact deleted, its pad kept)
  -> LVS still matches, the count of single cuts where two fit rises by one.
"""
from __future__ import annotations

import copy
import inspect
import logging
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from umpassadder import cores
from umpassadder.cells import library
from umpassadder.slices.cdl import slice_ports
from umpassadder.slices.placement import Placement
from umpassadder.slices.slice import SLICE_NAMES, Slice
from umpassadder.tech import layers as L
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.cuts import single_cuts
from umpassadder.verify.lvs import lvs
from umpassadder.verify.result import CheckResult
from umpassadder.verify.slice_checks import all_checks, search_dirs
from umpassadder.verify.slice_stack import Built, finish_top, write_stack

log = logging.getLogger(__name__)

CPSAT_WORKERS = inspect.signature(Slice.place).parameters["workers"].default  # Slice.place's
STACKS = {"add8": ("csa4_hybrid", "csa4_hybrid"),
          "mix12": ("csa4_hybrid", "ripple4_hybrid", "mirror4")}


def build(name: str, out: Path) -> tuple[Path, CheckResult]:
    """Build one slice into out/<name> (reusing a build whose placement is there)."""
    t0 = time.perf_counter()
    folder = out / name
    s = Slice.from_name(name)
    if (folder / f"{name}.placement.json").exists() and (folder / f"{name}.mag").exists():
        s.load_placement(folder / f"{name}.placement.json")
        detail = "reused the saved placement"
    else:
        # fixed seed and worker count: the same placement on any machine.  The solve
        # holds a tool slot per CP-SAT worker it finds free (cores; at least one)
        with cores.slot(CPSAT_WORKERS):
            s.place()
        s.write_mag(folder)
        pl = s.placement
        assert pl
        detail = (f"{s.width_um:.2f} x {s.height_um:.2f} um, {s.transistor_count()} transistors, "
                  f"cpsat {pl.status} in {pl.seconds:.1f} s")
    return folder, CheckResult("build", name, True, detail, time.perf_counter() - t0)


def _one(name: str, out: str) -> list[CheckResult]:
    logging.basicConfig(level=logging.WARNING)
    folder, res = build(name, Path(out))
    ports = slice_ports(Slice.from_name(name).netlist)
    return [res, *all_checks(name, folder, folder / f"{name}.cdl", folder / "checks", ports)]


def check_slices(names: list[str] | None = None, out: Path = Path("build"),
                 jobs: int | None = None) -> list[CheckResult]:
    names = names or list(SLICE_NAMES)
    jobs = jobs or max(1, cores.jobs() // 4)
    results: list[CheckResult] = []
    with ProcessPoolExecutor(jobs) as ex:
        for res in ex.map(_one, names, [str(out)] * len(names)):
            results += res
            for r in res:
                log.info("%s", r.line())
    results += check_stacks(out, names)
    return results


def check_stacks(out: Path, built: list[str]) -> list[CheckResult]:
    results = []
    for top, parts in STACKS.items():
        if not set(parts) <= set(built):
            continue
        t0 = time.perf_counter()
        work = out / "stacks" / top
        name, cdl = write_stack([Built(p, out / p, 4) for p in parts], work, top)
        dirs = search_dirs(work) + [out / p for p in parts]
        finish_top(name, work, dirs)
        d = mf.drc(name, dirs, work / "drc")
        results.append(CheckResult("stack-drc", top, d.clean, d.summary(), time.perf_counter() - t0))
        t0 = time.perf_counter()
        sp = mf.extract(name, dirs, work / "ext")
        r = lvs(sp, name, cdl, name, work / "lvs")
        results.append(CheckResult("stack-lvs", top, r.ok,
                                   r.summary() + f" ({' + '.join(parts)}, carry across the seams)",
                                   time.perf_counter() - t0))
    return results


# ----------------------------------------------------------------------------- faults
def _mag_rects(text: str, layer: str) -> list[tuple[int, int, int, int]]:
    out, sec = [], ""
    for line in text.splitlines():
        if line.startswith("<<"):
            sec = line.strip("<> ")
        elif sec == layer and line.startswith("rect "):
            out.append(tuple(int(v) for v in line.split()[1:5]))  # type: ignore[arg-type]
    return out


def _replace_rects(text: str, layer: str, keep) -> str:  # type: ignore[no-untyped-def]
    """Rewrite the rects of one layer section through ``keep(rect) -> list[rect]``."""
    out, sec = [], ""
    for line in text.splitlines():
        if line.startswith("<<"):
            sec = line.strip("<> ")
        elif sec == layer and line.startswith("rect "):
            r = tuple(int(v) for v in line.split()[1:5])
            for nr in keep(r):
                out.append("rect " + " ".join(str(v) for v in nr))
            continue
        out.append(line)
    return "\n".join(out) + "\n"


FAULT_CELL, FAULT_PIN = "umpa_n1sb", "Y"   # a pass node's output diffusion (never shared)


def damaged_cell(work: Path, kind: str) -> Path:
    """A copy of FAULT_CELL in ``work``: kind 'nocontact' removes every cut of its
    FAULT_PIN diffusion; 'onecut' shrinks that two-cut contact to one cut."""
    from umpassadder.cells.generate import drawing
    src = library.spec(FAULT_CELL).mag
    work.mkdir(parents=True, exist_ok=True)
    d, b = drawing(FAULT_CELL)
    assert b
    text = src.read_text()
    col = next(lab for lab in d.labels if lab.text == FAULT_PIN).rect
    x0, x1 = col.x0 // 5, col.x1 // 5
    if kind == "nocontact":
        text = _replace_rects(text, L.MVNDC, lambda r: [] if r[0] >= x0 and r[2] <= x1 else [r])
    elif kind == "onecut":
        x = (x0 + x1) // 2
        done = []

        def shrink(r: tuple[int, int, int, int]) -> list[tuple[int, int, int, int]]:
            if not done and r[0] <= x <= r[2] and (r[3] - r[1]) * 5 > 2 * 170:
                done.append(r)
                return [(r[0], r[1], r[2], r[1] + 34)]   # one 0.17 um cut
            return [r]
        text = _replace_rects(text, L.MVNDC, shrink)
        if not done:
            raise RuntimeError("no two-cut contact found to shrink")
    else:
        raise ValueError(kind)
    (work / f"{FAULT_CELL}.mag").write_text(text)
    return work


def slice_faults(out: Path) -> list[CheckResult]:
    """The planted slice faults; ok = caught as expected (or, for the redundant cut, not
    a failure and the single-cut count one higher)."""
    results = []
    name = "csa4_nmos"        # uses FAULT_CELL and has the C2 carry vertical
    folder, _ = build(name, out)
    base = folder
    cdl = base / f"{name}.cdl"
    # (1) C2 cut: redraw the slice from its placement without C2's met2 vertical
    t0 = time.perf_counter()
    s = Slice.from_name(name)
    pl = Placement.load(base / f"{name}.placement.json")
    cut = copy.deepcopy(pl)
    cut.verticals = [v for v in cut.verticals if v.net != "C2"]
    cut.contacts = [c for c in cut.contacts if not (c.kind in ("via1", "via2") and c.net == "C2")]
    s.placement = cut
    work = out / "faults" / "c2cut"
    shutil.rmtree(work, ignore_errors=True)
    s.write_mag(work)
    sp = mf.extract(name, search_dirs(work), work / "ext")
    r = lvs(sp, name, cdl, name, work / "lvs")
    results.append(CheckResult("fault-c2-cut", name, not r.ok,
                               f"C2 vertical removed: {'caught: ' + r.detail if not r.ok else 'NOT caught'}",
                               time.perf_counter() - t0))
    # (2) every cut of one pass-node diffusion: a damaged FAULT_CELL first on the search path
    t0 = time.perf_counter()
    work = out / "faults" / "nocontact"
    shutil.rmtree(work, ignore_errors=True)
    dirs = [damaged_cell(work / "cell", "nocontact")] + search_dirs(base)
    sp = mf.extract(name, dirs, work / "ext")
    r = lvs(sp, name, cdl, name, work / "lvs")
    results.append(CheckResult("fault-no-contact", name, not r.ok,
                               f"every cut of {FAULT_CELL}'s {FAULT_PIN} diffusion removed: "
                               f"{'caught: ' + r.detail if not r.ok else 'NOT caught'}",
                               time.perf_counter() - t0))
    # (3) one redundant cut: one of the two mcons of a doubled pin contact deleted from a
    # copy of the slice layout (its met1 pad stays, so two would still fit there)
    t0 = time.perf_counter()
    work = out / "faults" / "onecut"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    victim = next(c for c in pl.contacts if c.kind == "mcon" and c.double is not None)
    from umpassadder.slices.draw import row_y
    from umpassadder.tech.pitch import col_x
    cx, cy = col_x(victim.col) // 5, row_y(pl, victim.row, victim.double) // 5
    text = (base / f"{name}.mag").read_text()
    hit = []

    def drop(r: tuple[int, int, int, int]) -> list[tuple[int, int, int, int]]:
        if not hit and r[0] < cx < r[2] and r[1] < cy < r[3]:
            hit.append(r)
            return []
        return [r]
    text = _replace_rects(text, L.MCON, drop)
    if not hit:
        raise RuntimeError("no redundant mcon found to remove")
    # Magic's mcon type holds its met1 too: put the met1 back where the cut was
    text = text.replace(f"<< {L.M1} >>\n", f"<< {L.M1} >>\nrect {' '.join(map(str, hit[0]))}\n", 1)
    (work / f"{name}.mag").write_text(text)
    sp = mf.extract(name, search_dirs(work), work / "ext")
    r = lvs(sp, name, cdl, name, work / "lvs")
    (work / "good").mkdir()
    before = single_cuts(mf.write_gds(name, search_dirs(base), work / "good" / "good.gds"), name)
    after = single_cuts(mf.write_gds(name, search_dirs(work), work / "bad.gds"), name)
    key = "single_vias_where_two_fit"
    nb, na = int(before.figures.get(key, 0)), int(after.figures.get(key, 0))
    results.append(CheckResult("fault-one-cut", name, r.ok and na == nb + 1,
                               f"one of the two mcons of {victim.net} at column {victim.col} "
                               f"removed: LVS {'still matches' if r.ok else 'FAILS'}; single "
                               f"cuts where two fit {nb} -> {na}", time.perf_counter() - t0))
    return results
