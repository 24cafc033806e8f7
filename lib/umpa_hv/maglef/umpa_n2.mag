magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 1472 828
<< pwell >>
rect 0 0 1472 359
<< locali >>
rect 167 57 201 707
rect 443 141 477 697
rect 627 141 661 697
rect 811 141 845 697
rect 995 141 1029 697
rect 1179 121 1213 697
rect 1363 121 1397 707
<< obsli1 >>
rect 0 811 1472 845
rect 75 434 109 811
rect 259 737 1305 771
rect 151 337 167 371
rect 75 17 109 275
rect 201 337 217 371
rect 259 141 293 737
rect 535 371 569 737
rect 519 337 585 371
rect 703 337 769 371
rect 719 91 753 337
rect 1071 337 1137 371
rect 1087 91 1121 337
rect 1271 371 1305 737
rect 1255 337 1321 371
rect 201 57 1121 91
rect 0 -17 1472 17
<< metal1 >>
rect 0 780 1472 876
rect 0 -48 1472 48
<< labels >>
rlabel locali s 167 57 201 707 6 S
port 1 nsew signal input
rlabel locali s 443 141 477 697 6 D00
port 2 nsew signal input
rlabel locali s 811 141 845 697 6 D01
port 3 nsew signal input
rlabel locali s 1363 121 1397 707 6 D10
port 4 nsew signal input
rlabel locali s 995 141 1029 697 6 D11
port 5 nsew signal input
rlabel locali s 627 141 661 697 6 Y0
port 6 nsew signal output
rlabel locali s 1179 121 1213 697 6 Y1
port 7 nsew signal output
rlabel metal1 s 0 -48 1472 48 8 VGND
port 8 nsew ground bidirectional abutment
rlabel pwell s 0 0 1472 359 6 VNB
port 9 nsew ground bidirectional
rlabel nwell s 0 359 1472 828 6 VPB
port 10 nsew power bidirectional
rlabel metal1 s 0 780 1472 876 6 VPWR
port 11 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1472 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
