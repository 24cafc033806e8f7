magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 1012 828
<< pwell >>
rect 0 0 1012 359
<< locali >>
rect 167 397 201 707
rect 351 141 385 636
rect 535 397 569 636
rect 811 121 845 707
<< obsli1 >>
rect 0 811 1012 845
rect 259 737 753 771
rect 75 489 167 523
rect 75 91 109 489
rect 259 371 293 737
rect 167 141 201 339
rect 243 337 309 371
rect 535 305 569 397
rect 535 91 569 265
rect 719 141 753 737
rect 795 337 811 371
rect 903 434 937 811
rect 845 337 861 371
rect 75 57 569 91
rect 903 17 937 275
rect 0 -17 1012 17
<< metal1 >>
rect 0 780 1012 876
rect 0 -48 1012 48
<< obsm1 >>
rect 151 295 585 349
<< labels >>
rlabel locali s 811 121 845 707 6 S
port 1 nsew signal input
rlabel locali s 535 397 569 636 6 D0
port 2 nsew signal input
rlabel locali s 167 397 201 707 6 D1
port 3 nsew signal input
rlabel locali s 351 141 385 636 6 Y
port 4 nsew signal output
rlabel metal1 s 0 -48 1012 48 8 VGND
port 5 nsew ground bidirectional abutment
rlabel pwell s 0 0 1012 359 6 VNB
port 6 nsew ground bidirectional
rlabel nwell s 0 359 1012 828 6 VPB
port 7 nsew power bidirectional
rlabel metal1 s 0 780 1012 876 6 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1012 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
