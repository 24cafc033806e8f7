magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 552 828
<< pwell >>
rect 0 0 552 359
<< locali >>
rect 167 121 201 707
rect 259 121 293 771
rect 351 121 385 697
<< obsli1 >>
rect 0 811 552 845
rect 75 463 109 811
rect 151 337 167 371
rect 75 17 109 275
rect 201 337 217 371
rect 293 737 477 771
rect 335 337 351 371
rect 443 463 477 737
rect 385 337 401 371
rect 443 17 477 275
rect 0 -17 552 17
<< metal1 >>
rect 0 780 552 876
rect 0 -48 552 48
<< labels >>
rlabel locali s 167 121 201 707 6 A
port 1 nsew signal input
rlabel locali s 351 121 385 697 6 B
port 2 nsew signal input
rlabel locali s 259 121 293 771 6 Y
port 3 nsew signal output
rlabel metal1 s 0 -48 552 48 8 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell s 0 0 552 359 6 VNB
port 5 nsew ground bidirectional
rlabel nwell s 0 359 552 828 6 VPB
port 6 nsew power bidirectional
rlabel metal1 s 0 780 552 876 6 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
