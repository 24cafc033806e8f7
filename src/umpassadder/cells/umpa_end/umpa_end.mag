magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1352 2320
<< nwell >>
rect 0 477 92 1012
<< pwell >>
rect 0 0 92 477
<< locali >>
rect 0 995 29 1029
rect 63 995 92 1029
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 995 63 1029
rect 29 -17 63 17
<< metal1 >>
rect 0 1029 92 1060
rect 0 995 29 1029
rect 63 995 92 1029
rect 0 964 92 995
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
flabel metal1 0 -48 92 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 964 92 1060 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 477 92 1012 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 92 477 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 1012
<< end >>
