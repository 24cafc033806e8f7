magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 828 828
<< pwell >>
rect 0 0 828 359
<< locali >>
rect 535 121 569 665
rect 627 121 661 771
<< obsli1 >>
rect 0 811 828 845
rect 75 444 109 811
rect 351 737 627 771
rect 351 444 385 737
rect 197 337 535 371
rect 611 337 627 371
rect 719 463 753 811
rect 661 337 677 371
rect 719 17 753 275
rect 0 -17 828 17
<< metal1 >>
rect 0 780 828 876
rect 0 -48 828 48
<< labels >>
rlabel locali s 627 121 661 771 6 A
port 1 nsew signal input
rlabel locali s 535 121 569 665 6 Y
port 2 nsew signal output
rlabel metal1 s 0 -48 828 48 8 VGND
port 3 nsew ground bidirectional abutment
rlabel pwell s 0 0 828 359 6 VNB
port 4 nsew ground bidirectional
rlabel nwell s 0 359 828 828 6 VPB
port 5 nsew power bidirectional
rlabel metal1 s 0 780 828 876 6 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 828 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
