magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2640 2228
<< nwell >>
rect 0 431 1380 920
<< pwell >>
rect 0 0 1380 431
<< mvnmos >>
rect 180 131 280 351
rect 364 131 464 351
rect 732 131 832 271
rect 1100 131 1200 351
<< mvpmos >>
rect 180 589 280 789
rect 364 589 464 789
rect 732 589 832 789
rect 1100 509 1200 789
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
rect 105 740 180 789
rect 105 638 121 740
rect 155 638 180 740
rect 105 589 180 638
rect 280 740 364 789
rect 280 638 305 740
rect 339 638 364 740
rect 280 589 364 638
rect 464 740 539 789
rect 464 638 489 740
rect 523 638 539 740
rect 464 589 539 638
rect 657 740 732 789
rect 657 638 673 740
rect 707 638 732 740
rect 657 589 732 638
rect 832 740 907 789
rect 832 638 857 740
rect 891 638 907 740
rect 832 589 907 638
rect 1025 768 1100 789
rect 1025 530 1041 768
rect 1075 530 1100 768
rect 1025 509 1100 530
rect 1200 768 1275 789
rect 1200 530 1225 768
rect 1259 530 1275 768
rect 1200 509 1275 530
<< mvndiffc >>
rect 121 156 155 326
rect 305 156 339 326
rect 489 156 523 326
rect 673 150 707 252
rect 857 150 891 252
rect 1041 156 1075 326
rect 1225 156 1259 326
<< mvpdiffc >>
rect 121 638 155 740
rect 305 638 339 740
rect 489 638 523 740
rect 673 638 707 740
rect 857 638 891 740
rect 1041 530 1075 768
rect 1225 530 1259 768
<< poly >>
rect 180 789 280 825
rect 364 789 464 825
rect 732 789 832 825
rect 1100 789 1200 825
rect 180 442 280 589
rect 180 408 213 442
rect 247 408 280 442
rect 180 351 280 408
rect 364 462 464 589
rect 732 462 832 589
rect 364 442 832 462
rect 364 408 765 442
rect 799 408 832 442
rect 364 388 832 408
rect 364 351 464 388
rect 732 271 832 388
rect 1100 442 1200 509
rect 1100 408 1133 442
rect 1167 408 1200 442
rect 1100 351 1200 408
rect 180 95 280 131
rect 364 95 464 131
rect 732 95 832 131
rect 1100 95 1200 131
<< polycont >>
rect 213 408 247 442
rect 765 408 799 442
rect 1133 408 1167 442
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
rect 1167 903 1225 937
rect 1259 903 1317 937
rect 1351 903 1380 937
rect 213 829 707 863
rect 121 740 155 756
rect 29 707 63 723
rect 29 673 121 707
rect 29 91 63 673
rect 121 622 155 638
rect 121 523 155 539
rect 121 326 155 489
rect 213 442 247 829
rect 213 392 247 408
rect 305 740 339 756
rect 305 431 339 638
rect 489 740 523 756
rect 489 523 523 638
rect 489 473 523 489
rect 673 740 707 829
rect 121 140 155 156
rect 305 326 339 397
rect 305 140 339 156
rect 489 326 523 342
rect 489 91 523 156
rect 673 252 707 638
rect 673 134 707 150
rect 765 442 799 789
rect 857 740 891 903
rect 857 622 891 638
rect 1041 768 1075 903
rect 1041 514 1075 530
rect 1225 768 1259 784
rect 765 131 799 408
rect 1133 442 1167 458
rect 1133 381 1167 397
rect 1041 326 1075 342
rect 857 252 891 268
rect 29 57 523 91
rect 857 17 891 150
rect 1041 17 1075 156
rect 1225 326 1259 530
rect 1225 140 1259 156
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
rect 1225 903 1259 937
rect 1317 903 1351 937
rect 121 489 155 523
rect 489 489 523 523
rect 305 397 339 431
rect 1133 408 1167 431
rect 1133 397 1167 408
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
rect 0 937 1380 968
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
rect 1167 903 1225 937
rect 1259 903 1317 937
rect 1351 903 1380 937
rect 0 872 1380 903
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
flabel metal1 0 872 1380 968 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 431 1380 920 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1380 431 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 765 131 799 789 0 FreeSans 160 0 0 0 S
port 5 nsew signal input
flabel locali 1225 140 1259 784 0 FreeSans 160 0 0 0 YB
port 6 nsew signal output
flabel locali 121 140 155 342 0 FreeSans 160 0 0 0 D0
port 7 nsew signal input
flabel locali 489 140 523 342 0 FreeSans 160 0 0 0 D1
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1380 920
<< end >>
