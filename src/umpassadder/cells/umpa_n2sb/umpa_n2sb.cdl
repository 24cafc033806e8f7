* umpa_n2sb: two NMOS pass BDD nodes sharing select S, select complement SB is a pin (hand-written)
* Y0 = S ? D01 : D00 ; Y1 = S ? D11 : D10
.subckt umpa_n2sb S SB D00 D01 D10 D11 Y0 Y1 VGND VNB VPB VPWR
XM00 D00 SB Y0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XM01 Y0 S D01 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XM10 D10 SB Y1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XM11 Y1 S D11 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
.ends
