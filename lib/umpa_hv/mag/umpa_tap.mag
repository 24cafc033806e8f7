magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1536 2136
<< nwell >>
rect 0 359 276 828
<< pwell >>
rect 0 0 276 359
<< mvpsubdiff >>
rect 59 261 217 273
rect 59 227 87 261
rect 189 227 217 261
rect 59 215 217 227
<< mvnsubdiff >>
rect 71 724 205 752
rect 71 622 87 724
rect 189 622 205 724
rect 71 594 205 622
<< mvpsubdiffcont >>
rect 87 227 189 261
<< mvnsubdiffcont >>
rect 87 622 189 724
<< locali >>
rect 0 811 29 845
rect 63 811 121 845
rect 155 811 213 845
rect 247 811 276 845
rect 87 724 189 811
rect 87 606 189 622
rect 87 261 189 277
rect 87 17 189 227
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 811 63 845
rect 121 811 155 845
rect 213 811 247 845
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 845 276 876
rect 0 811 29 845
rect 63 811 121 845
rect 155 811 213 845
rect 247 811 276 845
rect 0 780 276 811
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 780 276 876 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 828
<< end >>
