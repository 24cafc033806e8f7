magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1536 2320
<< nwell >>
rect 0 477 276 1012
<< pwell >>
rect 0 0 276 477
<< mvpsubdiff >>
rect 71 102 205 130
rect 71 68 87 102
rect 189 68 205 102
rect 71 40 205 68
<< mvnsubdiff >>
rect 71 908 205 936
rect 71 874 87 908
rect 189 874 205 908
rect 71 846 205 874
<< mvpsubdiffcont >>
rect 87 68 189 102
<< mvnsubdiffcont >>
rect 87 874 189 908
<< locali >>
rect 0 995 29 1029
rect 63 995 121 1029
rect 155 995 213 1029
rect 247 995 276 1029
rect 87 908 189 995
rect 87 858 189 874
rect 87 102 189 118
rect 87 17 189 68
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 995 63 1029
rect 121 995 155 1029
rect 213 995 247 1029
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 1029 276 1060
rect 0 995 29 1029
rect 63 995 121 1029
rect 155 995 213 1029
rect 247 995 276 1029
rect 0 964 276 995
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 964 276 1060 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 1012
<< end >>
