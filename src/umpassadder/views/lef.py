"""The library LEF ``lef/umpa_hv.lef``: the technology section, one MACRO per leaf cell and
one CLASS BLOCK macro per built slice, in one file, so that ``read_lef lef/*.lef`` is all
a flow needs (``lef/umpa_hv_tech.tlef`` holds the technology alone, for Magic's DEF
merge and for flows that load a technology LEF on its own; ``views.techlef``).

Cells: a MACRO per leaf cell, generated from the cell generator's drawing:

* PIN shapes are the port label rectangles on their layer (li1 strips for most signal
  pins, met1 for the rails and the mirror adder's B/CI bars, nwell/pwell for VPB/VNB);
* ANTENNAGATEAREA / ANTENNADIFFAREA from the generator's devices (checked against the
  extracted layout by ``views.antenna``);
* OBS is every other li1/met1 shape of the cell (including the li1/met1 a contact type
  implies): the li1/met1 geometry minus the pin rectangles, cut into rectangles.  The pins
  plus OBS therefore equal the cell's li1/met1 exactly, which the check verifies.

Slices: CLASS BLOCK, pins from the slice's own port labels (A*, B*, S* on met1 or met3 at
the left edge, C0/C4 on met2 at the bottom/top edge, VGND/VPWR on the met2 straps), each
signal pin with the gate and diffusion area its net reaches inside the slice, measured
on the flattened layout (two cells sharing a diffusion hold it once), and
OBS on li1/met1/met2/met3 covering the bounding box of the slice's shapes on that layer,
minus the pins (the router treats the slice as opaque on li1..met3).

The data model and readers are ``views.lefdata``; the check against the layout is
``views.lefcheck``.
"""
from __future__ import annotations

import logging
from pathlib import Path

from umpassadder.cells import library
from umpassadder.cells.generate import drawing
from umpassadder.errors import UserError
from umpassadder.libpaths import LIBRARY_LEF, TREE_LEF
from umpassadder.tech.pitch import H, SITE_NAME
from umpassadder.verify.result import CheckResult
from umpassadder.views.lefdata import (LABEL_LAYER, MAGIC_TO_LEF, OBS_LAYERS_CELL,
                                       OBS_LAYERS_SLICE, Box, LefMacro, LefPin, fixed_bbox,
                                       gds_layer_boxes, macro_texts, mag_ports, rects, region,
                                       um)

log = logging.getLogger(__name__)

LEF_DIR = TREE_LEF


# ---------------------------------------------------------------------------- geometry
def _obs(layer_boxes: dict[str, list[Box]], pins: list[LefPin], layers: tuple[str, ...]
         ) -> list[tuple[str, Box]]:
    out: list[tuple[str, Box]] = []
    for layer in layers:
        pin_r = region([b for p in pins for lay, b in p.shapes if lay == layer])
        rest = region(layer_boxes.get(layer, [])) - pin_r
        out += [(layer, b) for b in rects(rest)]
    return out


# ---------------------------------------------------------------------------- cells
def _cell_class(spec: library.CellSpec) -> str:
    """CORE, with the flow's class where a cell has one: a tie cell with one output is
    TIEHIGH / TIELOW (umpa_tie with both stays CORE), the tap WELLTAP, the row end ENDCAP."""
    if spec.kind == "tie" and spec.outputs == ("HI",):
        return "CORE TIEHIGH"
    if spec.kind == "tie" and spec.outputs == ("LO",):
        return "CORE TIELOW"
    return {"tap": "CORE WELLTAP", "end": "ENDCAP PRE"}.get(spec.kind, "CORE")


def cell_macro(name: str) -> LefMacro:
    """The LEF macro of a leaf cell, from its generator's drawing."""
    spec = library.spec(name)
    d, b = drawing(name)
    pins: dict[str, LefPin] = {}
    for lab in sorted(d.labels, key=lambda x: x.order):
        layer = LABEL_LAYER.get(lab.layer)
        if layer is None:
            raise ValueError(f"{name}: label {lab.text} on unexpected layer {lab.layer}")
        direction = {"input": "INPUT", "output": "OUTPUT"}.get(lab.direction, "INOUT")
        use = lab.use.upper()
        pin = pins.setdefault(lab.text, LefPin(lab.text, direction, use))
        r = lab.rect
        pin.shapes.append((layer, (r.x0, r.y0, r.x1, r.y1)))
    boxes: dict[str, list[Box]] = {}
    for mtype, r in d.paints:
        for layer in MAGIC_TO_LEF.get(mtype, ()):
            boxes.setdefault(layer, []).append((r.x0, r.y0, r.x1, r.y1))
    plist = _ordered_pins(list(pins.values()), library.pin_order(spec.name))
    for p in plist:
        if p.use == "SIGNAL" and b is not None:
            # antenna data from the generator: gate area on the pin's net, and diffusion
            # area (a pass cell's data pin goes straight to diffusion)
            p.gate_area = b.antenna_gate.get(p.name, 0) / 1e6
            p.diff_area = b.antenna_diff.get(p.name, 0) / 1e6
    return LefMacro(name, _cell_class(spec), d.width, d.height or H, plist,
                    _obs(boxes, plist, OBS_LAYERS_CELL))


