* umpa_tap: well / substrate tap. No devices: VPB is VPWR and VNB is VGND.
.subckt umpa_tap VGND VNB VPB VPWR
.ends
