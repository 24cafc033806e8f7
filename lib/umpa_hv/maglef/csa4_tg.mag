magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 8924 3329
<< metal1 >>
rect 0 2871 54 2925
rect 0 2595 54 2649
rect 0 2319 54 2373
rect 0 939 54 993
rect 0 663 54 717
rect 0 111 54 165
<< obsm1 >>
rect 0 2925 8924 3360
rect 54 2871 8924 2925
rect 0 2649 8924 2871
rect 54 2595 8924 2649
rect 0 2373 8924 2595
rect 54 2319 8924 2373
rect 0 993 8924 2319
rect 54 939 8924 993
rect 0 717 8924 939
rect 54 663 8924 717
rect 0 165 8924 663
rect 54 111 8924 165
rect 0 -48 8924 111
<< metal2 >>
rect 47 3214 137 3312
rect 217 1629 335 1683
rect 8589 1629 8707 1683
rect 47 0 137 1386
<< obsm2 >>
rect 137 3214 8707 3312
rect 47 1683 8707 3214
rect 47 1629 217 1683
rect 335 1629 8589 1683
rect 47 1386 8707 1629
rect 137 0 8707 1386
<< metal3 >>
rect 0 3140 68 3208
rect 0 2312 68 2380
rect 0 1760 68 1828
rect 0 1116 68 1184
rect 0 932 68 1000
rect 0 472 68 540
<< obsm3 >>
rect 68 3140 8498 3208
rect 0 2380 8498 3140
rect 68 2312 8498 2380
rect 0 1828 8498 2312
rect 68 1760 8498 1828
rect 0 1184 8498 1760
rect 68 1116 8498 1184
rect 0 1000 8498 1116
rect 68 932 8498 1000
rect 0 540 8498 932
rect 68 472 8498 540
rect 0 104 8498 472
<< labels >>
rlabel metal3 s 0 472 68 540 6 A0
port 1 nsew signal input
rlabel metal1 s 0 663 54 717 6 B0
port 2 nsew signal input
rlabel metal1 s 0 111 54 165 6 S0
port 3 nsew signal output
rlabel metal3 s 0 1116 68 1184 6 A1
port 4 nsew signal input
rlabel metal3 s 0 932 68 1000 6 B1
port 5 nsew signal input
rlabel metal1 s 0 939 54 993 6 S1
port 6 nsew signal output
rlabel metal1 s 0 2319 54 2373 6 A2
port 7 nsew signal input
rlabel metal3 s 0 1760 68 1828 6 B2
port 8 nsew signal input
rlabel metal3 s 0 2312 68 2380 6 S2
port 9 nsew signal output
rlabel metal1 s 0 2595 54 2649 6 A3
port 10 nsew signal input
rlabel metal1 s 0 2871 54 2925 6 B3
port 11 nsew signal input
rlabel metal3 s 0 3140 68 3208 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 1386 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3214 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 8589 1629 8707 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 8924 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
