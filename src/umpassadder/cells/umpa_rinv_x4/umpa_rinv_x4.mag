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
rect 180 131 280 351
rect 364 131 464 351
rect 548 131 648 351
rect 732 131 832 351
<< mvpmos >>
rect 180 509 280 789
rect 364 509 464 789
rect 548 509 648 789
rect 732 509 832 789
rect 1142 705 1342 789
<< mvndiff >>
rect 105 326 180 351
rect 105 156 121 326
rect 155 156 180 326
rect 105 131 180 156
rect 280 326 364 351
rect 280 156 305 326
rect 339 156 364 326
rect 280 131 364 156
rect 464 326 548 351
rect 464 156 489 326
rect 523 156 548 326
rect 464 131 548 156
rect 648 326 732 351
rect 648 156 673 326
rect 707 156 732 326
rect 648 131 732 156
rect 832 326 907 351
rect 832 156 857 326
rect 891 156 907 326
rect 832 131 907 156
<< mvpdiff >>
rect 105 768 180 789
rect 105 530 121 768
rect 155 530 180 768
rect 105 509 180 530
rect 280 768 364 789
rect 280 530 305 768
rect 339 530 364 768
rect 280 509 364 530
rect 464 768 548 789
rect 464 530 489 768
rect 523 530 548 768
rect 464 509 548 530
rect 648 768 732 789
rect 648 530 673 768
rect 707 530 732 768
rect 648 509 732 530
rect 832 768 907 789
rect 832 530 857 768
rect 891 530 907 768
rect 1025 764 1142 789
rect 1025 730 1041 764
rect 1075 730 1142 764
rect 1025 705 1142 730
rect 1342 764 1459 789
rect 1342 730 1409 764
rect 1443 730 1459 764
rect 1342 705 1459 730
rect 832 509 907 530
<< mvndiffc >>
rect 121 156 155 326
rect 305 156 339 326
rect 489 156 523 326
rect 673 156 707 326
rect 857 156 891 326
<< mvpdiffc >>
rect 121 530 155 768
rect 305 530 339 768
rect 489 530 523 768
rect 673 530 707 768
rect 857 530 891 768
rect 1041 730 1075 764
rect 1409 730 1443 764
<< poly >>
rect 180 789 280 825
rect 364 789 464 825
rect 548 789 648 825
rect 732 789 832 825
rect 1142 789 1342 825
rect 180 462 280 509
rect 364 462 464 509
rect 548 462 648 509
rect 732 462 832 509
rect 180 442 832 462
rect 180 408 213 442
rect 247 408 832 442
rect 180 388 832 408
rect 1142 442 1342 705
rect 1142 408 1225 442
rect 1259 408 1342 442
rect 1142 388 1342 408
rect 180 351 280 388
rect 364 351 464 388
rect 548 351 648 388
rect 732 351 832 388
rect 180 95 280 131
rect 364 95 464 131
rect 548 95 648 131
rect 732 95 832 131
<< polycont >>
rect 213 408 247 442
rect 1225 408 1259 442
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
rect 489 514 523 530
rect 673 768 707 784
rect 673 442 707 530
rect 857 768 891 903
rect 1041 764 1075 903
rect 1041 714 1075 730
rect 1409 764 1443 780
rect 1409 707 1443 730
rect 1409 657 1443 673
rect 857 514 891 530
rect 1225 442 1259 458
rect 305 408 1225 442
rect 305 326 339 408
rect 305 140 339 156
rect 489 326 523 342
rect 489 17 523 156
rect 673 326 707 408
rect 1225 392 1259 408
rect 673 140 707 156
rect 857 326 891 342
rect 857 17 891 156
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
rect 213 673 247 707
rect 1409 673 1443 707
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
rect 197 707 1459 717
rect 197 673 213 707
rect 247 673 1409 707
rect 1443 673 1459 707
rect 197 663 1459 673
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
flabel locali 305 140 339 784 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel locali 213 131 247 789 0 FreeSans 160 0 0 0 A
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1564 920
<< end >>
