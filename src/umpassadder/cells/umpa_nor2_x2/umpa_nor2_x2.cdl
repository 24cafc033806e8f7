* umpa_nor2_x2: static CMOS 2-input NOR, 2 fingers, Y = !(A | B); A next to VPWR in both p stacks (hand-written schematic for LVS)
.subckt umpa_nor2_x2 A B Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMN2 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMN3 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMN4 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP1 X1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP2 Y B X1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP3 X2 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP4 Y B X2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
