magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 644 828
<< pwell >>
rect 0 0 644 359
<< locali >>
rect 167 397 201 707
rect 259 131 293 707
rect 351 141 385 707
rect 443 131 477 707
rect 535 397 569 707
<< obsli1 >>
rect 0 811 644 845
rect 75 489 167 523
rect 75 91 109 489
rect 167 141 201 339
rect 243 337 259 371
rect 293 337 309 371
rect 427 337 443 371
rect 477 337 493 371
rect 535 305 569 397
rect 535 91 569 265
rect 75 57 569 91
rect 0 -17 644 17
<< metal1 >>
rect 0 780 644 876
rect 0 -48 644 48
<< obsm1 >>
rect 151 295 585 349
<< labels >>
rlabel locali s 443 131 477 707 6 S
port 1 nsew signal input
rlabel locali s 259 131 293 707 6 SB
port 2 nsew signal input
rlabel locali s 535 397 569 707 6 D0
port 3 nsew signal input
rlabel locali s 167 397 201 707 6 D1
port 4 nsew signal input
rlabel locali s 351 141 385 707 6 Y
port 5 nsew signal output
rlabel metal1 s 0 -48 644 48 8 VGND
port 6 nsew ground bidirectional abutment
rlabel pwell s 0 0 644 359 6 VNB
port 7 nsew ground bidirectional
rlabel nwell s 0 359 644 828 6 VPB
port 8 nsew power bidirectional
rlabel metal1 s 0 780 644 876 6 VPWR
port 9 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 644 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
