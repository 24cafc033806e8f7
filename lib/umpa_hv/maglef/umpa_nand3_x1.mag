magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 736 828
<< pwell >>
rect 0 0 736 359
<< locali >>
rect 167 121 201 707
rect 351 131 385 707
rect 535 131 569 707
rect 627 57 661 707
<< obsli1 >>
rect 0 811 736 845
rect 75 463 109 811
rect 151 337 167 371
rect 75 17 109 275
rect 201 337 217 371
rect 259 91 293 665
rect 335 337 351 371
rect 443 463 477 811
rect 385 337 401 371
rect 519 337 535 371
rect 569 337 585 371
rect 259 57 627 91
rect 0 -17 736 17
<< metal1 >>
rect 0 780 736 876
rect 0 -48 736 48
<< labels >>
rlabel locali s 167 121 201 707 6 A
port 1 nsew signal input
rlabel locali s 351 131 385 707 6 B
port 2 nsew signal input
rlabel locali s 535 131 569 707 6 C
port 3 nsew signal input
rlabel locali s 627 57 661 707 6 Y
port 4 nsew signal output
rlabel metal1 s 0 -48 736 48 8 VGND
port 5 nsew ground bidirectional abutment
rlabel pwell s 0 0 736 359 6 VNB
port 6 nsew ground bidirectional
rlabel nwell s 0 359 736 828 6 VPB
port 7 nsew power bidirectional
rlabel metal1 s 0 780 736 876 6 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 736 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
