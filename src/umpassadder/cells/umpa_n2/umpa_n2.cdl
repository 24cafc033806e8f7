* umpa_n2: two NMOS pass BDD nodes sharing select S (hand-written)
* Y0 = S ? D01 : D00 ; Y1 = S ? D11 : D10
.subckt umpa_n2 S D00 D01 D10 D11 Y0 Y1 VGND VNB VPB VPWR
XMSN SB S VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMSP SB S VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XM00 D00 SB Y0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XM01 Y0 S D01 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XM10 D10 SB Y1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XM11 Y1 S D11 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
.ends
