* umpa_mux2_x1: static CMOS 2:1 mux, Y = S ? A1 : A0, 12 transistors (hand-written)
* SB = !S ; YB = !(S.A1 + SB.A0) ; Y = !YB
* Bodies on VNB / VPB: tap cells beside the cell tie them (the cell has no taps).
.subckt umpa_mux2_x1 A0 A1 S Y VGND VNB VPB VPWR
* select inverter
XN1 SB S VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP1 SB S VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* AOI22
XN2 X1 A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN3 YB S X1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN4 X2 A0 YB VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XN5 VGND SB X2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP2 P1 A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP3 P1 S VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP4 YB A0 P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XP5 YB SB P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* output inverter
XN6 Y YB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP6 Y YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
