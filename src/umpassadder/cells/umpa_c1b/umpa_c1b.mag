magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2640 2320
<< nwell >>
rect 0 477 1380 1012
<< pwell >>
rect 0 0 1380 477
<< mvnmos >>
rect 180 131 280 351
rect 364 131 464 351
rect 732 131 832 271
rect 1100 131 1200 351
<< mvpmos >>
rect 180 681 280 881
rect 364 681 464 881
rect 732 681 832 881
rect 1100 601 1200 881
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
rect 1025 326 1100 351
rect 464 131 539 156
rect 657 252 732 271
rect 657 150 673 252
rect 707 150 732 252
rect 657 131 732 150
rect 832 252 907 271
rect 832 150 857 252
rect 891 150 907 252
rect 832 131 907 150
rect 1025 156 1041 326
rect 1075 156 1100 326
rect 1025 131 1100 156
rect 1200 326 1275 351
rect 1200 156 1225 326
rect 1259 156 1275 326
rect 1200 131 1275 156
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
rect 1025 860 1100 881
rect 1025 622 1041 860
rect 1075 622 1100 860
rect 1025 601 1100 622
rect 1200 860 1275 881
rect 1200 622 1225 860
rect 1259 622 1275 860
rect 1200 601 1275 622
<< mvndiffc >>
rect 121 156 155 326
rect 305 156 339 326
rect 489 156 523 326
rect 673 150 707 252
rect 857 150 891 252
rect 1041 156 1075 326
rect 1225 156 1259 326
<< mvpdiffc >>
rect 121 730 155 832
rect 305 730 339 832
rect 489 730 523 832
rect 673 730 707 832
rect 857 730 891 832
rect 1041 622 1075 860
rect 1225 622 1259 860
<< poly >>
rect 180 881 280 917
rect 364 881 464 917
rect 732 881 832 917
rect 1100 881 1200 917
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
rect 1100 488 1200 601
rect 1100 454 1133 488
rect 1167 454 1200 488
rect 1100 351 1200 454
rect 180 95 280 131
rect 364 95 464 131
rect 732 95 832 131
rect 1100 95 1200 131
<< polycont >>
rect 213 454 247 488
rect 765 454 799 488
rect 1133 454 1167 488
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
rect 983 995 1041 1029
rect 1075 995 1133 1029
rect 1167 995 1225 1029
rect 1259 995 1317 1029
rect 1351 995 1380 1029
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
rect 305 431 339 730
rect 489 832 523 848
rect 489 523 523 730
rect 489 473 523 489
rect 673 832 707 921
rect 305 326 339 397
rect 305 140 339 156
rect 489 326 523 342
rect 489 91 523 156
rect 673 252 707 730
rect 673 134 707 150
rect 765 488 799 891
rect 857 832 891 995
rect 857 714 891 730
rect 1041 860 1075 995
rect 1041 606 1075 622
rect 1225 860 1259 891
rect 765 121 799 454
rect 1133 488 1167 504
rect 1133 431 1167 454
rect 1133 381 1167 397
rect 1041 326 1075 342
rect 857 252 891 268
rect 29 57 523 91
rect 857 17 891 150
rect 1041 17 1075 156
rect 1225 326 1259 622
rect 1225 121 1259 156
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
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
rect 1041 995 1075 1029
rect 1133 995 1167 1029
rect 1225 995 1259 1029
rect 1317 995 1351 1029
rect 121 489 155 523
rect 489 489 523 523
rect 305 397 339 431
rect 1133 397 1167 431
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
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
<< metal1 >>
rect 0 1029 1380 1060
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
rect 983 995 1041 1029
rect 1075 995 1133 1029
rect 1167 995 1225 1029
rect 1259 995 1317 1029
rect 1351 995 1380 1029
rect 0 964 1380 995
rect 105 523 539 533
rect 105 489 121 523
rect 155 489 489 523
rect 523 489 539 523
rect 105 479 539 489
rect 289 431 1183 441
rect 289 397 305 431
rect 339 397 1133 431
rect 1167 397 1183 431
rect 289 387 1183 397
rect 0 17 1380 48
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 -48 1380 -17
<< labels >>
flabel metal1 0 -48 1380 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 964 1380 1060 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 477 1380 1012 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1380 477 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 765 121 799 891 0 FreeSans 160 0 0 0 S
port 5 nsew signal input
flabel locali 1225 121 1259 891 0 FreeSans 160 0 0 0 YB
port 6 nsew signal output
flabel locali 121 140 155 431 0 FreeSans 160 0 0 0 D0
port 7 nsew signal input
flabel locali 29 57 63 707 0 FreeSans 160 0 0 0 D1
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1380 1012
<< end >>
