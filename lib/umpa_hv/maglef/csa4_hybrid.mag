magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 8648 3329
<< metal1 >>
rect 0 3055 54 3109
rect 0 2595 54 2649
rect 0 2319 54 2373
rect 0 1491 54 1545
rect 0 1215 54 1269
rect 0 939 54 993
<< obsm1 >>
rect 0 3109 8648 3360
rect 54 3055 8648 3109
rect 0 2649 8648 3055
rect 54 2595 8648 2649
rect 0 2373 8648 2595
rect 54 2319 8648 2373
rect 0 1545 8648 2319
rect 54 1491 8648 1545
rect 0 1269 8648 1491
rect 54 1215 8648 1269
rect 0 993 8648 1215
rect 54 939 8648 993
rect 0 -48 8648 939
<< metal2 >>
rect 47 2662 137 3312
rect 217 1629 335 1683
rect 8313 1629 8431 1683
rect 47 0 137 98
<< obsm2 >>
rect 137 2662 8431 3312
rect 47 1683 8431 2662
rect 47 1629 217 1683
rect 335 1629 8313 1683
rect 47 98 8431 1629
rect 137 0 8431 98
<< metal3 >>
rect 0 2956 68 3024
rect 0 2312 68 2380
rect 0 1944 68 2012
rect 0 656 68 724
rect 0 472 68 540
rect 0 288 68 356
<< obsm3 >>
rect 0 3024 8130 3208
rect 68 2956 8130 3024
rect 0 2380 8130 2956
rect 68 2312 8130 2380
rect 0 2012 8130 2312
rect 68 1944 8130 2012
rect 0 724 8130 1944
rect 68 656 8130 724
rect 0 540 8130 656
rect 68 472 8130 540
rect 0 356 8130 472
rect 68 288 8130 356
rect 0 104 8130 288
<< labels >>
rlabel metal3 s 0 472 68 540 6 A0
port 1 nsew signal input
rlabel metal3 s 0 656 68 724 6 B0
port 2 nsew signal input
rlabel metal3 s 0 288 68 356 6 S0
port 3 nsew signal output
rlabel metal1 s 0 939 54 993 6 A1
port 4 nsew signal input
rlabel metal1 s 0 1215 54 1269 6 B1
port 5 nsew signal input
rlabel metal1 s 0 1491 54 1545 6 S1
port 6 nsew signal output
rlabel metal3 s 0 2312 68 2380 6 A2
port 7 nsew signal input
rlabel metal3 s 0 1944 68 2012 6 B2
port 8 nsew signal input
rlabel metal1 s 0 2319 54 2373 6 S2
port 9 nsew signal output
rlabel metal3 s 0 2956 68 3024 6 A3
port 10 nsew signal input
rlabel metal1 s 0 2595 54 2649 6 B3
port 11 nsew signal input
rlabel metal1 s 0 3055 54 3109 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 98 6 C0
port 13 nsew signal input
rlabel metal2 s 47 2662 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 8313 1629 8431 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 8648 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
