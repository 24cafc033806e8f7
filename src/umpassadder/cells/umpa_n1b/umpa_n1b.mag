magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 3192 2320
<< nwell >>
rect 0 477 1932 1012
<< pwell >>
rect 0 0 1932 477
<< mvnmos >>
rect 180 131 280 271
rect 548 131 648 351
rect 732 131 832 351
rect 1652 131 1752 351
<< mvpmos >>
rect 180 681 280 881
rect 1142 797 1342 881
rect 1652 601 1752 881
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
rect 1577 326 1652 351
rect 1577 156 1593 326
rect 1627 156 1652 326
rect 1577 131 1652 156
rect 1752 326 1827 351
rect 1752 156 1777 326
rect 1811 156 1827 326
rect 1752 131 1827 156
<< mvpdiff >>
rect 105 832 180 881
rect 105 730 121 832
rect 155 730 180 832
rect 105 681 180 730
rect 280 832 355 881
rect 280 730 305 832
rect 339 730 355 832
rect 1025 856 1142 881
rect 1025 822 1041 856
rect 1075 822 1142 856
rect 1025 797 1142 822
rect 1342 856 1459 881
rect 1342 822 1409 856
rect 1443 822 1459 856
rect 1342 797 1459 822
rect 1577 860 1652 881
rect 280 681 355 730
rect 1577 622 1593 860
rect 1627 622 1652 860
rect 1577 601 1652 622
rect 1752 860 1827 881
rect 1752 622 1777 860
rect 1811 622 1827 860
rect 1752 601 1827 622
<< mvndiffc >>
rect 121 150 155 252
rect 305 150 339 252
rect 489 156 523 326
rect 673 156 707 326
rect 857 156 891 326
rect 1593 156 1627 326
rect 1777 156 1811 326
<< mvpdiffc >>
rect 121 730 155 832
rect 305 730 339 832
rect 1041 822 1075 856
rect 1409 822 1443 856
rect 1593 622 1627 860
rect 1777 622 1811 860
<< poly >>
rect 180 881 280 917
rect 1142 881 1342 917
rect 1652 881 1752 917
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
rect 1142 488 1342 797
rect 1142 454 1225 488
rect 1259 454 1342 488
rect 1142 434 1342 454
rect 1652 488 1752 601
rect 1652 454 1685 488
rect 1719 454 1752 488
rect 1652 351 1752 454
rect 180 95 280 131
rect 548 95 648 131
rect 732 95 832 131
rect 1652 95 1752 131
<< polycont >>
rect 213 454 247 488
rect 581 454 615 488
rect 765 454 799 488
rect 1225 454 1259 488
rect 1685 454 1719 488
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
rect 1351 995 1409 1029
rect 1443 995 1501 1029
rect 1535 995 1593 1029
rect 1627 995 1685 1029
rect 1719 995 1777 1029
rect 1811 995 1869 1029
rect 1903 995 1932 1029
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
rect 673 799 707 881
rect 489 140 523 156
rect 673 326 707 765
rect 673 140 707 156
rect 765 488 799 504
rect 765 91 799 454
rect 857 326 891 891
rect 1041 856 1075 995
rect 1041 806 1075 822
rect 1409 921 1719 955
rect 1409 856 1443 921
rect 1409 799 1443 822
rect 1409 749 1443 765
rect 1593 860 1627 876
rect 1225 488 1259 504
rect 1593 488 1627 622
rect 1259 454 1627 488
rect 1225 438 1259 454
rect 857 121 891 156
rect 1593 326 1627 454
rect 1593 121 1627 156
rect 1685 488 1719 921
rect 1777 860 1811 995
rect 1777 606 1811 622
rect 1685 131 1719 454
rect 1777 326 1811 342
rect 213 57 799 91
rect 1777 17 1811 156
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
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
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
rect 1409 995 1443 1029
rect 1501 995 1535 1029
rect 1593 995 1627 1029
rect 1685 995 1719 1029
rect 1777 995 1811 1029
rect 1869 995 1903 1029
rect 673 765 707 799
rect 1409 765 1443 799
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
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
<< metal1 >>
rect 0 1029 1932 1060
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
rect 1351 995 1409 1029
rect 1443 995 1501 1029
rect 1535 995 1593 1029
rect 1627 995 1685 1029
rect 1719 995 1777 1029
rect 1811 995 1869 1029
rect 1903 995 1932 1029
rect 0 964 1932 995
rect 657 799 1459 809
rect 657 765 673 799
rect 707 765 1409 799
rect 1443 765 1459 799
rect 657 755 1459 765
rect 0 17 1932 48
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
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
rect 0 -48 1932 -17
<< labels >>
flabel metal1 0 -48 1932 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 964 1932 1060 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 477 1932 1012 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1932 477 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 213 57 247 891 0 FreeSans 160 0 0 0 S
port 5 nsew signal input
flabel locali 489 140 523 881 0 FreeSans 160 0 0 0 D0
port 6 nsew signal input
flabel locali 857 121 891 891 0 FreeSans 160 0 0 0 D1
port 7 nsew signal input
flabel locali 1593 121 1627 876 0 FreeSans 160 0 0 0 YB
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1932 1012
<< end >>
