"""Are our cells our own?  XOR every cell of ours against every cell of the kit libraries.

For each cell of our GDS (the top and every cell under it) and each cell of every kit
library GDS under ``$PDK_ROOT/<PDK>/libs.ref/*/gds/*.gds`` (standard cells, I/O, primitives,
SRAM macros: whatever is installed), the three drawn layers diffusion (65/20), poly
(66/20) and met1 (68/20) are compared.  Two cells are *equal* when, after one of the 8
orientations (rotations by 0/90/180/270 degrees, each with and without mirroring) is
applied to the kit cell and the lower-left corners of the two cells' bounding boxes of
those three layers are aligned, all three layers XOR to empty.  The check is ok iff no
kit cell equals any of ours.

Speed: comparing every pair by XOR would be slow, so the comparison is filtered:
  1. bounding box of the three layers: width and height must match (either way round,
     for the rotated orientations).  This needs only the hierarchical per-layer boxes
     of the kit cells, no flattening;
  2. merged area and merged polygon count of each layer (invariant under the 8
     orientations) must match;
  3. only then the 8 orientation XORs are run.
Stage-1 signatures of all kit cells are cached as JSON in the given work folder, keyed
by each kit file's path, size and mtime, so one run over many cells reads each kit
library once; the cache lives only in that work folder (no cache outside it, so nothing
survives into another CI run unless the caller reuses the folder, and a changed kit
file invalidates its entries).  A cell of ours with none of the three layers has
nothing to compare and is reported as such (it cannot equal anything by this test).

A comparison with nothing is no pass: an unreadable GDS, a top cell (with everything
under it) holding none of the three layers, or kit libraries holding no cell with them
raise CheckFailed.  A cached signature row that is not (cell, width, height) makes the
kit file be read again.
"""
from __future__ import annotations

import json
import logging
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from umpassadder import tools
from umpassadder.errors import CheckFailed, ToolMissing
from umpassadder.tech.layers import GDS
from umpassadder.verify import gdsread
from umpassadder.verify.gdsread import read_gds
from umpassadder.verify.result import CheckResult

log = logging.getLogger(__name__)

LAYERS = ("diff", "poly", "met1")
CACHE_NAME = "kit_xor_signatures.json"
# the 8 orientations (db.Trans constants r0 ... m135)
ORIENTATIONS: tuple[db.Trans, ...] = (db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270,
                db.Trans.M0, db.Trans.M45, db.Trans.M90, db.Trans.M135)


def kit_gds_files() -> list[Path]:
    """Every kit library GDS (sorted); raises ToolMissing if there is none."""
    ref = tools.PDK_ROOT / tools.PDK / "libs.ref"
    files = sorted(ref.glob("*/gds/*.gds"))
    if not files:
        raise ToolMissing(f"no kit library GDS under {ref}/*/gds (is PDK_ROOT set?)")
    return files


def _load_options() -> db.LoadLayoutOptions:
    opt = db.LoadLayoutOptions()
    lm = db.LayerMap()
    for i, name in enumerate(LAYERS):
        lm.map(db.LayerInfo(*GDS[name]), i)
    opt.layer_map = lm
    opt.create_other_layers = False
    opt.text_enabled = False
    opt.properties_enabled = False
    return opt


def _read(path: Path) -> tuple[db.Layout, list[int]]:
    layout = read_gds(path, _load_options())
    idx = []
    for name in LAYERS:
        li = layout.find_layer(*GDS[name])
        idx.append(layout.layer(*GDS[name]) if li is None else li)
    return layout, idx


def _bbox(cell: db.Cell, idx: list[int]) -> db.Box:
    box = db.Box()
    for li in idx:
        box += cell.bbox(li)
    return box


def _um(v: int, dbu: float) -> int:
    """A length in nm (kit and our files may differ in dbu)."""
    return int(round(v * dbu * 1000))


@dataclass
class Shape3:
    """The three merged layers of one flattened cell, in nm, with its signature."""

    name: str
    regions: tuple[db.Region, db.Region, db.Region]
    box: db.Box

    @property
    def dims(self) -> tuple[int, int]:
        return self.box.width(), self.box.height()

    @property
    def signature(self) -> tuple[int, ...]:
        return tuple(int(r.area()) for r in self.regions) + tuple(r.count() for r in self.regions)

    @classmethod
    def of(cls, layout: db.Layout, cell: db.Cell, idx: list[int]) -> "Shape3":
        scale = layout.dbu * 1000  # to nm
        regs = []
        for li in idx:
            r = db.Region(cell.begin_shapes_rec(li))
            if abs(scale - 1.0) > 1e-12:
                r = r.transformed(db.ICplxTrans(scale))
            regs.append(r.merged())
        box = db.Box()
        for r in regs:
            box += r.bbox()
        return cls(cell.name, (regs[0], regs[1], regs[2]), box)


def _stat_key(path: Path) -> str:
    st = path.stat()
    return f"{path.resolve()}|{st.st_size}|{st.st_mtime_ns}"


def _rows_ok(rows: object) -> bool:
    """A cached entry is a list of [cell name, width nm, height nm] rows."""
    return isinstance(rows, list) and all(
        isinstance(r, list) and len(r) == 3 and isinstance(r[0], str)
        and all(isinstance(v, int) and v > 0 for v in r[1:]) for r in rows)


