* umpa_tap: well / substrate tap. No devices; the taps tie the well to VPWR and the
* substrate to VGND, so the cell has no separate body pins.
.subckt umpa_tap VGND VPWR
.ends
