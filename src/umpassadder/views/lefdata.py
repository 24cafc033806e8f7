"""LEF data: the macro model (pins, shapes, OBS, antenna areas), the layer names shared by
the writers and the check (Magic paint and label types, GDS layers), rectangle geometry,
and the readers: a LEF of the subset we write, a .mag's port labels and FIXED_BBOX, and
a GDS's drawn shapes per LEF layer.

Writers: ``views.lef``; the check against the layout: ``views.lefcheck``.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from umpassadder.errors import UserError
from umpassadder.tech import layers as L

# Magic paint type -> LEF routing layers it carries (contacts carry the layers they join)
MAGIC_TO_LEF: dict[str, tuple[str, ...]] = {
    L.LI: ("li1",), L.MVNDC: ("li1",), L.MVPDC: ("li1",), L.MVPTAPC: ("li1",),
    L.MVNTAPC: ("li1",), L.PCON: ("li1",),
    L.MCON: ("li1", "met1"), L.M1: ("met1",), L.VIA1: ("met1", "met2"), L.M2: ("met2",),
    L.VIA2: ("met2", "met3"), L.M3: ("met3",),
}
# label layer (Magic) -> LEF layer
LABEL_LAYER = {L.LI: "li1", L.M1: "met1", L.M2: "met2", L.M3: "met3", L.NWELL: "nwell",
               L.PWELL: "pwell", "locali": "li1", "metal1": "met1", "metal2": "met2",
               "metal3": "met3"}
# LEF layer -> GDS (drawing) layer, pin box layer, label text layer
GDS_LAYERS = {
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
    """One PIN: direction, use, port shapes (LEF layer, box nm) and antenna areas."""

    name: str
    direction: str                 # INPUT | OUTPUT | INOUT
    use: str                       # SIGNAL | POWER | GROUND
    shapes: list[tuple[str, Box]] = field(default_factory=list)
    gate_area: float | None = None  # um^2 of gate the pin drives (ANTENNAGATEAREA)
    diff_area: float | None = None  # um^2 of diffusion on the pin's net (ANTENNADIFFAREA)


@dataclass
class LefMacro:
    """One MACRO: class, size (nm), pins, OBS shapes; ``site`` for cells on the row site."""

    name: str
    cls: str                       # e.g. "CORE", "CORE WELLTAP", "BLOCK"
    width: int                     # nm
    height: int                    # nm
    pins: list[LefPin] = field(default_factory=list)
    obs: list[tuple[str, Box]] = field(default_factory=list)
    site: bool = True              # cells sit on the site; blocks do not


# ---------------------------------------------------------------------------- geometry
def region(boxes: list[Box]) -> db.Region:
    """The merged KLayout region of boxes (nm)."""
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*b))
    return r.merged()


def rects(reg: db.Region) -> list[Box]:
    """Cut a Manhattan region into rectangles (horizontal slabs), sorted."""
    out: list[Box] = []
    for poly in reg.merged().each():
        for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise ValueError(f"non-rectangular piece {part} (off-Manhattan geometry)")
            b = part.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def um(v: int) -> str:
    """nm as the um text of a LEF (three decimals, never -0.000)."""
    s = f"{v / 1000:.3f}"
    return "0.000" if s == "-0.000" else s


def fmt_box(b: Box) -> str:
    """A box as ``(x0, y0, x1, y1)`` in um, for messages."""
    return "(" + ", ".join(um(v) for v in b) + ")"


# ---------------------------------------------------------------------------- .mag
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
        layer = LABEL_LAYER.get(m.group(1))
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


# ---------------------------------------------------------------------------- GDS
def read_gds(gds: Path) -> db.Layout:
    """The GDS as a KLayout layout (an unreadable file is a UserError)."""
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise UserError(f"cannot read GDS {gds}: {exc}") from None
    return ly


def top_cell(ly: db.Layout, top: str, gds: Path) -> db.Cell:
    """Cell ``top`` of a read GDS (missing: UserError)."""
    cell = ly.cell(top)
    if cell is None:
        raise UserError(f"{gds} has no cell {top}")
    return cell


def gds_layer_boxes(gds: Path, top: str, layers: tuple[str, ...]) -> dict[str, list[Box]]:
    """Flattened, merged drawing shapes of ``top`` per LEF layer (nm), as rectangles."""
    ly = read_gds(gds)
    cell = top_cell(ly, top, gds)
    out: dict[str, list[Box]] = {}
    for layer in layers:
        (gl, gd), _pin, _txt = GDS_LAYERS[layer]
        idx = ly.find_layer(gl, gd)
        if idx is None:
            out[layer] = []
            continue
        reg = db.Region(cell.begin_shapes_rec(idx))
        out[layer] = rects(reg)
    return out


# ---------------------------------------------------------------------------- LEF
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


def macro_texts(text: str) -> dict[str, str]:
    """Each ``MACRO name`` ... ``END name`` block of a LEF text, verbatim (with its newline)."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n.*?^END \1\n", text, re.S | re.M):
        out[m.group(1)] = m.group(0)
    return out
