magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 552 828
<< pwell >>
rect 0 0 552 359
<< locali >>
rect 351 57 385 707
<< obsli1 >>
rect 0 811 552 845
rect 259 371 293 636
rect 151 337 293 371
rect 335 337 351 371
rect 75 17 109 275
rect 259 91 293 275
rect 259 57 351 91
rect 443 434 477 811
rect 385 337 401 371
rect 0 -17 552 17
<< metal1 >>
rect 0 780 552 876
rect 0 -48 552 48
<< labels >>
rlabel locali s 351 57 385 707 6 LO
port 1 nsew signal output
rlabel metal1 s 0 -48 552 48 8 VGND
port 2 nsew ground bidirectional abutment
rlabel pwell s 0 0 552 359 6 VNB
port 3 nsew ground bidirectional
rlabel nwell s 0 359 552 828 6 VPB
port 4 nsew power bidirectional
rlabel metal1 s 0 780 552 876 6 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 828
string LEFclass CORE TIELOW
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
