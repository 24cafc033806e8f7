magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 1104 828
<< pwell >>
rect 0 0 1104 359
<< locali >>
rect 75 121 109 707
rect 167 121 201 707
rect 351 121 385 697
rect 443 121 477 339
rect 995 121 1029 665
<< obsli1 >>
rect 0 811 1104 845
rect 259 737 477 771
rect 151 337 167 371
rect 201 337 217 371
rect 259 141 293 737
rect 335 337 351 371
rect 443 444 477 737
rect 627 371 661 707
rect 811 463 845 811
rect 995 665 1029 707
rect 903 371 937 523
rect 385 337 401 371
rect 611 337 677 371
rect 887 337 953 371
rect 811 17 845 275
rect 0 -17 1104 17
<< metal1 >>
rect 0 780 1104 876
rect 0 -48 1104 48
<< obsm1 >>
rect 611 663 1045 717
rect 427 479 953 533
<< labels >>
rlabel locali s 351 121 385 697 6 S
port 1 nsew signal input
rlabel locali s 167 121 201 707 6 SB
port 2 nsew signal input
rlabel locali s 75 121 109 707 6 D0
port 3 nsew signal input
rlabel locali s 443 121 477 339 6 D1
port 4 nsew signal input
rlabel locali s 995 121 1029 665 6 YB
port 5 nsew signal output
rlabel metal1 s 0 -48 1104 48 8 VGND
port 6 nsew ground bidirectional abutment
rlabel pwell s 0 0 1104 359 6 VNB
port 7 nsew ground bidirectional
rlabel nwell s 0 359 1104 828 6 VPB
port 8 nsew power bidirectional
rlabel metal1 s 0 780 1104 876 6 VPWR
port 9 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1104 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
