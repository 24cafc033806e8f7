magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1444 2301
<< nwell >>
rect 0 431 184 1041
<< pwell >>
rect 0 0 184 431
<< mvpsubdiff >>
rect 25 17 159 45
rect 25 -17 41 17
rect 143 -17 159 17
rect 25 -45 159 -17
<< mvnsubdiff >>
rect 25 937 159 965
rect 25 903 41 937
rect 143 903 159 937
rect 25 875 159 903
<< mvpsubdiffcont >>
rect 41 -17 143 17
<< mvnsubdiffcont >>
rect 41 903 143 937
<< locali >>
rect 0 903 29 937
rect 155 903 184 937
rect 0 -17 29 17
rect 155 -17 184 17
<< viali >>
rect 29 903 41 937
rect 41 903 63 937
rect 121 903 143 937
rect 143 903 155 937
rect 29 -17 41 17
rect 41 -17 63 17
rect 121 -17 143 17
rect 143 -17 155 17
<< metal1 >>
rect 0 937 184 968
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 184 937
rect 0 872 184 903
rect 0 17 184 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 -48 184 -17
<< labels >>
flabel metal1 0 -48 184 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 872 184 968 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 431 184 1041 0 FreeSans 160 0 0 0 VPB
port 3 nsew
flabel pwell 0 0 184 431 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 920
<< end >>
