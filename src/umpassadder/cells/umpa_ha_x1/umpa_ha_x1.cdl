* umpa_ha_x1: static CMOS half adder, S = A ^ B, CO = A & B, 14 transistors (hand-written)
* N = !(A + B) ; S = !(A.B + N) ; CO = !(N + S)
* Bodies on VNB / VPB: tap cells beside the cell tie them (the cell has no taps).
.subckt umpa_ha_x1 A B S CO VGND VNB VPB VPWR
* NOR2 -> N
XN1 N A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN2 N B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP1 Z A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP2 N B Z VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* AOI21 -> S, p pair A || B on the output side
XN3 X A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN4 S B X VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN5 S N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP3 P N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP4 S A P VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP5 S B P VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* NOR2 -> CO
XN6 CO N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN7 CO S VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP6 U N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP7 CO S U VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
