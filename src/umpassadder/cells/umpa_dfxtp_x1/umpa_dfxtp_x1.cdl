* umpa_dfxtp_x1: positive-edge D flip-flop, Q <= D at the rising edge of CLK (hand-written
* schematic for LVS).  Static CMOS master-slave: local clock inverters CLKB = !CLK,
* CLKI = !CLKB; each latch is a transmission-gate 2:1 multiplexer (data or feedback)
* followed by an inverter, with an inverter feeding the latch back (clocked feedback: the
* feedback path is switched off while the latch is written, so nothing fights).
*   master: CLK = 0 -> M = D, CLK = 1 -> M = F1;  MB = !M, F1 = !MB
*   slave:  CLK = 1 -> S2 = MB, CLK = 0 -> S2 = F2; Q = !S2, F2 = !Q
* Bodies on VNB / VPB: tap cells beside the cell tie them (the cell has no taps).
.subckt umpa_dfxtp_x1 D CLK Q VGND VNB VPB VPWR
* local clock inverters
XN1 CLKB CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP1 CLKB CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XN2 CLKI CLKB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP2 CLKI CLKB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* master: D passes while CLK = 0, the feedback F1 while CLK = 1
XN3 M CLKB D VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP3 M CLKI D VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XN4 M CLKI F1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP4 M CLKB F1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XN5 MB M VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP5 MB M VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XN6 F1 MB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP6 F1 MB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* slave: MB passes while CLK = 1, the feedback F2 while CLK = 0
XN7 S2 CLKI MB VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP7 S2 CLKB MB VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XN8 S2 CLKB F2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP8 S2 CLKI F2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* output inverter (restores and drives Q) and the slave's feedback inverter
XN9 Q S2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP9 Q S2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XN10 F2 Q VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
XP10 F2 Q VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
