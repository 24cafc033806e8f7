magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 920 828
<< pwell >>
rect 0 0 920 359
<< locali >>
rect 167 121 201 707
rect 351 121 385 707
rect 535 131 569 697
rect 627 141 661 771
rect 719 131 753 707
<< obsli1 >>
rect 0 811 920 845
rect 75 463 109 811
rect 443 737 627 771
rect 151 337 167 371
rect 75 141 109 275
rect 201 337 217 371
rect 335 337 351 371
rect 259 17 293 275
rect 443 463 477 737
rect 385 337 401 371
rect 519 337 535 371
rect 443 91 477 275
rect 569 337 585 371
rect 703 337 719 371
rect 811 463 845 811
rect 753 337 769 371
rect 811 91 845 275
rect 443 57 845 91
rect 0 -17 920 17
<< metal1 >>
rect 0 780 920 876
rect 0 -48 920 48
<< obsm1 >>
rect 59 203 493 257
<< labels >>
rlabel locali s 167 121 201 707 6 A1
port 1 nsew signal input
rlabel locali s 351 121 385 707 6 A2
port 2 nsew signal input
rlabel locali s 535 131 569 697 6 B1
port 3 nsew signal input
rlabel locali s 719 131 753 707 6 B2
port 4 nsew signal input
rlabel locali s 627 141 661 771 6 Y
port 5 nsew signal output
rlabel metal1 s 0 -48 920 48 8 VGND
port 6 nsew ground bidirectional abutment
rlabel pwell s 0 0 920 359 6 VNB
port 7 nsew ground bidirectional
rlabel nwell s 0 359 920 828 6 VPB
port 8 nsew power bidirectional
rlabel metal1 s 0 780 920 876 6 VPWR
port 9 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 920 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
