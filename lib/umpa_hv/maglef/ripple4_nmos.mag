magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 8096 3329
<< metal1 >>
rect 0 2963 54 3017
rect 0 2779 54 2833
rect 0 2319 54 2373
rect 0 1307 54 1361
rect 0 663 54 717
rect 0 295 54 349
<< obsm1 >>
rect 0 3017 8096 3360
rect 54 2963 8096 3017
rect 0 2833 8096 2963
rect 54 2779 8096 2833
rect 0 2373 8096 2779
rect 54 2319 8096 2373
rect 0 1361 8096 2319
rect 54 1307 8096 1361
rect 0 717 8096 1307
rect 54 663 8096 717
rect 0 349 8096 663
rect 54 295 8096 349
rect 0 -48 8096 295
<< metal2 >>
rect 47 3214 137 3312
rect 217 1629 335 1683
rect 7761 1629 7879 1683
rect 47 0 137 98
<< obsm2 >>
rect 137 3214 7879 3312
rect 47 1683 7879 3214
rect 47 1629 217 1683
rect 335 1629 7761 1683
rect 47 98 7879 1629
rect 137 0 7879 98
<< metal3 >>
rect 0 2588 68 2656
rect 0 2312 68 2380
rect 0 2128 68 2196
rect 0 1484 68 1552
rect 0 1116 68 1184
rect 0 656 68 724
<< obsm3 >>
rect 0 2656 7486 3208
rect 68 2588 7486 2656
rect 0 2380 7486 2588
rect 68 2312 7486 2380
rect 0 2196 7486 2312
rect 68 2128 7486 2196
rect 0 1552 7486 2128
rect 68 1484 7486 1552
rect 0 1184 7486 1484
rect 68 1116 7486 1184
rect 0 724 7486 1116
rect 68 656 7486 724
rect 0 104 7486 656
<< labels >>
rlabel metal3 s 0 656 68 724 6 A0
port 1 nsew signal input
rlabel metal1 s 0 663 54 717 6 B0
port 2 nsew signal input
rlabel metal1 s 0 295 54 349 6 S0
port 3 nsew signal output
rlabel metal1 s 0 1307 54 1361 6 A1
port 4 nsew signal input
rlabel metal3 s 0 1116 68 1184 6 B1
port 5 nsew signal input
rlabel metal3 s 0 1484 68 1552 6 S1
port 6 nsew signal output
rlabel metal3 s 0 2312 68 2380 6 A2
port 7 nsew signal input
rlabel metal3 s 0 2128 68 2196 6 B2
port 8 nsew signal input
rlabel metal1 s 0 2319 54 2373 6 S2
port 9 nsew signal output
rlabel metal1 s 0 2963 54 3017 6 A3
port 10 nsew signal input
rlabel metal3 s 0 2588 68 2656 6 B3
port 11 nsew signal input
rlabel metal1 s 0 2779 54 2833 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 98 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3214 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 7761 1629 7879 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 8096 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
