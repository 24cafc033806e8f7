"""LEF views: one library LEF for the leaf cells (one MACRO per cell) and one LEF per built
slice (a CLASS BLOCK macro), plus the check that a LEF matches its layout.  They refer to
the layers and the SITE ``umpa_hv_site`` of the tech LEF (``lef/umpa_hv_tech.tlef``,
``views.techlef``), which a flow reads first.

Cells (``umpa_hv.lef``): a MACRO per leaf cell, generated from the cell generator's drawing:

* PIN shapes are the port label rectangles on their layer (li1 strips for most signal
  pins, met1 for the rails and the mirror adder's B/CI bars, nwell/pwell for VPB/VNB);
* OBS is every other li1/met1 shape of the cell (including the li1/met1 a contact type
  implies): the li1/met1 geometry minus the pin rectangles, cut into rectangles.  The pins
  plus OBS therefore equal the cell's li1/met1 exactly, which the check verifies.

Slices (``<slice>.lef``): CLASS BLOCK, pins from the slice's own port labels (A*, B*, S* on
met1 or met3 at the left edge, C0/C4 on met2 at the bottom/top edge, VGND/VPWR on the met2
straps), each signal pin with the antenna areas of the cell pins its net reaches inside
the slice, and OBS on li1/met1/met2/met3 covering the bounding box of the slice's shapes on
that layer, minus the pins (the router treats the slice as opaque on li1..met3).

The check (:func:`check_lef`) reads the layout's GDS written by Magic from the .mag:
every LEF pin rectangle must be one of that pin's port shapes (pin-purpose box under the
port's label text) and every port shape must be in the LEF; for cells the LEF's
pins+OBS must equal the GDS li1/met1 exactly, for slices they must cover it; SIZE must
equal the layout's FIXED_BBOX.
"""
from __future__ import annotations

import logging
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from umpassadder.libpaths import TREE_LEF
from umpassadder.cells import library
from umpassadder.cells.generate import drawing
from umpassadder.errors import UserError
from umpassadder.tech import layers as L
from umpassadder.tech.pitch import H, SITE_NAME
from umpassadder.verify.result import CheckResult

log = logging.getLogger(__name__)

LEF_DIR = TREE_LEF
CELL_LEF = LEF_DIR / "umpa_hv.lef"

# Magic paint type -> LEF routing layers it carries (contacts carry the layers they join)
_MAGIC_TO_LEF: dict[str, tuple[str, ...]] = {
    L.LI: ("li1",), L.MVNDC: ("li1",), L.MVPDC: ("li1",), L.MVPTAPC: ("li1",),
    L.MVNTAPC: ("li1",), L.PCON: ("li1",),
    L.MCON: ("li1", "met1"), L.M1: ("met1",), L.VIA1: ("met1", "met2"), L.M2: ("met2",),
    L.VIA2: ("met2", "met3"), L.M3: ("met3",),
}
# label layer (Magic) -> LEF layer
_LABEL_LAYER = {L.LI: "li1", L.M1: "met1", L.M2: "met2", L.M3: "met3", L.NWELL: "nwell",
                L.PWELL: "pwell", "locali": "li1", "metal1": "met1", "metal2": "met2",
                "metal3": "met3"}
# LEF layer -> GDS (drawing) layer, pin box layer, label text layer
_GDS = {
    "li1": ((67, 20), (67, 16), (67, 5)),
    "met1": ((68, 20), (68, 16), (68, 5)),
    "met2": ((69, 20), (69, 16), (69, 5)),
    "met3": ((70, 20), (70, 16), (70, 5)),
    "nwell": ((64, 20), (64, 16), (64, 5)),
    "pwell": ((64, 13), (122, 16), (64, 59)),
}
OBS_LAYERS_CELL = ("li1", "met1")
OBS_LAYERS_SLICE = ("li1", "met1", "met2", "met3")

Box = tuple[int, int, int, int]   # nm


