magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 1656 828
<< pwell >>
rect 0 0 1656 359
<< locali >>
rect 167 397 201 707
rect 351 141 385 707
rect 535 397 569 707
rect 811 121 845 707
rect 1087 397 1121 636
rect 1271 141 1305 636
rect 1455 397 1489 707
<< obsli1 >>
rect 0 811 1656 845
rect 75 489 167 523
rect 75 91 109 489
rect 259 371 293 523
rect 167 141 201 339
rect 243 337 309 371
rect 719 434 753 811
rect 903 737 1397 771
rect 535 305 569 397
rect 795 337 811 371
rect 535 91 569 265
rect 75 57 569 91
rect 719 17 753 275
rect 845 337 861 371
rect 903 141 937 737
rect 1087 305 1121 397
rect 1087 91 1121 265
rect 1363 371 1397 737
rect 1489 489 1581 523
rect 1347 337 1413 371
rect 1455 141 1489 339
rect 1547 91 1581 489
rect 1087 57 1581 91
rect 0 -17 1656 17
<< metal1 >>
rect 0 780 1656 876
rect 0 -48 1656 48
<< obsm1 >>
rect 243 479 953 533
rect 151 295 585 349
rect 1071 295 1505 349
<< labels >>
rlabel locali s 811 121 845 707 6 S
port 1 nsew signal input
rlabel locali s 535 397 569 707 6 D00
port 2 nsew signal input
rlabel locali s 167 397 201 707 6 D01
port 3 nsew signal input
rlabel locali s 1087 397 1121 636 6 D10
port 4 nsew signal input
rlabel locali s 1455 397 1489 707 6 D11
port 5 nsew signal input
rlabel locali s 351 141 385 707 6 Y0
port 6 nsew signal output
rlabel locali s 1271 141 1305 636 6 Y1
port 7 nsew signal output
rlabel metal1 s 0 -48 1656 48 8 VGND
port 8 nsew ground bidirectional abutment
rlabel pwell s 0 0 1656 359 6 VNB
port 9 nsew ground bidirectional
rlabel nwell s 0 359 1656 828 6 VPB
port 10 nsew power bidirectional
rlabel metal1 s 0 780 1656 876 6 VPWR
port 11 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1656 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
