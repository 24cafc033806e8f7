magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2272 2228
<< nwell >>
rect 0 431 1012 920
<< pwell >>
rect 0 0 1012 431
<< mvnmos >>
rect 180 131 280 271
rect 548 131 648 351
rect 732 131 832 351
<< mvpmos >>
rect 180 589 280 789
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
rect 105 740 180 789
rect 105 638 121 740
rect 155 638 180 740
rect 105 589 180 638
rect 280 740 355 789
rect 280 638 305 740
rect 339 638 355 740
rect 280 589 355 638
<< mvndiffc >>
rect 121 150 155 252
rect 305 150 339 252
rect 489 156 523 326
rect 673 156 707 326
rect 857 156 891 326
<< mvpdiffc >>
rect 121 638 155 740
rect 305 638 339 740
<< poly >>
rect 180 789 280 825
rect 180 442 280 589
rect 180 408 213 442
rect 247 408 280 442
rect 180 271 280 408
rect 548 442 648 462
rect 548 408 581 442
rect 615 408 648 442
rect 548 351 648 408
rect 732 442 832 462
rect 732 408 765 442
rect 799 408 832 442
rect 732 351 832 408
rect 180 95 280 131
rect 548 95 648 131
rect 732 95 832 131
<< polycont >>
rect 213 408 247 442
rect 581 408 615 442
rect 765 408 799 442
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
rect 983 903 1012 937
rect 121 740 155 903
rect 121 622 155 638
rect 213 442 247 789
rect 121 252 155 268
rect 121 17 155 150
rect 213 91 247 408
rect 305 740 339 756
rect 305 442 339 638
rect 581 442 615 458
rect 305 408 581 442
rect 305 252 339 408
rect 581 392 615 408
rect 305 134 339 150
rect 489 326 523 342
rect 489 140 523 156
rect 673 326 707 789
rect 673 140 707 156
rect 765 442 799 458
rect 765 91 799 408
rect 857 326 891 789
rect 857 140 891 156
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
rect 0 937 1012 968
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
rect 983 903 1012 937
rect 0 872 1012 903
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
flabel metal1 0 872 1012 968 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 431 1012 920 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1012 431 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 213 57 247 789 0 FreeSans 160 0 0 0 S
port 5 nsew signal input
flabel locali 489 140 523 342 0 FreeSans 160 0 0 0 D0
port 6 nsew signal input
flabel locali 673 140 707 789 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel locali 857 140 891 789 0 FreeSans 160 0 0 0 D1
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1012 920
<< end >>