@dataclass
class LefPin:
    name: str
    direction: str                 # INPUT | OUTPUT | INOUT
    use: str                       # SIGNAL | POWER | GROUND
    shapes: list[tuple[str, Box]] = field(default_factory=list)
    gate_area: float | None = None  # um^2 of gate the pin drives (ANTENNAGATEAREA)
    diff_area: float | None = None  # um^2 of diffusion on the pin's net (ANTENNADIFFAREA)


@dataclass
class LefMacro:
    name: str
    cls: str                       # e.g. "CORE", "CORE WELLTAP", "BLOCK"
    width: int                     # nm
    height: int                    # nm
    pins: list[LefPin] = field(default_factory=list)
    obs: list[tuple[str, Box]] = field(default_factory=list)
    site: bool = True              # cells sit on the site; blocks do not


# ---------------------------------------------------------------------------- geometry
def _region(boxes: list[Box]) -> db.Region:
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*b))
    return r.merged()


def _rects(region: db.Region) -> list[Box]:
    """Cut a Manhattan region into rectangles (horizontal slabs), sorted."""
    out: list[Box] = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise ValueError(f"non-rectangular piece {part} (off-Manhattan geometry)")
            b = part.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def _obs(layer_boxes: dict[str, list[Box]], pins: list[LefPin], layers: tuple[str, ...]
         ) -> list[tuple[str, Box]]:
    out: list[tuple[str, Box]] = []
    for layer in layers:
        pin_r = _region([b for p in pins for lay, b in p.shapes if lay == layer])
        rest = _region(layer_boxes.get(layer, [])) - pin_r
        out += [(layer, b) for b in _rects(rest)]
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
        layer = _LABEL_LAYER.get(lab.layer)
        if layer is None:
            raise ValueError(f"{name}: label {lab.text} on unexpected layer {lab.layer}")
        direction = {"input": "INPUT", "output": "OUTPUT"}.get(lab.direction, "INOUT")
        use = lab.use.upper()
        pin = pins.setdefault(lab.text, LefPin(lab.text, direction, use))
        r = lab.rect
        pin.shapes.append((layer, (r.x0, r.y0, r.x1, r.y1)))
    boxes: dict[str, list[Box]] = {}
    for mtype, r in d.paints:
        for layer in _MAGIC_TO_LEF.get(mtype, ()):
            boxes.setdefault(layer, []).append((r.x0, r.y0, r.x1, r.y1))
    plist = _ordered_pins(list(pins.values()), spec.inputs + spec.outputs)
    for p in plist:
        if p.use == "SIGNAL" and b is not None:
            # antenna data from the generator: gate area on the pin's net, and diffusion
            # area (a pass cell's data pin goes straight to diffusion)
            p.gate_area = b.antenna_gate.get(p.name, 0) / 1e6
            p.diff_area = b.antenna_diff.get(p.name, 0) / 1e6
    return LefMacro(name, _cell_class(spec), d.width, d.height or H, plist,
                    _obs(boxes, plist, OBS_LAYERS_CELL))


def _ordered_pins(pins: list[LefPin], signals: tuple[str, ...]) -> list[LefPin]:
    """Signal pins in SPEC order, then the supply pins in a fixed order."""
    rank = {n: i for i, n in enumerate(signals)}
    supply = {"VGND": 100, "VNB": 101, "VPB": 102, "VPWR": 103}
    return sorted(pins, key=lambda p: (rank.get(p.name, supply.get(p.name, 200)), p.name))


# ---------------------------------------------------------------------------- slices
_FLABEL = re.compile(r"^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$")
_PORT = re.compile(r"^port \d+ \S+ (\S+) (\S+)$")


