magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1720 2228
<< nwell >>
rect 0 431 460 920
<< pwell >>
rect 0 0 460 431
<< mvnmos >>
rect 180 131 280 351
<< mvpmos >>
rect 180 509 280 789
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
rect 105 768 180 789
rect 105 530 121 768
rect 155 530 180 768
rect 105 509 180 530
rect 280 768 355 789
rect 280 530 305 768
rect 339 530 355 768
rect 280 509 355 530
<< mvndiffc >>
rect 121 156 155 326
rect 305 156 339 326
<< mvpdiffc >>
rect 121 530 155 768
rect 305 530 339 768
<< poly >>
rect 180 789 280 825
rect 180 442 280 509
rect 180 408 213 442
rect 247 408 280 442
rect 180 351 280 408
rect 180 95 280 131
<< polycont >>
rect 213 408 247 442
<< locali >>
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 213 937
rect 247 903 305 937
rect 339 903 397 937
rect 431 903 460 937
rect 121 768 155 903
rect 121 514 155 530
rect 213 442 247 789
rect 121 326 155 342
rect 121 17 155 156
rect 213 131 247 408
rect 305 768 339 784
rect 305 326 339 530
rect 305 140 339 156
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 903 63 937
rect 121 903 155 937
rect 213 903 247 937
rect 305 903 339 937
rect 397 903 431 937
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 937 460 968
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 213 937
rect 247 903 305 937
rect 339 903 397 937
rect 431 903 460 937
rect 0 872 460 903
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
flabel metal1 0 872 460 968 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 431 460 920 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 460 431 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 305 140 339 784 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel locali 213 131 247 789 0 FreeSans 160 0 0 0 A
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 460 920
<< end >>
