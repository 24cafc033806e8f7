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
rect 259 121 293 697
rect 351 131 385 697
rect 443 141 477 697
rect 627 141 661 697
rect 811 121 845 697
rect 903 121 937 697
rect 995 121 1029 707
<< obsli1 >>
rect 0 811 1104 845
rect 167 737 937 771
rect 167 371 201 737
rect 903 697 937 737
rect 151 337 217 371
rect 335 337 351 371
rect 385 337 401 371
rect 703 337 769 371
rect 351 91 385 131
rect 719 91 753 337
rect 887 337 903 371
rect 937 337 953 371
rect 351 57 753 91
rect 0 -17 1104 17
<< metal1 >>
rect 0 780 1104 876
rect 0 -48 1104 48
<< labels >>
rlabel locali s 351 131 385 697 6 S
port 1 nsew signal input
rlabel locali s 903 121 937 697 6 SB
port 2 nsew signal input
rlabel locali s 75 121 109 707 6 D00
port 3 nsew signal input
rlabel locali s 443 141 477 697 6 D01
port 4 nsew signal input
rlabel locali s 995 121 1029 707 6 D10
port 5 nsew signal input
rlabel locali s 627 141 661 697 6 D11
port 6 nsew signal input
rlabel locali s 259 121 293 697 6 Y0
port 7 nsew signal output
rlabel locali s 811 121 845 697 6 Y1
port 8 nsew signal output
rlabel metal1 s 0 -48 1104 48 8 VGND
port 9 nsew ground bidirectional abutment
rlabel pwell s 0 0 1104 359 6 VNB
port 10 nsew ground bidirectional
rlabel nwell s 0 359 1104 828 6 VPB
port 11 nsew power bidirectional
rlabel metal1 s 0 780 1104 876 6 VPWR
port 12 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1104 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
