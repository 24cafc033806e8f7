magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 1748 828
<< pwell >>
rect 0 0 1748 359
<< locali >>
rect 167 57 201 707
rect 443 141 477 697
rect 811 121 845 707
rect 1455 121 1489 665
<< obsli1 >>
rect 0 811 1748 845
rect 75 434 109 811
rect 259 737 569 771
rect 151 337 167 371
rect 75 17 109 275
rect 201 337 217 371
rect 259 141 293 737
rect 535 371 569 737
rect 519 337 585 371
rect 627 141 661 697
rect 703 337 769 371
rect 719 91 753 337
rect 995 444 1029 811
rect 1271 737 1581 771
rect 1271 444 1305 737
rect 1117 337 1455 371
rect 1547 371 1581 737
rect 1639 463 1673 811
rect 1531 337 1597 371
rect 1547 131 1581 337
rect 201 57 753 91
rect 1639 17 1673 275
rect 0 -17 1748 17
<< metal1 >>
rect 0 780 1748 876
rect 0 -48 1748 48
<< obsm1 >>
rect 611 571 1321 625
<< labels >>
rlabel locali s 167 57 201 707 6 S
port 1 nsew signal input
rlabel locali s 443 141 477 697 6 D0
port 2 nsew signal input
rlabel locali s 811 121 845 707 6 D1
port 3 nsew signal input
rlabel locali s 1455 121 1489 665 6 YB
port 4 nsew signal output
rlabel metal1 s 0 -48 1748 48 8 VGND
port 5 nsew ground bidirectional abutment
rlabel pwell s 0 0 1748 359 6 VNB
port 6 nsew ground bidirectional
rlabel nwell s 0 359 1748 828 6 VPB
port 7 nsew power bidirectional
rlabel metal1 s 0 780 1748 876 6 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1748 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
