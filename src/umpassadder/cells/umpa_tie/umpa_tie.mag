magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1904 2228
<< nwell >>
rect 0 431 644 920
<< pwell >>
rect 0 0 644 431
<< mvnmos >>
rect 180 131 280 271
<< mvpmos >>
rect 364 589 464 789
<< mvndiff >>
rect 105 252 180 271
rect 105 150 121 252
rect 155 150 180 252
rect 105 131 180 150
rect 280 252 355 271
rect 280 150 305 252
rect 339 150 355 252
rect 280 131 355 150
<< mvpdiff >>
rect 289 740 364 789
rect 289 638 305 740
rect 339 638 364 740
rect 289 589 364 638
rect 464 740 539 789
rect 464 638 489 740
rect 523 638 539 740
rect 464 589 539 638
<< mvndiffc >>
rect 121 150 155 252
rect 305 150 339 252
<< mvpdiffc >>
rect 305 638 339 740
rect 489 638 523 740
<< poly >>
rect 364 789 464 825
rect 180 442 280 462
rect 180 408 213 442
rect 247 408 280 442
rect 180 271 280 408
rect 364 442 464 589
rect 364 408 397 442
rect 431 408 464 442
rect 364 388 464 408
rect 180 95 280 131
<< polycont >>
rect 213 408 247 442
rect 397 408 431 442
<< locali >>
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 213 937
rect 247 903 305 937
rect 339 903 397 937
rect 431 903 489 937
rect 523 903 581 937
rect 615 903 644 937
rect 305 740 339 756
rect 213 442 247 458
rect 305 442 339 638
rect 489 740 523 903
rect 489 622 523 638
rect 247 408 339 442
rect 213 392 247 408
rect 305 392 339 408
rect 397 442 431 458
rect 121 252 155 268
rect 121 17 155 150
rect 305 252 339 268
rect 305 91 339 150
rect 397 91 431 408
rect 305 57 431 91
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 903 63 937
rect 121 903 155 937
rect 213 903 247 937
rect 305 903 339 937
rect 397 903 431 937
rect 489 903 523 937
rect 581 903 615 937
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 937 644 968
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 213 937
rect 247 903 305 937
rect 339 903 397 937
rect 431 903 489 937
rect 523 903 581 937
rect 615 903 644 937
rect 0 872 644 903
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
flabel metal1 0 -48 644 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 872 644 968 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 431 644 920 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 644 431 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 305 622 339 756 0 FreeSans 160 0 0 0 HI
port 5 nsew signal output
flabel locali 397 131 431 351 0 FreeSans 160 0 0 0 LO
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 920
<< end >>
