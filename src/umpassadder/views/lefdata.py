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
# the statements of the subset we write, where each may stand (a statement that needs
# a ';' must end with one)
_MACRO_KEYS = {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "PIN", "OBS", "END"}
_PIN_KEYS = {"DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "PORT", "END"}
_SHAPE_KEYS = {"LAYER", "RECT", "END"}
_NO_SEMI = {"MACRO", "PIN", "PORT", "OBS", "END"}


def _lef_number(text: str) -> int:
    """A LEF length (um) in nm."""
    return round(float(text) * 1000)


def _lef_line(tok: list[str], semi: bool, st: dict, macros: dict[str, LefMacro]) -> None:
    """One statement inside a MACRO (``st``: macro, pin, where = macro | pin | port | obs,
    layer); ValueError if it is not one of the subset we write, where it stands."""
    cur: LefMacro = st["macro"]
    pin: LefPin | None = st["pin"]
    where, key = st["where"], tok[0]
    allowed = {"macro": _MACRO_KEYS, "pin": _PIN_KEYS}.get(where, _SHAPE_KEYS)
    if key not in allowed:
        raise ValueError(f"{key} inside {where.upper()}")
    if semi != (key not in _NO_SEMI):
        raise ValueError("';' lost" if not semi else f"';' after {key}")
    if key == "END":
        name = tok[1] if len(tok) > 1 else None
        if where in ("port", "obs"):
            if name is not None:
                raise ValueError(f"END {name} closes the {where.upper()}")
            st["where"] = "pin" if where == "port" else "macro"
        elif where == "pin":
            if pin is None or name != pin.name:
                raise ValueError(f"END {name} inside PIN {pin.name if pin else '?'}")
            if not (pin.direction and pin.use and pin.shapes):
                raise ValueError(f"PIN {pin.name} without DIRECTION, USE or PORT shapes")
            st["pin"], st["where"] = None, "macro"
        else:
            if name != cur.name:
                raise ValueError(f"END {name} inside MACRO {cur.name}")
            if cur.width <= 0 or cur.height <= 0:
                raise ValueError(f"MACRO {cur.name} without a SIZE")
            st["macro"] = None
    elif key == "CLASS":
        cur.cls = " ".join(tok[1:])
    elif key == "SIZE":
        if len(tok) != 4 or tok[2] != "BY":
            raise ValueError("SIZE <w> BY <h> expected")
        cur.width, cur.height = _lef_number(tok[1]), _lef_number(tok[3])
    elif key == "PIN":
        st["pin"] = LefPin(tok[1], "", "")
        cur.pins.append(st["pin"])
        st["where"] = "pin"
    elif key in ("DIRECTION", "USE") and pin is not None:
        setattr(pin, key.lower(), tok[1])
    elif key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None:
        setattr(pin, "gate_area" if key == "ANTENNAGATEAREA" else "diff_area", float(tok[1]))
    elif key in ("PORT", "OBS"):
        st["where"] = key.lower()
    elif key == "LAYER":
        st["layer"] = tok[1]
    elif key == "RECT":
        if len(tok) != 5 or not st["layer"]:
            raise ValueError("RECT <x0> <y0> <x1> <y1> after a LAYER expected")
        b = tuple(_lef_number(v) for v in tok[1:5])
        if b[0] >= b[2] or b[1] >= b[3]:
            raise ValueError(f"empty RECT {' '.join(tok[1:5])}")
        if where == "port" and pin is not None:
            pin.shapes.append((st["layer"], b))  # type: ignore[arg-type]
        else:
            cur.obs.append((st["layer"], b))  # type: ignore[arg-type]
    elif key in ("ORIGIN", "FOREIGN", "SYMMETRY", "SITE", "SHAPE") and len(tok) < 2:
        raise ValueError(f"{key} without a value")


def parse_lef(text: str, source: str = "LEF") -> dict[str, LefMacro]:
    """Read the subset of LEF we write (MACRO / SIZE / PIN / PORT / OBS / RECT); the
    technology section before the macros is passed over.  What is not read whole is a
    UserError naming the line: a statement outside the subset or where it cannot
    stand, a lost ';', a RECT without four numbers, an END naming another block, a pin
    without direction, use or shapes, a macro without a size, and a file cut short (a
    block left open, or no ``END LIBRARY``)."""
    macros: dict[str, LefMacro] = {}
    st: dict = {"macro": None, "pin": None, "where": "macro", "layer": ""}
    ended = 0
    n = 0
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        semi = line.endswith(";")
        tok = line.rstrip(";").split()
        try:
            if ended:
                raise ValueError(f"text after END LIBRARY (line {ended})")
            if not tok:
                raise ValueError("a lone ';'")
            if st["macro"] is None:
                if tok[0] == "MACRO":
                    if len(tok) != 2 or semi or tok[1] in macros:
                        raise ValueError("MACRO <name> (once) expected")
                    st.update(macro=LefMacro(tok[1], "", 0, 0), pin=None, where="macro",
                              layer="")
                    macros[tok[1]] = st["macro"]
                elif tok == ["END", "LIBRARY"]:
                    ended = n
                continue
            _lef_line(tok, semi, st, macros)
        except (IndexError, ValueError) as exc:
            raise UserError(f"{source}: line {n}: malformed LEF ({exc}): {raw.strip()}") from None
    if st["macro"] is not None:
        open_ = st["where"].upper() if st["where"] != "macro" else "MACRO"
        raise UserError(f"{source}: line {n}: LEF cut short: {open_} of MACRO "
                        f"{st['macro'].name} never closed")
    if not ended:
        raise UserError(f"{source}: line {n}: LEF cut short: no END LIBRARY")
    return macros


def macro_texts(text: str) -> dict[str, str]:
    """Each ``MACRO name`` ... ``END name`` block of a LEF text, verbatim (with its newline)."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n.*?^END \1\n", text, re.S | re.M):
        out[m.group(1)] = m.group(0)
    return out
