magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 9936 3329
<< metal1 >>
rect 0 3147 54 3201
rect 0 2779 54 2833
rect 0 2319 54 2373
rect 0 1399 54 1453
rect 0 663 54 717
<< obsm1 >>
rect 0 3201 9936 3360
rect 54 3147 9936 3201
rect 0 2833 9936 3147
rect 54 2779 9936 2833
rect 0 2373 9936 2779
rect 54 2319 9936 2373
rect 0 1453 9936 2319
rect 54 1399 9936 1453
rect 0 717 9936 1399
rect 54 663 9936 717
rect 0 -48 9936 663
<< metal2 >>
rect 47 3030 137 3312
rect 217 1629 335 1683
rect 9601 1629 9719 1683
rect 47 0 137 926
<< obsm2 >>
rect 137 3030 9719 3312
rect 47 1683 9719 3030
rect 47 1629 217 1683
rect 335 1629 9601 1683
rect 47 926 9719 1629
rect 137 0 9719 926
<< metal3 >>
rect 0 2772 68 2840
rect 0 1944 68 2012
rect 0 1760 68 1828
rect 0 1300 68 1368
rect 0 1116 68 1184
rect 0 288 68 356
rect 0 104 68 172
<< obsm3 >>
rect 0 2840 9510 3208
rect 68 2772 9510 2840
rect 0 2012 9510 2772
rect 68 1944 9510 2012
rect 0 1828 9510 1944
rect 68 1760 9510 1828
rect 0 1368 9510 1760
rect 68 1300 9510 1368
rect 0 1184 9510 1300
rect 68 1116 9510 1184
rect 0 356 9510 1116
rect 68 288 9510 356
rect 0 172 9510 288
rect 68 104 9510 172
<< labels >>
rlabel metal3 s 0 288 68 356 6 A0
port 1 nsew signal input
rlabel metal1 s 0 663 54 717 6 B0
port 2 nsew signal input
rlabel metal3 s 0 104 68 172 6 S0
port 3 nsew signal output
rlabel metal3 s 0 1116 68 1184 6 A1
port 4 nsew signal input
rlabel metal1 s 0 1399 54 1453 6 B1
port 5 nsew signal input
rlabel metal3 s 0 1300 68 1368 6 S1
port 6 nsew signal output
rlabel metal3 s 0 1944 68 2012 6 A2
port 7 nsew signal input
rlabel metal1 s 0 2319 54 2373 6 B2
port 8 nsew signal input
rlabel metal3 s 0 1760 68 1828 6 S2
port 9 nsew signal output
rlabel metal1 s 0 3147 54 3201 6 A3
port 10 nsew signal input
rlabel metal3 s 0 2772 68 2840 6 B3
port 11 nsew signal input
rlabel metal1 s 0 2779 54 2833 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 926 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3030 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 9601 1629 9719 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 9936 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
