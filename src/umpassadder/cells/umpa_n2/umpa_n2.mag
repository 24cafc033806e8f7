magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2824 2228
<< nwell >>
rect 0 431 1564 920
<< pwell >>
rect 0 0 1564 431
<< mvnmos >>
rect 180 131 280 271
rect 548 131 648 351
rect 732 131 832 351
rect 1100 131 1200 351
rect 1284 131 1384 351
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
rect 1025 326 1100 351
rect 1025 156 1041 326
rect 1075 156 1100 326
rect 1025 131 1100 156
rect 1200 326 1284 351
rect 1200 156 1225 326
rect 1259 156 1284 326
rect 1200 131 1284 156
rect 1384 326 1459 351
rect 1384 156 1409 326
rect 1443 156 1459 326
rect 1384 131 1459 156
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
rect 1041 156 1075 326
rect 1225 156 1259 326
rect 1409 156 1443 326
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
rect 1100 442 1200 462
rect 1100 408 1133 442
rect 1167 408 1200 442
rect 1100 351 1200 408
rect 1284 442 1384 462
rect 1284 408 1317 442
rect 1351 408 1384 442
rect 1284 351 1384 408
rect 180 95 280 131
rect 548 95 648 131
rect 732 95 832 131
rect 1100 95 1200 131
rect 1284 95 1384 131
<< polycont >>
rect 213 408 247 442
rect 581 408 615 442
rect 765 408 799 442
rect 1133 408 1167 442
rect 1317 408 1351 442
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
rect 1351 903 1409 937
rect 1443 903 1501 937
rect 1535 903 1564 937
rect 121 740 155 903
rect 305 829 1351 863
rect 121 622 155 638
rect 213 442 247 789
rect 121 252 155 268
rect 121 17 155 150
rect 213 91 247 408
rect 305 740 339 829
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
rect 1041 326 1075 789
rect 1041 140 1075 156
rect 1133 442 1167 458
rect 1133 91 1167 408
rect 1225 326 1259 789
rect 1317 442 1351 829
rect 1317 392 1351 408
rect 1225 140 1259 156
rect 1409 326 1443 789
rect 1409 140 1443 156
rect 213 57 1167 91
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1564 17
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
rect 1409 903 1443 937
rect 1501 903 1535 937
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
rect 1409 -17 1443 17
rect 1501 -17 1535 17
<< metal1 >>
rect 0 937 1564 968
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
rect 1351 903 1409 937
rect 1443 903 1501 937
rect 1535 903 1564 937
rect 0 872 1564 903
rect 0 17 1564 48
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1564 17
rect 0 -48 1564 -17
<< labels >>
flabel metal1 0 -48 1564 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 872 1564 968 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 431 1564 920 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1564 431 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 213 57 247 789 0 FreeSans 160 0 0 0 S
port 5 nsew signal input
flabel locali 489 140 523 342 0 FreeSans 160 0 0 0 D00
port 6 nsew signal input
flabel locali 673 140 707 789 0 FreeSans 160 0 0 0 Y0
port 7 nsew signal output
flabel locali 857 140 891 789 0 FreeSans 160 0 0 0 D01
port 8 nsew signal input
flabel locali 1041 140 1075 789 0 FreeSans 160 0 0 0 D11
port 9 nsew signal input
flabel locali 1225 140 1259 789 0 FreeSans 160 0 0 0 Y1
port 10 nsew signal output
flabel locali 1409 140 1443 789 0 FreeSans 160 0 0 0 D10
port 11 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1564 920
<< end >>
