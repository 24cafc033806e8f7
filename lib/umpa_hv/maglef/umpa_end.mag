magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 92 828
<< pwell >>
rect 0 0 92 359
<< obsli1 >>
rect 0 811 92 845
rect 0 -17 92 17
<< metal1 >>
rect 0 780 92 876
rect 0 -48 92 48
<< labels >>
rlabel metal1 s 0 -48 92 48 8 VGND
port 1 nsew ground bidirectional abutment
rlabel pwell s 0 0 92 359 6 VNB
port 2 nsew ground bidirectional
rlabel nwell s 0 359 92 828 6 VPB
port 3 nsew power bidirectional
rlabel metal1 s 0 780 92 876 6 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 828
string LEFclass ENDCAP PRE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