def mag_ports(mag: Path) -> list[LefPin]:
    """Port labels of a .mag's own cell (not its subcells), as LEF pins (nm)."""
    lines = mag.read_text().splitlines()
    pins: dict[str, LefPin] = {}
    in_labels = False
    for i, line in enumerate(lines):
        if line.startswith("<<"):
            in_labels = line.strip() == "<< labels >>"
            continue
        if not in_labels:
            continue
        m = _FLABEL.match(line) or re.match(
            r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$", line)
        if not m:
            continue
        nxt = lines[i + 1] if i + 1 < len(lines) else ""
        pm = _PORT.match(nxt)
        if not pm:
            continue                                  # a plain label, not a port
        layer = _LABEL_LAYER.get(m.group(1))
        if layer is None:
            raise UserError(f"{mag}: port {m.group(6)} on unsupported layer {m.group(1)}")
        x0, y0, x1, y1 = (int(m.group(k)) * 5 for k in range(2, 6))
        use, direction = pm.group(1).upper(), pm.group(2)
        direction = {"input": "INPUT", "output": "OUTPUT"}.get(direction, "INOUT")
        pin = pins.setdefault(m.group(6), LefPin(m.group(6), direction, use))
        pin.shapes.append((layer, (x0, y0, x1, y1)))
    if not pins:
        raise UserError(f"{mag} has no port labels")
    return list(pins.values())


def fixed_bbox(mag: Path) -> Box:
    """The FIXED_BBOX property of a .mag (nm)."""
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", mag.read_text(), re.M)
    if not m:
        raise UserError(f"{mag} has no FIXED_BBOX property")
    x0, y0, x1, y1 = (int(g) * 5 for g in m.groups())
    return x0, y0, x1, y1


def gds_layer_boxes(gds: Path, top: str, layers: tuple[str, ...]) -> dict[str, list[Box]]:
    """Flattened, merged drawing shapes of ``top`` per LEF layer (nm), as rectangles."""
    ly = _read_gds(gds)
    cell = _top(ly, top, gds)
    out: dict[str, list[Box]] = {}
    for layer in layers:
        (gl, gd), _pin, _txt = _GDS[layer]
        idx = ly.find_layer(gl, gd)
        if idx is None:
            out[layer] = []
            continue
        reg = db.Region(cell.begin_shapes_rec(idx))
        out[layer] = _rects(reg)
    return out


def slice_antenna(name: str) -> dict[str, tuple[float, float]]:
    """(ANTENNAGATEAREA, ANTENNADIFFAREA) um^2 of every slice port: the sum over the cell
    pins its net reaches inside the slice, from those cells' own antenna data.  A slice
    input that reaches a pass cell's data pin goes straight to diffusion."""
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


def slice_macro(name: str, mag: Path, gds: Path) -> LefMacro:
    """CLASS BLOCK macro of a built slice: pins from its .mag port labels, OBS over the
    bounding box of its li1/met1/met2 shapes minus the pins."""
    x0, y0, x1, y1 = fixed_bbox(mag)
    if (x0, y0) != (0, 0):
        raise UserError(f"{mag}: FIXED_BBOX does not start at the origin")
    order = [f"{p}{i}" for i in range(8) for p in ("A", "B", "S")] + [f"C{i}" for i in range(9)]
    pins = mag_ports(mag)
    pins = sorted(pins, key=lambda p: (order.index(p.name) if p.name in order else 100,
                                       {"VGND": 0, "VPWR": 1}.get(p.name, 2), p.name))
    antenna = slice_antenna(name)
    for p in pins:
        if p.use == "SIGNAL" and p.name in antenna:
            p.gate_area, p.diff_area = antenna[p.name]
    shapes = gds_layer_boxes(gds, name, OBS_LAYERS_SLICE)
    bboxes: dict[str, list[Box]] = {}
    for layer, boxes in shapes.items():
        if boxes:
            bboxes[layer] = [(min(b[0] for b in boxes), min(b[1] for b in boxes),
                              max(b[2] for b in boxes), max(b[3] for b in boxes))]
    return LefMacro(name, "BLOCK", x1, y1, pins, _obs(bboxes, pins, OBS_LAYERS_SLICE), site=False)


# ---------------------------------------------------------------------------- writing
def _um(v: int) -> str:
    s = f"{v / 1000:.3f}"
    return "0.000" if s == "-0.000" else s


def _box(b: Box) -> str:
    return f"RECT {_um(b[0])} {_um(b[1])} {_um(b[2])} {_um(b[3])} ;"


def render_macro(m: LefMacro) -> str:
    out = [f"MACRO {m.name}", f"  CLASS {m.cls} ;", "  ORIGIN 0 0 ;", "  FOREIGN "
           f"{m.name} 0 0 ;", f"  SIZE {_um(m.width)} BY {_um(m.height)} ;"]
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


_HEADER = ("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n")


def render_cell_lef() -> str:
    """The library LEF text: header, every leaf cell's MACRO (the SITE and the layers are
    in the tech LEF)."""
    head = (f"# umpa_hv: SKY130 thick-oxide (g5v0d10v5) pass-transistor adder cells, "
            f"generated by umpassadder.views.lef -- do not edit; read lef/umpa_hv_tech.tlef "
            f"first\n{_HEADER}\n")
    body = "\n".join(render_macro(cell_macro(n)) for n in library.CELL_NAMES)
    return head + body + "\nEND LIBRARY\n"


def render_slice_lef(m: LefMacro) -> str:
    head = (f"# {m.name}: slice abstract generated by umpassadder.views.lef from the built "
            f"layout -- do not edit\n{_HEADER}\n")
    return head + render_macro(m) + "\nEND LIBRARY\n"


def write_text(path: Path, text: str) -> Path:
    """Write via a temporary file in the same folder and rename (never half-written)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


# ---------------------------------------------------------------------------- parsing
def parse_lef(text: str, source: str = "LEF") -> dict[str, LefMacro]:
    """Read the subset of LEF we write (MACRO / SIZE / PIN / PORT / OBS / RECT)."""
    macros: dict[str, LefMacro] = {}
    cur: LefMacro | None = None
    pin: LefPin | None = None
    in_obs = in_port = False
    layer = ""
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.rstrip(";").split()
        try:
            if tok[0] == "MACRO":
                cur = LefMacro(tok[1], "", 0, 0)
                macros[tok[1]] = cur
            elif cur is None:
                continue
            elif tok[0] == "CLASS" and pin is None and not in_obs:
                cur.cls = " ".join(tok[1:])
            elif tok[0] == "SIZE":
                cur.width, cur.height = round(float(tok[1]) * 1000), round(float(tok[3]) * 1000)
            elif tok[0] == "PIN":
                pin = LefPin(tok[1], "", "")
                cur.pins.append(pin)
            elif tok[0] == "DIRECTION" and pin:
                pin.direction = tok[1]
            elif tok[0] == "USE" and pin:
                pin.use = tok[1]
            elif tok[0] == "ANTENNAGATEAREA" and pin:
                pin.gate_area = float(tok[1])
            elif tok[0] == "ANTENNADIFFAREA" and pin:
                pin.diff_area = float(tok[1])
            elif tok[0] == "PORT":
                in_port = True
            elif tok[0] == "OBS":
                in_obs = True
            elif tok[0] == "LAYER":
                layer = tok[1]
            elif tok[0] == "RECT":
                b = tuple(round(float(v) * 1000) for v in tok[1:5])
                if in_port and pin:
                    pin.shapes.append((layer, b))  # type: ignore[arg-type]
                elif in_obs:
                    cur.obs.append((layer, b))  # type: ignore[arg-type]
                else:
                    raise ValueError("RECT outside a PORT or OBS")
            elif tok[0] == "END":
                if in_port:
                    in_port = False
                elif in_obs:
                    in_obs = False
                elif pin is not None and len(tok) > 1 and tok[1] == pin.name:
                    pin = None
                elif len(tok) > 1 and tok[1] == cur.name:
                    cur = None
        except (IndexError, ValueError) as exc:
            raise UserError(f"{source}: line {n}: malformed LEF ({exc}): {raw.strip()}") from None
    return macros


# ---------------------------------------------------------------------------- checking
def _read_gds(gds: Path) -> db.Layout:
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise UserError(f"cannot read GDS {gds}: {exc}") from None
    return ly


def _top(ly: db.Layout, top: str, gds: Path) -> db.Cell:
    cell = ly.cell(top)
    if cell is None:
        raise UserError(f"{gds} has no cell {top}")
    return cell


def gds_ports(gds: Path, top: str) -> dict[str, set[tuple[str, Box]]]:
    """Port shapes of ``top`` itself: each pin-purpose box with its label text inside."""
    ly = _read_gds(gds)
    cell = _top(ly, top, gds)
    out: dict[str, set[tuple[str, Box]]] = {}
    for layer, (_drw, (pl, pd), (tl, td)) in _GDS.items():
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


def _fmt(b: Box) -> str:
    return "(" + ", ".join(_um(v) for v in b) + ")"


def check_macro(m: LefMacro, gds: Path, mag: Path, exact: bool) -> CheckResult:
    """Compare a LEF macro with its layout's GDS (see the module docstring)."""
    faults: list[str] = []
    ports = gds_ports(gds, m.name)
    lef_pins = {p.name: p for p in m.pins}
    for p in m.pins:
        have = ports.get(p.name, set())
        for layer, b in p.shapes:
            if (layer, b) not in have:
                faults.append(f"pin {p.name} {layer} {_fmt(b)} is not a port shape of the layout")
        for layer, b in sorted(have - set(p.shapes)):
            faults.append(f"port shape {p.name} {layer} {_fmt(b)} missing from the LEF")
    for name in sorted(set(ports) - set(lef_pins)):
        faults.append(f"layout port {name} has no LEF pin")
    bx = fixed_bbox(mag)
    if (m.width, m.height) != (bx[2] - bx[0], bx[3] - bx[1]):
        faults.append(f"SIZE {_um(m.width)} x {_um(m.height)} != layout "
                      f"{_um(bx[2] - bx[0])} x {_um(bx[3] - bx[1])}")
    layers = OBS_LAYERS_CELL if exact else OBS_LAYERS_SLICE
    real = gds_layer_boxes(gds, m.name, layers)
    for layer in layers:
        lef_r = _region([b for p in m.pins for lay, b in p.shapes if lay == layer]
                        + [b for lay, b in m.obs if lay == layer])
        lay_r = _region(real[layer])
        missing = lay_r - lef_r
        if not missing.is_empty():
            bb = missing.bbox()
            faults.append(f"{layer}: layout metal not covered by pins/OBS, e.g. "
                          f"{_fmt((bb.left, bb.bottom, bb.right, bb.top))}")
        if exact:
            extra = lef_r - lay_r
            if not extra.is_empty():
                bb = extra.bbox()
                faults.append(f"{layer}: LEF claims metal the layout lacks, e.g. "
                              f"{_fmt((bb.left, bb.bottom, bb.right, bb.top))}")
    ok = not faults
    detail = (f"{len(m.pins)} pins = layout ports, {'pins+OBS = ' if exact else 'OBS covers '}"
              f"layout {'/'.join(layers)}" if ok else f"{len(faults)} faults: " + "; ".join(faults[:4]))
    return CheckResult("lef", m.name, ok, detail, figures={"faults": len(faults)})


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


def write_slice_lef(name: str, build_dir: Path, out_dir: Path, work: Path) -> Path:
    gds, mag = slice_gds(name, build_dir, work)
    m = slice_macro(name, mag, gds)
    return write_text(out_dir / f"{name}.lef", render_slice_lef(m))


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

