magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1720 2320
<< nwell >>
rect 0 477 460 1012
<< pwell >>
rect 0 0 460 477
<< mvnmos >>
rect 180 131 280 351
<< mvpmos >>
rect 180 601 280 881
<< mvndiff >>
rect 105 326 180 351
rect 105 156 121 326
rect 155 156 180 326
rect 105 131 180 156
rect 280 326 355 351
rect 280 156 305 326
rect 339 156 355 326
rect 280 131 355 156
<< mvpdiff >>
rect 105 860 180 881
rect 105 622 121 860
rect 155 622 180 860
rect 105 601 180 622
rect 280 860 355 881
rect 280 622 305 860
rect 339 622 355 860
rect 280 601 355 622
<< mvndiffc >>
rect 121 156 155 326
rect 305 156 339 326
<< mvpdiffc >>
rect 121 622 155 860
rect 305 622 339 860
<< poly >>
rect 180 881 280 917
rect 180 488 280 601
rect 180 454 213 488
rect 247 454 280 488
rect 180 351 280 454
rect 180 95 280 131
<< polycont >>
rect 213 454 247 488
<< locali >>
rect 0 995 29 1029
rect 63 995 121 1029
rect 155 995 213 1029
rect 247 995 305 1029
rect 339 995 397 1029
rect 431 995 460 1029
rect 121 860 155 995
rect 121 606 155 622
rect 213 488 247 891
rect 121 326 155 342
rect 121 17 155 156
rect 213 121 247 454
rect 305 860 339 891
rect 305 326 339 622
rect 305 121 339 156
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 995 63 1029
rect 121 995 155 1029
rect 213 995 247 1029
rect 305 995 339 1029
rect 397 995 431 1029
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 1029 460 1060
rect 0 995 29 1029
rect 63 995 121 1029
rect 155 995 213 1029
rect 247 995 305 1029
rect 339 995 397 1029
rect 431 995 460 1029
rect 0 964 460 995
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel metal1 0 -48 460 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 964 460 1060 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 477 460 1012 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 460 477 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 305 121 339 891 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel locali 213 121 247 891 0 FreeSans 160 0 0 0 A
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 460 1012
<< end >>