def _ordered_pins(pins: list[LefPin], order: tuple[str, ...] | list[str]) -> list[LefPin]:
    """The pins in the contract's ``order`` (``library.pin_order``, ``slices.cdl.
    slice_ports``); a pin the order lacks is an error, never placed at a guess."""
    rank = {n: i for i, n in enumerate(order)}
    extra = sorted(p.name for p in pins if p.name not in rank)
    if extra:
        raise UserError(f"pins {', '.join(extra)} are not in the port order {' '.join(order)}")
    return sorted(pins, key=lambda p: rank[p.name])


# ---------------------------------------------------------------------------- slices
def slice_antenna_sums(name: str) -> dict[str, tuple[float, float]]:
    """(gate, diffusion) um^2 of every slice port summed over the cell pins its net
    reaches inside the slice, from those cells' own antenna data.  The gate sum is the
    port's gate area; the diffusion sum is an upper bound: where the placer made two
    cells on one net share a diffusion, the layout holds it once (the LEF takes the
    layout's value, ``antenna.slice_areas``)."""
    from umpassadder.slices.slice import Slice
    nl = Slice.from_name(name).netlist
    nets = nl.nets()
    macros: dict[str, dict[str, LefPin]] = {}
    out = {}
    for port in nl.ports:
        gate = diff = 0.0
        for inst, pin in nets.get(port.name, []):
            if inst.cell not in macros:
                macros[inst.cell] = {p.name: p for p in cell_macro(inst.cell).pins}
            cp = macros[inst.cell][pin]
            gate += cp.gate_area or 0.0
            diff += cp.diff_area or 0.0
        out[port.name] = (round(gate, 4), round(diff, 4))
    return out


def slice_macro(name: str, mag: Path, gds: Path, areas: dict[str, tuple[float, float]]
                ) -> LefMacro:
    """CLASS BLOCK macro of a built slice: pins from its .mag port labels with their
    antenna ``areas`` (port -> (gate, diffusion) um^2, measured on the flattened layout:
    ``antenna.slice_areas``), OBS over the bounding box of its li1..met3 shapes minus the
    pins."""
    x0, y0, x1, y1 = fixed_bbox(mag)
    if (x0, y0) != (0, 0):
        raise UserError(f"{mag}: FIXED_BBOX does not start at the origin")
    from umpassadder.slices.cdl import slice_ports
    from umpassadder.slices.slice import Slice
    pins = _ordered_pins(mag_ports(mag), slice_ports(Slice.from_name(name).netlist))
    for p in pins:
        if p.use == "SIGNAL" and p.name in areas:
            p.gate_area, p.diff_area = areas[p.name]
    shapes = gds_layer_boxes(gds, name, OBS_LAYERS_SLICE)
    bboxes: dict[str, list[Box]] = {}
    for layer, boxes in shapes.items():
        if boxes:
            bboxes[layer] = [(min(b[0] for b in boxes), min(b[1] for b in boxes),
                              max(b[2] for b in boxes), max(b[3] for b in boxes))]
    return LefMacro(name, "BLOCK", x1, y1, pins, _obs(bboxes, pins, OBS_LAYERS_SLICE), site=False)


# ---------------------------------------------------------------------------- writing
def _box(b: Box) -> str:
    return f"RECT {um(b[0])} {um(b[1])} {um(b[2])} {um(b[3])} ;"


