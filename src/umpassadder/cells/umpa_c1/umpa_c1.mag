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
rect 180 131 280 351
rect 364 131 464 351
rect 732 131 832 271
<< mvpmos >>
rect 180 681 280 881
rect 364 681 464 881
rect 732 681 832 881
<< mvndiff >>
rect 105 326 180 351
rect 105 156 121 326
rect 155 156 180 326
rect 105 131 180 156
rect 280 326 364 351
rect 280 156 305 326
rect 339 156 364 326
rect 280 131 364 156
rect 464 326 539 351
rect 464 156 489 326
rect 523 156 539 326
rect 464 131 539 156
rect 657 252 732 271
rect 657 150 673 252
rect 707 150 732 252
rect 657 131 732 150
rect 832 252 907 271
rect 832 150 857 252
rect 891 150 907 252
rect 832 131 907 150
<< mvpdiff >>
rect 105 832 180 881
rect 105 730 121 832
rect 155 730 180 832
rect 105 681 180 730
rect 280 832 364 881
rect 280 730 305 832
rect 339 730 364 832
rect 280 681 364 730
rect 464 832 539 881
rect 464 730 489 832
rect 523 730 539 832
rect 464 681 539 730
rect 657 832 732 881
rect 657 730 673 832
rect 707 730 732 832
rect 657 681 732 730
rect 832 832 907 881
rect 832 730 857 832
rect 891 730 907 832
rect 832 681 907 730
<< mvndiffc >>
rect 121 156 155 326
rect 305 156 339 326
rect 489 156 523 326
rect 673 150 707 252
rect 857 150 891 252
<< mvpdiffc >>
rect 121 730 155 832
rect 305 730 339 832
rect 489 730 523 832
rect 673 730 707 832
rect 857 730 891 832
<< poly >>
rect 180 881 280 917
rect 364 881 464 917
rect 732 881 832 917
rect 180 488 280 681
rect 180 454 213 488
rect 247 454 280 488
rect 180 351 280 454
rect 364 508 464 681
rect 732 508 832 681
rect 364 488 832 508
rect 364 454 765 488
rect 799 454 832 488
rect 364 434 832 454
rect 364 351 464 434
rect 732 271 832 434
rect 180 95 280 131
rect 364 95 464 131
rect 732 95 832 131
<< polycont >>
rect 213 454 247 488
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
rect 213 921 707 955
rect 121 832 155 848
rect 29 799 63 815
rect 29 765 121 799
rect 29 91 63 765
rect 121 714 155 730
rect 121 523 155 539
rect 121 326 155 489
rect 213 488 247 921
rect 213 438 247 454
rect 305 832 339 848
rect 121 140 155 156
rect 305 326 339 730
rect 489 832 523 848
rect 489 523 523 730
rect 489 473 523 489
rect 673 832 707 921
rect 305 140 339 156
rect 489 326 523 342
rect 489 91 523 156
rect 673 252 707 730
rect 673 134 707 150
rect 765 488 799 891
rect 857 832 891 995
rect 857 714 891 730
rect 765 121 799 454
rect 857 252 891 268
rect 29 57 523 91
rect 857 17 891 150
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
rect 121 489 155 523
rect 489 489 523 523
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
rect 105 523 539 533
rect 105 489 121 523
rect 155 489 489 523
rect 523 489 539 523
rect 105 479 539 489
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
flabel locali 765 121 799 891 0 FreeSans 160 0 0 0 S
port 5 nsew signal input
flabel locali 305 140 339 848 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel locali 121 140 155 431 0 FreeSans 160 0 0 0 D0
port 7 nsew signal input
flabel locali 29 57 63 707 0 FreeSans 160 0 0 0 D1
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1012 1012
<< end >>
