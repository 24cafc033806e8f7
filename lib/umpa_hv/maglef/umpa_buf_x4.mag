magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 1104 828
<< pwell >>
rect 0 0 1104 359
<< locali >>
rect 167 121 201 707
rect 443 121 477 707
<< obsli1 >>
rect 0 811 1104 845
rect 75 141 109 665
rect 151 337 167 371
rect 259 463 293 811
rect 201 337 217 371
rect 335 337 401 371
rect 351 305 385 337
rect 259 17 293 275
rect 627 463 661 811
rect 811 371 845 665
rect 995 463 1029 811
rect 477 337 845 371
rect 627 17 661 275
rect 811 141 845 337
rect 995 17 1029 275
rect 0 -17 1104 17
<< metal1 >>
rect 0 780 1104 876
rect 0 -48 1104 48
<< obsm1 >>
rect 59 295 401 349
<< labels >>
rlabel locali s 167 121 201 707 6 A
port 1 nsew signal input
rlabel locali s 443 121 477 707 6 Y
port 2 nsew signal output
rlabel metal1 s 0 -48 1104 48 8 VGND
port 3 nsew ground bidirectional abutment
rlabel pwell s 0 0 1104 359 6 VNB
port 4 nsew ground bidirectional
rlabel nwell s 0 359 1104 828 6 VPB
port 5 nsew power bidirectional
rlabel metal1 s 0 780 1104 876 6 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1104 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
