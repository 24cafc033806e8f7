* umpa_xnor2_x1: static CMOS XNOR, Y = !(A ^ B), 10 transistors (hand-written schematic)
* N = !(A . B); Y = !((A + B) . N)
* Bodies on VNB / VPB: tap cells beside the cell tie them (the cell has no taps).
.subckt umpa_xnor2_x1 A B Y VGND VNB VPB VPWR
* NAND2
XN1 W A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN2 N B W VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP1 N A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP2 N B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* OAI21 ((A + B) . N), n pair A || B on the output side
XN3 M N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN4 Y A M VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN5 Y B M VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP3 Q A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP4 Y B Q VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP5 Y N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
