magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1536 2228
<< nwell >>
rect 0 431 276 920
<< pwell >>
rect 0 0 276 431
<< mvpsubdiff >>
rect 71 94 205 122
rect 71 60 87 94
rect 189 60 205 94
rect 71 32 205 60
<< mvnsubdiff >>
rect 71 816 205 844
rect 71 782 87 816
rect 189 782 205 816
rect 71 754 205 782
<< mvpsubdiffcont >>
rect 87 60 189 94
<< mvnsubdiffcont >>
rect 87 782 189 816
<< locali >>
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 213 937
rect 247 903 276 937
rect 87 816 189 903
rect 87 766 189 782
rect 87 94 189 110
rect 87 17 189 60
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 903 63 937
rect 121 903 155 937
rect 213 903 247 937
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 937 276 968
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 213 937
rect 247 903 276 937
rect 0 872 276 903
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 872 276 968 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 920
<< end >>
