magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 8372 3329
<< metal1 >>
rect 0 3147 54 3201
rect 0 2595 54 2649
rect 0 1767 54 1821
rect 0 1031 54 1085
rect 0 111 54 165
<< obsm1 >>
rect 0 3201 8372 3360
rect 54 3147 8372 3201
rect 0 2649 8372 3147
rect 54 2595 8372 2649
rect 0 1821 8372 2595
rect 54 1767 8372 1821
rect 0 1085 8372 1767
rect 54 1031 8372 1085
rect 0 165 8372 1031
rect 54 111 8372 165
rect 0 -48 8372 111
<< metal2 >>
rect 47 3122 137 3312
rect 217 1629 335 1683
rect 8037 1629 8155 1683
rect 47 0 137 558
<< obsm2 >>
rect 137 3122 8155 3312
rect 47 1683 8155 3122
rect 47 1629 217 1683
rect 335 1629 8037 1683
rect 47 558 8155 1629
rect 137 0 8155 558
<< metal3 >>
rect 0 2588 68 2656
rect 0 2312 68 2380
rect 0 2128 68 2196
rect 0 1484 68 1552
rect 0 1300 68 1368
rect 0 288 68 356
rect 0 104 68 172
<< obsm3 >>
rect 0 2656 7946 3208
rect 68 2588 7946 2656
rect 0 2380 7946 2588
rect 68 2312 7946 2380
rect 0 2196 7946 2312
rect 68 2128 7946 2196
rect 0 1552 7946 2128
rect 68 1484 7946 1552
rect 0 1368 7946 1484
rect 68 1300 7946 1368
rect 0 356 7946 1300
rect 68 288 7946 356
rect 0 172 7946 288
rect 68 104 7946 172
<< labels >>
rlabel metal3 s 0 104 68 172 6 A0
port 1 nsew signal input
rlabel metal3 s 0 288 68 356 6 B0
port 2 nsew signal input
rlabel metal1 s 0 111 54 165 6 S0
port 3 nsew signal output
rlabel metal3 s 0 1300 68 1368 6 A1
port 4 nsew signal input
rlabel metal3 s 0 1484 68 1552 6 B1
port 5 nsew signal input
rlabel metal1 s 0 1031 54 1085 6 S1
port 6 nsew signal output
rlabel metal3 s 0 2128 68 2196 6 A2
port 7 nsew signal input
rlabel metal3 s 0 2312 68 2380 6 B2
port 8 nsew signal input
rlabel metal1 s 0 1767 54 1821 6 S2
port 9 nsew signal output
rlabel metal1 s 0 3147 54 3201 6 A3
port 10 nsew signal input
rlabel metal3 s 0 2588 68 2656 6 B3
port 11 nsew signal input
rlabel metal1 s 0 2595 54 2649 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 558 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3122 137 3312 6 C4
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
