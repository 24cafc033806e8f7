magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 1656 828
<< pwell >>
rect 0 0 1656 359
<< locali >>
rect 811 57 845 665
rect 1363 121 1397 771
<< obsli1 >>
rect 0 811 1656 845
rect 75 463 109 811
rect 627 737 1029 771
rect 167 371 201 523
rect 151 337 217 371
rect 335 337 401 371
rect 259 17 293 275
rect 351 213 385 337
rect 443 141 477 665
rect 535 371 569 523
rect 627 463 661 737
rect 519 337 585 371
rect 627 17 661 275
rect 995 463 1029 737
rect 1179 463 1213 811
rect 887 337 953 371
rect 1071 337 1137 371
rect 903 213 937 337
rect 1087 305 1121 337
rect 995 91 1029 275
rect 845 57 1029 91
rect 1179 17 1213 275
rect 1397 737 1581 771
rect 1547 463 1581 737
rect 1439 337 1505 371
rect 1455 121 1489 337
rect 1547 17 1581 275
rect 0 -17 1656 17
<< metal1 >>
rect 0 780 1656 876
rect 151 479 585 533
rect 335 203 953 257
rect 0 -48 1656 48
<< obsm1 >>
rect 427 295 1137 349
rect 979 111 1505 165
<< labels >>
rlabel metal1 s 151 479 585 533 6 A
port 1 nsew signal input
rlabel metal1 s 335 203 953 257 6 B
port 2 nsew signal input
rlabel locali s 811 57 845 665 6 S
port 3 nsew signal output
rlabel locali s 1363 121 1397 771 6 CO
port 4 nsew signal output
rlabel metal1 s 0 -48 1656 48 8 VGND
port 5 nsew ground bidirectional abutment
rlabel pwell s 0 0 1656 359 6 VNB
port 6 nsew ground bidirectional
rlabel nwell s 0 359 1656 828 6 VPB
port 7 nsew power bidirectional
rlabel metal1 s 0 780 1656 876 6 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1656 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
