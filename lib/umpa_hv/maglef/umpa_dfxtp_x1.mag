magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 359 2576 828
<< pwell >>
rect 0 0 2576 359
<< locali >>
rect 75 121 109 707
rect 1915 57 1949 707
rect 2191 121 2225 707
<< obsli1 >>
rect 0 811 2576 845
rect 259 463 293 811
rect 443 737 661 771
rect 351 371 385 431
rect 151 337 217 371
rect 335 337 401 371
rect 167 305 201 337
rect 259 17 293 275
rect 443 141 477 737
rect 535 371 569 523
rect 627 463 661 737
rect 719 371 753 615
rect 519 337 585 371
rect 627 141 661 339
rect 703 337 769 371
rect 811 305 845 665
rect 903 371 937 523
rect 887 337 953 371
rect 811 91 845 265
rect 995 91 1029 665
rect 1179 463 1213 811
rect 1363 737 1581 771
rect 1271 371 1305 431
rect 1071 337 1137 371
rect 1255 337 1321 371
rect 1087 305 1121 337
rect 811 57 1029 91
rect 1179 17 1213 275
rect 1363 141 1397 737
rect 1455 371 1489 615
rect 1547 463 1581 737
rect 1639 371 1673 523
rect 1439 337 1505 371
rect 1547 141 1581 339
rect 1623 337 1689 371
rect 1731 305 1765 665
rect 1823 371 1857 615
rect 1807 337 1873 371
rect 1731 91 1765 265
rect 1731 57 1915 91
rect 2099 141 2133 665
rect 2175 337 2191 371
rect 2283 463 2317 811
rect 2375 371 2409 523
rect 2225 337 2241 371
rect 2359 337 2425 371
rect 2283 17 2317 275
rect 2467 141 2501 665
rect 0 -17 2576 17
<< metal1 >>
rect 0 780 2576 876
rect 0 -48 2576 48
<< obsm1 >>
rect 703 571 2517 625
rect 519 479 2425 533
rect 59 387 401 441
rect 979 387 1321 441
rect 151 295 861 349
rect 1071 295 1781 349
<< labels >>
rlabel locali s 1915 57 1949 707 6 D
port 1 nsew signal input
rlabel locali s 2191 121 2225 707 6 CLK
port 2 nsew signal input
rlabel locali s 75 121 109 707 6 Q
port 3 nsew signal output
rlabel metal1 s 0 -48 2576 48 8 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell s 0 0 2576 359 6 VNB
port 5 nsew ground bidirectional
rlabel nwell s 0 359 2576 828 6 VPB
port 6 nsew power bidirectional
rlabel metal1 s 0 780 2576 876 6 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2576 828
string LEFclass CORE
string LEFsite umpa_hv_site
string LEFsymmetry X Y
<< end >>
