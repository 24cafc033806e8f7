* umpa_fa_mirror: static CMOS mirror full adder, 28 transistors (hand-written schematic)
* S = A ^ B ^ CI ; CO = maj(A, B, CI)
* Bodies on VNB / VPB: tap cells beside the cell tie them (the cell has no taps).
.subckt umpa_fa_mirror A B CI S CO VGND VNB VPB VPWR
* carry stage: COB = !(A.B + CI.(A + B))
XN1 X1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN2 COB B X1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN3 X2 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN4 X2 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN5 COB CI X2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP1 P1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP2 COB B P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP3 X3 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP4 X3 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP5 COB CI X3 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* sum stage: SB = !(A.B.CI + COB.(A + B + CI))
XN6 X4 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN7 X4 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN8 X4 CI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN9 SB COB X4 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN10 Y1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN11 Y2 B Y1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN12 SB CI Y2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP6 X5 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP7 X5 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP8 X5 CI VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP9 SB COB X5 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP10 Q1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP11 Q2 B Q1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP12 SB CI Q2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* output inverters
XN13 S SB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP13 S SB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XN14 CO COB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP14 CO COB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
