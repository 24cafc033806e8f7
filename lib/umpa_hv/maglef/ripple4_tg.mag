magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 7728 3329
<< metal1 >>
rect 0 1491 54 1545
rect 0 1215 54 1269
rect 0 571 54 625
<< obsm1 >>
rect 0 1545 7728 3360
rect 54 1491 7728 1545
rect 0 1269 7728 1491
rect 54 1215 7728 1269
rect 0 625 7728 1215
rect 54 571 7728 625
rect 0 -48 7728 571
<< metal2 >>
rect 47 3214 137 3312
rect 217 1629 335 1683
rect 7393 1629 7511 1683
rect 47 0 137 374
<< obsm2 >>
rect 137 3214 7511 3312
rect 47 1683 7511 3214
rect 47 1629 217 1683
rect 335 1629 7393 1683
rect 47 374 7511 1629
rect 137 0 7511 374
<< metal3 >>
rect 0 3140 68 3208
rect 0 2956 68 3024
rect 0 2588 68 2656
rect 0 2128 68 2196
rect 0 1944 68 2012
rect 0 1760 68 1828
rect 0 1484 68 1552
rect 0 472 68 540
rect 0 104 68 172
<< obsm3 >>
rect 68 3140 7210 3208
rect 0 3024 7210 3140
rect 68 2956 7210 3024
rect 0 2656 7210 2956
rect 68 2588 7210 2656
rect 0 2196 7210 2588
rect 68 2128 7210 2196
rect 0 2012 7210 2128
rect 68 1944 7210 2012
rect 0 1828 7210 1944
rect 68 1760 7210 1828
rect 0 1552 7210 1760
rect 68 1484 7210 1552
rect 0 540 7210 1484
rect 68 472 7210 540
rect 0 172 7210 472
rect 68 104 7210 172
<< labels >>
rlabel metal3 s 0 472 68 540 6 A0
port 1 nsew signal input
rlabel metal3 s 0 104 68 172 6 B0
port 2 nsew signal input
rlabel metal1 s 0 571 54 625 6 S0
port 3 nsew signal output
rlabel metal1 s 0 1215 54 1269 6 A1
port 4 nsew signal input
rlabel metal3 s 0 1484 68 1552 6 B1
port 5 nsew signal input
rlabel metal1 s 0 1491 54 1545 6 S1
port 6 nsew signal output
rlabel metal3 s 0 1944 68 2012 6 A2
port 7 nsew signal input
rlabel metal3 s 0 1760 68 1828 6 B2
port 8 nsew signal input
rlabel metal3 s 0 2128 68 2196 6 S2
port 9 nsew signal output
rlabel metal3 s 0 2588 68 2656 6 A3
port 10 nsew signal input
rlabel metal3 s 0 2956 68 3024 6 B3
port 11 nsew signal input
rlabel metal3 s 0 3140 68 3208 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 374 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3214 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 7393 1629 7511 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 7728 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
