magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 1104 828
<< pwell >>
rect 0 0 1104 359
<< locali >>
rect 811 57 845 665
<< obsli1 >>
rect 0 811 1104 845
rect 75 737 293 771
rect 75 463 109 737
rect 151 337 217 371
rect 75 17 109 275
rect 167 213 201 337
rect 259 141 293 737
rect 351 371 385 523
rect 443 463 477 811
rect 627 737 1029 771
rect 627 463 661 737
rect 335 337 401 371
rect 519 337 585 371
rect 703 337 769 371
rect 535 305 569 337
rect 443 17 477 275
rect 627 91 661 275
rect 719 213 753 337
rect 627 57 811 91
rect 903 371 937 523
rect 995 463 1029 737
rect 887 337 953 371
rect 995 17 1029 275
rect 0 -17 1104 17
<< metal1 >>
rect 0 780 1104 876
rect 335 479 953 533
rect 151 203 769 257
rect 0 -48 1104 48
<< obsm1 >>
rect 243 295 585 349
<< labels >>
rlabel metal1 s 335 479 953 533 6 A
port 1 nsew signal input
rlabel metal1 s 151 203 769 257 6 B
port 2 nsew signal input
rlabel locali s 811 57 845 665 6 Y
port 3 nsew signal output
rlabel metal1 s 0 -48 1104 48 8 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell s 0 0 1104 359 6 VNB
port 5 nsew ground bidirectional
rlabel nwell s 0 359 1104 828 6 VPB
port 6 nsew power bidirectional
rlabel metal1 s 0 780 1104 876 6 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1104 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
