"""The library's technology LEF: units, the site, routing and cut layers, default vias.

Written from the rule table (``tech/rules.py``: every width, spacing and enclosure is the
relaxed value, kit + margin, so a router keeps our yield margins too) and the pitch
(``tech/pitch.py``: the site, the track pitches and offsets).  Layers: li1 (vertical,
the cells' pin layer), met1 (horizontal, our 0.46 um tracks), met2 (vertical, on the site
boundaries), met3 (horizontal, the kit's 0.68 um pitch), met4 (vertical); cut layers
mcon, via, via2, via3 with one default via each (the cut centred in its two pads, the
one-direction enclosure along the upper/lower layer's preferred direction).  Names are
the kit's layer names (sky130A), so a flow's GDS layer map applies unchanged.  Every
routing and cut layer carries the kit's antenna ratios (``rules.ANTENNA``, from the kit's
own technology LEF), so a router can weigh the pins' ANTENNAGATEAREA / ANTENNADIFFAREA.

The same technology section opens the library LEF (``lef/umpa_hv.lef``, ``views.lef``),
so ``lef/*.lef`` alone is enough for a flow; this file holds it alone (Magic's DEF merge).
"""
from __future__ import annotations

from dataclasses import dataclass

from umpassadder.tech.pitch import H, SITE_NAME, SITE_W, TRACK
from umpassadder.tech.rules import ANTENNA, ANTENNA_MODEL, ANTENNA_SOURCE, R

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
MET3_PITCH = 680      # the kit's met3 / met4 track pitches (nm)
MET4_PITCH = 920


@dataclass(frozen=True)
class Routing:
    """One routing layer of the tech LEF (nm, and um^2 for the area rule)."""

    name: str
    direction: str
    pitch: int        # nm
    offset: int       # nm
    width: int        # nm
    spacing: int      # nm
    area: float       # um^2 (0: no rule)


