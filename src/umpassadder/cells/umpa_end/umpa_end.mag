magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1352 2136
<< nwell >>
rect 0 359 92 828
<< pwell >>
rect 0 0 92 359
<< locali >>
rect 0 811 29 845
rect 63 811 92 845
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 811 63 845
rect 29 -17 63 17
<< metal1 >>
rect 0 845 92 876
rect 0 811 29 845
rect 63 811 92 845
rect 0 780 92 811
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
flabel metal1 0 -48 92 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 780 92 876 0 FreeSans 160 0 0 0 VPWR
port 4 nsew power bidirectional
flabel nwell 0 359 92 828 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 92 359 0 FreeSans 160 0 0 0 VNB
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 828
<< end >>
