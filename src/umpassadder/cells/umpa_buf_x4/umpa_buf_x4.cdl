* umpa_buf_x4: static CMOS buffer: x1 inverter (A -> X) driving a 4-finger inverter (X -> Y), Y = A (hand-written schematic for LVS)
.subckt umpa_buf_x4 A Y VGND VNB VPB VPWR
* first stage (x1)
XMN0 X A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP0 X A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* output stage (4 fingers)
XMN1 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMN2 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMN3 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMN4 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP1 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP3 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP4 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
