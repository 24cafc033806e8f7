magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2456 2228
<< nwell >>
rect 0 431 1196 920
<< pwell >>
rect 0 0 1196 431
<< mvnmos >>
rect 180 131 280 351
rect 364 131 464 351
<< mvpmos >>
rect 180 509 280 789
rect 364 509 464 789
rect 774 705 974 789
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
<< mvpdiff >>
rect 105 768 180 789
rect 105 530 121 768
rect 155 530 180 768
rect 105 509 180 530
rect 280 768 364 789
rect 280 530 305 768
rect 339 530 364 768
rect 280 509 364 530
rect 464 768 539 789
rect 464 530 489 768
rect 523 530 539 768
rect 657 764 774 789
rect 657 730 673 764
rect 707 730 774 764
rect 657 705 774 730
rect 974 764 1091 789
rect 974 730 1041 764
rect 1075 730 1091 764
rect 974 705 1091 730
rect 464 509 539 530
<< mvndiffc >>
rect 121 156 155 326
rect 305 156 339 326
rect 489 156 523 326
<< mvpdiffc >>
rect 121 530 155 768
rect 305 530 339 768
rect 489 530 523 768
rect 673 730 707 764
rect 1041 730 1075 764
<< poly >>
rect 180 789 280 825
rect 364 789 464 825
rect 774 789 974 825
rect 180 462 280 509
rect 364 462 464 509
rect 180 442 464 462
rect 180 408 213 442
rect 247 408 464 442
rect 180 388 464 408
rect 774 442 974 705
rect 774 408 857 442
rect 891 408 974 442
rect 774 388 974 408
rect 180 351 280 388
rect 364 351 464 388
rect 180 95 280 131
rect 364 95 464 131
<< polycont >>
rect 213 408 247 442
rect 857 408 891 442
<< locali >>
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 213 937
rect 247 903 305 937
rect 339 903 397 937
rect 431 903 489 937
rect 523 903 581 937
rect 615 903 673 937
rect 707 903 765 937
rect 799 903 857 937
rect 891 903 949 937
rect 983 903 1041 937
rect 1075 903 1133 937
rect 1167 903 1196 937
rect 121 768 155 903
rect 121 514 155 530
rect 213 707 247 789
rect 213 442 247 673
rect 121 326 155 342
rect 121 17 155 156
rect 213 131 247 408
rect 305 768 339 784
rect 305 442 339 530
rect 489 768 523 903
rect 673 764 707 903
rect 673 714 707 730
rect 1041 764 1075 780
rect 1041 707 1075 730
rect 1041 657 1075 673
rect 489 514 523 530
rect 857 442 891 458
rect 305 408 857 442
rect 305 326 339 408
rect 857 392 891 408
rect 305 140 339 156
rect 489 326 523 342
rect 489 17 523 156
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
rect 1167 -17 1196 17
<< viali >>
rect 29 903 63 937
rect 121 903 155 937
rect 213 903 247 937
rect 305 903 339 937
rect 397 903 431 937
rect 489 903 523 937
rect 581 903 615 937
rect 673 903 707 937
rect 765 903 799 937
rect 857 903 891 937
rect 949 903 983 937
rect 1041 903 1075 937
rect 1133 903 1167 937
rect 213 673 247 707
rect 1041 673 1075 707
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
<< metal1 >>
rect 0 937 1196 968
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 213 937
rect 247 903 305 937
rect 339 903 397 937
rect 431 903 489 937
rect 523 903 581 937
rect 615 903 673 937
rect 707 903 765 937
rect 799 903 857 937
rect 891 903 949 937
rect 983 903 1041 937
rect 1075 903 1133 937
rect 1167 903 1196 937
rect 0 872 1196 903
rect 197 707 1091 717
rect 197 673 213 707
rect 247 673 1041 707
rect 1075 673 1091 707
rect 197 663 1091 673
rect 0 17 1196 48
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
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< labels >>
flabel metal1 0 -48 1196 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 872 1196 968 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 431 1196 920 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1196 431 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 305 140 339 784 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel locali 213 131 247 789 0 FreeSans 160 0 0 0 A
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1196 920
<< end >>
