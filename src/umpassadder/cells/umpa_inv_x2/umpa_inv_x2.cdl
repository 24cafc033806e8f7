* umpa_inv_x2: static CMOS inverter, 2 fingers, Y = !A (hand-written schematic for LVS)
.subckt umpa_inv_x2 A Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMN2 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
