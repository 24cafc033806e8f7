magic
tech sky130A
magscale 1 2
timestamp 0
<< obsli1 >>
rect 0 -17 9752 3329
<< metal1 >>
rect 0 3147 54 3201
rect 0 2595 54 2649
rect 0 2319 54 2373
rect 0 1859 54 1913
rect 0 1767 54 1821
rect 0 939 54 993
rect 0 663 54 717
rect 0 571 54 625
<< obsm1 >>
rect 0 3201 9752 3360
rect 54 3147 9752 3201
rect 0 2649 9752 3147
rect 54 2595 9752 2649
rect 0 2373 9752 2595
rect 54 2319 9752 2373
rect 0 1913 9752 2319
rect 54 1859 9752 1913
rect 0 1821 9752 1859
rect 54 1767 9752 1821
rect 0 993 9752 1767
rect 54 939 9752 993
rect 0 717 9752 939
rect 54 663 9752 717
rect 0 625 9752 663
rect 54 571 9752 625
rect 0 -48 9752 571
<< metal2 >>
rect 47 3030 137 3312
rect 217 1629 335 1683
rect 9417 1629 9535 1683
rect 47 0 137 374
<< obsm2 >>
rect 137 3030 9535 3312
rect 47 1683 9535 3030
rect 47 1629 217 1683
rect 335 1629 9417 1683
rect 47 374 9535 1629
rect 137 0 9535 374
<< metal3 >>
rect 0 3140 68 3208
rect 0 1484 68 1552
rect 0 1116 68 1184
rect 0 472 68 540
<< obsm3 >>
rect 68 3140 8130 3208
rect 0 1552 8130 3140
rect 68 1484 8130 1552
rect 0 1184 8130 1484
rect 68 1116 8130 1184
rect 0 540 8130 1116
rect 68 472 8130 540
<< labels >>
rlabel metal3 s 0 472 68 540 6 A0
port 1 nsew signal input
rlabel metal1 s 0 663 54 717 6 B0
port 2 nsew signal input
rlabel metal1 s 0 571 54 625 6 S0
port 3 nsew signal output
rlabel metal3 s 0 1116 68 1184 6 A1
port 4 nsew signal input
rlabel metal1 s 0 939 54 993 6 B1
port 5 nsew signal input
rlabel metal3 s 0 1484 68 1552 6 S1
port 6 nsew signal output
rlabel metal1 s 0 1859 54 1913 6 A2
port 7 nsew signal input
rlabel metal1 s 0 1767 54 1821 6 B2
port 8 nsew signal input
rlabel metal1 s 0 2319 54 2373 6 S2
port 9 nsew signal output
rlabel metal3 s 0 3140 68 3208 6 A3
port 10 nsew signal input
rlabel metal1 s 0 3147 54 3201 6 B3
port 11 nsew signal input
rlabel metal1 s 0 2595 54 2649 6 S3
port 12 nsew signal output
rlabel metal2 s 47 0 137 374 6 C0
port 13 nsew signal input
rlabel metal2 s 47 3030 137 3312 6 C4
port 14 nsew signal output
rlabel metal2 s 9417 1629 9535 1683 6 VGND
port 15 nsew ground bidirectional
rlabel metal2 s 217 1629 335 1683 6 VPWR
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 9752 3312
string LEFclass BLOCK
string LEFsymmetry X
<< end >>
