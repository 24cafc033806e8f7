magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 2944 828
<< pwell >>
rect 0 0 2944 359
<< locali >>
rect 75 121 109 707
rect 719 57 753 707
rect 2835 121 2869 707
<< obsli1 >>
rect 0 811 2944 845
rect 259 463 293 811
rect 351 371 385 707
rect 443 463 477 665
rect 627 463 661 811
rect 535 371 569 431
rect 151 337 217 371
rect 335 337 401 371
rect 519 337 585 371
rect 703 337 719 371
rect 167 305 201 337
rect 259 17 293 275
rect 443 141 477 275
rect 627 17 661 275
rect 903 371 937 431
rect 1087 371 1121 707
rect 753 337 769 371
rect 887 337 953 371
rect 1071 337 1137 371
rect 1179 141 1213 665
rect 1271 371 1305 615
rect 1363 463 1397 665
rect 1547 463 1581 811
rect 1731 463 1765 665
rect 1915 463 1949 811
rect 2099 463 2133 665
rect 1823 371 1857 431
rect 2191 371 2225 707
rect 1255 337 1321 371
rect 1439 337 1505 371
rect 1807 337 1873 371
rect 1991 337 2057 371
rect 2175 337 2241 371
rect 1363 141 1397 275
rect 1455 91 1489 337
rect 753 57 1489 91
rect 1547 17 1581 275
rect 1731 141 1765 275
rect 1915 17 1949 275
rect 2007 91 2041 337
rect 2099 141 2133 275
rect 2283 141 2317 665
rect 2651 463 2685 811
rect 2375 371 2409 431
rect 2743 371 2777 615
rect 2359 337 2425 371
rect 2543 337 2609 371
rect 2727 337 2793 371
rect 2559 91 2593 337
rect 2007 57 2593 91
rect 2651 17 2685 275
rect 0 -17 2944 17
<< metal1 >>
rect 0 780 2944 876
rect 335 663 2241 717
rect 519 387 2425 441
rect 0 -48 2944 48
<< obsm1 >>
rect 1255 571 2793 625
rect 427 479 1413 533
rect 1715 479 2149 533
rect 151 295 1229 349
rect 1439 295 2057 349
rect 427 203 1413 257
rect 1715 203 2149 257
<< labels >>
rlabel locali s 719 57 753 707 6 A
port 1 nsew signal input
rlabel metal1 s 519 387 2425 441 6 B
port 2 nsew signal input
rlabel metal1 s 335 663 2241 717 6 CI
port 3 nsew signal input
rlabel locali s 75 121 109 707 6 S
port 4 nsew signal output
rlabel locali s 2835 121 2869 707 6 CO
port 5 nsew signal output
rlabel metal1 s 0 -48 2944 48 8 VGND
port 6 nsew ground bidirectional abutment
rlabel pwell s 0 0 2944 359 6 VNB
port 7 nsew ground bidirectional
rlabel nwell s 0 359 2944 828 6 VPB
port 8 nsew power bidirectional
rlabel metal1 s 0 780 2944 876 6 VPWR
port 9 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2944 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