def routing_layers() -> list[Routing]:
    """li1..met4 with direction, pitch and offset (pitch.py) and the relaxed rules."""
    return [
        Routing("li1", "VERTICAL", TRACK, 0, R.LI_W.nm, R.LI_S.nm, R.LI_AREA.v),
        Routing("met1", "HORIZONTAL", TRACK, TRACK // 2, R.M1_W.nm, R.M1_S.nm, R.M1_AREA.v),
        Routing("met2", "VERTICAL", TRACK, 0, R.M2_W.nm, R.M2_S.nm, R.M2_AREA.v),
        Routing("met3", "HORIZONTAL", MET3_PITCH, MET3_PITCH // 2, R.M3_W.nm, R.M3_S.nm, R.M3_AREA.v),
        Routing("met4", "VERTICAL", MET4_PITCH, MET4_PITCH // 2, R.M4_W.nm, R.M4_S.nm, R.M4_AREA.v),
    ]


@dataclass(frozen=True)
class Via:
    """One default via: cut and its enclosures (all round, one direction) in nm."""

    name: str
    lower: str
    cut: str
    upper: str
    size: int          # cut, nm
    spacing: int       # cut to cut, nm
    lower_enc: tuple[int, int]    # (all round, one direction) nm
    upper_enc: tuple[int, int]


def vias() -> list[Via]:
    """The default vias mcon, via, via2, via3 from the relaxed rules."""
    return [
        Via("L1M1_PR", "li1", "mcon", "met1", R.MCON_W.nm, R.MCON_S.nm, (0, 0),
            (R.M1_ENC_MCON.nm, R.M1_ENC_MCON_1D.nm)),
        Via("M1M2_PR", "met1", "via", "met2", R.VIA1_W.nm, R.VIA1_S.nm,
            (R.M1_ENC_VIA1.nm, R.M1_ENC_VIA1_1D.nm), (R.M2_ENC_VIA1.nm, R.M2_ENC_VIA1_1D.nm)),
        Via("M2M3_PR", "met2", "via2", "met3", R.VIA2_W.nm, R.VIA2_S.nm,
            (R.M2_ENC_VIA2.nm, R.M2_ENC_VIA2_1D.nm), (R.M3_ENC_VIA2.nm, R.M3_ENC_VIA2.nm)),
        Via("M3M4_PR", "met3", "via3", "met4", R.VIA3_W.nm, R.VIA3_S.nm,
            (R.M3_ENC_VIA3.nm, R.M3_ENC_VIA3_1D.nm), (R.M4_ENC_VIA3.nm, R.M4_ENC_VIA3.nm)),
    ]


def _um(nm: float) -> str:
    s = f"{nm / 1000:.3f}"
    return "0.000" if s == "-0.000" else s


def _pad(size: int, enc: tuple[int, int], horizontal: bool) -> tuple[int, int]:
    """Half sizes (x, y) of a via pad: the one-direction enclosure along the layer's
    preferred direction, the all-round one across."""
    along, across = size // 2 + enc[1], size // 2 + enc[0]
    return (along, across) if horizontal else (across, along)


def antenna_lines(layer: str) -> list[str]:
    """The layer's antenna statements (``rules.ANTENNA``, the kit's ratios; a routing layer
    also names its ANTENNAMODEL), as the kit's technology LEF writes them."""
    out = []
    for a in ANTENNA:
        if a.layer != layer:
            continue
        if a.statement == "ANTENNADIFFSIDEAREARATIO":
            out.append(f"  ANTENNAMODEL {ANTENNA_MODEL} ;")
        pts = " ".join(f"( {x:g} {y:g} )" for x, y in a.pwl)
        out.append(f"  {a.statement} PWL ( {pts} ) ;")
    return out


ANTENNA_NOTE = f"# antenna ratios: the kit's, as $PDK_ROOT/{ANTENNA_SOURCE} states them"


def tech_section() -> str:
    """The technology part of a LEF: units, grid, the site, layers (with their antenna
    rules) and default vias; what the tech LEF and the library LEF both open with."""
    dirs = {r.name: r.direction for r in routing_layers()}
    cuts = {v.cut: v for v in vias()}
    out = ["UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n",
           "MANUFACTURINGGRID 0.005 ;\n",
           f"SITE {SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
           f"  SIZE {_um(SITE_W)} BY {_um(H)} ;\nEND {SITE_NAME}\n",
           "LAYER nwell\n  TYPE MASTERSLICE ;\nEND nwell\n",
           "LAYER pwell\n  TYPE MASTERSLICE ;\nEND pwell\n"]
    order = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
    routing = {r.name: r for r in routing_layers()}
    for name in order:
        if name in routing:
            r = routing[name]
            lines = [f"LAYER {r.name}", "  TYPE ROUTING ;", f"  DIRECTION {r.direction} ;",
                     f"  PITCH {_um(r.pitch)} ;", f"  OFFSET {_um(r.offset)} ;",
                     f"  WIDTH {_um(r.width)} ;", f"  SPACING {_um(r.spacing)} ;"]
            if r.area:
                lines.append(f"  AREA {r.area:.4f} ;")
            out.append("\n".join(lines + antenna_lines(r.name) + [f"END {r.name}", ""]))
        else:
            v = cuts[name]
            out.append("\n".join([f"LAYER {name}", "  TYPE CUT ;", f"  WIDTH {_um(v.size)} ;",
                                  f"  SPACING {_um(v.spacing)} ;", *antenna_lines(name),
                                  f"END {name}", ""]))
    for v in vias():
        h = v.size // 2
        lx, ly = _pad(v.size, v.lower_enc, dirs[v.lower] == "HORIZONTAL")
        ux, uy = _pad(v.size, v.upper_enc, dirs[v.upper] == "HORIZONTAL")
        out.append("\n".join([
            f"VIA {v.name} DEFAULT",
            f"  LAYER {v.lower} ;", f"    RECT {_um(-lx)} {_um(-ly)} {_um(lx)} {_um(ly)} ;",
            f"  LAYER {v.cut} ;", f"    RECT {_um(-h)} {_um(-h)} {_um(h)} {_um(h)} ;",
            f"  LAYER {v.upper} ;", f"    RECT {_um(-ux)} {_um(-uy)} {_um(ux)} {_um(uy)} ;",
            f"END {v.name}", ""]))
    return "\n".join(out)


def render_tech_lef() -> str:
    """The tech LEF text (``lef/umpa_hv_tech.tlef``): the technology section alone."""
    return ("# umpa_hv technology LEF, generated by umpassadder.views.techlef from the rule "
            f"table (relaxed values) -- do not edit\n{ANTENNA_NOTE}\n{HEADER}\n"
            + tech_section() + "\nEND LIBRARY\n")


def layer_antenna(text: str) -> dict[str, list[str]]:
    """Per LAYER of a tech LEF text, its ANTENNA* statements (whitespace normalised)."""
    out: dict[str, list[str]] = {}
    layer = None
    for raw in text.splitlines():
        line = " ".join(raw.split("#", 1)[0].split())
        if line.startswith("LAYER ") and line.count(" ") == 1:
            layer = line.split()[1]
            out[layer] = []
        elif layer and line == f"END {layer}":
            layer = None
        elif layer and line.startswith("ANTENNA"):
            out[layer].append(line)
    return out


def antenna_against_kit(ours: str, kit: str) -> list[str]:
    """Differences between the antenna statements of our tech LEF and the kit's technology
    LEF, for every layer both define (empty: the same rules)."""
    a, k = layer_antenna(ours), layer_antenna(kit)
    out = []
    for layer in sorted(set(a) & set(k), key=list(a).index):
        if a[layer] != k[layer]:
            out.append(f"{layer}: ours {a[layer]} != kit {k[layer]}")
    if not set(a) & set(k):
        out.append("no layer in common with the kit's technology LEF")
    return out
