"""The relaxed-rule table: the only place a layout rule number lives.

Every rule the generators, the router and our own KLayout deck use is one ``Rule``:
the kit value (sky130A periphery rules, as Magic's sky130A.tech states them for the
5 V / thick-oxide g5v0d10v5 devices), its rule ID, and a stated margin.  Generators
read ``R.<NAME>.v`` (relaxed = kit + margin) and nothing else; a check that the kit value
is respected reads ``.kit``.

Why margins: the client cares most about yield, so spacings and enclosures get a
positive margin (a cut that lands off-centre still clears).  Cut sizes are exact by
rule (licon/mcon 0.17, via1 0.15), so their margin is zero.  The one maximum rule (the
latch-up tap distance LU.2) gets a negative margin: we keep taps closer than the kit
asks.  All values are um and lie on the 5 nm manufacturing grid.
"""
from __future__ import annotations

from dataclasses import dataclass

GRID_NM = 5  # manufacturing grid (x.1): every coordinate is a multiple of 5 nm


@dataclass(frozen=True)
class Rule:
    """One layout rule: kit value + margin, with the rule ID it comes from."""

    name: str
    rule_id: str
    kit: float   # um, the kit's value
    margin: float  # um, our yield margin (>= 0)
    kind: str    # width | spacing | enclosure | extension | area | exact | length
    note: str

    @property
    def v(self) -> float:
        """Relaxed value in um (kit + margin)."""
        return round(self.kit + self.margin, 4)

    @property
    def nm(self) -> int:
        """Relaxed value in nm, on the 5 nm grid (rounded up)."""
        n = round(self.v * 1000)
        return -(-n // GRID_NM) * GRID_NM

    @property
    def kit_nm(self) -> int:
        return round(self.kit * 1000)


def _r(name: str, rule_id: str, kit: float, margin: float, kind: str, note: str) -> Rule:
    return Rule(name, rule_id, kit, margin, kind, note)


# name: (rule ID, kit um, margin um, kind, what it limits)
_TABLE: tuple[Rule, ...] = (
    # --- n-well --------------------------------------------------------------------
    _r("NWELL_W", "nwell.1", 0.84, 0.06, "width", "n-well width"),
    _r("NWELL_S_HV", "nwell.8", 2.00, 0.20, "spacing", "HV n-well to HV n-well (rows meet at VGND)"),
    _r("NWELL_ENC_MVPDIFF", "difftap.17", 0.33, 0.05, "enclosure", "n-well around MV p-diffusion"),
    _r("NWELL_ENC_MVNTAP", "difftap.19", 0.33, 0.05, "enclosure", "n-well around MV n-tap"),
    _r("MVNDIFF_NWELL_S", "difftap.9", 0.34, 0.05, "spacing", "MV n-diffusion to n-well"),
    _r("MVPTAP_NWELL_S", "difftap.11", 0.13, 0.05, "spacing", "MV p-tap to n-well"),
    # --- diffusion / tap (MV) ------------------------------------------------------------
    _r("MVDIFF_W", "difftap.14", 0.29, 0.03, "width", "MV diffusion width"),
    _r("FET_W", "difftap.2", 0.42, 0.00, "width", "transistor width (we never draw below 0.42)"),
    _r("MVDIFF_S", "difftap.15a", 0.30, 0.05, "spacing", "MV diffusion to MV diffusion"),
    _r("MVDIFF_TAP_S", "difftap.3", 0.27, 0.05, "spacing", "MV diffusion to MV tap"),
    _r("MVTAP_S", "difftap.3", 0.27, 0.05, "spacing", "MV tap to MV tap (the kit deck checks it; Magic drc(full) passed 0.25 between abutted taps)"),
    _r("MVNDIFF_MVPTAP_S", "difftap.15b", 0.37, 0.05, "spacing", "MV n-diffusion to MV p-tap"),
    _r("MVPDIFF_PTAP_S", "difftap.20", 0.76, 0.05, "spacing", "MV diffusion in n-well to p-tap"),
    _r("TAP_W", "difftap.1", 0.15, 0.14, "width", "tap width (we draw taps that hold two cuts)"),
    _r("TAP_AREA", "psd.10b", 0.07011, 0.0, "area", "tap minimum area (um^2)"),
    # --- poly / gate ----------------------------------------------------------------------
    _r("GATE_L", "poly.13", 0.50, 0.00, "length", "MV gate length (0.5 um devices, exact)"),
    _r("POLY_W", "poly.1a", 0.15, 0.05, "width", "poly width (routing poly)"),
    _r("POLY_S", "poly.2", 0.21, 0.04, "spacing", "poly to poly"),
    _r("POLY_DIFF_S", "poly.4", 0.075, 0.05, "spacing", "field poly to diffusion"),
    _r("POLY_TAP_S", "poly.5", 0.055, 0.05, "spacing", "field poly to tap"),
    _r("DIFF_EXT_GATE", "poly.7", 0.25, 0.05, "extension", "diffusion beyond gate"),
    _r("POLY_EXT_GATE", "poly.8", 0.13, 0.05, "extension", "poly end cap beyond gate"),
    # --- licon (diff/tap/poly contact) ----------------------------------------------------
    _r("LICON_W", "licon.1", 0.17, 0.00, "exact", "contact cut size (exact)"),
    _r("LICON_S", "licon.2", 0.17, 0.00, "spacing", "cut to cut inside one array (Magic's squares rule)"),
    _r("DIFF_ENC_LICON", "licon.5a", 0.04, 0.02, "enclosure", "diffusion around contact"),
    _r("DIFF_ENC_LICON_1D", "licon.5c", 0.06, 0.02, "enclosure", "diffusion around contact, one direction"),
    _r("TAP_ENC_LICON_1D", "licon.7", 0.12, 0.02, "enclosure", "tap around contact, one direction"),
    _r("POLY_ENC_LICON", "licon.8", 0.05, 0.02, "enclosure", "poly around poly contact"),
    _r("POLY_ENC_LICON_1D", "licon.8a", 0.08, 0.02, "enclosure", "poly around poly contact, one direction"),
    _r("LICON_GATE_S", "licon.11", 0.055, 0.04, "spacing", "diffusion contact to gate"),
    _r("PCON_DIFF_S", "licon.14", 0.19, 0.05, "spacing", "poly contact to diffusion"),
    _r("PCON_PDIFF_S", "licon.9", 0.235, 0.05, "spacing", "poly contact to p-diffusion (licon.9 + psdm.5a)"),
    # --- li1 ----------------------------------------------------------------------------
    _r("LI_W", "li.1", 0.17, 0.00, "width", "li1 width (li1 over a 0.17 cut is exact)"),
    _r("LI_S", "li.3", 0.17, 0.03, "spacing", "li1 to li1"),
    _r("LI_ENC_LICON_1D", "li.5", 0.08, 0.00, "enclosure", "li1 past a contact, one direction (strips run past it by far more)"),
    _r("LI_AREA", "li.6", 0.0561, 0.0, "area", "li1 minimum area (um^2)"),
    # --- mcon / met1 ----------------------------------------------------------------------
    _r("MCON_W", "ct.1", 0.17, 0.00, "exact", "mcon size (exact)"),
    _r("MCON_S", "ct.2", 0.19, 0.00, "spacing", "mcon to mcon inside one array (Magic's squares rule)"),
    _r("M1_ENC_MCON", "met1.4", 0.03, 0.02, "enclosure", "met1 around mcon"),
    _r("M1_ENC_MCON_1D", "met1.5", 0.06, 0.02, "enclosure", "met1 around mcon, one direction"),
    _r("M1_W", "met1.1", 0.14, 0.03, "width", "met1 width"),
    _r("M1_S", "met1.2", 0.14, 0.04, "spacing", "met1 to met1"),
    _r("M1_AREA", "met1.6", 0.083, 0.0, "area", "met1 minimum area (um^2)"),
    # --- via1 / met2 ----------------------------------------------------------------------
    _r("VIA1_W", "via.1a", 0.15, 0.00, "exact", "via1 size (exact)"),
    _r("VIA1_S", "via.2", 0.17, 0.00, "spacing", "via1 to via1 inside one array (Magic's squares rule)"),
    _r("M1_ENC_VIA1", "via.4a", 0.055, 0.005, "enclosure", "met1 around via1 (a via pad is then exactly a met1 track wide)"),
    _r("M1_ENC_VIA1_1D", "via.5a", 0.085, 0.015, "enclosure", "met1 around via1, one direction"),
    _r("M2_ENC_VIA1", "met2.4", 0.055, 0.005, "enclosure", "met2 around via1 (same pad as met1)"),
    _r("M2_ENC_VIA1_1D", "met2.5", 0.085, 0.015, "enclosure", "met2 around via1, one direction"),
    _r("M2_W", "met2.1", 0.14, 0.03, "width", "met2 width"),
    _r("M2_S", "met2.2", 0.14, 0.04, "spacing", "met2 to met2"),
    _r("M2_AREA", "met2.6", 0.0676, 0.0, "area", "met2 minimum area (um^2)"),
    # --- via2 / met3 (the slices' second horizontal routing layer) ----------------------
    _r("VIA2_W", "via2.1a", 0.20, 0.00, "exact", "via2 size (exact)"),
    _r("VIA2_S", "via2.2", 0.20, 0.00, "spacing", "via2 to via2 inside one array (Magic's squares rule)"),
    _r("M2_ENC_VIA2", "via2.4", 0.04, 0.005, "enclosure", "met2 around via2"),
    _r("M2_ENC_VIA2_1D", "via2.4a", 0.085, 0.015, "enclosure", "met2 around via2, one direction"),
    _r("M3_ENC_VIA2", "met3.4", 0.065, 0.005, "enclosure", "met3 around via2 (a via2 pad is then exactly a met3 track wide)"),
    _r("M3_W", "met3.1", 0.30, 0.03, "width", "met3 width"),
    _r("M3_S", "met3.2", 0.30, 0.04, "spacing", "met3 to met3"),
    _r("M3_AREA", "met3.6", 0.24, 0.0, "area", "met3 minimum area (um^2)"),
    # --- via3 / met4 (only the OpenROAD blocks route on met4; the tech LEF states them) -
    _r("VIA3_W", "via3.1", 0.20, 0.00, "exact", "via3 size (exact)"),
    _r("VIA3_S", "via3.2", 0.20, 0.00, "spacing", "via3 to via3"),
    _r("M3_ENC_VIA3", "via3.4", 0.06, 0.005, "enclosure", "met3 around via3"),
    _r("M3_ENC_VIA3_1D", "via3.5", 0.09, 0.015, "enclosure", "met3 around via3, one direction"),
    _r("M4_ENC_VIA3", "met4.3", 0.065, 0.005, "enclosure", "met4 around via3"),
    _r("M4_W", "met4.1", 0.30, 0.03, "width", "met4 width"),
    _r("M4_S", "met4.2", 0.30, 0.04, "spacing", "met4 to met4"),
    _r("M4_AREA", "met4.4a", 0.24, 0.0, "area", "met4 minimum area (um^2)"),
    # --- HVI (derived by Magic, never drawn by the generators) -------------------------
    _r("HVI_W", "hvi.1", 0.60, 0.25, "width", "HVI width; the margin covers the 0.84 box Magic grows round a small MV tap (0.6 with the CNTM minimum), which must stay inside the cell"),
    # --- latch-up ---------------------------------------------------------------------------
    _r("LU_TAP_DIST", "LU.2", 15.0, -5.0, "length", "diffusion to its tap: kit maximum 15 um, we keep taps within 10 um"),
)

RULES: dict[str, Rule] = {r.name: r for r in _TABLE}


# --- antenna ratios ---------------------------------------------------------------------
# The kit's antenna rules as its technology LEF states them for a router (the layers'
# ANTENNAMODEL and the piecewise-linear ratio of metal or cut area to gate area against
# the diffusion area of the net).  Source, rule values only:
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef (li1..met4,
# mcon..via3); Magic's sky130A.tech "antenna" section states the same ratios.  No
# margin: they are process limits for the router's antenna repair, taken as stated.
ANTENNA_SOURCE = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
ANTENNA_MODEL = "OXIDE1"


@dataclass(frozen=True)
class AntennaRule:
    """One layer's antenna ratio: the tech LEF statement and its PWL points
    ((diffusion area um^2, ratio), ...)."""

    layer: str
    statement: str     # ANTENNADIFFSIDEAREARATIO (routing) | ANTENNADIFFAREARATIO (cut)
    pwl: tuple[tuple[float, float], ...]


_METAL_SIDE = ((0.0, 400.0), (0.0125, 400.0), (0.0225, 2609.0), (22.5, 11600.0))
_VIA_AREA = ((0.0, 6.0), (0.0125, 6.0), (0.0225, 6.81), (22.5, 816.0))
ANTENNA: tuple[AntennaRule, ...] = (
    AntennaRule("li1", "ANTENNADIFFSIDEAREARATIO",
                ((0.0, 75.0), (0.0125, 75.0), (0.0225, 85.125), (22.5, 10200.0))),
    AntennaRule("mcon", "ANTENNADIFFAREARATIO",
                ((0.0, 3.0), (0.0125, 3.0), (0.0225, 3.405), (22.5, 408.0))),
    AntennaRule("met1", "ANTENNADIFFSIDEAREARATIO", _METAL_SIDE),
    AntennaRule("via", "ANTENNADIFFAREARATIO", _VIA_AREA),
    AntennaRule("met2", "ANTENNADIFFSIDEAREARATIO", _METAL_SIDE),
    AntennaRule("via2", "ANTENNADIFFAREARATIO", _VIA_AREA),
    AntennaRule("met3", "ANTENNADIFFSIDEAREARATIO", _METAL_SIDE),
    AntennaRule("via3", "ANTENNADIFFAREARATIO", _VIA_AREA),
    AntennaRule("met4", "ANTENNADIFFSIDEAREARATIO", _METAL_SIDE),
)


class _Namespace:
    """Attribute access ``R.MVDIFF_S`` to the table."""

    def __getattr__(self, name: str) -> Rule:
        try:
            return RULES[name]
        except KeyError:
            raise AttributeError(f"no rule named {name!r} in the rule table") from None


R = _Namespace()


def snap_up(nm: float) -> int:
    """Round a length in nm up to the manufacturing grid."""
    n = int(round(nm))
    return -(-n // GRID_NM) * GRID_NM


def cuts_that_fit(length_nm: int, cut_nm: int, space_nm: int, border_nm: int = 0) -> int:
    """How many cuts of a squares array fit along ``length_nm`` (Magic's squares rule)."""
    avail = length_nm - 2 * border_nm
    if avail < cut_nm:
        return 0
    return (avail + space_nm) // (cut_nm + space_nm)
