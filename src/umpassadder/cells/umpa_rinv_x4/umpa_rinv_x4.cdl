* umpa_rinv_x4: restoring inverter with pfet keeper, 4 fingers, Y = !A (hand-written schematic)
.subckt umpa_rinv_x4 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMN2 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMN3 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* keeper: weak long pfet, gate on the output, pulls the input to VPWR
XMK A Y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
.ends
