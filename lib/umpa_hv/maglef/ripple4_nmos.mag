magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 9568 3329
<< metal1 >>
rect 0 2595 54 2649
rect 0 2319 54 2373
rect 0 2135 54 2189
rect 0 1767 54 1821
rect 0 939 54 993
rect 0 479 54 533
<< obsm1 >>
rect 0 2649 9568 3360
rect 54 2595 9568 2649
rect 0 2373 9568 2595
rect 54 2319 9568 2373
rect 0 2189 9568 2319
rect 54 2135 9568 2189
rect 0 1821 9568 2135
rect 54 1767 9568 1821
rect 0 993 9568 1767
rect 54 939 9568 993
rect 0 533 9568 939
rect 54 479 9568 533
rect 0 -48 9568 479
<< metal2 >>
rect 47 3030 137 3312
rect 217 1629 335 1683
rect 9233 1629 9351 1683
rect 47 0 137 558
<< obsm2 >>
rect 137 3030 9351 3312
rect 47 1683 9351 3030
rect 47 1629 217 1683
rect 335 1629 9233 1683
rect 47 558 9351 1629
rect 137 0 9351 558
<< metal3 >>
rect 0 3140 68 3208
rect 0 2956 68 3024
rect 0 1116 68 1184
rect 0 932 68 1000
rect 0 656 68 724
rect 0 472 68 540
<< obsm3 >>
rect 68 3140 9050 3208
rect 0 3024 9050 3140
rect 68 2956 9050 3024
rect 0 1184 9050 2956
rect 68 1116 9050 1184
rect 0 1000 9050 1116
rect 68 932 9050 1000
rect 0 724 9050 932
rect 68 656 9050 724
rect 0 540 9050 656
rect 68 472 9050 540
rect 0 104 9050 472
<< labels >>
rlabel metal3 s 0 656 68 724 6 A0
port 1 nsew signal input
rlabel metal3 s 0 472 68 540 6 B0
port 2 nsew signal input
rlabel metal1 s 0 479 54 533 6 S0
port 3 nsew signal output
rlabel metal3 s 0 1116 68 1184 6 A1
port 4 nsew signal input
rlabel metal1 s 0 939 54 993 6 B1
port 5 nsew signal input
rlabel metal3 s 0 932 68 1000 6 S1
port 6 nsew signal output
rlabel metal1 s 0 2135 54 2189 6 A2
port 7 nsew signal input
rlabel metal1 s 0 1767 54 1821 6 B2
port 8 nsew signal input
rlabel metal1 s 0 2319 54 2373 6 S2
port 9 nsew signal output
rlabel metal3 s 0 2956 68 3024 6 A3
port 10 nsew signal input
rlabel metal3 s 0 3140 68 3208 6 B3
port 11 nsew signal input
rlabel metal1 s 0 2595 54 2649 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 558 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3030 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 9233 1629 9351 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 9568 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
