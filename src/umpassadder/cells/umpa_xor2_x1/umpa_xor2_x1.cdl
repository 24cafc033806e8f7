* umpa_xor2_x1: static CMOS XOR, Y = A ^ B, 10 transistors (hand-written schematic)
* N = !(A | B); Y = !(A.B + N)
* Bodies on VNB / VPB: tap cells beside the cell tie them (the cell has no taps).
.subckt umpa_xor2_x1 A B Y VGND VNB VPB VPWR
* NOR2
XN1 N A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN2 N B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP1 Z A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP2 N B Z VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* AOI21 (A.B + N), p pair A || B on the output side
XN3 X A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN4 Y B X VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN5 Y N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP3 P N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP4 Y B P VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP5 Y A P VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
