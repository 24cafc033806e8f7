magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 10120 3329
<< metal1 >>
rect 0 3055 54 3109
rect 0 2595 54 2649
rect 0 2319 54 2373
rect 0 2135 54 2189
rect 0 1215 54 1269
rect 0 939 54 993
rect 0 111 54 165
<< obsm1 >>
rect 0 3109 10120 3360
rect 54 3055 10120 3109
rect 0 2649 10120 3055
rect 54 2595 10120 2649
rect 0 2373 10120 2595
rect 54 2319 10120 2373
rect 0 2189 10120 2319
rect 54 2135 10120 2189
rect 0 1269 10120 2135
rect 54 1215 10120 1269
rect 0 993 10120 1215
rect 54 939 10120 993
rect 0 165 10120 939
rect 54 111 10120 165
rect 0 -48 10120 111
<< metal2 >>
rect 47 3214 137 3312
rect 217 1629 335 1683
rect 9785 1629 9903 1683
rect 47 0 137 650
<< obsm2 >>
rect 137 3214 9903 3312
rect 47 1683 9903 3214
rect 47 1629 217 1683
rect 335 1629 9785 1683
rect 47 650 9903 1629
rect 137 0 9903 650
<< metal3 >>
rect 0 2956 68 3024
rect 0 2128 68 2196
rect 0 1484 68 1552
rect 0 472 68 540
rect 0 104 68 172
<< obsm3 >>
rect 0 3024 9234 3208
rect 68 2956 9234 3024
rect 0 2196 9234 2956
rect 68 2128 9234 2196
rect 0 1552 9234 2128
rect 68 1484 9234 1552
rect 0 540 9234 1484
rect 68 472 9234 540
rect 0 172 9234 472
rect 68 104 9234 172
<< labels >>
rlabel metal3 s 0 472 68 540 6 A0
port 1 nsew signal input
rlabel metal1 s 0 111 54 165 6 B0
port 2 nsew signal input
rlabel metal3 s 0 104 68 172 6 S0
port 3 nsew signal output
rlabel metal1 s 0 1215 54 1269 6 A1
port 4 nsew signal input
rlabel metal1 s 0 939 54 993 6 B1
port 5 nsew signal input
rlabel metal3 s 0 1484 68 1552 6 S1
port 6 nsew signal output
rlabel metal3 s 0 2128 68 2196 6 A2
port 7 nsew signal input
rlabel metal1 s 0 2319 54 2373 6 B2
port 8 nsew signal input
rlabel metal1 s 0 2135 54 2189 6 S2
port 9 nsew signal output
rlabel metal3 s 0 2956 68 3024 6 A3
port 10 nsew signal input
rlabel metal1 s 0 2595 54 2649 6 B3
port 11 nsew signal input
rlabel metal1 s 0 3055 54 3109 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 650 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3214 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 9785 1629 9903 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 10120 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
