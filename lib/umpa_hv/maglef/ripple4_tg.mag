magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 8372 3329
<< metal1 >>
rect 0 2043 54 2097
rect 0 1767 54 1821
rect 0 939 54 993
rect 0 111 54 165
<< obsm1 >>
rect 0 2097 8372 3360
rect 54 2043 8372 2097
rect 0 1821 8372 2043
rect 54 1767 8372 1821
rect 0 993 8372 1767
rect 54 939 8372 993
rect 0 165 8372 939
rect 54 111 8372 165
rect 0 -48 8372 111
<< metal2 >>
rect 47 3214 137 3312
rect 217 1629 335 1683
rect 8037 1629 8155 1683
rect 47 0 137 374
<< obsm2 >>
rect 137 3214 8155 3312
rect 47 1683 8155 3214
rect 47 1629 217 1683
rect 335 1629 8037 1683
rect 47 374 8155 1629
rect 137 0 8155 374
<< metal3 >>
rect 0 3140 68 3208
rect 0 2956 68 3024
rect 0 2588 68 2656
rect 0 1760 68 1828
rect 0 1484 68 1552
rect 0 1300 68 1368
rect 0 656 68 724
rect 0 288 68 356
<< obsm3 >>
rect 68 3140 7854 3208
rect 0 3024 7854 3140
rect 68 2956 7854 3024
rect 0 2656 7854 2956
rect 68 2588 7854 2656
rect 0 1828 7854 2588
rect 68 1760 7854 1828
rect 0 1552 7854 1760
rect 68 1484 7854 1552
rect 0 1368 7854 1484
rect 68 1300 7854 1368
rect 0 724 7854 1300
rect 68 656 7854 724
rect 0 356 7854 656
rect 68 288 7854 356
rect 0 104 7854 288
<< labels >>
rlabel metal3 s 0 656 68 724 6 A0
port 1 nsew signal input
rlabel metal3 s 0 288 68 356 6 B0
port 2 nsew signal input
rlabel metal1 s 0 111 54 165 6 S0
port 3 nsew signal output
rlabel metal3 s 0 1300 68 1368 6 A1
port 4 nsew signal input
rlabel metal1 s 0 939 54 993 6 B1
port 5 nsew signal input
rlabel metal3 s 0 1484 68 1552 6 S1
port 6 nsew signal output
rlabel metal1 s 0 2043 54 2097 6 A2
port 7 nsew signal input
rlabel metal3 s 0 1760 68 1828 6 B2
port 8 nsew signal input
rlabel metal1 s 0 1767 54 1821 6 S2
port 9 nsew signal output
rlabel metal3 s 0 3140 68 3208 6 A3
port 10 nsew signal input
rlabel metal3 s 0 2956 68 3024 6 B3
port 11 nsew signal input
rlabel metal3 s 0 2588 68 2656 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 374 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3214 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 8037 1629 8155 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 8372 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
