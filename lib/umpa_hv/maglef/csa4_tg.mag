magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 9016 3329
<< metal1 >>
rect 0 3147 54 3201
rect 0 1767 54 1821
rect 0 1031 54 1085
rect 0 663 54 717
rect 0 571 54 625
<< obsm1 >>
rect 0 3201 9016 3360
rect 54 3147 9016 3201
rect 0 1821 9016 3147
rect 54 1767 9016 1821
rect 0 1085 9016 1767
rect 54 1031 9016 1085
rect 0 717 9016 1031
rect 54 663 9016 717
rect 0 625 9016 663
rect 54 571 9016 625
rect 0 -48 9016 571
<< metal2 >>
rect 47 3122 137 3312
rect 217 1629 335 1683
rect 8681 1629 8799 1683
rect 47 0 137 98
<< obsm2 >>
rect 137 3122 8799 3312
rect 47 1683 8799 3122
rect 47 1629 217 1683
rect 335 1629 8681 1683
rect 47 98 8799 1629
rect 137 0 8799 98
<< metal3 >>
rect 0 2956 68 3024
rect 0 2588 68 2656
rect 0 2312 68 2380
rect 0 1760 68 1828
rect 0 1484 68 1552
rect 0 932 68 1000
rect 0 472 68 540
<< obsm3 >>
rect 0 3024 8038 3208
rect 68 2956 8038 3024
rect 0 2656 8038 2956
rect 68 2588 8038 2656
rect 0 2380 8038 2588
rect 68 2312 8038 2380
rect 0 1828 8038 2312
rect 68 1760 8038 1828
rect 0 1552 8038 1760
rect 68 1484 8038 1552
rect 0 1000 8038 1484
rect 68 932 8038 1000
rect 0 540 8038 932
rect 68 472 8038 540
rect 0 104 8038 472
<< labels >>
rlabel metal3 s 0 472 68 540 6 A0
port 1 nsew signal input
rlabel metal1 s 0 663 54 717 6 B0
port 2 nsew signal input
rlabel metal1 s 0 571 54 625 6 S0
port 3 nsew signal output
rlabel metal3 s 0 932 68 1000 6 A1
port 4 nsew signal input
rlabel metal3 s 0 1484 68 1552 6 B1
port 5 nsew signal input
rlabel metal1 s 0 1031 54 1085 6 S1
port 6 nsew signal output
rlabel metal3 s 0 2312 68 2380 6 A2
port 7 nsew signal input
rlabel metal3 s 0 1760 68 1828 6 B2
port 8 nsew signal input
rlabel metal1 s 0 1767 54 1821 6 S2
port 9 nsew signal output
rlabel metal3 s 0 2588 68 2656 6 A3
port 10 nsew signal input
rlabel metal3 s 0 2956 68 3024 6 B3
port 11 nsew signal input
rlabel metal1 s 0 3147 54 3201 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 98 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3122 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 8681 1629 8799 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 9016 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
