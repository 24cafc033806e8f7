* umpa_n1sb: NMOS pass BDD node, Y = S ? D1 : D0, select complement SB is a pin (hand-written)
.subckt umpa_n1sb S SB D0 D1 Y VGND VNB VPB VPWR
XM0 D0 SB Y VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XM1 Y S D1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
.ends
