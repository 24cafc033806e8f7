magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 3680 3329
<< metal1 >>
rect 0 2871 54 2925
rect 0 2687 54 2741
rect 0 2043 54 2097
rect 0 1767 54 1821
rect 0 1215 54 1269
rect 0 939 54 993
rect 0 387 54 441
rect 0 111 54 165
<< obsm1 >>
rect 0 2925 3680 3360
rect 54 2871 3680 2925
rect 0 2741 3680 2871
rect 54 2687 3680 2741
rect 0 2097 3680 2687
rect 54 2043 3680 2097
rect 0 1821 3680 2043
rect 54 1767 3680 1821
rect 0 1269 3680 1767
rect 54 1215 3680 1269
rect 0 993 3680 1215
rect 54 939 3680 993
rect 0 441 3680 939
rect 54 387 3680 441
rect 0 165 3680 387
rect 54 111 3680 165
rect 0 -48 3680 111
<< metal2 >>
rect 47 3214 137 3312
rect 217 1629 335 1683
rect 3345 1629 3463 1683
rect 47 0 137 558
<< obsm2 >>
rect 137 3214 3463 3312
rect 47 1683 3463 3214
rect 47 1629 217 1683
rect 335 1629 3345 1683
rect 47 558 3463 1629
rect 137 0 3463 558
<< metal3 >>
rect 0 2588 68 2656
rect 0 2312 68 2380
rect 0 932 68 1000
rect 0 656 68 724
<< obsm3 >>
rect 68 2588 1138 2656
rect 0 2380 1138 2588
rect 68 2312 1138 2380
rect 0 1000 1138 2312
rect 68 932 1138 1000
rect 0 724 1138 932
rect 68 656 1138 724
<< labels >>
rlabel metal3 s 0 656 68 724 6 A0
port 1 nsew signal input
rlabel metal1 s 0 387 54 441 6 B0
port 2 nsew signal input
rlabel metal1 s 0 111 54 165 6 S0
port 3 nsew signal output
rlabel metal3 s 0 932 68 1000 6 A1
port 4 nsew signal input
rlabel metal1 s 0 1215 54 1269 6 B1
port 5 nsew signal input
rlabel metal1 s 0 939 54 993 6 S1
port 6 nsew signal output
rlabel metal3 s 0 2312 68 2380 6 A2
port 7 nsew signal input
rlabel metal1 s 0 2043 54 2097 6 B2
port 8 nsew signal input
rlabel metal1 s 0 1767 54 1821 6 S2
port 9 nsew signal output
rlabel metal3 s 0 2588 68 2656 6 A3
port 10 nsew signal input
rlabel metal1 s 0 2871 54 2925 6 B3
port 11 nsew signal input
rlabel metal1 s 0 2687 54 2741 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 558 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3214 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 3345 1629 3463 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 3680 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
