* umpa_nand2_x1: static CMOS 2-input NAND, Y = !(A & B); A next to VGND in the n stack (hand-written schematic for LVS)
.subckt umpa_nand2_x1 A B Y VGND VNB VPB VPWR
XMN1 X1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMN2 Y B X1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
