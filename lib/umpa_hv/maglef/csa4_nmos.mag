magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 10120 3329
<< metal1 >>
rect 0 2963 54 3017
rect 0 2871 54 2925
rect 0 2319 54 2373
rect 0 2135 54 2189
rect 0 1859 54 1913
rect 0 1491 54 1545
rect 0 1399 54 1453
rect 0 387 54 441
<< obsm1 >>
rect 0 3017 10120 3360
rect 54 2963 10120 3017
rect 0 2925 10120 2963
rect 54 2871 10120 2925
rect 0 2373 10120 2871
rect 54 2319 10120 2373
rect 0 2189 10120 2319
rect 54 2135 10120 2189
rect 0 1913 10120 2135
rect 54 1859 10120 1913
rect 0 1545 10120 1859
rect 54 1491 10120 1545
rect 0 1453 10120 1491
rect 54 1399 10120 1453
rect 0 441 10120 1399
rect 54 387 10120 441
rect 0 -48 10120 387
<< metal2 >>
rect 47 2846 137 3312
rect 217 1629 335 1683
rect 9785 1629 9903 1683
rect 47 0 137 926
<< obsm2 >>
rect 137 2846 9903 3312
rect 47 1683 9903 2846
rect 47 1629 217 1683
rect 335 1629 9785 1683
rect 47 926 9903 1629
rect 137 0 9903 926
<< metal3 >>
rect 0 2588 68 2656
rect 0 1116 68 1184
rect 0 472 68 540
rect 0 288 68 356
<< obsm3 >>
rect 0 2656 9050 3208
rect 68 2588 9050 2656
rect 0 1184 9050 2588
rect 68 1116 9050 1184
rect 0 540 9050 1116
rect 68 472 9050 540
rect 0 356 9050 472
rect 68 288 9050 356
rect 0 104 9050 288
<< labels >>
rlabel metal1 s 0 387 54 441 6 A0
port 1 nsew signal input
rlabel metal3 s 0 288 68 356 6 B0
port 2 nsew signal input
rlabel metal3 s 0 472 68 540 6 S0
port 3 nsew signal output
rlabel metal1 s 0 1491 54 1545 6 A1
port 4 nsew signal input
rlabel metal3 s 0 1116 68 1184 6 B1
port 5 nsew signal input
rlabel metal1 s 0 1399 54 1453 6 S1
port 6 nsew signal output
rlabel metal1 s 0 2319 54 2373 6 A2
port 7 nsew signal input
rlabel metal1 s 0 1859 54 1913 6 B2
port 8 nsew signal input
rlabel metal1 s 0 2135 54 2189 6 S2
port 9 nsew signal output
rlabel metal1 s 0 2963 54 3017 6 A3
port 10 nsew signal input
rlabel metal1 s 0 2871 54 2925 6 B3
port 11 nsew signal input
rlabel metal3 s 0 2588 68 2656 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 926 6 C0
port 13 nsew signal input
rlabel metal2 s 47 2846 137 3312 6 C4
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
