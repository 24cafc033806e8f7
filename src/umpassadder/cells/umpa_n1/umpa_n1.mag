magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2272 2320
<< nwell >>
rect 0 477 1012 1012
<< pwell >>
rect 0 0 1012 477
<< mvnmos >>
rect 180 131 280 271
rect 548 131 648 351
rect 732 131 832 351
<< mvpmos >>
rect 180 681 280 881
<< mvndiff >>
rect 473 326 548 351
rect 105 252 180 271
rect 105 150 121 252
rect 155 150 180 252
rect 105 131 180 150
rect 280 252 355 271
rect 280 150 305 252
rect 339 150 355 252
rect 280 131 355 150
rect 473 156 489 326
rect 523 156 548 326
rect 473 131 548 156
rect 648 326 732 351
rect 648 156 673 326
rect 707 156 732 326
rect 648 131 732 156
rect 832 326 907 351
rect 832 156 857 326
rect 891 156 907 326
rect 832 131 907 156
<< mvpdiff >>
rect 105 832 180 881
rect 105 730 121 832
rect 155 730 180 832
rect 105 681 180 730
rect 280 832 355 881
rect 280 730 305 832
rect 339 730 355 832
rect 280 681 355 730
<< mvndiffc >>
rect 121 150 155 252
rect 305 150 339 252
rect 489 156 523 326
rect 673 156 707 326
rect 857 156 891 326
<< mvpdiffc >>
rect 121 730 155 832
rect 305 730 339 832
<< poly >>
rect 180 881 280 917
rect 180 488 280 681
rect 180 454 213 488
rect 247 454 280 488
rect 180 271 280 454
rect 548 488 648 508
rect 548 454 581 488
rect 615 454 648 488
rect 548 351 648 454
rect 732 488 832 508
rect 732 454 765 488
rect 799 454 832 488
rect 732 351 832 454
rect 180 95 280 131
rect 548 95 648 131
rect 732 95 832 131
<< polycont >>
rect 213 454 247 488
rect 581 454 615 488
rect 765 454 799 488
<< locali >>
rect 0 995 29 1029
rect 63 995 121 1029
rect 155 995 213 1029
rect 247 995 305 1029
rect 339 995 397 1029
rect 431 995 489 1029
rect 523 995 581 1029
rect 615 995 673 1029
rect 707 995 765 1029
rect 799 995 857 1029
rect 891 995 949 1029
rect 983 995 1012 1029
rect 121 832 155 995
rect 305 921 615 955
rect 121 714 155 730
rect 213 488 247 891
rect 121 252 155 268
rect 121 17 155 150
rect 213 91 247 454
rect 305 832 339 921
rect 305 252 339 730
rect 305 134 339 150
rect 489 326 523 881
rect 581 488 615 921
rect 581 438 615 454
rect 489 140 523 156
rect 673 326 707 891
rect 673 140 707 156
rect 765 488 799 504
rect 765 91 799 454
rect 857 326 891 891
rect 857 121 891 156
rect 213 57 799 91
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
<< viali >>
rect 29 995 63 1029
rect 121 995 155 1029
rect 213 995 247 1029
rect 305 995 339 1029
rect 397 995 431 1029
rect 489 995 523 1029
rect 581 995 615 1029
rect 673 995 707 1029
rect 765 995 799 1029
rect 857 995 891 1029
rect 949 995 983 1029
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
<< metal1 >>
rect 0 1029 1012 1060
rect 0 995 29 1029
rect 63 995 121 1029
rect 155 995 213 1029
rect 247 995 305 1029
rect 339 995 397 1029
rect 431 995 489 1029
rect 523 995 581 1029
rect 615 995 673 1029
rect 707 995 765 1029
rect 799 995 857 1029
rect 891 995 949 1029
rect 983 995 1012 1029
rect 0 964 1012 995
rect 0 17 1012 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel metal1 0 -48 1012 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 964 1012 1060 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 477 1012 1012 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1012 477 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 213 57 247 891 0 FreeSans 160 0 0 0 S
port 5 nsew signal input
flabel locali 489 140 523 881 0 FreeSans 160 0 0 0 D0
port 6 nsew signal input
flabel locali 673 140 707 891 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel locali 857 121 891 891 0 FreeSans 160 0 0 0 D1
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1012 1012
<< end >>
