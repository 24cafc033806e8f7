magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 736 828
<< pwell >>
rect 0 0 736 359
<< locali >>
rect 75 121 109 707
rect 167 121 201 707
rect 351 121 385 707
rect 535 121 569 707
<< obsli1 >>
rect 0 811 736 845
rect 151 337 167 371
rect 259 463 293 811
rect 201 337 217 371
rect 335 337 351 371
rect 259 141 293 275
rect 385 337 401 371
rect 519 337 535 371
rect 443 17 477 275
rect 627 397 661 665
rect 569 337 585 371
rect 627 141 661 275
rect 0 -17 736 17
<< metal1 >>
rect 0 780 736 876
rect 0 -48 736 48
<< obsm1 >>
rect 59 387 677 441
rect 243 203 677 257
<< labels >>
rlabel locali s 351 121 385 707 6 A1
port 1 nsew signal input
rlabel locali s 535 121 569 707 6 A2
port 2 nsew signal input
rlabel locali s 167 121 201 707 6 B1
port 3 nsew signal input
rlabel locali s 75 121 109 707 6 Y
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
