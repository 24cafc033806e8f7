"""The check that a LEF matches its layout, and the layouts' GDS it reads.

:func:`check_lef` reads the layout's GDS written by Magic from the .mag: every LEF pin
rectangle must be one of that pin's port shapes (pin-purpose box under the port's label
text) and every port shape must be in the LEF; for cells the LEF's pins+OBS must equal the
GDS li1/met1 exactly, for slices they must cover li1..met3; SIZE must equal the layout's
FIXED_BBOX.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from umpassadder.cells import library
from umpassadder.errors import UserError
from umpassadder.verify.result import CheckResult
from umpassadder.views.lefdata import (GDS_LAYERS, OBS_LAYERS_CELL, OBS_LAYERS_SLICE, Box,
                                       LefMacro, fixed_bbox, fmt_box, gds_layer_boxes,
                                       parse_lef, read_gds, region, top_cell, um)


def gds_ports(gds: Path, top: str) -> dict[str, set[tuple[str, Box]]]:
    """Port shapes of ``top`` itself: each pin-purpose box with its label text inside."""
    ly = read_gds(gds)
    cell = top_cell(ly, top, gds)
    out: dict[str, set[tuple[str, Box]]] = {}
    for layer, (_drw, (pl, pd), (tl, td)) in GDS_LAYERS.items():
        pidx, tidx = ly.find_layer(pl, pd), ly.find_layer(tl, td)
        if pidx is None or tidx is None:
            continue
        boxes = [s.box for s in cell.shapes(pidx).each() if s.is_box()]
        for s in cell.shapes(tidx).each():
            if not s.is_text():
                continue
            t = s.text
            pt = db.Point(t.x, t.y)
            for b in boxes:
                if b.contains(pt):
                    out.setdefault(t.string, set()).add((layer, (b.left, b.bottom, b.right, b.top)))
    return out


def check_macro(m: LefMacro, gds: Path, mag: Path, exact: bool) -> CheckResult:
    """Compare a LEF macro with its layout's GDS (see the module docstring)."""
    problems: list[str] = []
    ports = gds_ports(gds, m.name)
    lef_pins = {p.name: p for p in m.pins}
    for p in m.pins:
        have = ports.get(p.name, set())
        for layer, b in p.shapes:
            if (layer, b) not in have:
                problems.append(f"pin {p.name} {layer} {fmt_box(b)} is not a port shape of the layout")
        for layer, b in sorted(have - set(p.shapes)):
            problems.append(f"port shape {p.name} {layer} {fmt_box(b)} missing from the LEF")
    for name in sorted(set(ports) - set(lef_pins)):
        problems.append(f"layout port {name} has no LEF pin")
    bx = fixed_bbox(mag)
    if (m.width, m.height) != (bx[2] - bx[0], bx[3] - bx[1]):
        problems.append(f"SIZE {um(m.width)} x {um(m.height)} != layout "
                      f"{um(bx[2] - bx[0])} x {um(bx[3] - bx[1])}")
    layers = OBS_LAYERS_CELL if exact else OBS_LAYERS_SLICE
    real = gds_layer_boxes(gds, m.name, layers)
    for layer in layers:
        lef_r = region([b for p in m.pins for lay, b in p.shapes if lay == layer]
                        + [b for lay, b in m.obs if lay == layer])
        lay_r = region(real[layer])
        missing = lay_r - lef_r
        if not missing.is_empty():
            bb = missing.bbox()
            problems.append(f"{layer}: layout metal not covered by pins/OBS, e.g. "
                          f"{fmt_box((bb.left, bb.bottom, bb.right, bb.top))}")
        if exact:
            extra = lef_r - lay_r
            if not extra.is_empty():
                bb = extra.bbox()
                problems.append(f"{layer}: LEF claims metal the layout lacks, e.g. "
                              f"{fmt_box((bb.left, bb.bottom, bb.right, bb.top))}")
    ok = not problems
    detail = (f"{len(m.pins)} pins = layout ports, {'pins+OBS = ' if exact else 'OBS covers '}"
              f"layout {'/'.join(layers)}" if ok else f"{len(problems)} problems: " + "; ".join(problems[:4]))
    return CheckResult("lef", m.name, ok, detail, figures={"problems": len(problems)})


def check_lef(lef: Path, gds_of: dict[str, tuple[Path, Path]], exact: bool) -> list[CheckResult]:
    """Check every macro of ``lef`` named in ``gds_of`` (macro -> (gds, mag))."""
    macros = parse_lef(lef.read_text(), str(lef))
    out = []
    for name, (gds, mag) in gds_of.items():
        if name not in macros:
            out.append(CheckResult("lef", name, False, f"{lef} has no MACRO {name}"))
            continue
        out.append(check_macro(macros[name], gds, mag, exact))
    return out


# ---------------------------------------------------------------------------- GDS of the layouts
def cell_gds(work: Path) -> dict[str, tuple[Path, Path]]:
    """GDS of every leaf cell, written by Magic from its committed .mag."""
    from umpassadder.verify import magic_flow as mf
    work = work.resolve()               # Magic runs in the GDS's folder
    out = {}
    for name in library.CELL_NAMES:
        spec = library.spec(name)
        g = mf.write_gds(name, [spec.folder], work / name / f"{name}.gds")
        out[name] = (g, spec.mag)
    return out


def slice_gds(name: str, build_dir: Path, work: Path) -> tuple[Path, Path]:
    """GDS of a built slice (Magic, from <build_dir>/<name>/<name>.mag)."""
    from umpassadder.verify import magic_flow as mf
    from umpassadder.verify.slice_checks import search_dirs
    build_dir, work = build_dir.resolve(), work.resolve()   # Magic runs in the GDS's folder
    folder = build_dir / name
    mag = folder / f"{name}.mag"
    if not mag.exists():
        raise UserError(f"{mag} not found: run `umpassadder build {name} --out {build_dir}` first")
    g = mf.write_gds(name, search_dirs(folder), work / name / f"{name}.gds")
    return g, mag
