magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1904 2320
<< nwell >>
rect 0 477 644 1012
<< pwell >>
rect 0 0 644 477
<< mvnmos >>
rect 180 131 280 271
<< mvpmos >>
rect 364 681 464 881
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
rect 289 832 364 881
rect 289 730 305 832
rect 339 730 364 832
rect 289 681 364 730
rect 464 832 539 881
rect 464 730 489 832
rect 523 730 539 832
rect 464 681 539 730
<< mvndiffc >>
rect 121 150 155 252
rect 305 150 339 252
<< mvpdiffc >>
rect 305 730 339 832
rect 489 730 523 832
<< poly >>
rect 364 881 464 917
rect 180 488 280 508
rect 180 454 213 488
rect 247 454 280 488
rect 180 271 280 454
rect 364 488 464 681
rect 364 454 397 488
rect 431 454 464 488
rect 364 434 464 454
rect 180 95 280 131
<< polycont >>
rect 213 454 247 488
rect 397 454 431 488
<< locali >>
rect 0 995 29 1029
rect 63 995 121 1029
rect 155 995 213 1029
rect 247 995 305 1029
rect 339 995 397 1029
rect 431 995 489 1029
rect 523 995 581 1029
rect 615 995 644 1029
rect 305 832 339 891
rect 213 488 247 504
rect 305 488 339 730
rect 247 454 339 488
rect 213 438 247 454
rect 305 438 339 454
rect 397 488 431 891
rect 489 832 523 995
rect 489 714 523 730
rect 121 252 155 268
rect 121 17 155 150
rect 305 252 339 268
rect 305 91 339 150
rect 397 91 431 454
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
rect 29 995 63 1029
rect 121 995 155 1029
rect 213 995 247 1029
rect 305 995 339 1029
rect 397 995 431 1029
rect 489 995 523 1029
rect 581 995 615 1029
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 1029 644 1060
rect 0 995 29 1029
rect 63 995 121 1029
rect 155 995 213 1029
rect 247 995 305 1029
rect 339 995 397 1029
rect 431 995 489 1029
rect 523 995 581 1029
rect 615 995 644 1029
rect 0 964 644 995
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
flabel metal1 0 964 644 1060 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 477 644 1012 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 644 477 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 305 454 339 891 0 FreeSans 160 0 0 0 HI
port 5 nsew signal output
flabel locali 397 57 431 891 0 FreeSans 160 0 0 0 LO
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 1012
<< end >>
