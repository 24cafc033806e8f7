* umpa_c1sb: CMOS-TG BDD node, Y = S ? D1 : D0, select complement SB is a pin (hand-written)
.subckt umpa_c1sb S SB D0 D1 Y VGND VNB VPB VPWR
* TG for D0: n gate SB, p gate S
XMN0 D0 SB Y VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP0 Y S D0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
* TG for D1: n gate S, p gate SB
XMN1 Y S D1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP1 D1 SB Y VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
