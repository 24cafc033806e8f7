* umpa_n1: NMOS pass BDD node, Y = S ? D1 : D0, select inverter inside (hand-written)
.subckt umpa_n1 S D0 D1 Y VGND VNB VPB VPWR
* select inverter
XMSN SB S VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMSP SB S VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
* pass pair
XM0 D0 SB Y VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XM1 Y S D1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
.ends
