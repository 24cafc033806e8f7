magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 7728 3329
<< metal1 >>
rect 0 2595 54 2649
rect 0 2135 54 2189
rect 0 2043 54 2097
rect 0 1491 54 1545
rect 0 1031 54 1085
rect 0 663 54 717
<< obsm1 >>
rect 0 2649 7728 3360
rect 54 2595 7728 2649
rect 0 2189 7728 2595
rect 54 2135 7728 2189
rect 0 2097 7728 2135
rect 54 2043 7728 2097
rect 0 1545 7728 2043
rect 54 1491 7728 1545
rect 0 1085 7728 1491
rect 54 1031 7728 1085
rect 0 717 7728 1031
rect 54 663 7728 717
rect 0 -48 7728 663
<< metal2 >>
rect 47 3122 137 3312
rect 217 1629 335 1683
rect 7393 1629 7511 1683
rect 47 0 137 282
<< obsm2 >>
rect 137 3122 7511 3312
rect 47 1683 7511 3122
rect 47 1629 217 1683
rect 335 1629 7393 1683
rect 47 282 7511 1629
rect 137 0 7511 282
<< metal3 >>
rect 0 2956 68 3024
rect 0 2772 68 2840
rect 0 1944 68 2012
rect 0 932 68 1000
rect 0 288 68 356
rect 0 104 68 172
<< obsm3 >>
rect 0 3024 7118 3208
rect 68 2956 7118 3024
rect 0 2840 7118 2956
rect 68 2772 7118 2840
rect 0 2012 7118 2772
rect 68 1944 7118 2012
rect 0 1000 7118 1944
rect 68 932 7118 1000
rect 0 356 7118 932
rect 68 288 7118 356
rect 0 172 7118 288
rect 68 104 7118 172
<< labels >>
rlabel metal3 s 0 288 68 356 6 A0
port 1 nsew signal input
rlabel metal1 s 0 663 54 717 6 B0
port 2 nsew signal input
rlabel metal3 s 0 104 68 172 6 S0
port 3 nsew signal output
rlabel metal1 s 0 1031 54 1085 6 A1
port 4 nsew signal input
rlabel metal1 s 0 1491 54 1545 6 B1
port 5 nsew signal input
rlabel metal3 s 0 932 68 1000 6 S1
port 6 nsew signal output
rlabel metal3 s 0 1944 68 2012 6 A2
port 7 nsew signal input
rlabel metal1 s 0 2043 54 2097 6 B2
port 8 nsew signal input
rlabel metal1 s 0 2135 54 2189 6 S2
port 9 nsew signal output
rlabel metal3 s 0 2772 68 2840 6 A3
port 10 nsew signal input
rlabel metal3 s 0 2956 68 3024 6 B3
port 11 nsew signal input
rlabel metal1 s 0 2595 54 2649 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 282 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3122 137 3312 6 C4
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