def kit_signatures(work: Path) -> dict[str, list[tuple[str, int, int]]]:
    """{kit file: [(cell, w nm, h nm)]} of the three-layer bounding boxes; cached in work."""
    cache_path = work / CACHE_NAME
    cache: dict[str, list[list[object]]] = {}
    if cache_path.exists():
        try:
            cache = json.loads(cache_path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError):
            cache = {}
        if not isinstance(cache, dict):
            cache = {}
    out: dict[str, list[tuple[str, int, int]]] = {}
    changed = False
    for path in kit_gds_files():
        key = _stat_key(path)
        if key not in cache or not _rows_ok(cache[key]):
            layout, idx = _read(path)
            rows: list[list[object]] = []
            for cell in layout.each_cell():
                box = _bbox(cell, idx)
                if not box.empty():
                    rows.append([cell.name, _um(box.width(), layout.dbu),
                                 _um(box.height(), layout.dbu)])
            cache[key] = rows
            changed = True
        out[str(path)] = [(str(r[0]), int(r[1]), int(r[2])) for r in cache[key]]  # type: ignore[call-overload]
    if changed:
        work.mkdir(parents=True, exist_ok=True)
        live = {_stat_key(p) for p in kit_gds_files()}
        cache_path.write_text(json.dumps({k: v for k, v in cache.items() if k in live}))
    return out


def equal_under_orientation(ours: Shape3, kit: Shape3) -> str | None:
    """The first orientation (name) under which the kit cell XORs to empty, else None."""
    for rot in ORIENTATIONS:
        t = db.Trans(rot)
        moved = [r.transformed(t) for r in kit.regions]
        kbox = db.Box()
        for r in moved:
            kbox += r.bbox()
        if (kbox.width(), kbox.height()) != ours.dims:
            continue
        shift = db.Trans(ours.box.left - kbox.left, ours.box.bottom - kbox.bottom)
        if all((r.transformed(shift) ^ o).is_empty() for r, o in zip(moved, ours.regions)):
            return str(t).split()[0]
    return None


def xor_against_kit(gds: Path, top: str, work: Path) -> CheckResult:
    """XOR diff/poly/met1 of ``top`` and every cell under it against every kit cell."""
    t0 = time.monotonic()
    layout, idx = _read(gds)
    top_cell = gdsread.top_cell(layout, gds, top)
    ours_cells = [top_cell] + [layout.cell(ci) for ci in top_cell.called_cells()]
    ours = [Shape3.of(layout, c, idx) for c in ours_cells]
    if ours[0].box.empty():
        raise CheckFailed(f"kit XOR of {top} in {gds}: no {'/'.join(LAYERS)} shape in it or"
                          " under it: nothing to compare")
    empty = [s.name for s in ours if s.box.empty()]
    ours = [s for s in ours if not s.box.empty()]
    sigs = kit_signatures(work)
    kit_cells = sum(len(v) for v in sigs.values())
    if not kit_cells:
        raise CheckFailed(f"kit XOR of {top}: the {len(sigs)} kit GDS files hold no cell with"
                          f" {'/'.join(LAYERS)}: nothing to compare against")
    # stage 1: bounding-box dimensions, either way round
    wanted: dict[tuple[int, int], list[Shape3]] = {}
    for s in ours:
        w, h = s.dims
        wanted.setdefault((w, h), []).append(s)
        if w != h:
            wanted.setdefault((h, w), []).append(s)
    candidates: dict[str, list[tuple[str, list[Shape3]]]] = {}
    n_bbox = 0
    for path, rows in sigs.items():
        for name, w, h in rows:
            if (w, h) in wanted:
                candidates.setdefault(path, []).append((name, wanted[(w, h)]))
                n_bbox += 1
    # stages 2 and 3: area/count signature, then the orientation XORs
    matches: list[str] = []
    n_sig = n_xor = 0
    for path, cells in candidates.items():
        klayout_, kidx = _read(Path(path))
        for name, ours_list in cells:
            kit = Shape3.of(klayout_, klayout_.cell(name), kidx)
            for s in ours_list:
                if kit.signature != s.signature:
                    continue
                n_sig += 1
                n_xor += 1
                orient = equal_under_orientation(s, kit)
                if orient is not None:
                    matches.append(f"{s.name} == {Path(path).name}:{name} ({orient})")
    secs = time.monotonic() - t0
    figures: dict[str, float | str] = {
        "our_cells": len(ours), "kit_files": len(sigs), "kit_cells": kit_cells,
        "bbox_candidates": n_bbox, "signature_candidates": n_sig, "xor_pairs": n_xor,
        "matches": len(matches)}
    note = f" (no diff/poly/met1 in {', '.join(empty)})" if empty else ""
    if matches:
        detail = f"{len(matches)} equal to a kit cell: " + "; ".join(matches)
    else:
        detail = (f"no kit cell equal: {len(ours)} cells x {kit_cells} kit cells in {len(sigs)} "
                  f"files, {n_bbox} bbox / {n_sig} signature candidates{note}")
    log.info("kit XOR of %s: %s (%.2f s)", top, detail, secs)
    return CheckResult("kit-xor", top, not matches, detail, secs, figures)
