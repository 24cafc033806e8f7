* umpa_tielo: tie-low (hand-written); HI is the internal node of the pair
.subckt umpa_tielo LO VGND VNB VPB VPWR
XMN LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP HI LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
