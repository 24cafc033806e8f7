"""Layer names: Magic's sky130A types we paint, and the GDS numbers KLayout checks read."""
from __future__ import annotations

# Magic types (as stored in .mag files)
NWELL = "nwell"
PWELL = "pwell"       # marker only: names the substrate node (VNB)
MVNDIFF = "mvndiff"
MVPDIFF = "mvpdiff"
MVNFET = "mvnmos"      # poly over mvndiff
MVPFET = "mvpmos"      # poly over mvpdiff
MVNDC = "mvndiffc"     # n-diffusion contact (licon under li1)
MVPDC = "mvpdiffc"
MVPTAP = "mvpsubdiff"  # p-tap (mvpsd)
MVNTAP = "mvnsubdiff"  # n-tap (mvnsd)
MVPTAPC = "mvpsubdiffcont"
MVNTAPC = "mvnsubdiffcont"
POLY = "poly"
PCON = "polycont"
LI = "locali"
MCON = "viali"
M1 = "metal1"
VIA1 = "via1"
M2 = "metal2"
VIA2 = "via2"
M3 = "metal3"
VIA3 = "via3"
M4 = "metal4"

# GDS (layer, datatype) of the masks our checks read (sky130A)
GDS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "li_pin": (67, 16),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
}
