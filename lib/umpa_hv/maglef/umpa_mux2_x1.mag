magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 1472 828
<< pwell >>
rect 0 0 1472 359
<< locali >>
rect 167 121 201 707
rect 535 131 569 697
rect 1087 121 1121 707
rect 1363 121 1397 707
<< obsli1 >>
rect 0 811 1472 845
rect 75 463 109 665
rect 151 337 167 371
rect 75 17 109 275
rect 259 463 293 811
rect 443 737 845 771
rect 443 463 477 737
rect 201 337 217 371
rect 335 337 401 371
rect 519 337 535 371
rect 351 213 385 337
rect 443 91 477 275
rect 569 337 585 371
rect 627 91 661 665
rect 811 463 845 737
rect 995 371 1029 665
rect 703 337 1029 371
rect 1071 337 1087 371
rect 443 57 661 91
rect 811 17 845 275
rect 995 141 1029 337
rect 1179 463 1213 811
rect 1121 337 1137 371
rect 1255 337 1321 371
rect 1271 305 1305 337
rect 1179 17 1213 275
rect 0 -17 1472 17
<< metal1 >>
rect 0 780 1472 876
rect 0 -48 1472 48
<< obsm1 >>
rect 59 479 493 533
rect 611 295 1321 349
rect 335 203 1137 257
<< labels >>
rlabel locali s 535 131 569 697 6 A0
port 1 nsew signal input
rlabel locali s 167 121 201 707 6 A1
port 2 nsew signal input
rlabel locali s 1087 121 1121 707 6 S
port 3 nsew signal input
rlabel locali s 1363 121 1397 707 6 Y
port 4 nsew signal output
rlabel metal1 s 0 -48 1472 48 8 VGND
port 5 nsew ground bidirectional abutment
rlabel pwell s 0 0 1472 359 6 VNB
port 6 nsew ground bidirectional
rlabel nwell s 0 359 1472 828 6 VPB
port 7 nsew power bidirectional
rlabel metal1 s 0 780 1472 876 6 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1472 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
