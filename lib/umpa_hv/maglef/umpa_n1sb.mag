magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 552 828
<< pwell >>
rect 0 0 552 359
<< locali >>
rect 75 121 109 707
rect 167 121 201 707
rect 259 121 293 707
rect 351 121 385 707
rect 443 121 477 707
<< obsli1 >>
rect 0 811 552 845
rect 151 337 167 371
rect 201 337 217 371
rect 335 337 351 371
rect 385 337 401 371
rect 0 -17 552 17
<< metal1 >>
rect 0 780 552 876
rect 0 -48 552 48
<< labels >>
rlabel locali s 351 121 385 707 6 S
port 1 nsew signal input
rlabel locali s 167 121 201 707 6 SB
port 2 nsew signal input
rlabel locali s 75 121 109 707 6 D0
port 3 nsew signal input
rlabel locali s 443 121 477 707 6 D1
port 4 nsew signal input
rlabel locali s 259 121 293 707 6 Y
port 5 nsew signal output
rlabel metal1 s 0 -48 552 48 8 VGND
port 6 nsew ground bidirectional abutment
rlabel pwell s 0 0 552 359 6 VNB
port 7 nsew ground bidirectional
rlabel nwell s 0 359 552 828 6 VPB
port 8 nsew power bidirectional
rlabel metal1 s 0 780 552 876 6 VPWR
port 9 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
