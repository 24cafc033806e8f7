* umpa_c1b: CMOS-TG BDD node with output inverter, YB = !(S ? D1 : D0) (hand-written)
.subckt umpa_c1b S D0 D1 YB VGND VNB VPB VPWR
XMSN SB S VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMSP SB S VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMN0 D0 SB X VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP0 X S D0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMN1 X S D1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP1 D1 SB X VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
* output inverter
XMON YB X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMOP YB X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
