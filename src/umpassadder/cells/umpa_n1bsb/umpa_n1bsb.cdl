* umpa_n1bsb: NMOS pass BDD node with restoring output inverter, select complement SB is a pin (hand-written)
* YB = !(S ? D1 : D0); X is the reduced-swing pass node
.subckt umpa_n1bsb S SB D0 D1 YB VGND VNB VPB VPWR
XM0 D0 SB X VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XM1 X S D1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMON YB X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMOP YB X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMK X YB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
.ends
