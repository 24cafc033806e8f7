magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 811 276 845
rect 87 606 189 811
rect 87 17 189 277
rect 0 -17 276 17
<< metal1 >>
rect 0 780 276 876
rect 0 -48 276 48
<< labels >>
rlabel metal1 s 0 -48 276 48 8 VGND
port 1 nsew ground bidirectional abutment
rlabel metal1 s 0 780 276 876 6 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 276 828
string LEFclass CORE WELLTAP
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