def render_macro(m: LefMacro) -> str:
    """The text of one MACRO (pins with their antenna areas, then OBS)."""
    out = [f"MACRO {m.name}", f"  CLASS {m.cls} ;", "  ORIGIN 0 0 ;", "  FOREIGN "
           f"{m.name} 0 0 ;", f"  SIZE {um(m.width)} BY {um(m.height)} ;"]
    if m.site:
        out += ["  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    else:
        out += ["  SYMMETRY X ;"]
    for p in m.pins:
        out += [f"  PIN {p.name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.diff_area:
            out.append("    # connects to diffusion" + (" (a pass-gate data pin)"
                                                         if p.direction == "INPUT" else ""))
        if p.gate_area is not None:
            out.append(f"    ANTENNAGATEAREA {p.gate_area:.4f} ;")
        if p.diff_area is not None:
            out.append(f"    ANTENNADIFFAREA {p.diff_area:.4f} ;")
        if m.site and p.name in ("VGND", "VPWR"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        last = ""
        for layer, b in p.shapes:
            if layer != last:
                out.append(f"      LAYER {layer} ;")
                last = layer
            out.append(f"        {_box(b)}")
        out += ["    END", f"  END {p.name}"]
    if m.obs:
        out.append("  OBS")
        last = ""
        for layer, b in m.obs:
            if layer != last:
                out.append(f"    LAYER {layer} ;")
                last = layer
            out.append(f"      {_box(b)}")
        out.append("  END")
    out.append(f"END {m.name}")
    return "\n".join(out) + "\n"


def render_library_lef(slice_macros: dict[str, str]) -> str:
    """The library LEF (``lef/umpa_hv.lef``), the one file ``lef/*.lef`` gives a flow: the
    technology section (``techlef.tech_section``: units, the site, layers with their
    antenna rules, default vias), every leaf cell's MACRO, then the slices' MACRO texts
    (``slice_macros``: name -> :func:`render_macro` of the built slice) in SLICE_NAMES
    order.  A slice missing from ``slice_macros`` is a UserError."""
    from umpassadder.slices.slice import SLICE_NAMES
    from umpassadder.views.techlef import ANTENNA_NOTE, HEADER, tech_section
    missing = [n for n in SLICE_NAMES if n not in slice_macros]
    if missing:
        raise UserError(f"no LEF macro of slice {missing[0]}: build it (`umpassadder build "
                        f"{missing[0]} --out DIR`) and write the views with --build DIR")
    head = ("# umpa_hv: SKY130 thick-oxide (g5v0d10v5) pass-transistor adder library, generated "
            "by umpassadder.views.lef -- do not edit\n# one file: the technology (as "
            "lef/umpa_hv_tech.tlef), every leaf cell, every 4-bit slice (CLASS BLOCK, from "
            f"its built layout)\n{ANTENNA_NOTE}\n{HEADER}\n")
    cells = "\n".join(render_macro(cell_macro(n)) for n in library.CELL_NAMES)
    slices = "\n".join(slice_macros[n] for n in SLICE_NAMES)
    return head + tech_section() + "\n" + cells + "\n" + slices + "\nEND LIBRARY\n"


def committed_slice_macros(path: Path = LIBRARY_LEF) -> dict[str, str]:
    """The slices' MACRO texts of a library LEF, verbatim (none if it does not exist)."""
    from umpassadder.slices.slice import SLICE_NAMES
    if not path.exists():
        return {}
    texts = macro_texts(path.read_text())
    return {n: texts[n] for n in SLICE_NAMES if n in texts}


def slice_macro_text(name: str, build_dir: Path, work: Path) -> str:
    """The MACRO text of the slice built in ``build_dir`` (from its layout: the GDS for
    pins and OBS, the flattened extraction for the antenna areas)."""
    from umpassadder.verify.slice_checks import search_dirs
    from umpassadder.views.antenna import slice_areas
    from umpassadder.views.lefcheck import slice_gds
    gds, mag = slice_gds(name, build_dir, work)
    areas = slice_areas(name, search_dirs(Path(build_dir).resolve() / name), work / "antenna")
    return render_macro(slice_macro(name, mag, gds, areas))


def write_text(path: Path, text: str) -> Path:
    """Write via a temporary file in the same folder and rename (never half-written)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def require_equal(new: str, committed: Path) -> CheckResult:
    """A regenerated view must be byte-equal to the committed one."""
    if not committed.exists():
        return CheckResult("regen", committed.name, False, f"{committed} is not committed")
    old = committed.read_text()
    if old == new:
        return CheckResult("regen", committed.name, True, "regenerated = committed (byte-equal)")
    a, b = old.splitlines(), new.splitlines()
    n = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    return CheckResult("regen", committed.name, False,
                       f"differs from the regenerated text at line {n + 1}: "
                       f"committed {a[n] if n < len(a) else '<end>'!r} vs new {b[n] if n < len(b) else '<end>'!r}")
