* umpa_c2: two CMOS-TG BDD nodes sharing select S (hand-written)
* Y0 = S ? D01 : D00 ; Y1 = S ? D11 : D10
.subckt umpa_c2 S D00 D01 D10 D11 Y0 Y1 VGND VNB VPB VPWR
XMSN SB S VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMSP SB S VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMN00 D00 SB Y0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP00 Y0 S D00 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMN01 Y0 S D01 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP01 D01 SB Y0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMN10 D10 SB Y1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP10 Y1 S D10 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMN11 Y1 S D11 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XMP11 D11 SB Y1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
