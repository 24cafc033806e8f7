* umpa_inv_x1: input inverter, Y = !A (hand-written schematic for LVS)
.subckt umpa_inv_x1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
