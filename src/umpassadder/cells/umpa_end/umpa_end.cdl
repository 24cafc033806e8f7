* umpa_end: row end cap, no devices.
.subckt umpa_end VGND VNB VPB VPWR
.ends
